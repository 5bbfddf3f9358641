Foyra calibration with en 50 ns after the supply and reference rise from zero

* vdd and iref rise over the first 1 ns from a zero state, with no operating point
.param vdd=1.2 vtune=0.6 start=0 t_en=51n
.include calibrate_macro.inc

.control
set num_threads=1
set xtrtol=7
tran 0.5p 83n 0 0.5p uic
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vf = v(xm.dp) - v(xm.dn)
let vs = v(xm.sp) - v(xm.sn)
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata calibrate.txt vi vq vf vs c4 c3 c2 c1 c0 ctrial cclk czero clk en iref isup
.endc

.end
