* gilbert: one mixing cell of the quadrature-error detector
.subckt gilbert vdd vss lop lon rfp rfn outp outn vb

* rf pair, sources at vss, 400 uA a side at rest
* a tail transistor under the pair leaves no headroom at the slow corner, so the pair
* is itself the tail, mirrored from vb through a replica at the same current density
xmr1 ra rfp_g vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xmr2 rb rfn_g vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u

* switching quad
* 4 um is a compromise between pair offset and the gate load on the tank
xms1 outp lop_g ra vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xms2 outn lon_g ra vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xms3 outn lop_g rb vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xms4 outp lon_g rb vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* rf bias replica, 100 uA into 1.25 um
xmb1 pr vb vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xmb2 pr pr vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xmb3 rf_b pr vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xmb4 rf_b rf_b vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xcdr rf_b vss cap_cmim w=8u l=8u

* cross-coupled caps cancel the feedforward through the pair's gate-drain overlap,
* which alone adds about 25 deg of port delay at 40 GHz
xcnp rfn_g ra cap_cmim w=1.2u l=1.2u
xcnn rfp_g rb cap_cmim w=1.2u l=1.2u

* ac coupling, 96 fF against about 10 fF of gate
xclp lop lop_g cap_cmim w=8u l=8u
xcln lon lon_g cap_cmim w=8u l=8u
xcrp rfp rfp_g cap_cmim w=8u l=8u
xcrn rfn rfn_g cap_cmim w=8u l=8u

* quad gate bias 20 mV under vdd, from 20 uA in 1 kohm
* the quad's gates sit as high as the supply allows, because the rf pair below them runs out of
* headroom first at the slow corner
xmlb lo_b vb vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrlb vdd lo_b vss rppd w=1u l=3.6u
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
