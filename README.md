# kilocoreclock

kilocoreclock is a fractional clock multiplier IP for IHP SG13G2. It takes a 100 MHz reference and
delivers 1.5 to 3.0 GHz in 25 MHz steps, as a ratio 2(Ndiv + Npi/8) from 15 to 30. It is a bang-bang
digital PLL. A three-stage HBT CML ring DCO with switched tail-current bands and a current-steering fine
DAC sets the frequency. The divider interpolates phase: a CML divide-by-2 feeds an eight-stage CML delay
line whose span a digital servo holds at one prescaler period, so its taps are eighths of that period,
and a glitch-free 8:1 phase mux walks the taps, advanced by a 3-bit accumulator, in front of a TSPC
counter. The 2.5 V blocks are npn13G2 CML, the 1.2 V blocks and the logic are CMOS.

```
                         band, fine                              outp/outn
  ref 100 MHz   +----+ early  +----------------------+  codes  +-----+    +--------+
 -------------->| pd |------->| logic (rtl/, 100 MHz)|-------->| dco |--->| outbuf |--->
                +----+        |  pi_filter, dl_servo |         +-----+    +--------+
                  ^ div       +----------------------+            |
                  |              ^ late, guard    | dlc, dlf      v
                  |          +-------+            v          +-----------+
                  |          | dldet |<-- t0,t6,t8 ------- --| dline x8  |<-- prescaler /2
                  |          +-------+                       +-----------+
                  |                                     t0..t7 |
             +---------+  mck  +-----+  mux  +------+          |
             | counter |<------| c2c |<------| pmux |<---------+
             +---------+       +-----+       +------+
              |  adv  \__ bwd         tsel0..2 ^  bwd
              v             \                  |   |
            +-------+--------+-----------------+---+
            | accum | target += Npi mod 8, walk back when Npi >= 5
            +-------+
```

## Results

Every figure names its run: the bench, the corner, and whether it is the transistor schematic (with
junction areas and estimated wire loads; no block is drawn yet), the behavioural loop model, or the
logic's own bench. "CI" marks figures of this revision's clean-clone run of .ci/run (empty HOME,
the whole of signoff run signoff/kilocoreclock.toml); the rest come from the named runs made while
designing.

### Rows of the specification

