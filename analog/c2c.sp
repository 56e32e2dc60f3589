* CML to 1.2 V CMOS for the counter clock
.subckt c2c vcc vddl vss ib inp inn out

* bias, 100 uA in a 10u/1u diode
xmb ib ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* two follower levels, 50 uA each
* selft=0 on every HBT: ngspice's VBIC thermal node turns NaN in the operating point; each
* dissipates under 0.2 mW.
* Two Vbe under vcc the CML levels sit near 0.95 and 0.65 V at every corner, because the low
* supply corner is also the hot one: the right range for the gates of a core nmos pair.
xq1 vcc inp b1p vss npn13G2 Nx=1 selft=0
xq2 vcc inn b1n vss npn13G2 Nx=1 selft=0
xq3 vcc b1p b2p vss npn13G2 Nx=1 selft=0
xq4 vcc b1n b2n vss npn13G2 Nx=1 selft=0
xm1 b1p ib vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xm2 b1n ib vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xm3 b2p ib vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xm4 b2n ib vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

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
