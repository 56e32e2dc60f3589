delay line bench: spans over the codes, the code and fine LSB at 672 ps and 1333 ps, coarse overlap
* a shunt on every node helps the operating point of the latches on the taps
.options rshunt=1e12
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* bias block; the outputs this bench does not use go into diodes like their consumers'
xbias vcc 0 0 ibdco ibbuf ibpre ibdl0 ibdet ibmux ibc2c ibpd bias
xmd1 ibdco ibdco 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd2 ibbuf ibbuf 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd3 ibpd ibpd 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd4 ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* oscillator stand-in at 0.8 GHz: CML levels, a ring's rounded edges, behind 1 kohm like a ring
* stage. It starts balanced, as the oscillator does at its operating point; a clock held
* switched at time zero leaves the prescaler, line and detector with no operating point.
* The prescaler period, 2.5 ns, exceeds the longest span, so each t0 edge is followed by its
* own t8 edge before the next t0 edge.
vcp sp 0 sin({vdd-0.165} 0.165 0.8g)
vcn sn 0 sin({vdd-0.165} -0.165 0.8g)
xrcp sp cp 0 rppd w=2u l=7.8u b=0
xrcn sn cn 0 rppd w=2u l=7.8u b=0

* prescaler, line and the blocks on its taps, all powered
* The line's supply and bias run through sense sources for its current.
vsup vcc vccd 0
vsib ibdl0 ibdl 0
xpre vcc 0 0 ibpre cp cn pp pn prescaler
xdl vccd vddl 0 0 ibdl pp pn dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n dline
xdet vcc vddl 0 0 ibdet t0p t0n t6p t6n t8p t8n late guard dldet
xmux vcc vddl 0 0 ibmux hold 0 0 0
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n mp mn pmux
xcw1 mp 0 cparasitic c=10f
xcw2 mn 0 cparasitic c=10f
xcw3 late 0 cparasitic c=5f
xcw4 guard 0 cparasitic c=5f

