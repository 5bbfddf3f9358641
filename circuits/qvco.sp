* qvco: core, coils and enable inverter
.subckt qvco vdd vss ip in qp qn vtune en vb_tail vb_up vb_dn

xcore vdd vss ip in qp qn vtune en_b vb_tail vb_up vb_dn qvco_core
xli ip in tap_i coil
xlq qp qn tap_q coil

* centre-tap feeds
* about 1.6 ohm in each feed damps the tanks' common mode, which carries no differential
* current. without it the two tanks' common modes oscillate in anti-phase near 36.5 ghz at
* the fast corner, fed by the coupling pairs' emitter nodes. 20 um keeps 0.2 ma/um.
xrti vdd tap_i vss rsil w=20u l=3.3u
xrtq vdd tap_q vss rsil w=20u l=3.3u

xinv en_b en vdd vss sg13g2_inv_4

* wire loads
cw_ip ip vss 4f
cw_in in vss 4f
cw_qp qp vss 4f
cw_qn qn vss 4f
cw_en en_b vss 5f
.ends qvco
