* TSPC flip-flop on the rising clock edge; its output is the complement of d
* It is transparent while the clock is low, and a backward walk shortens that half: 184 to 203 ps
* at the flops in the divider chain at slow, 2.975 GHz, against 320 ps in a plain period. With
* 1 um pmos in the first stage and the precharge, a borrow flop missed its input there (count 4
* to 7) and a count flop kept y low (6 to 7): both are 2 um.
* Two pmos in series in the first stage at 2 um against one 0.5 um nmos: x rises within the
* short low half.
* The two nmos in series of each later stage are 1.5 to 2 um so that the stack pulls as fast as
* the single pmos; the output pmos is 4 um (two fingers) because qb drives the next state's gates
* and the wire, at 1.5 GHz and 250 ps pulses at slow.
.subckt counter_ff vddl vss ck d qb
xm1 u d vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 x ck u vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* precharge of y, 2 um: y must rise within the low half that a backward walk shortens
xm4 y ck vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5 y x z vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 z ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 qb y vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=0.72p ad=0.58p ps=6.2u pd=3.4u
xm8 qb ck v vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm9 v y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcw1 u vss cparasitic c=1f
xcw2 x vss cparasitic c=1f
xcw3 y vss cparasitic c=1f
xcw4 z vss cparasitic c=1f
xcw5 v vss cparasitic c=1f
.ends counter_ff

* transmission-gate selector for a static code bit: out = s ? a : b
* Minimum widths: s is a static code or a registered borrow, settled a period ahead.
.subckt counter_sel vddl vss s sb a b out
xm1 out s a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 out sb a vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm3 out sb b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4 out s b vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends counter_sel

.subckt counter vddl vss clk rst n0 n1 n2 n3 cin div adv

* clock buffer: an inv_2 on the c2c output, then an inv_8 for the ten flops' clock pins
* An inv_1 into an inv_4 took 55 to 75 ps off the clock's low half at slow (c2c output 215 to
* 228 ps low in a backward walk, 139 to 171 ps at the flops); inv_2 into inv_8 leaves 184 to 203.
xck1 ckb clk vddl vss sg13g2_inv_2
xck2 ck ckb vddl vss sg13g2_inv_8

* count register, down from Ndiv to 1, or to 0 when cin asks for one more count (a backward walk)
* Each flop takes the complement of its next state, so its output is the state itself.
xf0 vddl vss ck d0b q0 counter_ff
xf1 vddl vss ck d1b q1 counter_ff
xf2 vddl vss ck d2b q2 counter_ff
xf3 vddl vss ck d3b q3 counter_ff
xi0 q0b q0 vddl vss sg13g2_inv_1
xi1 q1b q1 vddl vss sg13g2_inv_1
xi2 q2b q2 vddl vss sg13g2_inv_1
xi3 q3b q3 vddl vss sg13g2_inv_1

* decrement, each bit chosen by the borrow from below through a transmission gate
* Kit cells at their smallest (x1) where the inputs are the state, a registered borrow or a static
* code: the path from a clock edge (flop, inv_1, gate, a22oi) to the next flop input must fit one
* prescaler period, 672 ps at 2.975 GHz, with the flop's setup. xc3 is the 2x nor3: three pmos
* in series rise slowest of these gates, and its 2x cell halves that rise (estimated from the
* series stack, not swept).
* The borrows into bits 2 and 3 are registered one period ahead, from the state before (q ends
* in 01 or 001) or from the code at a load, so that no bit waits for a gate chain.
xd1 vddl vss q0 q0b q1 q1b m1 counter_sel
xc2 c2 q0b q1 vddl vss sg13g2_nor2_1
xz2 z2 n1 n0 vddl vss sg13g2_nor2_1
xr2 r2b ld z2 ldb c2 vddl vss sg13g2_a22oi_1
xfr2 vddl vss ck r2b b2 counter_ff
xb2 b2b b2 vddl vss sg13g2_inv_1
xd2 vddl vss b2 b2b q2b q2 m2 counter_sel
xc3 c3 q0b q1 q2 vddl vss sg13g2_nor3_2
xz3 z3 n2 n1 n0 vddl vss sg13g2_nor3_1
xr3 r3b ld z3 ldb c3 vddl vss sg13g2_a22oi_1
xfr3 vddl vss ck r3b b3 counter_ff
xb3 b3b b3 vddl vss sg13g2_inv_1
xd3 vddl vss b3 b3b q3b q3 m3 counter_sel

