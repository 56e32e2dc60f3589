* 8:1 CML phase mux whose select walks one tap a prescaler period toward the target
.subckt pmux vcc vddl vss pd ib hold tsel0 tsel1 tsel2
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n outp outn

* bias, 100 uA in a 10u/1u diode; every mirror below is 10 uA per um at 1 um length
* Every HBT runs with selft=0: ngspice's VBIC thermal node turns NaN in the operating point;
* none dissipates over 0.3 mW. The mux output clocks the walk itself.
xmb ib ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xmpd ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mux core: eight tap pairs on one tail, steered by emitter-coupled selectors
* Only the selector whose line stands half a boundary swing above the rest conducts; in a step
* the two lines cross and share the current, so the loads never go without it.
xqi0p outn t0p arm0 vss npn13G2 Nx=1 selft=0
xqi0n outp t0n arm0 vss npn13G2 Nx=1 selft=0
xqi1p outn t1p arm1 vss npn13G2 Nx=1 selft=0
xqi1n outp t1n arm1 vss npn13G2 Nx=1 selft=0
xqi2p outn t2p arm2 vss npn13G2 Nx=1 selft=0
xqi2n outp t2n arm2 vss npn13G2 Nx=1 selft=0
xqi3p outn t3p arm3 vss npn13G2 Nx=1 selft=0
xqi3n outp t3n arm3 vss npn13G2 Nx=1 selft=0
xqi4p outn t4p arm4 vss npn13G2 Nx=1 selft=0
xqi4n outp t4n arm4 vss npn13G2 Nx=1 selft=0
xqi5p outn t5p arm5 vss npn13G2 Nx=1 selft=0
xqi5n outp t5n arm5 vss npn13G2 Nx=1 selft=0
xqi6p outn t6p arm6 vss npn13G2 Nx=1 selft=0
xqi6n outp t6n arm6 vss npn13G2 Nx=1 selft=0
xqi7p outn t7p arm7 vss npn13G2 Nx=1 selft=0
xqi7n outp t7n arm7 vss npn13G2 Nx=1 selft=0
xqs0 arm0 sel0 tail vss npn13G2 Nx=1 selft=0
xqs1 arm1 sel1 tail vss npn13G2 Nx=1 selft=0
xqs2 arm2 sel2 tail vss npn13G2 Nx=1 selft=0
xqs3 arm3 sel3 tail vss npn13G2 Nx=1 selft=0
xqs4 arm4 sel4 tail vss npn13G2 Nx=1 selft=0
xqs5 arm5 sel5 tail vss npn13G2 Nx=1 selft=0
xqs6 arm6 sel6 tail vss npn13G2 Nx=1 selft=0
xqs7 arm7 sel7 tail vss npn13G2 Nx=1 selft=0
xmt tail ib vss vss sg13_hv_nmos w=30u l=1u ng=6 as=6.8p ad=5.1p ps=42.72u pd=32.04u
* 1.1 kohm loads, 330 mV at typical
xrl1 vcc outp vss rppd w=2u l=8.5u b=0
xrl2 vcc outn vss rppd w=2u l=8.5u b=0

* output followers, 80 uA: clock of the next-position latches and of the boundary latches
xqop vcc outp op vss npn13G2 Nx=1 selft=0
xqon vcc outn on vss npn13G2 Nx=1 selft=0
xmop op ib vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmon on ib vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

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
* clock reference: the mean of two taps half a period apart
xrr1 tf0 ref vss rppd w=0.5u l=38u b=0
xrr2 tf4 ref vss rppd w=0.5u l=38u b=0

