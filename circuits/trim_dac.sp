* trim_dac: current steering between the two coupling-tail masters
.subckt trim_dac vdd vss vb_p d4 d3 d2 d1 d0 trial vb_up vb_dn

* coupling masters, 200 uA each at mid code
xmu vb_up vb_up vss vss sg13_lv_nmos w=10u l=0.26u ng=4 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmd vb_dn vb_dn vss vss sg13_lv_nmos w=10u l=0.26u ng=4 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* fixed share, 200 uA less half the steered 31.5 units of 1.25 uA
xfu vb_up vb_p vdd vdd sg13_lv_pmos w=36u l=0.5u ng=8 as=12.2p ad=12.2p ps=72.7u pd=72.7u
xfd vb_dn vb_p vdd vdd sg13_lv_pmos w=36u l=0.5u ng=8 as=12.2p ad=12.2p ps=72.7u pd=72.7u

* bit complements
xi4 d4b d4 vdd vss sg13g2_inv_1
xi3 d3b d3 vdd vss sg13g2_inv_1
xi2 d2b d2 vdd vss sg13g2_inv_1
xi1 d1b d1 vdd vss sg13g2_inv_1
xi0 d0b d0 vdd vss sg13g2_inv_1
xit trialb trial vdd vss sg13g2_inv_1

* unit sources, about 1.25 uA per 0.5 um at l=1u, for about 0.48 deg a code at tt
* one device per bit keeps each weight a separate mismatch draw
xs4 s4 vb_p vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xs3 s3 vb_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xs2 s2 vb_p vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xs1 s1 vb_p vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xs0 s0 vb_p vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
* half-size rounding cell
xsh sh vb_p vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1 as=0.085p ad=0.085p ps=1.2u pd=1.2u

* steering pairs, minimum length, sized for under 20 mV drop at 40 uA
xu4 vb_up d4b s4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xd4 vb_dn d4 s4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xu3 vb_up d3b s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xd3 vb_dn d3 s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xu2 vb_up d2b s2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
xd2 vb_dn d2 s2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
xu1 vb_up d1b s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xd1 vb_dn d1 s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xu0 vb_up d0b s0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xd0 vb_dn d0 s0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
* half cell on the lag side while trial is high, on the lead side after
xuh vb_up trial sh vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xdh vb_dn trialb sh vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* decoupling against the tails' cgd
xcu vb_up vss cap_cmim w=14u l=14u
xcdn vb_dn vss cap_cmim w=14u l=14u
.ends trim_dac
