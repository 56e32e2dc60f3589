* pll_ctrl in ngspice through d_cosim and Verilator (make cosim builds the library).
* The including deck gives the model line, with the library's path from where ngspice runs:
*   .model pll_logic d_cosim simulation="build/model/pll_cosim.so" delay=150p
* (in a signoff deck, $ROOT/build/model/pll_cosim.so). The d_cosim delay stands for the
* logic's clock-to-output time.

* Digital core. Preset codes enter as constant inputs and reach the codes while the logic is
* in reset, from time zero; a new preset needs no rebuild.
.subckt logic_core refd earlyd lated guardd band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dlc0 dlc1
+ dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9
+ tracking servo_tracking servo_error fine_rail
+ preset_band=48 preset_fine=512 preset_dlc=0 preset_dlf=560
vpb0 pb0a 0 {floor(preset_band / 1) - 2 * floor(preset_band / 2)}
vpb1 pb1a 0 {floor(preset_band / 2) - 2 * floor(preset_band / 4)}
vpb2 pb2a 0 {floor(preset_band / 4) - 2 * floor(preset_band / 8)}
vpb3 pb3a 0 {floor(preset_band / 8) - 2 * floor(preset_band / 16)}
vpb4 pb4a 0 {floor(preset_band / 16) - 2 * floor(preset_band / 32)}
vpb5 pb5a 0 {floor(preset_band / 32) - 2 * floor(preset_band / 64)}
vpf0 pf0a 0 {floor(preset_fine / 1) - 2 * floor(preset_fine / 2)}
vpf1 pf1a 0 {floor(preset_fine / 2) - 2 * floor(preset_fine / 4)}
vpf2 pf2a 0 {floor(preset_fine / 4) - 2 * floor(preset_fine / 8)}
vpf3 pf3a 0 {floor(preset_fine / 8) - 2 * floor(preset_fine / 16)}
vpf4 pf4a 0 {floor(preset_fine / 16) - 2 * floor(preset_fine / 32)}
vpf5 pf5a 0 {floor(preset_fine / 32) - 2 * floor(preset_fine / 64)}
vpf6 pf6a 0 {floor(preset_fine / 64) - 2 * floor(preset_fine / 128)}
vpf7 pf7a 0 {floor(preset_fine / 128) - 2 * floor(preset_fine / 256)}
vpf8 pf8a 0 {floor(preset_fine / 256) - 2 * floor(preset_fine / 512)}
vpf9 pf9a 0 {floor(preset_fine / 512) - 2 * floor(preset_fine / 1024)}
vpc0 pc0a 0 {floor(preset_dlc / 1) - 2 * floor(preset_dlc / 2)}
vpc1 pc1a 0 {floor(preset_dlc / 2) - 2 * floor(preset_dlc / 4)}
vpd0 pd0a 0 {floor(preset_dlf / 1) - 2 * floor(preset_dlf / 2)}
vpd1 pd1a 0 {floor(preset_dlf / 2) - 2 * floor(preset_dlf / 4)}
vpd2 pd2a 0 {floor(preset_dlf / 4) - 2 * floor(preset_dlf / 8)}
vpd3 pd3a 0 {floor(preset_dlf / 8) - 2 * floor(preset_dlf / 16)}
vpd4 pd4a 0 {floor(preset_dlf / 16) - 2 * floor(preset_dlf / 32)}
vpd5 pd5a 0 {floor(preset_dlf / 32) - 2 * floor(preset_dlf / 64)}
vpd6 pd6a 0 {floor(preset_dlf / 64) - 2 * floor(preset_dlf / 128)}
vpd7 pd7a 0 {floor(preset_dlf / 128) - 2 * floor(preset_dlf / 256)}
vpd8 pd8a 0 {floor(preset_dlf / 256) - 2 * floor(preset_dlf / 512)}
vpd9 pd9a 0 {floor(preset_dlf / 512) - 2 * floor(preset_dlf / 1024)}
apreset [pb5a pb4a pb3a pb2a pb1a pb0a pf9a pf8a pf7a pf6a pf5a pf4a pf3a pf2a pf1a pf0a
+ pc1a pc0a pd9a pd8a pd7a pd6a pd5a pd4a pd3a pd2a pd1a pd0a]
+ [pb5 pb4 pb3 pb2 pb1 pb0 pf9 pf8 pf7 pf6 pf5 pf4 pf3 pf2 pf1 pf0
+ pc1 pc0 pd9 pd8 pd7 pd6 pd5 pd4 pd3 pd2 pd1 pd0] preset_level
.model preset_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
* one vector each way, first node the most significant bit
acore [refd earlyd lated guardd pb5 pb4 pb3 pb2 pb1 pb0 pf9 pf8 pf7 pf6 pf5 pf4 pf3 pf2 pf1 pf0
+ pc1 pc0 pd9 pd8 pd7 pd6 pd5 pd4 pd3 pd2 pd1 pd0]
+ [band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dlc1 dlc0
+ dlf9 dlf8 dlf7 dlf6 dlf5 dlf4 dlf3 dlf2 dlf1 dlf0 tracking servo_tracking servo_error fine_rail] pll_logic
.ends

