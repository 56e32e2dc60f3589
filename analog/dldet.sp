* delay-line detector: t0 sampled at the rising edges of t8 (late) and t6 (guard)

* one sampler: a CML master latch and a MOS slave latch
* Every HBT here runs with selft=0: the kit's VBIC thermal node turns NaN in ngspice's operating
* point, and none of these dissipates over 0.2 mW.
.subckt dldet_sampler vcc vddl vss ib d dn cp cn q

* clock followers, 15 uA: the clock pairs sit a Vbe under the data pairs
* The master's outputs follow t0 about 20 ps late. The followers' current-limited falling edge
* delays the clock as much, which puts the flip at the edge (at 30 uA it flipped 21 ps late).
xqb1 vcc cp kp vss npn13G2 Nx=1 selft=0
xqb2 vcc cn kn vss npn13G2 Nx=1 selft=0
xmb1 kp ib vss vss sg13_hv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u
xmb2 kn ib vss vss sg13_hv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u

* master, open while the clock is low, 60 uA
xqm1 mt kn me vss npn13G2 Nx=1 selft=0
xqm2 mh kp me vss npn13G2 Nx=1 selft=0
xqm3 mn d mt vss npn13G2 Nx=1 selft=0
xqm4 mp dn mt vss npn13G2 Nx=1 selft=0
xqm5 mn mp mh vss npn13G2 Nx=1 selft=0
xqm6 mp mn mh vss npn13G2 Nx=1 selft=0
xrm1 vcc mp vss rppd w=1u l=20u b=0
xrm2 vcc mn vss rppd w=1u l=20u b=0
xmm me ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2p ad=2p ps=12.7u pd=12.7u

* slave, open while the master holds
* Thick-oxide pairs take a 1 V swing that would saturate an HBT latch; that swing switches
* the output stage without a further level shift.
* A thick-oxide clock pair: its drains sit a Vgs (with body effect) under vcc, low enough to
* saturate an HBT there. 60 uA.
xms5 st kp se vss sg13_hv_nmos w=8u l=0.5u ng=2 as=1.4p ad=1.1p ps=10.2u pd=5.4u
xms6 sh kn se vss sg13_hv_nmos w=8u l=0.5u ng=2 as=1.4p ad=1.1p ps=10.2u pd=5.4u
xms7 se ib vss vss sg13_hv_nmos w=6u l=1u ng=1 as=2p ad=2p ps=12.7u pd=12.7u
xms1 sn mp st vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2 sp mn st vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3 sn sp sh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms4 sp sn sh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrs1 vcc sp vss rppd w=0.5u l=35u b=0
xrs2 vcc sn vss rppd w=0.5u l=35u b=0

* to 1.2 V: a full-swing node at vcc gates a thick nmos that pulls the output down
xpo g sn vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo g ib vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xno q g vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu q vss vddl vddl sg13_lv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire loads
xcw1 kp vss cparasitic c=2f
xcw2 kn vss cparasitic c=2f
xcw4 mt vss cparasitic c=1f
xcw5 mh vss cparasitic c=1f
xcw6 me vss cparasitic c=1f
xcw7 mp vss cparasitic c=2f
xcw8 mn vss cparasitic c=2f
xcw9 st vss cparasitic c=1f
xcw10 sh vss cparasitic c=1f
xcw15 se vss cparasitic c=1f
xcw11 sp vss cparasitic c=1f
xcw12 sn vss cparasitic c=1f
xcw13 g vss cparasitic c=1f
xcw14 q vss cparasitic c=3f
.ends dldet_sampler

.subckt dldet vcc vddl vss pd ib t0p t0n t6p t6n t8p t8n late guard

* bias, 100 uA in a 10u/1u diode
xmb ib ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmpd ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* samplers; the output stage inverts, so each takes t0 the other way round
xlate vcc vddl vss ib t0n t0p t8p t8n late dldet_sampler
xguard vcc vddl vss ib t0n t0p t6p t6n guard dldet_sampler

* wire loads
xcw1 ib vss cparasitic c=5f
xcw2 pd vss cparasitic c=3f
xcw4 late vss cparasitic c=3f
xcw5 guard vss cparasitic c=3f
.ends dldet
