* ------------------------------------------------------------------------------
* ncurve.sp    active-hold N-curves of one bitcell
* ------------------------------------------------------------------------------

* Supplies and hold-state row lines
Vdd     vdd   0  {vdd}
Vbl     bl    0  {vdd}
Vwl     wl    0  0
Vwlb    wlb   0  {vdd}
Vwas    was   0  0
Vwasb   wasb  0  {vdd}
Vras    ras   0  0

Xcell bl wl wlb was wasb ras vdd 0 0 bitcell

* Forcing sources
* Both N-curves come from the same cell, so that under mismatch they belong
* to one sample. Each source reaches its node through a resistor that is
* switched between 1 mOhm and 1 POhm, which leaks under 2 fA while idle.
Vq   fq    0  0
Vqb  fqb   0  0
Rq   fq    xcell.q   1m
Rqb  fqb   xcell.qb  1e15

.control
save i(Vq) i(Vqb)
set wr_singlescale
set wr_vecnames
let top = @vdd[dc]

* Forced q
dc Vq 0 $&top 0.5m
let iin = -i(Vq)
wrdata ncurve_q.dat iin

* Forced qb
alter Rq 1e15
alter Rqb 1m
dc Vqb 0 $&top 0.5m
let iin = -i(Vqb)
wrdata ncurve_qb.dat iin
.endc
.end
