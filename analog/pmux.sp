* 8:1 CML phase mux whose select walks one tap a prescaler period toward the target, the short way
* round the ring of eight taps: forward while bwd is low, backward while it is high
.subckt pmux vcc vddl vss pd ib hold tsel0 tsel1 tsel2 bwd
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n outp outn

* The position is a 4-bit Johnson code b0..b3, read as eight boundaries round the ring: boundary k
* is bit k for k < 4 and the complement of bit k-4 above. Position p has boundaries p-3..p set, so a
* step either way changes one bit, t7 to t0 like any other, and the select is the one boundary
* set whose successor is clear.

* bias, 100 uA in a 10u/1u diode; every mirror below is 10 uA per um at 1 um length
* Every HBT runs with selft=0: ngspice's VBIC thermal node turns NaN in the operating point;
* none dissipates over 0.3 mW. The mux output clocks the walk itself.
xmb ib ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
* power-down pulls the mirror gates to ground; a static pull, so 1 um
xmpd ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mux core: eight input pairs on one tail, fed by the tap buffers below and steered by
* emitter-coupled selectors
* Only the selector whose line stands half a boundary swing above the rest conducts; in a step
* the two lines cross and share the current, so the loads never go without it.
* Smallest HBTs (Nx=1) throughout, for the least load on the buffers; the 300 uA tail lies below
* one device's peak-fT current.
xqi0p outn kp0 arm0 vss npn13G2 Nx=1 selft=0
xqi0n outp kn0 arm0 vss npn13G2 Nx=1 selft=0
xqi1p outn kp1 arm1 vss npn13G2 Nx=1 selft=0
xqi1n outp kn1 arm1 vss npn13G2 Nx=1 selft=0
xqi2p outn kp2 arm2 vss npn13G2 Nx=1 selft=0
xqi2n outp kn2 arm2 vss npn13G2 Nx=1 selft=0
xqi3p outn kp3 arm3 vss npn13G2 Nx=1 selft=0
xqi3n outp kn3 arm3 vss npn13G2 Nx=1 selft=0
xqi4p outn kp4 arm4 vss npn13G2 Nx=1 selft=0
xqi4n outp kn4 arm4 vss npn13G2 Nx=1 selft=0
xqi5p outn kp5 arm5 vss npn13G2 Nx=1 selft=0
xqi5n outp kn5 arm5 vss npn13G2 Nx=1 selft=0
xqi6p outn kp6 arm6 vss npn13G2 Nx=1 selft=0
xqi6n outp kn6 arm6 vss npn13G2 Nx=1 selft=0
xqi7p outn kp7 arm7 vss npn13G2 Nx=1 selft=0
xqi7n outp kn7 arm7 vss npn13G2 Nx=1 selft=0
xqs0 arm0 sel0 tail vss npn13G2 Nx=1 selft=0
xqs1 arm1 sel1 tail vss npn13G2 Nx=1 selft=0
xqs2 arm2 sel2 tail vss npn13G2 Nx=1 selft=0
xqs3 arm3 sel3 tail vss npn13G2 Nx=1 selft=0
xqs4 arm4 sel4 tail vss npn13G2 Nx=1 selft=0
xqs5 arm5 sel5 tail vss npn13G2 Nx=1 selft=0
xqs6 arm6 sel6 tail vss npn13G2 Nx=1 selft=0
xqs7 arm7 sel7 tail vss npn13G2 Nx=1 selft=0
* 300 uA: 330 mV across the loads at typical
xmt tail ib vss vss sg13_hv_nmos w=30u l=1u ng=6 as=6.8p ad=5.1p ps=42.72u pd=32.04u
* 1.1 kohm loads, 330 mV at typical
xrl1 vcc outp vss rppd w=2u l=8.5u b=0
xrl2 vcc outn vss rppd w=2u l=8.5u b=0

