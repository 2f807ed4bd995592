madkeep write: one cell with its column, row driver and loads, both directions
* ------------------------------------------------------------------------------
* write.sp         write time from word-line rise, both directions
* ------------------------------------------------------------------------------

.param rsrc=200 per=20n

Vdd vdd 0 {vdd}

* Phases as ctrl drives them: WAS and WL together, WAS released first,
* then WL, then the driver, then precharge
Vwph wph_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 15.6n 0 15.8n {vdd} 25n {vdd} 25.2n 0 35.6n 0 35.8n {vdd})
Vaph aph_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 15n 0 15.2n {vdd} 25n {vdd} 25.2n 0 35n 0 35.2n {vdd})
Vwen wen_src 0 pwl(0 0 4.8n 0 5n {vdd} 16n {vdd} 16.2n 0 24.8n 0 25n {vdd} 36n {vdd} 36.2n 0)
Vpch pch_src 0 pwl(0 0 4.6n 0 4.8n {vdd} 16.4n {vdd} 16.6n 0 24.6n 0 24.8n {vdd} 36.4n {vdd} 36.6n 0)
Vdat d_src 0 pwl(0 0 20n 0 20.2n {vdd})
Rwph wph_src wphb {rsrc}
Raph aph_src aphb {rsrc}
Rwen wen_src wen {rsrc}
Rpch pch_src pchb {rsrc}
Rdat d_src d {rsrc}
Vrph rphb 0 {vdd}
Vact act 0 {vdd}

* Row driver, selected, and the cell at the far end of its lines
* The drawn cells carry the row lines' capacitance; 87 Ohm is the drawn line's
* resistance, and the fifteen other cells of the row sit at the driver end.
Xrow vdd vdd wphb aphb rphb act wl wlb was wasb ras vdd 0 rowdrv
Rw1 wl wlf 87
Rw2 wlb wlbf 87
Rw3 was wasf 87
Rw4 wasb wasbf 87
Xcell bl wlf wlbf wasf wasbf ras vdd vvssc 0 bitcell

* The rest of the row, written together with the cell
* Each column: its own driver, and for the fifteen idle cells that are not
* instantiated, 17.6 fF of drawn bitline, 10 fF of junctions and 2 fF of wire
* to the periphery.
Xr1   bl1   wl wlb was wasb ras vdd vvssc 0 bitcell
Xr2   bl2   wl wlb was wasb ras vdd vvssc 0 bitcell
Xr3   bl3   wl wlb was wasb ras vdd vvssc 0 bitcell
Xr4   bl4   wl wlb was wasb ras vdd vvssc 0 bitcell
Xr5   bl5   wl wlb was wasb ras vdd vvssc 0 bitcell
Xr6   bl6   wl wlb was wasb ras vdd vvssc 0 bitcell
Xr7   bl7   wl wlb was wasb ras vdd vvssc 0 bitcell
Xr8   bl8   wl wlb was wasb ras vdd vvssc 0 bitcell
Xr9   bl9   wl wlb was wasb ras vdd vvssc 0 bitcell
Xr10  bl10  wl wlb was wasb ras vdd vvssc 0 bitcell
Xr11  bl11  wl wlb was wasb ras vdd vvssc 0 bitcell
Xr12  bl12  wl wlb was wasb ras vdd vvssc 0 bitcell
Xr13  bl13  wl wlb was wasb ras vdd vvssc 0 bitcell
Xr14  bl14  wl wlb was wasb ras vdd vvssc 0 bitcell
Xr15  bl15  wl wlb was wasb ras vdd vvssc 0 bitcell
Xk1   bl1   pchb wen d vdd 0 colper
Xk2   bl2   pchb wen d vdd 0 colper
Xk3   bl3   pchb wen d vdd 0 colper
Xk4   bl4   pchb wen d vdd 0 colper
Xk5   bl5   pchb wen d vdd 0 colper
Xk6   bl6   pchb wen d vdd 0 colper
Xk7   bl7   pchb wen d vdd 0 colper
Xk8   bl8   pchb wen d vdd 0 colper
Xk9   bl9   pchb wen d vdd 0 colper
Xk10  bl10  pchb wen d vdd 0 colper
Xk11  bl11  pchb wen d vdd 0 colper
Xk12  bl12  pchb wen d vdd 0 colper
Xk13  bl13  pchb wen d vdd 0 colper
Xk14  bl14  pchb wen d vdd 0 colper
Xk15  bl15  pchb wen d vdd 0 colper
Cb1   bl1   0 29.6f
Cb2   bl2   0 29.6f
Cb3   bl3   0 29.6f
Cb4   bl4   0 29.6f
Cb5   bl5   0 29.6f
Cb6   bl6   0 29.6f
Cb7   bl7   0 29.6f
Cb8   bl8   0 29.6f
Cb9   bl9   0 29.6f
Cb10  bl10  0 29.6f
Cb11  bl11  0 29.6f
Cb12  bl12  0 29.6f
Cb13  bl13  0 29.6f
Cb14  bl14  0 29.6f
Cb15  bl15  0 29.6f

