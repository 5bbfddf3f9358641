Foyra detector testbench, zero phase from a still lo

* supply and the detector's master line
vdd vdd 0 {vdd}
iref vdd vb 100u
xmaster vb vb 0 0 sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xcvb vb 0 cap_cmim w=14u l=14u

* one phase of the vco: its coil, the rest of the tank capacitance, the 30 fF output loads
* and a 40 GHz current drive whose envelope and lag follow the nodes env and lag (in deg)
* the tank capacitance is trimmed for the detector's 29 fF, so that the tank resonates at
* 40 GHz and swings 400 mV peak differential
.subckt tank p n vdd env lag
xcoil p n vdd coil
ctp p 0 118f
ctn n 0 118f
clp p 0 30f
cln n 0 30f
bdrive n p i = 0.82m * v(env) * sin(2.513274123e11 * time - 0.01745329252 * v(lag))
.ends tank

* earliest enable at 0.2 ns: the tanks start still and reach their amplitude 1.5 ns later, zero
* falls 4 ns after the enable with i and q exactly in quadrature, the comparator samples 2 ns
* later, and q then lags by 94 deg so that the next sample gives this run's gain
vlagi lagi 0 0
vlagq lagq 0 pwl(0 90 6.25n 90 6.27n 94)
venv env 0 pwl(0 0 0.2n 0 1.7n 1)
xi ip in vdd env lagi tank
xq qp qn vdd env lagq tank
vpi ip ipd 0
vni in ind 0

* zero and the comparator clock through the kit's buffers, 50 ohm and 50 ps edges
* zero is low at the operating point and rises at 0.2 ns with the store's tied inputs at ground,
* as at power-up, so that the store has the 4 ns of the earliest enable to bias them
vzero zsrc 0 pwl(0 0 0.2n 0 0.25n {vdd} 4.2n {vdd} 4.25n 0)
rzero zsrc zin 50
xbz zero zin vdd 0 sg13g2_buf_1
cw_zero zero 0 10f
* the comparator clock is held high until zero has fallen, then runs at 250 MHz
vclk csrc 0 pulse({vdd} 0 6.2n 50p 50p 1.95n 4n)
rclk csrc cin 50
xbc clk cin vdd 0 sg13g2_buf_4
cw_clk clk 0 10f

* the chain as in the macro, and the comparator's output buffer
xd vdd 0 ipd ind qp qn dp dn vb zero qed
xs vdd 0 dp dn cp cn zero vb offset_store
xc vdd 0 cp cn clk q qb strongarm
xo cmp q vdd 0 sg13g2_buf_4
ccmp cmp 0 5f
cw_dp dp 0 5f
cw_dn dn 0 5f
cw_cp cp 0 3f
cw_cn cn 0 3f
.ic v(xs.mp)=0 v(xs.mn)=0 v(xs.np)=0 v(xs.nn)=0 v(xs.tp)=0 v(xs.tn)=0 v(cp)=0 v(cn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn) v(dp) v(dn) v(xs.gp) v(xs.gn) v(cp) v(cn) v(clk) v(q) i(vdd)
tran 0.5p 10.3n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vdet = v(dp) - v(dn)
* the comparator input is the preamplifier's, inside the store
let vcmp = v(xs.gp) - v(xs.gn)
let vlatch = v(cp) - v(cn)
* supply current of the chain, the bench's 100 uA reference taken off
let isup = -i(vdd) - 100u
wrdata zero.txt vi vq vdet vcmp vlatch v(clk) v(q) isup
.endc
.end