* output followers, 80 uA: clock of the next-position latches; op and on drive 12 bases each,
* with their wire. 80 uA was set by hand for that load, not swept.
xqop vcc outp op vss npn13G2 Nx=1 selft=0
xqon vcc outn on vss npn13G2 Nx=1 selft=0
xmop op ib vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmon on ib vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
* boundary-latch clock, 80 uA on 4 bases: the latches open on its falling edge, which a follower
* slews at I/C; from on, with 16 bases, they opened 110 to 145 ps after the new tap rose and steps
* came too late at fast_wcs (doc/failures.rst). olp, its twin on outp, drives nothing but keeps
* the two output nodes' loads equal.
xqol vcc outn ol vss npn13G2 Nx=1 selft=0
xmol ol ib vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xqolp vcc outp olp vss npn13G2 Nx=1 selft=0
xmolp olp ib vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* tap followers, 30 uA, on the n sides; every tap gets one so that the line sees equal loads
xqt0 vcc t0n tf0 vss npn13G2 Nx=1 selft=0
xmt0 tf0 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqt1 vcc t1n tf1 vss npn13G2 Nx=1 selft=0
xmt1 tf1 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqt2 vcc t2n tf2 vss npn13G2 Nx=1 selft=0
xmt2 tf2 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqt3 vcc t3n tf3 vss npn13G2 Nx=1 selft=0
xmt3 tf3 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqt4 vcc t4n tf4 vss npn13G2 Nx=1 selft=0
xmt4 tf4 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqt5 vcc t5n tf5 vss npn13G2 Nx=1 selft=0
xmt5 tf5 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqt6 vcc t6n tf6 vss npn13G2 Nx=1 selft=0
xmt6 tf6 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqt7 vcc t7n tf7 vss npn13G2 Nx=1 selft=0
xmt7 tf7 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* t8, the line's last tap, feeds only the line's detector, yet its stage must be loaded as the
* stages of t0..t7 are, or the span that the servo sets from t0 to t8 is not eight equal taps:
* t8 gets the load of a tap here: its tap buffer, follower and wires are a tap's, and its buffer
* drives a ninth input pair that is never selected, on the output loads, whose selector is
* replaced by a 1 uA sink (an unselected arm carries no more).
xqi8p outn kp8 arm8 vss npn13G2 Nx=1 selft=0
xqi8n outp kn8 arm8 vss npn13G2 Nx=1 selft=0
xmi8 arm8 ib vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xqk8p kn8 t8p ek8 vss npn13G2 Nx=1 selft=0
xqk8n kp8 t8n ek8 vss npn13G2 Nx=1 selft=0
xmk8 ek8 ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xrk8p vcc kp8 vss rppd w=2u l=12.7u b=0
xrk8n vcc kn8 vss rppd w=2u l=12.7u b=0
xqt8 vcc t8n tf8 vss npn13G2 Nx=1 selft=0
xmt8 tf8 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* clock reference: the mean of two taps half a period apart
* 38 um of rppd (about 20 kohm) a side: 0.33 V across 40 kohm, 8 uA at most against the followers' 30 uA,
* so the two tap followers stay on and t0 and t4 keep loads like the other taps'
xrr1 tf0 ref vss rppd w=0.5u l=38u b=0
xrr2 tf4 ref vss rppd w=0.5u l=38u b=0
* 100 fF holds ref while the four latches' data pairs turn on and draw their base charge through
* the 10 kohm: without it ref sagged 60 to 80 mV at each opening and the latches opened late
xcr ref vss cap_cmim w=8.165u l=8.165u