* The logic for the transistor loop: bridges at the detector outputs and the reference, and a
* kit buffer on vddl in front of every code input. Needs the parameter vddl.
.subckt logic vddl vss ref early late guard band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dlc0 dlc1
+ dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 dlf7 dlf8 dlf9
+ preset_band=48 preset_fine=512 preset_dlc=0 preset_dlf=560
ainputs [ref early late guard] [refd earlyd lated guardd] input_level
.model input_level adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay=1p fall_delay=1p
xcore refd earlyd lated guardd band0d band1d band2d band3d band4d band5d
+ fine0d fine1d fine2d fine3d fine4d fine5d fine6d fine7d fine8d fine9d dlc0d dlc1d
+ dlf0d dlf1d dlf2d dlf3d dlf4d dlf5d dlf6d dlf7d dlf8d dlf9d
+ tracking servo_tracking servo_error fine_rail logic_core
+ preset_band={preset_band} preset_fine={preset_fine} preset_dlc={preset_dlc} preset_dlf={preset_dlf}
aoutputs [band0d band1d band2d band3d band4d band5d fine0d fine1d fine2d fine3d fine4d fine5d fine6d fine7d
+ fine8d fine9d dlc0d dlc1d dlf0d dlf1d dlf2d dlf3d dlf4d dlf5d dlf6d dlf7d dlf8d dlf9d]
+ [band0a band1a band2a band3a band4a band5a fine0a fine1a fine2a fine3a fine4a fine5a fine6a fine7a
+ fine8a fine9a dlc0a dlc1a dlf0a dlf1a dlf2a dlf3a dlf4a dlf5a dlf6a dlf7a dlf8a dlf9a] output_level
.model output_level dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} input_load=1f t_rise=50p t_fall=50p
* code buffers and their wires
xbband0 band0 band0a vddl vss sg13g2_buf_1
xbband1 band1 band1a vddl vss sg13g2_buf_1
xbband2 band2 band2a vddl vss sg13g2_buf_1
xbband3 band3 band3a vddl vss sg13g2_buf_1
xbband4 band4 band4a vddl vss sg13g2_buf_1
xbband5 band5 band5a vddl vss sg13g2_buf_1
xbfine0 fine0 fine0a vddl vss sg13g2_buf_1
xbfine1 fine1 fine1a vddl vss sg13g2_buf_1
xbfine2 fine2 fine2a vddl vss sg13g2_buf_1
xbfine3 fine3 fine3a vddl vss sg13g2_buf_1
xbfine4 fine4 fine4a vddl vss sg13g2_buf_1
xbfine5 fine5 fine5a vddl vss sg13g2_buf_1
xbfine6 fine6 fine6a vddl vss sg13g2_buf_1
xbfine7 fine7 fine7a vddl vss sg13g2_buf_1
xbfine8 fine8 fine8a vddl vss sg13g2_buf_1
xbfine9 fine9 fine9a vddl vss sg13g2_buf_1
xbdlc0 dlc0 dlc0a vddl vss sg13g2_buf_1
xbdlc1 dlc1 dlc1a vddl vss sg13g2_buf_1
xbdlf0 dlf0 dlf0a vddl vss sg13g2_buf_1
xbdlf1 dlf1 dlf1a vddl vss sg13g2_buf_1
xbdlf2 dlf2 dlf2a vddl vss sg13g2_buf_1
xbdlf3 dlf3 dlf3a vddl vss sg13g2_buf_1
xbdlf4 dlf4 dlf4a vddl vss sg13g2_buf_1
xbdlf5 dlf5 dlf5a vddl vss sg13g2_buf_1
xbdlf6 dlf6 dlf6a vddl vss sg13g2_buf_1
xbdlf7 dlf7 dlf7a vddl vss sg13g2_buf_1
xbdlf8 dlf8 dlf8a vddl vss sg13g2_buf_1
xbdlf9 dlf9 dlf9a vddl vss sg13g2_buf_1
xcwband0 band0 vss cparasitic c=5f
xcwband1 band1 vss cparasitic c=5f
xcwband2 band2 vss cparasitic c=5f
xcwband3 band3 vss cparasitic c=5f
xcwband4 band4 vss cparasitic c=5f
xcwband5 band5 vss cparasitic c=5f
xcwfine0 fine0 vss cparasitic c=5f
xcwfine1 fine1 vss cparasitic c=5f
xcwfine2 fine2 vss cparasitic c=5f
xcwfine3 fine3 vss cparasitic c=5f
xcwfine4 fine4 vss cparasitic c=5f
xcwfine5 fine5 vss cparasitic c=5f
xcwfine6 fine6 vss cparasitic c=5f
xcwfine7 fine7 vss cparasitic c=5f
xcwfine8 fine8 vss cparasitic c=5f
xcwfine9 fine9 vss cparasitic c=5f
xcwdlc0 dlc0 vss cparasitic c=5f
xcwdlc1 dlc1 vss cparasitic c=5f
xcwdlf0 dlf0 vss cparasitic c=5f
xcwdlf1 dlf1 vss cparasitic c=5f
xcwdlf2 dlf2 vss cparasitic c=5f
xcwdlf3 dlf3 vss cparasitic c=5f
xcwdlf4 dlf4 vss cparasitic c=5f
xcwdlf5 dlf5 vss cparasitic c=5f
xcwdlf6 dlf6 vss cparasitic c=5f
xcwdlf7 dlf7 vss cparasitic c=5f
xcwdlf8 dlf8 vss cparasitic c=5f
xcwdlf9 dlf9 vss cparasitic c=5f
.ends
