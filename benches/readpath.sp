madkeep readpath: two columns read 0 and 1 under mismatch, vref window ends
* ------------------------------------------------------------------------------
* readpath.sp      read path margin under mismatch
* ------------------------------------------------------------------------------

.param rsrc=200

Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Control, replica column and sense enable
* ------------------------------------------------------------------------------

* Address, data, write enable and sleep held low
Xctrl clk 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ra0 ra1 ra2 ra3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wphb aphb rphb slp pchb wen sae act
+ dwl dwlb dwas dwasb dras dwlf rbl vref_ctrl vdd 0 ctrl

* Clock, 20 ns period, 10 ns high
Vclk clk_src 0 pwl(0 0 2n 0 2.2n {vdd} 12n {vdd} 12.2n 0 22n 0 22.2n {vdd} 32n {vdd})
Rclk clk_src clk {rsrc}

* Wire loads as in the macro
Cw_rphb  rphb  0 9.6f
Cw_wphb  wphb  0 9.6f
Cw_aphb  aphb  0 9.6f
Cw_slp   slp   0 9.6f
Cw_act   act   0 9.6f
Cw_pchb  pchb  0 16f
Cw_wen   wen   0 16f
Cw_sae   sae   0 16f
Cn_dwl   dwl   0 16f
Rw_dwl   dwl   dwlf 72
Cf_dwl   dwlf  0 16f
Cn_dwlb  dwlb  0 16f
Rw_dwlb  dwlb  dwlb_far 72
Cf_dwlb  dwlb_far 0 16f
Cn_dwas  dwas  0 16f
Rw_dwas  dwas  dwas_far 72
Cf_dwas  dwas_far 0 16f
Cn_dwasb dwasb 0 16f
Rw_dwasb dwasb dwasb_far 72
Cf_dwasb dwasb_far 0 16f
Cw_dras  dras  0 16f
Cw_rbl   rbl   0 21.6f

* Fourteen other row drivers on each phase line, about 5 fF of gate each
Cg_rphb  rphb  0 70f
Cg_wphb  wphb  0 70f
Cg_aphb  aphb  0 70f

* Fourteen other columns on pchb and wen, gate estimate
Cg_pchb  pchb  0 50f
Cg_wen   wen   0 125f

* Reference, a two-column share of the macro's
* All sixteen StrongARMs kick the one vref net at once, so two of them on an
* eighth of its decoupling, fed through eight times the 2 kOhm pin source,
* see the same dip and recovery. The MIM plates inside ctrl sit on their own
* node here.
Vref     vref_src 0 {vdd-0.4}
Rref     vref_src vref 16k
XCref    vref  0 sky130_fd_pr__cap_mim_m3_1 w=20 l=10
Cw_vref  vref  0 7.5f
Rref_ctrl vref_src vref_ctrl 2k

* ------------------------------------------------------------------------------
* Rows a and b, selected in turn
* ------------------------------------------------------------------------------

* Row selects change while the clock is low
Vsela sela_src 0 pwl(0 {vdd} 17n {vdd} 17.2n 0)
Vselb selb_src 0 pwl(0 0 17n 0 17.2n {vdd})
Rsela sela_src sela {rsrc}
Rselb selb_src selb {rsrc}

Xrowa sela vdd wphb aphb rphb act wl_a wlb_a was_a wasb_a ras_a vdd 0 rowdrv
Xrowb selb vdd wphb aphb rphb act wl_b wlb_b was_b wasb_b ras_b vdd 0 rowdrv

* Row wires, the two columns at the far end
Cn_wl_a    wl_a       0          8f
Rw_wl_a    wl_a       wl_a_far   72
Cf_wl_a    wl_a_far   0          8f
Cn_wlb_a   wlb_a      0          8f
Rw_wlb_a   wlb_a      wlb_a_far  72
Cf_wlb_a   wlb_a_far  0          8f
Cn_was_a   was_a      0          8f
Rw_was_a   was_a      was_a_far  72
Cf_was_a   was_a_far  0          8f
Cn_wasb_a  wasb_a     0          8f
Rw_wasb_a  wasb_a     wasb_a_far 72
Cf_wasb_a  wasb_a_far 0          8f
Cn_ras_a   ras_a      0          8f
Rw_ras_a   ras_a      ras_a_far  72
Cf_ras_a   ras_a_far  0          8f
Cn_wl_b    wl_b       0          8f
Rw_wl_b    wl_b       wl_b_far   72
Cf_wl_b    wl_b_far   0          8f
Cn_wlb_b   wlb_b      0          8f
Rw_wlb_b   wlb_b      wlb_b_far  72
Cf_wlb_b   wlb_b_far  0          8f
Cn_was_b   was_b      0          8f
Rw_was_b   was_b      was_b_far  72
Cf_was_b   was_b_far  0          8f
Cn_wasb_b  wasb_b     0          8f
Rw_wasb_b  wasb_b     wasb_b_far 72
Cf_wasb_b  wasb_b_far 0          8f
Cn_ras_b   ras_b      0          8f
Rw_ras_b   ras_b      ras_b_far  72
Cf_ras_b   ras_b_far  0          8f

