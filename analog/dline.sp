* eight-stage CML delay line with a common coarse and fine delay control

* one delay stage, also the first buffer
* Every HBT here runs with selft=0: the kit's VBIC thermal node turns NaN in ngspice's operating
* point, and none of these dissipates over 0.4 mW.
* The input pair and the degenerated cross pair share 300 uA. The delay goes as the total over
* the input pair's share, so a control that sets that ratio D sets the delay linearly.
* Four separate HBTs set each stage's delay (mismatch is drawn per instance).
.subckt dline_stage vcc vss ga gb inp inn outp outn
* input pair at twice the cross pair's size: it carries up to 196 uA, near the kit's fT peak
xq1 outn inp e1 vss npn13G2 Nx=2 selft=0
xq2 outp inn e1 vss npn13G2 Nx=2 selft=0
xq3 outn outp e2a vss npn13G2 Nx=1 selft=0
xq4 outp outn e2b vss npn13G2 Nx=1 selft=0
* 1.33 kohm between the split tails: the cross pair's loop gain 2 RL / (Re + 2 re) runs from 0.86
* at coarse 0 to 1.12 at the top codes, where the stage is a weak latch that the input pair flips;
* that stretches the span x4. In a bench of bare stages (ideal tails, 680 MHz) 1 kohm stalled the
* top codes at slow and 2 kohm reached only x3.5 over the same currents.
xre e2a e2b vss rppd w=1u l=4.9u b=0
* 975 ohm loads: 300 uA gives the 0.3 V swing of a CML output
xr1 vcc outp vss rppd w=2u l=7.5u b=0
xr2 vcc outn vss rppd w=2u l=7.5u b=0
* tails of 1 um length, twice and once the 5 um unit of the control lines, so the copies hold
* their ratio to the diodes across corners
xm1 e1 ga vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xm2 e2a gb vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xm3 e2b gb vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xcw1 outp vss cparasitic c=5f
xcw2 outn vss cparasitic c=5f
xcw3 e1 vss cparasitic c=2f
xcw4 e2a vss cparasitic c=1f
xcw5 e2b vss cparasitic c=1f
.ends dline_stage

.subckt dline vcc vddl vss pd ib inp inn dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n

* bias, 100 uA in a 10u/1u diode; pd pulls the diode's gate down, and every tail with it
xmb ib ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmpd ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos reference and the two fixed currents: 127.5 uA into ga, 150 uA into gb
* 5 um pmos fingers against the 4-finger diode: 5 fingers give 1.275 x 100 uA, 6 give 1.5 x
xmr pr ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmpr pr pr vcc vcc sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmpa ga pr vcc vcc sg13_hv_pmos w=25.5u l=1u ng=5 as=6.3p ad=5.1p ps=38.5u pd=30.6u
xmpb gb pr vcc vcc sg13_hv_pmos w=30u l=1u ng=6 as=7.6p ad=6.1p ps=45.4u pd=36.4u

