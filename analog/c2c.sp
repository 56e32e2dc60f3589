* CML to 1.2 V CMOS for the counter clock
.subckt c2c vcc vddl vss pd ib inp inn out

* bias, 100 uA in a 10u/1u diode
xmb ib ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* one follower level and an I*R drop, 100 uA a side
* selft=0 on every HBT: ngspice's VBIC thermal node turns NaN in the operating point; each
* dissipates under 0.25 mW.
* Two Vbe under vcc (the first cut) put the CML high level at 0.69 V at slow_cold (2.375 V,
* -40 C), under the 0.7 V Vgs of the core pair there: both Vbe grow cold, and the core nmos
* threshold grows with them. One Vbe and the drop of the bias current in an rppd, which goes
* as 0.5 + 0.5 T/300 K, move the opposite ways with temperature.
xq1 vcc bp b1p vss npn13G2 Nx=1 selft=0
xq2 vcc bn b1n vss npn13G2 Nx=1 selft=0
* 6.5 kohm at 100 uA: 0.65 V at 27 C, tracking the bias resistor's corner. The high level is
* 0.95 V at slow_cold (against the first cut's 0.69 V), 1.06 V at tt, 0.94 V at slow and
* 1.19 V at fast, under vddl everywhere. The output's rise delay is then 12 ps over its fall
* delay at slow_cold, 3 ps under it at slow, 12 ps under it at tt and 24 ps at fast (bench
* pulses 237, 246, 266 and 276 ps for 250; the first cut's 251.5 ps at tt). A 7.5 kohm cut
* held the first cut's level at tt, but the pulse at slow_cold narrowed to 229 ps: the slow
* corner, where the counter is short of time, gets the wider pulse.
xr1 b1p b2p vss rppd w=1u l=24.6u b=0
xr2 b1n b2n vss rppd w=1u l=24.6u b=0
* 100 fF across each: the edges pass whole (the gate side is about 12 fF, so 0.9 of the
* swing), and the resistor sets only the level, settling in 0.75 ns
xc1 b1p b2p cap_cmim w=8.165u l=8.165u
xc2 b1n b2n cap_cmim w=8.165u l=8.165u
* 100 uA sinks: the falling edge pulls the emitter, the cap and the pair's gate (about 18 fF)
* 0.33 V down in 60 ps; the two followers draw what the first cut's four did
xm3 b2p ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xm4 b2n ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* power-down (pd = 1): the followers' bases go to vss, so nothing lifts the core gates
* The mux outputs rest at vcc in power-down, and the followers would hold the core gates at vcc
* less a Vbe (2.0 V on a 1.6 V gate). A pass in each base line opens there, carrying only the base
* current while running (under 1 uA, so the level moves by under 1 mV at every corner), and
* xmz pull the bases to vss: the followers are off and draw nothing. Its on-resistance and gate
* between the mux output and the base delay both output edges, by 17 to 39 ps (bench: 25 and 22
* ps at tt, 39 and 33 at slow, 17 and 17 at fast); 5 um delays least, 2 um and 10 um more.
xmp1 bp pgp inp vcc sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmp2 bn pgn inn vcc sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmz1 bp pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmz2 bn pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the core gates held at vss too, so that no leakage lifts them while the followers are off
xmk1 b2p pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk2 b2n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pass gates: a 1 uA pull-up (0.75 to 1.8 uA over the corners) against a pull-down of about
* 40 kohm while running holds pgp under 0.1 V, yet lets it follow the input's edges, so the
* gate does not load them (tied hard to vss, the gate added 17 ps more at slow_cold); each side
* has its own, since one line for both would stay still between opposite edges. In power-down
* pdb = 0 and pgp rises to vcc: the pass is off and nothing draws current.
xipd pdb pd vddl vss sg13g2_inv_1
xmu1 pgp vss vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmu2 pgn vss vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd1 pgp pdb vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmd2 pgn pdb vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* core tail bias: 50 uA turned round into a core diode
* A thick-oxide tail would need 0.3 V under the pair, which the 1.14 V supply does not leave.
xm5 g ib vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xm6 g g vddl vddl sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7 gt g vddl vddl sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 gt gt vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* core pair with a mirror load, about 250 uA
xm9 t gt vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.44p ad=1.16p ps=10.2u pd=5.4u
xm10 a b2p t vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm11 o1 b2n t vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm12 a a vddl vddl sg13_lv_pmos w=6u l=0.13u ng=2 as=1.08p ad=0.87p ps=8.2u pd=4.4u
xm13 o1 a vddl vddl sg13_lv_pmos w=6u l=0.13u ng=2 as=1.08p ad=0.87p ps=8.2u pd=4.4u

* drivers for the clock net
xm14 o2 o1 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm15 o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm16 out o2 vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2 as=1.44p ad=1.16p ps=10.2u pd=5.4u
xm17 out o2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
xcw1 ib vss cparasitic c=5f
xcw2 inp vss cparasitic c=2f
xcw3 inn vss cparasitic c=2f
xcw4 b1p vss cparasitic c=2f
xcw5 b1n vss cparasitic c=2f
xcw6 b2p vss cparasitic c=2f
xcw7 b2n vss cparasitic c=2f
xcw8 g vss cparasitic c=2f
xcw9 gt vss cparasitic c=2f
xcw10 t vss cparasitic c=2f
xcw11 a vss cparasitic c=2f
xcw12 o1 vss cparasitic c=2f
xcw13 o2 vss cparasitic c=2f
xcw14 out vss cparasitic c=10f
xcw15 bp vss cparasitic c=1f
xcw16 bn vss cparasitic c=1f
xcw17 pgp vss cparasitic c=1f
xcw18 pgn vss cparasitic c=1f
xcw19 pd vss cparasitic c=2f
xcw20 pdb vss cparasitic c=1f
.ends c2c
