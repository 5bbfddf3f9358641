Foyra calibration with the earliest enable and a start from the unwanted mode

* en 0.1 ns before a rising clock edge
.param vdd=1.2 vtune=0.6 start=1 t_en=4.4n
.include calibrate_macro.inc

* 40 ghz burst through 2 fF with q leading i, ending at the enable edge, which leaves about 1 mV
* in the q-leading mode
* the 2 fF load the tanks, so the plain calibrate deck leaves them out
bkip kip 0 v = 9m*sin(2*pi*40g*time)*u(time-t_en+3n)*u(t_en-time)
bkin kin 0 v = -9m*sin(2*pi*40g*time)*u(time-t_en+3n)*u(t_en-time)
bkqp kqp 0 v = 9m*cos(2*pi*40g*time)*u(time-t_en+3n)*u(t_en-time)
bkqn kqn 0 v = -9m*cos(2*pi*40g*time)*u(time-t_en+3n)*u(t_en-time)
ckip kip ip 2f
ckin kin in 2f
ckqp kqp qp 2f
ckqn kqn qn 2f

.control
set num_threads=1
set xtrtol=7
tran 0.5p 36.4n 0 0.5p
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
