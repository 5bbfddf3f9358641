* bias: reference master and the tail mirror masters of the Foyra macro
.subckt bias vdd vss iref vb_tail vb_qed vb_p

* reference master, 100 uA from iref at 5 uA/um
* l=1u in the reference pair, because the mirror's drain follows vdd
xmr iref iref vss vss sg13_lv_nmos w=10u l=2u ng=2 as=4.8p ad=1.9p ps=21.9u pd=10.8u

* pmos master for the trim dac and the nmos masters, 106 uA, 2.65 uA/um at l=1u
* every pmos mirror of vb_p has l=1u, so that the dac's units and shares track this master
* 6% over iref, which the swing at slow, 85 C and vtune 0 needs on the extracted core
xmn1 vb_p iref vss vss sg13_lv_nmos w=10.6u l=2u ng=2 as=5.09p ad=2.01p ps=23.1u pd=11.4u
xmp1 vb_p vb_p vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=10.5p ad=7.6p ps=54.2u pd=43u

* cross-coupled tail master, 106 uA into 10 um at l=0.5u as in the tails
* one 10 um finger like the tails, because the kit gives a wider finger more current per um
xmp2 vb_tail vb_p vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=10.5p ad=7.6p ps=54.2u pd=43u
xmn2 vb_tail vb_tail vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u

* detector tail master, 100 uA into 5 um, scaled back from the raised vb_p current
xmp3 vb_qed vb_p vdd vdd sg13_lv_pmos w=37.7u l=1u ng=8 as=9.9p ad=7.16p ps=51.1u pd=40.5u
xmn3 vb_qed vb_qed vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=2.4p ad=0.95p ps=11.9u pd=5.76u

* decoupling
* the tail gate lines pick up the emitters' 80 GHz ripple through cgd, so each gets a mim cap
xcd1 vb_tail vss cap_cmim w=20u l=20u
xcd2 vb_qed vss cap_cmim w=14u l=14u
xcd3 vb_p vdd cap_cmim w=14u l=14u

* wire loads
* vb_tail and vb_qed run across the macro to the cores and the detector, vb_p to the dac
cw_iref iref vss 5f
cw_vb_p vb_p vss 10f
cw_vb_tail vb_tail vss 20f
cw_vb_qed vb_qed vss 20f
.ends bias
