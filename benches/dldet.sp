delay-line detector bench: late and guard decisions stepped through their flips at 2.975 and 1.5 GHz
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* bias block; the outputs this bench does not use go into diodes like their consumers'
xbias vcc 0 0 ibdco ibbuf ibpre ibdl ibdet0 ibmux ibc2c ibpd bias
xmd1 ibdco ibdco 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd2 ibbuf ibbuf 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd3 ibpre ibpre 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd5 ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd6 ibpd ibpd 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* the sources of the taps: t0 a square wave, t8 and t6 the same wave span and 3/4 span later
* The span is a*tpre plus an error that changes every hold cycles after three settling cycles:
* +1, -1, +2, -2, ... steps. Each cycle's t8 and t6 edges use the error of that cycle, which
* changes while the wave is flat (a quarter period before its rising edge). A step is held for
* hold cycles, 2.7 ns, so that the CMOS outputs have settled when the post script reads them.
* trim moves t8's source so that the late steps centre on zero error at the taps.
.param tpre=672p a=1 step=0.25p hold=4 trim=0
.func sq(x) {0.3*(min(max(x/40p, 0), 1) - min(max((x - tpre/2)/40p, 0), 1))}
.func cyc(t, d) {floor((t - 100p - d + tpre/4)/tpre)}
.func idx(n) {floor((n - 3)/hold)}
.func err(n) {n < 3 ? 0 : step*(floor(idx(n)/2) + 1)*(1 - 2*(idx(n) - 2*floor(idx(n)/2)))}
.func wave(t, d, k) {sq(t - 100p - d - k*err(cyc(t, d)) - cyc(t, d)*tpre)}
vs0p s0p 0 pulse({vdd-0.3} {vdd} 100p 40p 40p {tpre/2-40p} {tpre})
vs0n s0n 0 pulse({vdd} {vdd-0.3} 100p 40p 40p {tpre/2-40p} {tpre})
bs6p s6p 0 v = {vdd-0.3} + wave(time, 0.75*a*tpre, 0.75)
bs6n s6n 0 v = {vdd} - wave(time, 0.75*a*tpre, 0.75)
bs8p s8p 0 v = {vdd-0.3} + wave(time, a*tpre - trim, 1)
bs8n s8n 0 v = {vdd} - wave(time, a*tpre - trim, 1)

* three taps: copies of a delay-line stage, each with the loads of a line tap, fed a span apart
* The stages' control lines sit where the line has them near 672 ps (D = 2): 127.5 uA in
* the input pairs and 86 uA in each cross-pair half.
xga ibdl ibdl 0 0 sg13_hv_nmos w=7.84u l=1u ng=1 as=2.7p ad=2.7p ps=16.4u pd=16.4u
xgb ibmux ibmux 0 0 sg13_hv_nmos w=5.8u l=1u ng=1 as=2p ad=2p ps=12.4u pd=12.4u
xs0 vcc 0 ibdl ibmux s0p s0n t0p t0n tapstage
xs6 vcc 0 ibdl ibmux s6p s6n t6p t6n tapstage
xs8 vcc 0 ibdl ibmux s8p s8n t8p t8n tapstage
xl0 vcc 0 ibdl ibpre t0p t0n taploads
xl6 vcc 0 ibdl ibpre t6p t6n taploads
xl8 vcc 0 ibdl ibpre t8p t8n taploads

* the line's stage, as analog/dline.sp draws it
.subckt tapstage vcc vss ga gb inp inn outp outn
xq1 outn inp e1 vss npn13G2 Nx=2 selft=0
xq2 outp inn e1 vss npn13G2 Nx=2 selft=0
xq3 outn outp e2a vss npn13G2 Nx=1 selft=0
xq4 outp outn e2b vss npn13G2 Nx=1 selft=0
xre e2a e2b vss rppd w=1u l=4.9u b=0
xr1 vcc outp vss rppd w=2u l=7.5u b=0
xr2 vcc outn vss rppd w=2u l=7.5u b=0
xm1 e1 ga vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xm2 e2a gb vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xm3 e2b gb vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xcw1 outp vss cparasitic c=5f
xcw2 outn vss cparasitic c=5f
xcw3 e1 vss cparasitic c=2f
xcw4 e2a vss cparasitic c=1f
xcw5 e2b vss cparasitic c=1f
.ends tapstage

