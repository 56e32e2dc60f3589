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
              |  adv  \__ cout        tsel0..2 ^
              v             \                  |
            +-------+--------+-----------------+
            | accum | Npi/8 a divider cycle
            +-------+
```

## Results

Every figure names its run: the bench, the corner, and whether it is the transistor schematic (with
junction areas and estimated wire loads; no block is drawn yet) or the behavioural model.

### Rows of the specification

| row | limit | figure | run |
|---|---|---|---|
| DCO lowest frequency | at most 1.5 GHz | 1.027 (tt), 0.883 (slow), 1.224 GHz (fast) | dco bench, schematic |
| DCO highest frequency | at least 3.0 GHz | 4.593 (tt), 3.618 (slow), 5.857 GHz (fast) | dco bench, schematic |
| band overlap | at least 25% | 37.3 (tt), 39.5 (slow), 35.0% (fast) | dco bench, schematic |
| divider ratio errors | 0 | not met: 10 wrong of 19 cycles (tt), 15 of 18 (slow), 0 of 18 (fast); Ndiv 14 and 7 with Npi 7 only | divider bench, schematic |
| output duty cycle at 3.0 GHz | 47 to 53% | 49.71 to 50.21% over 3 mismatch samples (tt) | outbuf bench, schematic, CML source in place of the DCO |
| lock error, last 16 cycles | at most 30 ps | not met: 615 ps at tt, not locked at slow, no delay code at fast (see below) | loop bench, whole IP on transistors, schematic |
| power at 2.975 GHz | at most 60 mW | 49.1 mW (tt) | loop bench, tt, schematic |
| tap INL, model rows, logic rows | | not built yet | see the pending list |

### Blocks

| block | devices (a kit cell counts as one) | figures | run |
|---|---|---|---|
| dco | 172 | 4.3 mA; fine LSB 37.4 ppm at 2.975 GHz, alike at every corner | dco bench, schematic |
| bias | 34 | 100 uA an output, 0.91 mA in all; outputs at 99% 16, 41 and 9 ns after a 2 ns supply ramp (tt, slow, fast) | scratch decks, schematic |
| pd | 49 | offset -0.53, +0.11, -1.45 ps (tt, slow, fast); no wrong decision beyond 1 ps | pd bench, schematic |
| outbuf | 20 | 3.84 mA into 100 fF a side | outbuf bench, schematic |
| prescaler | 25 | divides at tt, slow and fast; a 1 uA pull gives it a DC state | prescaler bench, schematic |
| dline | 137 | span at fine 0/512/1023, coarse 0: 277/541/817 ps (tt), 365/682/1003 (slow), 215/440/684 (fast); fine LSB 0.54 ps at 672 ps (tt) | scratch decks, schematic |
| dldet | 54 | wrong decisions 0, 5, 1 of 32 (tt, slow, fast); late flips at -0.5, -3.5, +2.5 ps | dldet bench, schematic |
| pmux | 289 | one tap a prescaler period at slow and fast; 7 errors at tt on its bench (late first step) | pmux bench, schematic |
| c2c | 22 | narrowest pulse out 251.5, 253.5, 245.1 ps for 250 ps in | c2c bench, schematic |
| counter | 159 | counts 7, 8, 15, 16 at every corner | counter bench, schematic |
| accum | 81 | no error for Npi 3 and 5 at every corner | accum bench, schematic |
| fcount | 101 | 350 counts at 1.75 GHz for 0.2 us at every corner | fcount bench, schematic |

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

### The whole loop on transistors

The loop bench joins all twelve blocks and the logic (through d_cosim) and runs them from preset
codes with a reference phase error, for 30 reference cycles; it costs about 53 CPU minutes a corner
(9 for the codes, 44 for the loop, tt). The whole IP has no DC operating point that ngspice finds,
so every transistor deck starts from its supplies ramping up in 2 ns, with the DCO's bias input
started at its operating voltage. It has not locked yet:

- tt: the divider counts right (29.75 DCO cycles a reference cycle), but the preset fine code
  found by the bench's own search left the DCO about 2500 ppm slow, and in 30 cycles the
  acquisition gear pulled the drift of 25 ps a cycle in only a little; the error ran from -157 to
  +615 ps. The search read the DCO at 50 to 72 ns, before it had settled from the supply-ramp
  start: a 300 ns run at band 46, fine 1023 gave 3.0462 GHz at 70 ns and 3.0424 GHz from 200 ns
  on (about 35 ns time constant), with the DCO's bias input overshooting to 0.8608 V before it
  settled at 0.858 V.
- slow: the divider miscounts (periods of 9.3 to 14.3 ns), as on the divider bench.
- fast: the delay line has no code for 672 ps at 2.975 GHz: coarse 0 ends at 671.2 ps and coarse 1
  starts at 693.1 ps, read at the product clock.

![reference-to-divider error of the transistor loop at tt](doc/lock_transient.png)

The plot is made by `doc/plots/lock_transient.py` from the loop bench's `lock_errors.txt` (tt,
schematic).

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

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block; `pll.sp` joins them |
| benches/ | ngspice decks of the blocks, the loop bench script, and the measurement code |
| rtl/ | the loop logic in SystemVerilog |
| tb/ | Icarus testbenches of the logic |
| model/ | the behavioural loop: Verilog-A DCO, XSPICE divider, the RTL through d_cosim |
| signoff/ | the sign-off configuration, the specification's locked limits, and the pending list |
| doc/ | block contract, design review, design failures, plots |
| tests/ | unit tests of the measurement code |

Every npn13G2 is simulated with `selft=0`. The kit's VBIC thermal node turns NaN in ngspice's operating
point; no device here dissipates over 1 mW, so the self-heating left out is a few kelvin.
