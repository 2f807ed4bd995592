* ------------------------------------------------------------------------------
* asleep.spice     whole macro asleep, pins in their sleep state
* ------------------------------------------------------------------------------
* Shared by the sleep testbenches, which set pat, fill and vns and run it.

.include $ROOT/spice/madkeep.spice
.include $ROOT/spice/array.spice
.include $ROOT/benches/include/pattern.spice

.param rsrc=200 pat=0 fill=-1 vns=0 code=7

* The footer sets VVSS with picoamperes at the cold corners, so the default
* gmin of 1 pS across every junction would move it; it is lowered here.
* Gear integration, because trapezoidal steps of microseconds ring on the
* supply current.
.options gmin=1e-18 method=gear

Vdd vdd 0 {vdd}
Xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ we sleep trim0 trim1 trim2 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+ q14 q15 vdd 0 madkeep

* Pins in their sleep state: clock, address, data and write enable low
Rclk clk 0 {rsrc}
Ra0 a0 0 {rsrc}
Ra1 a1 0 {rsrc}
Ra2 a2 0 {rsrc}
Ra3 a3 0 {rsrc}
Rwe we 0 {rsrc}
Rd0 d0 0 {rsrc}
Rd1 d1 0 {rsrc}
Rd2 d2 0 {rsrc}
Rd3 d3 0 {rsrc}
Rd4 d4 0 {rsrc}
Rd5 d5 0 {rsrc}
Rd6 d6 0 {rsrc}
Rd7 d7 0 {rsrc}
Rd8 d8 0 {rsrc}
Rd9 d9 0 {rsrc}
Rd10 d10 0 {rsrc}
Rd11 d11 0 {rsrc}
Rd12 d12 0 {rsrc}
Rd13 d13 0 {rsrc}
Rd14 d14 0 {rsrc}
Rd15 d15 0 {rsrc}
Vsleep sleep_src 0 pwl(0 0 10n 0 10.2n {vdd})
Rsleep sleep_src sleep {rsrc}
Vtrim0 trim0_src 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Rtrim0 trim0_src trim0 10k
Vtrim1 trim1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Rtrim1 trim1_src trim1 10k
Vtrim2 trim2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Rtrim2 trim2_src trim2 10k
Vref vref_src 0 {vdd-0.4}
Rref vref_src vref 2k
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f
Cq4 q4 0 20f
Cq5 q5 0 20f
Cq6 q6 0 20f
Cq7 q7 0 20f
Cq8 q8 0 20f
Cq9 q9 0 20f
Cq10 q10 0 20f
Cq11 q11 0 20f
Cq12 q12 0 20f
Cq13 q13 0 20f
Cq14 q14 0 20f
Cq15 q15 0 20f
