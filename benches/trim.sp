Foyra qvco trim span, codes 0 and 31 with trial low at vtune 0, 0.6 and 1.2 V, stepped in one run

.include ../circuits/qvco.sp

* supply and reference
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 100u
xbias vdd vss iref vb_tail vb_qed vb_p bias

* trim dac with trial low so that the half cell is on the lead side
* every bit steps from 0 to 1 at 8.1 ns (code 0 to 31), bits through 1 kohm
xdac vdd vss vb_p d4 d3 d2 d1 d0 trial vb_up vb_dn trim_dac
vd4 d4_src 0 pwl(0 0 8.1n 0 8.15n {vdd})
vd3 d3_src 0 pwl(0 0 8.1n 0 8.15n {vdd})
vd2 d2_src 0 pwl(0 0 8.1n 0 8.15n {vdd})
vd1 d1_src 0 pwl(0 0 8.1n 0 8.15n {vdd})
vd0 d0_src 0 pwl(0 0 8.1n 0 8.15n {vdd})
vtr trial_src 0 0
rd4 d4_src d4 1k
rd3 d3_src d3 1k
rd2 d2_src d2 1k
rd1 d1_src d1 1k
rd0 d0_src d0 1k
rtr trial_src trial 1k

* enable at 0.1 ns, tuning voltage through 100 ohm, up in 0.6 V steps at code 0, down at code 31
* each level is read over its last 0.6 ns, against the 0.6 ns before. the lead comes within
* 0.01 deg about 2.6 ns after the start and after the code step, 2.1 ns after a 0.6 V step down
* and 1.4 ns after a 0.6 V step up. a 1.2 V step is avoided, because its lead is still moving
* 3 ns later.
.param t_en=0.1n
ven en_src 0 pulse(0 {vdd} {t_en-25p} 50p 50p 1 2)
ren en_src en 100
vtun vtune_src 0 pwl(0 0 3.5n 0 3.55n 0.6 5.8n 0.6 5.85n 1.2 11.6n 1.2 11.65n 0.6 14.8n 0.6 14.85n 0)
rtun vtune_src vtune 100

* vco with the macro's loads
xvco vdd vss ip in qp qn vtune en vb_tail vb_up vb_dn qvco
cip ip 0 30f
cin in 0 30f
cqp qp 0 30f
cqn qn 0 30f
.include qed_load.inc

* start kick, a 60 mV step through 2 fF across the i tank at the enable edge
bkip kip 0 v = 60m*u(time-t_en)
bkin kin 0 v = -60m*u(time-t_en)
ckip kip ip 2f
ckin kin in 2f
* the q tank carries the same 2 fF to a quiet node, because 1 fF of imbalance moves the
* lead by about 1 deg
ckqp kq qp 2f
ckqn kq qn 2f
vkq kq 0 0

.save v(ip) v(in) v(qp) v(qn) v(vtune_src) v(en_src) v(vdd)
.save v(d4_src) v(d3_src) v(d2_src) v(d1_src) v(d0_src)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 18n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let tune = v(vtune_src)
let code = (16 * v(d4_src) + 8 * v(d3_src) + 4 * v(d2_src) + 2 * v(d1_src) + v(d0_src)) / v(vdd)
let en = v(en_src) / v(vdd)
wrdata trim.txt vi vq tune code en
.endc

.end
