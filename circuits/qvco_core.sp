* qvco_core: two coupled npn13G2 lc cores, i driven by +q and q by -i
.subckt qvco_core vdd vss ip in qp qn vtune en_b vb_tail vb_ci vb_cq

* self-heating is off in every hbt because the thermal node stalls the solver at zero current
* (the disabled state). each device dissipates about 1 mW, a rise of a few kelvin.

* i core, cross-coupled pair
xq1 ip in ei vss npn13G2 nx=2 selft=0
xq2 in ip ei vss npn13G2 nx=2 selft=0

* i core, coupling pair driven by +q
* rppd into the base capacitance plus a mim cap lags the drive by about 30 deg at 40 ghz
* (26 to 35 deg over the corners)
xrip qp bip vss rppd w=1u l=0.9u
xrin qn bin vss rppd w=1u l=0.9u
xcbip bip vss cap_cmim w=1.2u l=1.2u
xcbin bin vss cap_cmim w=1.2u l=1.2u
xq3 ip bip eci vss npn13G2 nx=1 selft=0
xq4 in bin eci vss npn13G2 nx=1 selft=0

* q core, cross-coupled pair
xq5 qp qn eq vss npn13G2 nx=2 selft=0
xq6 qn qp eq vss npn13G2 nx=2 selft=0

* q core, coupling pair driven by -i
xrqp in bqp vss rppd w=1u l=0.9u
xrqn ip bqn vss rppd w=1u l=0.9u
xcbqp bqp vss cap_cmim w=1.2u l=1.2u
xcbqn bqn vss cap_cmim w=1.2u l=1.2u
xq7 qp bqp ecq vss npn13G2 nx=1 selft=0
xq8 qn bqn ecq vss npn13G2 nx=1 selft=0

* tails, 200 uA per 10 um of the masters
xti ei vb_tail vss vss sg13_lv_nmos w=70u l=0.26u ng=14 as=14.8p ad=13.3p ps=85.9u pd=75.3u
xtq eq vb_tail vss vss sg13_lv_nmos w=70u l=0.26u ng=14 as=14.8p ad=13.3p ps=85.9u pd=75.3u
xtci eci vb_ci vss vss sg13_lv_nmos w=30u l=0.26u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
xtcq ecq vb_cq vss vss sg13_lv_nmos w=30u l=0.26u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u

* disable
* while en_b is high these followers carry the tail currents and hold the emitters near
* 0.6 V, so no hbt carries more than about 1 uA and the tanks are still while the tails
* stay biased
xdi vdd en_b ei vss sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118u pd=108u
xdq vdd en_b eq vss sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118u pd=108u
xdci vdd en_b eci vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
xdcq vdd en_b ecq vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u

* varactors, inversion mode, gate on the tank
xvip vtune ip vtune vss sg13_lv_nmos w=16u l=0.4u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xvin vtune in vtune vss sg13_lv_nmos w=16u l=0.4u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xvqp vtune qp vtune vss sg13_lv_nmos w=16u l=0.4u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xvqn vtune qn vtune vss sg13_lv_nmos w=16u l=0.4u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u

* fixed tank capacitance
* it narrows the varactor's tuning ratio to what the corners need, about 16 fF differential
xcti ip in cap_cmim w=3.2u l=3.2u
xctq qp qn cap_cmim w=3.2u l=3.2u

.ends qvco_core
