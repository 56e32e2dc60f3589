.subckt bias vcc vss pd ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd

* delta-vbe core, 17.5 uA a branch
* The mirrors are 1 um long: at 2 um their gate line settled with 7 ns and held the outputs off
* their final current for 50 ns after the supply ramp. A 1 % mirror error moves the ptat
* current by 0.4 % only (a log of the 16:1 ratio).
* Q2 is eight separate instances because the kit draws area mismatch per instance: 16:1 emitters
* with eight draws keep the ptat error near 4% sigma, where a single Nx=8 device at 8:1 gives 7%.
xm1 c g vcc vcc sg13_hv_pmos w=4.2u l=1u ng=2 as=1.43p ad=0.8p ps=9.76u pd=4.96u
xm2 g g vcc vcc sg13_hv_pmos w=4.2u l=1u ng=2 as=1.43p ad=0.8p ps=9.76u pd=4.96u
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

* ptat share, twice a core branch
xm3 n g vcc vcc sg13_hv_pmos w=8.4u l=1u ng=4 as=2.23p ad=1.6p ps=14.7u pd=9.92u
xmn1 n n vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmn2 h n vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* output line, 50 uA
* Every output hangs its gate on this line, and its 50 uA alone must charge them: at 1 um
* with a 0.4 pF filter capacitor it settled with 6 to 7 ns, too slow for the DCO to be within
* 100 ppm 50 ns after the supply ramp. At 0.5 um and without the capacitor it settles with
* under 3 ns.
xmd h h vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* outputs, 100 uA each, twice the line
xo1 ibdco h vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xo2 ibbuf h vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xo3 ibpre h vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xo4 ibdl h vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xo5 ibdet h vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xo6 ibmux h vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xo7 ibc2c h vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xo8 ibpd h vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* start-up
* s is held up by a 10 uA pull-up while the core is dead, so xmz pulls the mirror gate down and
* xmzh the output line. A running core holds s under 0.13 V through xms and lets go. xms at
* 2 um against a 4 uA pull-up left s at 0.66 V at the fast corner, xmz half on and the outputs
* 8 % high and ringing. From a 2 ns supply ramp, into a stand-in of the DCO's reference, the
* outputs are within 0.1 % of their final current after 27 ns (tt), 31 ns (slow), 12 ns (fast).
xmup s vss vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms s n vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmz g s vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* xmzh at 2 um: at 4 um it pulled the faster output line past its final level and the
* outputs overshot by 25 %
xmzh h s vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
