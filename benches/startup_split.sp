Foyra qvco start-up from an equal split of the two modes, code 10000

.param burst=0 step=60m f_burst=40g t_en=2n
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
wrdata startup_split.txt vi vq en itap_i itap_q
.endc

.end
