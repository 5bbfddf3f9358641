Foyra detector testbench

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

* drive on from the start, zero falls at 3 ns, q lags i by 88 deg until 5.5 ns and by 92 deg
* after it, and the comparator is held in reset
vlagi lagi 0 0
vlagq lagq 0 pwl(0 88 5.5n 88 5.52n 92)
venv env 0 pwl(0 0 50p 1)
xi ip in vdd env lagi tank
xq qp qn vdd env lagq tank
vpi ip ipd 0
vni in ind 0

* zero and the comparator clock through the kit's buffers, 50 ohm and 50 ps edges
vzero zsrc 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rzero zsrc zin 50
xbz zero zin vdd 0 sg13g2_buf_1
cw_zero zero 0 10f
vclk csrc 0 dc {vdd}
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vds - vdsat of the detector's devices under drive; switches, varactors, the zero drivers
* and the x pairs, idle in normal operation, are left out
save v(ip) v(in) v(qp) v(qn) v(dp) v(dn) v(xs.gp) v(xs.gn) v(xd.sp) v(xd.sn) i(vpi) i(vni) v(zero) v(clk)
+ @n.xd.xa.xp1.nsg13_lv_nmos[vds] @n.xd.xa.xp1.nsg13_lv_nmos[vdss]
+ @n.xd.xa.xp2.nsg13_lv_nmos[vds] @n.xd.xa.xp2.nsg13_lv_nmos[vdss]
+ @n.xd.xa.xtp.nsg13_lv_nmos[vds] @n.xd.xa.xtp.nsg13_lv_nmos[vdss]
+ @n.xd.xa.xts.nsg13_lv_nmos[vds] @n.xd.xa.xts.nsg13_lv_nmos[vdss]
+ @n.xd.xa.xkx.nsg13_lv_nmos[vds] @n.xd.xa.xkx.nsg13_lv_nmos[vdss]
+ @n.xd.xa.xkp.nsg13_lv_nmos[vds] @n.xd.xa.xkp.nsg13_lv_nmos[vdss]
+ @n.xd.xa.xq1.nsg13_lv_nmos[vds] @n.xd.xa.xq1.nsg13_lv_nmos[vdss]
+ @n.xd.xa.xq2.nsg13_lv_nmos[vds] @n.xd.xa.xq2.nsg13_lv_nmos[vdss]
+ @n.xd.xb.xp1.nsg13_lv_nmos[vds] @n.xd.xb.xp1.nsg13_lv_nmos[vdss]
+ @n.xd.xb.xtp.nsg13_lv_nmos[vds] @n.xd.xb.xtp.nsg13_lv_nmos[vdss]
+ @n.xd.xb.xts.nsg13_lv_nmos[vds] @n.xd.xb.xts.nsg13_lv_nmos[vdss]
+ @n.xd.xb.xq1.nsg13_lv_nmos[vds] @n.xd.xb.xq1.nsg13_lv_nmos[vdss]
+ @n.xd.xtb1.nsg13_lv_nmos[vds] @n.xd.xtb1.nsg13_lv_nmos[vdss]
+ @n.xd.xtb3.nsg13_lv_pmos[vds] @n.xd.xtb3.nsg13_lv_pmos[vdss]
+ @n.xd.xlbm.nsg13_lv_nmos[vds] @n.xd.xlbm.nsg13_lv_nmos[vdss]
+ @n.xd.xmrf.nsg13_lv_nmos[vds] @n.xd.xmrf.nsg13_lv_nmos[vdss]
+ @n.xd.xmbp.nsg13_lv_pmos[vds] @n.xd.xmbp.nsg13_lv_pmos[vdss]
+ @n.xd.xmbn.nsg13_lv_pmos[vds] @n.xd.xmbn.nsg13_lv_pmos[vdss]
+ @n.xd.xmat.nsg13_lv_nmos[vds] @n.xd.xmat.nsg13_lv_nmos[vdss]
+ @n.xd.xma1.nsg13_lv_nmos[vds] @n.xd.xma1.nsg13_lv_nmos[vdss]
+ @n.xd.xma2.nsg13_lv_nmos[vds] @n.xd.xma2.nsg13_lv_nmos[vdss]
+ @n.xd.xmb1.nsg13_lv_nmos[vds] @n.xd.xmb1.nsg13_lv_nmos[vdss]
+ @n.xd.xma4.nsg13_lv_pmos[vds] @n.xd.xma4.nsg13_lv_pmos[vdss]

