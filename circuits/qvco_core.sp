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
* coupling tails carry 1.3 mA each at mid code from 200 uA on vb_up and vb_dn.
* the steered tails have l=0.26u to keep the lines light, because each trial code must settle
* on them within a comparison.
* the tails keep fingers near 10 um, those of their mirror references in bias and trim_dac. the
* kit's model gives a wider finger more current per um (27% more at 25 um, l=0.5u), so wider
* tail fingers would move every tail current.
xti ei vb_tail vss vss sg13_lv_nmos w=50u l=0.5u ng=5 as=12.4p ad=12.4p ps=62.48u pd=62.48u
xtia ei vb_dn vss vss sg13_lv_nmos w=30u l=0.26u ng=3 as=8.6p ad=8.6p ps=41.72u pd=41.72u
xtq eq vb_tail vss vss sg13_lv_nmos w=50u l=0.5u ng=5 as=12.4p ad=12.4p ps=62.48u pd=62.48u
xtqb eq vb_up vss vss sg13_lv_nmos w=30u l=0.26u ng=3 as=8.6p ad=8.6p ps=41.72u pd=41.72u
xt34 e34 vb_up vss vss sg13_lv_nmos w=65.1u l=0.26u ng=7 as=15.1p ad=15.1p ps=77.64u pd=77.64u
xt56 e56 vb_dn vss vss sg13_lv_nmos w=65.1u l=0.26u ng=7 as=15.1p ad=15.1p ps=77.64u pd=77.64u
xt910 e910 vb_dn vss vss sg13_lv_nmos w=65.1u l=0.26u ng=7 as=15.1p ad=15.1p ps=77.64u pd=77.64u
xt1112 e1112 vb_up vss vss sg13_lv_nmos w=65.1u l=0.26u ng=7 as=15.1p ad=15.1p ps=77.64u pd=77.64u

* disable
* while en_b is high these followers carry the tail currents and hold the emitters near
* 0.6 V, so no hbt carries more than about 1 uA and the tanks are still while the tails
* stay biased. the coupling followers are sized for code 0 or 31, up to 1.9 mA.
* the followers have fingers of 20 and 25 um, because the extracted core carries each finger
* as a device of its own. they conduct only while the core is disabled, where the few percent
* more current of a wide finger does no harm.
xdi vdd en_b ei vss sg13_lv_nmos w=60u l=0.13u ng=3 as=17.2p ad=17.2p ps=81.72u pd=81.72u
xdq vdd en_b eq vss sg13_lv_nmos w=60u l=0.13u ng=3 as=17.2p ad=17.2p ps=81.72u pd=81.72u
xd34 vdd en_b e34 vss sg13_lv_nmos w=100u l=0.13u ng=4 as=33.5p ad=19p ps=152.68u pd=101.52u
xd56 vdd en_b e56 vss sg13_lv_nmos w=100u l=0.13u ng=4 as=33.5p ad=19p ps=152.68u pd=101.52u
xd910 vdd en_b e910 vss sg13_lv_nmos w=100u l=0.13u ng=4 as=33.5p ad=19p ps=152.68u pd=101.52u
xd1112 vdd en_b e1112 vss sg13_lv_nmos w=100u l=0.13u ng=4 as=33.5p ad=19p ps=152.68u pd=101.52u

* varactors, inversion mode, gate on the tank
* fingers of 2.5 um keep the gate resistance near 2 ohm a device. the kit's model has no gate
* resistance, so wider fingers would cost tank q that no simulation shows.
xvip vtune ip vtune vss sg13_lv_nmos w=20u l=0.4u ng=8 as=5.25p ad=3.8p ps=29.2u pd=23.04u
xvin vtune in vtune vss sg13_lv_nmos w=20u l=0.4u ng=8 as=5.25p ad=3.8p ps=29.2u pd=23.04u
xvqp vtune qp vtune vss sg13_lv_nmos w=20u l=0.4u ng=8 as=5.25p ad=3.8p ps=29.2u pd=23.04u
xvqn vtune qn vtune vss sg13_lv_nmos w=20u l=0.4u ng=8 as=5.25p ad=3.8p ps=29.2u pd=23.04u

* fixed tank capacitance
* small, so that the band keeps about 5% above its aim at vtune 1.2 V for the extracted wiring
xcti ip in cap_cmim w=2.9u l=2.9u
xctq qp qn cap_cmim w=2.9u l=2.9u

.ends qvco_core