* The other fourteen M9 gates of each row, seven at each end
* Each device is seven M9 widths wide and must follow M9 if the cell changes.
XMga1 0 ras_a     0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=8.46 ps=8.46
XMga2 0 ras_a_far 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=8.46 ps=8.46
XMgb1 0 ras_b     0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=8.46 ps=8.46
XMgb2 0 ras_b_far 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=8.46 ps=8.46

* ------------------------------------------------------------------------------
* Columns 0 and 1
* ------------------------------------------------------------------------------

* Selected cells: row a holds 0 in column 0, row b holds 0 in column 1
Xa0 bl0 wl_a_far wlb_a_far was_a_far wasb_a_far ras_a_far vdd 0 0 bitcell
Xa1 bl1 wl_a_far wlb_a_far was_a_far wasb_a_far ras_a_far vdd 0 0 bitcell
Xb0 bl0 wl_b_far wlb_b_far was_b_far wasb_b_far ras_b_far vdd 0 0 bitcell
Xb1 bl1 wl_b_far wlb_b_far was_b_far wasb_b_far ras_b_far vdd 0 0 bitcell

* Bitline wire as in the array and fourteen idle cells
Cb0 bl0 0 11.6f
Cb1 bl1 0 11.6f
Xi0_2  bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_3  bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_4  bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_5  bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_6  bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_7  bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_8  bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_9  bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_10 bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_11 bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_12 bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_13 bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_14 bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi0_15 bl0 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_2  bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_3  bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_4  bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_5  bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_6  bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_7  bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_8  bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_9  bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_10 bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_11 bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_12 bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_13 bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_14 bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell
Xi1_15 bl1 0 vdd 0 vdd 0 vdd 0 0 bitcell

* Precharge, write driver and sense amplifier
Xcol0 bl0 pchb wen dq0 vdd 0 colper
Xcol1 bl1 pchb wen dq1 vdd 0 colper
Xsa0  bl0 vref sae q0 slp vdd 0 sa
Xsa1  bl1 vref sae q1 slp vdd 0 sa
Cq0   q0 0 20f
Cq1   q1 0 20f

* Fourteen other sense amplifiers on sae, matched to their rising edge
Cg_sae sae 0 60f

* ------------------------------------------------------------------------------
* Stored states
* ------------------------------------------------------------------------------

* Every idle cell holds 0, so its read stack leaks from a bitline reading 1.
* Each output latch starts opposite to its first read.
.ic v(xa0.q)=0 v(xa0.qx)=0 v(xa0.qb)={vdd}
.ic v(xa1.q)={vdd} v(xa1.qx)={vdd} v(xa1.qb)=0
.ic v(xb0.q)={vdd} v(xb0.qx)={vdd} v(xb0.qb)=0
.ic v(xb1.q)=0 v(xb1.qx)=0 v(xb1.qb)={vdd}
.ic v(xi0_2.qb)={vdd} v(xi0_3.qb)={vdd} v(xi0_4.qb)={vdd} v(xi0_5.qb)={vdd}
+ v(xi0_6.qb)={vdd} v(xi0_7.qb)={vdd} v(xi0_8.qb)={vdd} v(xi0_9.qb)={vdd}
+ v(xi0_10.qb)={vdd} v(xi0_11.qb)={vdd} v(xi0_12.qb)={vdd} v(xi0_13.qb)={vdd}
+ v(xi0_14.qb)={vdd} v(xi0_15.qb)={vdd}
.ic v(xi1_2.qb)={vdd} v(xi1_3.qb)={vdd} v(xi1_4.qb)={vdd} v(xi1_5.qb)={vdd}
+ v(xi1_6.qb)={vdd} v(xi1_7.qb)={vdd} v(xi1_8.qb)={vdd} v(xi1_9.qb)={vdd}
+ v(xi1_10.qb)={vdd} v(xi1_11.qb)={vdd} v(xi1_12.qb)={vdd} v(xi1_13.qb)={vdd}
+ v(xi1_14.qb)={vdd} v(xi1_15.qb)={vdd}
.ic v(xsa0.hold)={vdd} v(xsa0.holdb)=0
.ic v(xsa1.hold)=0 v(xsa1.holdb)={vdd}