* select lines: line j is the mean of boundary j set and boundary j+1 clear, a follower down
* Each latch output carries two means' loads; 38 um of rppd (about 20 kohm) a side hardly
* loads the latches, and the follower's 30 uA drives the selector's base.
xra0 bp0 la0 vss rppd w=0.5u l=38u b=0
xrb0 bn1 la0 vss rppd w=0.5u l=38u b=0
xqf0 vcc la0 sel0 vss npn13G2 Nx=1 selft=0
xmf0 sel0 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xra1 bp1 la1 vss rppd w=0.5u l=38u b=0
xrb1 bn2 la1 vss rppd w=0.5u l=38u b=0
xqf1 vcc la1 sel1 vss npn13G2 Nx=1 selft=0
xmf1 sel1 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xra2 bp2 la2 vss rppd w=0.5u l=38u b=0
xrb2 bn3 la2 vss rppd w=0.5u l=38u b=0
xqf2 vcc la2 sel2 vss npn13G2 Nx=1 selft=0
xmf2 sel2 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xra3 bp3 la3 vss rppd w=0.5u l=38u b=0
xrb3 bp0 la3 vss rppd w=0.5u l=38u b=0
xqf3 vcc la3 sel3 vss npn13G2 Nx=1 selft=0
xmf3 sel3 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xra4 bn0 la4 vss rppd w=0.5u l=38u b=0
xrb4 bp1 la4 vss rppd w=0.5u l=38u b=0
xqf4 vcc la4 sel4 vss npn13G2 Nx=1 selft=0
xmf4 sel4 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xra5 bn1 la5 vss rppd w=0.5u l=38u b=0
xrb5 bp2 la5 vss rppd w=0.5u l=38u b=0
xqf5 vcc la5 sel5 vss npn13G2 Nx=1 selft=0
xmf5 sel5 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xra6 bn2 la6 vss rppd w=0.5u l=38u b=0
xrb6 bp3 la6 vss rppd w=0.5u l=38u b=0
xqf6 vcc la6 sel6 vss npn13G2 Nx=1 selft=0
xmf6 sel6 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xra7 bn3 la7 vss rppd w=0.5u l=38u b=0
xrb7 bn0 la7 vss rppd w=0.5u l=38u b=0
xqf7 vcc la7 sel7 vss npn13G2 Nx=1 selft=0
xmf7 sel7 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bit followers, 30 uA: the bits one Vbe down, for the clock selectors
* 30 uA (3 um at 10 uA/um): each drives the bases of two clock-selector halves of a 100 uA tail,
* under 1 uA of base current, and switches once a walk step, not at the clock rate
xqgp0 vcc bp0 fbp0 vss npn13G2 Nx=1 selft=0
xmgp0 fbp0 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqgn0 vcc bn0 fbn0 vss npn13G2 Nx=1 selft=0
xmgn0 fbn0 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqgp1 vcc bp1 fbp1 vss npn13G2 Nx=1 selft=0
xmgp1 fbp1 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqgn1 vcc bn1 fbn1 vss npn13G2 Nx=1 selft=0
xmgn1 fbn1 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqgp2 vcc bp2 fbp2 vss npn13G2 Nx=1 selft=0
xmgp2 fbp2 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqgn2 vcc bn2 fbn2 vss npn13G2 Nx=1 selft=0
xmgn2 fbn2 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqgp3 vcc bp3 fbp3 vss npn13G2 Nx=1 selft=0
xmgp3 fbp3 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqgn3 vcc bn3 fbn3 vss npn13G2 Nx=1 selft=0
xmgn3 fbn3 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* tap buffers: each tap drives one pair that is always on, 200 uA into 1.65 kohm (0.33 V, the
* taps' swing), and the mux's input pairs and the clock selectors take the buffers' outputs, kp
* following the tap's p side and kn its n side. Pairs that conduct only while selected load the
* line by state, and the line's stages slow with the load they drive. In a chain deck at fast,
* 1.5 GHz (line 2/700) with the selectors' tap pairs on the taps, t0 moved by 0 to -37 ps against
* the clock as the walk stepped round the ring and the mux output by +13 to -47 ps against eight
* equal taps, while a second line on the same bias block and prescaler, without the mux, did not
* move (0.0 ps). With 100 uA buffers on the selectors alone, the input pairs still on the taps,
* t0 moved 0 to -16 ps and the output +1 to -23 ps. Behind the buffers every tap carries the same
* load in every position: in the same deck t0 holds within 0.3 ps and each tap within 0.5 ps. 200 uA: the buffer drives an input pair of the 300 uA tail (a few tens
* of fF when on) with edges near the line's own (1.65 kohm, 975 ohm in the line).
xqk0p kn0 t0p ek0 vss npn13G2 Nx=1 selft=0
xqk0n kp0 t0n ek0 vss npn13G2 Nx=1 selft=0
xmk0 ek0 ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xrk0p vcc kp0 vss rppd w=2u l=12.7u b=0
xrk0n vcc kn0 vss rppd w=2u l=12.7u b=0
xqk1p kn1 t1p ek1 vss npn13G2 Nx=1 selft=0
xqk1n kp1 t1n ek1 vss npn13G2 Nx=1 selft=0
xmk1 ek1 ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xrk1p vcc kp1 vss rppd w=2u l=12.7u b=0
xrk1n vcc kn1 vss rppd w=2u l=12.7u b=0
xqk2p kn2 t2p ek2 vss npn13G2 Nx=1 selft=0
xqk2n kp2 t2n ek2 vss npn13G2 Nx=1 selft=0
xmk2 ek2 ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xrk2p vcc kp2 vss rppd w=2u l=12.7u b=0
xrk2n vcc kn2 vss rppd w=2u l=12.7u b=0
xqk3p kn3 t3p ek3 vss npn13G2 Nx=1 selft=0
xqk3n kp3 t3n ek3 vss npn13G2 Nx=1 selft=0
xmk3 ek3 ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xrk3p vcc kp3 vss rppd w=2u l=12.7u b=0
xrk3n vcc kn3 vss rppd w=2u l=12.7u b=0
xqk4p kn4 t4p ek4 vss npn13G2 Nx=1 selft=0
xqk4n kp4 t4n ek4 vss npn13G2 Nx=1 selft=0
xmk4 ek4 ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xrk4p vcc kp4 vss rppd w=2u l=12.7u b=0
xrk4n vcc kn4 vss rppd w=2u l=12.7u b=0
xqk5p kn5 t5p ek5 vss npn13G2 Nx=1 selft=0
xqk5n kp5 t5n ek5 vss npn13G2 Nx=1 selft=0
xmk5 ek5 ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xrk5p vcc kp5 vss rppd w=2u l=12.7u b=0
xrk5n vcc kn5 vss rppd w=2u l=12.7u b=0
xqk6p kn6 t6p ek6 vss npn13G2 Nx=1 selft=0
xqk6n kp6 t6n ek6 vss npn13G2 Nx=1 selft=0
xmk6 ek6 ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xrk6p vcc kp6 vss rppd w=2u l=12.7u b=0
xrk6n vcc kn6 vss rppd w=2u l=12.7u b=0
xqk7p kn7 t7p ek7 vss npn13G2 Nx=1 selft=0
xqk7n kp7 t7n ek7 vss npn13G2 Nx=1 selft=0
xmk7 ek7 ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xrk7p vcc kp7 vss rppd w=2u l=12.7u b=0
xrk7n vcc kn7 vss rppd w=2u l=12.7u b=0

* clock selectors, 100 uA into 3.3 kohm like the taps: bit i changes between lines i-1 and i, timed
* by tap i, or between lines i+3 and i+4, timed by tap i+4. Boundary i-1 tells which: it is set
* next to the first and clear next to the second, and it holds still while bit i steps. Each tap
* buffer drives one selector pair.
xqc0a cn0 kp0 ca0 vss npn13G2 Nx=1 selft=0
xqc0b cp0 kn0 ca0 vss npn13G2 Nx=1 selft=0
xqc0c cn0 kp4 cb0 vss npn13G2 Nx=1 selft=0
xqc0d cp0 kn4 cb0 vss npn13G2 Nx=1 selft=0
xqc0e ca0 fbn3 ck0 vss npn13G2 Nx=1 selft=0
xqc0f cb0 fbp3 ck0 vss npn13G2 Nx=1 selft=0
xmc0 ck0 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrc0p vcc cp0 vss rppd w=1u l=12.7u b=0
xrc0n vcc cn0 vss rppd w=1u l=12.7u b=0
* cf followers, 30 uA: each drives one latch-clock base (xqb*g) of a 100 uA tail
xqx0 vcc cn0 cf0 vss npn13G2 Nx=1 selft=0
xmx0 cf0 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqc1a cn1 kp1 ca1 vss npn13G2 Nx=1 selft=0
xqc1b cp1 kn1 ca1 vss npn13G2 Nx=1 selft=0
xqc1c cn1 kp5 cb1 vss npn13G2 Nx=1 selft=0
xqc1d cp1 kn5 cb1 vss npn13G2 Nx=1 selft=0
xqc1e ca1 fbp0 ck1 vss npn13G2 Nx=1 selft=0
xqc1f cb1 fbn0 ck1 vss npn13G2 Nx=1 selft=0
xmc1 ck1 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrc1p vcc cp1 vss rppd w=1u l=12.7u b=0
xrc1n vcc cn1 vss rppd w=1u l=12.7u b=0
xqx1 vcc cn1 cf1 vss npn13G2 Nx=1 selft=0
xmx1 cf1 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqc2a cn2 kp2 ca2 vss npn13G2 Nx=1 selft=0
xqc2b cp2 kn2 ca2 vss npn13G2 Nx=1 selft=0
xqc2c cn2 kp6 cb2 vss npn13G2 Nx=1 selft=0
xqc2d cp2 kn6 cb2 vss npn13G2 Nx=1 selft=0
xqc2e ca2 fbp1 ck2 vss npn13G2 Nx=1 selft=0
xqc2f cb2 fbn1 ck2 vss npn13G2 Nx=1 selft=0
xmc2 ck2 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrc2p vcc cp2 vss rppd w=1u l=12.7u b=0
xrc2n vcc cn2 vss rppd w=1u l=12.7u b=0
xqx2 vcc cn2 cf2 vss npn13G2 Nx=1 selft=0
xmx2 cf2 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqc3a cn3 kp3 ca3 vss npn13G2 Nx=1 selft=0
xqc3b cp3 kn3 ca3 vss npn13G2 Nx=1 selft=0
xqc3c cn3 kp7 cb3 vss npn13G2 Nx=1 selft=0
xqc3d cp3 kn7 cb3 vss npn13G2 Nx=1 selft=0
xqc3e ca3 fbp2 ck3 vss npn13G2 Nx=1 selft=0
xqc3f cb3 fbn2 ck3 vss npn13G2 Nx=1 selft=0
xmc3 ck3 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrc3p vcc cp3 vss rppd w=1u l=12.7u b=0
xrc3n vcc cn3 vss rppd w=1u l=12.7u b=0
xqx3 vcc cn3 cf3 vss npn13G2 Nx=1 selft=0
xmx3 cf3 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* boundary latches, 100 uA: bit i of the position, open while the output and the selected tap
* are high. A step is taken as the later of the two rises: the tap for a step forward, the
* output for one back. Either way the old and new taps are both high then, and the next-position
* latches hold still until the output falls. hold sets position 0 (bits 1 0 0 0) at once, and
* gives the latches a defined state at DC. The 10 kohm in each pull limits it to about 150 uA,
* enough to flip a 100 uA latch; a hard pull saturated the latch pairs and stalled transients.
* bit 0
xqb0a bn0 mp0 bd0 vss npn13G2 Nx=1 selft=0
xqb0b bp0 mn0 bd0 vss npn13G2 Nx=1 selft=0
xqb0c bn0 bp0 bh0 vss npn13G2 Nx=1 selft=0
xqb0d bp0 bn0 bh0 vss npn13G2 Nx=1 selft=0
xqb0e bd0 ref bk0 vss npn13G2 Nx=1 selft=0
xqb0f bh0 ol bk0 vss npn13G2 Nx=1 selft=0
xqb0g bh0 cf0 bk0 vss npn13G2 Nx=1 selft=0
xmb0 bk0 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrb0p vcc bp0 vss rppd w=1u l=12.7u b=0
xrb0n vcc bn0 vss rppd w=1u l=12.7u b=0
xmh0 hp0 hold vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrh0 bn0 hp0 vss rppd w=0.5u l=19u b=0
* bit 1
xqb1a bn1 mp1 bd1 vss npn13G2 Nx=1 selft=0
xqb1b bp1 mn1 bd1 vss npn13G2 Nx=1 selft=0
xqb1c bn1 bp1 bh1 vss npn13G2 Nx=1 selft=0
xqb1d bp1 bn1 bh1 vss npn13G2 Nx=1 selft=0
xqb1e bd1 ref bk1 vss npn13G2 Nx=1 selft=0
xqb1f bh1 ol bk1 vss npn13G2 Nx=1 selft=0
xqb1g bh1 cf1 bk1 vss npn13G2 Nx=1 selft=0
xmb1 bk1 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrb1p vcc bp1 vss rppd w=1u l=12.7u b=0
xrb1n vcc bn1 vss rppd w=1u l=12.7u b=0
xmh1 hp1 hold vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrh1 bp1 hp1 vss rppd w=0.5u l=19u b=0
* bit 2
xqb2a bn2 mp2 bd2 vss npn13G2 Nx=1 selft=0
xqb2b bp2 mn2 bd2 vss npn13G2 Nx=1 selft=0
xqb2c bn2 bp2 bh2 vss npn13G2 Nx=1 selft=0
xqb2d bp2 bn2 bh2 vss npn13G2 Nx=1 selft=0
xqb2e bd2 ref bk2 vss npn13G2 Nx=1 selft=0
xqb2f bh2 ol bk2 vss npn13G2 Nx=1 selft=0
xqb2g bh2 cf2 bk2 vss npn13G2 Nx=1 selft=0
xmb2 bk2 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrb2p vcc bp2 vss rppd w=1u l=12.7u b=0
xrb2n vcc bn2 vss rppd w=1u l=12.7u b=0
xmh2 hp2 hold vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrh2 bp2 hp2 vss rppd w=0.5u l=19u b=0
* bit 3
xqb3a bn3 mp3 bd3 vss npn13G2 Nx=1 selft=0
xqb3b bp3 mn3 bd3 vss npn13G2 Nx=1 selft=0
xqb3c bn3 bp3 bh3 vss npn13G2 Nx=1 selft=0
xqb3d bp3 bn3 bh3 vss npn13G2 Nx=1 selft=0
xqb3e bd3 ref bk3 vss npn13G2 Nx=1 selft=0
xqb3f bh3 ol bk3 vss npn13G2 Nx=1 selft=0
xqb3g bh3 cf3 bk3 vss npn13G2 Nx=1 selft=0
xmb3 bk3 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrb3p vcc bp3 vss rppd w=1u l=12.7u b=0
xrb3n vcc bn3 vss rppd w=1u l=12.7u b=0
xmh3 hp3 hold vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrh3 bp3 hp3 vss rppd w=0.5u l=19u b=0

* next-position latches, transparent while the output is low: bit i's next value is the
* majority of bit i itself, the boundary behind it in the walk's direction (i-1 forward, i+1
* back) and the target's bit i. Bit i then follows the target once the boundary behind it has,
* and the walk never takes the long way, nor steps both ends at once when the target lies four
* taps off.
* Each input steers its own 60 uA tail, fully, into one side: when the two bits differ the sides
* carry equal currents, and the 60 uA target current into mn, against loads of 2.5 and 3.75 kohm,
* decides with 75 mV either way. Equal currents, not equal levels of two latches, make the tie,
* so line loads and corners do not move it. bwd picks the neighbour by switching its tail's gate.
* bit 0
xqm0a1 mn0 bn3 ma0 vss npn13G2 Nx=1 selft=0
xqm0a2 mp0 bp3 ma0 vss npn13G2 Nx=1 selft=0
xqm0a3 ma0 on mka0 vss npn13G2 Nx=1 selft=0
xqm0a4 mh0 op mka0 vss npn13G2 Nx=1 selft=0
xmma0 mka0 ib nsa0 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsa0 nsa0 fwd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqm0b1 mn0 bp1 mb0 vss npn13G2 Nx=1 selft=0
xqm0b2 mp0 bn1 mb0 vss npn13G2 Nx=1 selft=0
xqm0b3 mb0 on mkb0 vss npn13G2 Nx=1 selft=0
xqm0b4 mh0 op mkb0 vss npn13G2 Nx=1 selft=0
xmmb0 mkb0 ib nsb0 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsb0 nsb0 bwd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqm0c1 mn0 bp0 mc0 vss npn13G2 Nx=1 selft=0
xqm0c2 mp0 bn0 mc0 vss npn13G2 Nx=1 selft=0
xqm0c3 mc0 on mkc0 vss npn13G2 Nx=1 selft=0
xqm0c4 mh0 op mkc0 vss npn13G2 Nx=1 selft=0
xmmc0 mkc0 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xqm0e mn0 mp0 mh0 vss npn13G2 Nx=1 selft=0
xqm0f mp0 mn0 mh0 vss npn13G2 Nx=1 selft=0
xrm0p vcc mp0 vss rppd w=0.5u l=7.2u b=0
xrm0n vcc mn0 vss rppd w=0.5u l=4.8u b=0
xmi0 mn0 ib ni0 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* target switch: 2 um keeps its drop at 60 uA small against the mirror's headroom
xms0 ni0 tj0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 1
xqm1a1 mn1 bp0 ma1 vss npn13G2 Nx=1 selft=0
xqm1a2 mp1 bn0 ma1 vss npn13G2 Nx=1 selft=0
xqm1a3 ma1 on mka1 vss npn13G2 Nx=1 selft=0
xqm1a4 mh1 op mka1 vss npn13G2 Nx=1 selft=0
xmma1 mka1 ib nsa1 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsa1 nsa1 fwd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqm1b1 mn1 bp2 mb1 vss npn13G2 Nx=1 selft=0
xqm1b2 mp1 bn2 mb1 vss npn13G2 Nx=1 selft=0
xqm1b3 mb1 on mkb1 vss npn13G2 Nx=1 selft=0
xqm1b4 mh1 op mkb1 vss npn13G2 Nx=1 selft=0
xmmb1 mkb1 ib nsb1 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsb1 nsb1 bwd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqm1c1 mn1 bp1 mc1 vss npn13G2 Nx=1 selft=0
xqm1c2 mp1 bn1 mc1 vss npn13G2 Nx=1 selft=0
xqm1c3 mc1 on mkc1 vss npn13G2 Nx=1 selft=0
xqm1c4 mh1 op mkc1 vss npn13G2 Nx=1 selft=0
xmmc1 mkc1 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xqm1e mn1 mp1 mh1 vss npn13G2 Nx=1 selft=0
xqm1f mp1 mn1 mh1 vss npn13G2 Nx=1 selft=0
xrm1p vcc mp1 vss rppd w=0.5u l=7.2u b=0
xrm1n vcc mn1 vss rppd w=0.5u l=4.8u b=0
xmi1 mn1 ib ni1 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xms1 ni1 tj1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 2
xqm2a1 mn2 bp1 ma2 vss npn13G2 Nx=1 selft=0
xqm2a2 mp2 bn1 ma2 vss npn13G2 Nx=1 selft=0
xqm2a3 ma2 on mka2 vss npn13G2 Nx=1 selft=0
xqm2a4 mh2 op mka2 vss npn13G2 Nx=1 selft=0
xmma2 mka2 ib nsa2 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsa2 nsa2 fwd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqm2b1 mn2 bp3 mb2 vss npn13G2 Nx=1 selft=0
xqm2b2 mp2 bn3 mb2 vss npn13G2 Nx=1 selft=0
xqm2b3 mb2 on mkb2 vss npn13G2 Nx=1 selft=0
xqm2b4 mh2 op mkb2 vss npn13G2 Nx=1 selft=0
xmmb2 mkb2 ib nsb2 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsb2 nsb2 bwd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqm2c1 mn2 bp2 mc2 vss npn13G2 Nx=1 selft=0
xqm2c2 mp2 bn2 mc2 vss npn13G2 Nx=1 selft=0
xqm2c3 mc2 on mkc2 vss npn13G2 Nx=1 selft=0
xqm2c4 mh2 op mkc2 vss npn13G2 Nx=1 selft=0
xmmc2 mkc2 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xqm2e mn2 mp2 mh2 vss npn13G2 Nx=1 selft=0
xqm2f mp2 mn2 mh2 vss npn13G2 Nx=1 selft=0
xrm2p vcc mp2 vss rppd w=0.5u l=7.2u b=0
xrm2n vcc mn2 vss rppd w=0.5u l=4.8u b=0
xmi2 mn2 ib ni2 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xms2 ni2 tj2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 3
xqm3a1 mn3 bp2 ma3 vss npn13G2 Nx=1 selft=0
xqm3a2 mp3 bn2 ma3 vss npn13G2 Nx=1 selft=0
xqm3a3 ma3 on mka3 vss npn13G2 Nx=1 selft=0
xqm3a4 mh3 op mka3 vss npn13G2 Nx=1 selft=0
xmma3 mka3 ib nsa3 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsa3 nsa3 fwd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqm3b1 mn3 bn0 mb3 vss npn13G2 Nx=1 selft=0
xqm3b2 mp3 bp0 mb3 vss npn13G2 Nx=1 selft=0
xqm3b3 mb3 on mkb3 vss npn13G2 Nx=1 selft=0
xqm3b4 mh3 op mkb3 vss npn13G2 Nx=1 selft=0
xmmb3 mkb3 ib nsb3 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmsb3 nsb3 bwd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqm3c1 mn3 bp3 mc3 vss npn13G2 Nx=1 selft=0
xqm3c2 mp3 bn3 mc3 vss npn13G2 Nx=1 selft=0
xqm3c3 mc3 on mkc3 vss npn13G2 Nx=1 selft=0
xqm3c4 mh3 op mkc3 vss npn13G2 Nx=1 selft=0
xmmc3 mkc3 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xqm3e mn3 mp3 mh3 vss npn13G2 Nx=1 selft=0
xqm3f mp3 mn3 mh3 vss npn13G2 Nx=1 selft=0
xrm3p vcc mp3 vss rppd w=0.5u l=7.2u b=0
xrm3n vcc mn3 vss rppd w=0.5u l=4.8u b=0
xmi3 mn3 ib ni3 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xms3 ni3 tj3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The direction switches xmsa/xmsb are 2 um like the target switch: a few mV at 60 uA against the
* mirror's headroom.
* direction: the forward and backward neighbour tails mirror ib all the time and are switched
* in their sources by fwd and bwd, like the target current. bwd is registered with the target
* and changes with it, a period before the walk, so it must act within a period; switching the
* tails' gates instead, through 1 um pass gates from ib as before, moves four 6u/1u gates (about
* 100 fF, estimated) on the ib line that every tail of the mux mirrors. The inv_1 drives four
* 2 um gates.
xib fwd bwd vddl vss sg13g2_inv_1

