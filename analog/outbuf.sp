.subckt outbuf vcc vss pd ib inp inn outp outn

* tail mirror, 25 uA a unit
* the bias block's 100 uA in four 5 um fingers: every tail below is a whole number of them
xnib ib ib vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
* power-down: wide and short, so that it holds the line under threshold against 100 uA
xnoff ib pd vss vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* first stage, 0.8 mA, 300 mV
* Each side of both pairs is two instances: the kit draws HBT area mismatch per instance,
* and the pairs' offsets are what moves the duty cycle.
xq1a m1n inp e1 vss npn13G2 Nx=1 selft=0
xq1b m1n inp e1 vss npn13G2 Nx=1 selft=0
xq2a m1p inn e1 vss npn13G2 Nx=1 selft=0
xq2b m1p inn e1 vss npn13G2 Nx=1 selft=0
* 32 units, 0.8 mA
xnt1 e1 ib vss vss sg13_hv_nmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=183u pd=172u
* 373 ohm: the whole tail gives 300 mV, enough to switch the next pair fully
xr1 vcc m1p vss rppd w=2u l=2.6u b=0
xr2 vcc m1n vss rppd w=2u l=2.6u b=0

* followers, 0.4 mA each, keep the output pair out of saturation
xqf1 vcc m1p f1p vss npn13G2 Nx=1 selft=0
xqf2 vcc m1n f1n vss npn13G2 Nx=1 selft=0
* 16 units, 0.4 mA: the follower stays fast into the output pair's base
xnf1 f1p ib vss vss sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
xnf2 f1n ib vss vss sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u

* output stage, 2.2 mA into 180 ohm
xq3a outn f1p e2 vss npn13G2 Nx=1 selft=0
xq3b outn f1p e2 vss npn13G2 Nx=1 selft=0
xq4a outp f1n e2 vss npn13G2 Nx=1 selft=0
xq4b outp f1n e2 vss npn13G2 Nx=1 selft=0
* 88 units, 2.2 mA: 400 mV into 180 ohm
xnt2 e2 ib vss vss sg13_hv_nmos w=440u l=1u ng=88 as=85.1p ad=83.6p ps=484u pd=473u
* 180 ohm, 4 um wide for the current; with 100 fF of load a side the edge keeps an RC near 25 ps
xr3 vcc outp vss rppd w=4u l=2.5u b=0
xr4 vcc outn vss rppd w=4u l=2.5u b=0

* wire loads
xcw1 inp vss cparasitic c=5f
xcw2 inn vss cparasitic c=5f
xcw3 m1p vss cparasitic c=3f
xcw4 m1n vss cparasitic c=3f
xcw5 e1 vss cparasitic c=3f
xcw6 f1p vss cparasitic c=4f
xcw7 f1n vss cparasitic c=4f
xcw8 e2 vss cparasitic c=5f
xcw9 outp vss cparasitic c=10f
xcw10 outn vss cparasitic c=10f
xcw11 ib vss cparasitic c=5f
xcw12 pd vss cparasitic c=2f
.ends outbuf
