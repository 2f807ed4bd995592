# madkeep

madkeep is a 256-bit retention SRAM hard macro on SKY130 for the always-on domain of a
power-management chip. It stores 16 words of 16 bits of trim and configuration data and
keeps them through sleep on a raised virtual ground, with a sleep-current limit of 40 nA.
It uses the kit's 1.8 V devices only and runs from 1.62 to 1.98 V over 0 to 70 C.

The cell is a transmission-gate 10T cell. A write-assist transmission gate (T1, WAS/WASB)
opens the latch loop during a write, a transmission-gate access device (T2, WL/WLB) writes
the floating node without a ratio fight, and a separate read stack (RAS and the stored node)
discharges the bitline without touching the storage nodes, so read margin equals hold
margin. In sleep the inverter sources sit on VVSS. The footer sets VVSS with currents of its
own: a bleed of diode-connected NMOS from VDD into VVSS, enabled only in sleep and weighted by
the complement of the trim code, against a binary-weighted clamp of diode-connected NMOS from
VVSS to ground. Both stacks are the same device kind, so a common threshold shift cancels and
the retained voltage VRET = VDD - VVSS follows the ratio of the two stacks.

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
 | rowdrv  |--+-->| array 16 x 16 bitcell  |-->| footer: switch,    |
 | x16     |      | (VDD, VVSS, VSS)       |   | bleed (sleep only),|
 +---------+      +-----+------------------+   | clamp legs         |
                        |                      +--------------------+
                  +-----v------------------+
                  | sa x16: StrongARM,     |--> q[15:0]
                  | SR latch               |
                  +------------------------+
