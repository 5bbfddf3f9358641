* tune: qvco frequency at vtune 0, 0.6 and 1.2 V, code 10000, macro loads
.include ../circuits/qvco.sp

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd iref 100u

* bias and trim dac at code 10000, trial high
xbias vdd vss iref vb_tail vb_qed vb_p bias
xdac vdd vss vb_p d4 d3 d2 d1 d0 trial vb_ci vb_cq trim_dac
vd4 d4s 0 pulse(0 {vdd} 0 50p 50p 1 2)
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
vtr trs 0 pulse(0 {vdd} 0 50p 50p 1 2)
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
rtr trs trial 1k

* enable and tuning voltage
ven ens 0 pulse(0 {vdd} 0.2n 50p 50p 1 2)
ren ens en 100
vtn vts 0 0
rtn vts vtune 100

* vco with its loads
xvco vdd vss ip in qp qn vtune en vb_tail vb_ci vb_cq qvco
cl_ip ip 0 30f
cl_in in 0 30f
cl_qp qp 0 30f
cl_qn qn 0 30f
xqed vdd vss ip in qp qn dp dn vb_qed qed
cw_dp dp 0 5f
cw_dn dn 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn)
tran 0.5p 4n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata tune_0.txt vi vq
alter vtn dc=0.6
tran 0.5p 4n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata tune_0p6.txt vi vq
alter vtn dc=1.2
tran 0.5p 4n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata tune_1p2.txt vi vq
.endc
.end
