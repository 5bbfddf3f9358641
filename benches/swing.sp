Foyra qvco swing, codes 0 and 31 at vtune 0 and 1.2 V, stepped in one run

.include ../circuits/qvco.sp

* supply and reference
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 100u
xbias vdd vss iref vb_tail vb_qed vb_p bias

* trim dac with trial high, every bit from 0 to 1 at 5.7 ns (code 0 to 31), bits through 1 kohm
xdac vdd vss vb_p d4 d3 d2 d1 d0 trial vb_up vb_dn trim_dac
vd4 d4_src 0 pwl(0 0 5.7n 0 5.75n {vdd})
vd3 d3_src 0 pwl(0 0 5.7n 0 5.75n {vdd})
vd2 d2_src 0 pwl(0 0 5.7n 0 5.75n {vdd})
vd1 d1_src 0 pwl(0 0 5.7n 0 5.75n {vdd})
vd0 d0_src 0 pwl(0 0 5.7n 0 5.75n {vdd})
vtr trial_src 0 {vdd}
rd4 d4_src d4 1k
rd3 d3_src d3 1k
rd2 d2_src d2 1k
rd1 d1_src d1 1k
rd0 d0_src d0 1k
rtr trial_src trial 1k

* enable at 0.1 ns, tuning voltage through 100 ohm, 0 to 1.2 V at code 0 and back at code 31
* each level is read over its last 0.5 ns. the amplitude keeps a tail with a time constant of
* about 0.4 ns after a step, so the code step and the step down are held for 2.7 ns.
ven en_src 0 pulse(0 {vdd} 75p 50p 50p 1 2)
ren en_src en 100
vtun vtune_src 0 pwl(0 0 3.5n 0 3.55n 1.2 8.4n 1.2 8.45n 0)
rtun vtune_src vtune 100

* vco with the macro's loads
xvco vdd vss ip in qp qn vtune en vb_tail vb_up vb_dn qvco
cip ip 0 30f
cin in 0 30f
cqp qp 0 30f
cqn qn 0 30f
.include qed_load.inc

.save v(ip) v(in) v(qp) v(qn) v(vtune_src) v(en_src) v(vdd)
.save v(d4_src) v(d3_src) v(d2_src) v(d1_src) v(d0_src)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 11.1n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let tune = v(vtune_src)
let code = (16 * v(d4_src) + 8 * v(d3_src) + 4 * v(d2_src) + 2 * v(d1_src) + v(d0_src)) / v(vdd)
let en = v(en_src) / v(vdd)
wrdata swing.txt vi vq tune code en
.endc

.end
