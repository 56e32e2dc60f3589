* delay-line detector: t0 raced against t8 (late), t0 sampled at the rising edge of t6 (guard)

* Every HBT here runs with selft=0: the kit's VBIC thermal node turns NaN in ngspice's operating
* point, and none of these dissipates over 0.3 mW.

* one sampler: a CML master latch and a MOS slave latch
.subckt dldet_sampler vcc vddl vss pd pg ib d dn cp cn q

* clock followers, 15 uA: the clock pairs sit a Vbe under the data pairs
* In guard the master's outputs follow t0 about 20 ps late, and the followers' current-limited
* falling edge delays the clock about as much (the first cut's late sampler, this circuit,
* flipped 21 ps late at 30 uA). That balance moves with the corner, so guard flips some ps off
* 2/3 and 4/3 Tpre, far from lock. In late the data is the arbiter's settled output, and the
* clock's delay does not matter.
xqb1 vcc cp kp vss npn13G2 Nx=1 selft=0
xqb2 vcc cn kn vss npn13G2 Nx=1 selft=0
xmb1 kp ib vss vss sg13_hv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u
xmb2 kn ib vss vss sg13_hv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u

* master, open while the clock is low, 60 uA into about 5 kohm: a 0.3 V swing
xqm1 mt kn me vss npn13G2 Nx=1 selft=0
xqm2 mh kp me vss npn13G2 Nx=1 selft=0
xqm3 mn d mt vss npn13G2 Nx=1 selft=0
xqm4 mp dn mt vss npn13G2 Nx=1 selft=0
xqm5 mn mp mh vss npn13G2 Nx=1 selft=0
xqm6 mp mn mh vss npn13G2 Nx=1 selft=0
xrm1 vcc mp vss rppd w=1u l=20u b=0
xrm2 vcc mn vss rppd w=1u l=20u b=0
xmm me ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2p ad=2p ps=12.7u pd=12.7u

* slave, open while the master holds
* Thick-oxide pairs take a 1 V swing that would saturate an HBT latch; the swing leaves room
* for the two Vbe of the output stage's level shift.
* A thick-oxide clock pair: its drains sit a Vgs (with body effect) under vcc, low enough to
* saturate an HBT there. 60 uA into about 9 kohm.
xms5 st kp se vss sg13_hv_nmos w=8u l=0.5u ng=2 as=1.4p ad=1.1p ps=10.2u pd=5.4u
xms6 sh kn se vss sg13_hv_nmos w=8u l=0.5u ng=2 as=1.4p ad=1.1p ps=10.2u pd=5.4u
xms7 se ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2p ad=2p ps=12.7u pd=12.7u
xms1 sn mp st vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2 sp mn st vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3 sn sp sh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms4 sp sn sh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrs1 sv sp vss rppd w=0.5u l=35u b=0
xrs2 sv sn vss rppd w=0.5u l=35u b=0

