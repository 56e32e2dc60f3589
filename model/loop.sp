kilocoreclock behavioural loop: 2.975 GHz, Ndiv 14, Npi 7, from preset codes
* Run from the project's root after make model: ngspice -b model/loop.sp

.param fref=100e6 ndiv=14 npi=7
.param fout={2 * (ndiv + npi / 8) * fref} tpre={2 / fout}
.param vcc=2.5 vddl=1.2
* reference phase: the divider's first edge comes 135 ps before the reference's
.param ref_delay=4.814n

.include divider.inc
.include logic.inc
.model pll_logic d_cosim simulation="build/model/pll_cosim.so" delay=150p

vcc vcc 0 {vcc}
vddl vddl 0 {vddl}

* reference: 50 ps edges, 50 ohm source into the detector's input
nref refsource 0 reference
.model reference ref_clock period={1 / fref} delay={ref_delay} rise=50p high={vddl}
rref refsource ref 50
cref ref 0 20f
aref [ref] [refd] ref_level
.model ref_level adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay=1p fall_delay=1p

* DCO, 0.005% of f a fine LSB, 2.975 GHz at fine 518.7 of band 48
ndco vcc vddl 0 pd ib band0a band1a band2a band3a band4a band5a
+ fine0a fine1a fine2a fine3a fine4a fine5a fine6a fine7a fine8a fine9a outp outn dco
.model dco dco_phase f_mid=2.974e9 band_mid=48 band_ratio=1.0219 fine_step=5e-5
vpd pd 0 0
acodes [band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9]
+ [band0a band1a band2a band3a band4a band5a fine0a fine1a fine2a fine3a fine4a fine5a fine6a fine7a fine8a fine9a] code_level
.model code_level dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} input_load=1f t_rise=50p t_fall=50p
adco [%vd(outp outn)] [dco] dco_level
.model dco_level adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* divider and detectors
xprescaler dco pre prescaler_model
xdline pre dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 dline_model
xdldet t0 t6 t8 late guard dldet_model
xpmux hold tsel0 tsel1 tsel2 bwd t0 t1 t2 t3 t4 t5 t6 t7 muxout pmux_model retime={tpre / 4}
xc2c muxout clock c2c_model
xcounter clock rst n0 n1 n2 n3 bwd div counter_model
xaccum div rst npi0 npi1 npi2 tsel0 tsel1 tsel2 bwd accum_model
xpd refd div early pd_model

* ratio, and the sequencer's hold and reset inactive
vn0 n0a 0 {floor(ndiv / 1) - 2 * floor(ndiv / 2)}
vn1 n1a 0 {floor(ndiv / 2) - 2 * floor(ndiv / 4)}
vn2 n2a 0 {floor(ndiv / 4) - 2 * floor(ndiv / 8)}
vn3 n3a 0 {floor(ndiv / 8) - 2 * floor(ndiv / 16)}
vnpi0 npi0a 0 {floor(npi / 1) - 2 * floor(npi / 2)}
vnpi1 npi1a 0 {floor(npi / 2) - 2 * floor(npi / 4)}
vnpi2 npi2a 0 {floor(npi / 4) - 2 * floor(npi / 8)}
vinactive inactivea 0 0
aconstants [n0a n1a n2a n3a npi0a npi1a npi2a inactivea inactivea]
+ [n0 n1 n2 n3 npi0 npi1 npi2 hold rst] constant_level
.model constant_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* logic, from preset codes with the fine code 6.7 LSB low
xlogic refd early late guard band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dlc0 dlc1 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9
+ tracking servo_tracking servo_error fine_rail logic_core
+ preset_band=48 preset_fine=512 preset_dlc=0 preset_dlf=560

.control
set num_threads=1
pre_osdi build/model/dco_phase.osdi
pre_osdi build/model/ref_clock.osdi
tran 20p 4u
rusage time
eprint refd div > build/model/loop_edges.txt
eprint tracking servo_tracking servo_error fine_rail fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 > build/model/loop_codes.txt
eprint dlc1 dlc0 dlf9 dlf8 dlf7 dlf6 dlf5 dlf4 dlf3 dlf2 dlf1 dlf0 > build/model/loop_delay.txt
.endc
.end
