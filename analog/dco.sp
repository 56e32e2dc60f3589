* three-stage HBT CML ring oscillator, banded and fine-tuned by current steering
.subckt dco vcc vddl vss pd ib band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 outp outn

* reference, 100 uA in eight 4 um fingers at 1 um
* Every tail is built of the same finger, so the ratios hold across corners. Every HBT runs
* with selft=0: the VBIC thermal node turns NaN in the operating point of this ring.
xmib ib ie vss vss sg13_hv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* follower onto the mirror gates
* The tails' gates put about 20 pF on ig. Hung on the reference's own 100 uA they settled with
* 35 ns and the DCO fell 1250 ppm between 70 and 200 ns after the supply ramp. The follower,
* biased by a 200 uA copy of the reference, charges them at once. The 115 ohm keeps the line's
* capacitance out of the reference's loop, which rang with the follower driving it directly;
* the line then follows ie with about 3 ns. ib sits a vbe higher, 1.6 to 1.7 V.
xqig vcc ib ie vss npn13G2 Nx=1 selft=0
xmig ie ie vss vss sg13_hv_nmos w=64u l=1u ng=16 as=13.6p ad=12.16p ps=79.4u pd=70.1u
xrig ie ig vss rppd w=4u l=1.5u b=0
* power-down: both lines to vss; hv, since ib now stands above the 1.2 V devices' limit
* 1 um by 0.5 um: a static pull that needs no speed, and the least capacitance on either line.
xmpd ib pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpg ig pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ring stages
* Each stage sums three pairs on 373 ohm loads: the main pair from the stage before, a latch
* pair that holds the old state, and a feed-forward pair from two stages back. Moving the
* 438 uA side current from the latch to the feed-forward pair raises the frequency 4.5 times
* at 2.2 to 2.5 % a band; a resistor-loaded pair alone barely tunes with its current. The
* main pair keeps 363 uA so that band 0 still oscillates at -40 C. Stage 0 crosses over.

* Sizes of every stage: loads of 373 ohm, so the stage's 0.81 mA gives about 300 mV; 100 fF
* across them sets the stage delay and with it the top of the range (4.6 GHz at tt); tails in
* units of 12.5 uA, the reference's finger: main 29 (363 uA), band 35 (438 uA), fine one unit,
* whose full swing spans about 1.6 band steps (37 % overlap at tt).
* The main, latch and feed-forward pairs are single HBTs (Nx=1), the smallest: the least
* capacitance on the ring nodes, which with the 100 fF sets the top of the range. The fine pairs
* steer one 12.5 uA unit: Nx=1 as well.
* Tails are hv nmos fingers of 4 um by 1 um, the reference's finger, so the ratios hold.

