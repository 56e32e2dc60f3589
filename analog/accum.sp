* TSPC flip-flop on the falling clock edge; its output is the complement of d
* 1 um nmos against 2 um pmos, 0.5 um where a node only precharges: the pmos are twice the nmos
* for near equal edges, and the flop runs once a divider cycle with a whole cycle to settle its
* input, so speed is not what sets them: they are the smallest widths that keep the pmos pairs in
* series near the nmos' strength.
* The output floats while the clock is high; the clock is a pulse of half a prescaler period
* (at most 667 ps, at 1.5 GHz), so the output is held by a gate for the rest of the cycle.
.subckt accum_ff vddl vss ck d x o
xm1 u d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 x ck u vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 x d vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 y ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm5 y x z vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 z ck vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7 o y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 o ck v vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm9 v y vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcw1 u vss cparasitic c=1f
xcw2 x vss cparasitic c=1f
xcw3 y vss cparasitic c=1f
xcw4 z vss cparasitic c=1f
xcw5 v vss cparasitic c=1f
.ends accum_ff

* transmission-gate selector: out = s ? a : b
* Minimum widths: the sum has a whole divider cycle to settle.
.subckt accum_sel vddl vss s sb a b out
xm1 out s a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 out sb a vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm3 out sb b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4 out s b vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends accum_sel

* 3-bit phase accumulator, a divider cycle ahead of the mux
* At each falling edge of clk (adv: the counter clock edge one period before div) the sum s
* takes s + Npi mod 8 and sb takes Npi >= 5, and the outputs take what s and sb held before: the
* target tsel and direction bwd of the divider cycle about to start were settled a whole divider
* cycle earlier, and both change together at one edge. There is no adv edge before the first
* div edge after a reset, so the first two divider cycles walk nothing.
* The mux walks the short way round its ring: forward Npi taps, or back 8 - Npi taps while bwd
* is high. A forward walk crosses t7 to t0 exactly when the sum carries, and a backward one crosses
* t0 to t7 exactly when it does not, so the count is Ndiv + bwd every cycle and needs no carry;
* bwd is registered with the target, so the count and the walk of a cycle always agree.
.subckt accum vddl vss clk rst npi0 npi1 npi2 tsel0 tsel1 tsel2 bwd

* complements
* The sum has a whole divider cycle to settle (at least 7 prescaler periods, 4.7 ns at 2.975 GHz),
* so pass gates in series are fast enough. inv_1, the kit's smallest: each drives two or three
* 0.5 um pass-gate pairs and a flop input, under 5 fF.
* s0b..s2b also feed the output register, one inverter delay behind s: that delay is the
* output flops' hold margin, as both registers share the clock edge.
xi0 n0b npi0 vddl vss sg13g2_inv_1
xi1 n1b npi1 vddl vss sg13g2_inv_1
xi2 n2b npi2 vddl vss sg13g2_inv_1
xi3 s0b s0 vddl vss sg13g2_inv_1
xi4 s1b s1 vddl vss sg13g2_inv_1
xi5 s2b s2 vddl vss sg13g2_inv_1

* bit 0, and the carry out of it
* Each flop takes the complement of its next state.
xs0 vddl vss npi0 n0b s0 s0b d0 accum_sel
* carry out of bit 0, c1 = npi0 and s0: minimum 0.5 um devices, one pass gate and a pull-down
* into an inv_1, settled long before the sum is clocked a divider cycle later
xm1 c1 npi0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 c1 n0b s0 vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm3 c1 n0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi6 c1b c1 vddl vss sg13g2_inv_1

* bit 1: propagate, sum, and the carry selected by the propagate
xs1 vddl vss npi1 n1b s1b s1 p1 accum_sel
xi7 p1b p1 vddl vss sg13g2_inv_1
xs2 vddl vss c1 c1b p1 p1b d1 accum_sel
xs3 vddl vss p1 p1b c1 s1 c2 accum_sel
xi8 c2b c2 vddl vss sg13g2_inv_1