* input-pair line: a diode whose width, in 5 um units, is D = Dc (1 + fine/1700)
* The stage input tails are twice the unit, so they carry 255 uA / D, and the delay grows
* with D (a little faster than D at slow). Each fine LSB adds a fixed share of the coarse width, not a fixed width, so
* the LSB is a fixed share of the span (1/1700 to 1/2700) at every coarse code and corner.
* Coarse Dc = 1.30, 1.78, 2.44, 3.34: equal steps of x1.37, 0.62 of a fine range of x1.6,
* so neighbouring ranges overlap by 38% of a range in D (52% in span at slow, where the span
* grows faster than D). Dc 1.30 puts coarse 0 fine 64 at 572 ps at slow, at its own clock
* (Dc 1.38 gave 591 ps at 3.33 GHz, 9 ps from the edge), and Dc 3.34 gives 2089 ps at fine 959 at
* fast (dline bench), where 1470 ps is needed.
* Fine 1/1700 of Dc: the LSB stays under 0.5 ps at 672 ps even where the span law has an
* offset (span = a D - b, b near 130 ps at fast in the first redesign); 1/1364 would give
* 0.59 ps. Measured: 0.459 ps at 672 ps at slow.
* Units in thermometer order: u1 on for coarse >= 1 (two switches in parallel), u2 for
* coarse >= 2, u3 for coarse 3 (two switches in series, each twice as wide).
xga ga ga vss vss sg13_hv_nmos w=6.5u l=1u ng=1 as=2.21p ad=2.21p ps=13.7u pd=13.7u
xuc1 ga ga sc1 vss sg13_hv_nmos w=2.4u l=1u ng=1 as=0.82p ad=0.82p ps=5.5u pd=5.5u
xuc2 ga ga sc2 vss sg13_hv_nmos w=3.3u l=1u ng=1 as=1.12p ad=1.12p ps=7.3u pd=7.3u
xuc3 ga ga sc3 vss sg13_hv_nmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.7u pd=9.7u
xsc1a sc1 dlc0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsc1b sc1 dlc1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsc2 sc2 dlc1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsc3a sc3 dlc0 sm3 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.5p ps=17.4u pd=8.8u
xsc3b sm3 dlc1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.5p ps=17.4u pd=8.8u
* pull-ups on vddl make each switch a CMOS gate (NOR, inverter, NAND): an open switch lifts its
* unit's source to vddl and cuts the unit at once. With the nmos alone the source rose only on
* the unit's own falling current, and a coarse step took over 15 ns to settle to 2 ps.
* The pull-ups only lift a node of a few fF: 2 um is ample.
xpc1a pc1 dlc0 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc1b sc1 dlc1 pc1 vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc2 sc2 dlc1 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc3a sc3 dlc0 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc3b sc3 dlc1 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fine units: a copy of the coarse part of the diode feeds a line of 1700 units
* The copy is built and switched as the diode itself, so it carries 127.5 uA Dc / D and a
* fine unit on ga carries Dc / 1700 of the diode's unit current. That current, 47 to 75 nA,
* is too small for a unit on ga itself.
xfx0 pf ga vss vss sg13_hv_nmos w=6.5u l=1u ng=1 as=2.21p ad=2.21p ps=13.7u pd=13.7u
xfx1 pf ga sx1 vss sg13_hv_nmos w=2.4u l=1u ng=1 as=0.82p ad=0.82p ps=5.5u pd=5.5u
xfx2 pf ga sx2 vss sg13_hv_nmos w=3.3u l=1u ng=1 as=1.12p ad=1.12p ps=7.3u pd=7.3u
xfx3 pf ga sx3 vss sg13_hv_nmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.7u pd=9.7u
xsx1a sx1 dlc0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsx1b sx1 dlc1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsx2 sx2 dlc1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsx3a sx3 dlc0 sm4 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.5p ps=17.4u pd=8.8u
xsx3b sm4 dlc1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.5p ps=17.4u pd=8.8u
xpx1a px1 dlc0 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpx1b sx1 dlc1 px1 vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpx2 sx2 dlc1 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpx3a sx3 dlc0 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpx3b sx3 dlc1 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1:1 pmos mirror into the fine line
xpf pf pf vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xpf2 gf pf vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
* the fine line's diode, built of the fine unit itself so the ratio holds in weak inversion
xgf gf gf vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1700 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xuf0 ga gf sf0 vss sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xuf1 ga gf sf1 vss sg13_hv_nmos w=0.3u l=0.5u ng=1 m=2 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xuf2 ga gf sf2 vss sg13_hv_nmos w=0.3u l=0.5u ng=1 m=4 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xuf3 ga gf sf3 vss sg13_hv_nmos w=0.3u l=0.5u ng=1 m=8 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xuf4 ga gf sf4 vss sg13_hv_nmos w=0.3u l=0.5u ng=1 m=16 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xuf5 ga gf sf5 vss sg13_hv_nmos w=0.3u l=0.5u ng=1 m=32 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xuf6 ga gf sf6 vss sg13_hv_nmos w=0.3u l=0.5u ng=1 m=64 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xuf7 ga gf sf7 vss sg13_hv_nmos w=0.3u l=0.5u ng=1 m=128 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xuf8 ga gf sf8 vss sg13_hv_nmos w=0.3u l=0.5u ng=1 m=256 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xuf9 ga gf sf9 vss sg13_hv_nmos w=0.3u l=0.5u ng=1 m=512 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* switches scaled with their units, so each drops the same few millivolts
xsf0 sf0 dlf0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsf1 sf1 dlf1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsf2 sf2 dlf2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsf3 sf3 dlf3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsf4 sf4 dlf4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsf5 sf5 dlf5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsf6 sf6 dlf6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=64 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsf7 sf7 dlf7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=128 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsf8 sf8 dlf8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=256 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsf9 sf9 dlf9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=512 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* pull-ups as on the coarse switches: an open bit lifts its units' sources to vddl. Scaled
* with the bit up to 64 (20 um): the top bit's node, 512 unit sources, rises 0.3 V in well
* under a nanosecond, and a wider pmos only loads the bit line.
xpu0 sf0 dlf0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpu1 sf1 dlf1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpu2 sf2 dlf2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpu3 sf3 dlf3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpu4 sf4 dlf4 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpu5 sf5 dlf5 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=32 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpu6 sf6 dlf6 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=64 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpu7 sf7 dlf7 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=64 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpu8 sf8 dlf8 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=64 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpu9 sf9 dlf9 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=64 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* cross-pair line: 150 uA less the input-pair share, so every stage keeps 300 uA
* xsub is one unit on ga, the current of half an input tail; xgb is the cross tails' unit
xsub gb ga vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xgb gb gb vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* buffer and eight stages
xs0 vcc vss ga gb inp inn t0p t0n dline_stage
xs1 vcc vss ga gb t0p t0n t1p t1n dline_stage
xs2 vcc vss ga gb t1p t1n t2p t2n dline_stage
xs3 vcc vss ga gb t2p t2n t3p t3n dline_stage
xs4 vcc vss ga gb t3p t3n t4p t4n dline_stage
xs5 vcc vss ga gb t4p t4n t5p t5n dline_stage
xs6 vcc vss ga gb t5p t5n t6p t6n dline_stage
xs7 vcc vss ga gb t6p t6n t7p t7n dline_stage
xs8 vcc vss ga gb t7p t7n t8p t8n dline_stage

