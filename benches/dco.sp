dco bench: every band at the lowest and highest fine code, sixteen bands a run
.options rshunt=1e12
.param quarter=0 top=0 window=2.65n start=4.5n

vcc vcc 0 {vdd}
vccd vccd 0 {vdd}
vddl vddl 0 {vddl}

* bias block; the outputs this bench does not use go into diodes like their consumers'
xbias vcc 0 0 ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd bias
xmd1 ibdl ibdl 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd2 ibdet ibdet 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd3 ibmux ibmux 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd4 ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd5 ibpd ibpd 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* oscillator on its own supply, so that its current reads apart
xdco vccd vddl 0 pd ibdco band0 band1 band2 band3 band4 band5
+ fine fine fine fine fine fine fine fine fine fine dcop dcon dco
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
vb0 rb0 0 pulse(0 {vddl} {start+window-25p} 50p 50p {window-50p} {2*window})
vb1 rb1 0 pulse(0 {vddl} {start+2*window-22p} 50p 50p {2*window-50p} {4*window})
vb2 rb2 0 pulse(0 {vddl} {start+4*window-19p} 50p 50p {4*window-50p} {8*window})
vb3 rb3 0 pulse(0 {vddl} {start+8*window-16p} 50p 50p {8*window-50p} {16*window})
vb4 rb4 0 {(quarter-2*floor(quarter/2))*vddl}
vb5 rb5 0 {floor(quarter/2)*vddl}
vf rf 0 {top*vddl}
xbb0 band0 rb0 vddl 0 sg13g2_buf_1
xbb1 band1 rb1 vddl 0 sg13g2_buf_1
xbb2 band2 rb2 vddl 0 sg13g2_buf_1
xbb3 band3 rb3 vddl 0 sg13g2_buf_1
xbb4 band4 rb4 vddl 0 sg13g2_buf_1
xbb5 band5 rb5 vddl 0 sg13g2_buf_1
* the fine code is held for a whole run, so one buffer drives all ten fine bits
xbf fine rf vddl 0 sg13g2_buf_1

* eight runs, each from its own operating point
* The ring starts from the prescaler's free-running swing within 4 ns. Each window then holds
* 0.95 ns of settling and 1.5 periods at the slow corner. The step is a fiftieth of a period at
* the fast corner but never over 6 ps: with longer steps the transient stalls ('timestep too
* small') in the prescaler and the output buffer.
.control
set num_threads=1
compose quarters values 0 1 2 3 0 1 2 3
compose tops values 0 0 0 0 1 1 1 1
compose windows values 2.65n 2.2n 1.85n 1.6n 2.65n 2.2n 1.85n 1.6n
compose steps values 6p 6p 6p 4p 6p 6p 6p 4p
let index = 0
foreach run 0 1 2 3 4 5 6 7
  let q = quarters[index]
  let f = tops[index]
  let w = windows[index]
  let h = steps[index]
  alterparam quarter = $&q
  alterparam top = $&f
  alterparam window = $&w
  reset
  let stop = 4.5n + 16 * w
  tran $&h $&stop
  let bandcode = (v(band0) + 2 * v(band1) + 4 * v(band2) + 8 * v(band3) + 16 * v(band4) + 32 * v(band5)) / v(vddl)
  let finecode = v(fine) / v(vddl)
  wrdata dco_{$run}.txt v(dcop)-v(dcon) bandcode finecode i(vccd) v(vccd)-v(dcop)
  let index = index + 1
end
.endc
.end