* stage 0
xrl0p vcc r0p vss rppd w=2u l=2.6u b=0
xrl0n vcc r0n vss rppd w=2u l=2.6u b=0
xcr0 r0p r0n cap_cmim w=8.165u l=8.165u
xqm0p r0n r2n em0 vss npn13G2 Nx=1 selft=0
xqm0n r0p r2p em0 vss npn13G2 Nx=1 selft=0
xql0p r0n r0p el0 vss npn13G2 Nx=1 selft=0
xql0n r0p r0n el0 vss npn13G2 Nx=1 selft=0
xqf0p r0n r1n ef0 vss npn13G2 Nx=1 selft=0
xqf0n r0p r1p ef0 vss npn13G2 Nx=1 selft=0
xmm0 em0 ig vss vss sg13_hv_nmos w=116u l=1u ng=29 as=22.64p ad=22.64p ps=131.3u pd=131.3u
xqb0f ef0 banddown eb0 vss npn13G2 Nx=4 selft=0
xqb0l el0 bandup eb0 vss npn13G2 Nx=4 selft=0
xmb0 eb0 ig vss vss sg13_hv_nmos w=140u l=1u ng=35 as=27.2p ad=27.2p ps=157.6u pd=157.6u
xqt0f ef0 finedown et0 vss npn13G2 Nx=1 selft=0
xqt0l el0 fineup et0 vss npn13G2 Nx=1 selft=0
xmt0 et0 ig vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* stage 1
xrl1p vcc r1p vss rppd w=2u l=2.6u b=0
xrl1n vcc r1n vss rppd w=2u l=2.6u b=0
xcr1 r1p r1n cap_cmim w=8.165u l=8.165u
xqm1p r1n r0p em1 vss npn13G2 Nx=1 selft=0
xqm1n r1p r0n em1 vss npn13G2 Nx=1 selft=0
xql1p r1n r1p el1 vss npn13G2 Nx=1 selft=0
xql1n r1p r1n el1 vss npn13G2 Nx=1 selft=0
xqf1p r1n r2n ef1 vss npn13G2 Nx=1 selft=0
xqf1n r1p r2p ef1 vss npn13G2 Nx=1 selft=0
xmm1 em1 ig vss vss sg13_hv_nmos w=116u l=1u ng=29 as=22.64p ad=22.64p ps=131.3u pd=131.3u
xqb1f ef1 banddown eb1 vss npn13G2 Nx=4 selft=0
xqb1l el1 bandup eb1 vss npn13G2 Nx=4 selft=0
xmb1 eb1 ig vss vss sg13_hv_nmos w=140u l=1u ng=35 as=27.2p ad=27.2p ps=157.6u pd=157.6u
xqt1f ef1 finedown et1 vss npn13G2 Nx=1 selft=0
xqt1l el1 fineup et1 vss npn13G2 Nx=1 selft=0
xmt1 et1 ig vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* stage 2
xrl2p vcc r2p vss rppd w=2u l=2.6u b=0
xrl2n vcc r2n vss rppd w=2u l=2.6u b=0
xcr2 r2p r2n cap_cmim w=8.165u l=8.165u
xqm2p r2n r1p em2 vss npn13G2 Nx=1 selft=0
xqm2n r2p r1n em2 vss npn13G2 Nx=1 selft=0
xql2p r2n r2p el2 vss npn13G2 Nx=1 selft=0
xql2n r2p r2n el2 vss npn13G2 Nx=1 selft=0
xqf2p r2n r0p ef2 vss npn13G2 Nx=1 selft=0
xqf2n r2p r0n ef2 vss npn13G2 Nx=1 selft=0
xmm2 em2 ig vss vss sg13_hv_nmos w=116u l=1u ng=29 as=22.64p ad=22.64p ps=131.3u pd=131.3u
xqb2f ef2 banddown eb2 vss npn13G2 Nx=4 selft=0
xqb2l el2 bandup eb2 vss npn13G2 Nx=4 selft=0
xmb2 eb2 ig vss vss sg13_hv_nmos w=140u l=1u ng=35 as=27.2p ad=27.2p ps=157.6u pd=157.6u
xqt2f ef2 finedown et2 vss npn13G2 Nx=1 selft=0
xqt2l el2 fineup et2 vss npn13G2 Nx=1 selft=0
xmt2 et2 ig vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering control
* The control diodes are single HBTs: a pair copies the ratio of their currents, whatever its size.
* Each steering pair copies the current ratio of its two control diodes, so a code that adds
* current to an up line moves side current from latch to feed-forward in all three stages.
* The band pairs are Nx=4: at Nx=1 their emitter drop bent the band steps by a third.
xqdbu vcc vcc bandup vss npn13G2 Nx=1 selft=0
xqdbd vcc vcc banddown vss npn13G2 Nx=1 selft=0
xqdfu vcc vcc fineup vss npn13G2 Nx=1 selft=0
xqdfd vcc vcc finedown vss npn13G2 Nx=1 selft=0
* The fine lines take 0.2 pF each, so that the charge a carry moves through the switches
* shifts their voltage by little; the time constant stays under 0.3 ns.
xcfu fineup vss cap_cmim w=11.55u l=11.55u
xcfd finedown vss cap_cmim w=11.55u l=11.55u