tran 0.5p 8n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vdet = v(dp) - v(dn)
* the comparator input is the preamplifier's, inside the store
let vcmp = v(xs.gp) - v(xs.gn)
let vcm = (v(xd.sp) + v(xd.sn)) / 2
let iin = (i(vpi) - i(vni)) / 2
let m_ap1 = @n.xd.xa.xp1.nsg13_lv_nmos[vds] - @n.xd.xa.xp1.nsg13_lv_nmos[vdss]
let m_ap2 = @n.xd.xa.xp2.nsg13_lv_nmos[vds] - @n.xd.xa.xp2.nsg13_lv_nmos[vdss]
let m_atp = @n.xd.xa.xtp.nsg13_lv_nmos[vds] - @n.xd.xa.xtp.nsg13_lv_nmos[vdss]
let m_ats = @n.xd.xa.xts.nsg13_lv_nmos[vds] - @n.xd.xa.xts.nsg13_lv_nmos[vdss]
let m_akx = @n.xd.xa.xkx.nsg13_lv_nmos[vds] - @n.xd.xa.xkx.nsg13_lv_nmos[vdss]
let m_akp = @n.xd.xa.xkp.nsg13_lv_nmos[vds] - @n.xd.xa.xkp.nsg13_lv_nmos[vdss]
let m_aq1 = @n.xd.xa.xq1.nsg13_lv_nmos[vds] - @n.xd.xa.xq1.nsg13_lv_nmos[vdss]
let m_aq2 = @n.xd.xa.xq2.nsg13_lv_nmos[vds] - @n.xd.xa.xq2.nsg13_lv_nmos[vdss]
let m_bp1 = @n.xd.xb.xp1.nsg13_lv_nmos[vds] - @n.xd.xb.xp1.nsg13_lv_nmos[vdss]
let m_btp = @n.xd.xb.xtp.nsg13_lv_nmos[vds] - @n.xd.xb.xtp.nsg13_lv_nmos[vdss]
let m_bts = @n.xd.xb.xts.nsg13_lv_nmos[vds] - @n.xd.xb.xts.nsg13_lv_nmos[vdss]
let m_bq1 = @n.xd.xb.xq1.nsg13_lv_nmos[vds] - @n.xd.xb.xq1.nsg13_lv_nmos[vdss]
let m_tb1 = @n.xd.xtb1.nsg13_lv_nmos[vds] - @n.xd.xtb1.nsg13_lv_nmos[vdss]
let m_tb3 = @n.xd.xtb3.nsg13_lv_pmos[vds] - @n.xd.xtb3.nsg13_lv_pmos[vdss]
let m_lbm = @n.xd.xlbm.nsg13_lv_nmos[vds] - @n.xd.xlbm.nsg13_lv_nmos[vdss]
let m_mrf = @n.xd.xmrf.nsg13_lv_nmos[vds] - @n.xd.xmrf.nsg13_lv_nmos[vdss]
let m_mbp = @n.xd.xmbp.nsg13_lv_pmos[vds] - @n.xd.xmbp.nsg13_lv_pmos[vdss]
let m_mbn = @n.xd.xmbn.nsg13_lv_pmos[vds] - @n.xd.xmbn.nsg13_lv_pmos[vdss]
let m_mat = @n.xd.xmat.nsg13_lv_nmos[vds] - @n.xd.xmat.nsg13_lv_nmos[vdss]
let m_ma1 = @n.xd.xma1.nsg13_lv_nmos[vds] - @n.xd.xma1.nsg13_lv_nmos[vdss]
let m_ma2 = @n.xd.xma2.nsg13_lv_nmos[vds] - @n.xd.xma2.nsg13_lv_nmos[vdss]
let m_mb1 = @n.xd.xmb1.nsg13_lv_nmos[vds] - @n.xd.xmb1.nsg13_lv_nmos[vdss]
let m_ma4 = @n.xd.xma4.nsg13_lv_pmos[vds] - @n.xd.xma4.nsg13_lv_pmos[vdss]
wrdata detector.txt vi vq vdet vcmp vcm iin m_ap1 m_ap2 m_atp m_ats m_akx m_akp m_aq1 m_aq2 m_bp1 m_btp m_bts m_bq1 m_tb1 m_tb3 m_lbm m_mrf m_mbp m_mbn m_mat m_ma1 m_ma2 m_mb1 m_ma4

.endc
.end