* a tap's other loads: the next stage's input pair on its own loads, a phase-mux input
.subckt taploads vcc vss ga ib tp tn
xqd1 dn tp ed vss npn13G2 Nx=2 selft=0
xqd2 dp tn ed vss npn13G2 Nx=2 selft=0
xrd1 vcc dp vss rppd w=2u l=7.5u b=0
xrd2 vcc dn vss rppd w=2u l=7.5u b=0
xmd ed ga vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xqm1 vcc tp arm vss npn13G2 Nx=1 selft=0
xqm2 vcc tn arm vss npn13G2 Nx=1 selft=0
xmm3 arm ib vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcw1 dp vss cparasitic c=2f
xcw2 dn vss cparasitic c=2f
xcw3 ed vss cparasitic c=2f
xcw4 arm vss cparasitic c=2f
xcw5 tp vss cparasitic c=4f
xcw6 tn vss cparasitic c=4f
.ends taploads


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

* six runs: 2.975 GHz (tpre 672 ps) and 1.5 GHz (1333 ps), each with the span near tpre (late)
* and near 2/3 and 4/3 tpre (guard's two flips); three settling cycles, then the steps: late
* at 2.975 GHz in 0.25 ps steps to +-1.5 ps, at 1.5 GHz in 1 ps steps to +-4 ps; guard in steps of
* 16 ps of span (12 ps at t6) to +-48 and +-32 ps. Each step is held 2.7 ns.
* Each run's taps and decisions go to its own file, dldet_RUN, for benches/dldet_post.py, which
* reads every error at the taps (t8 or t6 against t0's nearest edge), so the detector's own loads
* on the taps are inside the measurement, and prints late_flip_ps and wrong_decisions.
compose tpres values 672e-12 672e-12 672e-12 1333e-12 1333e-12 1333e-12
compose as values 1 0.6666667 1.3333333 1 0.6666667 1.3333333
compose steps values 0.25e-12 16e-12 16e-12 1e-12 16e-12 16e-12
compose holds values 4 4 4 2 2 2
compose counts values 12 6 6 8 4 4
let k = 0
let tstop = 0
let tp = 0
let av = 0
let sv = 0
let hv = 0
let tfrom = 0
let skew = 0
compose trims values 0 0

* tap skew at each period: the detector loads t0 and t8 unequally, so t8's source is moved by
* the skew of its tap against t0's at zero error before the late steps
foreach tpx 672e-12 1333e-12
  alterparam tpre = $tpx
  alterparam a = 1
  alterparam step = 0
  alterparam trim = 0
  reset
  let tstop = 6 * $tpx
  tran 5p $&tstop 0 5p
  let tfrom = 4.5 * $tpx
  meas tran t8x when v(t8p)=v(t8n) rise=1 td=$&tfrom
  let tfrom = t8x - $tpx / 2
  meas tran t0x when v(t0p)=v(t0n) rise=1 td=$&tfrom
  let trims[k] = t8x - t0x
  let k = k + 1
end
let skew = trims[0] * 1e12
echo tap_skew_672_ps = $&skew
let skew = trims[1] * 1e12
echo tap_skew_1333_ps = $&skew
let k = 0
foreach run late672 glow672 ghigh672 late1333 glow1333 ghigh1333
  let tp = tpres[k]
  let av = as[k]
  let sv = steps[k]
  let hv = holds[k]
  alterparam hold = $&hv
  alterparam tpre = $&tp
  alterparam a = $&av
  alterparam step = $&sv
  let sv = 0
  if k = 0
    let sv = trims[0]
  end
  if k = 3
    let sv = trims[1]
  end
  alterparam trim = $&sv
  reset
  let tstop = 100e-12 + (3 + counts[k] * holds[k] + as[k] + 1.2) * tpres[k]
  tran 5p $&tstop 0 5p
  wrdata dldet_$run v(t0p)-v(t0n) v(t6p)-v(t6n) v(t8p)-v(t8n) v(late) v(guard) v(vddl)
  if k = 0
    meas tran isup avg i(vsup) from=2n to=$&tstop
    meas tran iib avg i(vsib) from=2n to=$&tstop
    let current = (isup + iib) * 1e3
    echo current_ma = $&current
  end
  let k = k + 1
end
.endc
.end
