.subckt bias vcc vss pd ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd

* delta-vbe core, 17.5 uA a branch
* Q2 is eight separate instances because the kit draws area mismatch per instance: 16:1 emitters
* with eight draws keep the ptat error near 4% sigma, where a single Nx=8 device at 8:1 gives 7%.
xm1 c g vcc vcc sg13_hv_pmos w=8.4u l=2u ng=2 as=2.86p ad=1.6p ps=18.2u pd=9.16u
xm2 g g vcc vcc sg13_hv_pmos w=8.4u l=2u ng=2 as=2.86p ad=1.6p ps=18.2u pd=9.16u
* xmk holds Q1's collector one vgs below c, near its base: at the full 1 V of vcb the
* npn13G2 avalanches, its base current reverses and c sees a negative output conductance.
xmk c c k vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xq1 k a vss vss npn13G2 Nx=1 selft=0
xq2a g a e2 vss npn13G2 Nx=2 selft=0
xq2b g a e2 vss npn13G2 Nx=2 selft=0
xq2c g a e2 vss npn13G2 Nx=2 selft=0
xq2d g a e2 vss npn13G2 Nx=2 selft=0
xq2e g a e2 vss npn13G2 Nx=2 selft=0
xq2f g a e2 vss npn13G2 Nx=2 selft=0
xq2g g a e2 vss npn13G2 Nx=2 selft=0
xq2h g a e2 vss npn13G2 Nx=2 selft=0
xr1 e2 vss vss rppd w=1u l=18.3u b=0

* vbe share through the base follower
* R2 against R1 sets the temperature law. Every load and both references are rppd, so a tail
* times its load gives a swing that goes as 0.5 + 0.5 T/300 K: 0.89 at -40 C, 1.16 at 125 C.
xmf h c a vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xr2 a vss vss rppd w=0.5u l=78.4u b=0

* ptat share
xm3 n g vcc vcc sg13_hv_pmos w=16.8u l=2u ng=4 as=4.45p ad=3.19p ps=27.3u pd=18.3u
xmn1 n n vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn2 h n vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* output line, 50 uA
xmd h h vcc vcc sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xch h vcc cap_cmim w=16u l=16u

* outputs, 100 uA each
xo1 ibdco h vcc vcc sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xo2 ibbuf h vcc vcc sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xo3 ibpre h vcc vcc sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xo4 ibdl h vcc vcc sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xo5 ibdet h vcc vcc sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xo6 ibmux h vcc vcc sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xo7 ibc2c h vcc vcc sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xo8 ibpd h vcc vcc sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u

* start-up
* s is held up by a 4 uA pull-up while the core is dead, so xmz pulls the mirror gate down and
* xmzh the output line. A running core holds s near 0.1 V through xms and lets go. From a 2 ns supply
* ramp the outputs reach 99% in 16 ns (tt), 41 ns (slow) and 9 ns (fast).
xmup s vss vcc vcc sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms s n vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmz g s vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmzh h s vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* power-down
xmpc c pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmps s pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xcw1 c vss cparasitic c=2f
xcw17 k vss cparasitic c=2f
xcw2 g vss cparasitic c=4f
xcw3 a vss cparasitic c=4f
xcw4 e2 vss cparasitic c=3f
xcw5 h vss cparasitic c=6f
xcw6 n vss cparasitic c=2f
xcw7 s vss cparasitic c=2f
xcw8 pd vss cparasitic c=5f
xcw9 ibdco vss cparasitic c=30f
xcw10 ibbuf vss cparasitic c=30f
xcw11 ibpre vss cparasitic c=30f
xcw12 ibdl vss cparasitic c=30f
xcw13 ibdet vss cparasitic c=30f
xcw14 ibmux vss cparasitic c=30f
xcw15 ibc2c vss cparasitic c=30f
xcw16 ibpd vss cparasitic c=30f
.ends bias
