c2c bench: a 1.5 GHz CML clock with one 250 ps pulse, into the clock net of the divider
.options rshunt=1e12

* supplies ramp from zero; the bias block's start-up then takes up to 100 ns, so the clock
* starts at 150 ns
vcc vcc 0 pwl(0 0 2n {vdd})
vddl vddl 0 pwl(0 0 2n {vddl})

* bias block; the outputs this bench does not use go into diodes like their consumers'
xbias vcc 0 0 ib1 ib2 ib3 ib4 ib5 ib6 ib ib8 bias
xmd1 ib1 ib1 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd2 ib2 ib2 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd3 ib3 ib3 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd4 ib4 ib4 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd5 ib5 ib5 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmd8 ib8 ib8 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* CML source: 30 ps edges behind 1 kohm, like the mux output; delays are taken from the source
vsp sp 0 pwl(0p 0 2000p {vdd-0.33} 150385p {vdd-0.33} 150415p {vdd} 150718p {vdd} 150748p {vdd-0.33} 151052p {vdd-0.33} 151082p {vdd} 151386p {vdd} 151415p {vdd-0.33} 151719p {vdd-0.33} 151749p {vdd} 152052p {vdd} 152082p {vdd-0.33} 152386p {vdd-0.33} 152416p {vdd} 152636p {vdd} 152666p {vdd-0.33} 153053p {vdd-0.33} 153083p {vdd} 153386p {vdd} 153416p {vdd-0.33})
vsn sn 0 pwl(0p 0 2000p {vdd} 150385p {vdd} 150415p {vdd-0.33} 150718p {vdd-0.33} 150748p {vdd} 151052p {vdd} 151082p {vdd-0.33} 151386p {vdd-0.33} 151415p {vdd} 151719p {vdd} 151749p {vdd-0.33} 152052p {vdd-0.33} 152082p {vdd} 152386p {vdd} 152416p {vdd-0.33} 152636p {vdd-0.33} 152666p {vdd} 153053p {vdd} 153083p {vdd-0.33} 153386p {vdd-0.33} 153416p {vdd})
xrsp sp inp 0 rppd w=2u l=7.8u b=0
xrsn sn inn 0 rppd w=2u l=7.8u b=0
xcwp inp 0 cparasitic c=5f
xcwn inn 0 cparasitic c=5f

xdut vcc vddl 0 ib inp inn ck c2c

* loads: the counter and the frequency counter on the clock net
xcnt vddl 0 ck 0 vddl vddl vddl 0 0 div adv counter
xfc vddl 0 ck 0 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 fcount
xmd6 ib6 ib6 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xcw1 ck 0 cparasitic c=10f

.control
set num_threads=1
tran 4p 154.03n
meas tran tr when v(ck)='vddl/2' rise=1 td=151.0670n
meas tran tf when v(ck)='vddl/2' fall=1 td=151.4005n
meas tran tp1 when v(ck)='vddl/2' rise=1 td=152.4010n
meas tran tp2 when v(ck)='vddl/2' fall=1 td=152.4010n
let rise_ps = (tr - 151.0670e-9)*1e12
let fall_ps = (tf - 151.4005e-9)*1e12
let pulse_ps = (tp2 - tp1)*1e12
echo c2c_rise_ps = $&rise_ps
echo c2c_fall_ps = $&fall_ps
echo narrow_pulse_ps = $&pulse_ps
.endc
.end