* band dac, 105 units of 1.7 uA
* A high bit steers its units to the up line. Two units stay up and 40 down, so the
* feed-forward share runs from 0.03 at band 0 to 0.59 at band 63. The switches are HBTs on
* complementary 1.2 V edges: an hv nmos with its high threshold would not steer from a 1.2 V
* code, and a fixed reference on one side moves the emitters and slows a band step to 2 ns.
* Dummies, as in the fine dac, keep the edges off the lines.
* A unit is 1.08 um by 2 um: on the gate line's 12.5 uA per 4 um by 1 um finger that is 1.7 uA,
* the length giving the small units their match and a high output resistance as the lines move.
* The switches carry 1.7 uA a unit (54 uA for bit 5): single HBTs, from inv_1s.
xmbu bandup ig vss vss sg13_hv_nmos w=1.08u l=2u ng=1 m=2 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
xmbd banddown ig vss vss sg13_hv_nmos w=1.08u l=2u ng=1 m=40 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
xmbs0 bx0 ig vss vss sg13_hv_nmos w=1.08u l=2u ng=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
xbi0n bandn0 band0 vddl vss sg13g2_inv_1
xqbs0u bandup band0 bx0 vss npn13G2 Nx=1 selft=0
xqbs0d banddown bandn0 bx0 vss npn13G2 Nx=1 selft=0
xqbg0u bandup bandn0 bandn0 vss npn13G2 Nx=1 selft=0
xqbg0d banddown band0 band0 vss npn13G2 Nx=1 selft=0
xmbs1 bx1 ig vss vss sg13_hv_nmos w=1.08u l=2u ng=1 m=2 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
xbi1n bandn1 band1 vddl vss sg13g2_inv_1
xqbs1u bandup band1 bx1 vss npn13G2 Nx=1 selft=0
xqbs1d banddown bandn1 bx1 vss npn13G2 Nx=1 selft=0
xqbg1u bandup bandn1 bandn1 vss npn13G2 Nx=1 selft=0
xqbg1d banddown band1 band1 vss npn13G2 Nx=1 selft=0
xmbs2 bx2 ig vss vss sg13_hv_nmos w=1.08u l=2u ng=1 m=4 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
xbi2n bandn2 band2 vddl vss sg13g2_inv_1
xqbs2u bandup band2 bx2 vss npn13G2 Nx=1 selft=0
xqbs2d banddown bandn2 bx2 vss npn13G2 Nx=1 selft=0
xqbg2u bandup bandn2 bandn2 vss npn13G2 Nx=1 selft=0
xqbg2d banddown band2 band2 vss npn13G2 Nx=1 selft=0
xmbs3 bx3 ig vss vss sg13_hv_nmos w=1.08u l=2u ng=1 m=8 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
xbi3n bandn3 band3 vddl vss sg13g2_inv_1
xqbs3u bandup band3 bx3 vss npn13G2 Nx=1 selft=0
xqbs3d banddown bandn3 bx3 vss npn13G2 Nx=1 selft=0
xqbg3u bandup bandn3 bandn3 vss npn13G2 Nx=1 selft=0
xqbg3d banddown band3 band3 vss npn13G2 Nx=1 selft=0
xmbs4 bx4 ig vss vss sg13_hv_nmos w=1.08u l=2u ng=1 m=16 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
xbi4n bandn4 band4 vddl vss sg13g2_inv_1
xqbs4u bandup band4 bx4 vss npn13G2 Nx=1 selft=0
xqbs4d banddown bandn4 bx4 vss npn13G2 Nx=1 selft=0
xqbg4u bandup bandn4 bandn4 vss npn13G2 Nx=1 selft=0
xqbg4d banddown band4 band4 vss npn13G2 Nx=1 selft=0
xmbs5 bx5 ig vss vss sg13_hv_nmos w=1.08u l=2u ng=1 m=32 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u
xbi5n bandn5 band5 vddl vss sg13g2_inv_1
xqbs5u bandup band5 bx5 vss npn13G2 Nx=1 selft=0
xqbs5d banddown bandn5 bx5 vss npn13G2 Nx=1 selft=0
xqbg5u bandup bandn5 bandn5 vss npn13G2 Nx=1 selft=0
xqbg5d banddown band5 band5 vss npn13G2 Nx=1 selft=0

