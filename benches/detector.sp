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
.param ctank=123f idrive=0.82m

* the qed and its comparator load, run twice (Q lagging by 88 and by 92 deg) so both
* runs see the same mismatch sample
.param lag=88
xi ip in vdd tank lag=0
xq qp qn vdd tank lag={lag}
vpi ip ipd 0
vni in ind 0
xd vdd 0 ipd ind qp qn outp outn vb qed
* clk held high keeps the latch in precharge, so only the preamplifier gates load the filter
xs vdd 0 outp outn vdd sq sqb strongarm

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* headroom at the operating point
op
let margin = 1
let margin = min(margin, @n.xd.xa.xmr1.nsg13_lv_nmos[vds] - @n.xd.xa.xmr1.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xa.xmr2.nsg13_lv_nmos[vds] - @n.xd.xa.xmr2.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xa.xms1.nsg13_lv_nmos[vds] - @n.xd.xa.xms1.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xa.xms2.nsg13_lv_nmos[vds] - @n.xd.xa.xms2.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xa.xms3.nsg13_lv_nmos[vds] - @n.xd.xa.xms3.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xa.xms4.nsg13_lv_nmos[vds] - @n.xd.xa.xms4.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xa.xmb1.nsg13_lv_nmos[vds] - @n.xd.xa.xmb1.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xa.xmb2.nsg13_lv_pmos[vds] - @n.xd.xa.xmb2.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xd.xa.xmb3.nsg13_lv_pmos[vds] - @n.xd.xa.xmb3.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xd.xa.xmb4.nsg13_lv_nmos[vds] - @n.xd.xa.xmb4.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xa.xmlb.nsg13_lv_nmos[vds] - @n.xd.xa.xmlb.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xb.xmr1.nsg13_lv_nmos[vds] - @n.xd.xb.xmr1.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xb.xmr2.nsg13_lv_nmos[vds] - @n.xd.xb.xmr2.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xb.xms1.nsg13_lv_nmos[vds] - @n.xd.xb.xms1.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xb.xms2.nsg13_lv_nmos[vds] - @n.xd.xb.xms2.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xb.xms3.nsg13_lv_nmos[vds] - @n.xd.xb.xms3.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xb.xms4.nsg13_lv_nmos[vds] - @n.xd.xb.xms4.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xb.xmb1.nsg13_lv_nmos[vds] - @n.xd.xb.xmb1.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xb.xmb2.nsg13_lv_pmos[vds] - @n.xd.xb.xmb2.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xd.xb.xmb3.nsg13_lv_pmos[vds] - @n.xd.xb.xmb3.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xd.xb.xmb4.nsg13_lv_nmos[vds] - @n.xd.xb.xmb4.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xb.xmlb.nsg13_lv_nmos[vds] - @n.xd.xb.xmlb.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xmbn.nsg13_lv_nmos[vds] - @n.xd.xmbn.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xd.xmbd.nsg13_lv_pmos[vds] - @n.xd.xmbd.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xd.xmbp.nsg13_lv_pmos[vds] - @n.xd.xmbp.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xd.xmbm.nsg13_lv_pmos[vds] - @n.xd.xmbm.nsg13_lv_pmos[vdss])
let margin_mv = margin * 1000
print margin_mv

save v(ip) v(in) v(qp) v(qn) v(outp) v(outn) i(vpi) i(vni)
tran 0.25p 5n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let iin = (i(vpi) - i(vni)) / 2
wrdata detector88.txt vi vq vout vcm iin

alterparam lag=92
reset
tran 0.25p 5n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let iin = (i(vpi) - i(vni)) / 2
wrdata detector92.txt vi vq vout vcm iin
.endc
.end
