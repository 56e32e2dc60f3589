Design failures
===============

Each failure met while designing the blocks and closing the loop, with its cause and the fix.
Figures are from the transistor schematic with estimated wire loads.

Simulation
----------

HBT self-heating turns NaN
   The kit's VBIC thermal node went NaN in ngspice's operating point and in transients, in the
   ring, the prescaler, the line and the bias core alike, which gave failed operating points and
   'timestep too small'. Every npn13G2 is now simulated with ``selft=0``. Each device dissipates
   under 1 mW, so the heating left out is under 12 K; the DCO also lost about 100 ppm of slow
   frequency drift that the thermal node added.

Dynamic nodes without a DC path
   TSPC cells and the fine DAC's switched nodes have no DC path in some states, and the operating
   point failed. Decks with those blocks set ``rshunt=1e12``.

Bias
----

Q1 avalanched
   Q1's collector sat at Vcb of about 1 V, where npn13G2 avalanches; its base current reversed and
   the core's high-impedance node saw a negative output conductance, which showed as 'timestep too
   small' in the phase detector's transients. A diode-connected hv nmos now holds Vcb near 0.

First outputs sagged
   Output pmos at l = 2 um lost 4% of current at vcc - 0.6 V at 125 C. They are now w = 32 um,
   l = 1 um.

DCO
---

Too little range from a latch and input interpolation
   Interpolating between the input pair and a latch gave only 3.4:1 and sat near latch-up at the
   low end. The side current now moves between the latch and a pair fed from two stages back,
   with the main pair fixed, for 4.5:1.

Band steps bent by emitter resistance
   With Nx = 1 steering pairs the band step fell from 5.1 to 3.3 uA across the range. Nx = 4 pairs
   made it even.

Fine-to-band ratio varied with band
   Fine steering in one stage only let the fine range swing from 1.1 to 2.1 band steps. Every
   stage now has its own fine pair.

Fine code kicked the phase
   Without dummies each LSB toggle kicked the phase by 0.64 ps through collector-base charge;
   dummy HBTs brought it to 0.015 ps. With Nx = 1 switches the 511 to 512 carry stepped back by
   3.2 LSB, because the units feel the switch emitter voltage; bits 7 to 9 now have Nx = 2, 4, 8
   switches and 12 um units. Line capacitors brought the worst carry glitch from 1.9 to 0.6 ps.

hv nmos switches from 1.2 V
   Fine steering through hv nmos with a fixed reference starved the units and fed edges through.
   Band and fine switches are HBT pairs on complementary edges from kit inverters.

Fine sinks tracked poorly over corners
   Compact sinks tracked the long units only to 30%, and the overlap fell to 16% at fast. The sinks
   now use the unit geometry.

Output duty off 50% under mismatch
   With the IP's own DCO driving the output buffer at 3.0 GHz (code found again on each sample),
   the buffer's pins read 44.93 to 52.86% at slow (six samples) and 48.14 to 50.90% at tt. The
   offset is made in the DCO, and before its pins. Read stage by stage at slow, the ring's node r2
   already sits -5.4 to +0.7 points off (44.58 to 50.70%, mean of r2p - r2n down to -17.6 mV), the
   pre-stage moves the crossing a further -3.6 to +4.8 points and the 1 mA stage -0.7 to +1.6; the
   buffer adds 0.0 to 0.5. Every pair there is a single HBT, the kit draws 10% of area a sigma per
   instance, and at 3 GHz the ring swings only 120 to 220 mV at slow, so a mV of offset moves the
   crossing 0.29 to 0.52 point at r2, 0.11 to 0.22 at the pre-stage's output and 0.06 to 0.12 at
   the pins, against 0.03 at the buffer's pins. More instances in the ring would load it, and the
   DCO reaches only 3.56 GHz at slow.

   A servo in the DCO now holds its pins at 50%: a copy of the pins' pair, switched fully at
   150 uA, reads their duty as a mean (10 mV a point), a 90 ns low pass and two pairs amplify it,
   and a 150 uA pair steers the pre-stage loads. The buffer's pins read 48.99 to 50.69% at slow
   (six samples), 49.33 to 50.48% at tt and 49.54 to 50.29% at fast, and 49.29 to 50.55% at
   slow_cold and 49.39 to 50.43% at ff, 2.625 V, 125 C (three samples each); the DCO's pins 49.51
   to 50.33% (scratch bench on decks.dco_code, and the outbuf bench of branch wip-duty-bench run on
   this DCO). Earlier cuts failed. Sensing the pins' mean with a linear chain read their uneven
   levels as duty: the 1 mA stage is not fully switched at slow, and the pins' high and low
   differential levels stood 8 to 10 mV apart in size (pins 49.29 to 49.84%). A 12.5 uA detector
   could not follow the pins' edges (47.1 to 50.9%). A detector of eight instances a side put
   enough junction charge on each edge to read uneven levels as 0.5 point of duty. Without dummies
   the correcting pair's collector-base capacitance fed the pre-stage's swing back into its 8 kohm
   drive (21 mV of ripple at 3 GHz), which cut the pre-stage's swing by 16%; with a 45 ns low pass
   the loop rang for 15 ns after the ring started at slow. The DCO draws 4.08 mA at tt, 0.30 mA
   more (dco bench); the pins' swing at 3.57 GHz, slow, falls from 517 to 447 mV under the
   detector's load and the correcting pairs' capacitance on the pre-stage, and the prescaler still
   divides by 2 with its 637 mV swing unchanged. The dco bench still gives 1.040 / 4.533 GHz and
   37.09% overlap at tt, 0.889 / 3.564 GHz and 38.97% at slow, 1.245 / 5.774 GHz and 34.70% at
   fast, and a fine LSB of 36.8, 37.6 and 36.5 ppm at 2.975 GHz.

Phase detector
--------------

Offset drifted with corner
   A diode level shift and an RC trim centred the offset at tt, but it moved +2.9 and -4.3 ps at
   slow and fast. Emitter followers at 40 uA, whose delay tracks the latch aperture, hold it at
   -0.5, +0.1 and -1.5 ps.

Offset past 2 ps at slow_cold (a figure, not a fault: see Crossed corners)
   At ss, 2.375/1.14 V and -40 C the decision flips at -2.48 ps, and the divider 2 ps early reads
   late twice (make crossings). Probes of every crossing at the edges near zero error: the latch
   wants its data 14.6 ps ahead of its clock crossing there against 11.0 ps at tt, while the
   followers' delay, which is to cancel that lead, stays at 11.7 against 11.5 ps; the
   reference's CML crossing also moves 1.4 ps later against the divider's. The input pairs'
   tails collapse at every edge (their thick gates cross at vddl/2, under their Vgs at every
   corner, and the CML crosses 117 ps after the gates at slow_cold, 91 ps at tt), but inv_4
   drivers, which shorten that, moved the flip by only 0.07 ps and were not kept. A clock delay
   that tracks the latch's own lead, such as a replica of its data stage in place of the
   followers, is the likely fix; not built.

