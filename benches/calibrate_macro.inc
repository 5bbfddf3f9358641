* whole macro with its search logic, shared by the calibrate decks

.include ../circuits/qvco.sp
.include ../circuits/foyra.sp

* supply, reference and tuning
* supply and reference rise from start times their levels to their levels over the first 1 ns
* the reference has its own source, so that vsup carries only the macro's supply current
vsup vdd 0 pwl(0 {start*vdd} 1n {vdd})
vref ref_sup 0 pwl(0 {start*vdd} 1n {vdd})
iref ref_sup iref pwl(0 {start*100u} 1n 100u)
vtun vtune_src 0 {vtune}
rtun vtune_src vtune 100

* clock and enable through 50 ohm with 50 ps edges, rising clock edges at 0.5 ns + 4k ns
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+5e-11} {vdd})
ren en_src en 50

* the macro, 30 fF on each output
xm vdd 0 iref en vtune ip in qp qn c4 c3 c2 c1 c0 ctrial czero cclk cmp foyra
cip ip 0 30f
cin in 0 30f
cqp qp 0 30f
cqn qn 0 30f

* the search logic in icarus, with the routed logic's slowest clock-to-output delay
abin [cmp en clk] [cmp_d en_d clk_d] bridge_in
acal [cmp_d en_d clk_d] [cclk_d czero_d done_d trial_d c4_d c3_d c2_d c1_d c0_d] cal
about [cclk_d czero_d done_d trial_d c4_d c3_d c2_d c1_d c0_d] [cclk czero done ctrial c4 c3 c2 c1 c0] bridge_out
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model cal d_cosim simulation="ivlng" delay=0.9n sim_args=["$ROOT/build/rtl/foyra_cal_cosim.vvp"]
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
cdone done 0 5f

* the store's capacitor-coupled inputs have no DC path, so they start from ground as at power-up
.ic v(xm.xst.mp)=0 v(xm.xst.mn)=0 v(xm.xst.np)=0 v(xm.xst.nn)=0 v(xm.xst.tp)=0 v(xm.xst.tn)=0 v(xm.sp)=0 v(xm.sn)=0

.save v(ip) v(in) v(qp) v(qn) v(xm.dp) v(xm.dn) v(xm.sp) v(xm.sn) v(cclk) v(czero) v(c4) v(c3) v(c2) v(c1) v(c0) v(ctrial) v(clk) v(en) v(iref) i(vsup)
.save v(xm.sa_q) v(xm.sa_qb) v(xm.clk_sa) v(cmp)
