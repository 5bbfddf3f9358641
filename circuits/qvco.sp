* qvco: core, coils and enable inverter
.subckt qvco vdd vss ip in qp qn vtune en vb_tail vb_up vb_dn

xcore vdd vss ip in qp qn vtune en_b vb_tail vb_up vb_dn qvco_core
xli ip in vdd coil
xlq qp qn vdd coil
xinv en_b en vdd vss sg13g2_inv_4

* wire loads
cw_ip ip vss 4f
cw_in in vss 4f
cw_qp qp vss 4f
cw_qn qn vss 4f
cw_en en_b vss 5f
.ends qvco