Replica clock stage did not cancel the slow_cold offset (not kept)
   A copy of the latch's data stage in the clock path (an HBT pair at 200 uA, 1.5 kohm loads hung
   from a diode) tracks the latch's data lead within 5% at tt, slow_cold and fast (15.1/14.5,
   18.0/19.0, 11.1/10.8 ps). But the reference input stage driving it runs 9.6 ps slower than the
   divider's at tt, by amounts that differ from corner to corner, so no load setting met 1 ps at
   both slow_cold and fast (18 scratch decks of the pd bench, schematic; best: +1.27 ps at
   slow_cold and -1.71 ps at fast, one wrong decision each, at 0.93 mA against 0.6). Neither the
   diode nor the input stages' level explains the excess; the copy's Miller capacitance is not yet
   tested. The followers stay; the pd bench gives -0.53, +0.10, -1.46 ps at tt, slow, fast and
   -2.48 ps with 2 wrong decisions at slow_cold.

Output buffer
-------------

Duty read too early
   The output pair's self-heating took 11 ns to settle from the unequal DC start, and the duty read
   0.3% off. The bench now measures after 110 cycles (self-heating is since left out, as above).

Delay line and detector
-----------------------

Fine LSB too coarse, and too many devices
   The first line steered a separate fine DAC in every stage (302 devices) and its fine range
   spanned x1.9 at slow but x3 at fast, with a convex curve, so the LSB at 1333 ps reached 2.2 ps.
   One fine DAC and one coarse decoder now feed all stages through a shared control line whose
   width grows as D = 1 + 1.15 coarse + fine/788, and the delay is linear in D (146 devices). The
   LSB is now 0.54 ps at 672 ps (tt), still over the 0.5 ps aim; a third coarse bit would meet it.

Coarse ranges part at the product clock (open)
   Read at the clock it serves, the line's coarse ranges no longer overlap everywhere: at
   2.975 GHz on the fast corner coarse 0 tops out at 671.2 ps and coarse 1 starts at 693.1 ps,
   so no code gives the 672.3 ps period, and at 1.575 GHz on the typical corner coarse 1 tops
   out at 1194 ps and coarse 2 starts at 1279 ps, around the 1270 ps period (loop and divider
   benches). Spans measured with a 0.5 GHz clock had overlapped by 15 to 21%. The line is slower
   to pass a fast clock at long spans, so its ranges must be set and checked at the product
   clock; a wider fine range or smaller coarse steps would close the gaps.

Mux-input load floated
   The dummy load on t8, a pair of followers standing in for a phase-mux input, had its emitter
   node held only by leakage through an off HBT. That node left the whole IP without an operating
   point. It now has its own current sink.

Detector slave latch collapsed
   A slave latch with cross-coupled pmos loads had no DC path for its tail through the off pmos,
   and both outputs collapsed. It is now a MOS current-mode latch with resistor loads.

Detector clock buffer saturated
   Clock loads hung 0.8 to 1.2 V under vcc with bases at tap level saturated the HBTs, which gave
   'timestep too small' where t6 and t0 edges met. Emitter followers feed the clock pairs now, and
   a thick-oxide clock pair under the MOS slave keeps its drains out of saturation.

Coarse ranges parted at the product clock
   A linear law, D = 1 + 1.15 coarse + fine/788, gave a coarse step nearly as wide as the fine
   range, so neighbouring ranges overlapped by about 11% and left 672 ps (fast) and 1270 ps (tt,
   slow) with no code. Coarse steps are now geometric (x1.37) and each fine LSB a fixed share of
   the coarse width, D = Dc (1 + fine/1700), so the overlap is alike at every code: 54.4, 52.0
   and 56.7% (dline bench, tt, slow, fast), and no span from 600 to 1470 ps is uncovered.

Line codes settled slowly and switched-off units kept conducting
   The unit switches were nmos alone, so an opened switch let the unit's source rise only on the
   unit's own subthreshold current: a coarse step still moved the span 1.5 ps a period after
   16 ns, and the span settled about 13 ps long. Pull-ups on vddl make each switch a CMOS gate
   that cuts its unit at once; a coarse step now settles to 2 ps in 8.5 to 12.2 ns.

Dline bench ended on nan ranges or a killed deck
   Windows where the line carried no edge read nan, went into the overlap sum and gave a
   misleading error; at fast a 24-window deck ran past signoff's time limit. The bench traces each
   span period by period, checks every window settled, accepts a dead code only at the top of
   the codes with its cause named, and uses two shorter decks (37.6 CPU minutes at fast).

Delay-line comment claimed a cross-pair gain under 0.8
   The loop gain of the split-tail degenerated pair is 2RL/(Re + 2re), which reaches 1.12 at the
   top codes, so the stage is a weak latch there. The comment is corrected; a bare-stage bench
   showed 1 kohm degeneration stalling at slow and 2 kohm giving only x3.5 of span.

Detector loads skewed t0
   The two data pairs' Miller load put t0 about 13 ps late against t8, so a flip read at the
   sources differed from the flip at the taps by that much. The detector bench now sets its cases
   at the taps; a redesign trimmed on that reading gave -7.7 ps at tt before the trim and was
   not run to a result after it.

Detector flipped late
   The follower-clocked master flipped 21 ps after the edge, because its outputs lag t0 by the
   master's own delay. Starving the followers to 15 uA brought the flip to -0.5 ps at tt, but it
   tracks corners poorly: -3.5 ps at slow and +2.5 ps at fast, where the aim is 2 ps.

Detector late flip moved with the corner
   The first cut sampled t0 at t8's edge in a latch whose clock followers were sized to delay the
   clock as much as the master delays its data; the two delays part over the corners, and late
   flipped at -0.5, -3.5 and +2.5 ps. In the whole-loop deck at tt it read 0 at +10 ps of span.
   Late now comes from an arbiter of t0 and t8, two cross-coupled CML NAND gates alike on every
   load, read at t6's falling edge: +0.65, +0.59 and +0.43 ps at the taps (dldet bench).

Arbiter remembered the last race
   A first arbiter at 60 uA into 5.2 kohm, with followers in its feedback, had not recovered by
   the next race: its outputs stood 20 mV apart, and a t8 2.2 ps early read late. Each gate now
   drives the other's upper pair directly, at 120 uA into 2.5 kohm.

