madkeep sleep: whole macro asleep at code 7 holding the checkerboard
* ------------------------------------------------------------------------------
* sleep.sp         supply current in sleep at code 7
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/asleep.spice

* Settled sleep
* An operating point of the whole sleeping macro falls back on gmin stepping and
* lands on a false solution that has lost the pattern, so the macro starts
* awake, holding the pattern from the nodesets, and sleeps at 10 ns for 100 s.
* The current is averaged over the last 10 s, and the drift of VVSS over the
* second half of the run shows that it has settled.
.control
save v(vdd) i(vdd) v(xdut.vvss)
tran 1n 100 0 1
let vdd = v(vdd)[0]
meas tran iavg avg i(vdd) from=90 to=100
meas tran vhalf find v(xdut.vvss) at=50
let vend = vecmax(v(xdut.vvss))
let current = -iavg * 1e9
let drift = (vend - vhalf) * 1000
let retained = (vdd - vend) * 1000
echo "current_na = $&current"
echo "vvss_drift_mv = $&drift"
echo "retained_mv = $&retained"
.endc
.end