* supply switches of the slave's loads (sv) and the output followers (sf): on while pg is low,
* off in power-down, when xmd1 to xmd3 take sp, sn and sf to vss and the followers, gates and outputs
* below follow them down with no current. With the loads left on vcc, the followers, bases at
* vcc, lift go1/go2 to about 2 V, over the thin nmos' 1.6 V; a pull-down on the gates alone
* would draw their current through the resistors. Every follower stays within its 1.6 V Vce with
* collector, base and emitter at vss. The switches sit on the supply side, away from the gates,
* whose 20 uA would be slowed by a pass's capacitance. sv carries the slave's 60 uA tail, the
* same whichever side it steers, and drops about 16 mV at tt, which xro1/xro2 make up; the
* followers draw their edges' charge from sf alone, where a dip moves no signal.
xps sv pg vcc vcc sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xpf sf pg vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmd1 sp pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd2 sn pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd3 sf pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* to 1.2 V: each slave output, a Vbe and an I*R drop down through a follower and a resistor,
* gates a thin nmos of a cross-coupled pair on vddl
* The first cut shifted by two Vbe (a follower and a diode): the gate then rose to only 0.72 V
* at slow_cold (2.375 V, -40 C, Vbe 0.83 V at 20 uA), where a 2u thin nmos needs 0.63 V for
* 20 uA, and it never overturned the pmos: late never flipped. The resistor's drop is the
* bias current in an rppd, which goes as 0.5 + 0.5 T/300 K, and grows with temperature as
* the Vbe shrinks. Read on the dldet bench's circuit with the sampler holding, the gate swings
* from 0.19 to 0.86 V at slow_cold, 0.24 to 0.98 V at tt, 0.19 to 0.86 V at slow and 0.33 to
* 1.08 V at fast: under vddl at every corner and well over the nmos threshold. 20 uA pulls each
* gate down, as before.
xfo1 sf sp fo1 vss npn13G2 Nx=1 selft=0
* 31.7 kohm at 20 uA: 0.63 V at 27 C, with the load switch's drop
xro1 fo1 go1 vss rppd w=0.5u l=59.5u b=0
* 50 fF across the resistor passes the edges (the gate side is about 6 fF, so 0.9 of the
* swing); the resistor sets the level and settles it in 1.8 ns
xco1 fo1 go1 cap_cmim w=5.77u l=5.77u
xmo1 go1 ib vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* in power-down the gates are held at vss, so that no leakage lifts them: both thin nmos off
xmz1 go1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfo2 sf sn fo2 vss npn13G2 Nx=1 selft=0
xro2 fo2 go2 vss rppd w=0.5u l=59.5u b=0
xco2 fo2 go2 cap_cmim w=5.77u l=5.77u
xmo2 go2 ib vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmz2 go2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* nmos four times the pmos width, so that a 0.7 V gate still overturns a pmos at full vddl;
* the cross-coupled pmos then pull the other side up with no static current
xno1 q go1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno2 qb go2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpo1 q qb vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpo2 qb q vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* with both nmos off in power-down, q reads 0: the logic's input does not float
xmq q pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
xcw1 kp vss cparasitic c=2f
xcw2 kn vss cparasitic c=2f
xcw4 mt vss cparasitic c=1f
xcw5 mh vss cparasitic c=1f
xcw6 me vss cparasitic c=1f
xcw7 mp vss cparasitic c=2f
xcw8 mn vss cparasitic c=2f
xcw9 st vss cparasitic c=1f
xcw10 sh vss cparasitic c=1f
xcw15 se vss cparasitic c=1f
xcw11 sp vss cparasitic c=1f
xcw12 sn vss cparasitic c=1f
xcw13 go1 vss cparasitic c=1f
xcw16 go2 vss cparasitic c=1f
xcw17 fo1 vss cparasitic c=1f
xcw18 fo2 vss cparasitic c=1f
xcw14 q vss cparasitic c=3f
xcw19 qb vss cparasitic c=3f
xcw20 sv vss cparasitic c=2f
xcw21 sf vss cparasitic c=2f
.ends dldet_sampler

