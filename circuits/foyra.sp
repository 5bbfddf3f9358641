* foyra: the whole quadrature LO macro, calibration logic outside
.subckt foyra vdd vss iref en clk vtune ip in qp qn c4 c3 c2 c1 c0 ctrial cmp

xbias vdd vss iref vb_tail vb_qed vb_p bias

* quadrature vco with coils
xvco vdd vss ip in qp qn vtune en vb_tail vb_ci vb_cq qvco

* trim dac behind the kit's buffers
xb4 d4 c4 vdd vss sg13g2_buf_1
xb3 d3 c3 vdd vss sg13g2_buf_1
xb2 d2 c2 vdd vss sg13g2_buf_1
xb1 d1 c1 vdd vss sg13g2_buf_1
xb0 d0 c0 vdd vss sg13g2_buf_1
xbt dtrial ctrial vdd vss sg13g2_buf_1
* a higher code must raise the lead of i, which the i core's coupling tail does
xdac vdd vss vb_p d4 d3 d2 d1 d0 dtrial vb_ci vb_cq trim_dac

* quadrature-error detector and comparator
xqed vdd vss ip in qp qn dp dn vb_qed qed
xck clk_sa clk vdd vss sg13g2_buf_2
xsa vdd vss dp dn clk_sa sa_q sa_qb strongarm
xcb cmp sa_q vdd vss sg13g2_buf_1

* wire loads
cw_dp dp vss 5f
cw_dn dn vss 5f
cw_clk clk_sa vss 10f
cw_up vb_ci vss 10f
cw_dn2 vb_cq vss 10f
.ends foyra