| row | limit | figure | run |
|---|---|---|---|
| DCO lowest frequency | at most 1.5 GHz | 1.040 (tt), 0.889 (slow), 1.245 GHz (fast) (CI) | dco bench, schematic, band runs from the supply ramp |
| DCO highest frequency | at least 3.0 GHz | 4.533 (tt), 3.564 (slow), 5.774 GHz (fast) (CI) | dco bench, schematic, band runs from the supply ramp |
| band overlap | at least 25% | 37.09 (tt), 38.97 (slow), 34.70% (fast) (CI) | dco bench, schematic, band runs from the supply ramp |
| output duty cycle at 3.0 GHz | 47 to 53% | 49.33 to 50.48 (tt), 48.94 to 50.68 (slow), 49.55 to 50.29% (fast), 3 mismatch samples each, met (CI); before the DCO's duty servo 48.14 (tt) and 44.93% (slow, sample 3), missed | outbuf bench, schematic: the IP's own DCO with its bias and prescaler load drives the buffer at the code found for 3.0 GHz on each sample |
| lock error, last 16 cycles | at most 30 ps | 12.96 ps at tt, met (CI), from a start of -78.37 ps at the IP's reference pin (intended -80) | loop bench, whole IP on transistors, tt, schematic, 6 ps step |
| power at 2.975 GHz | at most 60 mW | 56.87 mW (tt, CI), the DCO's duty servo included | loop bench, tt, schematic, as above |
| lock at every corner, hold count and sign, model agreement | 30 ps, 0, 0, 20% | lock met at every corner: model settling 0.57 (tt), 0.44 (slow), 0.58 ps (fast) (CI). Ten transistor cycles from a start of -58.42, -60.04 and -58.47 ps (intended -60): 0, 2 and 0 count errors, 0 sign errors at each corner, agreement 5.9, 100.7 and 4.9%; slow misses hold_count and model_agree through the counter's missed bit-2 borrow at Ndiv 14 | hold bench, model and schematic, 6 ps step |
| divider ratio errors | 0 | slow 0 wrong, worst edge 15.7 ps, and fast 0 wrong, 11.7 ps (CI); tt stopped in its line-code deck (time step too small in the mended phase mux at 13.3 ns, CI); tt met on the divider's branch before the mux was mended (0 wrong, 10.8 / 12.9 ps against 21.0 / 41.7 ps quarter taps) | divider bench, schematic, smooth clock source |
| logic bench failures | 0 | 0 of 322 checks (seeds 1 to 6 alike), on the redesigned line's fitted law at every corner | logic bench, RTL in Icarus around the model's equations |
| logic reset | 0 unknown bits | 0 of 62 output bits, in every reset case | logic bench, Icarus |
| frequency counter at 1.75 GHz | 349 to 351 counts (the project's own row) | 350 at tt, slow and fast | fcount bench, schematic |
| thin-oxide devices in power-down, largest terminal-pair voltage | at most 1.6 V, the kit's sg13_lv limit (the project's own row) | not met: 1.980 (tt), 2.002 (slow), 1.980 V (fast), c2c's core pair gate to bulk, lifted by its followers from the mux outputs at vcc; dldet mended (its devices at vddl; before, 1.999, 2.080, 1.986 V) | standby bench: the whole IP with pd = 1, read at the end of a 1 ms transient from the supply ramp, schematic |
| cold lock (1.5 and 3.0 GHz, band search included) | at most 10 us | 8.67 (tt), 8.39 (slow), 8.56 us (fast), met (CI) | model bench: the RTL in Icarus around the DCO and line laws fitted to transistor runs at the corner |
| relock after 30 C, worst wake phase | at most 2 us (stretch 1) | 1.43 (tt), 1.60 (slow), 1.53 us (fast), met (CI); stretch missed | model bench, the DCO's and line's drift measured on transistors at the corner |
| tracking bandwidth | at most 3 MHz | 0.87 (tt), 1.24 (slow), 0.86 MHz (fast) (CI), read with the budget's detector jitter alone injected, while the row asks for the DCO's noise in the loop too (pending track-bw-method) | model bench |
| random jitter, 10 kHz to 50 MHz | at most 15 ps (stretch 12) | not met: estimate 739 (tt), 1322 (slow), 948 ps (fast) (CI) | model/noise.py: .noise at 12 points of the DCO's cycle, 22 charge kicks for its impulse sensitivity, the linearised bang-bang loop; an estimate, not a periodic-noise analysis |
| tap INL at 2.975 / 1.5 GHz | at most 3 / 5 ps | not met: 17.4 / 28.6 ps at tt on mismatch sample 1, 7.5 / 13.2 ps on sample 2; the line's t5 to t6 stage is long (t6 carries the detector's load); not in CI (pending tap_inl_2g975) | taps bench on branch wip-taps (not merged), tt, schematic |
| fractional spur | at most -30 dBc | -55.7 dBc at tt on sample 1, -58.2 on sample 2; slow and fast not run; not in CI | spur-only model on the taps bench's taps (branch wip-taps) |
| logic flow (setup, hold, routing) | | not built: see the pending list | |

With the new DCO bias line the dco bench's band runs, which started from flat supplies, lost their
operating point at fast (one of the eight runs: gmin and source stepping failed). Every run of the
bench now starts from the supply ramp, as every other deck does, with its first window 60 ns after
it. The DCO figures above are from that form at each corner (the band waves of the clean-clone CI
run, read by the bench's post script as committed).

![DCO bands at each corner](doc/tuning_curves.png)

The plot is made by `doc/plots/tuning_curves.py` (make plots) from the dco bench's wave files.

### Noise

![closed-loop phase noise by source at tt, tracking gear](doc/phase_noise.png)

The random-jitter estimate by source (model/noise.py, run by hand at tt, 2.975 GHz, the tracking
gear): the DCO and its bias dominate, and the 0.25 LSB tracking gear's linearised loop (24 to
31 kHz, 22 dB of peaking) does not follow them. The plot is made by `doc/plots/phase_noise.py`
from that run's `phase_noise.txt`.

