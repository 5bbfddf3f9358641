* bias: reference master and the tail mirror masters of the Foyra macro
.subckt bias vdd vss iref vb_tail vb_qed vb_p

* reference master, 100 uA from iref at 20 uA/um
xmr iref iref vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* pmos master for the trim dac and the nmos masters, 5 uA/um at l=0.5u
xmn1 vb_p iref vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmp1 vb_p vb_p vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u

* core tail master, 200 uA into 10 um
xmp2 vb_tail vb_p vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2 vb_tail vb_tail vss vss sg13_lv_nmos w=10u l=0.26u ng=4 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* detector tail master, 100 uA into 5 um
xmp3 vb_qed vb_p vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmn3 vb_qed vb_qed vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* decoupling
* the tail gate lines pick up the emitters' 80 GHz ripple through cgd, so each gets a mim cap
xcd1 vb_tail vss cap_cmim w=20u l=20u
xcd2 vb_qed vss cap_cmim w=14u l=14u
xcd3 vb_p vdd cap_cmim w=14u l=14u
.ends bias
