* CML to 1.2 V CMOS for the counter clock
.subckt c2c vcc vddl vss ib inp inn out

* bias, 100 uA in a 10u/1u diode
xmb ib ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* one follower level and an I*R drop, 100 uA a side
* selft=0 on every HBT: ngspice's VBIC thermal node turns NaN in the operating point; each
* dissipates under 0.25 mW.
* Two Vbe under vcc (the first cut) put the CML high level at 0.69 V at slow_cold (2.375 V,
* -40 C), under the 0.7 V Vgs of the core pair there: both Vbe grow cold, and the core nmos
* threshold grows with them. One Vbe and the drop of the bias current in an rppd, which goes
* as 0.5 + 0.5 T/300 K, move the opposite ways with temperature.
xq1 vcc inp b1p vss npn13G2 Nx=1 selft=0
xq2 vcc inn b1n vss npn13G2 Nx=1 selft=0
* 6.5 kohm at 100 uA: 0.65 V at 27 C, tracking the bias resistor's corner. The high level is
* 0.95 V at slow_cold (against the first cut's 0.69 V), 1.06 V at tt, 0.94 V at slow and
* 1.19 V at fast, under vddl everywhere. The output's rise delay is then 7 ps over its fall
* delay at slow_cold, 8 ps under it at slow, 15 ps under it at tt and 23 ps at fast (bench
* pulses 241, 252, 267 and 275 ps for 250; the first cut's 251.5 ps at tt). A 7.5 kohm cut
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
.ends c2c
