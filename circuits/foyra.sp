* foyra: the whole quadrature LO macro, calibration logic outside
.subckt foyra vdd vss iref en vtune ip in qp qn c4 c3 c2 c1 c0 ctrial czero cclk cmp

xbias vdd vss iref vb_tail vb_qed vb_p bias

* quadrature vco with coils
xvco vdd vss ip in qp qn vtune en vb_tail vb_up vb_dn qvco

* trim dac behind the kit's buffers
xb4 d4 c4 vdd vss sg13g2_buf_1
xb3 d3 c3 vdd vss sg13g2_buf_1
xb2 d2 c2 vdd vss sg13g2_buf_1
xb1 d1 c1 vdd vss sg13g2_buf_1
xb0 d0 c0 vdd vss sg13g2_buf_1
xbt dtrial ctrial vdd vss sg13g2_buf_1
* a higher code must raise the lead of i, which more current in vb_up does
xdac vdd vss vb_p d4 d3 d2 d1 d0 dtrial vb_up vb_dn trim_dac

* quadrature-error detector, offset store and comparator
xbz dzero czero vdd vss sg13g2_buf_1
xqed vdd vss ip in qp qn dp dn vb_qed dzero qed
xst vdd vss dp dn sp sn dzero vb_qed offset_store
* buf_4 on the latch's clock, 40 ps faster than buf_2 into the latch's clock inverter and wire
* at the slow corner, for the logic's input budget on cmp
xck clk_sa cclk vdd vss sg13g2_buf_4
xsa vdd vss sp sn clk_sa sa_q sa_qb strongarm
xcb cmp sa_q vdd vss sg13g2_buf_4

* wire loads
cw_dp dp vss 5f
cw_dn dn vss 5f
cw_sp sp vss 3f
cw_sn sn vss 3f
cw_zero dzero vss 10f
cw_clk clk_sa vss 10f
cw_up vb_up vss 10f
cw_dn2 vb_dn vss 10f
.ends foyra
