Foyra strongarm testbench

* supply
vdd vdd 0 {vdd}

* 250 MHz clock through 50 ohm with 50 ps edges, buffered as in the macro
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk clk_src clk_in 50
xck clk clk_in vdd 0 sg13g2_buf_2
cw_clk clk 0 10f

* inputs at the detector's 0.8 V common mode, driven through 200 ohm with 50 fF of filter
* capacitance beside the comparator's own gates, the difference stepped just after each rising edge
* the source is lower than the filter's own, so that each step settles to 0.01 mV before the
* decision: 2 kohm against the preamplifier's 0.5 pF left 16% of a step unsettled
* decision 0 warms up, 1 to 12 hold +-1 mV and +-20 mV, 13 to 45 climb from -4 mV to +4 mV in 0.25 mV steps
vinp src_p 0 pwl(
+ 0.00n 0.810000 5.10n 0.810000 5.20n 0.800500 9.10n 0.800500 9.20n 0.799500 13.10n 0.799500
+ 13.20n 0.800500 17.10n 0.800500 17.20n 0.799500 21.10n 0.799500 21.20n 0.799500 25.10n 0.799500
+ 25.20n 0.800500 29.10n 0.800500 29.20n 0.800500 33.10n 0.800500 33.20n 0.799500 37.10n 0.799500
+ 37.20n 0.810000 41.10n 0.810000 41.20n 0.790000 45.10n 0.790000 45.20n 0.799500 49.10n 0.799500
+ 49.20n 0.800500 53.10n 0.800500 53.20n 0.798000 57.10n 0.798000 57.20n 0.798125 61.10n 0.798125
+ 61.20n 0.798250 65.10n 0.798250 65.20n 0.798375 69.10n 0.798375 69.20n 0.798500 73.10n 0.798500
+ 73.20n 0.798625 77.10n 0.798625 77.20n 0.798750 81.10n 0.798750 81.20n 0.798875 85.10n 0.798875
+ 85.20n 0.799000 89.10n 0.799000 89.20n 0.799125 93.10n 0.799125 93.20n 0.799250 97.10n 0.799250
+ 97.20n 0.799375 101.10n 0.799375 101.20n 0.799500 105.10n 0.799500 105.20n 0.799625
+ 109.10n 0.799625 109.20n 0.799750 113.10n 0.799750 113.20n 0.799875 117.10n 0.799875
+ 117.20n 0.800000 121.10n 0.800000 121.20n 0.800125 125.10n 0.800125 125.20n 0.800250
+ 129.10n 0.800250 129.20n 0.800375 133.10n 0.800375 133.20n 0.800500 137.10n 0.800500
+ 137.20n 0.800625 141.10n 0.800625 141.20n 0.800750 145.10n 0.800750 145.20n 0.800875
+ 149.10n 0.800875 149.20n 0.801000 153.10n 0.801000 153.20n 0.801125 157.10n 0.801125
+ 157.20n 0.801250 161.10n 0.801250 161.20n 0.801375 165.10n 0.801375 165.20n 0.801500
+ 169.10n 0.801500 169.20n 0.801625 173.10n 0.801625 173.20n 0.801750 177.10n 0.801750
+ 177.20n 0.801875 181.10n 0.801875 181.20n 0.802000)
vinn src_n 0 pwl(
+ 0.00n 0.790000 5.10n 0.790000 5.20n 0.799500 9.10n 0.799500 9.20n 0.800500 13.10n 0.800500
+ 13.20n 0.799500 17.10n 0.799500 17.20n 0.800500 21.10n 0.800500 21.20n 0.800500 25.10n 0.800500
+ 25.20n 0.799500 29.10n 0.799500 29.20n 0.799500 33.10n 0.799500 33.20n 0.800500 37.10n 0.800500
+ 37.20n 0.790000 41.10n 0.790000 41.20n 0.810000 45.10n 0.810000 45.20n 0.800500 49.10n 0.800500
+ 49.20n 0.799500 53.10n 0.799500 53.20n 0.802000 57.10n 0.802000 57.20n 0.801875 61.10n 0.801875
+ 61.20n 0.801750 65.10n 0.801750 65.20n 0.801625 69.10n 0.801625 69.20n 0.801500 73.10n 0.801500
+ 73.20n 0.801375 77.10n 0.801375 77.20n 0.801250 81.10n 0.801250 81.20n 0.801125 85.10n 0.801125
+ 85.20n 0.801000 89.10n 0.801000 89.20n 0.800875 93.10n 0.800875 93.20n 0.800750 97.10n 0.800750
+ 97.20n 0.800625 101.10n 0.800625 101.20n 0.800500 105.10n 0.800500 105.20n 0.800375
+ 109.10n 0.800375 109.20n 0.800250 113.10n 0.800250 113.20n 0.800125 117.10n 0.800125
+ 117.20n 0.800000 121.10n 0.800000 121.20n 0.799875 125.10n 0.799875 125.20n 0.799750
+ 129.10n 0.799750 129.20n 0.799625 133.10n 0.799625 133.20n 0.799500 137.10n 0.799500
+ 137.20n 0.799375 141.10n 0.799375 141.20n 0.799250 145.10n 0.799250 145.20n 0.799125
+ 149.10n 0.799125 149.20n 0.799000 153.10n 0.799000 153.20n 0.798875 157.10n 0.798875
+ 157.20n 0.798750 161.10n 0.798750 161.20n 0.798625 165.10n 0.798625 165.20n 0.798500
+ 169.10n 0.798500 169.20n 0.798375 173.10n 0.798375 173.20n 0.798250 177.10n 0.798250
+ 177.20n 0.798125 181.10n 0.798125 181.20n 0.798000)
rinp src_p inp 200
rinn src_n inn 200
cinp inp 0 50f
cinn inn 0 50f

xdut vdd 0 inp inn clk q qb strongarm

* loads as in the macro
xlq cmp q vdd 0 sg13g2_buf_1
xlqb cmpb qb vdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(q) v(qb) v(inp) v(inn)
tran 1p 184.5n 0 5p
let vin = v(inp) - v(inn)
wrdata strongarm.txt v(clk) v(q) v(qb) vin
.endc
.end
