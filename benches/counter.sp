counter bench: 1.5 GHz clock, Ndiv 7 and 15 with and without the carry; Ndiv 7 with the carry on a walked clock
.options rshunt=1e12
.param nd=7 ci=0 tper=667p thigh=293p
vddl vddl 0 {vddl}
* the CML supply is not used by this block; its source only carries the corner's value
vcc vcc 0 {vdd}

* clock from a kit buffer, the edges of the c2c output
* A backward walk shortens the mux output's low half by a tap in each period it steps: at 3.0 GHz
* out, 583 ps periods whose low half the c2c output brings to about 210 ps at slow (215 to 228 ps
* in the divider chain's slow run). The last case runs every period so.
vck rck 0 pulse(0 {vddl} 0.2n 40p 40p {thigh} {tper})
xbck clk rck vddl 0 sg13g2_buf_4

* codes and reset through kit buffers
vrst rrst 0 pwl(0 {vddl} 2n {vddl} 2.05n 0)
xbrst rst rrst vddl 0 sg13g2_buf_1
vn0 rn0 0 {(nd-2*floor(nd/2))*vddl}
vn1 rn1 0 {(floor(nd/2)-2*floor(nd/4))*vddl}
vn2 rn2 0 {(floor(nd/4)-2*floor(nd/8))*vddl}
vn3 rn3 0 {floor(nd/8)*vddl}
vci rci 0 {ci*vddl}
xbn0 n0 rn0 vddl 0 sg13g2_buf_1
xbn1 n1 rn1 vddl 0 sg13g2_buf_1
xbn2 n2 rn2 vddl 0 sg13g2_buf_1
xbn3 n3 rn3 vddl 0 sg13g2_buf_1
xbci cin rci vddl 0 sg13g2_buf_1

xdut vddl 0 clk rst n0 n1 n2 n3 cin div adv counter

* loads: the accumulator on adv, the detector's input on div
xacc vddl 0 adv rst 0 0 0 s0 s1 s2 co accum
xcw1 div 0 cparasitic c=20f

.control
set num_threads=1
alterparam nd=7
alterparam ci=0
reset
tran 10p 40n uic
meas tran t1 when v(div)=0.6 rise=2
meas tran t2 when v(div)=0.6 rise=3
let tw = t2 - 1.9/1.5e9
meas tran ta when v(adv)=0.6 fall=1 td=$&tw
let cycles = (t2 - t1)*1.5e9
let lead = (t2 - ta)*1.5e9
echo div_cycles_n7_c0 = $&cycles
meas tran advpk max v(adv) from=$&tw to=$&t2
echo adv_lead_cycles_n7_c0 = $&lead
echo adv_peak_v_n7_c0 = $&advpk
alterparam nd=7
alterparam ci=1
reset
tran 10p 40n uic
meas tran t1 when v(div)=0.6 rise=2
meas tran t2 when v(div)=0.6 rise=3
let tw = t2 - 1.9/1.5e9
meas tran ta when v(adv)=0.6 fall=1 td=$&tw
let cycles = (t2 - t1)*1.5e9
let lead = (t2 - ta)*1.5e9
echo div_cycles_n7_c1 = $&cycles
echo adv_lead_cycles_n7_c1 = $&lead
alterparam nd=15
alterparam ci=0
reset
tran 10p 40n uic
meas tran t1 when v(div)=0.6 rise=2
meas tran t2 when v(div)=0.6 rise=3
let tw = t2 - 1.9/1.5e9
meas tran ta when v(adv)=0.6 fall=1 td=$&tw
let cycles = (t2 - t1)*1.5e9
let lead = (t2 - ta)*1.5e9
echo div_cycles_n15_c0 = $&cycles
echo adv_lead_cycles_n15_c0 = $&lead
alterparam nd=15
alterparam ci=1
reset
tran 10p 40n uic
meas tran t1 when v(div)=0.6 rise=2
meas tran t2 when v(div)=0.6 rise=3
let tw = t2 - 1.9/1.5e9
meas tran ta when v(adv)=0.6 fall=1 td=$&tw
let cycles = (t2 - t1)*1.5e9
let lead = (t2 - ta)*1.5e9
echo div_cycles_n15_c1 = $&cycles
echo adv_lead_cycles_n15_c1 = $&lead
* walked clock: every period 583 ps, low about 210 ps; Ndiv 7 with the carry counts 8 of them
alterparam nd=7
alterparam ci=1
alterparam tper=583p
alterparam thigh=333p
reset
tran 10p 40n uic
meas tran t1 when v(div)=0.6 rise=2
meas tran t2 when v(div)=0.6 rise=3
let cycles = (t2 - t1)/583e-12
echo div_cycles_n7_c1_walked = $&cycles
.endc
.end
