* qvco_core: two coupled npn13G2 lc cores, i driven by +q and q by -i
.subckt qvco_core vdd vss ip in qp qn vtune en_b vb_tail vb_up vb_dn

* self-heating is off in every hbt because the thermal node stalls the solver at zero current
* (the disabled state). each device dissipates under 1.5 mW, a rise of a few kelvin.

* every hbt is a minimum device (nx=1) of its own. the kit draws each instance's emitter area
* with a 10% sigma whatever its size. on a tank that draw acts through the device's own
* capacitance, so the cross-coupled and short-lag devices stay single. the long-lag devices
* act mostly through their own base's lag, which follows the ratio of the draws, so those
* are two in parallel.

* i core, cross-coupled pair
xq1 ip in ei vss npn13G2 nx=1 selft=0
xq2 in ip ei vss npn13G2 nx=1 selft=0

* i core, short-lag pair driven by +q, tail on vb_up
* about 165 ohm into the base capacitance, so the current lags the drive by about 33 deg,
* 15 deg of it the hbt's own delay
xr3 qp b3 vss rppd w=2u l=1u
xr4 qn b4 vss rppd w=2u l=1u
xq3 ip b3 e34 vss npn13G2 nx=1 selft=0
xq4 in b4 e34 vss npn13G2 nx=1 selft=0

* i core, long-lag pair driven by +q, tail on vb_dn
* each side is two devices on one base, so that the lag follows the mean of their two area
* draws. about 430 ohm into their base capacitance lags the current by about 67 deg.
xr5 qp b5 vss rppd w=1u l=1.4u
xr6 qn b6 vss rppd w=1u l=1.4u
xq5a ip b5 e56 vss npn13G2 nx=1 selft=0
xq5b ip b5 e56 vss npn13G2 nx=1 selft=0
xq6a in b6 e56 vss npn13G2 nx=1 selft=0
xq6b in b6 e56 vss npn13G2 nx=1 selft=0

* q core, cross-coupled pair
xq7 qp qn eq vss npn13G2 nx=1 selft=0
xq8 qn qp eq vss npn13G2 nx=1 selft=0

* q core, short-lag pair driven by -i, tail on vb_dn
xr9 in b9 vss rppd w=2u l=1u
xr10 ip b10 vss rppd w=2u l=1u
xq9 qp b9 e910 vss npn13G2 nx=1 selft=0
xq10 qn b10 e910 vss npn13G2 nx=1 selft=0

* q core, long-lag pair driven by -i, tail on vb_up
xr11 in b11 vss rppd w=1u l=1.4u
xr12 ip b12 vss rppd w=1u l=1.4u
xq11a qp b11 e1112 vss npn13G2 nx=1 selft=0
xq11b qp b11 e1112 vss npn13G2 nx=1 selft=0
xq12a qn b12 e1112 vss npn13G2 nx=1 selft=0
xq12b qn b12 e1112 vss npn13G2 nx=1 selft=0

* tails
* each cross-coupled tail has a fixed 0.5 mA from 100 uA on vb_tail (l=0.5u) and a steered
* 0.6 mA at mid code on the line of its own core's long-lag pair. the steered part keeps the
* two cores' amplitudes together over the code, so that the varactors' amplitude-to-phase
* conversion does not add to the trim at mid vtune.
* coupling tails carry 1.3 mA each at mid code from 200 uA on vb_up and vb_dn. the steered
* tails have l=0.26u to keep the lines light, because each trial code must settle on them
* within a comparison.
xti ei vb_tail vss vss sg13_lv_nmos w=50u l=0.5u ng=10 as=12.4p ad=9.5p ps=65u pd=53.8u
xtia ei vb_dn vss vss sg13_lv_nmos w=30u l=0.26u ng=6 as=8.6p ad=5.7p ps=43.4u pd=32.3u
xtq eq vb_tail vss vss sg13_lv_nmos w=50u l=0.5u ng=10 as=12.4p ad=9.5p ps=65u pd=53.8u
xtqb eq vb_up vss vss sg13_lv_nmos w=30u l=0.26u ng=6 as=8.6p ad=5.7p ps=43.4u pd=32.3u
xt34 e34 vb_up vss vss sg13_lv_nmos w=65u l=0.26u ng=13 as=13.8p ad=13.8p ps=75.5u pd=75.5u
xt56 e56 vb_dn vss vss sg13_lv_nmos w=65u l=0.26u ng=13 as=13.8p ad=13.8p ps=75.5u pd=75.5u
xt910 e910 vb_dn vss vss sg13_lv_nmos w=65u l=0.26u ng=13 as=13.8p ad=13.8p ps=75.5u pd=75.5u
xt1112 e1112 vb_up vss vss sg13_lv_nmos w=65u l=0.26u ng=13 as=13.8p ad=13.8p ps=75.5u pd=75.5u

* disable
* while en_b is high these followers carry the tail currents and hold the emitters near
* 0.6 V, so no hbt carries more than about 1 uA and the tanks are still while the tails
* stay biased. the coupling followers are sized for code 0 or 31, up to 1.9 mA.
xdi vdd en_b ei vss sg13_lv_nmos w=60u l=0.13u ng=12 as=14.3p ad=11.4p ps=75.7u pd=64.6u
xdq vdd en_b eq vss sg13_lv_nmos w=60u l=0.13u ng=12 as=14.3p ad=11.4p ps=75.7u pd=64.6u
xd34 vdd en_b e34 vss sg13_lv_nmos w=100u l=0.13u ng=20 as=21.9p ad=19p ps=119u pd=108u
xd56 vdd en_b e56 vss sg13_lv_nmos w=100u l=0.13u ng=20 as=21.9p ad=19p ps=119u pd=108u
xd910 vdd en_b e910 vss sg13_lv_nmos w=100u l=0.13u ng=20 as=21.9p ad=19p ps=119u pd=108u
xd1112 vdd en_b e1112 vss sg13_lv_nmos w=100u l=0.13u ng=20 as=21.9p ad=19p ps=119u pd=108u

* varactors, inversion mode, gate on the tank
xvip vtune ip vtune vss sg13_lv_nmos w=18u l=0.4u ng=8 as=4.72p ad=3.42p ps=26.7u pd=21u
xvin vtune in vtune vss sg13_lv_nmos w=18u l=0.4u ng=8 as=4.72p ad=3.42p ps=26.7u pd=21u
xvqp vtune qp vtune vss sg13_lv_nmos w=18u l=0.4u ng=8 as=4.72p ad=3.42p ps=26.7u pd=21u
xvqn vtune qn vtune vss sg13_lv_nmos w=18u l=0.4u ng=8 as=4.72p ad=3.42p ps=26.7u pd=21u

* fixed tank capacitance
xcti ip in cap_cmim w=3.6u l=3.6u
xctq qp qn cap_cmim w=3.6u l=3.6u

.ends qvco_core
