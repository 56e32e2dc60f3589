fcount bench: 0.2 us of a 1.75 GHz clock, the band-search count at the fast end
.options rshunt=1e12
vddl vddl 0 {vddl}
* the CML supply is not used by this block; its source only carries the corner's value
vcc vcc 0 {vdd}

* clock from a kit buffer; window opened by the logic's enable after a clear
vck rck 0 pulse(0 {vddl} 0.3n 40p 40p 246p 571.4p)
xbck clk rck vddl 0 sg13g2_buf_4
vclr rclr 0 pwl(0 {vddl} 5n {vddl} 5.05n 0)
xbclr clr rclr vddl 0 sg13g2_buf_1
ven ren 0 pwl(0 0 10.02n 0 10.07n {vddl} 210.02n {vddl} 210.07n 0)
xben en ren vddl 0 sg13g2_buf_1

xdut vddl 0 clk en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 fcount

* loads: logic input pins
xcw0 q0 0 cparasitic c=5f
xcw1 q1 0 cparasitic c=5f
xcw2 q2 0 cparasitic c=5f
xcw3 q3 0 cparasitic c=5f
xcw4 q4 0 cparasitic c=5f
xcw5 q5 0 cparasitic c=5f
xcw6 q6 0 cparasitic c=5f
xcw7 q7 0 cparasitic c=5f
xcw8 q8 0 cparasitic c=5f
xcw9 q9 0 cparasitic c=5f

.control
set num_threads=1
tran 20p 215n uic
let count = 0
let k = 9
while k >= 0
  meas tran b find v(q$&k) at=214n
  let count = 2*count + (b gt 0.6)
  let k = k - 1
end
echo fcount_count = $&count
.endc
.end
