Foyra qvco trim span, codes 0 and 31 with trial low at vtune 0, 0.6 and 1.2 V

.include ../circuits/qvco.sp

* supply and reference
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 100u
xbias vdd vss iref vb_tail vb_qed vb_p bias

* every trim bit at bit (code 0 or 31), trial low so that the half cell is on the lead side
* the code is static from the operating point, so the lines need no settling time
.param bit=0 tune=0
xdac vdd vss vb_p d4 d3 d2 d1 d0 trial vb_up vb_dn trim_dac
vd4 d4_src 0 {bit*vdd}
vd3 d3_src 0 {bit*vdd}
vd2 d2_src 0 {bit*vdd}
vd1 d1_src 0 {bit*vdd}
vd0 d0_src 0 {bit*vdd}
vtr trial_src 0 0
rd4 d4_src d4 1k
rd3 d3_src d3 1k
rd2 d2_src d2 1k
rd1 d1_src d1 1k
rd0 d0_src d0 1k
rtr trial_src trial 1k

* enable at 0.1 ns, tuning voltage through 100 ohm
.param t_en=0.1n
ven en_src 0 pulse(0 {vdd} {t_en-25p} 50p 50p 1 2)
ren en_src en 100
vtun vtune_src 0 {tune}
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

.save v(ip) v(in) v(qp) v(qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 31
  foreach tune 0 0.6 1.2
    if $code = 0
      alterparam bit=0
    else
      alterparam bit=1
    end
    alterparam tune=$tune
    reset
    tran 0.5p 3.6n 0 0.5p
    let vi = v(ip) - v(in)
    let vq = v(qp) - v(qn)
    wrdata trim_{$code}_{$tune}.txt vi vq
  end
end
.endc

.end