* codes through kit buffers: sixteen 9 ns windows, coarse 0..3 by fine 0, 341, 682, 1023
vhold rhold 0 {vddl}
xbhold hold rhold vddl 0 sg13g2_buf_1
vdc0 rdc0 0 pwl(0 {0*vddl} 36n {0*vddl} 36.05n {1*vddl} 72n {1*vddl} 72.05n {0*vddl} 108n {0*vddl} 108.05n {1*vddl})
vdc1 rdc1 0 pwl(0 {0*vddl} 72n {0*vddl} 72.05n {1*vddl})
vdf0 rdf0 0 pwl(0 {0*vddl} 9n {0*vddl} 9.05n {1*vddl} 18n {1*vddl} 18.05n {0*vddl} 27n {0*vddl} 27.05n {1*vddl} 36n {1*vddl} 36.05n {0*vddl} 45n {0*vddl} 45.05n {1*vddl} 54n {1*vddl} 54.05n {0*vddl} 63n {0*vddl} 63.05n {1*vddl} 72n {1*vddl} 72.05n {0*vddl} 81n {0*vddl} 81.05n {1*vddl} 90n {1*vddl} 90.05n {0*vddl} 99n {0*vddl} 99.05n {1*vddl} 108n {1*vddl} 108.05n {0*vddl} 117n {0*vddl} 117.05n {1*vddl} 126n {1*vddl} 126.05n {0*vddl} 135n {0*vddl} 135.05n {1*vddl})
vdf1 rdf1 0 pwl(0 {0*vddl} 18n {0*vddl} 18.05n {1*vddl} 36n {1*vddl} 36.05n {0*vddl} 54n {0*vddl} 54.05n {1*vddl} 72n {1*vddl} 72.05n {0*vddl} 90n {0*vddl} 90.05n {1*vddl} 108n {1*vddl} 108.05n {0*vddl} 126n {0*vddl} 126.05n {1*vddl})
vdf2 rdf2 0 pwl(0 {0*vddl} 9n {0*vddl} 9.05n {1*vddl} 18n {1*vddl} 18.05n {0*vddl} 27n {0*vddl} 27.05n {1*vddl} 36n {1*vddl} 36.05n {0*vddl} 45n {0*vddl} 45.05n {1*vddl} 54n {1*vddl} 54.05n {0*vddl} 63n {0*vddl} 63.05n {1*vddl} 72n {1*vddl} 72.05n {0*vddl} 81n {0*vddl} 81.05n {1*vddl} 90n {1*vddl} 90.05n {0*vddl} 99n {0*vddl} 99.05n {1*vddl} 108n {1*vddl} 108.05n {0*vddl} 117n {0*vddl} 117.05n {1*vddl} 126n {1*vddl} 126.05n {0*vddl} 135n {0*vddl} 135.05n {1*vddl})
vdf3 rdf3 0 pwl(0 {0*vddl} 18n {0*vddl} 18.05n {1*vddl} 36n {1*vddl} 36.05n {0*vddl} 54n {0*vddl} 54.05n {1*vddl} 72n {1*vddl} 72.05n {0*vddl} 90n {0*vddl} 90.05n {1*vddl} 108n {1*vddl} 108.05n {0*vddl} 126n {0*vddl} 126.05n {1*vddl})
vdf4 rdf4 0 pwl(0 {0*vddl} 9n {0*vddl} 9.05n {1*vddl} 18n {1*vddl} 18.05n {0*vddl} 27n {0*vddl} 27.05n {1*vddl} 36n {1*vddl} 36.05n {0*vddl} 45n {0*vddl} 45.05n {1*vddl} 54n {1*vddl} 54.05n {0*vddl} 63n {0*vddl} 63.05n {1*vddl} 72n {1*vddl} 72.05n {0*vddl} 81n {0*vddl} 81.05n {1*vddl} 90n {1*vddl} 90.05n {0*vddl} 99n {0*vddl} 99.05n {1*vddl} 108n {1*vddl} 108.05n {0*vddl} 117n {0*vddl} 117.05n {1*vddl} 126n {1*vddl} 126.05n {0*vddl} 135n {0*vddl} 135.05n {1*vddl})
vdf5 rdf5 0 pwl(0 {0*vddl} 18n {0*vddl} 18.05n {1*vddl} 36n {1*vddl} 36.05n {0*vddl} 54n {0*vddl} 54.05n {1*vddl} 72n {1*vddl} 72.05n {0*vddl} 90n {0*vddl} 90.05n {1*vddl} 108n {1*vddl} 108.05n {0*vddl} 126n {0*vddl} 126.05n {1*vddl})
vdf6 rdf6 0 pwl(0 {0*vddl} 9n {0*vddl} 9.05n {1*vddl} 18n {1*vddl} 18.05n {0*vddl} 27n {0*vddl} 27.05n {1*vddl} 36n {1*vddl} 36.05n {0*vddl} 45n {0*vddl} 45.05n {1*vddl} 54n {1*vddl} 54.05n {0*vddl} 63n {0*vddl} 63.05n {1*vddl} 72n {1*vddl} 72.05n {0*vddl} 81n {0*vddl} 81.05n {1*vddl} 90n {1*vddl} 90.05n {0*vddl} 99n {0*vddl} 99.05n {1*vddl} 108n {1*vddl} 108.05n {0*vddl} 117n {0*vddl} 117.05n {1*vddl} 126n {1*vddl} 126.05n {0*vddl} 135n {0*vddl} 135.05n {1*vddl})
vdf7 rdf7 0 pwl(0 {0*vddl} 18n {0*vddl} 18.05n {1*vddl} 36n {1*vddl} 36.05n {0*vddl} 54n {0*vddl} 54.05n {1*vddl} 72n {1*vddl} 72.05n {0*vddl} 90n {0*vddl} 90.05n {1*vddl} 108n {1*vddl} 108.05n {0*vddl} 126n {0*vddl} 126.05n {1*vddl})
vdf8 rdf8 0 pwl(0 {0*vddl} 9n {0*vddl} 9.05n {1*vddl} 18n {1*vddl} 18.05n {0*vddl} 27n {0*vddl} 27.05n {1*vddl} 36n {1*vddl} 36.05n {0*vddl} 45n {0*vddl} 45.05n {1*vddl} 54n {1*vddl} 54.05n {0*vddl} 63n {0*vddl} 63.05n {1*vddl} 72n {1*vddl} 72.05n {0*vddl} 81n {0*vddl} 81.05n {1*vddl} 90n {1*vddl} 90.05n {0*vddl} 99n {0*vddl} 99.05n {1*vddl} 108n {1*vddl} 108.05n {0*vddl} 117n {0*vddl} 117.05n {1*vddl} 126n {1*vddl} 126.05n {0*vddl} 135n {0*vddl} 135.05n {1*vddl})
vdf9 rdf9 0 pwl(0 {0*vddl} 18n {0*vddl} 18.05n {1*vddl} 36n {1*vddl} 36.05n {0*vddl} 54n {0*vddl} 54.05n {1*vddl} 72n {1*vddl} 72.05n {0*vddl} 90n {0*vddl} 90.05n {1*vddl} 108n {1*vddl} 108.05n {0*vddl} 126n {0*vddl} 126.05n {1*vddl})
xbdc0 dlc0 rdc0 vddl 0 sg13g2_buf_1
xbdc1 dlc1 rdc1 vddl 0 sg13g2_buf_1
xbdf0 dlf0 rdf0 vddl 0 sg13g2_buf_1
xbdf1 dlf1 rdf1 vddl 0 sg13g2_buf_1
xbdf2 dlf2 rdf2 vddl 0 sg13g2_buf_1
xbdf3 dlf3 rdf3 vddl 0 sg13g2_buf_1
xbdf4 dlf4 rdf4 vddl 0 sg13g2_buf_1
xbdf5 dlf5 rdf5 vddl 0 sg13g2_buf_1
xbdf6 dlf6 rdf6 vddl 0 sg13g2_buf_1
xbdf7 dlf7 rdf7 vddl 0 sg13g2_buf_1
xbdf8 dlf8 rdf8 vddl 0 sg13g2_buf_1
xbdf9 dlf9 rdf9 vddl 0 sg13g2_buf_1