* VVSS: each drawn row carries its own VVSS line in metal 2 (87 Ohm end to
* end), joined to a trunk at both edges of the array. A load spread along a
* line fed from both ends drops I R / 8 at its middle, so the row's cells sit
* behind 11 Ohm, with 9 Ohm more for the trunks. Then the array's other 225
* cells (about 0.5 fF of source junction each), 60 fF of trunk and the footer,
* awake.
Rvv vvssc vvss 20
Ccells vvss 0 112f
Cgrid vvss 0 60f
Xfoot vvss vdd vdd vdd vdd vdd 0 footer

* The column: driver, 2 fF of wire to the periphery and fifteen idle cells
Xcol bl pchb wen d vdd 0 colper
Cbl bl 0 2f
Xo1  bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo2  bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo3  bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo4  bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo5  bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo6  bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo7  bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo8  bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo9  bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo10 bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo11 bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo12 bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo13 bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo14 bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell
Xo15 bl 0 vdd 0 vdd 0 vdd vvss 0 bitcell

* The row starts at 1, so the first write is 0 over 1 in every cell
.ic v(xcell.q)={vdd} v(xcell.qx)={vdd} v(xcell.qb)=0
.ic v(xr1.q)={vdd} v(xr1.qx)={vdd} v(xr1.qb)=0
.ic v(xr2.q)={vdd} v(xr2.qx)={vdd} v(xr2.qb)=0
.ic v(xr3.q)={vdd} v(xr3.qx)={vdd} v(xr3.qb)=0
.ic v(xr4.q)={vdd} v(xr4.qx)={vdd} v(xr4.qb)=0
.ic v(xr5.q)={vdd} v(xr5.qx)={vdd} v(xr5.qb)=0
.ic v(xr6.q)={vdd} v(xr6.qx)={vdd} v(xr6.qb)=0
.ic v(xr7.q)={vdd} v(xr7.qx)={vdd} v(xr7.qb)=0
.ic v(xr8.q)={vdd} v(xr8.qx)={vdd} v(xr8.qb)=0
.ic v(xr9.q)={vdd} v(xr9.qx)={vdd} v(xr9.qb)=0
.ic v(xr10.q)={vdd} v(xr10.qx)={vdd} v(xr10.qb)=0
.ic v(xr11.q)={vdd} v(xr11.qx)={vdd} v(xr11.qb)=0
.ic v(xr12.q)={vdd} v(xr12.qx)={vdd} v(xr12.qb)=0
.ic v(xr13.q)={vdd} v(xr13.qx)={vdd} v(xr13.qb)=0
.ic v(xr14.q)={vdd} v(xr14.qx)={vdd} v(xr14.qb)=0
.ic v(xr15.q)={vdd} v(xr15.qx)={vdd} v(xr15.qb)=0

* Step governor
* The VVSS peak of a row write lasts about 20 ps within 10 mV of its top, so
* a sine on a capacitor of its own, gated to each write from the word-line
* rise to well past its completion, holds the step near 6 ps there. Elsewhere
* the truncation error sets the step.
Vgate gate 0 pwl(0 0 4.9n 0 5n 1 7.5n 1 7.6n 0 24.9n 0 25n 1 27.5n 1 27.6n 0)
Bgov  gov  0 V = v(gate) * sin(6.283185307 * 14e9 * time)
Cgov  gov  0 1p

.control
save v(vdd) v(wlf) v(xcell.q) v(xcell.qb) v(vvssc)
tran 0.01n 40n 0 0.2n
let vdd = v(vdd)[0]
let vhalf = 0.5 * vdd
let vlow = 0.1 * vdd
let vhigh = 0.9 * vdd

* Settled: within 10% of the supply of the final level
meas tran twl0 when v(wlf)=vhalf rise=1
meas tran tq0 when v(xcell.q)=vlow fall=1
meas tran tqb0 when v(xcell.qb)=vhigh rise=1
meas tran twl1 when v(wlf)=vhalf rise=2
meas tran tq1 when v(xcell.q)=vhigh rise=1 td=20n
meas tran tqb1 when v(xcell.qb)=vlow fall=1 td=20n
meas tran q_end find v(xcell.q) at=39n

let t0 = tq0
if tqb0 > t0
let t0 = tqb0
end
let t1 = tq1
if tqb1 > t1
let t1 = tqb1
end
let w0 = (t0 - twl0) * 1e9
let w1 = (t1 - twl1) * 1e9
let tw = w0
if w1 > tw
let tw = w1
end
let held = q_end / vdd
meas tran vvss_peak max v(vvssc) from=0 to=40n
let bump = vvss_peak * 1000
echo "twrite_ns = $&tw"
echo "twrite0_ns = $&w0"
echo "twrite1_ns = $&w1"
echo "final_q_ratio = $&held"
echo "vvss_bump_mv = $&bump"
.endc
.end
