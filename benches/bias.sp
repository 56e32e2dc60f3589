bias: output currents into diode loads and at the compliance limits, start-up from a supply ramp, power-down

* supplies ramp from 0 V in the transient; the operating points use their dc values
vcc vcc 0 dc {vdd} pwl(0 0 1u {vdd})
vddl vddl 0 dc {vddl} pwl(0 0 1u {vddl})

* power-down code, high from 4 us to 6 us
vpdcode pdcode 0 dc 0 pwl(0 0 4u 0 '4u+100p' {vddl} 6u {vddl} '6u+100p' 0)
xbpd pd pdcode vddl 0 sg13g2_buf_1

xdut vcc 0 pd ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd bias

* consumer diodes; each series source reads the current and shifts the output to a compliance limit
vm1 ibdco d1 0
vm2 ibbuf d2 0
vm3 ibpre d3 0
vm4 ibdl d4 0
vm5 ibdet d5 0
vm6 ibmux d6 0
vm7 ibc2c d7 0
vm8 ibpd d8 0
xd1 d1 d1 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd2 d2 d2 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd3 d3 d3 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd4 d4 d4 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd5 d5 d5 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd6 d6 d6 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd7 d7 d7 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd8 d8 d8 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xcw1 d1 0 cparasitic c=2f
xcw2 d2 0 cparasitic c=2f
xcw3 d3 0 cparasitic c=2f
xcw4 d4 0 cparasitic c=2f
xcw5 d5 0 cparasitic c=2f
xcw6 d6 0 cparasitic c=2f
xcw7 d7 0 cparasitic c=2f
xcw8 d8 0 cparasitic c=2f
xcw9 pdcode 0 cparasitic c=2f

.control
set num_threads=1

* diode loads
op
let iout = vector(8)
let vdiode = vector(8)
let iout[0] = i(vm1)
let iout[1] = i(vm2)
let iout[2] = i(vm3)
let iout[3] = i(vm4)
let iout[4] = i(vm5)
let iout[5] = i(vm6)
let iout[6] = i(vm7)
let iout[7] = i(vm8)
let vdiode[0] = v(d1)
let vdiode[1] = v(d2)
let vdiode[2] = v(d3)
let vdiode[3] = v(d4)
let vdiode[4] = v(d5)
let vdiode[5] = v(d6)
let vdiode[6] = v(d7)
let vdiode[7] = v(d8)
let nominal = iout
let vdd = v(vcc)
let vddl_level = v(vddl)
let core = -i(vcc) - mean(iout) * 8
let ua = iout * 1e6
let spread = (vecmax(iout) - vecmin(iout)) / mean(iout) * 100
let ibdco_ua = ua[0]
let ibbuf_ua = ua[1]
let ibpre_ua = ua[2]
let ibdl_ua = ua[3]
let ibdet_ua = ua[4]
let ibmux_ua = ua[5]
let ibc2c_ua = ua[6]
let ibpd_ua = ua[7]
print ibdco_ua ibbuf_ua ibpre_ua ibdl_ua ibdet_ua ibmux_ua ibc2c_ua ibpd_ua
let vdiode_mean = mean(vdiode)
echo vdiode_v = $&vdiode_mean
echo spread_pct = $&spread
let core_ua = core * 1e6
echo core_ua = $&core_ua
let total_ma = -i(vcc) * 1e3
echo total_ma = $&total_ma

* lower compliance limit
let shift = 0.4 - vdiode
let shift1 = shift[0]
alter vm1 dc = $&shift1
let shift2 = shift[1]
alter vm2 dc = $&shift2
let shift3 = shift[2]
alter vm3 dc = $&shift3
let shift4 = shift[3]
alter vm4 dc = $&shift4
let shift5 = shift[4]
alter vm5 dc = $&shift5
let shift6 = shift[5]
alter vm6 dc = $&shift6
let shift7 = shift[6]
alter vm7 dc = $&shift7
let shift8 = shift[7]
alter vm8 dc = $&shift8
op
let iout = vector(8)
let iout[0] = i(vm1)
let iout[1] = i(vm2)
let iout[2] = i(vm3)
let iout[3] = i(vm4)
let iout[4] = i(vm5)
let iout[5] = i(vm6)
let iout[6] = i(vm7)
let iout[7] = i(vm8)
let vout_low_v = v(ibpd)
let imin_low_ua = vecmin(iout) * 1e6
let imax_low_ua = vecmax(iout) * 1e6
let change_low = vecmax(abs(iout / op1.nominal - 1)) * 100
print vout_low_v imin_low_ua imax_low_ua

* upper compliance limit
let shift = op1.vdd - 0.6 - op1.vdiode
let shift1 = shift[0]
alter vm1 dc = $&shift1
let shift2 = shift[1]
alter vm2 dc = $&shift2
let shift3 = shift[2]
alter vm3 dc = $&shift3
let shift4 = shift[3]
alter vm4 dc = $&shift4
let shift5 = shift[4]
alter vm5 dc = $&shift5
let shift6 = shift[5]
alter vm6 dc = $&shift6
let shift7 = shift[6]
alter vm7 dc = $&shift7
let shift8 = shift[7]
alter vm8 dc = $&shift8
op
let iout = vector(8)
let iout[0] = i(vm1)
let iout[1] = i(vm2)
let iout[2] = i(vm3)
let iout[3] = i(vm4)
let iout[4] = i(vm5)
let iout[5] = i(vm6)
let iout[6] = i(vm7)
let iout[7] = i(vm8)
let vout_high_v = v(ibpd)
let imin_high_ua = vecmin(iout) * 1e6
let imax_high_ua = vecmax(iout) * 1e6
let change_high = vecmax(abs(iout / op1.nominal - 1)) * 100
print vout_high_v imin_high_ua imax_high_ua

let compliance_pct = max(op2.change_low, change_high)
print compliance_pct
alter vm1 dc = 0
alter vm2 dc = 0
alter vm3 dc = 0
alter vm4 dc = 0
alter vm5 dc = 0
alter vm6 dc = 0
alter vm7 dc = 0
alter vm8 dc = 0

* power-down, operating point
let pdlevel = op1.vddl_level
alter vpdcode dc = $&pdlevel
op
let off_na = (i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7) + i(vm8)) / 8 * 1e9
let off_core_ua = -i(vcc) * 1e6
print off_na off_core_ua
alter vpdcode dc = 0

* start-up from the supply ramp, power-down at 4 us, restart at 6 us
tran 5n 8u
let i1 = i(vm1)
let i90 = 0.9 * op1.nominal[0]
meas tran start_a find i1 at=3.9u
meas tran start_s when i1=$&i90 rise=1
meas tran pdtail_a find i1 at=5.9u
meas tran restart_s when i1=$&i90 rise=2
meas tran restart_a find i1 at=7.9u
.endc

.end
