* offset_store: followers, series capacitors and bias ties between detector and comparator
.subckt offset_store vdd vss inp inn outp outn zero vb

* source followers, 100 uA each from the detector's master line
xfp vdd inp fp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u
xfn vdd inn fn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u
xsp fp vb vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xsn fn vb vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u

* series capacitors
xcsp fp outp cap_cmim w=14u l=14u
xcsn fn outn cap_cmim w=14u l=14u

* comparator input bias, and the ties that hold it while zero is high
xrb1 vdd cm vss rppd w=1u l=10u
xrb2 cm vss vss rppd w=1u l=20u
xcb cm vss cap_cmim w=10u l=10u
xtp outp zero cm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtn outn zero cm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends offset_store
