Design review
=============

The plan was read for faults twice before design work, with only the requirements and the plan
to hand, and again after each revision. Those readings worked concrete cases by hand and simulated
nothing. The first transistor loop and the second landing were read on the tree, and the runs named
in their sections were made on it. Each fault is kept here with the run that covers it and that
run's result, or with the work that builds its fix.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - R1
     - A select switched inside an agree window moves by a tap against the carry's count: at
       Ndiv 14, Npi 7 eight cycles give 118 prescaler periods, not 119, and the loop settles
       at 2.950 GHz.
     - blocks lock
     - The select walks one tap per prescaler cycle numerically toward the target, forward Npi
       or backward 8 - Npi with the carry adding one count.
     - Divider bench (make divider, outside CI) at 2.975 and 1.5 GHz, Ndiv 7 at both ends, Npi
       stepped so that each of 1 to 7 walks across t7/t0 once and once not: 0 wrong at tt, slow
       and fast (L1). Ndiv 14 is not in that bench; the counter bench counts 7, 8, 15 and 16.
   * - R2
     - A select landing a fixed delay after the counted edge misses the agree window for some
       Ndiv (Npi 3, Ndiv 8 to 14).
     - blocks lock
     - Single-tap steps retimed by a tap edge in the CML domain.
     - Divider bench, as R1.
   * - R3
     - Multi-tap backward moves leave pulses of an eighth of a prescaler period (85 ps at slow,
       2.925 GHz), which the converter and counter lose.
     - misses ratio row
     - Single-tap steps: narrowest pulse 3/8 of a period, 250 ps at 3.0 GHz.
     - c2c bench (schematic): 267.4, 252.3, 275.1 and 241.4 ps out for a 250 ps pulse in (tt, slow,
       fast, slow_cold through make crossings); divider bench as R1. Rise and fall delays differ by
       up to 23 ps (fast), so a 250 ps low pulse would come out near 227 ps there; open.
   * - R4
     - 32 bands of 4.7% with 25% overlap cover 3.06:1 where 3.125:1 is needed; at slow 3.0 GHz
       sits on the last band and fine code.
     - misses DCO rows
     - rppd loads, typical range 1.05 to 4.1 GHz, up to 64 bands, 33% overlap at typical.
     - DCO bench (schematic, band runs from the supply ramp): 1.039 to 4.528 GHz (tt), 0.889 to
       3.562 (slow), 1.245 to 5.768 (fast), least overlap 34.92% (fast); all three rows met.
   * - R5
     - With samplers at t8 and t4, a 2 ps tap-4 error locks the span 4 ps short.
     - misses tap INL
     - Late from t0 against t8 and guard from t6; acquisition from the shortest span to
       (late, guard) = (1, 0), then tracking on late alone.
     - Detector built with late from an arbiter of t0 and t8 (L5) and guard sampling t0 at t6's
       rising edge; the dl_servo testbench passes acquisition and tracking. Taps bench, tt:
       without mismatch the servo holds the span within 0.6 ps of a period; on mismatch sample 1
       it holds it 5.1 and 8.2 ps short (2.975, 1.5 GHz), pointing at the detector under
       mismatch, which has no mismatch run yet (pending list, dldet-mismatch).
   * - R6
     - A 10-bit delay code can't span 500 to 1700 ps with an LSB under 1 ps.
     - misses tap INL at 1.5 GHz
     - 2-bit coarse plus 10-bit fine code.
     - Dline bench (schematic): every span from 600 to 1470 ps reached 64 LSB from both rails;
       fine LSB at 672 ps 0.372, 0.459 and 0.481 ps (tt, slow, fast), under the 0.5 ps aim; at
       1333 ps 1.169 ps at fast against the plan's 1 ps (pending list, dline-lsb).
   * - R7
     - The INL budget does not close with synchroniser latency and per-instance HBT mismatch.
     - misses tap INL at 2.975 GHz
     - Budget split, delay-setting HBTs as separate instances, majority of 4 in tracking.
     - Delay-setting HBTs are separate instances; tracking votes a majority of 4. Taps bench, tt
       (about 30 CPU minutes a sample): INL 18.6 and 28.4 ps on sample 1, 12.0 and 11.6 ps without
       mismatch, spur -55.7 dBc; not met, the t5 to t6 stage long (the detector's load on t6).
   * - R8
     - The tracking bandwidth grows as detector jitter falls, and the 12.5 MHz spur loses its
       filtering.
     - misses tracking bandwidth
     - Tracking Kp of 0.25 LSB through the dithered bits.
     - The pi_filter testbench passes with a tracking Kp of 4/16 LSB through the delta-sigma.
       Model bench (clean-clone CI run): track_bw 0.85, 1.00 and 0.67 MHz (tt, slow, fast) with
       the budget's detector jitter alone injected. P2 shows that this leaves out the DCO's noise,
       which the row's limit puts in the loop, so the row is open until it is read that way. A
       study on the model bench's loop model found no gear meeting rj and track_bw together (rj
       under 15 ps only from 6 to 8 LSB, at 17 to 19 MHz; pending list, row rj); P2's
       discrete-time loop with one cycle of latency gives 15.0 ps just under 3 MHz. Open with the
       tracking gear of N1 and the quieter DCO of P5.
   * - R9
     - A relock whose needed fine code lies just past a rail reads as in range, and loss of
       lock then starts a full band search.
     - misses relock
     - Bias keeper in standby, fine preset from the count, one band step near a rail.
     - The logic's standby entry and exit are built: the logic bench's standby cases pass (S2),
       and the model bench meets relock at every corner (1.48, 1.51 and 1.40 us at tt, slow and
       fast, CI). N4 works by hand a relock at 1.5 GHz at slow that the one band step near a rail
       loses; not run. The standby circuits on transistors are not built (pending list,
       standby-circuits).
   * - R10
     - The transistor loop overruns the default time-out.
     - CI time
     - Spur on its own bench, loop time-out of 45 minutes, two-run form past 30 minutes.
     - Loop bench time-out 120 minutes. Its budget is 60 CPU minutes (N3), and it took 90.1 at tt
       in this revision's clean-clone CI run, 5228 s wall (pending list, loop-cpu).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - S1
     - A rate change has no sequence: after standby at 1.5 GHz with a new ratio for 3.0 GHz,
       one band step can't reach the new rate, and a ratio written while locked rails the
       integral with no recovery.
     - blocks rate change
     - On any ratio change, running or in standby, discard the held codes and rerun band
       search and delay-line acquisition from the shortest span.
     - Logic bench, cases ratio_running and ratio_standby: pass. The held codes are discarded,
       the line restarts from its shortest span, and the loop locks at the new rate in 6.35 and
       7.18 us (RTL around the model's equations, tt law).
   * - S2
     - After standby the divider restarts at any phase, up to 5 ns from the reference, and
       relock then exceeds 2 us at bad phases.
     - misses relock
     - Hold the counter in reset during the count check and release it on a reference edge.
     - Logic bench, eight standby cases at +-30 C with the wake phase at +-0.999 of a prescaler
       period: relock 1.19 to 1.60 us (1.84 us worst over seeds 1 to 7), with the counter held in
       reset during the count check and released on a reference edge.
   * - S3
     - The delay line can lock beside a fine-code rail and fail after a 30 C change.
     - misses relock
     - Overlapping coarse ranges, acquisition that chooses one with margin at both ends.
     - Logic: the line cases of the logic bench pass (fine code at least 64 LSB from both rails
       after acquisition, a +-30 C drift with no servo error, one coarse step at standby exit).
       Circuit: met on the schematic (L4). On the redesigned line's fitted law (S0 412, 549, 314 ps,
       x1.43, 1.39, 1.47 a coarse step, a coarse step settling in 10.1, 12.2, 8.5 ns) the line cases
       and line-rail re-servo cases run at tt, slow and fast: logic bench, 322 checks, 0 failed.
   * - S4
     - At Ndiv 7, Npi 7 the walk has no spare cycle; a step one cycle late makes a 12.5 MHz
       spur that a whole-cycle count misses.
     - misses spur
     - Next target computed a cycle ahead, walk started from a predecoded terminal count;
       every divider edge checked to half a tap.
     - Built and merged: the accumulator works a divider cycle ahead, and the walk takes at most
       four steps (L1). Divider bench, every edge held to a quarter tap: 0 wrong at tt, slow and
       fast. It runs outside CI, so row div_ratio stays on the pending list.
   * - S5
     - An 8-bit frequency count wraps at the fast corner (280 to 348 counts) and band search
       goes the wrong way.
     - blocks cold lock
     - A 10-bit counter.
     - Fixed: fcount has 10 bits; its bench counts 350 at 1.75 GHz for 0.2 us at every corner,
       and the logic bench's band search at the fast corner's 1.5 GHz law reads 271 counts.

