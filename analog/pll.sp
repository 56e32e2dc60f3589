* kilocoreclock: the analog blocks joined; the logic drives the codes from outside
.subckt pll vcc vddl vss pd ref rst hold
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9
+ n0 n1 n2 n3 npi0 npi1 npi2 fcen fcclr
+ outp outn early late guard div
+ fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 fq8 fq9

* reference currents
xbias vcc vss pd ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd bias

* oscillator and output
xdco vcc vddl vss pd ibdco band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dcop dcon dco
xoutbuf vcc vss pd ibbuf dcop dcon outp outn outbuf

* divider: prescaler, servo-locked line, phase mux, counter
xprescaler vcc vss pd ibpre dcop dcon prep pren prescaler
xdline vcc vddl vss pd ibdl prep pren dlc0 dlc1
+ dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n dline
xdldet vcc vddl vss pd ibdet t0p t0n t6p t6n t8p t8n late guard dldet
xpmux vcc vddl vss pd ibmux hold tsel0 tsel1 tsel2 bwd
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n muxp muxn pmux
xc2c vcc vddl vss ibc2c muxp muxn mck c2c
xcounter vddl vss mck rst n0 n1 n2 n3 bwd div adv counter
xaccum vddl vss adv rst npi0 npi1 npi2 tsel0 tsel1 tsel2 bwd accum
xfcount vddl vss mck fcen fcclr fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 fq8 fq9 fcount

* phase detector
xpd vcc vddl vss pd ibpd ref div early pd
.ends pll
