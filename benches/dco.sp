dco bench: every band at the lowest and highest fine code, sixteen bands a run; then the start from the supply ramp
.options rshunt=1e12
.param quarter=0 top=0 window=2.65n start=60n
* the settle run: supplies ramp from zero, the code is held at bandc and finec
.param settle=0 bandc=0 finec=0
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}

* from zero in 2 ns in every run: with flat supplies the operating point of one band run failed at
* fast, and the DCO is within 100 ppm 33.5 ns after the ramp, before the first window
vcc vcc 0 pwl(0 0 2n {vdd})
vccd vccd 0 pwl(0 0 2n {vdd})
vddl vddl 0 pwl(0 0 2n {vddl})

* bias block; the outputs this bench does not use go into diodes like their consumers'
xbias vcc 0 0 ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd bias
xmd1 ibdl ibdl 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd2 ibdet ibdet 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd3 ibmux ibmux 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd4 ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd5 ibpd ibpd 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* oscillator on its own supply, so that its current reads apart
xdco vccd vddl 0 pd ibdco band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dcop dcon dco
* route to both loads
xcw1 dcop 0 cparasitic c=5f
xcw2 dcon 0 cparasitic c=5f

* its loads in the loop: the output buffer into 100 fF a side, and the prescaler into the
* delay line's first input pair
xob vcc 0 0 ibbuf dcop dcon outp outn outbuf
xcop outp 0 cap_cmim w=8.165u l=8.165u
xcon outn 0 cap_cmim w=8.165u l=8.165u
xpre vcc 0 0 ibpre dcop dcon prep pren prescaler
xcw3 prep 0 cparasitic c=15f
xcw4 pren 0 cparasitic c=15f

* power-down held low
vpd rpd 0 0
xbpd pd rpd vddl 0 sg13g2_buf_1

* codes: band bits 0 to 3 count through sixteen bands, one a window, after the start-up time;
* bits 4 and 5 pick the run's quarter of the bands, and the fine bits are all low or all high.
* Each bit's edges sit 3 ps after the one below, so that no two sources share a breakpoint.
* In the settle run every bit holds its level of bandc and finec.
.param hold0={settle*bit(bandc, 0)*vddl} hold1={settle*bit(bandc, 1)*vddl}
.param hold2={settle*bit(bandc, 2)*vddl} hold3={settle*bit(bandc, 3)*vddl}
vb0 rb0 0 pulse({hold0} {(1-settle)*vddl+hold0} {start+window-25p} 50p 50p {window-50p} {2*window})
vb1 rb1 0 pulse({hold1} {(1-settle)*vddl+hold1} {start+2*window-22p} 50p 50p {2*window-50p} {4*window})
vb2 rb2 0 pulse({hold2} {(1-settle)*vddl+hold2} {start+4*window-19p} 50p 50p {4*window-50p} {8*window})
vb3 rb3 0 pulse({hold3} {(1-settle)*vddl+hold3} {start+8*window-16p} 50p 50p {8*window-50p} {16*window})
vb4 rb4 0 {((1-settle)*(quarter-2*floor(quarter/2)) + settle*bit(bandc, 4))*vddl}
vb5 rb5 0 {((1-settle)*floor(quarter/2) + settle*bit(bandc, 5))*vddl}
xbb0 band0 rb0 vddl 0 sg13g2_buf_1
xbb1 band1 rb1 vddl 0 sg13g2_buf_1
xbb2 band2 rb2 vddl 0 sg13g2_buf_1
xbb3 band3 rb3 vddl 0 sg13g2_buf_1
xbb4 band4 rb4 vddl 0 sg13g2_buf_1
xbb5 band5 rb5 vddl 0 sg13g2_buf_1
vf0 rf0 0 {((1-settle)*top + settle*bit(finec, 0))*vddl}
vf1 rf1 0 {((1-settle)*top + settle*bit(finec, 1))*vddl}
vf2 rf2 0 {((1-settle)*top + settle*bit(finec, 2))*vddl}
vf3 rf3 0 {((1-settle)*top + settle*bit(finec, 3))*vddl}
vf4 rf4 0 {((1-settle)*top + settle*bit(finec, 4))*vddl}
vf5 rf5 0 {((1-settle)*top + settle*bit(finec, 5))*vddl}
vf6 rf6 0 {((1-settle)*top + settle*bit(finec, 6))*vddl}
vf7 rf7 0 {((1-settle)*top + settle*bit(finec, 7))*vddl}
vf8 rf8 0 {((1-settle)*top + settle*bit(finec, 8))*vddl}
vf9 rf9 0 {((1-settle)*top + settle*bit(finec, 9))*vddl}
xbf0 fine0 rf0 vddl 0 sg13g2_buf_1
xbf1 fine1 rf1 vddl 0 sg13g2_buf_1
xbf2 fine2 rf2 vddl 0 sg13g2_buf_1
xbf3 fine3 rf3 vddl 0 sg13g2_buf_1
xbf4 fine4 rf4 vddl 0 sg13g2_buf_1
xbf5 fine5 rf5 vddl 0 sg13g2_buf_1
xbf6 fine6 rf6 vddl 0 sg13g2_buf_1
xbf7 fine7 rf7 vddl 0 sg13g2_buf_1
xbf8 fine8 rf8 vddl 0 sg13g2_buf_1
xbf9 fine9 rf9 vddl 0 sg13g2_buf_1