* ------------------------------------------------------------------------------
* Step governor
* ------------------------------------------------------------------------------

* A sine on a capacitor of its own, gated to 4 ns from each rising
* clock edge, holds the step near 50 ps across sense enable, where a longer
* step lets the StrongARM regenerate inside it. Elsewhere the truncation error
* sets the step.
Vgate gate 0 pwl(0 0 2.1n 0 2.2n 1 6.2n 1 6.3n 0 22.1n 0 22.2n 1 26.2n 1 26.3n 0)
Bgov  gov  0 V = v(gate) * sin(6.283185307 * 5e9 * time)
Cgov  gov  0 1p

.control
set num_threads=1

* Tolerance as in the macro testbench. Direct Newton fails from the stored
* states and the operating point ends in gmin stepping, so it starts there.
option reltol=2e-3 noopiter
save v(vdd) v(sae) v(vref) v(bl0) v(bl1) v(q0) v(q1) v(ras_a_far) v(ras_b_far)
let vrail = @vdd[dc]
set rail = "$&vrail"

* ------------------------------------------------------------------------------
* Nominal vref, rows a then b
* ------------------------------------------------------------------------------

* Steps of 0.5 ns between the reads moved the second read's swing by 6 mV.
tran 10p 30n 0 0.2n
let vhalf = vrail / 2

* Sense enable against the far end of each read select
meas tran tsa when v(sae)=vhalf rise=1
meas tran tsb when v(sae)=vhalf rise=2
meas tran tra when v(ras_a_far)=vhalf rise=1
meas tran trb when v(ras_b_far)=vhalf rise=1

* Bitlines and vref at sense enable
meas tran bl0a find v(bl0) when v(sae)=vhalf rise=1
meas tran bl1a find v(bl1) when v(sae)=vhalf rise=1
meas tran vra  find v(vref) when v(sae)=vhalf rise=1
meas tran bl0b find v(bl0) when v(sae)=vhalf rise=2
meas tran bl1b find v(bl1) when v(sae)=vhalf rise=2
meas tran vrb  find v(vref) when v(sae)=vhalf rise=2

* Outputs before the next edge
meas tran q0a find v(q0) at=11.5n
meas tran q1a find v(q1) at=11.5n
meas tran q0b find v(q0) at=29.5n
meas tran q1b find v(q1) at=29.5n
let errors = (q0a gt vhalf) + (q1a lt vhalf) + (q0b lt vhalf) + (q1b gt vhalf)

* Swing past vref at sense enable, each side
let zero = vra - bl0a
if vrb - bl1b < zero
  let zero = vrb - bl1b
end
let one = bl1a - vra
if bl0b - vrb < one
  let one = bl0b - vrb
end
let margin = zero
if one < margin
  let margin = one
end
let zero_mv = zero * 1e3
let one_mv = one * 1e3
let margin_mv = margin * 1e3
let delay = tsa - tra
if tsb - trb < delay
  let delay = tsb - trb
end
let delay_ns = delay * 1e9
echo "read_errors = $&errors"
echo "margin_mv = $&margin_mv"
echo "margin_zero_mv = $&zero_mv"
echo "margin_one_mv = $&one_mv"
echo "ras_to_sae_ns = $&delay_ns"

* ------------------------------------------------------------------------------
* Window ends, row a only
* ------------------------------------------------------------------------------

* One read flips both outputs, column 0 to 0 and column 1 to 1.
foreach drop 0.5 0.3
  let vsrc = $rail - $drop
  alter Vref dc = $&vsrc
  tran 10p 12n 0 0.5n
  let vhalf = vrail / 2
  meas tran bl0a find v(bl0) when v(sae)=vhalf rise=1
  meas tran bl1a find v(bl1) when v(sae)=vhalf rise=1
  meas tran vra  find v(vref) when v(sae)=vhalf rise=1
  meas tran q0a find v(q0) at=11.5n
  meas tran q1a find v(q1) at=11.5n
  let errors = (q0a gt vhalf) + (q1a lt vhalf)
  let zero_mv = (vra - bl0a) * 1e3
  let one_mv = (bl1a - vra) * 1e3
  if $drop > 0.45
    echo "read_errors_vref_lo = $&errors"
    echo "margin_zero_vref_lo_mv = $&zero_mv"
  else
    echo "read_errors_vref_hi = $&errors"
    echo "margin_one_vref_hi_mv = $&one_mv"
  end
end
.endc
.end
