delay-line detector bench: late and guard either side of Tpre, 2/3 Tpre and 4/3 Tpre; flip points
.param tpre=672p span=672p
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* bias block; the outputs this bench does not use go into diodes like their consumers'
xbias vcc 0 0 ibdco ibbuf ibpre ibdl ibdet0 ibmux ibc2c ibpd bias
xmd1 ibdco ibdco 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd2 ibbuf ibbuf 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd3 ibpre ibpre 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd4 ibmux ibmux 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd5 ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd6 ibpd ibpd 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* three taps: CML stages with a tap's load and edges, fed a tap apart from ideal timing
* t6 comes 3/4 of the span after t0, as on a line of equal stages.
xmt ibdl ibdl 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
vs0p s0p 0 pulse({vdd-0.32} {vdd} 100p 40p 40p {tpre/2-40p} {tpre})
vs0n s0n 0 pulse({vdd} {vdd-0.32} 100p 40p 40p {tpre/2-40p} {tpre})
vs6p s6p 0 pulse({vdd-0.32} {vdd} {100p+0.75*span} 40p 40p {tpre/2-40p} {tpre})
vs6n s6n 0 pulse({vdd} {vdd-0.32} {100p+0.75*span} 40p 40p {tpre/2-40p} {tpre})
vs8p s8p 0 pulse({vdd-0.32} {vdd} {100p+span} 40p 40p {tpre/2-40p} {tpre})
vs8n s8n 0 pulse({vdd} {vdd-0.32} {100p+span} 40p 40p {tpre/2-40p} {tpre})
xq0a t0n s0p e0 0 npn13G2 Nx=1 selft=0
xq0b t0p s0n e0 0 npn13G2 Nx=1 selft=0
xq6a t6n s6p e6 0 npn13G2 Nx=1 selft=0
xq6b t6p s6n e6 0 npn13G2 Nx=1 selft=0
xq8a t8n s8p e8 0 npn13G2 Nx=1 selft=0
xq8b t8p s8n e8 0 npn13G2 Nx=1 selft=0
xm0 e0 ibdl 0 0 sg13_hv_nmos w=12u l=2u ng=2 as=4.1p ad=2.3p ps=25.4u pd=12.8u
xm6 e6 ibdl 0 0 sg13_hv_nmos w=12u l=2u ng=2 as=4.1p ad=2.3p ps=25.4u pd=12.8u
xm8 e8 ibdl 0 0 sg13_hv_nmos w=12u l=2u ng=2 as=4.1p ad=2.3p ps=25.4u pd=12.8u
xr0a vcc t0p 0 rppd w=2u l=7u b=0
xr0b vcc t0n 0 rppd w=2u l=7u b=0
xr6a vcc t6p 0 rppd w=2u l=7u b=0
xr6b vcc t6n 0 rppd w=2u l=7u b=0
xr8a vcc t8p 0 rppd w=2u l=7u b=0
xr8b vcc t8n 0 rppd w=2u l=7u b=0
xc0a t0p 0 cap_cmim w=5u l=5u
xc0b t0n 0 cap_cmim w=5u l=5u
xc6a t6p 0 cap_cmim w=5u l=5u
xc6b t6n 0 cap_cmim w=5u l=5u
xc8a t8p 0 cap_cmim w=5u l=5u
xc8b t8n 0 cap_cmim w=5u l=5u
xcw1 e0 0 cparasitic c=2f
xcw2 e6 0 cparasitic c=2f
xcw3 e8 0 cparasitic c=2f

* detector, its supply and bias through sense sources, into the logic's input loads
vsup vcc vccd 0
vsib ibdet0 ibdet 0
xdut vccd vddl 0 0 ibdet t0p t0n t6p t6n t8p t8n late guard dldet
xll ql late vddl 0 sg13g2_buf_1
xlg qg guard vddl 0 sg13g2_buf_1
xcw4 ql 0 cparasitic c=2f
xcw5 qg 0 cparasitic c=2f

.control
set num_threads=1

* every vector the runs share is made before the first analysis, in the constant plot
compose ks values 1 1 1 1 0.6666667 0.6666667 1.3333333 1.3333333
compose ds values (-5e-12) (-3e-12) 3e-12 5e-12 (-10e-12) 10e-12 (-10e-12) 10e-12
compose ends values 672e-12 448e-12 896e-12
let errors = 0
let i = 0
let j = 0
let sp = 0
let tstop = 0
let tread = 0
let phase = 0
let want = 0
let late = 0
let guard = 0
let lo = 0
let hi = 0
let mid = 0
let flip = 0

* decisions: a case is wrong when late or guard differs from t0 at t8's or t6's rising edge;
* half of vddl splits 0 from 1
foreach tp 672e-12 1333e-12
  let i = 0
  while i < 8
    let sp = $tp * ks[i] + ds[i]
    alterparam tpre = $tp
    alterparam span = $&sp
    reset
    let tstop = 10 * $tp
    tran 5p $&tstop
    let tread = 9.9 * $tp
    meas tran vl find v(late) at=$&tread
    meas tran vg find v(guard) at=$&tread
    meas tran vh find v(vddl) at=$&tread
    let phase = sp / $tp - floor(sp / $tp)
    let want = phase lt 0.5
    let late = vl gt vh / 2
    if late <> want
      let errors = errors + 1
    end
    let phase = 0.75 * sp / $tp - floor(0.75 * sp / $tp)
    let want = phase lt 0.5
    let guard = vg gt vh / 2
    if guard <> want
      let errors = errors + 1
    end
    let i = i + 1
  end
end
echo errors = $&errors
meas tran isup avg i(vsup) from=2n to=12n
meas tran iib avg i(vsib) from=2n to=12n
let current = (isup + iib) * 1e3
echo current_ma = $&current

* flip points at 2.975 GHz by halving a 128 ps window seven times: late near Tpre, guard near
* 2/3 and 4/3 Tpre; each printed as span minus its nominal point
alterparam tpre = 672e-12
let j = 0
while j < 3
  let lo = ends[j] - 64e-12
  let hi = ends[j] + 64e-12
  let i = 0
  while i < 7
    let mid = (lo + hi) / 2
    alterparam span = $&mid
    reset
    tran 5p 6.72n
    meas tran vl find v(late) at=6.65n
    meas tran vg find v(guard) at=6.65n
    meas tran vh find v(vddl) at=6.65n
    let late = vl gt vh / 2
    let guard = vg gt vh / 2
    if j = 0
      let flip = late
    end
    if j = 1
      let flip = 1 - guard
    end
    if j = 2
      let flip = guard
    end
    if flip
      let hi = mid
    else
      let lo = mid
    end
    let i = i + 1
  end
  let flip = ((lo + hi) / 2 - ends[j]) * 1e12
  if j = 0
    echo late_flip_ps = $&flip
  end
  if j = 1
    echo guard_flip_low_ps = $&flip
  end
  if j = 2
    echo guard_flip_high_ps = $&flip
  end
  let j = j + 1
end
.endc
.end
