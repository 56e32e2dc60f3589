* XSPICE digital models of the divider path and the detectors, for the behavioural loop.
* Ports are digital nodes named as in the blocks' port table, without supplies or bias.
* Every delay is a parameter, first cuts until the block benches give fitted values. XSPICE
* takes no delay under 1 ps, so the gates inside a block take 1 ps and a block's delay
* parameter is its whole delay.

.model gate_inv d_inverter rise_delay=1p fall_delay=1p
.model gate_xor d_xor rise_delay=1p fall_delay=1p
.model gate_xnor d_xnor rise_delay=1p fall_delay=1p
.model gate_and d_and rise_delay=1p fall_delay=1p
.model gate_or d_or rise_delay=1p fall_delay=1p
.model gate_nor d_nor rise_delay=1p fall_delay=1p
* s ? b : a, inputs [a b s]
.model gate_mux d_lut rise_delay=1p fall_delay=1p table_values="01010011"
* majority of three
.model gate_majority d_lut rise_delay=1p fall_delay=1p table_values="00010111"
.model logic_one d_pullup load=0

* prescaler: toggles on each rising DCO edge
.subckt prescaler_model in out delay=30p
aone one logic_one
atoggle one in null null out outb toggle
.model toggle d_tff clk_delay={delay - 1p} rise_delay=1p fall_delay=1p ic=0
.ends

* One binary section of a stage's delay: 2 ps, and w more when sel is 1. Sel is retimed
* w + 2 ps after the rising edge of in, when both paths are high, so a code change never
* cuts a pulse as long as w stays below the high time.
.subckt delay_bit in out sel w=1p
adirect in direct direct_path
.model direct_path d_buffer rise_delay=1p fall_delay=1p
aslow in slow slow_path
.model slow_path d_buffer rise_delay={w + 1p} fall_delay={w + 1p}
aretime sel in null null held heldb retime
.model retime d_dff clk_delay={w + 1p} rise_delay=1p fall_delay=1p ic=0
aselect [direct slow held] out select
.model select d_lut rise_delay=1p fall_delay=1p table_values="01010011"
.ends

