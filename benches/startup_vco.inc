* supply and reference
* bias and dac take their supply through vbd, so that their current is read apart from the cores'
vsup vdd 0 {vdd}
vgnd vss 0 0
vref ref_sup 0 {vdd}
iref ref_sup iref 100u
vbd vdd vdd_bd 0
xbias vdd_bd vss iref vb_tail vb_qed vb_p bias

* trim dac at code 10000 with trial high, static from the operating point, bits through 1 kohm
xdac vdd_bd vss vb_p d4 d3 d2 d1 d0 trial vb_up vb_dn trim_dac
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

* enable at t_en, vtune at mid range
ven en_src 0 pulse(0 {vdd} {t_en-25p} 50p 50p 1 2)
ren en_src en 100
vtun vtune_src 0 0.6
rtun vtune_src vtune 100

* the contents of qvco, with each coil's centre tap fed through its own 0 V source and its
* damping resistor
* the centre tap carries the current of every hbt on its tank, so it reads the core's tails
* on the schematic and on an extracted core alike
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

* kick sources through 2 fF
* burst: 40 ghz with q leading i from 1 ns to the enable edge, which leaves about 1 mV
* in the unwanted mode when the hbts turn on
* step: a static 1 mV across the i tank at the edge with no coil current, which splits
* equally between the two modes
bkip kip 0 v = burst*sin(2*pi*f_burst*time)*u(time-1n)*u(t_en-time) + step*u(time-t_en)
bkin kin 0 v = -burst*sin(2*pi*f_burst*time)*u(time-1n)*u(t_en-time) - step*u(time-t_en)
bkqp kqp 0 v = burst*cos(2*pi*f_burst*time)*u(time-1n)*u(t_en-time)
bkqn kqn 0 v = -burst*cos(2*pi*f_burst*time)*u(time-1n)*u(t_en-time)
* the q tank's kick capacitors stay in place at 0 V, because 1 fF of imbalance moves the lead
* by about 1 deg
ckip kip ip 2f
ckin kin in 2f
ckqp kqp qp 2f
ckqn kqn qn 2f

.save v(ip) v(in) v(qp) v(qn) v(en) i(vtap_i) i(vtap_q) i(vbd)
