pd: decisions over a sweep of reference-to-divider time error, retimed output read by a reference-clocked flop

* reference and divider codes through kit buffers
* divider rising edges lead (-) or lag (+) the reference by, in ps and cycle order:
* -1000 -4000 -2500 -1000 -200 -20 -10 -5 -3 -2 -1 0 1 2 3 4 5 10 20 200 1000 2500 4000
* 1000 100 10 5 4 3 2 1 0 -1 -2 -3 -5 -10 -100
* The divider code is placed 4 ps later than these, the skew between the two pins at tt;
* the measured pin errors are what count.
vrefcode refcode 0 pwl(
+ 0.000n 0 19.950n 0 20.050n {vddl} 24.950n {vddl} 25.050n 0 29.950n 0 30.050n {vddl} 34.950n {vddl}
+ 35.050n 0 39.950n 0 40.050n {vddl} 44.950n {vddl} 45.050n 0 49.950n 0 50.050n {vddl}
+ 54.950n {vddl} 55.050n 0 59.950n 0 60.050n {vddl} 64.950n {vddl} 65.050n 0 69.950n 0
+ 70.050n {vddl} 74.950n {vddl} 75.050n 0 79.950n 0 80.050n {vddl} 84.950n {vddl} 85.050n 0
+ 89.950n 0 90.050n {vddl} 94.950n {vddl} 95.050n 0 99.950n 0 100.050n {vddl} 104.950n {vddl}
+ 105.050n 0 109.950n 0 110.050n {vddl} 114.950n {vddl} 115.050n 0 119.950n 0 120.050n {vddl}
+ 124.950n {vddl} 125.050n 0 129.950n 0 130.050n {vddl} 134.950n {vddl} 135.050n 0 139.950n 0
+ 140.050n {vddl} 144.950n {vddl} 145.050n 0 149.950n 0 150.050n {vddl} 154.950n {vddl} 155.050n 0
+ 159.950n 0 160.050n {vddl} 164.950n {vddl} 165.050n 0 169.950n 0 170.050n {vddl} 174.950n {vddl}
+ 175.050n 0 179.950n 0 180.050n {vddl} 184.950n {vddl} 185.050n 0 189.950n 0 190.050n {vddl}
+ 194.950n {vddl} 195.050n 0 199.950n 0 200.050n {vddl} 204.950n {vddl} 205.050n 0 209.950n 0
+ 210.050n {vddl} 214.950n {vddl} 215.050n 0 219.950n 0 220.050n {vddl} 224.950n {vddl} 225.050n 0
+ 229.950n 0 230.050n {vddl} 234.950n {vddl} 235.050n 0 239.950n 0 240.050n {vddl} 244.950n {vddl}
+ 245.050n 0 249.950n 0 250.050n {vddl} 254.950n {vddl} 255.050n 0 259.950n 0 260.050n {vddl}
+ 264.950n {vddl} 265.050n 0 269.950n 0 270.050n {vddl} 274.950n {vddl} 275.050n 0 279.950n 0
+ 280.050n {vddl} 284.950n {vddl} 285.050n 0 289.950n 0 290.050n {vddl} 294.950n {vddl} 295.050n 0
+ 299.950n 0 300.050n {vddl} 304.950n {vddl} 305.050n 0 309.950n 0 310.050n {vddl} 314.950n {vddl}
+ 315.050n 0 319.950n 0 320.050n {vddl} 324.950n {vddl} 325.050n 0 329.950n 0 330.050n {vddl}
+ 334.950n {vddl} 335.050n 0 339.950n 0 340.050n {vddl} 344.950n {vddl} 345.050n 0 349.950n 0
+ 350.050n {vddl} 354.950n {vddl} 355.050n 0 359.950n 0 360.050n {vddl} 364.950n {vddl} 365.050n 0
+ 369.950n 0 370.050n {vddl} 374.950n {vddl} 375.050n 0 379.950n 0 380.050n {vddl} 384.950n {vddl}
+ 385.050n 0 389.950n 0 390.050n {vddl} 394.950n {vddl} 395.050n 0 399.950n 0 400.050n {vddl}
+ 404.950n {vddl} 405.050n 0)
vdivcode divcode 0 pwl(
+ 0.000n 0 18.954n 0 19.054n {vddl} 23.954n {vddl} 24.054n 0 25.954n 0 26.054n {vddl} 30.954n {vddl}
+ 31.054n 0 37.454n 0 37.554n {vddl} 42.454n {vddl} 42.554n 0 48.954n 0 49.054n {vddl}
+ 53.954n {vddl} 54.054n 0 59.754n 0 59.854n {vddl} 64.754n {vddl} 64.854n 0 69.934n 0
+ 70.034n {vddl} 74.934n {vddl} 75.034n 0 79.944n 0 80.044n {vddl} 84.944n {vddl} 85.044n 0
+ 89.949n 0 90.049n {vddl} 94.949n {vddl} 95.049n 0 99.951n 0 100.051n {vddl} 104.951n {vddl}
+ 105.051n 0 109.952n 0 110.052n {vddl} 114.952n {vddl} 115.052n 0 119.953n 0 120.053n {vddl}
+ 124.953n {vddl} 125.053n 0 129.954n 0 130.054n {vddl} 134.954n {vddl} 135.054n 0 139.955n 0
+ 140.055n {vddl} 144.955n {vddl} 145.055n 0 149.956n 0 150.056n {vddl} 154.956n {vddl} 155.056n 0
+ 159.957n 0 160.057n {vddl} 164.957n {vddl} 165.057n 0 169.958n 0 170.058n {vddl} 174.958n {vddl}
+ 175.058n 0 179.959n 0 180.059n {vddl} 184.959n {vddl} 185.059n 0 189.964n 0 190.064n {vddl}
+ 194.964n {vddl} 195.064n 0 199.974n 0 200.074n {vddl} 204.974n {vddl} 205.074n 0 210.154n 0
+ 210.254n {vddl} 215.154n {vddl} 215.254n 0 220.954n 0 221.054n {vddl} 225.954n {vddl} 226.054n 0
+ 232.454n 0 232.554n {vddl} 237.454n {vddl} 237.554n 0 243.954n 0 244.054n {vddl} 248.954n {vddl}
+ 249.054n 0 250.954n 0 251.054n {vddl} 255.954n {vddl} 256.054n 0 260.054n 0 260.154n {vddl}
+ 265.054n {vddl} 265.154n 0 269.964n 0 270.064n {vddl} 274.964n {vddl} 275.064n 0 279.959n 0
+ 280.059n {vddl} 284.959n {vddl} 285.059n 0 289.958n 0 290.058n {vddl} 294.958n {vddl} 295.058n 0
+ 299.957n 0 300.057n {vddl} 304.957n {vddl} 305.057n 0 309.956n 0 310.056n {vddl} 314.956n {vddl}
+ 315.056n 0 319.955n 0 320.055n {vddl} 324.955n {vddl} 325.055n 0 329.954n 0 330.054n {vddl}
+ 334.954n {vddl} 335.054n 0 339.953n 0 340.053n {vddl} 344.953n {vddl} 345.053n 0 349.952n 0
+ 350.052n {vddl} 354.952n {vddl} 355.052n 0 359.951n 0 360.051n {vddl} 364.951n {vddl} 365.051n 0
+ 369.949n 0 370.049n {vddl} 374.949n {vddl} 375.049n 0 379.944n 0 380.044n {vddl} 384.944n {vddl}
+ 385.044n 0 389.854n 0 389.954n {vddl} 394.854n {vddl} 394.954n 0)
xbref ref refcode vddl 0 sg13g2_buf_2
xbdiv div divcode vddl 0 sg13g2_buf_2

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vpdcode pdcode 0 0
xbpd pd pdcode vddl 0 sg13g2_buf_1

