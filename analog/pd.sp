.subckt pd vcc vddl vss pd ib ref div early

* tail mirror, 25 uA a unit
* the bias block's 100 uA in four 5 um fingers: every tail below is a whole number of them
xnib ib ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
* power-down: wide and short, so that it holds the line under threshold against 100 uA
xnoff ib pd vss vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* reference to cml, then followers one vbe down for the clock pair
* The followers' delay at 40 uA cancels the latch's aperture offset, about 12 ps, and tracks
* it over the corners far better than an RC trim on the reference lines does. It does not track
* it at ss and -40 C: the latch's data lead grows to 14.6 ps there, the followers stay at 11.7,
* and the decision flips at -2.5 ps.
* inv_2 for the gate load of a 20 um pair
xir1 refb ref vddl vss sg13g2_inv_2
xir2 reft refb vddl vss sg13g2_inv_2
* wide pair: a 1.14 V gate at ss and -40 C must still leave its tail in saturation
xnr1 rn reft sr vss sg13_hv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xnr2 rp refb sr vss sg13_hv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
* 4 units, 100 uA
xntr sr ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
* 100 uA into 3 kohm: 300 mV, a full switch of the latch's clock pair
xrr1 vcc rp vss rppd w=1u l=11.3u b=0
xrr2 vcc rn vss rppd w=1u l=11.3u b=0
xqf1 vcc rp ckp vss npn13G2 Nx=1 selft=0
xqf2 vcc rn ckn vss npn13G2 Nx=1 selft=0
* 40 uA: the current that sets the followers' delay (see above)
xnf1 ckp ib vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xnf2 ckn ib vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* divider to cml
* xidummy gives the divider pin the same load as the reference pin's clock inverter
xidummy divdummy div vddl vss sg13g2_inv_1
xid1 divb div vddl vss sg13g2_inv_2
xid2 divt divb vddl vss sg13g2_inv_2
* pair, tail and loads as on the reference side, so that both inputs reach the latch alike
xnd1 dn divt sd vss sg13_hv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xnd2 dp divb sd vss sg13_hv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xntd sd ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xrd1 vcc dp vss rppd w=1u l=11.3u b=0
xrd2 vcc dn vss rppd w=1u l=11.3u b=0

* latch, transparent while ref is low, 200 uA into 1.5 kohm
* Single-emitter HBTs throughout: a larger device would add collector capacitance to qp/qn,
* which with the 1.5 kohm loads sets the regeneration time at this current.
* The clock pair (xqc1/2) sits a follower's Vbe under the data and hold pairs, so neither saturates.
xqc1 ed ckn et vss npn13G2 Nx=1 selft=0
xqc2 eh ckp et vss npn13G2 Nx=1 selft=0
xqd1 qn dp ed vss npn13G2 Nx=1 selft=0
xqd2 qp dn ed vss npn13G2 Nx=1 selft=0
xqh1 qn qp eh vss npn13G2 Nx=1 selft=0
xqh2 qp qn eh vss npn13G2 Nx=1 selft=0
* 8 units, 200 uA: 300 mV into 1.5 kohm, at twice the input stages' current for a fast regeneration
xntl et ib vss vss sg13_hv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
xrl1 vcc qp vss rppd w=1u l=5.5u b=0
xrl2 vcc qn vss rppd w=1u l=5.5u b=0

* latch to cmos: followers, then a pair whose mirrored currents pull y up or down
xqe1 vcc qp fp vss npn13G2 Nx=1 selft=0
xqe2 vcc qn fn vss npn13G2 Nx=1 selft=0
* (minimum followers: they drive 10 um of gate, and 25 uA sets their speed, not their size)
* one unit, 25 uA each: these followers drive only the small pair's gates
xne1 fp ib vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xne2 fn ib vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
* 50 uA pair, short for speed; its 300 mV input switches it fully
xnc1 ca fn sc vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xnc2 cb fp sc vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xntc sc ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
* pmos mirrors 1:1 at 0.5 um, so y moves at the pair's full 50 uA
xpca ca ca vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xpcb cb cb vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xpy y ca vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xpm m cb vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
* nmos mirror 1:1, the pull-down of y
xnm m m vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xny y m vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* y swings rail to rail on vcc; the follower's drain on vddl clamps z at the core supply
xnf vddl y z vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* a few uA only: the follower needs just enough current to pull z down into the inverter
xnz z ib vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* retime at the falling reference edge
* The latch decides at the rising edge and z must settle within half a reference period (5 ns),
* so the falling edge reads a settled decision; the logic then reads early at
* the next rising edge, one cycle of latency as the architecture plans.
* Minimum kit cells: each drives one gate and its wire.
xiz decision z vddl vss sg13g2_inv_1
xick ckf ref vddl vss sg13g2_inv_1
xipd pdb pd vddl vss sg13g2_inv_1
xff early ckf decision pdb vddl vss sg13g2_dfrbpq_1

* wire loads
xcw1 refb vss cparasitic c=2f
xcw2 reft vss cparasitic c=2f
xcw3 ckp vss cparasitic c=3f
xcw4 ckn vss cparasitic c=3f
xcw5 sr vss cparasitic c=2f
xcw6 rp vss cparasitic c=3f
xcw7 rn vss cparasitic c=3f
xcw8 divb vss cparasitic c=2f
xcw9 divt vss cparasitic c=2f
xcw10 dp vss cparasitic c=3f
xcw11 dn vss cparasitic c=3f
xcw12 sd vss cparasitic c=2f
xcw13 ed vss cparasitic c=2f
xcw14 eh vss cparasitic c=2f
xcw15 et vss cparasitic c=2f
xcw16 qp vss cparasitic c=3f
xcw17 qn vss cparasitic c=3f
xcw18 fp vss cparasitic c=2f
xcw19 fn vss cparasitic c=2f
xcw20 sc vss cparasitic c=2f
xcw21 ca vss cparasitic c=2f
xcw22 cb vss cparasitic c=2f
xcw23 m vss cparasitic c=2f
xcw24 y vss cparasitic c=2f
xcw25 z vss cparasitic c=2f
xcw26 decision vss cparasitic c=2f
xcw27 ckf vss cparasitic c=2f
xcw28 pdb vss cparasitic c=2f
xcw29 ib vss cparasitic c=5f
xcw30 ref vss cparasitic c=5f
xcw31 div vss cparasitic c=5f
xcw32 early vss cparasitic c=5f
xcw33 pd vss cparasitic c=2f
xcw34 divdummy vss cparasitic c=2f
.ends pd
