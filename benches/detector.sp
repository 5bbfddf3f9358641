Foyra detector testbench

* supply and tail master
vdd vdd 0 {vdd}
iref vdd vb 100u
xmaster vb vb 0 0 sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xcvb vb 0 cap_cmim w=14u l=14u

* one phase of the vco: its coil, the rest of the tank capacitance, the 30 fF
* output loads and a 40 GHz current drive, so the qed sees the tank impedance
.subckt tank p n vdd lag=0
xcoil p n vdd coil
ctp p 0 {ctank}
ctn n 0 {ctank}
clp p 0 30f
cln n 0 30f
idrive n p sin(0 {idrive} 40g 0 0 {-lag})
.ends tank
.param ctank=126f idrive=0.8m

* qed at 88 deg, with current probes on the i inputs
xi88 ip88 in88 vdd tank lag=0
xq88 qp88 qn88 vdd tank lag=88
vpi ip88 ipd88 0
vni in88 ind88 0
xd88 vdd 0 ipd88 ind88 qp88 qn88 op88 on88 vb qed
xs88 vdd 0 op88 on88 vdd s88q s88qb strongarm

* qed at 92 deg
xi92 ip92 in92 vdd tank lag=0
xq92 qp92 qn92 vdd tank lag=92
xd92 vdd 0 ip92 in92 qp92 qn92 op92 on92 vb qed
xs92 vdd 0 op92 on92 vdd s92q s92qb strongarm

* the comparators sit in reset (clk high), so their gates load the filter without kickback

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* headroom at the operating point
op
let margin = 1
let margin = min(margin, @n.xd88.xa.xmr1.nsg13_lv_nmos[vds] - @n.xd88.xa.xmr1.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xa.xmr2.nsg13_lv_nmos[vds] - @n.xd88.xa.xmr2.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xa.xms1.nsg13_lv_nmos[vds] - @n.xd88.xa.xms1.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xa.xms2.nsg13_lv_nmos[vds] - @n.xd88.xa.xms2.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xa.xms3.nsg13_lv_nmos[vds] - @n.xd88.xa.xms3.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xa.xms4.nsg13_lv_nmos[vds] - @n.xd88.xa.xms4.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xa.xmb4.nsg13_lv_nmos[vds] - @n.xd88.xa.xmb4.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xb.xmr1.nsg13_lv_nmos[vds] - @n.xd88.xb.xmr1.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xb.xmr2.nsg13_lv_nmos[vds] - @n.xd88.xb.xmr2.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xb.xms1.nsg13_lv_nmos[vds] - @n.xd88.xb.xms1.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xb.xms2.nsg13_lv_nmos[vds] - @n.xd88.xb.xms2.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xb.xms3.nsg13_lv_nmos[vds] - @n.xd88.xb.xms3.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xb.xms4.nsg13_lv_nmos[vds] - @n.xd88.xb.xms4.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xb.xmb4.nsg13_lv_nmos[vds] - @n.xd88.xb.xmb4.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xmbn.nsg13_lv_nmos[vds] - @n.xd88.xmbn.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd88.xmbd.nsg13_lv_pmos[vds] - @n.xd88.xmbd.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xd88.xmbp.nsg13_lv_pmos[vds] - @n.xd88.xmbp.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xd88.xmbm.nsg13_lv_pmos[vds] - @n.xd88.xmbm.nsg13_lv_pmos[vdss])
let margin_mv = margin * 1000
print margin_mv

save v(ip88) v(in88) v(qp88) v(qn88) v(op88) v(on88) v(ip92) v(in92) v(qp92) v(qn92) v(op92) v(on92) i(vpi) i(vni)
tran 0.25p 5n 0 0.5p
let i88 = v(ip88) - v(in88)
let q88 = v(qp88) - v(qn88)
let i92 = v(ip92) - v(in92)
let q92 = v(qp92) - v(qn92)
let d88 = v(op88) - v(on88)
let d92 = v(op92) - v(on92)
let c88 = (v(op88) + v(on88)) / 2
let c92 = (v(op92) + v(on92)) / 2
let iin = (i(vpi) - i(vni)) / 2
wrdata detector.txt i88 q88 i92 q92 d88 d92 c88 c92 iin
.endc
.end
