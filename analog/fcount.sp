* divide-by-2 stage, dynamic, toggling at each falling edge of ck
* The output drives ck of the next stage, so each bit turns over when the one below falls.
* Sizes as the accumulator's flop: 1 um nmos, 2 um pmos for near equal edges, 0.5 um for the
* precharge; only the first stage runs at the mux rate (1.5 GHz), the others at half the one before.
.subckt fcount_bit vddl vss ck x o
* first node x: not o while ck is high, held while ck is low; two 1 um nmos in series and one
* 1 um pmos, since x only has to follow o within the high half
xm1 u o vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 x ck u vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 x o vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second node y: pulled low while ck is high (the 0.5 um precharge, the least load on ck), and
* raised through two 2 um pmos in series when ck falls with x low
xm4 y ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm5 y x z vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 z ck vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* output o: pulled low by y through one 1 um nmos, raised through two 2 um pmos in series when ck
* falls with y low; the output turns over at ck's fall, which clocks the next stage
xm7 o y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 o ck v vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm9 v y vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcw1 u vss cparasitic c=1f
xcw2 x vss cparasitic c=1f
xcw3 y vss cparasitic c=1f
xcw4 z vss cparasitic c=1f
xcw5 v vss cparasitic c=1f
.ends fcount_bit

* 10-bit ripple counter of the CMOS mux output, for band search and relock checks
.subckt fcount vddl vss clk en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9

* clock gate; the first stage counts the falling edges of gate, the rising edges of clk
* The logic moves en in its own clock domain, so a window may gain or lose one edge at either end,
* which the band search allows for. A nand2_1: it drives only the first stage's four clock gates.
xg gate clk en vddl vss sg13g2_nand2_1

* toggle stages
xb0 vddl vss gate x0 q0 fcount_bit
xb1 vddl vss q0 x1 q1 fcount_bit
xb2 vddl vss q1 x2 q2 fcount_bit
xb3 vddl vss q2 x3 q3 fcount_bit
xb4 vddl vss q3 x4 q4 fcount_bit
xb5 vddl vss q4 x5 q5 fcount_bit
xb6 vddl vss q5 x6 q6 fcount_bit
xb7 vddl vss q6 x7 q7 fcount_bit
xb8 vddl vss q7 x8 q8 fcount_bit
xb9 vddl vss q8 x9 q9 fcount_bit

* clear, with en low
* The first stage then holds with its clock high and its output undriven, so clr pulls the output
* itself. Every later stage has its clock forced low, output driven: clr pulls its first node
* low, which the second node follows high and the output low; the first node's pull-up fights
* clr only until its release.
* Each clear nmos is 1 um, as the stage's pull-up pmos it fights: at the same width an nmos
* pulls about twice as hard, and the clear has the whole window between counts to act.
xmc0 q0 clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc1 x1 clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc2 x2 clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc3 x3 clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc4 x4 clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc5 x5 clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc6 x6 clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc7 x7 clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc8 x8 clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc9 x9 clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads: 3 fF on the clock and on each output (a gate and a short run to the logic), 2 fF
* on en and the gate's output, 1 fF inside a stage, 10 fF on clr, which runs past all ten stages
xcw1 clk vss cparasitic c=3f
xcw2 en vss cparasitic c=2f
xcw3 clr vss cparasitic c=10f
xcw4 gate vss cparasitic c=2f
xcw5 x0 vss cparasitic c=1f
xcw6 x1 vss cparasitic c=1f
xcw7 x2 vss cparasitic c=1f
xcw8 x3 vss cparasitic c=1f
xcw9 x4 vss cparasitic c=1f
xcw10 x5 vss cparasitic c=1f
xcw11 x6 vss cparasitic c=1f
xcw12 x7 vss cparasitic c=1f
xcw13 x8 vss cparasitic c=1f
xcw14 x9 vss cparasitic c=1f
xcw15 q0 vss cparasitic c=3f
xcw16 q1 vss cparasitic c=3f
xcw17 q2 vss cparasitic c=3f
xcw18 q3 vss cparasitic c=3f
xcw19 q4 vss cparasitic c=3f
xcw20 q5 vss cparasitic c=3f
xcw21 q6 vss cparasitic c=3f
xcw22 q7 vss cparasitic c=3f
xcw23 q8 vss cparasitic c=3f
xcw24 q9 vss cparasitic c=3f
.ends fcount
