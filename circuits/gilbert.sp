* gilbert: one mixing cell of the quadrature-error detector
.subckt gilbert vdd vss lop lon rfp rfn outp outn vb

* rf pair, sources at vss, 285 uA a side at rest
* a tail transistor under the pair leaves no headroom at the slow corner, so the pair is itself
* the tail, mirrored from vb through a replica at the same current density
* 4 um at 71 uA/um gives more rf current per fF of tank load than 5 um at 80 uA/um
xmr1 ra rfp_g vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmr2 rb rfn_g vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* switching quad, 3 um for the gate load on the tank
* the source sits in the middle of the two fingers, so ra and rb carry the smaller junction
xms1 outp lop_g ra vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.57p ad=1.02p ps=3.76u pd=7.36u
xms2 outn lon_g ra vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.57p ad=1.02p ps=3.76u pd=7.36u
xms3 outn lop_g rb vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.57p ad=1.02p ps=3.76u pd=7.36u
xms4 outp lon_g rb vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.57p ad=1.02p ps=3.76u pd=7.36u

* rf bias replica, 100 uA into 1.4 um
xmb1 pr vb vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xmb2 pr pr vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xmb3 rf_b pr vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xmb4 rf_b rf_b vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xcdr rf_b vss cap_cmim w=8u l=8u

* cross-coupled caps, about 16 fF each
* the current they inject leads the pair's own current by 90 deg, and they are sized so that the
* rf current reaches the quad nearly in phase with the lo switching (port delay 5 to 19 deg over
* the corners, against 60 to 70 deg with 2 fF)
xcnp rfn_g ra cap_cmim w=3.2u l=3.2u
xcnn rfp_g rb cap_cmim w=3.2u l=3.2u

* ac coupling, 96 fF
xclp lop lop_g cap_cmim w=8u l=8u
xcln lon lon_g cap_cmim w=8u l=8u
xcrp rfp rfp_g cap_cmim w=8u l=8u
xcrn rfn rfn_g cap_cmim w=8u l=8u

* quad gate bias 5 mV under vdd, from 20 uA in 250 ohm
xmlb lo_b vb vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrlb vdd lo_b vss rppd w=1u l=0.9u
xcdl lo_b vss cap_cmim w=8u l=8u

* gate bias through 10 kohm
xrlp lo_b lop_g vss rppd w=0.5u l=20u
xrln lo_b lon_g vss rppd w=0.5u l=20u
xrrp rf_b rfp_g vss rppd w=0.5u l=20u
xrrn rf_b rfn_g vss rppd w=0.5u l=20u

* wire loads
cw_lo lop_g vss 1f
cw_ln lon_g vss 1f
cw_rp rfp_g vss 1f
cw_rn rfn_g vss 1f
cw_ra ra vss 1f
cw_rb rb vss 1f
.ends gilbert
