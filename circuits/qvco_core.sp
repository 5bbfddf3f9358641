* qvco_core: two coupled npn13G2 lc cores, i driven by +q and q by -i
.subckt qvco_core vdd vss ip in qp qn vtune en_b vb_tail vb_ci vb_cq

* i core, cross-coupled pair
xq1 ip in ei vss npn13G2 nx=2 selft=0
xq2 in ip ei vss npn13G2 nx=2 selft=0

* i core, coupling pair driven by +q through the lag resistors
xrip qp bip vss rppd w=1u l=0.5u
xrin qn bin vss rppd w=1u l=0.5u
xq3 ip bip eci vss npn13G2 nx=1 selft=0
xq4 in bin eci vss npn13G2 nx=1 selft=0

* q core, cross-coupled pair
xq5 qp qn eq vss npn13G2 nx=2 selft=0
xq6 qn qp eq vss npn13G2 nx=2 selft=0

* q core, coupling pair driven by -i
xrqp in bqp vss rppd w=1u l=0.5u
xrqn ip bqn vss rppd w=1u l=0.5u
xq7 qp bqp ecq vss npn13G2 nx=1 selft=0
xq8 qn bqn ecq vss npn13G2 nx=1 selft=0

* tails, 200 uA per 10 um from the masters
xti ei vb_tail vss vss sg13_lv_nmos w=90u l=0.26u ng=18 as=30.6p ad=30.6p ps=180.7u pd=180.7u
xtq eq vb_tail vss vss sg13_lv_nmos w=90u l=0.26u ng=18 as=30.6p ad=30.6p ps=180.7u pd=180.7u
xtci eci vb_ci vss vss sg13_lv_nmos w=30u l=0.26u ng=6 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xtcq ecq vb_cq vss vss sg13_lv_nmos w=30u l=0.26u ng=6 as=10.2p ad=10.2p ps=60.7u pd=60.7u

* disable, tail current diverted from vdd so that every hbt is off
xdi vdd en_b ei vss sg13_lv_nmos w=100u l=0.13u ng=20 as=34p ad=34p ps=200.7u pd=200.7u
xdq vdd en_b eq vss sg13_lv_nmos w=100u l=0.13u ng=20 as=34p ad=34p ps=200.7u pd=200.7u
xdci vdd en_b eci vss sg13_lv_nmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=80.7u pd=80.7u
xdcq vdd en_b ecq vss sg13_lv_nmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=80.7u pd=80.7u

* varactors, inversion mode
xvip vtune ip vtune vss sg13_lv_nmos w=16u l=0.5u ng=8 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xvin vtune in vtune vss sg13_lv_nmos w=16u l=0.5u ng=8 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xvqp vtune qp vtune vss sg13_lv_nmos w=16u l=0.5u ng=8 as=5.44p ad=5.44p ps=32.7u pd=32.7u
xvqn vtune qn vtune vss sg13_lv_nmos w=16u l=0.5u ng=8 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* wire loads
cw_ip ip vss 3f
cw_in in vss 3f
cw_qp qp vss 3f
cw_qn qn vss 3f
cw_bip bip vss 0.5f
cw_bin bin vss 0.5f
cw_bqp bqp vss 0.5f
cw_bqn bqn vss 0.5f
cw_ei ei vss 2f
cw_eq eq vss 2f
cw_eci eci vss 1f
cw_ecq ecq vss 1f
.ends qvco_core
