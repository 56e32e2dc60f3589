prescaler bench: division at the ends of the oscillator's range, output swing and duty, current
.param fdco=3.2g
* supplies ramp from zero in 2 ns, as in the product's power-up: at ff, 125 C and 2.375 V the
* bias block has no operating point that ngspice finds (crossings, fast_hot)
vcc vcc 0 pwl(0 0 2n {vdd})
vddl vddl 0 pwl(0 0 2n {vddl})

* bias block; the outputs this bench does not use go into diodes like their consumers'
xbias vcc 0 0 ibdco ibbuf ibpre0 ibdl ibdet ibmux ibc2c ibpd bias
xmd1 ibdco ibdco 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd2 ibbuf ibbuf 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd3 ibdet ibdet 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd4 ibmux ibmux 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd5 ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd6 ibpd ibpd 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* oscillator stand-in: CML levels under vcc as it ramps, 25 ps edges, behind 1 kohm like a ring stage
vph ph 0 pulse(0 1 0 25p 25p {0.5/fdco-25p} {1/fdco})
bcp sp 0 v=v(vcc)-0.33+0.33*v(ph)
bcn sn 0 v=v(vcc)-0.33*v(ph)
xrcp sp cp 0 rppd w=2u l=7.8u b=0
xrcn sn cn 0 rppd w=2u l=7.8u b=0

* prescaler, its supply and bias through sense sources
vsup vcc vccp 0
vsib ibpre0 ibpre 0
xdut vccp 0 0 ibpre cp cn pp pn prescaler

* load: the delay line at its shortest span, codes through kit buffers
vcode rcode 0 0
xbc0 dlc0 rcode vddl 0 sg13g2_buf_1
xbc1 dlc1 rcode vddl 0 sg13g2_buf_1
xbf0 dlf0 rcode vddl 0 sg13g2_buf_1
xbf1 dlf1 rcode vddl 0 sg13g2_buf_1
xbf2 dlf2 rcode vddl 0 sg13g2_buf_1
xbf3 dlf3 rcode vddl 0 sg13g2_buf_1
xbf4 dlf4 rcode vddl 0 sg13g2_buf_1
xbf5 dlf5 rcode vddl 0 sg13g2_buf_1
xbf6 dlf6 rcode vddl 0 sg13g2_buf_1
xbf7 dlf7 rcode vddl 0 sg13g2_buf_1
xbf8 dlf8 rcode vddl 0 sg13g2_buf_1
xbf9 dlf9 rcode vddl 0 sg13g2_buf_1
xdl vcc vddl 0 0 ibdl pp pn dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n dline

.control
set num_threads=1

* each run: 40 ns for the bias to settle after the ramp (within 0.1% in 31 ns at slow), then 30
* input cycles; ten output periods after settling must take 20 input periods
let worst_duty = 0
let low_swing = 1000
foreach f 0.5e9 3.2e9 5.6e9
  alterparam fdco = $f
  reset
  let tstop = 40n + 30 / $f
  let tstep = 1 / $f / 50
  let tsettle = 40n + 6 / $f
  tran $&tstep $&tstop 0 5p
  meas tran r1 when v(pp)=v(pn) rise=1 td=$&tsettle
  meas tran r2 when v(pp)=v(pn) rise=11 td=$&tsettle
  meas tran f1 when v(pp)=v(pn) fall=1 td=$&r1
  meas tran vhi max v(pp) from=$&r1 to=$&r2
  meas tran vlo min v(pp) from=$&r1 to=$&r2
  meas tran isup avg i(vsup) from=$&r1 to=$&r2
  meas tran iib avg i(vsib) from=$&r1 to=$&r2
  let ratio = (r2 - r1) * $f / 20
  let duty = (f1 - r1) / ((r2 - r1) / 10) * 100
  let swing = (vhi - vlo) * 1e3
  let ok = 0
  if abs(ratio - 1) < 1e-3
    if swing > 250
      if swing < 400
        let ok = 1
      end
    end
  end
  let dutyerr = abs(duty - 50)
  if dutyerr > worst_duty
    let worst_duty = dutyerr
  end
  if swing < low_swing
    let low_swing = swing
  end
  let current = (isup + iib) * 1e3
  if $f = 0.5e9
    echo divides_0g5 = $&ok
  end
  if $f = 3.2e9
    echo divides_3g2 = $&ok
    echo duty_3g2_pct = $&duty
    echo current_ma = $&current
  end
  if $f = 5.6e9
    echo divides_5g6 = $&ok
  end
end
echo swing_min_mv = $&low_swing
echo duty_err_max_pct = $&worst_duty
.endc
.end
