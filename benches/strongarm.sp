Foyra strongarm testbench

* supply
vdd vdd 0 {vdd}

* 250 MHz clock through 50 ohm with 50 ps edges, buffered as in the macro
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk clk_src clk_in 50
xck clk clk_in vdd 0 sg13g2_buf_2
cw_clk clk 0 10f

* inputs at the store's bias of 0.7 vdd, each half of the difference on its own side, through
* 1 kohm with the store's 60 fF series capacitor and its 3 fF of wire as the load
* the difference steps just after each rising edge: decision 0 warms up, 1 to 12 hold
* +-1 mV and +-20 mV, 13 to 45 climb from -12 mV to +12 mV in 0.75 mV steps
vcm cm 0 {0.7*vdd}
vhp src_p cm pwl(
+ 0.00n 0.01 5.10n 0.01 5.20n 0.0005 9.10n 0.0005 9.20n -0.0005 13.10n -0.0005 13.20n 0.0005
+ 17.10n 0.0005 17.20n -0.0005 21.10n -0.0005 21.20n -0.0005 25.10n -0.0005 25.20n 0.0005
+ 29.10n 0.0005 29.20n 0.0005 33.10n 0.0005 33.20n -0.0005 37.10n -0.0005 37.20n 0.01
+ 41.10n 0.01 41.20n -0.01 45.10n -0.01 45.20n -0.0005 49.10n -0.0005 49.20n 0.0005
+ 53.10n 0.0005 53.20n -0.006 57.10n -0.006 57.20n -0.005625 61.10n -0.005625 61.20n -0.00525
+ 65.10n -0.00525 65.20n -0.004875 69.10n -0.004875 69.20n -0.0045 73.10n -0.0045
+ 73.20n -0.004125 77.10n -0.004125 77.20n -0.00375 81.10n -0.00375 81.20n -0.003375
+ 85.10n -0.003375 85.20n -0.003 89.10n -0.003 89.20n -0.002625 93.10n -0.002625
+ 93.20n -0.00225 97.10n -0.00225 97.20n -0.001875 101.10n -0.001875 101.20n -0.0015
+ 105.10n -0.0015 105.20n -0.001125 109.10n -0.001125 109.20n -0.00075 113.10n -0.00075
+ 113.20n -0.000375 117.10n -0.000375 117.20n 0 121.10n 0 121.20n 0.000375 125.10n 0.000375
+ 125.20n 0.00075 129.10n 0.00075 129.20n 0.001125 133.10n 0.001125 133.20n 0.0015
+ 137.10n 0.0015 137.20n 0.001875 141.10n 0.001875 141.20n 0.00225 145.10n 0.00225
+ 145.20n 0.002625 149.10n 0.002625 149.20n 0.003 153.10n 0.003 153.20n 0.003375
+ 157.10n 0.003375 157.20n 0.00375 161.10n 0.00375 161.20n 0.004125 165.10n 0.004125
+ 165.20n 0.0045 169.10n 0.0045 169.20n 0.004875 173.10n 0.004875 173.20n 0.00525
+ 177.10n 0.00525 177.20n 0.005625 181.10n 0.005625 181.20n 0.006)
vhn src_n cm pwl(
+ 0.00n -0.01 5.10n -0.01 5.20n -0.0005 9.10n -0.0005 9.20n 0.0005 13.10n 0.0005 13.20n -0.0005
+ 17.10n -0.0005 17.20n 0.0005 21.10n 0.0005 21.20n 0.0005 25.10n 0.0005 25.20n -0.0005
+ 29.10n -0.0005 29.20n -0.0005 33.10n -0.0005 33.20n 0.0005 37.10n 0.0005 37.20n -0.01
+ 41.10n -0.01 41.20n 0.01 45.10n 0.01 45.20n 0.0005 49.10n 0.0005 49.20n -0.0005
+ 53.10n -0.0005 53.20n 0.006 57.10n 0.006 57.20n 0.005625 61.10n 0.005625 61.20n 0.00525
+ 65.10n 0.00525 65.20n 0.004875 69.10n 0.004875 69.20n 0.0045 73.10n 0.0045 73.20n 0.004125
+ 77.10n 0.004125 77.20n 0.00375 81.10n 0.00375 81.20n 0.003375 85.10n 0.003375 85.20n 0.003
+ 89.10n 0.003 89.20n 0.002625 93.10n 0.002625 93.20n 0.00225 97.10n 0.00225 97.20n 0.001875
+ 101.10n 0.001875 101.20n 0.0015 105.10n 0.0015 105.20n 0.001125 109.10n 0.001125
+ 109.20n 0.00075 113.10n 0.00075 113.20n 0.000375 117.10n 0.000375 117.20n -0 121.10n -0
+ 121.20n -0.000375 125.10n -0.000375 125.20n -0.00075 129.10n -0.00075 129.20n -0.001125
+ 133.10n -0.001125 133.20n -0.0015 137.10n -0.0015 137.20n -0.001875 141.10n -0.001875
+ 141.20n -0.00225 145.10n -0.00225 145.20n -0.002625 149.10n -0.002625 149.20n -0.003
+ 153.10n -0.003 153.20n -0.003375 157.10n -0.003375 157.20n -0.00375 161.10n -0.00375
+ 161.20n -0.004125 165.10n -0.004125 165.20n -0.0045 169.10n -0.0045 169.20n -0.004875
+ 173.10n -0.004875 173.20n -0.00525 177.10n -0.00525 177.20n -0.005625 181.10n -0.005625
+ 181.20n -0.006)
rinp src_p inp 1k
rinn src_n inn 1k
cinp inp 0 63f
cinn inn 0 63f

xdut vdd 0 inp inn clk q qb strongarm

* loads as in the macro
xlq cmp q vdd 0 sg13g2_buf_1
cw_q q 0 3f
cw_qb qb 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(q) v(qb) v(inp) v(inn)
tran 1p 188.5n 0 5p
let vin = v(inp) - v(inn)
wrdata strongarm.txt v(clk) v(q) v(qb) vin
.endc
.end
