* qed: quadrature-error detector, two gilbert cells with i and q swapped
.subckt qed vdd vss ip in qp qn outp outn vb_qed zero

* cell a takes i as lo, cell b takes q as lo
xa vdd vss ip in qp qn sp sn vb_qed gilbert
xb vdd vss qp qn ip in sp sn vb_qed gilbert

* shared loads, 2.2 kohm, 6 um x 50 um each
xrlp vdd sp vss rppd w=6u l=49.9u
xrln vdd sn vss rppd w=6u l=49.9u

* pmos bleed, 390 uA of the about 570 uA on each load node at rest
* l = 0.5 um keeps the drain capacitance small, because the load node must settle within a
* comparator cycle; the current balances the bleed's headroom at the slow corner and 85 C
* against the quads' at the fast corner and 85 C
xmbn pb vb_qed vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xmbd pb pb vdd vdd sg13_lv_pmos w=42u l=0.5u ng=6 as=10.1p ad=7.98p ps=58.9u pd=44.3u
xmbp sp pb vdd vdd sg13_lv_pmos w=163.2u l=0.5u ng=24 as=33p ad=31p ps=187u pd=172u
xmbm sn pb vdd vdd sg13_lv_pmos w=163.2u l=0.5u ng=24 as=33p ad=31p ps=187u pd=172u
xcpb pb vdd cap_cmim w=8u l=8u

* first pole at the load node, mostly the bleed's own drain capacitance
xc1p sp vss cap_cmim w=2u l=2u
xc1n sn vss cap_cmim w=2u l=2u

* second pole, rc low-pass
* the comparator's preamplifier gates, near 0.5 pF a side with their miller part, make most of
* this pole's capacitance
xrfp sp outp vss rppd w=1u l=3.6u
xrfn sn outn vss rppd w=1u l=3.6u
xc2p outp vss cap_cmim w=6u l=6u
xc2n outn vss cap_cmim w=6u l=6u

* wire loads
cw_sp sp vss 3f
cw_sn sn vss 3f
cw_op outp vss 2f
cw_on outn vss 2f
cw_pb pb vss 2f
.ends qed
