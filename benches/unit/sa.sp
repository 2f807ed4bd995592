sa unit bench: sense delay, offset, kickback, sleep current
* ------------------------------------------------------------------------------
* sa.sp            StrongARM sense amplifier on one bitline
* ------------------------------------------------------------------------------

* Supply and reference
Vsupply vdd 0 {vdd}
Vref    vref_src 0 {vdd-0.4}
Rvref   vref_src vref_net 1k
Cvref   vref_net 0 60f
Vkick   vref_net vref 0

* Bitline, stepped before each read and then ramped across vref
* Reads 0 to 7 at 5 ns + 10 ns * k: -0.2, +0.2, -0.2, vdd, -0.2, +0.05, +0.2, -0.05 V
* Reads 8 to 28 sample a ramp from -50 to +50 mV about vref, 5 mV a read.
Vbl bl_src 0 pwl(0 {vdd-0.6}  11n {vdd-0.6}  11.1n {vdd-0.2}  21n {vdd-0.2}
+  21.1n {vdd-0.6}  31n {vdd-0.6}  31.1n {vdd}  41n {vdd}  41.1n {vdd-0.6}
+  51n {vdd-0.6}  51.1n {vdd-0.35}  61n {vdd-0.35}  61.1n {vdd-0.2}
+  71n {vdd-0.2}  71.1n {vdd-0.45}  85n {vdd-0.45}  285n {vdd-0.35}
+  290n {vdd-0.35}  290.1n {vdd})
Rbl bl_src bl 1k
Cbl bl 0 40f

* Sense enable, 29 reads, and sleep
Vsae   sae_src 0 pulse(0 {vdd} 5n 100p 100p 2.9n 10n 29)
Vsleep sleep_src 0 pwl(0 0  300n 0  300.1n {vdd})
Rsae   sae_src sae 1k
Rsleep sleep_src sleep 1k

* Device under test and its next stage
Xsa bl vref sae q sleep vdd 0 sa
Cq  q 0 20f

.ic v(xsa.hold)=0
.nodeset v(xsa.holdb)=0
.save v(q) v(sae) v(vdd) v(vref_net) v(xsa.hold) i(Vkick) i(Vsupply)

.control
tran 5p 300n
let vrail = v(vdd)[0]
let vhalf = vrail/2

* Delay from sae to q
meas tran t_q1   trig v(sae) val=$&vhalf rise=1 td=14n targ v(q) val=$&vhalf rise=1 td=14n
meas tran t_q0   trig v(sae) val=$&vhalf rise=1 td=24n targ v(q) val=$&vhalf fall=1 td=24n
meas tran t_qvdd trig v(sae) val=$&vhalf rise=1 td=34n targ v(q) val=$&vhalf rise=1 td=34n

* Decisions at +/-50 mV
meas tran q_p50 find v(q) at=57.5n
meas tran q_m50 find v(q) at=77.5n

* Offset from the first read of the ramp that gives 1
meas tran t_flip when v(q)=$&vhalf rise=1 td=80n

* Kickback into vref during read 1
meas tran kick_q integ i(Vkick) from=15n to=15.5n
meas tran vref_min min v(vref_net) from=14.5n to=18n
meas tran vref_max max v(vref_net) from=14.5n to=18n


let sense1_ns    = t_q1*1e9
let sense0_ns    = t_q0*1e9
let sense_vdd_ns = t_qvdd*1e9
let decision_p50 = q_p50 gt vhalf
let decision_m50 = q_m50 lt vhalf
let read_flip    = floor((t_flip - 85e-9)/10e-9)
let offset_mv    = -50 + 5*read_flip - 2.5
let kick_fc      = kick_q*1e15
let vref_kick_mv = (vref_max - vref_min)*1e3
echo "sense1_ns = $&sense1_ns"
echo "sense0_ns = $&sense0_ns"
echo "sense_vdd_ns = $&sense_vdd_ns"
echo "decision_p50 = $&decision_p50"
echo "decision_m50 = $&decision_m50"
echo "offset_mv = $&offset_mv"
echo "kick_fc = $&kick_fc"
echo "vref_kick_mv = $&vref_kick_mv"

* Supply current in sleep, DC with the latch holding 1
* An operating point is used because floating stack nodes settle on
* subthreshold currents, in log time, long after the transient ends.
let vsleep = vrail
alter Vsleep dc=$&vsleep
alter Vbl dc=$&vsleep
alter Vsae dc=0
op
let sleep_pa     = -i(Vsupply)*1e12
let sleep_hold_v = v(xsa.hold)
let sleep_q_v    = v(q)
echo "sleep_pa = $&sleep_pa"
echo "sleep_hold_v = $&sleep_hold_v"
echo "sleep_q_v = $&sleep_q_v"
.endc
.end
