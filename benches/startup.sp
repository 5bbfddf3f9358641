Foyra qvco start-up from the unwanted mode, code 10000

.param burst=12m step=0 f_burst=40g t_en=2n
.include startup_vco.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.5p 10n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let en = v(en)
let itap_i = i(vtap_i)
let itap_q = i(vtap_q)
let ibias = i(vbd)
wrdata startup_burst.txt vi vq en itap_i itap_q ibias
.endc

.end