* fine dac, 1023 units of 58 nA between two fixed sinks of 460 units
* Sinks and units share one geometry, so the fine range holds its ratio to a band step at
* every corner; a compact sink tracked the long units to only +-30 %.
* The switch emitters sit one Vbe below the 1.2 V code, lower for the bigger bits, and the
* units feel it. Bits 7 to 9 therefore use Nx=2, 4 and 8 switches at the current density of
* bit 6, driven from their own inverters, and the units are 12 um long: every carry still
* steps at least 0.75 LSB. A dummy of each switch on the other line, base tied to emitter,
* returns the collector-base charge of every code edge.
xmfu fineup ig vss vss sg13_hv_nmos w=0.15u l=12u ng=1 m=460 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfd finedown ig vss vss sg13_hv_nmos w=0.15u l=12u ng=1 m=460 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfs0 fx0 ig vss vss sg13_hv_nmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfi0n finen0 fine0 vddl vss sg13g2_inv_1
xqfs0u fineup fine0 fx0 vss npn13G2 Nx=1 selft=0
xqfs0d finedown finen0 fx0 vss npn13G2 Nx=1 selft=0
xqfg0u fineup finen0 finen0 vss npn13G2 Nx=1 selft=0
xqfg0d finedown fine0 fine0 vss npn13G2 Nx=1 selft=0
xmfs1 fx1 ig vss vss sg13_hv_nmos w=0.15u l=12u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfi1n finen1 fine1 vddl vss sg13g2_inv_1
xqfs1u fineup fine1 fx1 vss npn13G2 Nx=1 selft=0
xqfs1d finedown finen1 fx1 vss npn13G2 Nx=1 selft=0
xqfg1u fineup finen1 finen1 vss npn13G2 Nx=1 selft=0
xqfg1d finedown fine1 fine1 vss npn13G2 Nx=1 selft=0
xmfs2 fx2 ig vss vss sg13_hv_nmos w=0.15u l=12u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfi2n finen2 fine2 vddl vss sg13g2_inv_1
xqfs2u fineup fine2 fx2 vss npn13G2 Nx=1 selft=0
xqfs2d finedown finen2 fx2 vss npn13G2 Nx=1 selft=0
xqfg2u fineup finen2 finen2 vss npn13G2 Nx=1 selft=0
xqfg2d finedown fine2 fine2 vss npn13G2 Nx=1 selft=0
xmfs3 fx3 ig vss vss sg13_hv_nmos w=0.15u l=12u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfi3n finen3 fine3 vddl vss sg13g2_inv_1
xqfs3u fineup fine3 fx3 vss npn13G2 Nx=1 selft=0
xqfs3d finedown finen3 fx3 vss npn13G2 Nx=1 selft=0
xqfg3u fineup finen3 finen3 vss npn13G2 Nx=1 selft=0
xqfg3d finedown fine3 fine3 vss npn13G2 Nx=1 selft=0
xmfs4 fx4 ig vss vss sg13_hv_nmos w=0.15u l=12u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfi4n finen4 fine4 vddl vss sg13g2_inv_1
xqfs4u fineup fine4 fx4 vss npn13G2 Nx=1 selft=0
xqfs4d finedown finen4 fx4 vss npn13G2 Nx=1 selft=0
xqfg4u fineup finen4 finen4 vss npn13G2 Nx=1 selft=0
xqfg4d finedown fine4 fine4 vss npn13G2 Nx=1 selft=0
xmfs5 fx5 ig vss vss sg13_hv_nmos w=0.15u l=12u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfi5n finen5 fine5 vddl vss sg13g2_inv_1
xqfs5u fineup fine5 fx5 vss npn13G2 Nx=1 selft=0
xqfs5d finedown finen5 fx5 vss npn13G2 Nx=1 selft=0
xqfg5u fineup finen5 finen5 vss npn13G2 Nx=1 selft=0
xqfg5d finedown fine5 fine5 vss npn13G2 Nx=1 selft=0
xmfs6 fx6 ig vss vss sg13_hv_nmos w=0.15u l=12u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfi6n finen6 fine6 vddl vss sg13g2_inv_1
xqfs6u fineup fine6 fx6 vss npn13G2 Nx=1 selft=0
xqfs6d finedown finen6 fx6 vss npn13G2 Nx=1 selft=0
xqfg6u fineup finen6 finen6 vss npn13G2 Nx=1 selft=0
xqfg6d finedown fine6 fine6 vss npn13G2 Nx=1 selft=0
xmfs7 fx7 ig vss vss sg13_hv_nmos w=0.15u l=12u ng=1 m=128 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfi7h fineh7 fine7 vddl vss sg13g2_inv_1
xfi7p finep7 fineh7 vddl vss sg13g2_inv_2
xfi7n finen7 finep7 vddl vss sg13g2_inv_2
xqfs7u fineup finep7 fx7 vss npn13G2 Nx=2 selft=0
xqfs7d finedown finen7 fx7 vss npn13G2 Nx=2 selft=0
xqfg7u fineup finen7 finen7 vss npn13G2 Nx=2 selft=0
xqfg7d finedown finep7 finep7 vss npn13G2 Nx=2 selft=0
xmfs8 fx8 ig vss vss sg13_hv_nmos w=0.15u l=12u ng=1 m=256 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfi8h fineh8 fine8 vddl vss sg13g2_inv_1
xfi8p finep8 fineh8 vddl vss sg13g2_inv_4
xfi8n finen8 finep8 vddl vss sg13g2_inv_4
xqfs8u fineup finep8 fx8 vss npn13G2 Nx=4 selft=0
xqfs8d finedown finen8 fx8 vss npn13G2 Nx=4 selft=0
xqfg8u fineup finen8 finen8 vss npn13G2 Nx=4 selft=0
xqfg8d finedown finep8 finep8 vss npn13G2 Nx=4 selft=0
xmfs9 fx9 ig vss vss sg13_hv_nmos w=0.15u l=12u ng=1 m=512 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfi9h fineh9 fine9 vddl vss sg13g2_inv_1
xfi9p finep9 fineh9 vddl vss sg13g2_inv_8
xfi9n finen9 finep9 vddl vss sg13g2_inv_8
xqfs9u fineup finep9 fx9 vss npn13G2 Nx=8 selft=0
xqfs9d finedown finen9 fx9 vss npn13G2 Nx=8 selft=0
xqfg9u fineup finen9 finen9 vss npn13G2 Nx=8 selft=0
xqfg9d finedown finep9 finep9 vss npn13G2 Nx=8 selft=0