### Blocks

| block | figures | run |
|---|---|---|
| dco | DCO within 100 ppm of its final frequency 33.63 ns (tt), 40.12 ns (slow) and 20.88 ns (fast) after the supply ramp, with no initial condition; 4.08 (tt), 4.02 (slow), 4.29 mA (fast), the mean over the band runs; fine LSB 36.8 (tt), 37.6 (slow) and 36.5 ppm (fast) at 2.975 GHz. A duty servo (a limiting copy of the pins, low-passed and amplified into the pre-stage loads, 350 uA) holds its own outputs at 49.51 to 50.33% on every mismatch sample at tt, slow and fast, where without it they read 44.63 to 52.43% at slow: the ring's and pre-stage's single-HBT pairs carry several mV of offset against a ring swing of 120 to 220 mV | dco bench; outbuf bench's dco_duty_pct, schematic |
| bias | 101 uA an output; outputs within 0.1% of final 27, 31 and 12 ns after the supply ramp (tt, slow, fast) | bias bench (tt) and bias-only decks, schematic |
| pd | offset -0.53, +0.11, -1.45 ps (tt, slow, fast); no decision out of order beyond 1 ps about the offset | pd bench, schematic, with the first bias block |
| outbuf | 3.57 to 4.06 mA into 100 fF a side (tt, slow, fast); 339 to 456 mV differential peak; its own offsets move the duty by up to 0.9 point from the DCO's | outbuf bench, 3 samples a corner, schematic, driven by the DCO |
| dline | coarse steps x1.37, fine a share of the coarse width; every span 600 to 1470 ps reached 64 LSB from both rails at tt, slow and fast (uncovered 0 ps), overlap 54.4, 52.0, 56.7%; a coarse step settles to 2 ps in 10.1, 12.2, 8.5 ns; fine LSB at 672 ps 0.372, 0.459, 0.481 ps and at 1333 ps 0.767, 0.820, 1.169 ps; 9.05 to 10.25 mW | dline bench, schematic |
| dldet | arbiter for late: flips at +0.65, +0.59, +0.43 ps (tt, slow, fast) and +0.33, +0.69 ps (slow_cold, fast_hot) at the taps, no wrong decision beyond 1 ps; 0.90 mA at tt (0.6 budgeted). In power-down the samplers' supply switches open and their thin-oxide gates and outputs go to vss: under 2 nA from vddl, where the lifted gates drew 0.27 to 0.61 mA | dldet bench, schematic (crossed corners through benches/crossings.toml) |
| pmux | ring of eight taps, walked the short way; every tap drives one always-on buffer, so the line's taps barely move with the position (chain decks at fast and slow, 1.5 GHz: t0 within 0.6 ps; taps bench at tt: the t0 to t8 span moves 1.9 and 3.8 ps peak to peak at 2.975 and 1.5 GHz, servo dither included); pmux bench 0 errors at tt, slow, fast and the four crossed corners since its boundary latches got their own clock follower; 5.94 to 6.05 mA at tt, slow and fast (about 1.8 mA for the buffers) | pmux bench, chain decks and taps bench, schematic |
| c2c | narrowest pulse out 267.4, 252.3, 275.1, 241.4 ps for 250 ps in (tt, slow, fast, slow_cold); rise delay 181, 253, 141, 244 ps and fall delay 196, 261, 164, 237 ps | c2c bench, schematic, with the first bias block (slow_cold through benches/crossings.toml) |
| counter | counts 7, 8, 15, 16 (Ndiv + bwd), and 8.0002 cycles on a walked clock (583 ps periods with about 210 ps low, as a backward walk gives) at slow; clock buffer inv_2 into inv_8. At Ndiv 14 it misses its bit-2 borrow in the period a backward walk shortens: 18.84 periods against 15 at slow, not mended (pending counter-walk-borrow) | counter and counter_walk benches, schematic |
| accum | no error for Npi 3 and 5 at slow; bwd = Npi >= 5 | accum bench, schematic |
| fcount | 350 counts at 1.75 GHz for 0.2 us at every corner | fcount bench, schematic |