Detector outputs took nanoseconds to follow a decision
   The output stage's thick pmos, gated by the 1 V slave swing against 2.5 uA, barely turned on:
   its node took 0.8 ns to rise and did not fall within 2.7 ns. A follower and a diode now shift
   each slave output two Vbe down onto a thin-nmos cross-coupled pair on vddl; late follows
   within about 0.8 ns.

Detector outputs never flipped at slow_cold
   At ss, 2.375 V and -40 C each output stage's gate rose only to vcc - 2 Vbe, about 0.72 V,
   against the 0.63 V a 2u thin nmos needs for 20 uA there, and it never overturned the pmos:
   late never flipped (make crossings). Both Vbe grow cold while the nmos threshold grows too.
   The diode is now a 32.5 kohm rppd carrying the bias current, whose drop goes as
   0.5 + 0.5 T/300 K and so grows with temperature as the Vbe shrinks, bypassed by 50 fF for the
   edges: late flips at +0.58 ps at slow_cold with no wrong decision, and still at +0.65, +0.59
   and +0.43 ps at tt, slow and fast.

Detector loads on t6 and t8 lengthened the span (partly open)
   A dummy of guard's data pair on t8 slowed the last stage by about 8 ps, and the span in the
   loop deck rose from +10 to +21 ps at code 0/639. The dummy is gone, since t0's load lies
   outside the span (span now +13 ps); the second follower pair on t6 remains.

Stage into t6 slowed by the detector's clock followers (open)
   The detector hangs two 15 uA clock-follower pairs on t6 and its arbiter followers on t0 and
   t8, while the other taps carried 1.2 fF stand-ins: the stage into t6 ran 10.9 (fast) to 18 ps
   (slow) longer than the rest, and the taps bench at tt (sample 1, first run since the redesign)
   read a t5 to t6 step 19.4 ps long at 2.975 GHz and 33.2 ps at 1.5 GHz, tap INL 18.6 and
   28.4 ps. Branch wip-line reads t0, t6 and t8 through cascoded tap buffers and puts a copy on
   every other tap, with a ninth stage after t8: stages within 0.69, 1.14 and 1.60 ps (tt, slow,
   fast, chain decks), dline bench at tt uncovered 0 and overlap 54.1%, dldet late flip
   -0.003 ps. It is not merged: the line then draws 13.82 mW (9.05 to 10.25 before) and the
   detector 1.70 mA (0.90), about 6 mW more, which would take the loop past the 60 mW power row
   (55.49 mW at tt with the divider's tap buffers, loop bench, before the line's change).
   Branch wip-line2 cuts it: 70 uA tap buffers (10 uA followers into a cascoded pair), copies of
   their input followers alone with 3.5 fF for the pair on the other taps, 17 fF on t9 for the
   next pair and the mux buffer, and a dummy of guard less its output stage on b8 (a master-only
   dummy moved the late flip to +0.90 ps). Line plus detector 13.51 mW at tt (dline bench 10.29 mW,
   dldet 1.289 mA), 2.2 mW over the tree; stages within 0.70, 1.26 and 1.41 ps (tt, slow, fast,
   chain decks; the stage out of t0 long and the one into t7 short at every corner, cause not
   found, the mux's clock selectors ruled out); late flips within 0.005 ps at tt, slow and fast.
   But guard's flips moved inward to +-18 ps at tt and +-30 ps at slow (on the bench's 30 ps floor)
   behind the 6 kohm buffer outputs. Not merged: no taps, loop or hold run on it. A bare pair with
   35 fF on its collectors could not stand in for the ninth stage (-1.85 of -2.85 ps at slow).

Detector gates lifted past 1.6 V in power-down
   With pd = 1 the samplers' slave outputs rested at vcc and the output followers lifted the
   thin-oxide output nmos to 1.999 (tt), 2.080 (slow) and 1.986 V (fast) gate to source, over the
   kit's 1.6 V (standby bench), with both latch nmos on: the output latches drew 0.27 to 0.61 mA
   from vddl. A pmos pass between follower and level resistor conducts only in the high state,
   so the falling follower lost its sink and late never toggled at slow_cold; an nmos pass at the
   gate end delayed late's edges by 75 to 190 ps; switching the slave's loads alone would leave
   the followers at Vce = vcc; one switch for loads and followers moved the late flip at
   fast_hot from +0.69 to -0.33 ps. Fix: separate supply switches for the slave loads and the
   followers, off in power-down (gate pulled to vcc, its 10 uA sink mirrored from ib), with
   sp, sn, the followers' supply and the gates taken to vss. Running levels within 8 mV, flips
   unchanged at tt, slow and fast and one 0.25 ps step earlier at slow_cold (dldet bench);
   standby vddl current under 2 nA.

Hold bench stopped in the line's span table
   delay_table read each window 8 ns after a 512 LSB fine step (D x 1.3, as large as a coarse
   step), when at slow the span was still 19 ps short of its final value (then 2.85 ps at
   11.2 ns, 0.54 ps at 13.9 ns, a tail of about 1.6 ns; it holds within 0.1 ps over the next
   13 ns, so it does not drift). The earlier trial's extra 12 ns went before the first window
   only. delay_table and delay_code now wait 16 ns after every step, and the table at slow passes
   its 1 ps check (coarse 0: 512.8, 718.1, 892.9 ps; scratch run of decks.delay_table).

Divider chain
-------------

Walk never crossed t7/t0
   The select was a thermometer of seven boundary latches between fixed ends, so Npi 7 walked
   seven taps every eighth cycle and ran out of prescaler cycles at Ndiv 7 (7 of 10 cycles wrong
   at 1.575 GHz, 15 of 18 at slow, about 55 ps lost a walk in the loop). The position is now a
   4-bit Johnson code read as eight boundaries round a ring, walked the short way (at most four
   steps), and the counter counts Ndiv + bwd with no carry.

Backward walks fail at slow
   In the divider bench at slow, 2.975 GHz, backward walks gained about a prescaler period. A
   backward step opens the position latch at the same output rise at which the next-position
   latch closes, and with the target arriving late in the output's low half the latch likely
   caught a half-settled value. The accumulator now has a sum register a divider cycle ahead and
   an output register that hands the mux its target and direction together at adv's falling
   edge, a prescaler period before the walk. In scratch runs of the divider run on branch
   wip-divider-walk (old line) walks and counts were right at slow and fast at 1.5 GHz; the
   divider bench has not been run on it at any corner since.

