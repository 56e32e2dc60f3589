accum bench: eight advance pulses at Npi 3 and 5, the target and the direction read back after each
* The accumulator is a divider cycle ahead of the mux: after pulse k the target is (k - 1) Npi mod 8
* and the direction is that of the Npi registered at pulse k - 1 (the reset state, forward, after
* the first pulse).
.options rshunt=1e12
.param np=3
vddl vddl 0 {vddl}
* the CML supply is not used by this block; its source only carries the corner's value
vcc vcc 0 {vdd}

* advance pulses as the counter makes them: the low half of a 1.5 GHz clock period, every 10 ns
vck rck 0 pulse(0 {vddl} 3n 40p 40p 293p 10n)
xbck adv rck vddl 0 sg13g2_buf_2
vrst rrst 0 pwl(0 {vddl} 1n {vddl} 1.05n 0)
xbrst rst rrst vddl 0 sg13g2_buf_1
vp0 rp0 0 {(np-2*floor(np/2))*vddl}
vp1 rp1 0 {(floor(np/2)-2*floor(np/4))*vddl}
vp2 rp2 0 {floor(np/4)*vddl}
xbp0 npi0 rp0 vddl 0 sg13g2_buf_1
xbp1 npi1 rp1 vddl 0 sg13g2_buf_1
xbp2 npi2 rp2 vddl 0 sg13g2_buf_1

xdut vddl 0 adv rst npi0 npi1 npi2 tsel0 tsel1 tsel2 bwd accum

* loads: the real next blocks' input pins are two small gates each; wire and pin as capacitance
xcw1 tsel0 0 cparasitic c=5f
xcw2 tsel1 0 cparasitic c=5f
xcw3 tsel2 0 cparasitic c=5f
xcw4 bwd 0 cparasitic c=5f

.control
set num_threads=1
foreach n 3 5
  alterparam np=$n
  reset
  tran 20p 85n uic
  let errors = 0
  let target = 0
  let k = 0
  while k < 8
    let target = k*$n
    let target = target - 8*floor(target/8)
    let back = ($n ge 5)*(k ge 1)
    let at = 8n + k*10n
    meas tran s0 find v(tsel0) at=$&at
    meas tran s1 find v(tsel1) at=$&at
    meas tran s2 find v(tsel2) at=$&at
    meas tran d find v(bwd) at=$&at
    let got = (s0 gt 0.6) + 2*(s1 gt 0.6) + 4*(s2 gt 0.6)
    let errors = errors + (got ne target) + ((d gt 0.6) ne back)
    let k = k + 1
  end
  echo accum_errors_npi$n = $&errors
end
.endc
.end