* One of the eight stages: an eighth of the span, linear in the codes, and its own skew, fitted
* so that each tap puts the mux output where the transistor tap does (the walk's steps carry the
* difference into the divider's cycles). The bit sections' 24 ps at code 0 come out of the base
* delay, which XSPICE keeps at 1 ps or more.
.subckt delay_stage in out dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9
+ span_shortest=420p coarse_step=350p fine_step=0.45p skew=0
abase in b0 base
.model base d_buffer rise_delay={max(span_shortest / 8 - 12 * 2p + skew, 1p)} fall_delay={max(span_shortest / 8 - 12 * 2p + skew, 1p)}
xf0 b0 b1 dlf0 delay_bit w={fine_step / 8}
xf1 b1 b2 dlf1 delay_bit w={2 * fine_step / 8}
xf2 b2 b3 dlf2 delay_bit w={4 * fine_step / 8}
xf3 b3 b4 dlf3 delay_bit w={8 * fine_step / 8}
xf4 b4 b5 dlf4 delay_bit w={16 * fine_step / 8}
xf5 b5 b6 dlf5 delay_bit w={32 * fine_step / 8}
xf6 b6 b7 dlf6 delay_bit w={64 * fine_step / 8}
xf7 b7 b8 dlf7 delay_bit w={128 * fine_step / 8}
xf8 b8 b9 dlf8 delay_bit w={256 * fine_step / 8}
xf9 b9 b10 dlf9 delay_bit w={512 * fine_step / 8}
xc0 b10 b11 dlc0 delay_bit w={coarse_step / 8}
xc1 b11 out dlc1 delay_bit w={2 * coarse_step / 8}
.ends

* delay line: input buffer to t0, then eight stages to t8
.subckt dline_model in dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 input_delay=25p span_shortest=420p coarse_step=350p fine_step=0.45p
+ skew1=0 skew2=0 skew3=0 skew4=0 skew5=0 skew6=0 skew7=0 skew8=0
ainput in t0 input_buffer
.model input_buffer d_buffer rise_delay={input_delay} fall_delay={input_delay}
xs1 t0 t1 dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9 delay_stage
+ span_shortest={span_shortest} coarse_step={coarse_step} fine_step={fine_step} skew={skew1}
xs2 t1 t2 dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9 delay_stage
+ span_shortest={span_shortest} coarse_step={coarse_step} fine_step={fine_step} skew={skew2}
xs3 t2 t3 dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9 delay_stage
+ span_shortest={span_shortest} coarse_step={coarse_step} fine_step={fine_step} skew={skew3}
xs4 t3 t4 dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9 delay_stage
+ span_shortest={span_shortest} coarse_step={coarse_step} fine_step={fine_step} skew={skew4}
xs5 t4 t5 dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9 delay_stage
+ span_shortest={span_shortest} coarse_step={coarse_step} fine_step={fine_step} skew={skew5}
xs6 t5 t6 dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9 delay_stage
+ span_shortest={span_shortest} coarse_step={coarse_step} fine_step={fine_step} skew={skew6}
xs7 t6 t7 dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9 delay_stage
+ span_shortest={span_shortest} coarse_step={coarse_step} fine_step={fine_step} skew={skew7}
xs8 t7 t8 dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9 delay_stage
+ span_shortest={span_shortest} coarse_step={coarse_step} fine_step={fine_step} skew={skew8}
.ends

* delay-line detector: t0 sampled at the rising edges of t8 (late) and t6 (guard)
.subckt dldet_model t0 t6 t8 late guard delay=20p
alate t0 t8 null null late lateb sampler
aguard t0 t6 null null guard guardb sampler
.model sampler d_dff clk_delay={delay - 1p} rise_delay=1p fall_delay=1p ic=0
.ends

* Phase mux. The select walks one tap a prescaler cycle toward tsel, the short way round the
* ring of eight taps as on transistors: forward while bwd is low, backward while it is high, t7 to
* t0 (or back) like any other step. Each step is clocked by the mux output delayed by two taps
* (retime = Tpre/4), which puts it inside the window where the old and the new tap agree in both
* directions; the output has one rising edge a cycle, so one step a cycle.
.subckt pmux_model hold tsel0 tsel1 tsel2 bwd t0 t1 t2 t3 t4 t5 t6 t7 out
+ delay=40p select_delay=20p retime=168p
* next select, inputs sel + 8 tsel + 64 bwd; tests/test_model.py derives the table
awalk [sel0 sel1 sel2 tsel0 tsel1 tsel2 bwd] [next0 next1 next2] walk
.model walk d_genlut rise_delay=[1p] fall_delay=[1p] input_delay=[0]
+ table_values="001010101110101010001010101110101010001010101110101010001010101100101010111010101000101010111010101000101010111010101000101010110110011000100110011001100111011001100110011000100110011001100111000110011001100110111001100110011001000110011001100110111001100100011110000111100001111000001110000111100001111000011110000111110000011110000111100001111000011110001111100001111000011110000111"
aq0 next0 step null hold sel0 sel0b select_register
aq1 next1 step null hold sel1 sel1b select_register
aq2 next2 step null hold sel2 sel2b select_register
.model select_register d_dff clk_delay={select_delay - 1p} rise_delay=1p fall_delay=1p ic=0
* one-hot select and the and-or mux
adecode [sel0 sel1 sel2] [h0 h1 h2 h3 h4 h5 h6 h7] decode
.model decode d_genlut rise_delay=[1p] fall_delay=[1p] input_delay=[0]
+ table_values="1000000001000000001000000001000000001000000001000000001000000001"
aa0 [t0 h0] a0 gate_and
aa1 [t1 h1] a1 gate_and
aa2 [t2 h2] a2 gate_and
aa3 [t3 h3] a3 gate_and
aa4 [t4 h4] a4 gate_and
aa5 [t5 h5] a5 gate_and
aa6 [t6 h6] a6 gate_and
aa7 [t7 h7] a7 gate_and
aor [a0 a1 a2 a3 a4 a5 a6 a7] out mux_or
.model mux_or d_or rise_delay={delay} fall_delay={delay}
astep out step retime_delay
.model retime_delay d_buffer rise_delay={retime} fall_delay={retime}
.ends

* CML to CMOS
.subckt c2c_model in out delay=60p
abuffer in out c2c_buffer
.model c2c_buffer d_buffer rise_delay={delay} fall_delay={delay}
.ends

* Programmable counter: counts down from Ndiv - 1 + cin to 0 and reloads, so its modulus is
* Ndiv + cin. cin is the walk's direction: a backward walk shortens the cycle by its steps, one
* count adds them back. div rises on entering Ndiv/2 and falls at the reload.
.subckt counter_model clk rst n0 n1 n2 n3 cin div delay=120p
* reload value: Ndiv when cin is set, else Ndiv - 1
am0 n0 m0 gate_inv
am1 [n1 n0] m1 gate_xnor
ab2 [n0 n1] b2 gate_nor
am2 [n2 b2] m2 gate_xor
ab3 [n0 n1 n2] b3 gate_nor
am3 [n3 b3] m3 gate_xor
al0 [m0 n0 cin] l0 gate_mux
al1 [m1 n1 cin] l1 gate_mux
al2 [m2 n2 cin] l2 gate_mux
al3 [m3 n3 cin] l3 gate_mux
* count down, reload after zero
ad0 c0 d0 gate_inv
ad1 [c1 c0] d1 gate_xnor
ae2 [c0 c1] e2 gate_nor
ad2 [c2 e2] d2 gate_xor
ae3 [c0 c1 c2] e3 gate_nor
ad3 [c3 e3] d3 gate_xor
azero [c0 c1 c2 c3] zero gate_nor
ax0 [d0 l0 zero] x0 gate_mux
ax1 [d1 l1 zero] x1 gate_mux
ax2 [d2 l2 zero] x2 gate_mux
ax3 [d3 l3 zero] x3 gate_mux
ac0 x0 clk null rst c0 c0b count_register
ac1 x1 clk null rst c1 c1b count_register
ac2 x2 clk null rst c2 c2b count_register
ac3 x3 clk null rst c3 c3b count_register
.model count_register d_dff clk_delay=1p rise_delay=1p fall_delay=1p ic=0
* div
ah0 [x0 n1] h0 gate_xnor
ah1 [x1 n2] h1 gate_xnor
ah2 [x2 n3] h2 gate_xnor
ahalf [h0 h1 h2 ~x3] half gate_and
anext [half div zero] div_next div_hold
.model div_hold d_lut rise_delay=1p fall_delay=1p table_values="01110101"
adiv div_next clk null rst div divb div_register
.model div_register d_dff clk_delay={delay - 1p} rise_delay=1p fall_delay=1p ic=0
.ends

* Accumulator, a divider cycle ahead of the mux, as analog/accum.sp: at each rising div edge the
* sum register takes s + Npi mod 8 and sb takes Npi >= 5, and the output register takes what s and
* sb held before, so the target tsel and the direction bwd of the cycle that the edge opens were
* settled a whole divider cycle earlier and change together at one edge. After a reset the first
* two cycles walk nothing. The transistor accumulator is clocked a counter period before div; the
* walk still takes its steps once a divider cycle, so the div edges are the same.
.subckt accum_model clk rst npi0 npi1 npi2 tsel0 tsel1 tsel2 bwd delay=150p
* sum register: s + Npi
as0 [s0 npi0] d0 gate_xor
ak1 [s0 npi0] k1 gate_and
as1 [s1 npi1 k1] d1 gate_xor
ak2 [s1 npi1 k1] k2 gate_majority
as2 [s2 npi2 k2] d2 gate_xor
aq0 d0 clk null rst s0 s0b sum_register
aq1 d1 clk null rst s1 s1b sum_register
aq2 d2 clk null rst s2 s2b sum_register
adirection [npi0 npi1 npi2] dn direction
.model direction d_lut rise_delay=1p fall_delay=1p table_values="00000111"
aqd dn clk null rst sb sbb sum_register
.model sum_register d_dff clk_delay={delay - 1p} rise_delay=1p fall_delay=1p ic=0
* output register: the sum and direction of the edge before
ao0 s0 clk null rst tsel0 tsel0b sum_register
ao1 s1 clk null rst tsel1 tsel1b sum_register
ao2 s2 clk null rst tsel2 tsel2b sum_register
aod sb clk null rst bwd bwdb sum_register
.ends

* phase detector: div sampled at the rising reference edge; the logic reads it one cycle on
.subckt pd_model ref div early delay=40p
alatch div ref null null early earlyb latch
.model latch d_dff clk_delay={delay - 1p} rise_delay=1p fall_delay=1p ic=0
.ends
