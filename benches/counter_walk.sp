counter bench, walked period at Ndiv 14: the hold run's failing case at slow (Ndiv 14, Npi 7)
* The mux walks in the second period after each load (E1 to E2). At Ndiv 14 with the backward walk
* the count holds 13 (1101) in that period, so the bit-2 borrow flop must take r2b at E2. The
* clock is a PWL with the timing of the hold bench's mck at slow, 2.975 GHz (run hold_slow1): 672 ps
* periods with 328 ps low halves, two fractionless cycles of 14, then cycles of 15 whose second
* period is walked (high 354 ps, low 222 ps at the source, 236 ps at clk after the buf_4, 220 ps at
* the flops). A cycle of 15 periods spans 9.994 ns; a missed bit-2 borrow (12 to 15) makes it 19.
* Ran at slow (counter as in analog/counter.sp): 14.99 and 18.84 periods; tt and fast not run.
.options rshunt=1e12
vddl vddl 0 {vddl}
vcc vcc 0 {vdd}
* vck is generated: python3 benches/counter_walk_clock.py 222 writes it
vck rck 0 pwl(
+ 0.0000e+00 0  2.0000e-10 0  2.4000e-10 {vddl}  5.4400e-10 {vddl}  5.8400e-10 0  8.7200e-10 0
+ 9.1200e-10 {vddl}  1.2160e-09 {vddl}  1.2560e-09 0  1.5440e-09 0  1.5840e-09 {vddl}  1.8880e-09 {vddl}
+ 1.9280e-09 0  2.2160e-09 0  2.2560e-09 {vddl}  2.5600e-09 {vddl}  2.6000e-09 0  2.8880e-09 0
+ 2.9280e-09 {vddl}  3.2320e-09 {vddl}  3.2720e-09 0  3.5600e-09 0  3.6000e-09 {vddl}  3.9040e-09 {vddl}
+ 3.9440e-09 0  4.2320e-09 0  4.2720e-09 {vddl}  4.5760e-09 {vddl}  4.6160e-09 0  4.9040e-09 0
+ 4.9440e-09 {vddl}  5.2480e-09 {vddl}  5.2880e-09 0  5.5760e-09 0  5.6160e-09 {vddl}  5.9200e-09 {vddl}
+ 5.9600e-09 0  6.2480e-09 0  6.2880e-09 {vddl}  6.5920e-09 {vddl}  6.6320e-09 0  6.9200e-09 0
+ 6.9600e-09 {vddl}  7.2640e-09 {vddl}  7.3040e-09 0  7.5920e-09 0  7.6320e-09 {vddl}  7.9360e-09 {vddl}
+ 7.9760e-09 0  8.2640e-09 0  8.3040e-09 {vddl}  8.6080e-09 {vddl}  8.6480e-09 0  8.9360e-09 0
+ 8.9760e-09 {vddl}  9.2800e-09 {vddl}  9.3200e-09 0  9.6080e-09 0  9.6480e-09 {vddl}  9.9520e-09 {vddl}
+ 9.9920e-09 0  1.0280e-08 0  1.0320e-08 {vddl}  1.0624e-08 {vddl}  1.0664e-08 0  1.0952e-08 0
+ 1.0992e-08 {vddl}  1.1296e-08 {vddl}  1.1336e-08 0  1.1624e-08 0  1.1664e-08 {vddl}  1.1968e-08 {vddl}
+ 1.2008e-08 0  1.2296e-08 0  1.2336e-08 {vddl}  1.2640e-08 {vddl}  1.2680e-08 0  1.2968e-08 0
+ 1.3008e-08 {vddl}  1.3312e-08 {vddl}  1.3352e-08 0  1.3640e-08 0  1.3680e-08 {vddl}  1.3984e-08 {vddl}
+ 1.4024e-08 0  1.4312e-08 0  1.4352e-08 {vddl}  1.4656e-08 {vddl}  1.4696e-08 0  1.4984e-08 0
+ 1.5024e-08 {vddl}  1.5328e-08 {vddl}  1.5368e-08 0  1.5656e-08 0  1.5696e-08 {vddl}  1.6000e-08 {vddl}
+ 1.6040e-08 0  1.6328e-08 0  1.6368e-08 {vddl}  1.6672e-08 {vddl}  1.6712e-08 0  1.7000e-08 0
+ 1.7040e-08 {vddl}  1.7344e-08 {vddl}  1.7384e-08 0  1.7672e-08 0  1.7712e-08 {vddl}  1.8016e-08 {vddl}
+ 1.8056e-08 0  1.8344e-08 0  1.8384e-08 {vddl}  1.8688e-08 {vddl}  1.8728e-08 0  1.9016e-08 0
+ 1.9056e-08 {vddl}  1.9360e-08 {vddl}  1.9400e-08 0  1.9688e-08 0  1.9728e-08 {vddl}  2.0032e-08 {vddl}
+ 2.0072e-08 0  2.0360e-08 0  2.0400e-08 {vddl}  2.0704e-08 {vddl}  2.0744e-08 0  2.1032e-08 0
+ 2.1072e-08 {vddl}  2.1376e-08 {vddl}  2.1416e-08 0  2.1704e-08 0  2.1744e-08 {vddl}  2.2058e-08 {vddl}
+ 2.2098e-08 0  2.2280e-08 0  2.2320e-08 {vddl}  2.2624e-08 {vddl}  2.2664e-08 0  2.2952e-08 0
+ 2.2992e-08 {vddl}  2.3296e-08 {vddl}  2.3336e-08 0  2.3624e-08 0  2.3664e-08 {vddl}  2.3968e-08 {vddl}
+ 2.4008e-08 0  2.4296e-08 0  2.4336e-08 {vddl}  2.4640e-08 {vddl}  2.4680e-08 0  2.4968e-08 0
+ 2.5008e-08 {vddl}  2.5312e-08 {vddl}  2.5352e-08 0  2.5640e-08 0  2.5680e-08 {vddl}  2.5984e-08 {vddl}
+ 2.6024e-08 0  2.6312e-08 0  2.6352e-08 {vddl}  2.6656e-08 {vddl}  2.6696e-08 0  2.6984e-08 0
+ 2.7024e-08 {vddl}  2.7328e-08 {vddl}  2.7368e-08 0  2.7656e-08 0  2.7696e-08 {vddl}  2.8000e-08 {vddl}
+ 2.8040e-08 0  2.8328e-08 0  2.8368e-08 {vddl}  2.8672e-08 {vddl}  2.8712e-08 0  2.9000e-08 0
+ 2.9040e-08 {vddl}  2.9344e-08 {vddl}  2.9384e-08 0  2.9672e-08 0  2.9712e-08 {vddl}  3.0016e-08 {vddl}
+ 3.0056e-08 0  3.0344e-08 0  3.0384e-08 {vddl}  3.0688e-08 {vddl}  3.0728e-08 0  3.1016e-08 0
+ 3.1056e-08 {vddl}  3.1360e-08 {vddl}  3.1400e-08 0  3.1688e-08 0  3.1728e-08 {vddl}  3.2042e-08 {vddl}
+ 3.2082e-08 0  3.2264e-08 0  3.2304e-08 {vddl}  3.2608e-08 {vddl}  3.2648e-08 0  3.2936e-08 0
+ 3.2976e-08 {vddl}  3.3280e-08 {vddl}  3.3320e-08 0  3.3608e-08 0  3.3648e-08 {vddl}  3.3952e-08 {vddl}
+ 3.3992e-08 0  3.4280e-08 0  3.4320e-08 {vddl}  3.4624e-08 {vddl}  3.4664e-08 0  3.4952e-08 0
+ 3.4992e-08 {vddl}  3.5296e-08 {vddl}  3.5336e-08 0  3.5624e-08 0  3.5664e-08 {vddl}  3.5968e-08 {vddl}
+ 3.6008e-08 0  3.6296e-08 0  3.6336e-08 {vddl}  3.6640e-08 {vddl}  3.6680e-08 0  3.6968e-08 0
+ 3.7008e-08 {vddl}  3.7312e-08 {vddl}  3.7352e-08 0  3.7640e-08 0  3.7680e-08 {vddl}  3.7984e-08 {vddl}
+ 3.8024e-08 0  3.8312e-08 0  3.8352e-08 {vddl}  3.8656e-08 {vddl}  3.8696e-08 0  3.8984e-08 0
+ 3.9024e-08 {vddl}  3.9328e-08 {vddl}  3.9368e-08 0  3.9656e-08 0  3.9696e-08 {vddl}  4.0000e-08 {vddl}
+ 4.0040e-08 0  4.0328e-08 0  4.0368e-08 {vddl}  4.0672e-08 {vddl}  4.0712e-08 0  4.1000e-08 0
+ 4.1040e-08 {vddl}  4.1344e-08 {vddl}  4.1384e-08 0  4.1672e-08 0  4.1712e-08 {vddl}  4.2026e-08 {vddl}
+ 4.2066e-08 0  4.2248e-08 0  4.2288e-08 {vddl}  4.2592e-08 {vddl}  4.2632e-08 0  4.2920e-08 0
+ 4.2960e-08 {vddl}  4.3264e-08 {vddl}  4.3304e-08 0  4.3592e-08 0  4.3632e-08 {vddl}  4.3936e-08 {vddl}
+ 4.3976e-08 0  4.4264e-08 0  4.4304e-08 {vddl}  4.4608e-08 {vddl}  4.4648e-08 0  4.4936e-08 0
+ 4.4976e-08 {vddl}  4.5280e-08 {vddl}  4.5320e-08 0  4.5608e-08 0  4.5648e-08 {vddl}  4.5952e-08 {vddl}
+ 4.5992e-08 0  4.6280e-08 0  4.6320e-08 {vddl}  4.6624e-08 {vddl}  4.6664e-08 0  4.6952e-08 0
+ 4.6992e-08 {vddl}  4.7296e-08 {vddl}  4.7336e-08 0  4.7624e-08 0  4.7664e-08 {vddl}  4.7968e-08 {vddl}
+ 4.8008e-08 0  4.8296e-08 0  4.8336e-08 {vddl}  4.8640e-08 {vddl}  4.8680e-08 0  4.8968e-08 0
+ 4.9008e-08 {vddl}  4.9312e-08 {vddl}  4.9352e-08 0  4.9640e-08 0  4.9680e-08 {vddl}  4.9984e-08 {vddl}
+ 5.0024e-08 0  5.0312e-08 0  5.0352e-08 {vddl}  5.0656e-08 {vddl}  5.0696e-08 0  5.0984e-08 0
+ 5.1024e-08 {vddl}  5.1328e-08 {vddl}  5.1368e-08 0  5.1656e-08 0  5.1696e-08 {vddl}  5.2010e-08 {vddl}
+ 5.2050e-08 0  5.2232e-08 0  5.2272e-08 {vddl}  5.2576e-08 {vddl}  5.2616e-08 0  5.2904e-08 0
+ 5.2944e-08 {vddl}  5.3248e-08 {vddl}  5.3288e-08 0  5.3576e-08 0  5.3616e-08 {vddl}  5.3920e-08 {vddl}
+ 5.3960e-08 0  5.4248e-08 0  5.4288e-08 {vddl}  5.4592e-08 {vddl}  5.4632e-08 0  5.4920e-08 0
+ 5.4960e-08 {vddl}  5.5264e-08 {vddl}  5.5304e-08 0  5.5592e-08 0  5.5632e-08 {vddl}  5.5936e-08 {vddl}
+ 5.5976e-08 0  5.6264e-08 0  5.6304e-08 {vddl}  5.6608e-08 {vddl}  5.6648e-08 0  5.6936e-08 0
+ 5.6976e-08 {vddl}  5.7280e-08 {vddl}  5.7320e-08 0  5.7608e-08 0  5.7648e-08 {vddl}  5.7952e-08 {vddl}
+ 5.7992e-08 0  5.8280e-08 0  5.8320e-08 {vddl}  5.8624e-08 {vddl}  5.8664e-08 0  5.8952e-08 0
+ 5.8992e-08 {vddl}  5.9296e-08 {vddl}  5.9336e-08 0  5.9624e-08 0  5.9664e-08 {vddl}  5.9968e-08 {vddl}
+ 6.0008e-08 0  6.0296e-08 0  6.0336e-08 {vddl}  6.0640e-08 {vddl}  6.0680e-08 0
+ )
xbck clk rck vddl 0 sg13g2_buf_4
vrst rrst 0 pwl(0 {vddl} 1.6n {vddl} 1.65n 0)
xbrst rst rrst vddl 0 sg13g2_buf_1
* Ndiv 14, Npi 7 through kit buffers
vn1 rhi 0 {vddl}
xbn0 n0 0 vddl 0 sg13g2_buf_1
xbn1 n1 rhi vddl 0 sg13g2_buf_1
xbn2 n2 rhi vddl 0 sg13g2_buf_1
xbn3 n3 rhi vddl 0 sg13g2_buf_1
xbp0 npi0 rhi vddl 0 sg13g2_buf_1
xbp1 npi1 rhi vddl 0 sg13g2_buf_1
xbp2 npi2 rhi vddl 0 sg13g2_buf_1
* the accumulator drives cin as in analog/pll.sp
xdut vddl 0 clk rst n0 n1 n2 n3 bwd div adv counter
xacc vddl 0 adv rst npi0 npi1 npi2 tsel0 tsel1 tsel2 bwd accum
xcw1 div 0 cparasitic c=20f

.control
set num_threads=1
tran 10p 52n uic
meas tran t3 when v(div)=0.57 rise=3
meas tran t4 when v(div)=0.57 rise=4
meas tran t5 when v(div)=0.57 rise=5
meas tran t6 when v(div)=0.57 rise=6
* periods counted: the first walked cycle and the second, each expected 15
let walk1 = 15 + (t5 - t4 - 9.994e-9)/672e-12
let walk2 = 15 + (t6 - t5 - 9.994e-9)/672e-12
echo div_periods_n14_walk1 = $&walk1
echo div_periods_n14_walk2 = $&walk2
.endc
.end
