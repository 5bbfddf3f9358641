foyra_cal in d_cosim with a behavioural comparator (test case, balance at 19.3 LSB)

.param vdd=1.2 balance=19.3

* clock and enable through 50 ohm with 50 ps edges, en 0.2 ns after a rising edge
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rclk clk_src clk 50
cclk clk 0 10f
ven en_src 0 pwl(0 0 6.2n 0 6.25n {vdd})
ren en_src en 50
cen en 0 10f

* analog to digital
aclk [clk en] [clk_d en_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* the logic under test
acal [cmp_d en_d clk_d] [cmpclk_d zero_d done_d trial_d c4_d c3_d c2_d c1_d c0_d] cal
.model cal d_cosim simulation="ivlng" delay=200p sim_args=["$ROOT/build/rtl/foyra_cal_cosim.vvp"]

* digital to analog
aout [done_d trial_d c4_d c3_d c2_d c1_d c0_d] [done trial c4 c3 c2 c1 c0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* comparator stand-in: trim position in LSB, with the half cell on the lag
* side while trial is high, compared with the balance point when the logic's
* comparator clock falls
bpos pos 0 v = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0) + 0.5*({vdd} - v(trial))) / {vdd}
bdiff lead 0 v = {vdd} * u(v(pos) - {balance})
alead [lead] [lead_d] bridge_in
aclkb cmpclk_d clkb_d invert
.model invert d_inverter(rise_delay=10p fall_delay=10p)
alatch lead_d clkb_d nil nil cmp_d cmpb_d latch
.model latch d_dff(clk_delay=100p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)

.control
set num_threads=1
tran 10p 45n
meas tran t_en when v(en)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
meas tran t_trial when v(trial)=0.6 fall=1
let cal_time_ns = (t_done - t_en) * 1e9
let trial_ns = (t_trial - t_en) * 1e9
let code_level = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / 1.2
meas tran code find code_level at=44n
meas tran position find v(pos) at=44n
print cal_time_ns trial_ns
.endc

.end
