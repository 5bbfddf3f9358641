* gilbert: one mixing cell of the quadrature-error detector
.subckt gilbert vdd vss lop lon rfp rfn outp outn tb rfb lob zero zerob

* rf pair p and its crossed copy x on shared gates
* p carries both tails in normal operation and x only a keeper current; while zero is high
* one tail is steered to x, so the two convert with opposite signs and cancel, while the quad
* still carries the same dc current
* equal sizes also cancel p's gate-drain overlap against x's in both modes
xp1 ra rfp_g sp vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xp2 rb rfn_g sp vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xx1 rb rfp_g sx vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xx2 ra rfn_g sx vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u

* tails, 80 uA each
* 33 um2 each, because a tail's mismatch unbalances p against x while zero is high, and that
* imbalance converts with the rf pair's own 60 to 70 deg of delay, which the varactors do not
* correct then; the store keeps it after zero falls (0.14 mV at the detector's output for 1 mV
* of threshold in one tail)
xtp sp tb vss vss sg13_lv_nmos w=32u l=1.04u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xts st tb vss vss sg13_lv_nmos w=32u l=1.04u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* keepers of 1.5 uA, at the tails' density and long for matching
* the one on sx holds x's source while x idles, so that x stops converting as soon as zero
* falls; the one on sp keeps p and x at equal current while zero is high
xkx sx tb vss vss sg13_lv_nmos w=0.6u l=1.04u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkp sp tb vss vss sg13_lv_nmos w=0.6u l=1.04u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* tail steering, in the dc path only
xsp st zerob sp vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xsx st zero sx vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* switching quad, source in the middle to keep ra and rb small
xq1 outp lop_g ra vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=0.665p ad=1.19p ps=4.26u pd=8.36u
xq2 outn lon_g ra vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=0.665p ad=1.19p ps=4.26u pd=8.36u
xq3 outn lop_g rb vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=0.665p ad=1.19p ps=4.26u pd=8.36u
xq4 outp lon_g rb vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=0.665p ad=1.19p ps=4.26u pd=8.36u

* neutralisation
* the crossed varactors inject a current that leads the rf pair's own by 90 deg and makes up
* for the delay at the quad's source node, which is 60 to 80 deg without them
* fixed capacitors would go on converting while zero is high, because no tail steering
* reaches them, so these turn off then (source and drain pulled to vdd through 3.2 kohm,
* for a 0.3 ns change)
* the straight copies stay off and cancel the crossed ones' off-state capacitance
xvxa mxa rfn_g mxa vss sg13_lv_nmos w=3u l=0.4u ng=2 as=1.02p ad=0.57p ps=6.68u pd=3.74u
xvxb mxb rfp_g mxb vss sg13_lv_nmos w=3u l=0.4u ng=2 as=1.02p ad=0.57p ps=6.68u pd=3.74u
xvsa msa rfp_g msa vss sg13_lv_nmos w=3u l=0.4u ng=2 as=1.02p ad=0.57p ps=6.68u pd=3.74u
xvsb msb rfn_g msb vss sg13_lv_nmos w=3u l=0.4u ng=2 as=1.02p ad=0.57p ps=6.68u pd=3.74u
xcxa mxa ra cap_cmim w=8.2u l=8.2u
xcxb mxb rb cap_cmim w=8.2u l=8.2u
xcsa msa ra cap_cmim w=8.2u l=8.2u
xcsb msb rb cap_cmim w=8.2u l=8.2u
xrxa zero mxa vss rppd w=0.5u l=6u
xrxb zero mxb vss rppd w=0.5u l=6u
xrsa vdd msa vss rppd w=0.5u l=6u
xrsb vdd msb vss rppd w=0.5u l=6u

* kick compensation
* when zero falls, the crossed varactors' nodes drop by vdd and would push about 110 fC into
* ra and rb; these capacitors, driven from zero's complement through matched rc, push it back
xcka kca ra cap_cmim w=8.2u l=8.2u
xckb kcb rb cap_cmim w=8.2u l=8.2u
xrka zerob kca vss rppd w=0.5u l=6u
xrkb zerob kcb vss rppd w=0.5u l=6u
xcla kca vss cap_cmim w=2.6u l=2.6u
xclb kcb vss cap_cmim w=2.6u l=2.6u

* ac coupling, 96 fF, and gate bias through 10 kohm
xclp lop lop_g cap_cmim w=8u l=8u
xcln lon lon_g cap_cmim w=8u l=8u
xcrp rfp rfp_g cap_cmim w=8u l=8u
xcrn rfn rfn_g cap_cmim w=8u l=8u
xrlp lob lop_g vss rppd w=0.5u l=20u
xrln lob lon_g vss rppd w=0.5u l=20u
xrrp rfb rfp_g vss rppd w=0.5u l=20u
xrrn rfb rfn_g vss rppd w=0.5u l=20u

* wire loads
cw_lo lop_g vss 1f
cw_ln lon_g vss 1f
cw_rp rfp_g vss 1f
cw_rn rfn_g vss 1f
cw_ra ra vss 1f
cw_rb rb vss 1f
cw_sp sp vss 1f
cw_sx sx vss 1f
cw_st st vss 1f
cw_mx mxa vss 0.5f
cw_mb mxb vss 0.5f
.ends gilbert