* arbiter: two CML NAND gates, cross-coupled, one on t0 (a) and one on t8 (b)
* Whichever input rises first pulls its gate's output low, and that output steers the other
* gate's current away from its own output, so the later input changes nothing. Both halves are
* the same circuit on the same loads, so the decision flips where the two input crossings meet
* at every corner; only mismatch, and the taps' unequal loads outside (guard's data pair on
* t0), move it. Both inputs low resets both outputs high.
* The first cut sampled t0 at t8's edge through a latch, whose flip rests on a clock delay
* balanced against the latch's data delay: -3.5 ps at slow, +2.5 ps at fast.
.subckt dldet_arbiter vcc vss ib ap an bp bn yap yan ybp ybn
* half a: yap low when a is high and yb still high
* The other half's outputs drive the upper pair directly: the loop that decides is two pairs
* and two load nodes, with no follower in it.
xqa1 yap ybp ca vss npn13G2 Nx=1 selft=0
xqa2 yan ybn ca vss npn13G2 Nx=1 selft=0
xqa3 ca fap ea vss npn13G2 Nx=1 selft=0
xqa4 yan fan ea vss npn13G2 Nx=1 selft=0
* 120 uA into 2.5 kohm: a 0.3 V swing switches the other half's upper pair fully, and a time
* constant of about 50 ps brings the low output back to under a millivolt within the 336 ps
* half period, so no decision lingers into the next race. A first arbiter at 60 uA into
* 5.2 kohm, with followers in its loop, left its outputs 20 mV apart at the next race and read
* a t8 2.2 ps early as late.
xra1 vcc yap vss rppd w=1u l=9.4u b=0
xra2 vcc yan vss rppd w=1u l=9.4u b=0
xma ea ib vss vss sg13_hv_nmos w=12u l=1u ng=2 as=4.1p ad=2.3p ps=25.4u pd=12.8u
* input followers, 40 uA: the lower pair sits a Vbe under the upper one. Their current-limited
* falling edge is the same on t0 and t8, so it shifts both alike.
xqfa1 vcc ap fap vss npn13G2 Nx=1 selft=0
xqfa2 vcc an fan vss npn13G2 Nx=1 selft=0
xmfa1 fap ib vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfa2 fan ib vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half b, the same on b
xqb1 ybp yap cb vss npn13G2 Nx=1 selft=0
xqb2 ybn yan cb vss npn13G2 Nx=1 selft=0
xqb3 cb fbp eb vss npn13G2 Nx=1 selft=0
xqb4 ybn fbn eb vss npn13G2 Nx=1 selft=0
xrb1 vcc ybp vss rppd w=1u l=9.4u b=0
xrb2 vcc ybn vss rppd w=1u l=9.4u b=0
xmb eb ib vss vss sg13_hv_nmos w=12u l=1u ng=2 as=4.1p ad=2.3p ps=25.4u pd=12.8u
xqfb1 vcc bp fbp vss npn13G2 Nx=1 selft=0
xqfb2 vcc bn fbn vss npn13G2 Nx=1 selft=0
xmfb1 fbp ib vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfb2 fbn ib vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wire loads, equal on both halves
xcw1 yap vss cparasitic c=2f
xcw2 yan vss cparasitic c=2f
xcw3 ybp vss cparasitic c=2f
xcw4 ybn vss cparasitic c=2f
xcw5 ca vss cparasitic c=1f
xcw6 cb vss cparasitic c=1f
xcw7 ea vss cparasitic c=1f
xcw8 eb vss cparasitic c=1f
xcw9 fap vss cparasitic c=2f
xcw10 fan vss cparasitic c=2f
xcw11 fbp vss cparasitic c=2f
xcw12 fbn vss cparasitic c=2f
.ends dldet_arbiter

.subckt dldet vcc vddl vss pd ib t0p t0n t6p t6n t8p t8n late guard

* bias, 100 uA in a 10u/1u diode: a tail of l = 1 um carries 10 uA a um of width
xmb ib ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmpd ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the samplers' supply switches: pg low while the bias runs, at vcc in power-down
* A long pmos pulls pg up with about 2.5 uA (1.3 at slow, 3.8 at fast); a sink mirrored from ib,
* 10 uA, holds it at 30 to 40 mV while ib runs. With ib stopped the pull-up takes pg to vcc and
* nothing draws current: pg needs no level shifter from the 1.2 V pd.
xmpu pg vss vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpn pg ib vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* late: the arbiter races t0 against t8; the sampler reads it at t6's falling edge
* t6 rises 3/4 of the span after t0 and falls half a period later: a quarter period after t0
* and t8 rise, when the race is over and both inputs are still high. The sampler's inputs are
* one output of each half, so both halves carry the same load; late = 1 when yt0p is the low
* one (t0 rose first).
* The capture comes 0.25 Tpre + 3/4 of the span error after t0's edge: after both edges and
* before t0 falls for every span between 2/3 and 4/3 Tpre (less the arbiter's settling at the
* ends), which is where guard reads 0 and the only place the servo uses late.
xarb vcc vss ib t0p t0n t8p t8n yt0p yt0n yt8p yt8n dldet_arbiter
xlate vcc vddl vss pd pg ib yt0p yt8p t6n t6p late dldet_sampler

* guard: t0 sampled at t6's rising edge; the output stage inverts, so it takes t0 the other way round
* Its data pair loads t0 alone. t0's load sets only the buffer stage's delay, which is outside
* the span and the taps' spacing; a copy of the pair on t8 (tried) slowed the last stage by
* about 8 ps and moved every tap. The bench reads the flip at the taps, where t0's extra load
* counts: +0.65 ps at tt without the copy, against -0.4 ps with it.
xguard vcc vddl vss pd pg ib t0n t0p t6p t6n guard dldet_sampler

* wire loads
xcw1 ib vss cparasitic c=5f
xcw2 pd vss cparasitic c=5f
xcw3 pg vss cparasitic c=3f
xcw4 late vss cparasitic c=3f
xcw5 guard vss cparasitic c=3f
.ends dldet
