Foyra qvco core alone with its coils and the macro's loads, vtune 1.2 V

.include ../circuits/coil.sp
.include ../circuits/bias.sp
.include ../circuits/trim_dac.sp
.include ../circuits/gilbert.sp
.include ../circuits/qed.sp
.include ../circuits/offset_store.sp
.include ../circuits/strongarm.sp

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

* enable through 100 ohm after the bias has settled, en_b from the kit's inverter
ven en_src 0 pulse(0 {vdd} 0.5n 50p 50p 1 2)
ren en_src en 100
xinv en_b en vdd vss sg13g2_inv_4
vtun vtune_src 0 1.2
rtun vtune_src vtune 100

* the core, its coils and the macro's loads
xcore vdd vss ip in qp qn vtune en_b vb_tail vb_up vb_dn qvco_core
xli ip in vdd coil
xlq qp qn vdd coil
cip ip 0 30f
cin in 0 30f
cqp qp 0 30f
cqn qn 0 30f
.include qed_load.inc

.save v(ip) v(in) v(qp) v(qn) v(vtune_src) v(en_src) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 4.3n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let tune = v(vtune_src)
let en = v(en_src) / v(vdd)
wrdata core_1p2.txt vi vq tune en
.endc

.end
