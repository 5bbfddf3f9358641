* trim_dac: current steering between the two lag-steering line masters
.subckt trim_dac vdd vss vb_p d4 d3 d2 d1 d0 trial vb_up vb_dn

* line masters, 200 uA each at mid code, 20 uA/um as in the coupling tails
* one 10 um finger like the tails, because the kit gives a wider finger more current per um
xmu vb_up vb_up vss vss sg13_lv_nmos w=10u l=0.26u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
xmd vb_dn vb_dn vss vss sg13_lv_nmos w=10u l=0.26u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u

* fixed share of each line, 130 uA at 2.5 uA/um
xfu vb_up vb_p vdd vdd sg13_lv_pmos w=52u l=1u ng=8 as=13.6p ad=9.88p ps=69.2u pd=55u
xfd vb_dn vb_p vdd vdd sg13_lv_pmos w=52u l=1u ng=8 as=13.6p ad=9.88p ps=69.2u pd=55u

* bit complements
xi4 d4b d4 vdd vss sg13g2_inv_1
xi3 d3b d3 vdd vss sg13g2_inv_1
xi2 d2b d2 vdd vss sg13g2_inv_1
xi1 d1b d1 vdd vss sg13g2_inv_1
xi0 d0b d0 vdd vss sg13g2_inv_1
xit trialb trial vdd vss sg13g2_inv_1

* unit sources, 4.45 uA per 1.78 um, one device per bit so that each weight is its own draw
xs4 s4 vb_p vdd vdd sg13_lv_pmos w=28.48u l=1u ng=4 as=9.54p ad=5.41p ps=45.4u pd=30u
xs3 s3 vb_p vdd vdd sg13_lv_pmos w=14.24u l=1u ng=2 as=6.84p ad=2.71p ps=30.4u pd=15u
xs2 s2 vb_p vdd vdd sg13_lv_pmos w=7.12u l=1u ng=2 as=3.42p ad=1.35p ps=16.2u pd=7.88u
xs1 s1 vb_p vdd vdd sg13_lv_pmos w=3.56u l=1u ng=1 as=1.71p ad=1.71p ps=8.08u pd=8.08u
xs0 s0 vb_p vdd vdd sg13_lv_pmos w=1.78u l=1u ng=1 as=0.854p ad=0.854p ps=4.52u pd=4.52u
* half-size rounding cell
xsh sh vb_p vdd vdd sg13_lv_pmos w=0.89u l=1u ng=1 as=0.427p ad=0.427p ps=2.74u pd=2.74u

* steering pairs, minimum length, under 20 mV drop at their current
xu4 vb_up d4b s4 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xd4 vb_dn d4 s4 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xu3 vb_up d3b s3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xd3 vb_dn d3 s3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xu2 vb_up d2b s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xd2 vb_dn d2 s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xu1 vb_up d1b s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
xd1 vb_dn d1 s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
xu0 vb_up d0b s0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
xd0 vb_dn d0 s0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
* half cell on the lag side while trial is high, on the lead side after
xuh vb_up trial sh vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
xdh vb_dn trialb sh vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u

* decoupling against the tails' cgd
* kept small, because a trial code must settle on the lines within a comparison
xcu vb_up vss cap_cmim w=8u l=8u
xcdn vb_dn vss cap_cmim w=8u l=8u

* wire loads
* the two lines run to both cores
cw_vb_up vb_up vss 20f
cw_vb_dn vb_dn vss 20f
cw_s4 s4 vss 2f
cw_s3 s3 vss 1.5f
cw_s2 s2 vss 1f
cw_s1 s1 vss 1f
cw_s0 s0 vss 1f
cw_sh sh vss 1f
cw_d4b d4b vss 2f
cw_d3b d3b vss 2f
cw_d2b d2b vss 2f
cw_d1b d1b vss 2f
cw_d0b d0b vss 2f
cw_trialb trialb vss 2f
.ends trim_dac
