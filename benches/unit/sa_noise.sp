sa_noise unit bench: input-referred noise of the StrongARM at balance
* ------------------------------------------------------------------------------
* sa_noise.sp      StrongARM input-referred noise estimate
* ------------------------------------------------------------------------------

* KLU gives wrong noise results in ngspice, so this deck uses the sparse solver.
.options sparse

* Supply and balanced inputs at the level of vref
Vsupply vdd 0 {vdd}
Vref    vref 0 {vdd-0.4}
Vbl     bl   0 dc {vdd-0.4} ac 1
Vsae    sae  0 {vdd}
Vsleep  sleep 0 0

* Device under test and its next stage
Xsa bl vref sae q sleep vdd 0 sa
Cq  q 0 20f

* Integration phase held as a DC point
* Early in a decision both outputs are still near VDD while the input pair
* steers the tail current. Noiseless 500 Ohm loads hold them there, 30 to
* 80 mV below VDD, so the input pair and the latch NMOS run at that bias.
Rholdb vdd xsa.outb 500 noisy=0
Rholdr vdd xsa.outr 500 noisy=0

* ngspice has no periodic noise analysis and its devices make no noise in a
* transient, so the StrongARM is linearised at this point and the figure is
* an estimate. The band ends at 20 GHz, the noise bandwidth of a 25 ps
* integration. A longer integration narrows the band, so the figure errs high.
.control
set num_threads=1

* Balance point
op
let balance_mv = (v(xsa.outb) - v(xsa.outr)) * 1e3
let drop_mv = (v(vdd) - v(xsa.outb)) * 1e3
echo "balance_mv = $&balance_mv"
echo "output_drop_mv = $&drop_mv"

* Noise referred to bl
noise v(xsa.outb, xsa.outr) Vbl dec 20 1k 20G

* Point 120 of the sweep is 1 GHz
setplot noise1
let density_nv = inoise_spectrum[120] * 1e9
echo "noise_density_1ghz_nv = $&density_nv"
setplot noise2
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