xbias vcc 0 pd ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd bias
xd1 ibdco ibdco 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd2 ibbuf ibbuf 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd3 ibpre ibpre 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd4 ibdl ibdl 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd5 ibdet ibdet 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd6 ibmux ibmux 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xd7 ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* current sensors for the pd's own supply and bias
vsvcc vcc vccpd 0
vsvddl vddl vddlpd 0
vsib ibpd ibin 0
xdut vccpd vddlpd 0 pd ibin ref div early pd

* the logic's input flop, clocked by the reference
xlogic seen ref early vddl vddl 0 sg13g2_dfrbpq_1

xcw1 refcode 0 cparasitic c=2f
xcw2 divcode 0 cparasitic c=2f
xcw3 pdcode 0 cparasitic c=2f
xcw4 seen 0 cparasitic c=2f

* edges need sub-picosecond accuracy: tighter truncation error control, for charge too
.option reltol=1e-4 trtol=1 chgtol=1e-16

.control
set num_threads=1
tran 10p 410n
wrdata pd.txt v(ref) v(div) v(early) v(seen) v(xdut.qp) v(xdut.qn)
meas tran vcc_a avg i(vsvcc)
meas tran vddl_a avg i(vsvddl)
meas tran ib_a avg i(vsib)
.endc

.end