.control
set num_threads=1

* every vector the runs share is made before the first analysis, in the constant plot
let table = vector(16)
let fines = vector(4)
let fines[1] = 341
let fines[2] = 682
let fines[3] = 1023
let targets = vector(2)
let targets[0] = 672
let targets[1] = 1333
let chosen = vector(2)
let codes = vector(4)
let spans = vector(4)
let w = 0
let n = 0
let c = 0
let k = 0
let m = 0
let b = 0
let tp = 0
let span = 0
let overlap = 1000
let vl = 0
let best = 0
let pick = 0
let fine = 0
let code = 0
let margin = 0
let bit = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0

* A span runs from the first rising t0 edge 4 ns into a window through each tap's next rising
* edge in turn; chaining the taps keeps the count right whatever the span.
tran 10p 144n
meas tran vl find v(vddl) at=1n
meas tran isup avg i(vsup) from=40n to=44n
meas tran iib avg i(vsib) from=40n to=44n
let current = -(isup + iib) * 1e3
echo current_ma = $&current
foreach cr 0 1 2 3
  foreach fc 0 341 682 1023
    let tp = w * 9e-9 + 4e-9
    meas tran e0 when v(t0p)=v(t0n) rise=1 td=$&tp
    let tp = e0
    meas tran e1 when v(t1p)=v(t1n) rise=1 td=$&tp
    let tp = e1
    meas tran e2 when v(t2p)=v(t2n) rise=1 td=$&tp
    let tp = e2
    meas tran e3 when v(t3p)=v(t3n) rise=1 td=$&tp
    let tp = e3
    meas tran e4 when v(t4p)=v(t4n) rise=1 td=$&tp
    let tp = e4
    meas tran e5 when v(t5p)=v(t5n) rise=1 td=$&tp
    let tp = e5
    meas tran e6 when v(t6p)=v(t6n) rise=1 td=$&tp
    let tp = e6
    meas tran e7 when v(t7p)=v(t7n) rise=1 td=$&tp
    let tp = e7
    meas tran e8 when v(t8p)=v(t8n) rise=1 td=$&tp
    let span = (e8 - e0) * 1e12
    let table[w] = span
    echo span_c{$cr}_f{$fc}_ps = $&span
    let w = w + 1
  end
