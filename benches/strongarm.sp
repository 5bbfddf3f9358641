Foyra strongarm testbench

* supply and the detector's master line, which biases the store
vdd vdd 0 {vdd}
iref vdd vb 100u
xmaster vb vb 0 0 sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xcvb vb 0 cap_cmim w=14u l=14u

* zero falls at 3 ns through the kit's buffer, as in the macro
vzero zsrc 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rzero zsrc zin 50
xbz zero zin vdd 0 sg13g2_buf_1
cw_zero zero 0 10f

* 250 MHz clock through 50 ohm with 50 ps edges, held high until zero has fallen, first falling
* edge at 7 ns, into a kit buffer standing in for the logic's output on cclk (below), then the
* macro's own clock buffer and wire
vclk clk_src 0 pulse({vdd} 0 7n 50p 50p 1.95n 4n)
rclk clk_src clk_in 50
xck clk cclk vdd 0 sg13g2_buf_4
cw_clk clk 0 10f

* inputs through the detector's 530 ohm, 14 fF low-pass at its common mode of 0.28 V under vdd
* the detector's own settling is left out here; the detector bench judges it
* each half of the difference on its own side, stepped just after each rising edge
* decision 0 warms up at +0.25 mV; 1 to 12 hold +-0.25 mV, with 30 mV of one sign before
* 0.25 mV of the other at 9 and 11; 13 to 37 climb from -0.3 mV to +0.3 mV in 0.025 mV steps
vcm cm 0 {vdd-0.28}
vhp src_p cm pwl(
+ 0n 0m 5.1n 0m 5.2n 0.125m 9.1n 0.125m 9.2n 0.125m 13.1n 0.125m 13.2n -0.125m 17.1n -0.125m
+ 17.2n 0.125m 21.1n 0.125m 21.2n -0.125m 25.1n -0.125m 25.2n -0.125m 29.1n -0.125m 29.2n 0.125m
+ 33.1n 0.125m 33.2n 0.125m 37.1n 0.125m 37.2n -0.125m 41.1n -0.125m 41.2n 15m 45.1n 15m
+ 45.2n -0.125m 49.1n -0.125m 49.2n -15m 53.1n -15m 53.2n 0.125m 57.1n 0.125m 57.2n -0.15m
+ 61.1n -0.15m 61.2n -0.1375m 65.1n -0.1375m 65.2n -0.125m 69.1n -0.125m 69.2n -0.1125m
+ 73.1n -0.1125m 73.2n -0.1m 77.1n -0.1m 77.2n -0.0875m 81.1n -0.0875m 81.2n -0.075m
+ 85.1n -0.075m 85.2n -0.0625m 89.1n -0.0625m 89.2n -0.05m 93.1n -0.05m 93.2n -0.0375m
+ 97.1n -0.0375m 97.2n -0.025m 101.1n -0.025m 101.2n -0.0125m 105.1n -0.0125m 105.2n 0m
+ 109.1n 0m 109.2n 0.0125m 113.1n 0.0125m 113.2n 0.025m 117.1n 0.025m 117.2n 0.0375m
+ 121.1n 0.0375m 121.2n 0.05m 125.1n 0.05m 125.2n 0.0625m 129.1n 0.0625m 129.2n 0.075m
+ 133.1n 0.075m 133.2n 0.0875m 137.1n 0.0875m 137.2n 0.1m 141.1n 0.1m 141.2n 0.1125m
+ 145.1n 0.1125m 145.2n 0.125m 149.1n 0.125m 149.2n 0.1375m 153.1n 0.1375m 153.2n 0.15m)
vhn src_n cm pwl(
+ 0n 0m 5.1n 0m 5.2n -0.125m 9.1n -0.125m 9.2n -0.125m 13.1n -0.125m 13.2n 0.125m 17.1n 0.125m
+ 17.2n -0.125m 21.1n -0.125m 21.2n 0.125m 25.1n 0.125m 25.2n 0.125m 29.1n 0.125m 29.2n -0.125m
+ 33.1n -0.125m 33.2n -0.125m 37.1n -0.125m 37.2n 0.125m 41.1n 0.125m 41.2n -15m 45.1n -15m
+ 45.2n 0.125m 49.1n 0.125m 49.2n 15m 53.1n 15m 53.2n -0.125m 57.1n -0.125m 57.2n 0.15m
+ 61.1n 0.15m 61.2n 0.1375m 65.1n 0.1375m 65.2n 0.125m 69.1n 0.125m 69.2n 0.1125m 73.1n 0.1125m
+ 73.2n 0.1m 77.1n 0.1m 77.2n 0.0875m 81.1n 0.0875m 81.2n 0.075m 85.1n 0.075m 85.2n 0.0625m
+ 89.1n 0.0625m 89.2n 0.05m 93.1n 0.05m 93.2n 0.0375m 97.1n 0.0375m 97.2n 0.025m 101.1n 0.025m
+ 101.2n 0.0125m 105.1n 0.0125m 105.2n 0m 109.1n 0m 109.2n -0.0125m 113.1n -0.0125m
+ 113.2n -0.025m 117.1n -0.025m 117.2n -0.0375m 121.1n -0.0375m 121.2n -0.05m 125.1n -0.05m
+ 125.2n -0.0625m 129.1n -0.0625m 129.2n -0.075m 133.1n -0.075m 133.2n -0.0875m 137.1n -0.0875m
+ 137.2n -0.1m 141.1n -0.1m 141.2n -0.1125m 145.1n -0.1125m 145.2n -0.125m 149.1n -0.125m
+ 149.2n -0.1375m 153.1n -0.1375m 153.2n -0.15m)
rfp src_p inp 530
rfn src_n inn 530
cfp inp 0 14f
cfn inn 0 14f

* store, comparator and the comparator's output buffer as in the macro, the logic's input on cmp
xs vdd 0 inp inn cp cn zero vb offset_store
xdut vdd 0 cp cn clk q qb strongarm
xcb cmp q vdd 0 sg13g2_buf_4
ccmp cmp 0 5f
cw_cp cp 0 3f
cw_cn cn 0 3f
cw_q q 0 3f
cw_qb qb 0 3f

* the logic's output on cclk
* it is placed last, so that every other device keeps its fixed-seed mismatch draw
xdrv cclk clk_in vdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cclk) v(clk) v(q) v(qb) v(inp) v(inn) v(xs.gp) v(xs.gn) v(cp) v(cn)
tran 1p 157.5n 0 5p
let vin = v(inp) - v(inn)
let vpre = v(xs.gp) - v(xs.gn)
let vlatch = v(cp) - v(cn)
wrdata strongarm.txt v(cclk) v(clk) v(q) v(qb) vin vpre vlatch
.endc
.end
