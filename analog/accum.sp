* TSPC flip-flop on the falling clock edge; its output is the complement of d
* 1 um nmos against 2 um pmos, 0.5 um where a node only precharges: the flop has a whole
* divider cycle to settle and runs once per cycle, so speed is not the limit; the pmos are twice
* the nmos for near equal edges.
* The accumulator's clock is a pulse that ends at the counter clock edge one period before div,
* so this edge sets the new target at a fixed, short delay after a mux edge.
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

* 3-bit phase accumulator: tsel += Npi mod 8 at the falling edge of clk; bwd = (Npi >= 5)
* The mux walks the short way round its ring: forward Npi taps, or back 8 - Npi taps while bwd
* is high. A forward walk crosses t7 to t0 exactly when the sum carries, and a backward one crosses
* t0 to t7 exactly when it does not, so the count is Ndiv + bwd every cycle and needs no carry.
.subckt accum vddl vss clk rst npi0 npi1 npi2 tsel0 tsel1 tsel2 bwd

* complements
* The sum has a whole divider cycle to settle, so pass gates in series are fast enough.
xi0 n0b npi0 vddl vss sg13g2_inv_1
xi1 n1b npi1 vddl vss sg13g2_inv_1
xi2 n2b npi2 vddl vss sg13g2_inv_1
xi3 t0b tsel0 vddl vss sg13g2_inv_1
xi4 t1b tsel1 vddl vss sg13g2_inv_1
xi5 t2b tsel2 vddl vss sg13g2_inv_1

* bit 0, and the carry out of it
* Each flop takes the complement of its next state.
xs0 vddl vss npi0 n0b tsel0 t0b d0 accum_sel
xm1 c1 npi0 tsel0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 c1 n0b tsel0 vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm3 c1 n0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi6 c1b c1 vddl vss sg13g2_inv_1

* bit 1: propagate, sum, and the carry selected by the propagate
xs1 vddl vss npi1 n1b t1b tsel1 p1 accum_sel
xi7 p1b p1 vddl vss sg13g2_inv_1
xs2 vddl vss c1 c1b p1 p1b d1 accum_sel
xs3 vddl vss p1 p1b c1 tsel1 c2 accum_sel
xi8 c2b c2 vddl vss sg13g2_inv_1

* bit 2
xs4 vddl vss npi2 n2b t2b tsel2 p2 accum_sel
xi9 p2b p2 vddl vss sg13g2_inv_1
xs5 vddl vss c2 c2b p2 p2b d2 accum_sel

* target register
xf0 vddl vss clk d0 x0 tsel0 accum_ff
xf1 vddl vss clk d1 x1 tsel1 accum_ff
xf2 vddl vss clk d2 x2 tsel2 accum_ff

* direction, static while a ratio holds: bwd = npi2 and (npi1 or npi0)
xd1 bwdb npi1 npi0 npi2 vddl vss sg13g2_o21ai_1
xd2 bwd bwdb vddl vss sg13g2_inv_1

* reset: with clk low the second node follows the first, so pulling the first low clears the output
* The first node's pull-up fights rst only while it is held; 2 um wins at every corner.
xr0 x0 rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr1 x1 rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2 x2 rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xcw1 clk vss cparasitic c=5f
xcw2 rst vss cparasitic c=5f
xcw3 npi0 vss cparasitic c=2f
xcw4 npi1 vss cparasitic c=2f
xcw5 npi2 vss cparasitic c=2f
xcw6 n0b vss cparasitic c=1f
xcw7 n1b vss cparasitic c=1f
xcw8 n2b vss cparasitic c=1f
xcw9 t0b vss cparasitic c=1f
xcw10 t1b vss cparasitic c=1f
xcw11 t2b vss cparasitic c=1f
xcw12 d0 vss cparasitic c=1f
xcw13 d1 vss cparasitic c=1f
xcw14 d2 vss cparasitic c=1f
xcw15 bwdb vss cparasitic c=1f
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
xcw28 tsel0 vss cparasitic c=10f
xcw29 tsel1 vss cparasitic c=10f
xcw30 tsel2 vss cparasitic c=10f
xcw31 bwd vss cparasitic c=5f
.ends accum
