* qed: quadrature-error detector, two gilbert cells with i and q swapped
.subckt qed vdd vss ip in qp qn outp outn vb_qed

* cell a takes i as lo, cell b takes q as lo
xa vdd vss ip in qp qn sp sn vb_qed gilbert
xb vdd vss qp qn ip in sp sn vb_qed gilbert

* shared loads, 1.5 kohm, 6 um x 34 um each for a mismatch sigma near 0.1 %
xrlp vdd sp vss rppd w=6u l=34u
xrln vdd sn vss rppd w=6u l=34u

* pmos bleed, about 540 uA of the 800 uA on each load node, so the load drop stays near 0.45 V
* the bleed pair is large because its mismatch adds straight to the detector offset
xmbn pb vb_qed vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xmbd pb pb vdd vdd sg13_lv_pmos w=59u l=0.7u ng=8 as=13.4p ad=11.2p ps=77.4u pd=62u
xmbp sp pb vdd vdd sg13_lv_pmos w=320u l=0.7u ng=40 as=63.2p ad=60.8p ps=352u pd=335u
xmbm sn pb vdd vdd sg13_lv_pmos w=320u l=0.7u ng=40 as=63.2p ad=60.8p ps=352u pd=335u
xcpb pb vdd cap_cmim w=8u l=8u

* first pole at the load node
xc1p sp vss cap_cmim w=8u l=8u
xc1n sn vss cap_cmim w=8u l=8u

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