### The whole loop on transistors

The loop bench joins all twelve blocks and the logic (through d_cosim, the product's gears and lock
detect) and runs them from preset codes with a reference phase error, for 30 reference cycles,
judging the last 16. Every deck starts from its supplies ramping up in 2 ns with no initial
condition on any node, and runs at a 6 ps largest step (56 steps a cycle at 2.975 GHz). The codes
are read off the DCO and the line alone, each with the bias block and its loads, in one transient
from the supply ramp whose control script reads each window, steps the code and reads on at it
(benches/decks.py, dco_code and delay_code). The divider's hold is released at 35 ns and its phase
read at 65 ns, after the two cycles without fraction that follow release. The reference is placed
from the IP's pin: a replica of the pin's path (the kit buffer, the deck's wire and the pin's load
in pd) toggles before the pause and gives the source's delay to the pin in the same run, and the
bench fails on a start outside 50 to 150 ps. In this revision's clean-clone run (tt, schematic) the
codes were band 46 and fine 638 (36.8 ppm a fine LSB) and delay code 1/243 (0.480 ps a fine LSB);
the run started -78.37 ps from the reference at the pin (intended -80), its largest error over the
last 16 cycles was 12.96 ps, met, and the whole IP drew 56.87 mW, in 4.4 CPU minutes for the codes
and 35.6 for the loop. An earlier revision's run started -210 ps off, its source placed from the
divider's edge with the pin's 151 ps left out, and read 72.2 ps.

![reference-to-divider error of the transistor loop at tt](doc/lock_transient.png)

The plot is made by `doc/plots/lock_transient.py` (make plots, which needs Debian's
python3-matplotlib) from the loop bench's `lock_errors.txt` of this revision's clean-clone run (tt, schematic).

### Runs outside CI

The sweeps run as make targets; their last results, failures too:

| target | what | last result |
|---|---|---|
| make taps | the line's servo (dl_servo through d_cosim) settles from a short search, then the tap edges through the mux at 2.975 and 1.5 GHz, the wrap step, and the spur-only model on those taps | on branch wip-taps (a short search from a preset at each corner, each clock's part stopped once the servo has reversed and a sweep is read; not merged): tt sample 1 INL 17.4 ps (2.975 GHz) and 28.6 ps (1.5 GHz), spur -55.7 dBc, 17.4 CPU minutes; sample 2 7.5 and 13.2 ps, -58.2 dBc, 18.2 CPU minutes; its last servo logic was not run to the end. On main the bench is the one-deck form (about 30 CPU minutes a sample: 18.6 and 28.4 ps at tt sample 1) |
| make loop-corners | the whole transistor loop at slow and fast | not run yet; the hold bench stands in at those corners |
| make crossings | each block's own bench at four crossed corners (benches/crossings.toml): slow_cold (ss, -40 C) and fast_hot (ff, 125 C) at 2.375/1.14 V, slow_bcs (ss transistors, fast passives) and fast_wcs (the reverse) | see the table below; outbuf rerun in this revision, driven by the DCO |

Crossings (signoff sim on benches/crossings.toml, schematic; outbuf 3 mismatch samples):