* output buffer, two stages
* The ring swing falls to 80 mV at the top bands; a 400 uA pre-stage (32 units, 600 ohm loads)
* restores it before the 1 mA stage (80 units, 270 ohm: about 300 mV) that sets the CML level for
* the output buffer and the prescaler.
xqp1 pn r2p ep vss npn13G2 Nx=1 selft=0
xqp2 pp r2n ep vss npn13G2 Nx=1 selft=0
xrp1 vcc pp vss rppd w=2u l=4.346u b=0
xrp2 vcc pn vss rppd w=2u l=4.346u b=0
xmp ep ig vss vss sg13_hv_nmos w=128u l=1u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
xqo1 outn pp eo vss npn13G2 Nx=1 selft=0
xqo2 outp pn eo vss npn13G2 Nx=1 selft=0
xro1 vcc outp vss rppd w=2u l=1.808u b=0
xro2 vcc outn vss rppd w=2u l=1.808u b=0
xmo eo ig vss vss sg13_hv_nmos w=320u l=1u ng=80 as=62p ad=60.8p ps=359u pd=350.4u

* duty servo
* The ring's and the pre-stage's pairs are single HBTs, and the kit draws 10 % of area a sigma per
* instance. At 3 GHz and slow the ring swings only 120 to 220 mV, so a mV of offset there moves
* the crossing 0.3 to 0.5 point, and the pins alone read 44.6 to 52.4 % at slow (six samples).
* A limiting copy of the pins reads their duty, and its low-passed, amplified mean steers the
* pre-stage loads until the pins cross at 50 %. Continuous, with no code or calibration.
* detector: fully switched by the pins, 150 uA into 3.33 kohm: 0.5 V, 10 mV of mean a point.
* Four instances a side: the offset it adds is read against the pins' edge (0.07 to 0.12 point
* a mV at slow); eight instances put so much junction charge on every edge that uneven pin
* levels read as duty (0.5 point on a slow sample's pins, against 0.2 with four).
xqdp0 dn outp ed vss npn13G2 Nx=1 selft=0
xqdp1 dn outp ed vss npn13G2 Nx=1 selft=0
xqdp2 dn outp ed vss npn13G2 Nx=1 selft=0
xqdp3 dn outp ed vss npn13G2 Nx=1 selft=0
xqdn0 dp outn ed vss npn13G2 Nx=1 selft=0
xqdn1 dp outn ed vss npn13G2 Nx=1 selft=0
xqdn2 dp outn ed vss npn13G2 Nx=1 selft=0
xqdn3 dp outn ed vss npn13G2 Nx=1 selft=0
xrdp vcc dp vss rppd w=2u l=25.37u b=0
xrdn vcc dn vss rppd w=2u l=25.37u b=0
* 12 units, 150 uA
xmdt ed ig vss vss sg13_hv_nmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
* low pass, 2 x 50 kohm x 0.9 pF = 90 ns: a six-band step settles to 0.1 point in about 7 ns at
* slow; at 45 ns the loop rang for 15 ns after the ring started
xrfp dp sp vss rppd w=0.5u l=96u b=0
xrfn dn sn vss rppd w=0.5u l=96u b=0
xcf sp sn cap_cmim w=24.49u l=24.49u
* first pair, 25 uA into 16 kohm, a gain near 7; its offset is the servo's own, so eight
* instances a side (1.7 mV sigma at 125 C, 0.17 point)
xqa1p0 a1n sp ea1 vss npn13G2 Nx=1 selft=0
xqa1p1 a1n sp ea1 vss npn13G2 Nx=1 selft=0
xqa1p2 a1n sp ea1 vss npn13G2 Nx=1 selft=0
xqa1p3 a1n sp ea1 vss npn13G2 Nx=1 selft=0
xqa1p4 a1n sp ea1 vss npn13G2 Nx=1 selft=0
xqa1p5 a1n sp ea1 vss npn13G2 Nx=1 selft=0
xqa1p6 a1n sp ea1 vss npn13G2 Nx=1 selft=0
xqa1p7 a1n sp ea1 vss npn13G2 Nx=1 selft=0
xqa1n0 a1p sn ea1 vss npn13G2 Nx=1 selft=0
xqa1n1 a1p sn ea1 vss npn13G2 Nx=1 selft=0
xqa1n2 a1p sn ea1 vss npn13G2 Nx=1 selft=0
xqa1n3 a1p sn ea1 vss npn13G2 Nx=1 selft=0
xqa1n4 a1p sn ea1 vss npn13G2 Nx=1 selft=0
xqa1n5 a1p sn ea1 vss npn13G2 Nx=1 selft=0
xqa1n6 a1p sn ea1 vss npn13G2 Nx=1 selft=0
xqa1n7 a1p sn ea1 vss npn13G2 Nx=1 selft=0
xra1p vcc a1p vss rppd w=0.5u l=30.6u b=0
xra1n vcc a1n vss rppd w=0.5u l=30.6u b=0
xma1 ea1 ig vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* second pair, 25 uA into 8 kohm, a gain near 3; two instances a side, as its offset is divided
* by the first pair's gain
xqa2p0 a2n a1p ea2 vss npn13G2 Nx=1 selft=0
xqa2p1 a2n a1p ea2 vss npn13G2 Nx=1 selft=0
xqa2n0 a2p a1n ea2 vss npn13G2 Nx=1 selft=0
xqa2n1 a2p a1n ea2 vss npn13G2 Nx=1 selft=0
xra2p vcc a2p vss rppd w=1u l=30.5u b=0
xra2n vcc a2n vss rppd w=1u l=30.5u b=0
xma2 ea2 ig vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* correcting pair into the pre-stage loads, 150 uA: up to +-90 mV there, and the largest
* correction read (slow, six samples) took under 40 % of it
xqcp pp a2p ec vss npn13G2 Nx=1 selft=0
xqcn pn a2n ec vss npn13G2 Nx=1 selft=0
* Dummies from the other load onto each drive cancel the pre-stage swing that the pair's own
* collector-base capacitance fed back into the 8 kohm drive: without them the drive rippled
* 21 mV at 3 GHz, the pre-stage lost 16 % of its swing and the ring ran 450 ppm faster.
xqcpd pn a2p a2p vss npn13G2 Nx=1 selft=0
xqcnd pp a2n a2n vss npn13G2 Nx=1 selft=0
* 12 units, 150 uA
xmc ec ig vss vss sg13_hv_nmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u

* wire loads: 2 fF on a short net; 50 fF on ig, the gate line that runs under every tail
xcw1 ib vss cparasitic c=2f
xcw88 ig vss cparasitic c=50f
xcw89 ie vss cparasitic c=2f
xcw2 pd vss cparasitic c=2f
xcw3 r0p vss cparasitic c=2f
xcw4 r0n vss cparasitic c=2f
xcw5 em0 vss cparasitic c=2f
xcw6 el0 vss cparasitic c=2f
xcw7 ef0 vss cparasitic c=2f
xcw8 eb0 vss cparasitic c=2f
xcw9 et0 vss cparasitic c=2f
xcw10 r1p vss cparasitic c=2f
xcw11 r1n vss cparasitic c=2f
xcw12 em1 vss cparasitic c=2f
xcw13 el1 vss cparasitic c=2f
xcw14 ef1 vss cparasitic c=2f
xcw15 eb1 vss cparasitic c=2f
xcw16 et1 vss cparasitic c=2f
xcw17 r2p vss cparasitic c=2f
xcw18 r2n vss cparasitic c=2f
xcw19 em2 vss cparasitic c=2f
xcw20 el2 vss cparasitic c=2f
xcw21 ef2 vss cparasitic c=2f
xcw22 eb2 vss cparasitic c=2f
xcw23 et2 vss cparasitic c=2f
xcw24 bandup vss cparasitic c=2f
xcw25 banddown vss cparasitic c=2f
xcw26 fineup vss cparasitic c=2f
xcw27 finedown vss cparasitic c=2f
xcw28 band0 vss cparasitic c=2f
xcw29 bandn0 vss cparasitic c=2f
xcw30 bx0 vss cparasitic c=2f
xcw31 band1 vss cparasitic c=2f
xcw32 bandn1 vss cparasitic c=2f
xcw33 bx1 vss cparasitic c=2f
xcw34 band2 vss cparasitic c=2f
xcw35 bandn2 vss cparasitic c=2f
xcw36 bx2 vss cparasitic c=2f
xcw37 band3 vss cparasitic c=2f
xcw38 bandn3 vss cparasitic c=2f
xcw39 bx3 vss cparasitic c=2f
xcw40 band4 vss cparasitic c=2f
xcw41 bandn4 vss cparasitic c=2f
xcw42 bx4 vss cparasitic c=2f
xcw43 band5 vss cparasitic c=2f
xcw44 bandn5 vss cparasitic c=2f
xcw45 bx5 vss cparasitic c=2f
xcw46 fine0 vss cparasitic c=2f
xcw47 finen0 vss cparasitic c=2f
xcw48 fx0 vss cparasitic c=2f
xcw49 fine1 vss cparasitic c=2f
xcw50 finen1 vss cparasitic c=2f
xcw51 fx1 vss cparasitic c=2f
xcw52 fine2 vss cparasitic c=2f
xcw53 finen2 vss cparasitic c=2f
xcw54 fx2 vss cparasitic c=2f
xcw55 fine3 vss cparasitic c=2f
xcw56 finen3 vss cparasitic c=2f
xcw57 fx3 vss cparasitic c=2f
xcw58 fine4 vss cparasitic c=2f
xcw59 finen4 vss cparasitic c=2f
xcw60 fx4 vss cparasitic c=2f
xcw61 fine5 vss cparasitic c=2f
xcw62 finen5 vss cparasitic c=2f
xcw63 fx5 vss cparasitic c=2f
xcw64 fine6 vss cparasitic c=2f
xcw65 finen6 vss cparasitic c=2f
xcw66 fx6 vss cparasitic c=2f
xcw67 fineh7 vss cparasitic c=2f
xcw68 finep7 vss cparasitic c=2f
xcw69 fine7 vss cparasitic c=2f
xcw70 finen7 vss cparasitic c=2f
xcw71 fx7 vss cparasitic c=2f
xcw72 fineh8 vss cparasitic c=2f
xcw73 finep8 vss cparasitic c=2f
xcw74 fine8 vss cparasitic c=2f
xcw75 finen8 vss cparasitic c=2f
xcw76 fx8 vss cparasitic c=2f
xcw77 fineh9 vss cparasitic c=2f
xcw78 finep9 vss cparasitic c=2f
xcw79 fine9 vss cparasitic c=2f
xcw80 finen9 vss cparasitic c=2f
xcw81 fx9 vss cparasitic c=2f
xcw82 pp vss cparasitic c=2f
xcw83 pn vss cparasitic c=2f
xcw84 ep vss cparasitic c=2f
xcw85 outp vss cparasitic c=2f
xcw86 outn vss cparasitic c=2f
xcw87 eo vss cparasitic c=2f
xcw90 dp vss cparasitic c=2f
xcw91 dn vss cparasitic c=2f
xcw92 ed vss cparasitic c=2f
xcw93 sp vss cparasitic c=2f
xcw94 sn vss cparasitic c=2f
xcw95 a1p vss cparasitic c=2f
xcw96 a1n vss cparasitic c=2f
xcw97 ea1 vss cparasitic c=2f
xcw98 a2p vss cparasitic c=2f
xcw99 a2n vss cparasitic c=2f
xcw100 ea2 vss cparasitic c=2f
xcw101 ec vss cparasitic c=2f
.ends dco
