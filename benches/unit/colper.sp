colper unit bench: write both ways, precharge, overlap, sleep leakage
* ------------------------------------------------------------------------------
* colper.sp        column periphery into one bitline load
* ------------------------------------------------------------------------------

* Supply
Vsupply vdd 0 {vdd}

* Inputs through 1 kOhm with 100 ps edges
Vpchb pchb_src 0 pwl(0 0  2n 0  2.1n {vdd}  20n {vdd}  20.1n 0  25n 0  25.1n {vdd}
+                    30n {vdd}  30.1n 0)
Vwen  wen_src  0 pwl(0 0  5n 0  5.1n {vdd}  8n {vdd}  8.1n 0  10n 0  10.1n {vdd}
+                    13n {vdd}  13.1n 0  15n 0  15.1n {vdd}  18n {vdd}  18.1n 0
+                    27n 0  27.1n {vdd}  30.3n {vdd}  30.4n 0)
Vd    d_src    0 pwl(0 {vdd}  3n {vdd}  3.1n 0  8.5n 0  8.6n {vdd}  13.5n {vdd}
+                    13.6n 0)
Rpchb pchb_src pchb 1k
Rwen  wen_src  wen  1k
Rd    d_src    d    1k

* Device under test and bitline load
Xcol bl pchb wen d vdd 0 colper
Cbl  bl 0 40f

.ic v(bl)=0
.save v(bl) v(wen) v(pchb) v(vdd) i(Vsupply)

.control
tran 5p 35n
let vrail = v(vdd)[0]
let vhalf = vrail/2
let vlow  = 0.1*vrail
let vhigh = 0.9*vrail
let vfull = vrail-0.05

* Write 0 from a precharged bitline
meas tran t_w0 trig v(wen) val=$&vhalf rise=1 targ v(bl) val=$&vlow fall=1 td=4n
* Write 1 from a discharged bitline
meas tran t_w1 trig v(wen) val=$&vhalf rise=2 targ v(bl) val=$&vhigh rise=1 td=9n
* Precharge from 0 V to within 50 mV of the rail
meas tran t_pre trig v(pchb) val=$&vhalf fall=1 td=19n targ v(bl) val=$&vfull rise=1 td=19n
* Overlap of precharge and an active write of 0
meas tran bl_overlap max v(bl) from=30.2n to=30.3n
meas tran i_overlap max i(Vsupply) from=30n to=30.5n
let write0_ns      = t_w0*1e9
let write1_ns      = t_w1*1e9
let precharge_ns   = t_pre*1e9
let overlap_bl_mv  = bl_overlap*1e3
let overlap_peak_ua = -i_overlap*1e6
echo "write0_ns = $&write0_ns"
echo "write1_ns = $&write1_ns"
echo "precharge_ns = $&precharge_ns"
echo "overlap_bl_mv = $&overlap_bl_mv"
echo "overlap_peak_ua = $&overlap_peak_ua"

* Sleep leakage, DC with pchb and wen low, for both data levels
* An operating point is used because stack nodes left floating by the
* transient take microseconds to leak back to their DC levels.
alter Vpchb dc=0
alter Vwen dc=0
alter Vd dc=0
op
let sleep_d0_pa = -i(Vsupply)*1e12
let sleep_bl_d0_v = v(bl)
echo "sleep_d0_pa = $&sleep_d0_pa"
echo "sleep_bl_d0_v = $&sleep_bl_d0_v"
let vsleep = v(vdd)
alter Vd dc=$&vsleep
op
let sleep_d1_pa = -i(Vsupply)*1e12
let sleep_bl_d1_v = v(bl)
echo "sleep_d1_pa = $&sleep_d1_pa"
echo "sleep_bl_d1_v = $&sleep_bl_d1_v"
.endc
.end