* select lines: line j is the mean of boundary j set and boundary j+1 clear, a follower down
* Boundaries 0 and 8 are always set and always clear, so lines 0 and 7 average against vcc;
* every latch output then carries one mean's load.
xra0 vcc la0 vss rppd w=0.5u l=38u b=0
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
xrb3 bn4 la3 vss rppd w=0.5u l=38u b=0
xqf3 vcc la3 sel3 vss npn13G2 Nx=1 selft=0
xmf3 sel3 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xra4 bp4 la4 vss rppd w=0.5u l=38u b=0
xrb4 bn5 la4 vss rppd w=0.5u l=38u b=0
xqf4 vcc la4 sel4 vss npn13G2 Nx=1 selft=0
xmf4 sel4 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xra5 bp5 la5 vss rppd w=0.5u l=38u b=0
xrb5 bn6 la5 vss rppd w=0.5u l=38u b=0
xqf5 vcc la5 sel5 vss npn13G2 Nx=1 selft=0
xmf5 sel5 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xra6 bp6 la6 vss rppd w=0.5u l=38u b=0
xrb6 bn7 la6 vss rppd w=0.5u l=38u b=0
xqf6 vcc la6 sel6 vss npn13G2 Nx=1 selft=0
xmf6 sel6 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xra7 bp7 la7 vss rppd w=0.5u l=38u b=0
xrb7 vcc la7 vss rppd w=0.5u l=38u b=0
xqf7 vcc la7 sel7 vss npn13G2 Nx=1 selft=0
xmf7 sel7 ib vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* boundary latches, 100 uA: bit i of the position, open while the output and tap i are high
* A step is taken as the later of the two rises: tap i for a step forward, the output for one
* back. Either way the old and new taps are both high then, and the next-position latches
* hold still until the output falls. hold pulls every bp low: the position clears to 0 at once,
* and the latches have a defined state at DC. The 10 kohm in each pull limits it to about 150 uA,
* enough to flip a 100 uA latch; a hard pull saturated the latch pairs and stalled transients.
* bit 1
xqb1a bn1 mp1 bd1 vss npn13G2 Nx=1 selft=0
xqb1b bp1 mn1 bd1 vss npn13G2 Nx=1 selft=0
xqb1c bn1 bp1 bh1 vss npn13G2 Nx=1 selft=0
xqb1d bp1 bn1 bh1 vss npn13G2 Nx=1 selft=0
xqb1e bd1 ref bk1 vss npn13G2 Nx=1 selft=0
xqb1f bh1 on bk1 vss npn13G2 Nx=1 selft=0
xqb1g bh1 tf1 bk1 vss npn13G2 Nx=1 selft=0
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
xqb2f bh2 on bk2 vss npn13G2 Nx=1 selft=0
xqb2g bh2 tf2 bk2 vss npn13G2 Nx=1 selft=0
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
xqb3f bh3 on bk3 vss npn13G2 Nx=1 selft=0
xqb3g bh3 tf3 bk3 vss npn13G2 Nx=1 selft=0
xmb3 bk3 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrb3p vcc bp3 vss rppd w=1u l=12.7u b=0
xrb3n vcc bn3 vss rppd w=1u l=12.7u b=0
xmh3 hp3 hold vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrh3 bp3 hp3 vss rppd w=0.5u l=19u b=0
* bit 4
xqb4a bn4 mp4 bd4 vss npn13G2 Nx=1 selft=0
xqb4b bp4 mn4 bd4 vss npn13G2 Nx=1 selft=0
xqb4c bn4 bp4 bh4 vss npn13G2 Nx=1 selft=0
xqb4d bp4 bn4 bh4 vss npn13G2 Nx=1 selft=0
xqb4e bd4 ref bk4 vss npn13G2 Nx=1 selft=0
xqb4f bh4 on bk4 vss npn13G2 Nx=1 selft=0
xqb4g bh4 tf4 bk4 vss npn13G2 Nx=1 selft=0
xmb4 bk4 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrb4p vcc bp4 vss rppd w=1u l=12.7u b=0
xrb4n vcc bn4 vss rppd w=1u l=12.7u b=0
xmh4 hp4 hold vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrh4 bp4 hp4 vss rppd w=0.5u l=19u b=0
* bit 5
xqb5a bn5 mp5 bd5 vss npn13G2 Nx=1 selft=0
xqb5b bp5 mn5 bd5 vss npn13G2 Nx=1 selft=0
xqb5c bn5 bp5 bh5 vss npn13G2 Nx=1 selft=0
xqb5d bp5 bn5 bh5 vss npn13G2 Nx=1 selft=0
xqb5e bd5 ref bk5 vss npn13G2 Nx=1 selft=0
xqb5f bh5 on bk5 vss npn13G2 Nx=1 selft=0
xqb5g bh5 tf5 bk5 vss npn13G2 Nx=1 selft=0
xmb5 bk5 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrb5p vcc bp5 vss rppd w=1u l=12.7u b=0
xrb5n vcc bn5 vss rppd w=1u l=12.7u b=0
xmh5 hp5 hold vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrh5 bp5 hp5 vss rppd w=0.5u l=19u b=0
* bit 6
xqb6a bn6 mp6 bd6 vss npn13G2 Nx=1 selft=0
xqb6b bp6 mn6 bd6 vss npn13G2 Nx=1 selft=0
xqb6c bn6 bp6 bh6 vss npn13G2 Nx=1 selft=0
xqb6d bp6 bn6 bh6 vss npn13G2 Nx=1 selft=0
xqb6e bd6 ref bk6 vss npn13G2 Nx=1 selft=0
xqb6f bh6 on bk6 vss npn13G2 Nx=1 selft=0
xqb6g bh6 tf6 bk6 vss npn13G2 Nx=1 selft=0
xmb6 bk6 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrb6p vcc bp6 vss rppd w=1u l=12.7u b=0
xrb6n vcc bn6 vss rppd w=1u l=12.7u b=0
xmh6 hp6 hold vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrh6 bp6 hp6 vss rppd w=0.5u l=19u b=0
* bit 7
xqb7a bn7 mp7 bd7 vss npn13G2 Nx=1 selft=0
xqb7b bp7 mn7 bd7 vss npn13G2 Nx=1 selft=0
xqb7c bn7 bp7 bh7 vss npn13G2 Nx=1 selft=0
xqb7d bp7 bn7 bh7 vss npn13G2 Nx=1 selft=0
xqb7e bd7 ref bk7 vss npn13G2 Nx=1 selft=0
xqb7f bh7 on bk7 vss npn13G2 Nx=1 selft=0
xqb7g bh7 tf7 bk7 vss npn13G2 Nx=1 selft=0
xmb7 bk7 ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xrb7p vcc bp7 vss rppd w=1u l=12.7u b=0
xrb7n vcc bn7 vss rppd w=1u l=12.7u b=0
xmh7 hp7 hold vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrh7 bp7 hp7 vss rppd w=0.5u l=19u b=0

