# madkeep

madkeep is a 256-bit retention SRAM hard macro on SKY130 for the always-on domain of a
power-management chip. It stores 16 words of 16 bits of trim and configuration data and
keeps them through sleep on a raised virtual ground, with a sleep-current limit of 40 nA.
It uses the kit's 1.8 V devices only and runs from 1.62 to 1.98 V over 0 to 70 C.

The cell is a transmission-gate 10T cell. A write-assist transmission gate (T1, WAS/WASB)
opens the latch loop during a write, a transmission-gate access device (T2, WL/WLB) writes
the floating node without a ratio fight, and a separate read stack (RAS and the stored node)
discharges the bitline without touching the storage nodes, so read margin equals hold
margin. In sleep the inverter sources sit on VVSS, which a trimmed stack of diode-connected
NMOS lifts towards VDD until it carries the array's own leakage.

## 1. Block diagram

```
 clk a[3:0] d[15:0] we sleep          trim[2:0]            vref
   |     |     |     |   |                |                  |
 +-v-----v-----v-----v---v---+            |                  |
 | ctrl: registers, phases,  |--- act ----+----------+       |
 | dummy row, replica, vref  |<----------------------|-------+
 | decoupling                |                       |
 +--+---------+---------+----+                       |
    |         |         | pchb wen sae               |
 +--v------+  |   +-----v------------------+         |
 | predec  |  |   | colper x16: precharge, |         |
 | x2      |  |   | write driver           |         |
 +--+------+  |   +-----+------------------+         |
    |         |         | bl[15:0]                   |
 +--v------+  |   +-----v------------------+   +-----v--------------+
 | rowdrv  |--+-->| array 16 x 16 bitcell  |-->| footer: switch and |
 | x16     |      | (VDD, VVSS, VSS)       |   | clamp legs base,   |
 +---------+      +-----+------------------+   | 1x, 2x, 4x         |
                        |                      +--------------------+
                  +-----v------------------+
                  | sa x16: StrongARM,     |--> q[15:0]
                  | SR latch               |
                  +------------------------+
```

## 2. Results

The table gives the figures measured so far against the specification's limits. All come
from the schematic with estimated wire loads; nothing is drawn or extracted yet. Each names
the run that made it; "signoff sim" stands for `signoff sim signoff/madkeep.toml`.

| Figure | Condition | Value | Limit | Run |
|---|---|---|---|---|
| Bits wrong after write, sleep at code 7, wake and read (both patterns) | tt, 1.8 V, 27 C | 0 of 512 | 0 | signoff run signoff/madkeep.toml --only spec |
| VRET at wake, code 7 | tt, 1.8 V, 27 C | 0.776 V | | same run |
| VVSS at wake against its settled value | tt, 1.8 V, 27 C | 5.0 mV | 10 mV (row sleep_settled, at the trimmed code) | same run |
| Read access from the clock edge | ss, 1.62 V, 0 C / 70 C | 3.29 / 3.36 ns | 10 ns (stretch 6 ns) | signoff sim access --corner ss --samples 0 |
| RAS to sense enable | ss, 1.62 V, 0 C / 70 C | 0.97 / 1.08 ns | | same run |
| vref dip at sense, all columns reading 0 | ss, 1.62 V, 0 C / 70 C | 5.3 / 5.6 mV | | same run |
| Write time from word-line rise, worst of 40 samples at each temperature | ss, 1.62 V, 0 C and 70 C | 0.69 ns | 5 ns | signoff run signoff/madkeep.toml --only spec |
| Active hold SVNM, minimum of 40 samples at each corner | tt, ss, ff, sf, fs at 1.62 V | 470 mV (at sf) | 400 mV | signoff run signoff/madkeep.toml --only spec |
| Sleep supply current, code 7 (untrimmed) | tt, 1.8 V, 27 C | 6.6 nA | 40 nA (stretch 15 nA) | signoff sim sleep --corner tt --samples 0 |
| Spread of settled VVSS over all zeros, all ones and the checkerboard, code 7 | tt, 1.8 V, 27 C / fs, 1.62 V, 70 C | 11.4 / 35.2 mV | 10 mV (own row, unmet) | signoff sim sleep_pattern --corner tt,fs --samples 0 |
| Transistors in the macro | | 3,965 | 4,000 | python3 scripts/count_devices.py |

The sleep current above is taken at code 7, the strongest clamp, which bounds the trimmed
current from above; the specification's row asks for the trimmed code and stays open until
the trim search exists. The retained voltage of each clamp code at every corner comes from
the footer design run in runs/vret (runs/vret/vret.md), whose operating points are not yet
resolved to femtoamperes and are marked there.

The final transient of the whole-macro testbench (write, sleep, wake and read of both
patterns) took 211 s of processor time in the spec run above, inside the 4 core-minute
budget. The whole testbench, with parsing and the two settling transients that fix the sleep
lengths, took 6.0 minutes when run alone with `signoff sim`. CI (.ci/run on a clean clone) took 662 s
of wall time on an 8-core machine and 30.7 core-minutes, of which the planted fault's rerun
of the macro testbench took 292 s.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine with the PDK, ngspice and signoff installed:

| Command | What it does |
|---|---|
| `make macro` | Installs the Python packages and runs the main job, the whole macro at the typical corner |
| `make test` | Installs the Python packages, runs pytest, runs `signoff run` whole on each configuration in signoff/ and prints signoff/pending |

CI (.ci/run) calls `make test`.

signoff is a tool this project needs: it holds every figure to the specification's limits
in signoff/madkeep.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which also lists
the parts of the specification that are not built yet.

## 4. Layout of the project

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit for each leaf (bitcell, predec, rowdrv, colper, sa, footer, ctrl); array.spice and madkeep.spice are generated by scripts/gen_netlists.py |
| benches/ | ngspice testbenches; macro.sp, access.sp and include/pattern.spice are generated by scripts/gen_benches.py |
| benches/unit/ | Unit testbenches of the column and the sense amplifier, outside CI |
| madkeep/ | The N-curve extractor (SVNM, SINM, WTV, WTI) |
| runs/vret/ | Design run of the footer: VRET per code and corner, with its generator |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | Design review table and design notes |
