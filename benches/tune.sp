Foyra qvco tuning, vtune 0, 0.6 and 1.2 V at code 10000

.include ../circuits/qvco.sp

* supply and reference
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 100u
xbias vdd vss iref vb_tail vb_qed vb_p bias

* trim dac at code 10000 with trial high, bits through 1 kohm
xdac vdd vss vb_p d4 d3 d2 d1 d0 trial vb_up vb_dn trim_dac
vd4 d4_src 0 pulse(0 {vdd} 0 50p 50p 1 2)
vd3 d3_src 0 0
vd2 d2_src 0 0
vd1 d1_src 0 0
vd0 d0_src 0 0
vtr trial_src 0 pulse(0 {vdd} 0 50p 50p 1 2)
rd4 d4_src d4 1k
rd3 d3_src d3 1k
rd2 d2_src d2 1k
rd1 d1_src d1 1k
rd0 d0_src d0 1k
rtr trial_src trial 1k

* enable after the bias and dac have settled, tuning voltage through 100 ohm
ven en_src 0 pulse(0 {vdd} 0.5n 50p 50p 1 2)
ren en_src en 100
vtun vtune_src 0 0
rtun vtune_src vtune 100

* vco with the macro's loads
xvco vdd vss ip in qp qn vtune en vb_tail vb_up vb_dn qvco
cip ip 0 30f
cin in 0 30f
cqp qp 0 30f
cqn qn 0 30f
.include qed_load.inc

.save v(ip) v(in) v(qp) v(qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.5p 4.3n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata tune_0.txt vi vq

alter vtun dc=0.6
tran 0.5p 4.3n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata tune_0p6.txt vi vq

alter vtun dc=1.2
tran 0.5p 4.3n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata tune_1p2.txt vi vq
.endc

.end
