Foyra calibration with the earliest enable and a start from the unwanted mode

* en 0.1 ns before a rising clock edge, after a burst that leaves about 1 mV in the q-leading mode
.param vdd=1.2 vtune=0.6 t_en=4.4n burst=9m
.include calibrate_macro.inc

.control
set num_threads=1
set xtrtol=7
tran 0.5p 42.4n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vf = v(xm.dp) - v(xm.dn)
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata calibrate.txt vi vq vf c4 c3 c2 c1 c0 ctrial clk en iref isup
.endc

.end