* load Ndiv in the terminal state
xl0 d0b ld n0 ldb q0b vddl vss sg13g2_a22oi_1
xl1 d1b ld n1 ldb m1 vddl vss sg13g2_a22oi_1
xl2 d2b ld n2 ldb m2 vddl vss sg13g2_a22oi_1
xl3 d3b ld n3 ldb m3 vddl vss sg13g2_a22oi_1

* pre-terminal state, one period ahead of the terminal one
* It is the state before 1 without cin (q = 2), before 0 with it (q = 1); the flop that
* holds it is high for the period two ahead of div. Reset needs no gate here:
* it reloads Ndiv every period, which is never 2 or 3.
* cin is the accumulator's registered direction (bwd): it changes at adv's falling edge, one
* period before div, while the state is 1 or 0, so never while the decode of 3 or 2 is read;
* each cycle counts with the direction that its own walk takes.
xci cinb cin vddl vss sg13g2_inv_1
xp1 vddl vss cin cinb q0b q0 pc counter_sel
xp2 pd q3b q2b q1 pc vddl vss sg13g2_nand4_1
xp3 pdb pd vddl vss sg13g2_inv_1
xfp vddl vss ck pdb preb counter_ff
xp4 pre preb vddl vss sg13g2_inv_1

* terminal state: the next edge loads Ndiv and raises div; reset holds it
* ld drives the four load gates and two borrow gates (about 15 fF with wire) through the flop's
* 4 um output pmos; xt2 (inv_1) drives the same six gates' other inputs.
xt1 tdb pre rst vddl vss sg13g2_nor2_1
xft vddl vss ck tdb ld counter_ff
xt2 ldb ld vddl vss sg13g2_inv_1

* div, high from the load until the count passes Ndiv/2 + 2
* The compare is registered, so div falls one period after the count leaves Ndiv/2 + 2 and
* stays high for ceil(Ndiv/2) periods; the register keeps the compare off the clock's path.
xe0 n2b n2 vddl vss sg13g2_inv_1
xe1 k2 n3 n2 vddl vss sg13g2_xor2_1
xe2 k3 n3 n2 vddl vss sg13g2_and2_1
xe3 k0b n1 vddl vss sg13g2_inv_1
xe4 k1b n2b vddl vss sg13g2_inv_1
xe5 k2b k2 vddl vss sg13g2_inv_1
xe6 k3b k3 vddl vss sg13g2_inv_1
xs0 vddl vss n1 k0b q0 q0b e0 counter_sel
xs1 vddl vss n2b k1b q1 q1b e1 counter_sel
xs2 vddl vss k2 k2b q2 q2b e2 counter_sel
xs3 vddl vss k3 k3b q3 q3b e3 counter_sel
xe7 eqb e3 e2 e1 e0 vddl vss sg13g2_nand4_1
xfe vddl vss ck eqb eq counter_ff
xe8 eqn eq vddl vss sg13g2_inv_1
xh1 hb div eqn ld vddl vss sg13g2_a21oi_1
xh2 dd hb rst vddl vss sg13g2_nor2_1
xfd vddl vss ck dd divb counter_ff