end
echo span_min_ps = $&table[0]
echo span_max_ps = $&table[15]

* coarse overlap: the top of each range over the bottom of the next
let c = 0
while c < 3
  let margin = (table[4*c+3] / table[4*c+4] - 1) * 100
  if margin < overlap
    let overlap = margin
  end
  let c = c + 1
end
echo overlap_min_pct = $&overlap

* the code for each target: the range whose interpolated fine code lies furthest from both rails
while n < 2
  let best = -1
  let c = 0
  while c < 4
    let k = 0
    while k < 3
      if table[4*c+k] <= targets[n]
        if table[4*c+k+1] > targets[n]
          let fine = fines[k] + (targets[n] - table[4*c+k]) / (table[4*c+k+1] - table[4*c+k]) * 341
          let margin = fine
          if 1023 - fine < margin
            let margin = 1023 - fine
          end
          if margin > best
            let best = margin
            let pick = c
            let code = floor(fine + 0.5)
          end
        end
      end
      let k = k + 1
    end
    let c = c + 1
  end
  let chosen[n] = pick
  let codes[2*n] = code - 16
  let codes[2*n+1] = code + 16
  let n = n + 1
end

* fine LSB: four more windows, 16 codes either side of each code found
let b = 0
while b < 2
  let v0 = floor(chosen[0] / 2^b) % 2 * vl
  let v2 = floor(chosen[1] / 2^b) % 2 * vl
  alter @vdc$&b[pwl] = [ 0 $&v0 18n $&v0 18.05n $&v2 ]
  let b = b + 1
end
let b = 0
while b < 10
  let v0 = floor(codes[0] / 2^b) % 2 * vl
  let v1 = floor(codes[1] / 2^b) % 2 * vl
  let v2 = floor(codes[2] / 2^b) % 2 * vl
  let v3 = floor(codes[3] / 2^b) % 2 * vl
  alter @vdf$&b[pwl] = [ 0 $&v0 9n $&v0 9.05n $&v1 18n $&v1 18.05n $&v2 27n $&v2 27.05n $&v3 ]
  let b = b + 1
end
tran 10p 36n
let w = 0
while w < 4
  let tp = w * 9e-9 + 4e-9
  meas tran e0 when v(t0p)=v(t0n) rise=1 td=$&tp
  let tp = e0
  meas tran e1 when v(t1p)=v(t1n) rise=1 td=$&tp
  let tp = e1
  meas tran e2 when v(t2p)=v(t2n) rise=1 td=$&tp
  let tp = e2
  meas tran e3 when v(t3p)=v(t3n) rise=1 td=$&tp
  let tp = e3
  meas tran e4 when v(t4p)=v(t4n) rise=1 td=$&tp
  let tp = e4
  meas tran e5 when v(t5p)=v(t5n) rise=1 td=$&tp
  let tp = e5
  meas tran e6 when v(t6p)=v(t6n) rise=1 td=$&tp
  let tp = e6
  meas tran e7 when v(t7p)=v(t7n) rise=1 td=$&tp
  let tp = e7
  meas tran e8 when v(t8p)=v(t8n) rise=1 td=$&tp
  let spans[w] = (e8 - e0) * 1e12
  let w = w + 1
end
let lsb = (spans[1] - spans[0]) / 32
let fine = codes[0] + (672 - spans[0]) / lsb
echo coarse_672 = $&chosen[0]
echo fine_672 = $&fine
echo lsb_ps_672 = $&lsb
let lsb = (spans[3] - spans[2]) / 32
let fine = codes[2] + (1333 - spans[2]) / lsb
echo coarse_1333 = $&chosen[1]
echo fine_1333 = $&fine
echo lsb_ps_1333 = $&lsb
.endc
.end
