* strongarm: preamplifier, nmos-input strongarm latch and nor sr latch
.subckt strongarm vdd vss inp inn clk q qb

* clock inverter, so the latch evaluates while clk is low
xmip clkb clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u
xmin clkb clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* preamplifier, 110 uA a side into 3.9 kohm for a gain near 8, so the latch's own offset and its
* kickback matter less
* nmos pairs throughout, because the detector's output sits near 0.77 V, too high for a pmos pair
* at 1.14 V
* the input pair, 48 um2 a device, sets most of the offset
xmfa pn inp ps vss sg13_lv_nmos w=80u l=0.6u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
xmfb pp inn ps vss sg13_lv_nmos w=80u l=0.6u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
xrps ps vss vss rppd w=1u l=7u
xrpp vdd pp vss rppd w=2u l=30u
xrpn vdd pn vss rppd w=2u l=30u

* tail
xmt tail clkb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* latch input pair, driven by the preamplifier (pp rises with inp)
xmia da pp tail vss sg13_lv_nmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmib db pn tail vss sg13_lv_nmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* regenerative pair
xmna oa ob da vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmnb ob oa db vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmpa oa ob vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmpb ob oa vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* precharge high while clk is high
xmra da clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrb db clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmroa oa clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrob ob clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverters keep the sr latch's state off the regenerating nodes
xmsa1 sa oa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsa2 sa oa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb1 sb ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsb2 sb ob vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nor sr latch, set by sa
* both inverter outputs sit low during the precharge, which the nor latch holds
xmq1 nq sb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmq2 q qb nq vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmq3 q sb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmq4 q qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmb1 nb sa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmb2 qb q nb vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmb3 qb sa vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmb4 qb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire loads
cw_da da vss 1f
cw_db db vss 1f
cw_oa oa vss 1f
cw_ob ob vss 1f
cw_tail tail vss 2f
cw_pp pp vss 2f
cw_pn pn vss 2f
cw_clkb clkb vss 3f
cw_sa sa vss 1f
cw_sb sb vss 1f
.ends strongarm