t7/t0 step short by 20 ps
   At tt every count was right, but the Npi 7 step across t7/t0 landed 19.5 to 28.3 ps off, just
   over a quarter tap. t8 carried only the detector's load while t0 to t7 carried the mux's, so
   the servoed span differed from eight equal stages. The mux now takes t8 as a ninth input that
   is never selected, with a tap's follower and clock-selector pair, so t8 carries a tap's load;
   the line's own copy of a mux input on t8 is gone.

Tap timing moved with the walk's position
   In scratch runs of the divider bench every forward t7 to t0 step was 43 to 54 ps long at
   1.5 GHz (about 23 at 2.975 GHz), and edges at positions 5 to 7 landed up to 53 ps off against
   a 41.7 ps quarter tap. It was no single step: the taps themselves moved with the position. In a
   chain deck at fast, 1.5 GHz (line 2/700, the walk stepped round the ring), t0 moved 0 to -37 ps
   against the clock and the mux output +13 to -47 ps against eight equal taps, while a second
   line on the same bias block and prescaler, without the mux, stayed within 0.1 ps and its taps
   equal within 0.5 ps. Cause: the mux's tap pairs (an input pair of the 300 uA tail, and a
   clock-selector pair of 100 uA) conduct only while selected, and the line's stages, weak
   latches at long spans, slow with the load they drive, so each position loaded the line
   differently. Fix: every tap drives one always-on 200 uA buffer pair, and the input pairs and
   clock selectors hang on the buffers. With 100 uA buffers on the selectors alone t0 moved 0 to
   -16 ps and the output +1 to -23 ps; with 200 uA buffers under both, t0 holds within 0.3 ps and
   every tap within 0.5 ps of its own place in every position, and the output lies 0 to -9.1 ps
   off eight equal taps, which is the line's own spread at that code (its t5 to t6 stage, the
   detector's guard tap, is 10.9 ps longer than the rest). At slow (line 2/500, release 40 ns)
   t0 holds within 0.6 ps and each tap within 2 ps; the t5 to t6 stage is 18 ps longer there,
   so the output lies +2 to -11 ps off equal taps. The buffers add about 1.8 mA and 16 ps to the
   mux's delay. The divider bench has not been rerun with them.

Walk rule oscillated
   A first rule, the OR of 'lower neighbour when the target reaches the bit' and 'upper neighbour',
   oscillated between 0101010 and 1010101 from a start that was no thermometer code. The rule is
   now a true multiplexer of the two neighbours.

Start-up deadlock
   A random start selected two opposite taps, the mux output went flat, and the walk clock stopped
   for good. ``hold`` now clears the walk, and the mux output is offset while it holds.

c2c tail in triode
   The core nmos pair did not switch fully at slow because its thick-oxide tail was in triode. It
   now has a thin-oxide tail fed from a thin-oxide diode and a wider pmos mirror.

c2c dead at slow_cold
   Two follower Vbe under 2.375 V at -40 C left the core pair's gates at 0.69 V high, under their
   0.7 V Vgs there: the first cut's output rose 442 ps late and lost a 250 ps pulse
   (narrow_pulse_ps -1119, make crossings). One follower Vbe and a 6.5 kohm rppd drop of the
   bias current, which grows with temperature as the Vbe shrinks, hold the high level between
   0.93 and 1.19 V at every corner; a 100 fF capacitor across each resistor passes the edges.
   The 250 ps pulse comes out 241.4, 267.4, 252.3 and 275.1 ps wide at slow_cold, tt, slow and
   fast, with the same 200 uA in the followers. The first cut gave 251.5, 253.5 and 245.1 ps at
   tt, slow and fast: with the faster gate edges the rise and fall delays now differ by up to
   23 ps (fast), so a 250 ps low pulse would come out near 227 ps there (open). A 7.5 kohm drop, which held the first cut's level at tt,
   narrowed the pulse at slow_cold to 228.7 ps, and was not kept.

c2c gates lifted past 1.6 V in power-down (open)
   With pd = 1 the bias stops, the mux outputs rest at vcc and the followers hold the core
   pair's thin-oxide gates at 1.98 (tt), 2.00 (slow) and 1.98 V (fast) to bulk, over the kit's
   1.6 V (standby bench); c2c has no pd input. An hv pmos pass between each follower's emitter
   and its level resistor either dropped the low level as the emitter fell (-62 mV at
   slow_cold, 20 um) or, at 80 um, put about 20 fF of n-well (which the MOS model leaves out) on
   the emitter and made the rise 55 ps later; an hv nmos pass at the gate end lost its drive at
   slow, 125 C (-160 mV high level at 5 um). A 5 um pass in each follower's base line, open in
   power-down with the bases and gates at vss, met the row (1.200, 1.140, 1.260 V) with levels
   within 1 mV, but both output edges came 17 to 39 ps later (c2c bench, seven corners) and in
   the clean-clone run the hold bench at slow started 2628 ps off, its counter miscounting, so
   row hold_sign went unmeasured there. Not kept (branch wip-c2c).

Counter too slow at slow
   The decrement and compare chains missed 1.5 GHz at slow. Borrows into bits 2 and 3 are now
   registered, the selects are transmission gates and the terminal count is one NAND4 of flop
   outputs.

CMOS walk register too slow
   The walk register in CMOS, clocked through c2c, could not close a 7/8-period cycle at slow and
   3.0 GHz (double steps, a 37 ps glitch). The walk is now CML latches clocked by the mux output.

Walk tie decided by line loads
   The next-position latch decided a tie between two latches' low levels, which line loads moved
   17 to 20 mV apart. Each neighbour now steers its own tail fully, so equal currents decide.

Late first step at tt
   A new target arriving late in the output's low half lands its first step after the window in
   which old and new taps agree: a 30 ps glitch and a lost period on the mux bench at tt. It is
   still open; the divider runs at tt were clean.

adv pulsed twice at slow
   ``pre`` and an inverter settled after ``clk`` fell, so the accumulator stepped twice. The flop
   now gives ``preb`` directly.

Counter miscounted in backward walks at slow
   A backward walk shortens the mux output's low half by a tap in each period it steps: 215 to
   228 ps at the c2c output at slow, 2.975 GHz. The counter's inv_1-into-inv_4 clock buffer cut
   that to 139 to 171 ps, and its flops, transparent while the clock is low, failed there (6 to
   7, then 4 to 7 through a missed borrow): divider bench at slow, 10 wrong edges from the first
   backward walk on. The counter bench had only clocked even 667 ps periods. The clock buffer is
   now an inv_2 into an inv_8 (184 to 203 ps low at the flops), the flops' first-stage and
   precharge pmos 2 um, and the counter bench has a walked 583 ps clock case (8.0002 cycles at
   slow). Divider bench at slow with it: 0 wrong, worst edge 12.3 ps at 2.975 GHz and 15.1 ps
   at 1.5 GHz.

