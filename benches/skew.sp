Foyra qvco quadrature before trim, code 10000, start from an equal split

* supply and reference
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 100u
xbias vdd vss iref vb_tail vb_qed vb_p bias

* trim dac at code 10000 with trial high, static from the operating point
xdac vdd vss vb_p d4 d3 d2 d1 d0 trial vb_up vb_dn trim_dac
vd4 d4_src 0 {vdd}
vd3 d3_src 0 0
vd2 d2_src 0 0
vd1 d1_src 0 0
vd0 d0_src 0 0
vtr trial_src 0 {vdd}
rd4 d4_src d4 1k
rd3 d3_src d3 1k
rd2 d2_src d2 1k
rd1 d1_src d1 1k
rd0 d0_src d0 1k
rtr trial_src trial 1k

* enable at 0.1 ns, vtune at mid range
.param t_en=0.1n
ven en_src 0 pulse(0 {vdd} {t_en-25p} 50p 50p 1 2)
ren en_src en 100
vtun vtune_src 0 0.6
rtun vtune_src vtune 100

* the contents of qvco, as in the startup bench
xcore vdd vss ip in qp qn vtune en_b vb_tail vb_up vb_dn qvco_core
xli ip in tap_i coil
xlq qp qn tap_q coil
vtap_i vdd tap_i_feed 0
vtap_q vdd tap_q_feed 0
xrti tap_i_feed tap_i vss rsil w=20u l=3.3u
xrtq tap_q_feed tap_q vss rsil w=20u l=3.3u
xinv en_b en vdd vss sg13g2_inv_4
cw_ip ip vss 4f
cw_in in vss 4f
cw_qp qp vss 4f
cw_qn qn vss 4f
cw_en en_b vss 5f

* the macro's loads
cip ip 0 30f
cin in 0 30f
cqp qp 0 30f
cqn qn 0 30f
.include qed_load.inc

* start kick, 1 mV across the i tank at the edge, which splits equally between the modes
bkip kip 0 v = 60m*u(time-t_en)
bkin kin 0 v = -60m*u(time-t_en)
ckip kip ip 2f
ckin kin in 2f
* the q tank carries the same 2 fF to a quiet node, because 1 fF of imbalance moves the
* lead by about 1 deg
ckqp kq qp 2f
ckqn kq qn 2f
vkq kq 0 0

.save v(ip) v(in) v(qp) v(qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 3.6n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata skew.txt vi vq
.endc

.end
