madkeep sleep_pattern: settled VVSS of the sleeping macro against the stored data
* ------------------------------------------------------------------------------
* sleep_pattern.sp settled VVSS for all zeros, all ones and the checkerboard
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/asleep.spice

* Settled sleep of each fill
* The bitlines are held at VDD in sleep, so no cell holding 0 can leak from
* VVSS into a bitline past the clamp, and VVSS must not depend on the data.
* Each run starts awake with the fill from the nodesets, sleeps at 10 ns and
* is held for 20 ms, twice the settling time of the footer; VVSS at the end
* is its settled value. The step is left to the truncation error up to
* 200 us, because VVSS moves by microvolts over each late step. The settled
* value is taken at the end, not as the largest, because VVSS can overshoot
* by millivolts on its way there.
.control
save v(xdut.vvss)
alterparam fill=0
reset
tran 1n 20m 0 200u
meas tran x find v(xdut.vvss) at=20m
set vzeros = "$&x"
alterparam fill=1
reset
tran 1n 20m 0 200u
meas tran x find v(xdut.vvss) at=20m
set vones = "$&x"
alterparam fill=-1
reset
tran 1n 20m 0 200u
meas tran x find v(xdut.vvss) at=20m
set vchecker = "$&x"

let vmax = $vzeros
let vmin = $vzeros
if $vones gt vmax
let vmax = $vones
end
if $vones lt vmin
let vmin = $vones
end
if $vchecker gt vmax
let vmax = $vchecker
end
if $vchecker lt vmin
let vmin = $vchecker
end
let spread = (vmax - vmin) * 1000
echo "vvss_zeros_v = $vzeros"
echo "vvss_ones_v = $vones"
echo "vvss_checker_v = $vchecker"
echo "vvss_spread_mv = $&spread"
.endc
.end
