* strongarm: nmos-input strongarm latch and nor sr latch
.subckt strongarm vdd vss inp inn clk q qb

* clock inverter, so the latch evaluates while clk is low and precharges while it is high
xmip clkb clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmin clkb clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* tail
xmt tail clkb vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* input pair, 1.6 um2 a device for about 3 mV of threshold sigma, which the preamplifier in
* the store divides by 35 to 60
xmia da inp tail vss sg13_lv_nmos w=6u l=0.26u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmib db inn tail vss sg13_lv_nmos w=6u l=0.26u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* regenerative pair, small because the common-mode fall of oa and ob from vdd, not the
* regeneration, takes most of the decision at the slow corner
xmna oa ob da vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnb ob oa db vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpa oa ob vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpb ob oa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* precharge high while clk is high
xmra da clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrb db clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmroa oa clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrob ob clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverters keep the sr latch's state off the regenerating nodes
* skewed for a rising output, so that they trip early on the winning side's fall; the losing
* side's dip stays above their threshold
xmsa1 sa oa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmsa2 sa oa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsb1 sb ob vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmsb2 sb ob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nor sr latch, set by sa
* wide pull-downs on the set and reset inputs, because q follows only once qb has fallen
* both inverter outputs sit low during the precharge, which the nor latch holds
xmq1 nq sb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmq2 q qb nq vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmq3 q sb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmq4 q qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmb1 nb sa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmb2 qb q nb vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmb3 qb sa vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmb4 qb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire loads
cw_da da vss 1f
cw_db db vss 1f
cw_oa oa vss 1f
cw_ob ob vss 1f
cw_tail tail vss 2f
cw_clkb clkb vss 3f
cw_sa sa vss 1f
cw_sb sb vss 1f
.ends strongarm
