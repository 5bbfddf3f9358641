* qed: quadrature-error detector, two gilbert cells with i and q swapped
.subckt qed vdd vss ip in qp qn outp outn vb_qed zero

* cell a takes i as lo, cell b takes q as lo
xa vdd vss ip in qp qn sp sn tb rfb lob zl zlb gilbert
xb vdd vss qp qn ip in sp sn tb rfb lob zl zlb gilbert

* local zero drivers
* the varactor nodes and their kick compensation take about 0.7 pC a change, far more than
* the kit buffer that drives zero can move within the 0.3 ns they are sized for
xz1p zb zero vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xz1n zb zero vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xz2p zl zb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xz2n zl zb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xz3p zlb zero vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xz3n zlb zero vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* tail line at half the master's current per square, for the tails' headroom at the slow
* corner
xtb1 tbm vb_qed vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtb2 tbm tbm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtb3 tb tbm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtb4 tb tb vss vss sg13_lv_nmos w=8u l=1.04u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xctb tb vss cap_cmim w=10u l=10u

* rf gate bias
* a replica of the rf pair at its current density sits on 13 kohm and is fed through 6.6
* kohm from vdd, which leaves no room for a current source at the slow corner; the pair's
* common source, and with it the tails' drains, then lands at about two thirds of vdd less
* the pair's gate-source voltage, 0.24 V at the slow corner and higher at the fast one
xrt vdd rfb vss rppd w=1u l=25u
xrr rfb rfb rrs vss sg13_lv_nmos w=0.41u l=0.13u ng=1 as=0.139p ad=0.139p ps=1.5u pd=1.5u
xrs rrs vss vss rppd w=1u l=50u
xcrf rfb vss cap_cmim w=10u l=10u

* quad gate bias 22 mV under vdd
* the quads at the fast corner and the rf pair at the slow one share this headroom; it also
* drives the common-mode reference
xlbr vdd lob vss rppd w=1u l=4u
xlbm lob vb_qed vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclb lob vss cap_cmim w=8u l=8u

* shared loads, 4.2 kohm
xrlp vdd sp vss rppd w=1u l=16u
xrln vdd sn vss rppd w=1u l=16u

* pmos bleed under common-mode feedback, about 100 uA of the 160 uA on each load node
* wide for a low saturation voltage, because its headroom and the quads' at the fast corner
* add up to only about 0.14 V
xmbp sp pb vdd vdd sg13_lv_pmos w=36u l=0.5u ng=6 as=8.52p ad=6.84p ps=49.64u pd=38.28u
xmbn sn pb vdd vdd sg13_lv_pmos w=36u l=0.5u ng=6 as=8.52p ad=6.84p ps=49.64u pd=38.28u

* reference for the load nodes' common mode
* a follower from the quads' gate line, scaled down by a divider, so that the load nodes
* track the quads' own gate-source voltage; a drop of a fixed current in rppd grew with the
* resistors' corner and left the quads 5 mV at fast transistors with slow resistors
xmrf rx vb_qed vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrx vdd lob rx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrrt vdd ref vss rppd w=0.5u l=63.5u
xrrs ref rx vss rppd w=0.5u l=36.5u
xcrr ref vss cap_cmim w=8u l=8u

* error amplifier, 40 uA from the tail line for its tail's headroom, its output on the bleed
* gates
* the load nodes drive one input pair each, so no resistive divider loads them or adds a pole
xmat at tb vss vss sg13_lv_nmos w=8u l=0.52u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* the reference pair is twice as wide as the sense pair, so the load nodes settle 60 to
* 110 mV above ref; its saturation voltage is then lower, which keeps it saturated on the
* bleed gates at fast transistors and 1.14 V
xma1 ad sp at vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1 ad sn at vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma2 pb ref at vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2 pb ref at vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma3 ad ad vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xma4 pb ad vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xccm pb vdd cap_cmim w=8u l=8u

* rc low-pass, the second pole
xrfp sp outp vss rppd w=1u l=2u
xrfn sn outn vss rppd w=1u l=2u
xc2p outp vss cap_cmim w=3.1u l=3.1u
xc2n outn vss cap_cmim w=3.1u l=3.1u

* wire loads
cw_sp sp vss 3f
cw_sn sn vss 3f
cw_op outp vss 2f
cw_on outn vss 2f
cw_pb pb vss 2f
cw_ad ad vss 1f
cw_rf rfb vss 2f
cw_tb tb vss 2f
cw_lb lob vss 2f
cw_rx rx vss 1f
cw_zl zl vss 5f
cw_zlb zlb vss 5f
cw_zb zb vss 1f
.ends qed
