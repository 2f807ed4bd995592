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
* Each line: 8 fF of wire and 15 other cells' gates (15 fF) at the driver end,
* 72 Ohm of wire, 8 fF at the far end
Xrow vdd vdd wphb aphb rphb act wl wlb was wasb ras vdd 0 rowdrv
Cn1 wl 0 23f
Cn2 wlb 0 23f
Cn3 was 0 23f
Cn4 wasb 0 23f
Rw1 wl wlf 72
Rw2 wlb wlbf 72
Rw3 was wasf 72
Rw4 wasb wasbf 72
Cf1 wlf 0 8f
Cf2 wlbf 0 8f
Cf3 wasf 0 8f
Cf4 wasbf 0 8f
Xcell bl wlf wlbf wasf wasbf ras vdd 0 0 bitcell

* The column: driver, 13.6 fF of bitline wire and fifteen idle cells
Xcol bl pchb wen d vdd 0 colper
Cbl bl 0 13.6f
Xo1  bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo2  bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo3  bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo4  bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo5  bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo6  bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo7  bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo8  bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo9  bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo10 bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo11 bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo12 bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo13 bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo14 bl 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xo15 bl 0 vdd 0 vdd 0 vdd 0 0 bitcell

* The cell starts at 1, so the first write is 0 over 1
.ic v(xcell.q)={vdd} v(xcell.qx)={vdd} v(xcell.qb)=0

.control
save v(vdd) v(wlf) v(xcell.q) v(xcell.qb)
tran 0.01n 40n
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
echo "twrite_ns = $&tw"
echo "twrite0_ns = $&w0"
echo "twrite1_ns = $&w1"
echo "final_q_ratio = $&held"
.endc
.end