* target in the Johnson code: tj_i is set while tsel lies in i..i+3; kit cells, as tsel changes
* once a divider cycle and has the rest of the output period to settle
* tj0 = not t2, tj1 = t2 xor (t1 or t0), tj2 = t2 xor t1, tj3 = t2 xor (t1 and t0)
xtj0 tj0 tsel2 vddl vss sg13g2_inv_1
xto1 to1 tsel1 tsel0 vddl vss sg13g2_or2_1
xtj1 tj1 tsel2 to1 vddl vss sg13g2_xor2_1
xtj2 tj2 tsel2 tsel1 vddl vss sg13g2_xor2_1
xta3 ta3 tsel1 tsel0 vddl vss sg13g2_and2_1
xtj3 tj3 tsel2 ta3 vddl vss sg13g2_xor2_1

* wire loads
xcw1 ib vss cparasitic c=5f
xcw2 pd vss cparasitic c=2f
xcw3 t0p vss cparasitic c=4f
xcw4 t0n vss cparasitic c=2f
xcw5 t1p vss cparasitic c=4f
xcw6 t1n vss cparasitic c=2f
xcw7 t2p vss cparasitic c=4f
xcw8 t2n vss cparasitic c=2f
xcw9 t3p vss cparasitic c=4f
xcw10 t3n vss cparasitic c=2f
xcw11 t4p vss cparasitic c=4f
xcw12 t4n vss cparasitic c=2f
xcw13 t5p vss cparasitic c=4f
xcw14 t5n vss cparasitic c=2f
xcw15 t6p vss cparasitic c=4f
xcw16 t6n vss cparasitic c=2f
xcw17 t7p vss cparasitic c=4f
xcw18 t7n vss cparasitic c=2f
xcw19 arm0 vss cparasitic c=2f
xcw20 arm1 vss cparasitic c=2f
xcw21 arm2 vss cparasitic c=2f
xcw22 arm3 vss cparasitic c=2f
xcw23 arm4 vss cparasitic c=2f
xcw24 arm5 vss cparasitic c=2f
xcw25 arm6 vss cparasitic c=2f
xcw26 arm7 vss cparasitic c=2f
xcw27 tail vss cparasitic c=2f
xcw28 outp vss cparasitic c=3f
xcw29 outn vss cparasitic c=3f
xcw30 op vss cparasitic c=4f
xcw31 on vss cparasitic c=4f
xcw227 ol vss cparasitic c=3f
xcw228 olp vss cparasitic c=1f
xcw32 tf0 vss cparasitic c=2f
xcw33 tf1 vss cparasitic c=2f
xcw34 tf2 vss cparasitic c=2f
xcw35 tf3 vss cparasitic c=2f
xcw36 tf4 vss cparasitic c=2f
xcw37 tf5 vss cparasitic c=2f
xcw38 tf6 vss cparasitic c=2f
xcw39 tf7 vss cparasitic c=2f
xcw40 ref vss cparasitic c=2f
xcw41 la0 vss cparasitic c=2f
xcw42 sel0 vss cparasitic c=3f
xcw43 la1 vss cparasitic c=2f
xcw44 sel1 vss cparasitic c=3f
xcw45 la2 vss cparasitic c=2f
xcw46 sel2 vss cparasitic c=3f
xcw47 la3 vss cparasitic c=2f
xcw48 sel3 vss cparasitic c=3f
xcw49 la4 vss cparasitic c=2f
xcw50 sel4 vss cparasitic c=3f
xcw51 la5 vss cparasitic c=2f
xcw52 sel5 vss cparasitic c=3f
xcw53 la6 vss cparasitic c=2f
xcw54 sel6 vss cparasitic c=3f
xcw55 la7 vss cparasitic c=2f
xcw56 sel7 vss cparasitic c=3f
xcw57 fbp0 vss cparasitic c=2f
xcw58 fbn0 vss cparasitic c=2f
xcw59 fbp1 vss cparasitic c=2f
xcw60 fbn1 vss cparasitic c=2f
xcw61 fbp2 vss cparasitic c=2f
xcw62 fbn2 vss cparasitic c=2f
xcw63 fbp3 vss cparasitic c=2f
xcw64 fbn3 vss cparasitic c=2f
xcw65 cp0 vss cparasitic c=2f
xcw66 cn0 vss cparasitic c=2f
xcw67 ca0 vss cparasitic c=2f
xcw68 cb0 vss cparasitic c=2f
xcw69 ck0 vss cparasitic c=2f
xcw70 cf0 vss cparasitic c=2f
xcw71 cp1 vss cparasitic c=2f
xcw72 cn1 vss cparasitic c=2f
xcw73 ca1 vss cparasitic c=2f
xcw74 cb1 vss cparasitic c=2f
xcw75 ck1 vss cparasitic c=2f
xcw76 cf1 vss cparasitic c=2f
xcw77 cp2 vss cparasitic c=2f
xcw78 cn2 vss cparasitic c=2f
xcw79 ca2 vss cparasitic c=2f
xcw80 cb2 vss cparasitic c=2f
xcw81 ck2 vss cparasitic c=2f
xcw82 cf2 vss cparasitic c=2f
xcw83 cp3 vss cparasitic c=2f
xcw84 cn3 vss cparasitic c=2f
xcw85 ca3 vss cparasitic c=2f
xcw86 cb3 vss cparasitic c=2f
xcw87 ck3 vss cparasitic c=2f
xcw88 cf3 vss cparasitic c=2f
xcw89 bp0 vss cparasitic c=4f
xcw90 bn0 vss cparasitic c=4f
xcw91 bd0 vss cparasitic c=2f
xcw92 bh0 vss cparasitic c=2f
xcw93 bk0 vss cparasitic c=2f
xcw94 bp1 vss cparasitic c=4f
xcw95 bn1 vss cparasitic c=4f
xcw96 bd1 vss cparasitic c=2f
xcw97 bh1 vss cparasitic c=2f
xcw98 bk1 vss cparasitic c=2f
xcw99 bp2 vss cparasitic c=4f
xcw100 bn2 vss cparasitic c=4f
xcw101 bd2 vss cparasitic c=2f
xcw102 bh2 vss cparasitic c=2f
xcw103 bk2 vss cparasitic c=2f
xcw104 bp3 vss cparasitic c=4f
xcw105 bn3 vss cparasitic c=4f
xcw106 bd3 vss cparasitic c=2f
xcw107 bh3 vss cparasitic c=2f
xcw108 bk3 vss cparasitic c=2f
xcw109 mp0 vss cparasitic c=2f
xcw110 mn0 vss cparasitic c=2f
xcw111 ma0 vss cparasitic c=2f
xcw112 mb0 vss cparasitic c=2f
xcw113 mc0 vss cparasitic c=2f
xcw114 mh0 vss cparasitic c=2f
xcw115 mka0 vss cparasitic c=2f
xcw116 mkb0 vss cparasitic c=2f
xcw117 mkc0 vss cparasitic c=2f
xcw118 ni0 vss cparasitic c=2f
xcw119 tj0 vss cparasitic c=2f
xcw120 mp1 vss cparasitic c=2f
xcw121 mn1 vss cparasitic c=2f
xcw122 ma1 vss cparasitic c=2f
xcw123 mb1 vss cparasitic c=2f
xcw124 mc1 vss cparasitic c=2f
xcw125 mh1 vss cparasitic c=2f
xcw126 mka1 vss cparasitic c=2f
xcw127 mkb1 vss cparasitic c=2f
xcw128 mkc1 vss cparasitic c=2f
xcw129 ni1 vss cparasitic c=2f
xcw130 tj1 vss cparasitic c=2f
xcw131 mp2 vss cparasitic c=2f
xcw132 mn2 vss cparasitic c=2f
xcw133 ma2 vss cparasitic c=2f
xcw134 mb2 vss cparasitic c=2f
xcw135 mc2 vss cparasitic c=2f
xcw136 mh2 vss cparasitic c=2f
xcw137 mka2 vss cparasitic c=2f
xcw138 mkb2 vss cparasitic c=2f
xcw139 mkc2 vss cparasitic c=2f
xcw140 ni2 vss cparasitic c=2f
xcw141 tj2 vss cparasitic c=2f
xcw142 mp3 vss cparasitic c=2f
xcw143 mn3 vss cparasitic c=2f
xcw144 ma3 vss cparasitic c=2f
xcw145 mb3 vss cparasitic c=2f
xcw146 mc3 vss cparasitic c=2f
xcw147 mh3 vss cparasitic c=2f
xcw148 mka3 vss cparasitic c=2f
xcw149 mkb3 vss cparasitic c=2f
xcw150 mkc3 vss cparasitic c=2f
xcw151 ni3 vss cparasitic c=2f
xcw152 tj3 vss cparasitic c=2f
xcw153 to1 vss cparasitic c=2f
xcw154 ta3 vss cparasitic c=2f
xcw163 t8p vss cparasitic c=4f
xcw164 t8n vss cparasitic c=2f
xcw165 arm8 vss cparasitic c=2f
xcw200 kp0 vss cparasitic c=4f
xcw201 kn0 vss cparasitic c=4f
xcw202 ek0 vss cparasitic c=2f
xcw203 kp1 vss cparasitic c=4f
xcw204 kn1 vss cparasitic c=4f
xcw205 ek1 vss cparasitic c=2f
xcw206 kp2 vss cparasitic c=4f
xcw207 kn2 vss cparasitic c=4f
xcw208 ek2 vss cparasitic c=2f
xcw209 kp3 vss cparasitic c=4f
xcw210 kn3 vss cparasitic c=4f
xcw211 ek3 vss cparasitic c=2f
xcw212 kp4 vss cparasitic c=4f
xcw213 kn4 vss cparasitic c=4f
xcw214 ek4 vss cparasitic c=2f
xcw215 kp5 vss cparasitic c=4f
xcw216 kn5 vss cparasitic c=4f
xcw217 ek5 vss cparasitic c=2f
xcw218 kp6 vss cparasitic c=4f
xcw219 kn6 vss cparasitic c=4f
xcw220 ek6 vss cparasitic c=2f
xcw221 kp7 vss cparasitic c=4f
xcw222 kn7 vss cparasitic c=4f
xcw223 ek7 vss cparasitic c=2f
xcw224 kp8 vss cparasitic c=4f
xcw225 kn8 vss cparasitic c=4f
xcw226 ek8 vss cparasitic c=2f
xcw167 tf8 vss cparasitic c=2f
xcw170 nsa0 vss cparasitic c=1f
xcw171 nsa1 vss cparasitic c=1f
xcw172 nsa2 vss cparasitic c=1f
xcw173 nsa3 vss cparasitic c=1f
xcw174 nsb0 vss cparasitic c=1f
xcw175 nsb1 vss cparasitic c=1f
xcw176 nsb2 vss cparasitic c=1f
xcw177 nsb3 vss cparasitic c=1f
xcw157 fwd vss cparasitic c=2f
xcw158 bwd vss cparasitic c=2f
xcw159 tsel0 vss cparasitic c=2f
xcw160 tsel1 vss cparasitic c=2f
xcw161 tsel2 vss cparasitic c=2f
xcw162 hold vss cparasitic c=2f
.ends pmux