* t8's missing load: a next-stage input pair on its own loads, tailed like a stage input. The
* phase mux takes t8 as a ninth, never-selected input, so t8 carries a mux input like every tap.
xqd1 dn t8p ed vss npn13G2 Nx=2 selft=0
xqd2 dp t8n ed vss npn13G2 Nx=2 selft=0
xrd1 vcc dp vss rppd w=2u l=7.5u b=0
xrd2 vcc dn vss rppd w=2u l=7.5u b=0
xmd ed ga vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* the detector's input load on the taps that do not feed it, so the stages see equal loads
xcd1p t1p vss cparasitic c=1.2f
xcd1n t1n vss cparasitic c=1.2f
xcd2p t2p vss cparasitic c=1.2f
xcd2n t2n vss cparasitic c=1.2f
xcd3p t3p vss cparasitic c=1.2f
xcd3n t3n vss cparasitic c=1.2f
xcd4p t4p vss cparasitic c=1.2f
xcd4n t4n vss cparasitic c=1.2f
xcd5p t5p vss cparasitic c=1.2f
xcd5n t5n vss cparasitic c=1.2f
xcd7p t7p vss cparasitic c=1.2f
xcd7n t7n vss cparasitic c=1.2f

* wire loads
xcw1 ib vss cparasitic c=10f
xcw2 pd vss cparasitic c=5f
xcw3 pr vss cparasitic c=3f
xcw4 ga vss cparasitic c=40f
xcw5 gb vss cparasitic c=40f
xcw6 gf vss cparasitic c=10f
xcw7 pf vss cparasitic c=2f
xcw8 sc1 vss cparasitic c=1f
xcw9 sc2 vss cparasitic c=1f
xcw40 sc3 vss cparasitic c=1f
xcw41 sm3 vss cparasitic c=1f
xcw46 pc1 vss cparasitic c=1f
xcw47 px1 vss cparasitic c=1f
xcw42 sx1 vss cparasitic c=1f
xcw43 sx2 vss cparasitic c=1f
xcw44 sx3 vss cparasitic c=1f
xcw45 sm4 vss cparasitic c=1f
xcw10 inp vss cparasitic c=3f
xcw11 inn vss cparasitic c=3f
xcw12 dlc0 vss cparasitic c=3f
xcw13 dlc1 vss cparasitic c=3f
xcw14 dp vss cparasitic c=2f
xcw15 dn vss cparasitic c=2f
xcw16 ed vss cparasitic c=2f
xcw20 sf0 vss cparasitic c=1f
xcw21 sf1 vss cparasitic c=1f
xcw22 sf2 vss cparasitic c=1f
xcw23 sf3 vss cparasitic c=1f
xcw24 sf4 vss cparasitic c=1f
xcw25 sf5 vss cparasitic c=1f
xcw26 sf6 vss cparasitic c=1f
xcw27 sf7 vss cparasitic c=1f
xcw28 sf8 vss cparasitic c=1f
xcw29 sf9 vss cparasitic c=1f
xcw30 dlf0 vss cparasitic c=3f
xcw31 dlf1 vss cparasitic c=3f
xcw32 dlf2 vss cparasitic c=3f
xcw33 dlf3 vss cparasitic c=3f
xcw34 dlf4 vss cparasitic c=3f
xcw35 dlf5 vss cparasitic c=3f
xcw36 dlf6 vss cparasitic c=3f
xcw37 dlf7 vss cparasitic c=3f
xcw38 dlf8 vss cparasitic c=3f
xcw39 dlf9 vss cparasitic c=3f
.ends dline
