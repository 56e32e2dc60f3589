Design review
=============

The plan was reviewed twice before design work, by readers who had no part in it and were given
only the requirements and the plan. They worked concrete cases by hand; nothing was simulated in
the reviews. Each fault is kept here with the run that now covers it and that run's result.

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
     - Divider bench at every corner, Ndiv 14 and 7 with Npi 7, figures in the Results section of the project overview. The other 14 settings are not run yet.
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
     - c2c bench: 251.5, 253.5 and 245.1 ps out for a 250 ps pulse in (tt, slow, fast, schematic); divider bench as R1.
   * - R4
     - 32 bands of 4.7% with 25% overlap cover 3.06:1 where 3.125:1 is needed; at slow 3.0 GHz
       sits on the last band and fine code.
     - misses DCO rows
     - rppd loads, typical range 1.05 to 4.1 GHz, up to 64 bands, 33% overlap at typical.
     - DCO bench: 1.027 to 4.593 GHz (tt), 0.883 to 3.618 (slow), 1.224 to 5.857 (fast), least overlap 35.0% (fast); all three rows met.
   * - R5
     - With samplers at t8 and t4, a 2 ps tap-4 error locks the span 4 ps short.
     - misses tap INL
     - Samplers at t8 (late) and t6 (guard); acquisition from the shortest span to
       (late, guard) = (1, 0), then tracking on late alone.
     - Detector built with samplers at t8 and t6; the dl_servo testbench passes acquisition and tracking. Taps bench pending: not built yet.
   * - R6
     - A 10-bit delay code can't span 500 to 1700 ps with an LSB under 1 ps.
     - misses tap INL at 1.5 GHz
     - 2-bit coarse plus 10-bit fine code.
     - Delay line with 2-bit coarse and 10-bit fine code: 277 to about 1800 ps over corners; LSB 0.54 ps at 672 ps (tt), over the 0.5 ps aim.
   * - R7
     - The INL budget does not close with synchroniser latency and per-instance HBT mismatch.
     - misses tap INL at 2.975 GHz
     - Budget split, delay-setting HBTs as separate instances, majority of 4 in tracking.
     - Pending: the taps bench is not built yet. Delay-setting HBTs are separate instances; tracking votes a majority of 4.
   * - R8
     - The tracking bandwidth grows as detector jitter falls, and the 12.5 MHz spur loses its
       filtering.
     - misses tracking bandwidth
     - Tracking Kp of 0.25 LSB through the dithered bits.
     - The pi_filter testbench passes with a tracking Kp of 4/16 LSB through the delta-sigma. Row track_bw pending: the model bench is not built yet.
   * - R9
     - A relock whose needed fine code lies just past a rail reads as in range, and loss of
       lock then starts a full band search.
     - misses relock
     - Bias keeper in standby, fine preset from the count, one band step near a rail.
     - Pending: standby is not built yet.
   * - R10
     - The transistor loop overruns the default time-out.
     - CI time
     - Spur on its own bench, loop time-out of 45 minutes, two-run form past 30 minutes.
     - Loop bench time-out 120 minutes; its CPU time a corner is in the Results section of the project overview, and on the pending list where it is over 30 minutes.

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
     - Not built yet: the rule is on the pending list (rate-change).
   * - S2
     - After standby the divider restarts at any phase, up to 5 ns from the reference, and
       relock then exceeds 2 us at bad phases.
     - misses relock
     - Hold the counter in reset during the count check and release it on a reference edge.
     - Partly built: the counter has a reset that the loop bench holds and releases; the sequencer that would hold it during the count check is not built yet.
   * - S3
     - The delay line can lock beside a fine-code rail and fail after a 30 C change.
     - misses relock
     - Overlapping coarse ranges, acquisition that chooses one with margin at both ends.
     - Still open. The loop and divider benches choose the coarse range that puts the fine code furthest from both rails, but read at the product clock the ranges leave gaps (no code for 672 ps at fast, 2.975 GHz; none for 1270 ps at tt and slow, 1.575 GHz). The one-coarse-step standby exit is not built yet.
   * - S4
     - At Ndiv 7, Npi 7 the walk has no spare cycle; a step one cycle late makes a 12.5 MHz
       spur that a whole-cycle count misses.
     - misses spur
     - Next target computed a cycle ahead, walk started from a predecoded terminal count;
       every divider edge checked to half a tap.
     - Still open. The accumulator is clocked by adv, two clock periods before div, and the divider bench checks every div edge to half a tap with Ndiv 7, Npi 7 at 1.575 GHz among its settings: 7 of 10 cycles wrong there at tt, 0 at fast. The phase mux bench shows the late first step at tt.
   * - S5
     - An 8-bit frequency count wraps at the fast corner (280 to 348 counts) and band search
       goes the wrong way.
     - blocks cold lock
     - A 10-bit counter.
     - Fixed: fcount has 10 bits; its bench counts 350 at 1.75 GHz for 0.2 us at every corner.
