* ------------------------------------------------------------------------------
* latch.sp    wrdata sample files from a level-1 latch
* ------------------------------------------------------------------------------
* Run from this folder with "ngspice -b latch.sp" to rewrite ncurve_q.dat and
* ncurve_qb.dat.  Generic level-1 devices keep the deck free of any PDK.

.model nlevel1 nmos level=1 vto=0.5  kp=200u lambda=0.05
.model plevel1 pmos level=1 vto=-0.5 kp=80u  lambda=0.05

* cross-coupled pair, stronger pull-down on q
.subckt latch q qb vdd
mpq  q  qb vdd vdd plevel1 w=1u l=0.5u
mnq  q  qb 0   0   nlevel1 w=2u l=0.5u
mpqb qb q  vdd vdd plevel1 w=1u l=0.5u
mnqb qb q  0   0   nlevel1 w=1u l=0.5u
.ends

vsupply vdd 0 dc 1.8
vsweep  sweep 0 dc 0

* one copy per forced node
xforceq  q1 qb1 vdd latch
xforceqb q2 qb2 vdd latch
vforceq  sweep q1  dc 0
vforceqb sweep qb2 dc 0

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 1.8 0.01

* current delivered into the forced node, in at the plus terminal
let iin = i(vforceq)
wrdata ncurve_q.dat iin
let iin = i(vforceqb)
wrdata ncurve_qb.dat iin
.endc

.end