* eight runs, each from the supply ramp
* The first window starts 60 ns after the ramp: the DCO is settled by then, and the post script
* reads it from 36 ns after the ring starts (17 to 20 ns after the ramp at slow). Each window holds
* 0.95 ns of settling and 1.5 periods at the slow corner. The step is a fiftieth of a period at
* the fast corner but never over 6 ps: with longer steps the transient stalls ('timestep too
* small') in the prescaler and the output buffer.
* Each run also reads one period in every window at fine 0, and keeps the highest band below
* 2.975 GHz there (sband, at sflow); the runs at fine 1023 then give that band's top (sfhigh).
.control
set num_threads=1
compose quarters values 0 1 2 3 0 1 2 3
compose tops values 0 0 0 0 1 1 1 1
compose windows values 2.65n 2.2n 1.85n 1.6n 2.65n 2.2n 1.85n 1.6n
compose steps values 6p 6p 6p 4p 6p 6p 6p 4p
let index = 0
set sband = -1
set sflow = 0
set sfhigh = 0
foreach run 0 1 2 3 4 5 6 7
  let q = quarters[index]
  let f = tops[index]
  let w = windows[index]
  let h = steps[index]
  alterparam quarter = $&q
  alterparam top = $&f
  alterparam window = $&w
  reset
  let stop = 60n + 16 * w
  tran $&h $&stop
  let bandcode = (v(band0) + 2 * v(band1) + 4 * v(band2) + 8 * v(band3) + 16 * v(band4) + 32 * v(band5)) / vecmax(v(vddl))
  let finecode = v(fine0) / vecmax(v(vddl))
  wrdata dco_{$run}.txt v(dcop)-v(dcon) bandcode finecode i(vccd) v(vccd)-v(dcop)
  let vd = v(dcop) - v(dcon)
  let k = 0
  while k < 16
    let from = 60n + k * w + 0.8n
    meas tran ta when vd=0 rise=1 td=$&from
    meas tran tb when vd=0 rise=2 td=$&from
    let fk = 1 / (tb - ta)
    let bk = 16 * q + k
    if f = 0
      if fk < 2.975e9
        set sband = $&bk
        set sflow = $&fk
      end
    else
      if bk = $sband
        set sfhigh = $&fk
      end
    end
    let k = k + 1
  end
  let index = index + 1
end

* the settle run, from the supply ramp with no initial condition, 300 ns
let sf = floor(1023 * (2.975e9 - $sflow) / ($sfhigh - $sflow) + 0.5)
if sf < 0
  let sf = 0
end
if sf > 1023
  let sf = 1023
end
echo settle code: band $sband fine $&sf at fine 0 $sflow Hz, at fine 1023 $sfhigh Hz
alterparam settle = 1
alterparam bandc = $sband
alterparam finec = $&sf
reset
tran 5p 300n
let bandcode = (v(band0) + 2 * v(band1) + 4 * v(band2) + 8 * v(band3) + 16 * v(band4) + 32 * v(band5)) / vecmax(v(vddl))
let finecode = (v(fine0) + 2 * v(fine1) + 4 * v(fine2) + 8 * v(fine3) + 16 * v(fine4) + 32 * v(fine5) + 64 * v(fine6) + 128 * v(fine7) + 256 * v(fine8) + 512 * v(fine9)) / vecmax(v(vddl))
wrdata settle.txt v(dcop)-v(dcon) bandcode finecode
.endc
.end
