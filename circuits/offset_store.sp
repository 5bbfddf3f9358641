* offset_store: gain stage, series capacitors and bias ties between detector and comparator
.subckt offset_store vdd vss inp inn outp outn zero vb

* gain stage, 150 uA from the master line into 7.4 kohm loads, a gain of 4 to 5.5
* its low output impedance charges the series capacitors within the zero phase, and its
* gain divides the comparator's offset; its own offset is stored with the detector's
xmt st vb vss vss sg13_lv_nmos w=7.5u l=0.26u ng=3 as=1.7p ad=1.9p ps=9.7u pd=11.52u
xm1 dn inp st vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm2 dp inn st vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xr1 vdd dn vss rppd w=1u l=28u
xr2 vdd dp vss rppd w=1u l=28u

* series capacitors, 60 fF against the comparator's 16 fF
xcp dp outp cap_cmim w=6.3u l=6.3u
xcn dn outn cap_cmim w=6.3u l=6.3u

* comparator input bias, 0.7 vdd, high enough for the comparator's input pair to decide within
* about 0.6 ns at the slow corner
xb1 vdd cmc vss rppd w=0.5u l=22.6u
xb2 cmc vss vss rppd w=0.5u l=52.8u
xcb cmc vss cap_cmim w=12u l=12u

* ties that hold both comparator inputs on the bias while zero is high, pmos because an nmos
* has no overdrive at 0.7 vdd
xzp zb zero vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xzn zb zero vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp outp zb cmc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtn outn zb cmc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
cw_dp dp vss 2f
cw_dn dn vss 2f
cw_op outp vss 1f
cw_on outn vss 1f
cw_st st vss 1f
cw_zb zb vss 1f
.ends offset_store
