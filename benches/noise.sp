Foyra qvco phase noise at 1 MHz, a Leeson estimate from .noise at bias

.include ../circuits/qvco.sp

* supply and reference
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 100u
xbias vdd vss iref vb_tail vb_qed vb_p bias

* trim dac at code 10000 with trial high, bits through 1 kohm
xdac vdd vss vb_p d4 d3 d2 d1 d0 trial vb_up vb_dn trim_dac
vd4 d4_src 0 pulse(0 {vdd} 0 50p 50p 1 2)
vd3 d3_src 0 0
vd2 d2_src 0 0
vd1 d1_src 0 0
vd0 d0_src 0 0
vtr trial_src 0 pulse(0 {vdd} 0 50p 50p 1 2)
rd4 d4_src d4 1k
rd3 d3_src d3 1k
rd2 d2_src d2 1k
rd1 d1_src d1 1k
rd0 d0_src d0 1k
rtr trial_src trial 1k

* enable held high, vtune at mid range
.param en_on=1
ven en_src 0 {vdd*en_on}
ren en_src en 100
vtun vtune_src 0 0.6
rtun vtune_src vtune 100

* vco with the macro's loads
xvco vdd vss ip in qp qn vtune en vb_tail vb_up vb_dn qvco
cip ip 0 30f
cin in 0 30f
cqp qp 0 30f
cqn qn 0 30f
.include qed_load.inc

* start kick, a 50 mV step through 2 fF
bkip kip 0 v = 50m*u(time-100p)
ckip kip ip 2f
ckin kin in 2f
vkin kin 0 0

* test current for the tank impedance
iac in ip dc 0 ac 1

* noiseless sense resistors, opened after .noise
* at 1 ohm they short both tanks, so the output is the tank's short-circuit noise current
rsi ip in 1 noisy=0
rsq qp qn 1 noisy=0

* the default sparse solver is kept, because klu breaks .noise
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* short-circuit noise current of the biased core into its tank
noise v(ip,in) iac lin 1 40g 40g
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* swing and frequency from a transient
alter rsi resistance=1e9
alter rsq resistance=1e9
save v(ip) v(in) v(qp) v(qn)
tran 0.5p 4n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata noise_tran.txt vi vq

* loaded tank with its hbts off
alterparam en_on=0
reset
alter rsi resistance=1e9
alter rsq resistance=1e9
ac lin 801 30g 50g
let zr = real(v(ip) - v(in))
let zi = imag(v(ip) - v(in))
wrdata noise_tank.txt zr zi
.endc

.end
