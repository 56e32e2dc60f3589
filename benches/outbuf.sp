outbuf: duty cycle and swing at 3.0 GHz into 100 fF per side, driven by a CML source standing in for the DCO

.param period = {1/3.0g}
.param edge = 40p

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vpdcode pdcode 0 0
xbpd pd pdcode vddl 0 sg13g2_buf_1

* CML source: 300 mV from vcc with 40 ps edges, through the 300 ohm of a DCO collector load
vsrcp srcp 0 pulse({vdd-0.3} {vdd} 0 {edge} {edge} {period/2-edge} {period})
vsrcn srcn 0 pulse({vdd} {vdd-0.3} 0 {edge} {edge} {period/2-edge} {period})
xrsp srcp inp 0 rppd w=1u l=1.02u b=0
xrsn srcn inn 0 rppd w=1u l=1.02u b=0

xbias vcc 0 pd ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd bias
xd1 ibdco ibdco 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd3 ibpre ibpre 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd4 ibdl ibdl 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd5 ibdet ibdet 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd6 ibmux ibmux 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd7 ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd8 ibpd ibpd 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* supply_a sensor for the buffer alone
vsvcc vcc vccbuf 0
xdut vccbuf 0 pd ibbuf inp inn outp outn outbuf

* 100 fF per side at the pins
xcp outp 0 cap_cmim w=8.1u l=8.1u
xcn outn 0 cap_cmim w=8.1u l=8.1u

xcw1 srcp 0 cparasitic c=2f
xcw2 srcn 0 cparasitic c=2f
xcw3 pdcode 0 cparasitic c=2f

.control
set num_threads=1
* 0.1 ps output step for the duty average, 5 ps largest time step
* The output pair's self-heating settles with an 11 ns time constant from the unequal
* start: 110 cycles pass before the 24 that are measured.
tran 0.1p 45n 0 5p
let vd = v(outp) - v(outn)
meas tran start_s when vd=0 rise=110
meas tran stop_s when vd=0 rise=134
meas tran vdmax_v max vd from=$&start_s to=$&stop_s
meas tran vdmin_v min vd from=$&start_s to=$&stop_s
meas tran outmax_v max v(outp) from=$&start_s to=$&stop_s
meas tran outmin_v min v(outp) from=$&start_s to=$&stop_s
meas tran supply_a avg i(vsvcc) from=$&start_s to=$&stop_s
let f_ghz = 24 / (stop_s - start_s) / 1e9
let swing_mv = min(vdmax_v, -vdmin_v) * 1e3
let single_mv = (outmax_v - outmin_v) * 1e3
let buffer_ma = supply_a * 1e3
print f_ghz swing_mv single_mv buffer_ma
set from = $&start_s
set to = $&stop_s
linearize vd
let high = vd gt 0
meas tran share avg high from=$from to=$to
let duty_pct = share * 100
print duty_pct
.endc

.end
