* trim_dac: current steering between the two lag-steering line masters
.subckt trim_dac vdd vss vb_p d4 d3 d2 d1 d0 trial vb_up vb_dn

* line masters, 212 uA each at mid code, 21 uA/um as in the coupling tails
* one 10 um finger like the tails, because the kit gives a wider finger more current per um
xmu vb_up vb_up vss vss sg13_lv_nmos w=10u l=0.26u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
xmd vb_dn vb_dn vss vss sg13_lv_nmos w=10u l=0.26u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u

* fixed share of each line, 116 uA at 2.65 uA/um
xfu vb_up vb_p vdd vdd sg13_lv_pmos w=43.68u l=1u ng=8 as=11.41p ad=8.303p ps=58.14u pd=46.24u
xfd vb_dn vb_p vdd vdd sg13_lv_pmos w=43.68u l=1u ng=8 as=11.41p ad=8.303p ps=58.14u pd=46.24u

* bit complements
xi4 d4b d4 vdd vss sg13g2_inv_1
xi3 d3b d3 vdd vss sg13g2_inv_1
xi2 d2b d2 vdd vss sg13g2_inv_1
xi1 d1b d1 vdd vss sg13g2_inv_1
xi0 d0b d0 vdd vss sg13g2_inv_1
xit trialb trial vdd vss sg13g2_inv_1

* unit sources, 6.1 uA per 2.31 um, one device per bit so that each weight is its own draw
* 30% over the schematic's need, because the extracted core's longer lags give less lead a unit,
* and the span at fast transistors with slow passives was 6.0 deg at 27%
xs4 s4 vb_p vdd vdd sg13_lv_pmos w=36.88u l=1u ng=4 as=12.34p ad=7.007p ps=58.85u pd=38.86u
xs3 s3 vb_p vdd vdd sg13_lv_pmos w=18.44u l=1u ng=2 as=8.864p ad=3.509p ps=39.37u pd=19.48u
xs2 s2 vb_p vdd vdd sg13_lv_pmos w=9.22u l=1u ng=2 as=4.427p ad=1.744p ps=21.01u pd=10.2u
xs1 s1 vb_p vdd vdd sg13_lv_pmos w=4.61u l=1u ng=1 as=2.213p ad=2.213p ps=10.51u pd=10.51u
xs0 s0 vb_p vdd vdd sg13_lv_pmos w=2.305u l=1u ng=1 as=1.102p ad=1.102p ps=5.855u pd=5.855u
* half-size rounding cell
xsh sh vb_p vdd vdd sg13_lv_pmos w=1.155u l=1u ng=1 as=0.5544p ad=0.5544p ps=3.55u pd=3.55u

* steering pairs, minimum length, under 20 mV drop at their current
xu4 vb_up d4b s4 vdd sg13_lv_pmos w=5.08u l=0.13u ng=1 as=2.44p ad=2.44p ps=11.4u pd=11.4u
xd4 vb_dn d4 s4 vdd sg13_lv_pmos w=5.08u l=0.13u ng=1 as=2.44p ad=2.44p ps=11.4u pd=11.4u
xu3 vb_up d3b s3 vdd sg13_lv_pmos w=2.54u l=0.13u ng=1 as=1.22p ad=1.22p ps=6.3u pd=6.3u
xd3 vb_dn d3 s3 vdd sg13_lv_pmos w=2.54u l=0.13u ng=1 as=1.22p ad=1.22p ps=6.3u pd=6.3u
xu2 vb_up d2b s2 vdd sg13_lv_pmos w=1.27u l=0.13u ng=1 as=0.61p ad=0.61p ps=3.76u pd=3.76u
xd2 vb_dn d2 s2 vdd sg13_lv_pmos w=1.27u l=0.13u ng=1 as=0.61p ad=0.61p ps=3.76u pd=3.76u
xu1 vb_up d1b s1 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.305p ad=0.305p ps=2.49u pd=2.49u
xd1 vb_dn d1 s1 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.305p ad=0.305p ps=2.49u pd=2.49u
xu0 vb_up d0b s0 vdd sg13_lv_pmos w=0.38u l=0.13u ng=1 as=0.183p ad=0.183p ps=1.98u pd=1.98u
xd0 vb_dn d0 s0 vdd sg13_lv_pmos w=0.38u l=0.13u ng=1 as=0.183p ad=0.183p ps=1.98u pd=1.98u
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