* bit 2
xs4 vddl vss npi2 n2b s2b s2 p2 accum_sel
xi9 p2b p2 vddl vss sg13g2_inv_1
xs5 vddl vss c2 c2b p2 p2b d2 accum_sel

* sum register
xf0 vddl vss clk d0 x0 s0 accum_ff
xf1 vddl vss clk d1 x1 s1 accum_ff
xf2 vddl vss clk d2 x2 s2 accum_ff

* direction for the next cycle, static while a ratio holds: Npi >= 5 = npi2 and (npi1 or npi0)
* o21ai_1 and inv_1, the smallest kit cells: Npi is static while a ratio holds, and xd2 drives
* one flop input
xd1 nbb npi1 npi0 npi2 vddl vss sg13g2_o21ai_1
xfd vddl vss clk nbb xd sb accum_ff
xd2 sbb sb vddl vss sg13g2_inv_1

* output register: the target and direction of the cycle that the edge opens
* The same flop as the sum register: it takes s0b..s2b one inv_1 delay after s changes, the hold
* margin at the shared edge. Its outputs drive the mux's target gates and direction inverter (a
* few kit-cell inputs, under 10 fF with wire), which must settle within the prescaler period
* between adv's falling edge and the walk (analog/pmux.sp, direction).
xq0 vddl vss clk s0b gx0 tsel0 accum_ff
xq1 vddl vss clk s1b gx1 tsel1 accum_ff
xq2 vddl vss clk s2b gx2 tsel2 accum_ff
xqd vddl vss clk sbb gxd bwd accum_ff

* reset: with clk low the second node follows the first, so pulling the first low clears the output
* The first node's pull-up (1 um pmos) fights rst only while it is held and clk pulses; 2 um of
* nmos outdrives it at every corner.
xr0 x0 rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr1 x1 rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2 x2 rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr3 xd rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr4 gx0 rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr5 gx1 rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr6 gx2 rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr7 gxd rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xcw1 clk vss cparasitic c=8f
xcw2 rst vss cparasitic c=8f
xcw3 npi0 vss cparasitic c=2f
xcw4 npi1 vss cparasitic c=2f
xcw5 npi2 vss cparasitic c=2f
xcw6 n0b vss cparasitic c=1f
xcw7 n1b vss cparasitic c=1f
xcw8 n2b vss cparasitic c=1f
xcw9 s0b vss cparasitic c=2f
xcw10 s1b vss cparasitic c=2f
xcw11 s2b vss cparasitic c=2f
xcw12 d0 vss cparasitic c=1f
xcw13 d1 vss cparasitic c=1f
xcw14 d2 vss cparasitic c=1f
xcw15 nbb vss cparasitic c=1f
xcw16 c1 vss cparasitic c=1f
xcw17 c1b vss cparasitic c=1f
xcw18 p1 vss cparasitic c=1f
xcw19 p1b vss cparasitic c=1f
xcw20 c2 vss cparasitic c=1f
xcw21 c2b vss cparasitic c=1f
xcw22 p2 vss cparasitic c=1f
xcw23 p2b vss cparasitic c=1f
xcw24 x0 vss cparasitic c=1f
xcw25 x1 vss cparasitic c=1f
xcw26 x2 vss cparasitic c=1f
xcw27 s0 vss cparasitic c=2f
xcw28 tsel0 vss cparasitic c=10f
xcw29 tsel1 vss cparasitic c=10f
xcw30 tsel2 vss cparasitic c=10f
xcw31 bwd vss cparasitic c=10f
xcw32 s1 vss cparasitic c=2f
xcw33 s2 vss cparasitic c=2f
xcw34 xd vss cparasitic c=1f
xcw35 sb vss cparasitic c=1f
xcw36 sbb vss cparasitic c=1f
xcw37 gx0 vss cparasitic c=1f
xcw38 gx1 vss cparasitic c=1f
xcw39 gx2 vss cparasitic c=1f
xcw40 gxd vss cparasitic c=1f
.ends accum
