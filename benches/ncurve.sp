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

* Two copies, one forced at q and one at qb
Xq   bl wl wlb was wasb ras vdd 0 0 bitcell
Xqb  bl wl wlb was wasb ras vdd 0 0 bitcell

* The sources reach the storage nodes by their flattened names.
Vq   xq.q    0  0
Vqb  xqb.qb  0  0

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
dc Vqb 0 $&top 0.5m
let iin = -i(Vqb)
wrdata ncurve_qb.dat iin
.endc
.end