Counter misses the bit-2 borrow in the walked period at Ndiv 14, slow (open)
   The mux walks in the second period after each load, which a backward walk shortens to 576 ps
   with a 222 ps low half at the c2c output at slow, 2.975 GHz. At Ndiv 14 the count is 13
   (1101) in that period, so the bit-2 borrow flop (xfr2) must take r2b at its end. r2b comes
   through q0's flop, its inv_1, the nor2 xc2 and the a22oi xr2 and falls only 98 to 107 ps
   before that edge, inside the 220 ps low half at the flops in which the flop's first stage
   turns; its node x crossed mid-supply 15 ps before the edge in a cycle that counted and 9 ps
   after it in one that did not (b2 peaked at 0.24 V): 12 went to 15, 19 periods a cycle against
   15 (counter_walk bench, slow, schematic). In the hold bench at slow the walked
   low half was 211 to 229 ps in the cycles that failed and 234 to 237 ps in those that passed,
   so the failures came in fours with the tap step (tsel 7 to 4 against 3 to 0). Only Ndiv of
   2 mod 4 (bit 3: 10) has a borrow to take in that period: the divider bench (Ndiv 7) and the
   counter bench (7, 15) never had one. A first fix, a nand2 on the flop's own q0 and q1b with a
   pass gate on the load (r2b = ld ? z2b : c2b), counted 15 on counter_walk at slow but broke
   the counter bench's walked Ndiv 7 case at slow (div stayed high: no third div edge), and so
   did the bit-2 change alone: in a deck of that case, eqb fell only briefly in count 5 and the
   compare flop xfe's eq peaked at 0.17 V. The added gate load on q0 slows the compare path
   (flop, pass gate, nand4) into a flop that has the same short low half; it was not kept. Not
   mended yet. The hold bench's transistor half at slow places its reference after the
   divider's last edge before its pause: with delay code 0/384 that edge ended a 19-period
   cycle and the start landed 5317 ps off (a run of this session); with 0/383 (the clean-clone
   run) it started -59.95 ps off and the ten cycles showed 2 count errors.

Accumulator clocked at the load edge missed at slow
   Clocked by NOR(clk, ldb) at the load edge, adv never pulsed at slow: ld settles about 380 ps
   after the clock edge (190 ps of clock buffer, 190 ps of TSPC flop) and ldb 120 ps later, past
   the 333 ps high half at 1.5 GHz, and the counter bench found no adv edge. adv stays
   NOR(clk, preb), preb straight from its flop a period before div; the registered bwd changes
   there, in count state 1 or 0, clear of the decode of 3 or 2.

adv too weak for eight flops at slow
   With the output register the accumulator has eight flops on adv. The nor2_2 alone rose to
   0.56 V of 1.14 V at slow, 2.975 GHz, in the divider chain, and the accumulator never stepped
   (20 wrong cycles). The nor2_2 now drives a buf_4, which drives the flops: 1.147 V on the
   counter bench at slow. Not yet rerun in the divider chain.

Divider bench read unsettled line codes
   Code windows of 2.9 ns read spans still moving 20 ps a period (slow, 2.975 GHz, fine 341: 550
   to 596 ps), and after a coarse change the span swings by hundreds of ps first. The scan and
   local windows now wait 6 to 12 ns after each code change, and a local window whose reads
   differ by over 3 ps reads as unread.

Kit flops too costly
   The accumulator and frequency counter built from kit flops had 218 and 348 devices. TSPC
   versions have 91 and 104.

Divider errors from the span
   With delay codes from an old span table the span was 28% long, and the divider gave 13 wrong
   cycles whose average count was right. Each bench now finds the code for one prescaler period
   at its own corner and clock, as the servo does.

Whole loop
----------

No operating point for the whole IP
   The whole IP had no DC operating point that ngspice could find: each part converged, but
   gmin and source stepping failed once the detector and the output buffer were both present,
   with the bias core's HBT named each time. Every transistor deck now starts from zero supplies
   ramped in 2 ns, whose operating point is trivial.

Bias start-up too slow for that start
   From a supply ramp the bias outputs took 110 ns to reach 99%: a 1 uA start-up pull-up and
   a 1 pF output line. A 4 uA pull-up, stronger start-up pull-downs on both mirror lines and a
   0.38 pF line cap bring it to 16, 41 and 9 ns at tt, slow and fast.

Gear shift on a count left a frequency error
   In the behavioural loop the filter left its acquisition gear after 24 cycles while the
   integral was still off by about 5 LSB, and the error then drifted by 1.9 ps a cycle. The
   gears now shift on lock detect (lock_det), and the behavioural loop settles in 0.405 us with
   a lock error of 0.59 ps (make model-loop, tt).

Codes read before the DCO settled
   The loop bench read the DCO's frequency at 50 to 72 ns after the supply ramp, but the DCO
   kept settling for about 150 ns more (1250 ppm between 70 and 200 ns at tt), so the preset
   fine code sat about 70 LSB low and the loop ran 2500 ppm slow from its start. The tail-mirror
   gates hang about 20 pF (not the 12 pF estimated) on the DCO's 100 uA reference. An HBT
   follower at 200 uA now drives that line, and the bias block's mirrors are shorter; the DCO is
   within 100 ppm 33.45 ns after the ramp (dco bench, tt), and no deck sets an initial condition.