```

## 2. Operation limits

The clock period must be at least 10 ns, with each phase at least 5 ns. After sleep falls,
the first rising clock edge may follow no sooner than 20 ns (t_wake). The reference vref is a
static pin, nominally VDD - 0.4 V, and the read path reads correctly from VDD - 0.5 V to
VDD - 0.3 V. The trim code is static; code 7 is the strongest clamp (highest VRET).

The macro and access testbenches run at exactly these limits (10 ns clock, first edge 20 ns
after wake, vref at VDD - 0.4 V through 2 kOhm). The macro was also run once at a 20 ns and a
100 ns clock at the typical corner, outside CI, with no bit wrong and no unchecked bit
(`signoff sim` of the macro testbench generated with those periods, at commit 9fe6862, with
the first cut of the bleed footer; runs/clock/run_clock.py repeats it).

## 3. Results

The table gives each figure against the specification's limit, with the corners and the run
that made it. The bitcell is the extracted layout (capacitance only) in every testbench;
the periphery, the footer and the wire loads outside the array are schematic. "CI" is
`signoff run signoff/madkeep.toml` as `make test` calls it, on a clean clone of commit
aa11342.

| Figure | Condition | Value | Limit | Netlist | Run |
|---|---|---|---|---|---|
| Bits wrong, both patterns, code 7 (function_typ) | tt, 1.8 V, 27 C | 0 of 512 | 0 | extracted cell | CI |
| Bits wrong, both patterns, trimmed code (function) | five corners, 1.62 and 1.98 V, 0 and 70 C | 0 at every point | 0 | extracted cell | CI |
| Trimmed code of the corner chip (27 C, 1.62 V) | tt, ss, ff, sf, fs | 4, 3, 4, 7, 3 | | extracted cell | CI (macro_trim) |
| VRET at the trimmed code, nominal | all 20 function points | 326 to 845 mV | | extracted cell | CI (macro_trim) |
| VVSS at wake against its operating point (sleep_settled) | all 20 function points | 0.00 to 0.59 mV | 10 mV | extracted cell | CI |
| VVSS at the first clock edge, 20 ns after wake | all 20 function points | 0.0 to 0.1 mV | 50 mV (own row) | extracted cell | CI |
| VVSS within 10 mV of its operating point after sleep entry, trimmed code | five corners, 0 C, 1.62 V | 7.55 ms (ss) | 10 ms | extracted cell | runs/vret/vret.md |
| Sleep supply current, trimmed code 4 | tt, 1.8 V, 27 C | 12.57 nA | 40 nA (stretch 15 nA) | extracted cell | CI (sleep_trim) |
| Settled VVSS spread over all zeros, all ones, checkerboard, code 7 | tt / fs | 0.00 / 0.07 mV | 10 mV (own row) | extracted cell | CI |
| Read access from the clock edge, 10 ns clock | ss, 1.62 V, 0 / 70 C | 3.81 / 3.77 ns | 10 ns (stretch 6 ns) | extracted cell | CI |
| Read errors, read path, vref at VDD - 0.4, - 0.5 and - 0.3 V, 40 samples | ss and ff, 0 and 70 C | 0 | 0 (own rows) | extracted cell | CI |
| Bitline swing past vref at sense enable, 40 samples | ss and ff, 0 and 70 C | 295 mV worst | 200 mV (own row) | extracted cell | CI |
| Read errors with mismatch, access testbench, 8 samples | ss, 1.62 V, 0 and 70 C | 0 (tacc 3.38 to 3.49 ns) | | schematic cell | signoff sim access --corner ss --samples 8, recorded |
| Write time from word-line rise, 40 samples | ss, 1.62 V, 0 and 70 C | 1.17 ns | 5 ns | extracted cell | CI |
| VVSS bump of a whole-row write | ff, 1.98 V, 70 C | 129 mV | 150 mV (own row) | extracted cell | CI |
| Active hold SVNM, 40 samples at each corner | five corners, 1.62 V | 470 mV | 400 mV | extracted cell | CI |
| Hold SVNM of the drawn cell alone, nominal | five corners, 1.62 V | 504 mV (sf) | 400 mV | extracted cell | CI (signoff/bitcell.toml) |
| Sleep SVNM at the trimmed code, worst of 0 and 70 C, 40 samples | tt, ss, ff, sf, fs, 1.62 V | 92.8, 91.0, 74.9, 110.8, 160.8 mV | 60 mV | extracted cell | CI (retention) |
| The same at 1.98 V, 40 samples | tt, ss, ff, sf, fs, 1.98 V | 166.8, 167.3, 150.5, 184.4, 234.9 mV | 60 mV | extracted cell | `signoff sim signoff/madkeep.toml retention --at vdd=1.98 --samples 40 -j 6`, at ef61d48, recorded |
| StrongARM input offset, sigma of 40 samples / noise, a .noise estimate | ss, 70 C | 19.7 mV / 4.4 mV rms | | schematic | unit testbenches, recorded |
| Transistors in the macro | | 3,980 | 4,000 (budget) | | python3 scripts/count_devices.py |

The corner chip's trim is a committed design table, madkeep/trim_table.toml, written by
runs/vret/trim_table.py from a committed tree: for each corner the trimmed code, the lowest
keeping code, the clip flag, and VRET and lost bits at every code of the chip (seed 1, mismatch
on, 27 C, 1.62 V). The trim testbench, benches/command/trim.py, runs the transistor search of
each corner chip over all eight codes and both patterns, prints the bits lost at code 0 (row
weakest_code) and its disagreements with the table (row trim_table), and holds the footer alone
against the whole chip at the table's code at 0, 27 and 70 C (row footer_alone). Every other
testbench reads its corner's code from the table and simulates all else itself. The
macro_trim testbench solves the corner chip's own sleeping operating point and runs the whole
macro on that chip, and each retention sample solves its own footer alone at 0 and 70 C before
its cell's sleep N-curves there. No testbench reads a file that another wrote.

VRET per code of the footer alone is in runs/vret/footer.md. The footer design run,
runs/vret/vret.md (`build/venv/bin/python runs/vret/run_vret.py`, at 5584f81, with the guard
table of that time, whose entry for code 7 was 0), holds the corner chip's array and footer at five corners, 0, 27 and
70 C, both supplies and all eight codes, with the trim, the guard, the settling transients at
0 C, the bleed against the array's current at 70 C and the sleep current, and
doc/vret_code.png plots its VRET against code at 27 C. It does not repeat the 60 mV sleep SVNM
at the trimmed code at 0 and 70 C: the retention row covers that at 1.62 V, and the recorded
retention run at 1.98 V in the table above at the higher supply. Each block's shortest testbench at the
crossing corners (slow and cold, fast and hot at 1.62 V, passives against transistors) is in
runs/crossings/crossings.md. Those runs predate the present footer, which appears in them only
awake, as a load, through the same switch.

![VRET against code, five corners, 27 C, 1.62 V](doc/vret_code.png)

## 4. Drawn bitcell

The bitcell is drawn by layout/bitcell.tcl from the kit's Magic device generators. Both
inverters are the same drawing moved along the row, so they match in orientation and
surroundings. The cell is 6.10 x 3.83 um (23.36 um2) and the 16 x 16 unit array 97.6 x
61.28 um (5,981 um2). signoff/bitcell.toml checks both with zero DRC errors (KLayout and
Magic), an LVS match, and the cell's hold SVNM at every corner, and catches the planted layout
fault (tests/faults/bitcell_read_gate_open.patch) by LVS.

![Bitcell and a 2 x 2 tile](doc/bitcell_layout.png)

## 5. Set-up and use

Two commands do all the set-up on a fresh machine with the PDK, ngspice, Magic, KLayout,
Netgen and signoff installed:

| Command | What it does |
|---|---|
| `make macro` | Makes the Python environment under build/venv, draws the bitcell, and runs the main job, the whole macro at the typical corner |
| `make test` | The same set-up, then pytest, `signoff run` whole on each configuration in signoff/, and signoff/pending |

CI (.ci/run) installs missing system tools and calls `make test`. Python packages are pinned
in requirements.txt and installed into build/venv.

signoff is a tool this project needs: it holds every figure to the specification's limits
in signoff/madkeep.limits.toml and signoff/bitcell.limits.toml. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which also lists the parts of the specification that are not built yet.

A run of .ci/run on a clean clone of this tree (commit aa11342) on an 8-core, 24 GB machine
took 68.3 minutes of wall time and 339 core-minutes (334.1 user, 5.1 system, children
included), with signoff run at six parallel jobs, the number that memory allows for
whole-macro transients of 2.8 GB, and ended SIGNOFF OPEN with every open row in
signoff/pending. This is over the 200 core-minutes and 30 minutes that CI aims at. The 22
whole-macro transients (function_typ, the twenty points of function and the planted fault's
rerun of function_typ) take about 230 of those core-minutes, 9.4 to 11.7 minutes of analysis
each. A profile of
the first 100 ns of the macro deck (ngspice `rusage all`) gives 21,808 circuit equations, about
six Newton iterations a time point and 11 ms of device load an iteration, with the kit's body
resistor network in every transistor; a relative tolerance of 5e-3 in place of 2e-3 cut the
iterations by a third in that profile, which would still leave CI near 270 core-minutes, and
was not adopted.

## 6. Layout of the project

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit for each leaf (bitcell, predec, rowdrv, colper, sa, footer, ctrl); array.spice and madkeep.spice are generated by scripts/gen_netlists.py |
| layout/ | The bitcell and array layout script, the array's schematic for LVS and its generator, and the layout plot |
| benches/ | ngspice testbenches; macro.sp, access.sp, include/macro_inputs.spice and include/pattern.spice are generated by scripts/gen_benches.py |
| benches/command/ | Command testbenches: the trim search of the corner chip (trim), and those that take its code from the trim table (macro_trim, sleep_trim, retention) |
| benches/unit/ | Unit testbenches of the column, the sense amplifier and its noise, outside CI |
| madkeep/ | The N-curve extractor, the trim search of the corner chip, the trim table (generated by runs/vret/trim_table.py) and the command-testbench helpers |
| runs/ | Design runs outside CI: footer (vret) and the trim table's generator, crossing corners, slower clocks |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| scripts/ | Netlist and testbench generators, the device count, and the cost of each testbench from a signoff run (run_cost.py) |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | Design review table, design notes and plots |
