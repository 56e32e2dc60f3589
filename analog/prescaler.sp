* CML master-slave divide-by-2
.subckt prescaler vcc vss pd ib inp inn outp outn

* bias, 100 uA in a 10u/1u diode
* Every mirror is built of 5 um fingers at 1 um, so the ratios hold across corners.
xmb ib ib vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmpd ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcw1 ib vss cparasitic c=5f
xcw2 pd vss cparasitic c=2f

* clock followers, 200 uA each
* Every HBT here runs with selft=0: ngspice's VBIC thermal node turns NaN in operating-point and
* transient steps of the latches, and none dissipates over 1 mW (under 12 K).
* One Vbe of shift keeps the clock pairs out of saturation and still leaves the tails 0.5 V at
* 2.375 V and -40 C.
xqf1 vcc inp ckp vss npn13G2 Nx=1 selft=0
xqf2 vcc inn ckn vss npn13G2 Nx=1 selft=0
xmf1 ckp ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmf2 ckn ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xcw3 inp vss cparasitic c=2f
xcw4 inn vss cparasitic c=2f
xcw5 ckp vss cparasitic c=3f
xcw6 ckn vss cparasitic c=3f

* master, transparent while ckp is high; 800 uA, 400 ohm loads
xqm1 mt ckp me vss npn13G2 Nx=1 selft=0
xqm2 mh ckn me vss npn13G2 Nx=1 selft=0
xqm3 mn outn mt vss npn13G2 Nx=1 selft=0
xqm4 mp outp mt vss npn13G2 Nx=1 selft=0
xqm5 mn mp mh vss npn13G2 Nx=1 selft=0
xqm6 mp mn mh vss npn13G2 Nx=1 selft=0
xmm me ib vss vss sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
xrm1 vcc mp vss rppd w=2u l=2.4u b=0
xrm2 vcc mn vss rppd w=2u l=2.4u b=0
xcw7 mt vss cparasitic c=2f
xcw8 mh vss cparasitic c=2f
xcw9 me vss cparasitic c=2f
xcw10 mp vss cparasitic c=3f
xcw11 mn vss cparasitic c=3f

* slave, transparent while ckn is high
* The output moves only as the slave opens, once a clock period, so its duty is 50% whatever
* the input duty.
xqs1 st ckn se vss npn13G2 Nx=1 selft=0
xqs2 sh ckp se vss npn13G2 Nx=1 selft=0
xqs3 outn mp st vss npn13G2 Nx=1 selft=0
xqs4 outp mn st vss npn13G2 Nx=1 selft=0
xqs5 outn outp sh vss npn13G2 Nx=1 selft=0
xqs6 outp outn sh vss npn13G2 Nx=1 selft=0
xms se ib vss vss sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
xrs1 vcc outp vss rppd w=2u l=2.4u b=0
xrs2 vcc outn vss rppd w=2u l=2.4u b=0
* 1 uA off one output gives the divider a defined dc state: a balanced output leaves the
* delay line's latching stages with no single operating point, and ngspice then finds none.
xmk outn ib vss vss sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcw12 st vss cparasitic c=2f
xcw13 sh vss cparasitic c=2f
xcw14 se vss cparasitic c=2f
xcw15 outp vss cparasitic c=5f
xcw16 outn vss cparasitic c=5f
.ends prescaler