* outputs
* adv is high in the low half of the period that pre covers, so its falling edge is the clk edge
* one period before div: the accumulator's new target then reaches the mux a fixed short delay
* after a mux edge, inside the period before the walk, at every corner and frequency. The flop
* gives preb straight, so that it settles within the high half of clk even at slow.
* inv_2 for div: the detector's input and 20 fF of wire. adv: a nor2_2 into a buf_4, which
* drives the accumulator's eight flops (sum and output registers) and their wire. The pulse is
* under half a period wide (preb settles after clk falls at slow); the nor2_2 alone into the eight
* flops rose to 0.56 V of 1.14 at slow, 2.975 GHz, in the divider chain, and the accumulator
* never stepped: the nor2_2 now only drives the buffer's input.
xo1 div divb vddl vss sg13g2_inv_2
xo3 advp clk preb vddl vss sg13g2_nor2_2
xo4 adv advp vddl vss sg13g2_buf_4

* wire loads
xcw1 clk vss cparasitic c=3f
xcw2 ckb vss cparasitic c=2f
xcw3 ck vss cparasitic c=10f
xcw4 d0b vss cparasitic c=1f
xcw5 d1b vss cparasitic c=1f
xcw6 d2b vss cparasitic c=1f
xcw7 d3b vss cparasitic c=1f
xcw8 q0 vss cparasitic c=3f
xcw9 q1 vss cparasitic c=3f
xcw10 q2 vss cparasitic c=3f
xcw11 q3 vss cparasitic c=3f
xcw12 q0b vss cparasitic c=2f
xcw13 q1b vss cparasitic c=2f
xcw14 q2b vss cparasitic c=2f
xcw15 q3b vss cparasitic c=2f
xcw16 m1 vss cparasitic c=1f
xcw17 m2 vss cparasitic c=1f
xcw18 m3 vss cparasitic c=1f
xcw19 c2 vss cparasitic c=1f
xcw20 z2 vss cparasitic c=1f
xcw21 r2b vss cparasitic c=1f
xcw22 b2 vss cparasitic c=1f
xcw23 b2b vss cparasitic c=1f
xcw24 c3 vss cparasitic c=1f
xcw25 z3 vss cparasitic c=1f
xcw26 r3b vss cparasitic c=1f
xcw27 b3 vss cparasitic c=1f
xcw28 b3b vss cparasitic c=1f
xcw29 ld vss cparasitic c=3f
xcw30 ldb vss cparasitic c=3f
xcw31 cinb vss cparasitic c=1f
xcw32 pc vss cparasitic c=1f
xcw33 pd vss cparasitic c=1f
xcw34 pre vss cparasitic c=2f
xcw35 tdb vss cparasitic c=1f
xcw36 n2b vss cparasitic c=1f
xcw37 k2 vss cparasitic c=1f
xcw38 k3 vss cparasitic c=1f
xcw39 k0b vss cparasitic c=1f
xcw40 k1b vss cparasitic c=1f
xcw41 k2b vss cparasitic c=1f
xcw42 k3b vss cparasitic c=1f
xcw43 e0 vss cparasitic c=1f
xcw44 e1 vss cparasitic c=1f
xcw45 e2 vss cparasitic c=1f
xcw46 e3 vss cparasitic c=1f
xcw47 eqb vss cparasitic c=1f
xcw48 eq vss cparasitic c=1f
xcw49 eqn vss cparasitic c=1f
xcw50 hb vss cparasitic c=1f
xcw51 dd vss cparasitic c=1f
xcw52 divb vss cparasitic c=2f
xcw53 div vss cparasitic c=5f
xcw54 adv vss cparasitic c=5f
xcw63 advp vss cparasitic c=1f
xcw61 preb vss cparasitic c=2f
xcw62 pdb vss cparasitic c=1f
xcw55 rst vss cparasitic c=2f
xcw56 cin vss cparasitic c=2f
xcw57 n0 vss cparasitic c=2f
xcw58 n1 vss cparasitic c=2f
xcw59 n2 vss cparasitic c=2f
xcw60 n3 vss cparasitic c=2f
.ends counter
