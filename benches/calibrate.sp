Foyra calibration at power-up, whole macro with its search logic

* en 0.2 ns after a rising clock edge
.param vdd=1.2 vtune=0.6 start=1 t_en=0.7n
.include calibrate_macro.inc

.control
set num_threads=1
set xtrtol=7
tran 0.5p 32.7n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vf = v(xm.dp) - v(xm.dn)
let vs = v(xm.sp) - v(xm.sn)
let isup = -i(vsup)
let saq = v(xm.sa_q)
let saqb = v(xm.sa_qb)
let clksa = v(xm.clk_sa)
set wr_singlescale
set wr_vecnames
wrdata calibrate.txt vi vq vf vs c4 c3 c2 c1 c0 ctrial cclk czero clk en iref isup saq saqb clksa cmp
.endc

.end