Review of the first transistor loop
-----------------------------------

The first loop was read as a designer reads it and its benches were run again. Each finding is
kept with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - L1
     - The select walked seven taps forward at Npi 7 and had no spare prescaler cycle at Ndiv 7;
       the loop lost about 55 ps at every such walk.
     - blocks lock
     - A ring of eight taps walked the short way (at most four steps), a count of Ndiv + bwd.
     - Divider bench (make divider) with the accumulator a cycle ahead and buffered taps: tt,
       0 wrong, worst edge 10.8 ps (2.975 GHz, line 0/811) and 13.0 ps (1.5 GHz, 2/770) against
       quarter taps of 21.0 and 41.7 ps, met (63.9 CPU minutes); slow, 10 wrong at 2.975 GHz from
       the first backward walk on (counter flops on the walk's short low half), 0 wrong at
       1.5 GHz. The counter's clock buffer and flops are mended (counter bench at slow, a walked
       clock case: 8.0002 cycles); divider bench at slow with it: 0 wrong, 12.3 and 15.1 ps; fast
       0 wrong, 11.7 ps. Met on the schematic at every corner (outside CI).
       Loop bench, tt: a run whose start was read off the divider's fractionless first cycles
       started 797 ps off and did not settle (321 ps); the bench now reads after them, and the last
       CI run started at -210 ps (P1).
   * - L2
     - The DCO fell 1250 ppm between 70 and 200 ns after the supply ramp, so codes were read
       off an unsettled DCO.
     - blocks lock
     - A follower drives the DCO's 20 pF mirror line; faster bias mirrors.
     - DCO bench, settle_ns (schematic, no initial condition on any node): within 100 ppm 33.50,
       40.40 and 21.15 ns after the supply ramp (tt, slow, fast); the first run with the follower
       gave 33.45 ns at tt.
   * - L3
     - A 4 ps acquisition step could not pull 25 ps a cycle of drift.
     - blocks lock
     - Gears of 41.9, 5.2, 2.6 and 0.65 ps down to the 0.25 LSB tracking step, each shift on lock
       detect.
     - model/gears.py: the loop bench's start settles to 18.2 ps (22.9 ps over gain and delay
       spreads); pi_filter, lock_det and gears testbenches pass. Loop bench, tt, schematic: from
       -109 ps the whole transistor loop settled to 15.28 ps over the last 16 of 30 cycles, and
       the previous revision's CI run (first-cut divider) to 19.6 ps from -118.9 ps. With the
       divider a cycle ahead the last CI run started at -210 ps and read 72.2 ps: not met (P1).
       The loop bench now places its reference from the IP's pin; its run at tt is in progress,
       not rerun.
   * - L4
     - Coarse ranges overlapping by 11% left no code for 672 ps at fast and 1270 ps at tt and slow.
     - blocks lock at fast
     - Coarse steps of x1.37 and fine units scaled with the coarse width.
     - Dline bench (schematic): uncovered_ps 0 at tt, slow and fast, overlap 54.4, 52.0 and
       56.7%; a coarse step settles to 2 ps in 8.5 to 12.2 ns after switch pull-ups were added.
       Met on the schematic; the line is in the loop bench of the CI run. The fine LSB at 1333 ps
       is 1.169 ps at fast (plan 1 ps; pending list, dline-lsb).
   * - L5
     - Late flips at +0.5, -3.5 and +2.5 ps (tt, slow, fast), 5 wrong decisions at slow.
     - misses tap INL
     - Late from an arbiter of t0 and t8 (two cross-coupled CML NAND gates, alike on every
       load), read at t6's falling edge; the bench reads the span error at the taps.
     - Dldet bench (schematic): late flips at +0.65, +0.59 and +0.43 ps (tt, slow, fast), no
       wrong decision beyond 1 ps; a whole-loop deck at tt passes the supply ramp to 60 ns with
       it and reads late right at +13 ps of span (the first cut read 0 there). Met on the
       schematic; mismatch and extraction not run. It draws 0.90 mA at tt against 0.6 budgeted
       (dldet bench, the present output stage); the 0.88 mA of the pending list's row
       dldet-current is the first arbiter's, before the output stage changed for slow_cold.
   * - L6
     - The loop bench took 53 to 87 CPU minutes, CI 66 minutes wall with two divider settings.
     - CI time
     - Loop at tt only, two-run form at every corner, long benches outside CI.
     - The divider bench (44 to 64 CPU minutes a corner), the taps bench (about 30 a sample) and the
       hold bench (73.5 at tt) run as make targets outside CI (pending list, divider-cpu, taps-cpu,
       hold-cpu). Decks of the loop and hold benches run at a 6 ps largest step (the loop bench at
       tt: 105 CPU minutes against 115 at 5 ps, lock 12.81 ps; 92 in the clean-clone CI run with the
       new line, 90.1 in this revision's). CI took 5228 s wall in this revision's clean-clone run,
       under the 90 minutes, with the model-row fault out of CI; the loop bench is still over its 60
       CPU minutes. CPU by bench is in the project overview.
   * - L7
     - Eight blocks gave too few reasons for their sizes.
     - style
     - Reasons beside the devices.
     - Reasons beside the sizes in every block but dco and pmux (reading; no run); accum and
       counter gained theirs with the merged divider (the counter's nor3_2 is an estimate, not
       swept). Open for dco and pmux, whose repeated stages and DAC bits give their reasons once
       in a block comment (pending list, size-comments).
   * - L8
     - Decks started the DCO's bias input from an initial condition.
     - hides L2
     - Decks start from the supply ramp alone.
     - Loop and hold benches, the code searches and the dco bench set no initial condition;
       the loop bench locks from them at tt (row lock_tt).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - M1
     - Relock at 1.5 GHz from 1333 ps and 67 ps a cycle needs over 300 cycles with a 4 ps step.
     - misses relock, cold lock
     - A 41.9 ps first gear with ki = kp/32, then three shifts on lock detect.
     - model/gears.py: capture in 107 cycles at 1.5 GHz (the plan estimated 80) and 61 at
       2.975 GHz; logic bench cold lock 5.96 to 8.05 us and relock up to 1.84 us over seeds (run
       before its loop equations moved into tb/loop_step.svh).
       Model bench (the RTL around the laws fitted to transistor runs at each corner, both ends,
       worst wake phase): cold lock 8.59, 8.12 and 8.39 us, relock 1.48, 1.51 and 1.40 us (tt,
       slow, fast; clean-clone CI run, the logic's coarse-step waits included); met.
   * - M2
     - The plan gave fcount 8 bits.
     - none
     - Text mended; the design has 10 bits.
     - Row fcount_no_wrap: 350 counts at every corner.
   * - M3
     - With gears, the judged window must follow the shifts: over 60 CPU minutes a corner.
     - CI time
     - Whole loop at tt only; the two-run form (bench hold) at every corner.
     - Bench hold built; at 73.5 CPU minutes at tt it runs outside CI (make hold). At tt:
       model settling 0.47 ps, no count or sign error in ten transistor cycles, model agreement
       6.7% (2.0% for the refitted model on that run's waveforms). At slow and fast it stopped in
       the line's span table (pending list, lock_all); their later runs and fix are in P10.
   * - M4
     - One line code cannot serve both ends, and every Npi from every start needs 40 cycles.
     - CI time, coverage
     - One transient an end with its own code, Npi stepped so that each shows a walk across
       t7/t0 and one not.
     - Built (the divider bench, as R1); 44 to 64 CPU minutes a corner against the plan's 40, so
       it runs as make divider outside CI (pending list, div_ratio).
   * - M5
     - After standby the line's span has drifted on its held code.
     - spurs after wake
     - Successive approximation on late around the held code at wake.
     - Logic bench standby cases with the line drifted 2%: line error at most 3 ps after lock.
       Model bench: the line's measured 30 C drift (+1.2% tt, -2.1% slow, +0.25% fast) and the
       DCO's in every relock case; relock met at every corner.


Review of the second landing
----------------------------

The second landing was read on its tree, and these runs were made on it: the main job from a fresh
clone, .ci/run on a clean clone, the hold bench at slow and fast, the model on ratios and reference
errors that no bench names, a seeded transient-noise run of the DCO alone, and a discrete-time
bang-bang loop with the noise budget's DCO spectrum. P2 is a fault of the fix for R8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - P1
     - Row lock_tt, met at 15.3 and 19.6 ps, read 72.2 ps in the last CI run. The bench placed
       its reference source from the divider's edge, but the reference reaches the IP's pin
       151 ps later, so the run started at -210 ps and the gears' last overshoot fell in the
       judged window. The row went back to the pending list.
     - a met row lost
     - A row once met fails CI when it is missed and never returns to the pending list. The loop
       bench places its reference from the IP's pin through a replica of the pin's path, prints
       start_err_ps, and fails when the start is outside 50 to 150 ps.
     - Loop bench, row lock_tt. Clean-clone run of this revision (tt, schematic): start -78.38 ps
       at the pin (intended -80), lock error 11.88 ps over the last 16 cycles, met; 56.01 mW.
   * - P2
     - Random jitter of 741 ps at tt (1323 ps at slow). The tracking gear's step of 0.25 LSB
       (0.09 ps a cycle, from R8) is about 65 times smaller than the ring's own wander in a
       reference cycle (about 6 ps rms), so the loop follows nothing above 30 kHz. Row track_bw
       (0.85 MHz) was measured with the detector's 2 ps alone injected, which makes any useful
       gear look five times wider than it is with the DCO's noise present. The discrete-time
       loop with the budget's DCO spectrum (-75 dBc/Hz at 1 MHz, flicker corner 0.6 MHz) gives
       15.0 ps with kp 3 ps, ki kp/32 and one cycle of latency, and 18.2 ps with two, at a
       bandwidth just under 3 MHz. With the ring 3.5 dB quieter it gives 10.1 ps at tt and
       11.4 ps at slow.
     - misses rj by 50 times
     - A tracking gear sized from the DCO's noise (see N1), rj and track_bw read from one model
       run with the DCO's seeded noise in the loop, the decision reaching the code in one
       cycle, and the quieter band lines.
     - Rows rj and track_bw. Pending with the tracking gear, which is not built. The track_bw
       figures of the project overview come from the detector's jitter alone.
   * - P3
     - Eight rows (div_ratio, lock_all, hold_count, hold_sign, model_agree, tap_inl_2g975,
       tap_inl_1g5 and spur) have their benches only in benches/long.toml, so CI cannot meet
       them. The divider bench takes 44 to 64 CPU minutes, hold 73.5, taps about 30 a sample and
       loop 90. The codes alone cost 26 (loop) and 35 (hold) minutes, because they are searched
       on the whole IP.
     - eight rows unsigned
     - Every row's bench runs in CI. The codes are read off the DCO and the line alone in one
       stepped transient, each bench keeps to its CPU budget (see N3), and CI stays within
       80 minutes wall.
     - CI wall time printed by .ci/run and the CPU table of the project overview. Partly met in
       this revision: codes are one stepped transient each, and the divider and hold benches run
       in CI. The taps bench does not (its nine runs come before the loop bench's in signoff's
       order). The clean-clone run took 3128 s, the loop 40.0, hold 22.2 to 32.3, divider 18.8
       and 24.5 (slow, fast) and model 5.9 to 7.7 CPU minutes; the previous revision's run, with
       every bench about twice as slow, took 5912 s.
   * - P4
     - Tap INL of 18.6 ps at 2.975 GHz against 3 ps, and 12.0 ps without mismatch. Tap t6
       carries the detector's clock followers while every other tap carries a 1.2 fF stand-in,
       so the t5 to t6 stage is 19.4 ps long. On mismatch sample 1 the servo holds the span
       5.1 ps short, and that error lands whole in the wrap step.
     - misses tap INL by 6 times
     - The same load on every tap (a copy of the detector's input on each). Tails are sized for
       matching, because the stage runs near its latch point, where current mismatch is
       multiplied into delay. The detector's offset under mismatch stays within 1 ps.
     - Rows tap_inl_2g975 and tap_inl_1g5, taps bench on 3 samples at every corner. Pending
       with the even taps (pending list, t6-load).
   * - P5
     - The DCO's noise estimate of -75 dBc/Hz at 1 MHz at tt carries two errors that nearly
       cancel. Its .noise run holds the main pair's tail node, which removes the tail's
       degeneration and counts the switched pair's noise about three times (core -78.7 where
       about -81 is right). The band lines' noise, common to all three stages, is summed as
       three independent sources and comes out about 3.9 dB low. Corrected, the tree's DCO is
       near -72.4 dBc/Hz and the quieter band lines of branch wip-dconoise near -77. The seeded
       transient-noise run of the DCO alone, with 4kT/R sources on its six loads, gives -85.3 to
       -86.0 dBc/Hz, within 0.5 dB of the budget's loads term, so the method holds. The swing
       at 2.975 GHz is 41% of I R, and the latch pair's 29% of the current adds noise without
       adding slew.
     - rj margin
     - The estimate frees the tail node and sums common noise coherently. Band and fine lines
       are filtered at least 6 dB under the core, and current moves from the latch pair to the
       switching pair where the band law allows. The DCO is at most -80 dBc/Hz at 1 MHz at
       slow, and the budget is checked once against a seeded transient-noise run.
     - Row rj and the noise budget's unit tests. Pending with the quieter DCO.
   * - P6
     - After lock a reference that moves by more than about 0.2% is never flagged. The phase
       slips through half a reference period in under 255 cycles, the decisions alternate in
       short runs and the integral stays off its rails, so neither tracking-loss rule of
       lock_det (255 decisions of one sign, an integral at a rail) fires. The lock flag stays
       asserted for 50 us with the output 4% off.
     - false lock
     - While locked, a slip counter of div edges against reference edges over about 256 cycles
       declares loss of lock (see N5).
     - Logic bench cases with reference steps of 0.5 to 4% up and down after lock. Pending with
       loss of lock on a moved reference.
   * - P7
     - Reset is released asynchronously into every flop of the logic with no synchroniser, and a
       release near a clock edge leaves flops in different states.
     - start-up race
     - Asynchronous assertion and synchronous release through two flops.
     - Reset test in Icarus and the flow's timing. Pending with the synchronous reset release.
   * - P8
     - The circuit fault that moves a model row (the DCO's loads drawn in rsil) is kept out of
       CI for time, so the sign-off configuration plants only the logic fault and the frequency
       counter's fault.
     - a fault unchecked
     - The fault is aimed at the model bench's shortest run that shows it and stays in CI.
     - Sign-off faults. Not met: the model bench catches it on a patched copy at tt (no relock in
       8 cases), slow and fast (the ring misses 3.0 or 1.5 GHz, relock unmeasured), but it stays
       out of CI, whose benches already take 100 minutes; its three model-bench runs would bring CI
       to the 120-minute cut.
   * - P9
     - At fast_wcs the phase mux makes 4 errors, all in the first walk after the hold release.
       At slow_cold the phase detector's static offset is -2.5 ps. A bang-bang loop absorbs a
       static detector offset as a phase offset, so the offset is a figure and not a failure,
       while the mux errors are a failure.
     - mux at one corner
     - The mux's cause is found and mended. The detector's offset is kept as a figure of its
       bench at each crossed corner.
     - make crossings. Met in this revision: the mux's boundary latches opened late because their
       clock follower also drove the output's sixteen bases; with a follower of their own the mux
       makes 0 errors at all seven corners. The detector's offsets (-2.48, -0.25, +0.06, -0.42 ps
       at the crossed corners) are figures, with no decision out of order beyond 1 ps.
   * - P10
     - The hold bench at slow and fast on the landed tree, its phase read after the divider's
       fractionless cycles (that form had not been run). The model settles to 0.39 and 0.62 ps.
       At slow the ten transistor cycles start 5133 ps from the reference, half a reference
       period, and show 4 count errors, 1 sign error and 183% disagreement, with the fitted
       detector delay reading 5312 ps. At fast they start -187 ps off and pass (0, 0 and 2.3%).
       The runs took 52.5 and 71.6 CPU minutes.
     - hold rows at slow
     - The transistor half places its reference from the IP's pin as in P1, prints
       hold_start_err_ps, and fails when the start is further than 50 ps from the intended step.
     - Rows hold_count, hold_sign and model_agree at every corner, hold bench. Clean-clone run of
       this revision: starts -58.42, -60.04 and -58.47 ps (tt, slow, fast; intended -60), 0 sign
       errors at each corner, 0 count errors and 5.9 and 4.9% disagreement at tt and fast. At
       slow 2 count errors and 100.7%: the counter misses its bit-2 borrow in the walked period
       at Ndiv 14 (the 5133 ps start came from the same miscount).
   * - P11
     - The IP's own DCO driving the output buffer under mismatch: 44.93% duty at slow.
     - misses duty_3g0
     - A duty servo in the DCO steers its pre-stage loads from the low-passed pins.
     - Row duty_3g0: 48.94 to 50.68% at tt, slow and fast.
   * - P12
     - In power-down followers lift dldet's and c2c's thin-oxide gates to 2.08 V (kit: 1.6 V).
     - misses pd_thin_oxide
     - dldet switches its samplers' supplies, gates held at vss; c2c not mended.
     - Row pd_thin_oxide, standby bench: c2c 2.00 V; dldet at vddl.

Review of the plan revised for P1 to P9
---------------------------------------

The plan as revised for P1 to P9 was worked by hand against the specification and its locked
limits, and nothing was simulated. Its five faults are taken into the plan. The same reading found
the jitter sum (10.7 ps), the lock rows against the limit cycle (4.5 ps peak) and the power with
follower copies on seven taps (54 to 56 mW at tt) holding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - N1
     - The bandwidth goes as kp/sigma. With the ring quieter, sigma falls to about 10.7 ps at
       slow and 9.5 ps at tt, so kp 3 ps gives 4.1 and 4.6 MHz, and kp 2 ps gives 2.7 and
       3.05 MHz.
     - misses track_bw
     - The tracking kp is set at the quietest corner so that sqrt(2/pi) kp/sigma is at most 0.15
       (about 1.5 to 2 ps), stated in ps through the measured gain per LSB, and rj is read at
       the noisiest corner.
     - Rows track_bw and rj at every corner. Pending with the tracking gear.
   * - N2
     - A spur run on a silent loop shows the limit cycle as a tone. With one cycle of latency
       its fundamental, about 1.22 kp at 16.7 MHz, is -29.3 dBc at kp 3 ps. The spur model
       (model/spur.py) already injects detector noise sized for a 3 MHz loop, which with the new
       kp means a sigma near 10 ps and breaks the tone up, so the fault appears only if that
       noise stays sized for the old gear.
     - misses spur if the noise does not follow the gear
     - The spur run's noise follows the gear (sized for the widest loop that track_bw allows,
       or the budget's own), the run lasts at least 10 us, and the worst tone is reported apart
       from the limit cycle.
     - Row spur. Pending with the tracking gear.
   * - N3
     - The loop bench needs about 5 cycles of start, at least 17 to settle from 50 ps and 16
       judged, which is 57 to 62 CPU minutes at 1.5 a cycle. The hold bench needs about 15
       transistor cycles, about 35 minutes. The CI sum is then about 580 CPU minutes, 72 minutes
       on 8 busy cores before the build, and near the 120-minute cut on a loaded machine.
     - CI time
     - Loop and hold are budgeted from their cycle counts (60 and 35 CPU minutes) with time-outs
       to match. The sum with the build stays under 550 CPU minutes, and CI within 80 minutes
       wall.
     - CI wall time printed by .ci/run and the CPU table of the project overview. Partly met in
       this revision: codes are one stepped transient each, and the divider and hold benches run
       in CI. The taps bench does not (its nine runs come before the loop bench's in signoff's
       order). The clean-clone run took 3128 s, the loop 40.0, hold 22.2 to 32.3, divider 18.8
       and 24.5 (slow, fast) and model 5.9 to 7.7 CPU minutes; the previous revision's run, with
       every bench about twice as slow, took 5912 s.
   * - N4
     - Relock at 1.5 GHz at slow with 25% overlap (256 LSB). A 0.2 us count is 150 edges, so one
       count is 181 LSB. The held code 480 needs 700 after the drift, and the count predicts
       842, within one count of the rail, so the band steps. The new band predicts 75 where the
       code is really -67, the first gear drives the integral to its rail, and with its one step
       spent the relock ends lost.
     - misses relock
     - Below 2.1 GHz the check counts for 0.4 us (90 LSB a count), and the step goes to the
       band whose predicted code lies furthest from both rails. Relock then takes about 1.9 us.
     - Model bench relock case at 1.5 GHz at slow with the drift toward a rail. Pending with the
       relock band step near a rail. The tree's check already sums two 0.2 us windows
       (band_search, CHECKS 2), but its rail margin is one count of a single window, and it
       steps one band by a fixed shift. The case has not been run on the model bench.
   * - N5
     - The locked frequency check first planned for P6 has no right target. The frequency
       counter counts the mux output, which gives Ndiv or Ndiv + 1 edges a cycle as the mux
       walks (300 against 297.5 in 0.2 us at Ndiv 14, Npi 7), so it flags a false loss at every
       check, and one count (0.33 to 0.7%) cannot resolve a 0.2% error.
     - false loss of lock
     - A slip counter of div edges against reference edges over about 256 cycles, exactly
       equal while locked.
     - Logic bench reference-step cases, as P6. Pending with loss of lock on a moved reference.