DCO bench lost its operating point at fast
   With the follower on the DCO's mirror line, one of the dco bench's eight band runs, which
   started from flat supplies, found no operating point at fast (gmin and source stepping failed
   at the bias core's HBT). Every band run now starts from the supply ramp, as every other deck
   does, with the first window 60 ns after it and the codes read against the settled 1.2 V
   supply (reading them against the ramping one divided by zero at the first point).

Follower on the mirror line rang
   Driving the 20 pF gate line straight from the new follower made the reference loop ring:
   the line overshot to 0.95 V, the DCO drew 9.8 mA and the transient stopped at 12.85 ns.
   115 ohm of rppd between the follower and the line damps it.

Bias start-up stuck half on at fast
   At ff and -40 C the start-up's sense device (2/2 um) could not pull its node below 0.66 V
   against the pull-up, so the start-up never let go and the outputs sat 8% high, ringing for
   about 100 ns. A 4/1 um device holds the node at 0.05 to 0.13 V at every corner.

Delay code read off a curved span
   The loop and divider benches interpolated the delay code between fine 0, 512 and 1023, but the
   span is curved (tt, 2.975 GHz: 486 ps at 512, 720 ps at 704), and the divider's edges stood
   about 40 ps off at the t7/t0 step, where the span error shows whole. The code is now read
   again 64 and then 16 LSB either side of the table's code. The DCO's fine code is likewise read
   again 32 LSB either side (2.97498 GHz for a 2.975 GHz target at tt).

Code search windows too short
   Windows of 2.2 ns held two DCO edges at the lowest band, too few for a frequency. They are now
   3 ns after 1.5 ns of settling.

Prescaler stalls on long time steps
   With time steps over 6 ps the prescaler's transient stops with 'timestep too small'. Every
   transistor deck ran at a 5 ps largest step; the code searches and the whole-loop decks of the
   loop and hold benches now run at 6 ps (decks.STEP), 56 steps a cycle at 2.975 GHz. The loop bench at tt locks the same at 6 ps (12.81 ps against 15.28 at
   5 ps) in 105 CPU minutes against 115.

Loop bench started 800 ps off with the divider a cycle ahead
   The accumulator now works a divider cycle ahead through two registers, so the divider's first
   two cycles after its hold is released carry no fraction (14 prescaler periods, 9.41 ns at tt).
   The loop bench read the divider's phase at the end of the first of them and set the reference
   from it, so the run started 797 ps off instead of 60 ps and was still slewing at the judged
   cycles (lock 321 ps, loop bench, tt, schematic). The hold is now released at 35 ns and the
   phase read at 65 ns, after the first whole cycle.

Loop bench judged the gears' last overshoot
   With the divider a cycle ahead the clean-clone CI run gave lock_tt 72.2 ps (tt, schematic;
   19.6 ps with the first-cut divider). The run started -210 ps off, not the +60 ps the bench
   means: it sets its reference source from the divider's edge, but the reference reaches the IP's
   pin 151 ps later (half the source's 100 ps rise and 101 ps through the kit buf_2). From -210 ps
   the acquisition gears slew at about 45 ps a cycle, and their last overshoot (-72.2, -39.7 ps)
   falls in the first two of the 16 judged cycles; the 14 after stay within 22.8 ps. The source
   is now placed from a replica of the pin's path, toggled before the pause, and the bench fails
   on a start outside 50 to 150 ps: this revision's clean-clone run started -78.38 ps off
   (intended -80) and read 11.88 ps, the gears settled by the 13th cycle.

Prescaler bench without an operating point at fast and hot
   At ff, 125 C and 2.375 V (the crossings' fast_hot corner) the prescaler bench's operating
   point failed in the bias block, as the whole IP's does everywhere. The bench now ramps its
   supplies from zero in 2 ns, its clock source's levels follow vcc up, and it reads after 40 ns
   of bias settling: it divides right at tt, slow, fast and fast_hot.

Logic
-----

Acquisition step too small to capture
   A 4 ps proportional step with ki = kp/16 moved the integral 20 LSB in 30 cycles against 25 ps
   a cycle of drift, and the transistor loop's error ran from -157 to +615 ps. A first gear of
   112 LSB (41.9 ps) with ki = kp/32, sized in model/gears.py, now captures the worst relock
   start (1333 ps and 67 ps a cycle at 1.5 GHz) in 107 cycles, and four lock-detect shifts bring
   it to the 0.25 LSB tracking step.

First crossing counted as lock
   Counting a sign change that ended a long slew let gear 0 exit with the integral far off, and
   gear 1 ran away at 1.5 GHz (capture over 143 cycles). A change now counts only where it ends
   a short run.

Tracking drifted after the last shift
   The gear before tracking left up to 0.5 LSB of integral error, which tracking's 1/256 LSB
   integral step took hundreds of cycles to remove: the phase drifted 20 ps and loss of lock
   followed. Gears 2 and 3 now also wait for a window of balanced early and late decisions.

Line servo decided on a line still settling after a coarse step
   The servo and the relock re-servo waited two reference cycles after any line step, so their
   first decision after a coarse step used a detector sample taken 10 ns after it, while the
   redesigned line needs 10.1 ns (tt) and 12.2 ns (slow) to settle to 2 ps; the logic bench on
   the line's fitted law counted 55 such decisions. A step that changes the coarse code now
   waits three cycles (dl_servo's COARSE_SETTLE, seq's SAR_COARSE_WAIT): 0 such decisions, with
   margin up to a 19.5 ns settle (logic bench, +line_settle_ns by hand).

A line three times too long waited for ever unflagged
   On the fitted law a line three times too long has its shortest span, 1236 ps, between one and
   two periods at 3.0 GHz. The servo's first hit was the false match at two periods; its guard
   restarted it, and the sequencer waited in SERVO with no flag. During the cold servo the DCO is
   held, so a guard restart after a hit now fails the calibration with cause 2, flagged in 25
   cycles (logic bench, cal_line_rail).

Overshoot at each gear shift
   Shifting at the sign change itself left 1.5 to 2 steps of overshoot from the two-cycle
   latency. The shift now comes two decisions into the new run, so the old step, reversed for
   one cycle, takes back most of the overshoot (a shift after one or three decisions gave 40 and
   93 ps on the loop bench's start in the model, against 15 to 18).

Relock at 1.5 GHz stepped the band wrongly
   At 1.5 GHz one count of the 0.2 us window is 178 fine LSB. A single-window count and a gain
   from two single windows mispredicted the code by more than a count, so the band stepped and
   acquisition ran into the other rail (relock 2.35 us). The search now sums four windows at
   each end of the band for the gain, the count check sums two, and a rail reached while
   running steps the band at once.

Relock loaded the old code
   The filter loaded the preset register in the same cycle the new preset was written, so it
   loaded the held code and relock took 4 us. A one-cycle load state (STEP) now comes before
   the counter is released.

Gear 3 waited microseconds for lock detect
   With detector jitter, or a deterministic limit cycle, each long run restarted the
   32-decision balance window, and gear 3 waited 5 to 16 us. The window now runs on through long
   runs, in the RTL and in model/gears.py alike.

Noise
-----

Random jitter of hundreds of ps: the DCO's noise against the tracking gear
   The ring runs at about -75 dBc/Hz at 1 MHz free-running (nearly all the ring nodes' white
   noise; tails -95, bias -89 dBc/Hz), about 6 ps of wander a reference cycle, against the
   0.09 ps a cycle that the 0.25 LSB tracking gear corrects. The linearised loop is 24 to 31 kHz
   wide with 22 to 24 dB of peaking, and the estimate of rj is 741 ps at tt (model/noise.py run
   by hand at tt, slow and fast, 2.975 GHz). Not fixed: on the same tt sources a tracking gear
   near 7 LSB (shift 4, a 4.6 MHz loop) gives about 13.6 ps, which meets the limit but not the
   3 MHz tracking bandwidth; the DCO's 2 ps share needs a ring about 16 dB quieter. A later
   study on the model bench's loop model found no gear meeting both rows, and a time-domain run
   of the bang-bang loop gave 3 to 12% more jitter than the linearised estimate: the DCO must
   reach about -85 dBc/Hz at 1 MHz with its bias feed, a better ring rather than more current.

DCO phase noise set by its band control lines (on a branch)
   The band diodes (Nx=1 HBTs at 80 to 97 uA) and the 1.7 uA band DAC units put their noise on
   the up and down lines, and the band pairs copy that ratio into all three stages at once, so it
   modulates the frequency directly: -77.0 and -83.5 dBc/Hz at 1 MHz at tt, louder than the whole
   ring core (-77.8); model/noise.py, which leaves the lines free and enters their noise through
   stage 0 alone, counts it about 2.3 dB low. Branch wip-dconoise makes the diodes Nx=4, doubles
   the DAC current and puts emitter resistors in diodes and pairs in the ratio of their currents
   (714 and 582 ohm, so the copied ratio is unchanged): the lines give -83.1 and the DCO -77.3
   dBc/Hz (was -73.8; scratch .noise study with per-device parts and d f / d I on each control
   line, tt, band 46, fine 650), and the dco bench still meets its rows (1.035 and 4.558 GHz,
   37.30%, settle 33.73 ns at tt; 0.860 and 3.613 GHz, 36.03%, 40.50 ns at slow; 1.267 and
   5.748 GHz, 37.69%, 22.60 ns at fast). The ring core alone is -78.7 (main pairs -81.0, loads
   -85.2), 6.6 dB above the -85.3 that rj needs; 7 dB more at the same swing would need about five
   times its 2.44 mA, past the power row. Not merged: the loop and model benches have not run on
   it.

Model bench stopped at fast in its noise deck
   The ring noise deck holds the DCO's ring nodes and stage 0's tails at points of its cycle. At
   fast (-40 C) ngspice found no operating point for that held DCO from its default start (gmin
   stepping, source stepping and the transient op all failed, every node NaN, the first singular
   warnings at stage 0's main pair), while the same deck at 27 C converged. Each .noise now starts
   from the running DCO's node voltages read 1 ns before the first kick of the impulse-sensitivity
   transient (.nodeset on its 60 internal nodes, its outputs and the bias pin): model bench at
   fast, cold lock 8.36 us, relock 1.51 us, track_bw 0.89 MHz, rj 957 ps.

Delay line without an operating point at a balanced input
   The line's noise deck failed every stepping: with 0.1 mV of input offset its buffer already
   sits 150 mV apart, so the balance is not a stable point. The noise deck holds t0 5 mV apart at
   its crossing, and the stage's sensitivity comes from charge kicks in a transient.

Detector noise read at its DC balance as 5.5 ps
   At the balance the detector's inverters and latch are all at full DC gain, which an edge passes
   in a moment, so low-frequency noise came out gained. Noise where the small-signal gain exceeds
   the edge's is now counted at the input over the input's slope (0.15 ps at tt).

Crossed corners
---------------

Detector outputs never flipped at slow_cold
   At ss, -40 C and 2.375/1.14 V the arbiter's output stage drove its thin nmos from vcc less two
   Vbe, about 0.72 V, while that nmos needs 0.63 V for its 20 uA, so it could not overturn the
   pmos and late never flipped. The output stage now drops a Vbe and the bias current through a
   resistor instead: +0.58 ps at slow_cold and unchanged elsewhere (dldet bench, seven corners);
   not yet in the loop.

c2c passed no pulse at slow_cold
   Two follower Vbe left the core pair's gate high level at 0.69 V, under its 0.7 V threshold at
   slow_cold, and a 250 ps pulse vanished. The pair is now fed through one Vbe and a
   resistor drop: 241 ps out at slow_cold, 267 ps at tt; its rise and fall now differ by up to
   23 ps (5 ps before), not yet resolved, nor run in the loop.

Phase detector's two wrong decisions at slow_cold were its offset
   At slow_cold the latch needs its data 14.6 ps ahead of its clock crossing (11.0 ps at tt) while
   the followers meant to match that lead stay near 11.6 ps: -2.48 ps offset, and the bench
   counted 2 wrong decisions against the sign of the error. Both are the -1.98 ps pin error
   (nominal -1 ps, the pins 1 ps apart there), called late on the way up and again on the way
   down, while -2.98 ps was called early both times: one clean flip between them, no decision out
   of order (pd bench, slow_cold, schematic). A bang-bang loop absorbs a static offset as a phase
   offset, so the bench counted the offset, not a fault. The bench now judges each decision
   against its own measured offset, leaves out those within its 1 ps step of it, prints the offset
   as a figure and fails on any other; the circuit is unchanged.

Phase mux stepped late at fast_wcs
   At ff, -40 C, 2.625/1.26 V with slow passives the pmux bench counted 4 errors, all in the
   first walk after the hold release: output periods of 368 and 382 ps where the step from tap 1
   to tap 2 should give one of 750. A boundary latch opens when both the output's follower on
   and its clock selector's follower cf fall below ref. on drove 16 bases, and a follower's
   falling edge slews at its sink current over its load; and as the four latches' data pairs
   turned on they drew their base charge from ref through 10 kohm and pulled it about 80 mV down.
   In six forward steps on crossed ref 114 to 144 ps after the new tap rose (108 to 138 at tt);
   in every forward step the bits changed 197 to 232 ps after it (194 to 228 at tt) and the
   select lines crossed 299 to 336 ps after it (272 to 327 at tt), when the old tap, falling
   250 ps after it, was already low: the output followed the old tap down and rose again with
   the new one. The output's lowest level inside a forward step was -2 mV in the failing step and
   -82 mV in the step from tap 0 to 1, which counted right only because tap 1 fell soon after;
   -26 mV at tt. Fix: the boundary latches take their clock from a follower of their own (80 uA
   on 4 bases, with a twin on outp that keeps the output loads equal), and 100 fF holds ref. The
   bits now change 149 to 162 ps after the new tap (150 to 163 at tt), the forward steps' lowest
   output level is 133 mV (142 at tt), and the bench counts 0 errors at both (copies of the pmux
   bench that also write the waveforms, schematic); 5.94 mA at tt, 5.77 before. The pmux bench
   (make crossings) then counted 0 errors at slow_cold, fast_hot, slow_bcs and fast_wcs (4.79,
   7.43, 7.32 and 5.00 mA), and at tt, slow and fast (5.94, 6.05, 6.05 mA; 5.77 to 5.88 before).
   The paths from tap to output are as equal as before: 1.5 ps longer each, spread over the
   settled positions 3.4 ps (3.2 before) at tt.

Model and benches
-----------------

Logic bench figures moved with the order of its processes
   The logic and model benches' line detector is combinational on the codes alone, so a drift
   that a case writes reaches late only at the next code change; when the loop's equations moved
   into one include (tb/loop_step.svh) the order of processes at such a time step changed, and a
   few figures moved (relock after a reference phase jump 4.73 to 4.62 us, a rail case's tracked
   code 40 to 41), every one of the 264 checks still passing. Not fixed: the detector should
   follow the drift itself.

Model bench read the line before it settled
   The model bench's first law deck read the line 1.5 ns after each code step and showed a false
   gap between coarse ranges 2 and 3 and a +27% drift over 30 C. Each window that reads the line
   now lasts 14 ns and reads the last 4, and the drift is read in the first window, settled since
   the supply ramp: the tt law covers 287 to 1533 ps with +1.2% over 30 C.

Model bench's span window too short at slow
   At slow, band 18 runs at 1.28 GHz, a prescaler period of 1.56 ns, and a 3 ns read window held
   one edge of some taps. The read is now 4 ns, over two periods.

Model line too long at its code
   A model line stage can't be shorter than its twelve binary sections, and the transistor
   line's local law gave only 110 ps at code 0, so the fitted line came out 89.6 ps long. The
   sections are now 2 ps each, and the model line runs in a code frame shifted so the code sits
   at 512.

Model reference edges late after alter
   After an alter of a pulse source the model's reference lost its breakpoints and reached the
   bridge up to one time step late (-71 ps for -60). The Verilog-A reference gained a start
   parameter, and a first run without reference reads the divider's phase.

Detector decisions read a cycle late
   The detector's output changes after the reference's falling edge, so reading it a quarter
   period after the rising edge gave the previous decision and two false sign errors. Levels are
   now read at 0.65 of the period.

Taps bench read the line unsettled
   With 1 to 3 ns of settling after a code step the taps bench found no code for 672 ps at
   2.975 GHz: the redesigned line's span keeps moving for over 4 ns and swings by 250 ps on a
   coarse change. The bench then waited 6 ns a step and clocked the servo at 8 ns.

Taps bench took about 85 CPU minutes a sample
   Two decks (a span table, then a servo with fixed 6 ns waits on an 8 ns logic clock) came to
   about 844 ns of transistor time at a 5 ps step. The bench is now one deck: a search in front of
   dl_servo (model/servo_cosim.v) picks the coarse range as acquisition would and finds the fine
   code by successive approximation on the transistor detector's late, waiting by the size of each
   move; dl_servo then tracks on a 2 ns clock, and tap edges are read in one window per frequency:
   345 ns, 29 to 32.5 CPU minutes (taps bench, tt). The search, 41% of the deck, waits on the
   line's settling.

Taps bench search read a long range as short
   Before any figure: at 2.975 GHz range 1's fine 768 lies past 4/3 of the period at tt and reads
   guard, which the first rule took as short. Guard after a short, unguarded read now means long,
   since the ranges step by x1.37 in span.

Tap INL 12 to 28 ps at tt: the line's t6 stage (open)
   Through the mux the step from t5 to t6 is 10.2 and 11.4 ps long without mismatch and 19.4 and
   33.2 ps on sample 1 (2.975 and 1.5 GHz), because t6 carries the detector's clock followers;
   the servo holds the span, so t5 lies early by about 5/8 of the excess: INL 18.6 and 28.4 ps on
   sample 1, 12.0 and 11.6 ps without mismatch (taps bench, tt, schematic). A first-order estimate
   with the t6 stage evened leaves 3.9 to 9.6 ps, the rest on the t7 to t8 stage (t8 carries the
   mux's ninth input and the detector) and on mismatch (a t1 to t2 step 18 ps short on sample 1).

Model and transistor loop 146% apart after the phase step
   In the hold bench's first run the transistor DCO was still settling from the supply ramp
   (-4400 ppm over the ten cycles) while the model took its law from separate decks, and the
   model divider still walked the long way with a carry. The model now walks the short way with a
   count of Ndiv + bwd and is refitted from the hold run itself (the DCO's frequency at the held
   codes, where each tap puts the mux output): 2.0% at tt, in a replay of the model half on that
   run's transistor waveforms.

Line stage delays did not predict the divider's cycles
   Fitted from the line's own stage delays the model agreed to 6.7%: the tap spacing moves by up
   to 6.4 ps with the tap the mux loads. The model's steps are read at the mux output against the
   DCO's edges, and predict the first three transistor cycles within 1 ps.

Model one walk step out of line
   Per-tap step errors of up to 12 ps landed one cycle off when the model's first judged cycle
   held a different walk step from the transistors'; agreement was 13%. The model's first judged
   cycle now holds the transistors' walk step.

Code searches took 26 to 35 CPU minutes a bench
   The DCO's code came from three decks in turn (band scan, fine scan, local read) and the line's
   from two or three more, each from its own supply ramp and 50 ns start. Each code is now one
   transient from the ramp whose control script reads each window with meas, works out the next
   code and steps it with alter: DCO 3.4 to 5.0 CPU minutes at tt, slow and fast; line 5.4 at tt
   (scratch bench on decks.dco_code and decks.delay_code, 2.975 GHz).

Code script read a node for its variable
   Before any figure: the DCO script kept its band and fine codes in variables band1, fine1, the
   names of the DCO's code nodes, and echoed the node's waveform for the code. In the same
   language a let with a < is a redirection and c is the speed of light. The scripts' variables
   are now named apart from every node (wb, wf, wc), and comparisons sit only in if.

Line code read no gain at tt
   Started at the code guessed off the line's law, which is the tt code for 2.975 GHz, the line
   deck stayed at coarse 1 fine 243 in every window and had no second code to give the LSB. It
   now starts 32 LSB below the guess, so the first step also gives the gain.

Code decks at 1.5 GHz
   Before any figure at 1.5 GHz: band 16 at fine 512 already read the DCO's target, so every fine
   window lay within 3 LSB of it and no gain could be read; the first fine window now lies 32 LSB
   off the guess (and the line's first code in a new range likewise). The line deck's first
   window ended on a clock edge (54 ns at 1.5 GHz) and ngspice stopped there with its time step
   too small; every stop and code step now falls midway between the clock source's edges.
