* strongarm: pmos-input strongarm latch with a nor sr latch
.subckt strongarm vdd vss inp inn clk q qb

* tail, on while clk is low
xmt tail clk vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* input pair, 16 um2 each for an offset sigma under 1 mV
xmia da inp tail vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
xmib db inn tail vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u

* regenerative pair
xmpa oa ob da vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpb ob oa db vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmna oa ob vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb ob oa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset low while clk is high
xmra da clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrb db clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmroa oa clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrob ob clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nor sr latch, set by ob
* a high ob means the inn side drew more current, so inp was above inn
xmq1 nq oa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq2 q qb nq vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq3 q oa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq4 q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1 nb ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2 qb q nb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3 qb ob vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb4 qb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
cw_da da vss 1f
cw_db db vss 1f
cw_oa oa vss 1f
cw_ob ob vss 1f
cw_tail tail vss 2f
.ends strongarm
