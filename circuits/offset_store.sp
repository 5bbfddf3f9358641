* offset_store: gain stage, series capacitors and bias ties between detector and comparator,
* and the comparator's three-stage preamplifier, each stage with its own capacitors and ties
.subckt offset_store vdd vss inp inn outp outn zero vb

* first stage, 150 uA from the master line into 7.4 kohm loads, a gain of 4 to 5.5
* its low output impedance charges the series capacitors within the zero phase; its own offset
* is stored with the detector's
xmt st vb vss vss sg13_lv_nmos w=7.5u l=0.26u ng=3 as=1.7p ad=1.9p ps=9.7u pd=11.52u
xm1 dn inp st vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm2 dp inn st vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xr1 vdd dn vss rppd w=1u l=28u
xr2 vdd dp vss rppd w=1u l=28u

* series capacitors, 70 fF against the preamplifier's 8 fF, so that the comparator input keeps
* 87% of the stage's output
xcp dp mp cap_cmim w=6.8u l=6.8u
xcn dn mn cap_cmim w=6.8u l=6.8u

* gate resistors, a pole near 10 GHz with the pair's gates that takes the detector's 80 GHz
* ripple off the comparator input
xrgp mp gp vss rppd w=1u l=3u
xrgn mn gn vss rppd w=1u l=3u

* preamplifier stage 2, 75 uA a side into 9 kohm, a gain of 3 to 3.9
* the pair is small because its gates load the series capacitors above and set the gain row
xmt2 st2 vb vss vss sg13_lv_nmos w=7.5u l=0.26u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u
xm3 en gp st2 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm4 ep gn st2 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xr3 vdd en vss rppd w=0.5u l=19u
xr4 vdd ep vss rppd w=0.5u l=19u
xcp2 ep np cap_cmim w=8.2u l=8.2u
xcn2 en nn cap_cmim w=8.2u l=8.2u

* preamplifier stage 3, 100 uA a side into 6 kohm, a gain of 2.8 to 3.6
* narrow rppd loads keep their own capacitance off the 0.06 to 0.1 ns output poles
xmt3 st3 vb vss vss sg13_lv_nmos w=10u l=0.26u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xm5 fn np st3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm6 fp nn st3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xr5 vdd fn vss rppd w=0.5u l=13u
xr6 vdd fp vss rppd w=0.5u l=13u
xcp3 fp tp cap_cmim w=8.2u l=8.2u
xcn3 fn tn cap_cmim w=8.2u l=8.2u

* preamplifier stage 4, as stage 3
xmt4 st4 vb vss vss sg13_lv_nmos w=10u l=0.26u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xm7 hn tp st4 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm8 hp tn st4 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xr7 vdd hn vss rppd w=0.5u l=13u
xr8 vdd hp vss rppd w=0.5u l=13u
xcp4 hp outp cap_cmim w=8.2u l=8.2u
xcn4 hn outn cap_cmim w=8.2u l=8.2u

* clamp on stage 4's output, off below about 0.3 V of difference
* an overload would otherwise lift a comparator input above vdd, where its tie leaks and keeps
* a share of the overload after it has gone
xcl1 hp hp hn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcl2 hn hn hp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preamplifier input bias, a replica of both pairs at their 25 uA/um over 0.2 V
* it follows the pairs' threshold, which leaves the tails 0.19 V at the slow corner and the loads
* room to drop 0.6 V at the fast corner, where a fixed 0.7 vdd put the pairs in triode
* 800 uA and a 1.2 pF reservoir, because at power-up the six tied inputs can sit near ground and
* take about 0.6 pC from cmb; at 25 uA cmb sagged below the ties' threshold at the slow corner
xmr1 pg vb vss vss sg13_lv_nmos w=40u l=0.26u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
xmr2 pg pg vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xmr3 cmb pg vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xmr4 cmb cmb rb vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xrb rb vss vss rppd w=16u l=20u
xcmb cmb vss cap_cmim w=28u l=28u

* latch input bias, 0.7 vdd, for the latch's input pair's overdrive at the slow corner
* wide, so that it charges the latch's inputs from ground within the zero phase
xb1 vdd cmc vss rppd w=4u l=22.6u
xb2 cmc vss vss rppd w=4u l=52.8u
xcb cmc vss cap_cmim w=20u l=20u

* ties that hold the preamplifier's and the comparator's inputs on their biases while zero is
* high, pmos because an nmos has no overdrive near these levels
* 4 um to bias the inputs from ground within 4 ns at the slow corner; the first stage's are 2 um,
* since their capacitance slows the detector's settling, and sit on their own bias cma
xzp zb zero vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xzn zb zero vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtp mp zb cma vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtn mn zb cma vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtp2 np zb cmb vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtn2 nn zb cmb vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtp4 tp zb cmb vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtn4 tn zb cmb vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtp3 outp zb cmc vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtn3 outn zb cmc vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* nmos halves of the ties, which pull inputs that start near ground at power-up, where the pmos
* halves have no overdrive at the slow corner; they are off once their input is near its bias
xup mp zero cma vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xun mn zero cma vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup2 np zero cmb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xun2 nn zero cmb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup4 tp zero cmb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xun4 tn zero cmb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup3 outp zero cmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xun3 outn zero cmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* first stage's tie bias, a quarter-size copy of cmb's replica on the same pmos gate line
* kept apart from cmb, which keeps rising for several ns after a cold start while stages 2 to 4
* turn on; through the ties' unequal resistance that ramp would be stored on mp and mn
xma5 cma pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=3.34p ad=3.04p ps=19.67u pd=17.52u
xma6 cma cma ra vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.67p ad=1.52p ps=10.67u pd=9.52u
xra ra vss vss rppd w=4u l=20u
xcma cma vss cap_cmim w=10u l=10u

* equaliser across the first stage's tied inputs, released with the ties
* one finger, so that mp and mn see the same junction
xeq mp zb mn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
cw_dp dp vss 2f
cw_dn dn vss 2f
cw_mp mp vss 1f
cw_mn mn vss 1f
cw_gp gp vss 0.5f
cw_gn gn vss 0.5f
cw_ep ep vss 1f
cw_en en vss 1f
cw_np np vss 1f
cw_nn nn vss 1f
cw_fp fp vss 1f
cw_fn fn vss 1f
cw_tp tp vss 1f
cw_tn tn vss 1f
cw_hp hp vss 1f
cw_hn hn vss 1f
cw_op outp vss 1f
cw_on outn vss 1f
cw_st st vss 1f
cw_st2 st2 vss 1f
cw_st3 st3 vss 1f
cw_st4 st4 vss 1f
cw_cmb cmb vss 2f
cw_cma cma vss 2f
cw_zb zb vss 2f
.ends offset_store
