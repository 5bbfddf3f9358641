Foyra qvco quadrature before trim, code 10000, start from an equal split

* enable at 0.1 ns with no burst, and the static 1 mV step that splits equally between the modes
.param burst=0 step=60m f_burst=40g t_en=0.1n
.include startup_vco.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 3.2n 0 0.5p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
wrdata skew.txt vi vq
.endc

.end
