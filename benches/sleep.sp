madkeep sleep: whole macro asleep holding the checkerboard
* ------------------------------------------------------------------------------
* sleep.sp         supply current in sleep
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/asleep.spice

* Settled sleep
* An operating point of the whole sleeping macro falls back on gmin stepping and
* lands on a false solution that has lost the pattern, so the macro starts
* awake, holding the pattern from the nodesets, and sleeps at 10 ns for 20 ms,
* twice the settling time of the footer. The current is averaged over the last
* 2 ms, and the drift of VVSS over the second half shows that it has settled.
* The step is left to the truncation error up to 200 us, and VVSS is taken at
* the end rather than as the largest, because it can overshoot by millivolts.
.control
save v(vdd) i(vdd) v(xdut.vvss)
tran 1n 20m 0 200u
let vdd = v(vdd)[0]
meas tran iavg avg i(vdd) from=18m to=20m
meas tran vhalf find v(xdut.vvss) at=10m
meas tran vend find v(xdut.vvss) at=20m
let current = -iavg * 1e9
let drift = (vend - vhalf) * 1000
let retained = (vdd - vend) * 1000
echo "current_na = $&current"
echo "vvss_drift_mv = $&drift"
echo "retained_mv = $&retained"
.endc
.end
