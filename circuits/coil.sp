* coil: centre-tapped tank inductor, lumped
* 180 pH differential with q = 12 at 40 ghz, so each half is 90 pH in series with 1.885 ohm
* the series loss is part of the coil model and has no kit resistor counterpart
.subckt coil a b ct
l1 a na 90p
r1 na ct 1.885
l2 b nb 90p
r2 nb ct 1.885
.ends coil