| bench | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| bias, uA an output | 81.9 | 127.3 | 126.4 | 83.7 |
| prescaler | divides 0.5 to 5.6 GHz | divides (after its bench gained a supply ramp: it had no operating point) | divides | divides |
| outbuf duty, driven by the DCO, % | 49.29 to 50.55 | 49.35 to 50.44 | 49.18 to 50.58 | 49.49 to 50.39 |
| fcount at 1.75 GHz | 350 | 350 | 350 | 350 |
| dldet late flip, ps | +0.33, 0 wrong | +0.69, 0 wrong | +0.62, 0 wrong (before the supply switches) | +0.48, 0 wrong (before the supply switches) |
| pd offset, ps (decisions out of order) | -2.48 (0) | -0.25 (0) | +0.06 (0) | -0.42 (0) |
| c2c, narrowest pulse out for 250 ps in | 240.8 ps | 268.9 ps | 252.3 ps | 279.2 ps |
| counter | counts 7, 8, 15 and 16 | right | right | right |
| accum | 0 errors (Npi 3, 5) | 0 | 0 | 0 |
| pmux errors (mA) | 0 (4.79) | 0 (7.43) | 0 (7.32) | 0 (5.00) |

pmux, pd, dldet and c2c were rerun in the previous revision's tree (make crossings
CROSSED_BENCHES="pmux pd dldet c2c"), and outbuf, with the DCO driving it and its duty servo, in
this one (CROSSED_BENCHES=outbuf); the rest are from earlier revisions' runs. The phase mux's four errors at fast_wcs came from its
boundary latches, which opened late because their clock follower also drove the output's sixteen
bases; they now have a follower of their own. The phase detector's offset is a figure: a bang-bang
loop absorbs a static offset, so its bench fails only on a decision out of order by more than 1 ps
about it, and at slow_cold its two "wrong" decisions were the -2.48 ps offset itself. The line and
the DCO's own bench were not run at the crossed corners; the DCO ran there only inside the outbuf
bench.

### CPU by bench and corner

CPU minutes of one run, single-threaded ngspice, from this revision's clean-clone run of .ci/run
(empty HOME), where signoff ran up to eight benches side by side on the 8-core machine. signoff
starts its runs in the order of the specification's rows: the dco bench's three runs, the
divider's three and the outbuf's nine come first, then the loop, the hold bench's three and the
model's three. The loop bench started 8 minutes in, and the whole run took 3128 s (52 minutes),
the specification's benches 3057 s and the two planted faults 34 s. The previous revision's
clean-clone run, on the same benches but for the outbuf bench, took 5912 s, with every bench
taking about twice the CPU it takes here, so these figures hold for this machine and load only.

| bench | tt | slow | fast | in CI | over the plan's budget, and why |
|---|---|---|---|---|---|
| loop | 40.0 (codes 4.4, 30 cycles 35.6), 39 minutes wall | | | yes | |
| hold | 25.2 (codes 7.2, model 0.5, ten transistor cycles 17.5) | 22.2 | 32.3 | yes | |
| divider | stopped at 13.3 ns of its line-code deck (time step too small in the phase mux) | 18.8 | 24.5 | yes | |
| model | 6.8 | 5.9 | 7.7 | yes | |
| dco | 19 wall | 18 wall | 22 wall | yes | 15: eight band runs, each from its own supply ramp and 60 ns start, and a 300 ns settle run |
| outbuf | 1.96 to 2.14 a sample | 1.67 to 2.00 | 2.50 to 2.72 | yes | |
| fcount, logic | under 2 wall each | under 2 | under 2 | yes | |
| standby | 0.24 (signoff sim this session, with the c2c passes since reverted) | 0.28 | 0.27 | yes | |
| taps | 17.4 and 18.2 a sample (branch wip-taps, samples 1 and 2, an earlier run) | | | no | 15: its 37 ns start and the servo's first reversal; its nine runs would come before the loop's in signoff's order |

## Registers

The logic's registers, 16 bits at a 4-bit address:

| address | field | reset | meaning |
|---|---|---|---|
| 0 to 4 | [15:12] ki shift, [11:0] kp in 1/16 LSB | 0x5700, 0x30e0, 0x4070, 0x501c, 0x6004 | gains of gears 0 to 4 (41.9, 5.2, 2.6, 0.65 ps and the 0.25 LSB tracking step, at 37.4 ppm a fine LSB) |
| 5 | [0] servo_acquire | 0 | preset start only: the servo acquires from its shortest span |
| 6 | read only: [7:5] gear, [4] lost, [3] fine_rail, [2] servo_error, [1] servo_tracking, [0] tracking | 0 | loop status |
| 7 | [2:0] first gear | 0 | preset start only |
| 8 | [6:3] Ndiv, [2:0] Npi | 0x77 (14, 7: 2.975 GHz) | ratio 2 Ndiv + Npi/4; a write outside 15 to 30, or with bits above 6, is refused and flagged and the running ratio is kept; an accepted write is a rate change |
| 9 | read only: [8] ratio refused, [7:6] cause (1 no band brackets the target, 2 line servo at a rail or a false match at two periods, 3 fine rail in an end band), [5] cal_error, [4] locked, [3:0] state | 0 | sequencer status |
| 10 | [9:0] band step in fine LSB | 642 | preset shift for a one-band step ((1 - 0.372) x 1023) |
| 11 | read only: [9:0] last count | 0 | last frequency count |

Sequencer states: 0 reset, 1 bias, 2 search, 3 preset, 4 servo, 5 acquire, 6 locked, 7 standby,
8 wake, 9 check, 10 predict, 11 fail, 12 step. A calibration that can't succeed ends in fail with
its cause in register 9, never in locked.

## Running it

```
make model-loop     # main job: the behavioural loop at typical, 2.975 GHz, locked from preset codes
.ci/run             # the tests: unit tests, logic testbenches, and signoff run on the whole IP
```

`.ci/run` installs the Debian packages it uses, then calls `make test`. The project needs these tools of
the machine: ngspice 45 with its Verilator code model (d_cosim), Verilator, OpenVAF, Icarus Verilog, and
the sign-off command `signoff`. `signoff run signoff/kilocoreclock.toml` judges every row of the
specification at the typical, slow and fast corners; only a last line SIGNOFF PASS is signed off. While
rows stay on the pending list its last line is SIGNOFF OPEN.

One bench at one corner, while designing:

```
signoff sim signoff/kilocoreclock.toml dco --corner tt
```

## What stands unmet

Every row and part not met or not built is on `signoff/pending`, which CI prints. In short: the
random jitter (the 0.25 LSB tracking gear is far below the ring's own wander, and the noise
budget's two errors are not mended yet; design review P2, P5, N1), the tap INL rows and the
spur, whose taps bench is not in CI (its nine runs come ahead of the loop bench in signoff's
order and would take CI past its cut), the hold count and model agreement at slow, where the counter misses a borrow
in the walked period at Ndiv 14, loss of lock on a moved reference, the synchronous reset
release, the relock band step near a rail, the logic's OpenROAD flow, the standby circuits, c2c's thin-oxide gates in power-down, the
layout of the line and the detector, the layout fault, and HBT voltages, which no bench checks
(dldet's output followers run at about 1.7 V collector to emitter against the card's 1.6 V).

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block; `pll.sp` joins them |
| benches/ | ngspice decks of the blocks, the bench scripts, their shared deck pieces (decks.py), the measurement code, and long.toml for the benches run outside CI |
| rtl/ | the loop logic in SystemVerilog |
| tb/ | Icarus testbenches of the logic |
| model/ | the behavioural loop: Verilog-A DCO, XSPICE divider, the RTL through d_cosim; the gear-sizing and spur models |
| signoff/ | the sign-off configuration, the specification's locked limits, and the pending list |
| doc/ | block contract, design review, design failures, plots |
| tests/ | unit tests of the measurement code; planted faults under tests/faults |

Every npn13G2 is simulated with `selft=0`. The kit's VBIC thermal node turns NaN in ngspice's operating
point; no device here dissipates over 1 mW, so the self-heating left out is a few kelvin.