* next-position latches, transparent while the output is low: bit i's next value is the
* majority of bit i-1, bit i+1 and the target's bit i
* Each neighbour steers its own 60 uA tail, fully, into one side: when the neighbours differ the
* sides carry equal currents, and the 60 uA target current into mn, against loads of 2.5 and
* 3.75 kohm, decides with 75 mV either way. Equal currents, not equal levels of two latches,
* make the tie, so line loads and corners do not move it. Bits 0 and 8 are fixed at 1 and 0:
* their pairs compare vcc with the tap reference, a Vbe below.
* bit 1
xqm1a mn1 vcc ma1 vss npn13G2 Nx=1 selft=0
xqm1b mp1 ref ma1 vss npn13G2 Nx=1 selft=0
xqm1c mn1 bp2 mb1 vss npn13G2 Nx=1 selft=0
xqm1d mp1 bn2 mb1 vss npn13G2 Nx=1 selft=0
xqm1e mn1 mp1 mh1 vss npn13G2 Nx=1 selft=0
xqm1f mp1 mn1 mh1 vss npn13G2 Nx=1 selft=0
xqm1g ma1 on mka1 vss npn13G2 Nx=1 selft=0
xqm1h mh1 op mka1 vss npn13G2 Nx=1 selft=0
xqm1i mb1 on mkb1 vss npn13G2 Nx=1 selft=0
xqm1j mh1 op mkb1 vss npn13G2 Nx=1 selft=0
xmma1 mka1 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmmb1 mkb1 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrm1p vcc mp1 vss rppd w=0.5u l=7.2u b=0
xrm1n vcc mn1 vss rppd w=0.5u l=4.8u b=0
xmi1 mn1 ib ni1 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* bit 2
xqm2a mn2 bp1 ma2 vss npn13G2 Nx=1 selft=0
xqm2b mp2 bn1 ma2 vss npn13G2 Nx=1 selft=0
xqm2c mn2 bp3 mb2 vss npn13G2 Nx=1 selft=0
xqm2d mp2 bn3 mb2 vss npn13G2 Nx=1 selft=0
xqm2e mn2 mp2 mh2 vss npn13G2 Nx=1 selft=0
xqm2f mp2 mn2 mh2 vss npn13G2 Nx=1 selft=0
xqm2g ma2 on mka2 vss npn13G2 Nx=1 selft=0
xqm2h mh2 op mka2 vss npn13G2 Nx=1 selft=0
xqm2i mb2 on mkb2 vss npn13G2 Nx=1 selft=0
xqm2j mh2 op mkb2 vss npn13G2 Nx=1 selft=0
xmma2 mka2 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmmb2 mkb2 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrm2p vcc mp2 vss rppd w=0.5u l=7.2u b=0
xrm2n vcc mn2 vss rppd w=0.5u l=4.8u b=0
xmi2 mn2 ib ni2 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* bit 3
xqm3a mn3 bp2 ma3 vss npn13G2 Nx=1 selft=0
xqm3b mp3 bn2 ma3 vss npn13G2 Nx=1 selft=0
xqm3c mn3 bp4 mb3 vss npn13G2 Nx=1 selft=0
xqm3d mp3 bn4 mb3 vss npn13G2 Nx=1 selft=0
xqm3e mn3 mp3 mh3 vss npn13G2 Nx=1 selft=0
xqm3f mp3 mn3 mh3 vss npn13G2 Nx=1 selft=0
xqm3g ma3 on mka3 vss npn13G2 Nx=1 selft=0
xqm3h mh3 op mka3 vss npn13G2 Nx=1 selft=0
xqm3i mb3 on mkb3 vss npn13G2 Nx=1 selft=0
xqm3j mh3 op mkb3 vss npn13G2 Nx=1 selft=0
xmma3 mka3 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmmb3 mkb3 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrm3p vcc mp3 vss rppd w=0.5u l=7.2u b=0
xrm3n vcc mn3 vss rppd w=0.5u l=4.8u b=0
xmi3 mn3 ib ni3 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* bit 4
xqm4a mn4 bp3 ma4 vss npn13G2 Nx=1 selft=0
xqm4b mp4 bn3 ma4 vss npn13G2 Nx=1 selft=0
xqm4c mn4 bp5 mb4 vss npn13G2 Nx=1 selft=0
xqm4d mp4 bn5 mb4 vss npn13G2 Nx=1 selft=0
xqm4e mn4 mp4 mh4 vss npn13G2 Nx=1 selft=0
xqm4f mp4 mn4 mh4 vss npn13G2 Nx=1 selft=0
xqm4g ma4 on mka4 vss npn13G2 Nx=1 selft=0
xqm4h mh4 op mka4 vss npn13G2 Nx=1 selft=0
xqm4i mb4 on mkb4 vss npn13G2 Nx=1 selft=0
xqm4j mh4 op mkb4 vss npn13G2 Nx=1 selft=0
xmma4 mka4 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmmb4 mkb4 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrm4p vcc mp4 vss rppd w=0.5u l=7.2u b=0
xrm4n vcc mn4 vss rppd w=0.5u l=4.8u b=0
xmi4 mn4 ib ni4 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* bit 5
xqm5a mn5 bp4 ma5 vss npn13G2 Nx=1 selft=0
xqm5b mp5 bn4 ma5 vss npn13G2 Nx=1 selft=0
xqm5c mn5 bp6 mb5 vss npn13G2 Nx=1 selft=0
xqm5d mp5 bn6 mb5 vss npn13G2 Nx=1 selft=0
xqm5e mn5 mp5 mh5 vss npn13G2 Nx=1 selft=0
xqm5f mp5 mn5 mh5 vss npn13G2 Nx=1 selft=0
xqm5g ma5 on mka5 vss npn13G2 Nx=1 selft=0
xqm5h mh5 op mka5 vss npn13G2 Nx=1 selft=0
xqm5i mb5 on mkb5 vss npn13G2 Nx=1 selft=0
xqm5j mh5 op mkb5 vss npn13G2 Nx=1 selft=0
xmma5 mka5 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmmb5 mkb5 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrm5p vcc mp5 vss rppd w=0.5u l=7.2u b=0
xrm5n vcc mn5 vss rppd w=0.5u l=4.8u b=0
xmi5 mn5 ib ni5 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* bit 6
xqm6a mn6 bp5 ma6 vss npn13G2 Nx=1 selft=0
xqm6b mp6 bn5 ma6 vss npn13G2 Nx=1 selft=0
xqm6c mn6 bp7 mb6 vss npn13G2 Nx=1 selft=0
xqm6d mp6 bn7 mb6 vss npn13G2 Nx=1 selft=0
xqm6e mn6 mp6 mh6 vss npn13G2 Nx=1 selft=0
xqm6f mp6 mn6 mh6 vss npn13G2 Nx=1 selft=0
xqm6g ma6 on mka6 vss npn13G2 Nx=1 selft=0
xqm6h mh6 op mka6 vss npn13G2 Nx=1 selft=0
xqm6i mb6 on mkb6 vss npn13G2 Nx=1 selft=0
xqm6j mh6 op mkb6 vss npn13G2 Nx=1 selft=0
xmma6 mka6 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmmb6 mkb6 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrm6p vcc mp6 vss rppd w=0.5u l=7.2u b=0
xrm6n vcc mn6 vss rppd w=0.5u l=4.8u b=0
xmi6 mn6 ib ni6 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* bit 7
xqm7a mn7 bp6 ma7 vss npn13G2 Nx=1 selft=0
xqm7b mp7 bn6 ma7 vss npn13G2 Nx=1 selft=0
xqm7c mn7 ref mb7 vss npn13G2 Nx=1 selft=0
xqm7d mp7 vcc mb7 vss npn13G2 Nx=1 selft=0
xqm7e mn7 mp7 mh7 vss npn13G2 Nx=1 selft=0
xqm7f mp7 mn7 mh7 vss npn13G2 Nx=1 selft=0
xqm7g ma7 on mka7 vss npn13G2 Nx=1 selft=0
xqm7h mh7 op mka7 vss npn13G2 Nx=1 selft=0
xqm7i mb7 on mkb7 vss npn13G2 Nx=1 selft=0
xqm7j mh7 op mkb7 vss npn13G2 Nx=1 selft=0
xmma7 mka7 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmmb7 mkb7 ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrm7p vcc mp7 vss rppd w=0.5u l=7.2u b=0
xrm7n vcc mn7 vss rppd w=0.5u l=4.8u b=0
xmi7 mn7 ib ni7 vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* target bits: each network conducts while tsel >= i
xms1a ni1 tsel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1b ni1 tsel1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1c ni1 tsel2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2a ni2 tsel1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2b ni2 tsel2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3a ni3 tsel2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3b ni3 tsel1 ns3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3c ns3 tsel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms4a ni4 tsel2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms5a ni5 tsel2 ns5 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms5b ns5 tsel1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms5c ns5 tsel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms6a ni6 tsel2 ns6 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms6b ns6 tsel1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms7a ni7 tsel2 ns7 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms7b ns7 tsel1 nt7 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms7c nt7 tsel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xcw1 ib vss cparasitic c=5f
xcw2 pd vss cparasitic c=2f
xcw3 t0p vss cparasitic c=4f
xcw4 t0n vss cparasitic c=2f
xcw5 arm0 vss cparasitic c=2f
xcw6 t1p vss cparasitic c=4f
xcw7 t1n vss cparasitic c=2f
xcw8 arm1 vss cparasitic c=2f
xcw9 t2p vss cparasitic c=4f
xcw10 t2n vss cparasitic c=2f
xcw11 arm2 vss cparasitic c=2f
xcw12 t3p vss cparasitic c=4f
xcw13 t3n vss cparasitic c=2f
xcw14 arm3 vss cparasitic c=2f
xcw15 t4p vss cparasitic c=4f
xcw16 t4n vss cparasitic c=2f
xcw17 arm4 vss cparasitic c=2f
xcw18 t5p vss cparasitic c=4f
xcw19 t5n vss cparasitic c=2f
xcw20 arm5 vss cparasitic c=2f
xcw21 t6p vss cparasitic c=4f
xcw22 t6n vss cparasitic c=2f
xcw23 arm6 vss cparasitic c=2f
xcw24 t7p vss cparasitic c=4f
xcw25 t7n vss cparasitic c=2f
xcw26 arm7 vss cparasitic c=2f
xcw27 tail vss cparasitic c=2f
xcw28 outp vss cparasitic c=3f
xcw29 outn vss cparasitic c=3f
xcw30 op vss cparasitic c=4f
xcw31 on vss cparasitic c=6f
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
xcw57 bp1 vss cparasitic c=3f
xcw58 bn1 vss cparasitic c=3f
xcw59 bd1 vss cparasitic c=2f
xcw60 bh1 vss cparasitic c=2f
xcw61 bk1 vss cparasitic c=2f
xcw62 bp2 vss cparasitic c=3f
xcw63 bn2 vss cparasitic c=3f
xcw64 bd2 vss cparasitic c=2f
xcw65 bh2 vss cparasitic c=2f
xcw66 bk2 vss cparasitic c=2f
xcw67 bp3 vss cparasitic c=3f
xcw68 bn3 vss cparasitic c=3f
xcw69 bd3 vss cparasitic c=2f
xcw70 bh3 vss cparasitic c=2f
xcw71 bk3 vss cparasitic c=2f
xcw72 bp4 vss cparasitic c=3f
xcw73 bn4 vss cparasitic c=3f
xcw74 bd4 vss cparasitic c=2f
xcw75 bh4 vss cparasitic c=2f
xcw76 bk4 vss cparasitic c=2f
xcw77 bp5 vss cparasitic c=3f
xcw78 bn5 vss cparasitic c=3f
xcw79 bd5 vss cparasitic c=2f
xcw80 bh5 vss cparasitic c=2f
xcw81 bk5 vss cparasitic c=2f
xcw82 bp6 vss cparasitic c=3f
xcw83 bn6 vss cparasitic c=3f
xcw84 bd6 vss cparasitic c=2f
xcw85 bh6 vss cparasitic c=2f
xcw86 bk6 vss cparasitic c=2f
xcw87 bp7 vss cparasitic c=3f
xcw88 bn7 vss cparasitic c=3f
xcw89 bd7 vss cparasitic c=2f
xcw90 bh7 vss cparasitic c=2f
xcw91 bk7 vss cparasitic c=2f
xcw92 mp1 vss cparasitic c=2f
xcw93 mn1 vss cparasitic c=2f
xcw94 ma1 vss cparasitic c=2f
xcw95 mb1 vss cparasitic c=2f
xcw96 mh1 vss cparasitic c=2f
xcw97 mka1 vss cparasitic c=2f
xcw98 mkb1 vss cparasitic c=2f
xcw99 ni1 vss cparasitic c=2f
xcw100 mp2 vss cparasitic c=2f
xcw101 mn2 vss cparasitic c=2f
xcw102 ma2 vss cparasitic c=2f
xcw103 mb2 vss cparasitic c=2f
xcw104 mh2 vss cparasitic c=2f
xcw105 mka2 vss cparasitic c=2f
xcw106 mkb2 vss cparasitic c=2f
xcw107 ni2 vss cparasitic c=2f
xcw108 mp3 vss cparasitic c=2f
xcw109 mn3 vss cparasitic c=2f
xcw110 ma3 vss cparasitic c=2f
xcw111 mb3 vss cparasitic c=2f
xcw112 mh3 vss cparasitic c=2f
xcw113 mka3 vss cparasitic c=2f
xcw114 mkb3 vss cparasitic c=2f
xcw115 ni3 vss cparasitic c=2f
xcw116 mp4 vss cparasitic c=2f
xcw117 mn4 vss cparasitic c=2f
xcw118 ma4 vss cparasitic c=2f
xcw119 mb4 vss cparasitic c=2f
xcw120 mh4 vss cparasitic c=2f
xcw121 mka4 vss cparasitic c=2f
xcw122 mkb4 vss cparasitic c=2f
xcw123 ni4 vss cparasitic c=2f
xcw124 mp5 vss cparasitic c=2f
xcw125 mn5 vss cparasitic c=2f
xcw126 ma5 vss cparasitic c=2f
xcw127 mb5 vss cparasitic c=2f
xcw128 mh5 vss cparasitic c=2f
xcw129 mka5 vss cparasitic c=2f
xcw130 mkb5 vss cparasitic c=2f
xcw131 ni5 vss cparasitic c=2f
xcw132 mp6 vss cparasitic c=2f
xcw133 mn6 vss cparasitic c=2f
xcw134 ma6 vss cparasitic c=2f
xcw135 mb6 vss cparasitic c=2f
xcw136 mh6 vss cparasitic c=2f
xcw137 mka6 vss cparasitic c=2f
xcw138 mkb6 vss cparasitic c=2f
xcw139 ni6 vss cparasitic c=2f
xcw140 mp7 vss cparasitic c=2f
xcw141 mn7 vss cparasitic c=2f
xcw142 ma7 vss cparasitic c=2f
xcw143 mb7 vss cparasitic c=2f
xcw144 mh7 vss cparasitic c=2f
xcw145 mka7 vss cparasitic c=2f
xcw146 mkb7 vss cparasitic c=2f
xcw147 ni7 vss cparasitic c=2f
xcw148 ns3 vss cparasitic c=2f
xcw149 ns5 vss cparasitic c=2f
xcw150 ns6 vss cparasitic c=2f
xcw151 ns7 vss cparasitic c=2f
xcw152 nt7 vss cparasitic c=2f
xcw153 tsel0 vss cparasitic c=2f
xcw154 tsel1 vss cparasitic c=2f
xcw155 tsel2 vss cparasitic c=2f
xcw156 hold vss cparasitic c=2f
.ends pmux
