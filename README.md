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

The datasheet, doc/datasheet.rst, gives the pins, operation, timing, electrical
characteristics before and after trim, and the trim procedure.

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
54cfc3d, which met every row of the configuration. The function rows run the whole macro on the corner chip itself (mismatch seed 1),
at the code of the committed trim table.

| Figure | Condition | Value | Limit | Netlist | Run |
|---|---|---|---|---|---|
| Bits wrong, both patterns, code 7 (function_typ) | tt, 1.8 V, 27 C | 0 of 512 | 0 | extracted cell | CI |
| Bits wrong, both patterns, trimmed code (function) | five corners, 1.62 and 1.98 V, 0 and 70 C | 0 at every point | 0 | extracted cell | CI |
| Trimmed code / lowest keeping code of the corner chip, operating points of the sleeping chip (27 C, 1.62 V) | tt, ss, ff, sf, fs | 4 / 2, 3 / 1, 4 / 2, 7 / 5, 3 / 1, no clip | | extracted cell | CI (chip_search) |
| Bits lost at code 0 over both patterns, operating point of the sleeping chip (weakest_code) | tt, ss, ff, sf, fs, 27 C, 1.62 V | 512, 314, 512, 512, 162 | at least 1 | extracted cell | CI (trim) |
| Search against the trim table: code, lowest code, clip flag (own row) | five corners | 0 cases | 0 | extracted cell | CI (chip_search) |
| VRET of the footer alone against the whole chip, table's code, 0, 27 and 70 C (own row) | tt, ss, ff, sf, fs | 0.04, 0.46, 0.27, 1.42, 0.33 mV | 2 mV | extracted cell | CI (chip_search) |
| VRET of the corner chip at the trimmed code | all 20 function points | 325 to 847 mV | | extracted cell | CI (macro_trim) |
| VVSS at wake against the chip's sleeping operating point (sleep_settled) | all 20 function points | 0.00 to 0.45 mV | 10 mV | extracted cell | CI |
| VVSS at the first clock edge, 20 ns after wake | all 20 function points | 0.0 to 0.1 mV | 50 mV (own row) | extracted cell | CI |
| VVSS within 10 mV of its operating point after sleep entry, trimmed code | five corners, 0 C, 1.62 V | 7.55 ms (ss) | 10 ms | extracted cell | runs/vret/vret.md |
| Sleep supply current, trimmed code 4 | tt, 1.8 V, 27 C | 12.59 nA | 40 nA (stretch 15 nA) | extracted cell | CI (sleep_trim) |
| Settled VVSS spread over all zeros, all ones, checkerboard, code 7 | tt / fs | 0.01 / 0.07 mV | 10 mV (own row) | extracted cell | CI |
| Read access from the clock edge, 10 ns clock | ss, 1.62 V, 0 / 70 C | 3.81 / 3.77 ns | 10 ns (stretch 6 ns) | extracted cell | CI |
| Read errors, read path, vref at VDD - 0.4, - 0.5 and - 0.3 V, 40 samples | ss and ff, 0 and 70 C | 0 | 0 (own rows) | extracted cell | CI |
| Bitline swing past vref at sense enable, 40 samples | ss and ff, 0 and 70 C | 293 mV worst | 200 mV (own row) | extracted cell | CI |
| Read errors with mismatch, access testbench, 8 samples | ss, 1.62 V, 0 and 70 C | 0 (tacc 3.38 to 3.49 ns) | | schematic cell | signoff sim access --corner ss --samples 8, recorded |
| Write time from word-line rise, 40 samples | ss, 1.62 V, 0 and 70 C | 1.17 ns | 5 ns | extracted cell | CI |
| VVSS bump of a whole-row write | ff, 1.98 V, 70 C | 130 mV | 150 mV (own row) | extracted cell | CI |
| Active hold SVNM, 40 samples at each corner | five corners, 1.62 V | 470 mV | 400 mV | extracted cell | CI |
| Hold SVNM of the drawn cell alone, nominal | five corners, 1.62 V | 504 mV (sf) | 400 mV | extracted cell | CI (signoff/bitcell.toml) |
| Sleep SVNM at the trimmed code, each sample on its own footer alone, worst of 0 and 70 C, 40 samples | tt, ss, ff, sf, fs, 1.62 V | 94.7, 93.5, 76.7, 114.5, 163.2 mV | 60 mV | extracted cell | CI (retention) |
| The same at 1.98 V, 40 samples, at the chip's VRET (before the footer-alone testbench) | tt, ss, ff, sf, fs, 1.98 V | 166.8, 167.3, 150.5, 184.4, 234.9 mV | 60 mV | extracted cell | `signoff sim signoff/madkeep.toml retention --at vdd=1.98 --samples 40 -j 6`, at ef61d48, recorded |
| Sleep SVNM of the retention model against transistor N-curves of the nominal cell, VRET 0.1 to 0.5 V in 0.1 V steps (model_agreement) | tt, ss, ff, sf, fs, 1.62 V, 0 and 70 C | 0.6 to 6.6 mV (worst ss, 70 C) | 25 mV | model against extracted cell | CI (model) |
| VRET of the model's footer balance against the footer alone, every code (own row model_footer) | tt, ss, ff, sf, fs, 1.62 V, 0 and 70 C | 2.06 to 4.03 mV | 10 mV | model against schematic footer | CI (model) |
| VRET of the model against the corner chip's operating points, every code, both patterns (own row model_vvss) | tt, ss, ff, sf, fs, 27 C, 1.62 V | 4.93, 5.56, 4.92, 5.53, 4.02 mV | 10 mV | model against extracted cell | CI (chip_search) |
| trimctl's code, lowest code and flags against the model's own search, trimctl driven by the model's table (trim_search) | tt, ss, ff, sf, fs, 27 C, 1.62 V | 0 cases | 0 | RTL and model | CI (trim) |
| Trimmed code of the model's search / of the transistor search | tt, ss, ff, sf, fs, 27 C, 1.62 V | 3 / 4, 3 / 3, 4 / 4, 7 / 7, 3 / 3 | printed | model, extracted cell | CI (chip_search) |
| Controller testbench failures / outputs unknown after reset (ctrl_bench, ctrl_reset) | Icarus | 0 / 0 | 0 / 0 | RTL | CI (ctrl) |
| Routing violations / worst setup / worst hold slack, slow and fast Liberty, 5% derate (flow_violations, flow_setup, flow_hold) | sky130hd, 10 ns clock | 0 / 3.53 ns / 0.24 ns | 0 / 0 / 0 | routed netlist | CI (flow) |
| Sleep current before and after trim | five corners at their own temperature, 1.62 and 1.98 V | 0.19 nA (ss, 0 C) to 1.09 uA (ff, 70 C); tt 8.31 and 19.05 nA after trim | | extracted cell | runs/sleep/sleep.md, at a4faa14 |
| Read access, nominal devices | five corners, 1.62 and 1.98 V, 0 and 70 C | 1.77 to 3.81 ns | | extracted cell | runs/access/access.md, at 330498c |
| StrongARM input offset, sigma of 40 samples / noise, a .noise estimate | ss, 70 C | 19.7 mV / 4.4 mV rms | | schematic | unit testbenches, recorded |
| Transistors in the macro | | 3,980 | 4,000 (budget) | | python3 scripts/count_devices.py |

The corner chip's trim is a committed design table, madkeep/trim_table.toml, written by
runs/vret/trim_table.py from a committed tree: for each corner the trimmed code, the lowest
keeping code, the clip flag, and VRET and lost bits at every code of the chip (seed 1, mismatch
on, 27 C, 1.62 V). The chip_search testbench, benches/command/chip_search.py, runs the
transistor search of each corner chip over all eight codes and both patterns, prints its
disagreements with the table (row trim_table), and holds the footer alone against the whole
chip at the table's code at 0, 27 and 70 C (row footer_alone). The trim testbench,
benches/command/trim.py, solves the same chip at code 0 alone and prints the bits it loses
(row weakest_code), then runs trimctl on the model's table (row trim_search); it is kept
short because the planted footer fault reruns it at every corner. Every other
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
Netgen, Icarus Verilog, jemalloc (Debian's libjemalloc2), signoff, and OpenROAD-flow-scripts
(at $FLOW_HOME, with OpenROAD and Yosys) installed:

| Command | What it does |
|---|---|
| `make macro` | Makes the Python environment under build/venv, draws the bitcell, and runs the main job, the whole macro at the typical corner |
| `make test` | The same set-up, then pytest, `signoff run` whole on each configuration in signoff/, and signoff/pending |

CI (.ci/run) installs missing system tools and calls `make test`. Python packages are pinned
in requirements.txt and installed into build/venv. Both make targets start signoff with
jemalloc as the memory allocator of every tool it runs (LD_PRELOAD), which makes the
whole-macro transient up to 1.6 times faster with the same output (design note 42); make
stops if the library is missing.

signoff is a tool this project needs: it holds every figure to the specification's limits
in signoff/madkeep.limits.toml and signoff/bitcell.limits.toml. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which also lists the parts of the specification that are not built yet.

A run of .ci/run on a clean clone of commit 54cfc3d with an empty HOME, on an 8-core, 24 GB
machine, took 52.5 minutes of wall time and 295.3 core-minutes (283.9 user, 11.4 system,
children included, as .ci/run prints them), with signoff run at six parallel jobs, the number
that memory allows for whole-macro transients of 2.9 GB. It ended SIGNOFF PASS for both
signoff/bitcell.toml and signoff/madkeep.toml, every row met and the three planted faults of
madkeep caught, with every figure of its values.csv equal to the run of d7fd436 (379.7
core-minutes, 71.9 minutes). A second clean-clone run, of 3450326, which changed documents
only, took 284.5 core-minutes and 50.6 minutes with the same figures (macro_trim 153.1
core-minutes), and a third, of 985a82a, which moved one check into a shared helper, 323.4
core-minutes and 58.3 minutes, again with the same figures. Runs of the same testbenches
spread by about 10%, most of it in readpath (31.2 to 47.4 core-minutes), whose short runs slow
down when they share the machine with the whole-macro transients. Earlier clean-clone runs, before the model, the controller and
the flow, took 268.3 and 293.7 core-minutes (eac3e0f, 7daa87c), and the run before the
testbenches were made to stand alone 393 (5217455). The budget of the plan is 200 core-minutes
with the model and the controller. Four recorded attempts on the cost (design notes 33, 34, 37
and 42) have not reached it, and it stands in signoff/pending.

The table gives the cost of every testbench in the run of 54cfc3d, from its run folders
(`python3 scripts/run_cost.py build/signoff/madkeep`). A run's seconds are the span of the
change times of its folder's files, each run being one ngspice thread at a time with six runs
sharing the machine (the flow uses two cores). The bitcell configuration, pytest and the layout
take about three core-minutes more.

| Testbench | Rows | Runs | Seconds a run, median (range) | Core-minutes |
|---|---|---|---|---|
| macro_trim | function, sleep_settled, wake_vvss | 20 | 460 (416 to 584) | 155.6 |
| readpath | read_margin, read_margin_vref_lo, read_margin_vref_hi, read_swing | 160 | 13 (8 to 21) | 34.1 |
| retention | retention_svnm | 200 | 7 (5 to 13) | 27.3 |
| chip_search | trim_table, footer_alone, model_vvss | 5 | 126 (102 to 319) | 16.0 |
| write | write_time, write_bump | 81 | 9 (6 to 15) | 12.9 |
| macro | function_typ | 1 | 440 | 7.3 |
| ncurve | hold_svnm | 200 | 2 (1 to 3) | 7.1 |
| model | model_agreement, model_footer | 10 | 42 (35 to 50) | 7.0 |
| trim, planted footer fault | weakest_code | 5 | 44 (37 to 228) | 6.8 |
| trim | weakest_code, trim_search | 5 | 48 (42 to 71) | 4.2 |
| access, planted replica fault | read_access | 2 | 114 (112 to 116) | 3.8 |
| access | read_access | 2 | 109 (108 to 110) | 3.6 |
| sleep_pattern | sleep_data_spread | 2 | 102 (90 to 115) | 3.4 |
| flow | flow_violations, flow_setup, flow_hold | 1 | 141 | 2.4 (wall time) |
| sleep_trim | sleep_current | 1 | 32 | 0.5 |
| ctrl, and its planted fault | ctrl_bench, ctrl_reset | 1 + 1 | 8 and 8 | 0.2 |
| all | | 697 | | 292.2 |

Against the run of d7fd436, jemalloc took macro_trim from 199.1 to 155.6 core-minutes,
readpath from 44.1 to 34.1 and sleep_trim from 1.7 to 0.5, and the short trim testbench took
the planted footer fault's rerun from 27.1 to 6.8 (design note 42). retention and ncurve, whose
runs are mostly ngspice's start and a small DC sweep, did not gain.

The whole-macro transient is most of the cost. A macro_trim run spends about 20 s on the
corner chip's sleeping operating point, about 14 s reading the netlist, and the rest on the
transient: about 5 s to the first time step, 32 write cycles of about 46 time points and 32
read cycles of about 83, two 20 ms sleeps, 4.5 Newton iterations a point on 21,809 equations,
with about 19% of the points rejected by the truncation-error control (design notes 33, 37 and
42, scratch runs at tt, code 7). No tolerance setting stands behind the iterations a point
(design note 42). Each run holds 2.9 GB, and six at once slow one another through memory: the
transient took 392 s of analysis at tt, 1.8 V with two runs sharing the machine, and 390 to
559 s (median 436 s) in the macro_trim runs of this CI.

A 2-core machine runs two jobs at a time. At this table's core-minutes it would take about 148
minutes, over CI's 120; with two runs sharing the memory each run is faster (392 s of
analysis against a median of 436 s here), so about 135 to 148 minutes. That is an estimate
from this table, not a run on such a machine.

## 6. Trim controller

trimctl (rtl/) runs the production trim search in test mode, at 1.62 V and 27 C, from the
tester's 10 MHz clock. It is split between two power domains. The always-on part
(trimctl_aon) holds the trim register, whose power-on value is 7, and the isolation stage on
every output into the macro. The switched part (trimctl_search) holds the sequencer and the
multiplexer that gives the macro's pins to the system outside a search.

For each code from 7 down, the code is loaded into the trim register, the checkerboard is
written into all 16 words, and the macro sleeps for WAIT_CYCLES clock cycles (200,000, or
20 ms), wakes, and has its 16 words read and compared. The inverse follows at the same code.
A code fails on any wrong bit, and the inverse is not run at a code whose checkerboard has
already failed. The result follows madkeep.trim.decide. It is the lowest keeping code plus
its guard from GUARD_CODES, saturating at 7 with the clip flag, or 7 with seven_loses when
code 7 fails. The result is loaded into the trim register one cycle before the pins return to the
system, so the trim never moves under a sleeping macro.

The macro clock is a registered half-rate copy of clk, so a macro cycle lasts 200 ns.
Address, data and write enable change with its falling edge, read data are sampled 100 ns
after its rising edge, and the first rising edge follows a wake by 100 ns.

The ports are listed in the table below.

| Port | Direction | Domain | Function |
|---|---|---|---|
| clk | in | both | Trim clock, 10 MHz from the tester |
| por_n | in | always-on | Power-on reset, active low, which sets the trim register to 7 |
| pwr_on | in | always-on | 1 while the switched part is powered; 0 engages isolation |
| rst_n | in | switched | Reset of the switched part, active low |
| test_mode, start | in | switched | A search starts on start with test_mode high; test_mode falling ends it |
| nvm_load, nvm_code[2:0] | in | always-on | Loads the stored code into the trim register, ignored during a search |
| sys_clk, sys_we, sys_sleep, sys_a[3:0], sys_d[15:0] | in | switched | The system's macro pins, passed through outside a search |
| mq[15:0] | in | switched | Read data of the macro |
| m_clk, m_we, m_sleep, m_a[3:0], m_d[15:0] | out | isolated | To the macro, held at sleep 1 and all others 0 while pwr_on is 0 |
| trim[2:0] | out | always-on | Trim register, to the macro |
| busy, done | out | isolated | Search running, search finished since the last start |
| clip, zero_keeps, seven_loses | out | isolated | Flags of the last search, as in madkeep.trim.decide |
| lowest[3:0] | out | isolated | Lowest keeping code of the last search, 8 when code 7 fails |

The system must keep to the following rules, which the controller does not enforce:

- sys_clk is low and sys_sleep steady while test_mode is high, because the pins change hands
  at the start and end of a search.
- pwr_on falls only while the macro clock is low, because isolation raises sleep at once.
- nvm_load is asserted only while the macro is awake.
- A search ended early by power-down or by test_mode leaves the code under test in the trim
  register, so the stored code is loaded again before the macro next sleeps.

The testbench (benches/ctrl/tb_trimctl.sv) runs the controller against a behavioural model of
the macro (benches/ctrl/macro_model.sv), which reads the bits lost at each code from a table
and reports every protocol fault. A table holds comment lines (#), a line `settle_ns N` and
eight lines `code lost_checkerboard lost_inverse`. A sleep of at least settle_ns loses bits
by the fixed rule given in the model, and a shorter one keeps every bit. The five corner
tables are the retention model's, for the corner chip at 27 C and 1.62 V, written by
scripts/gen_ctrl_tables.py from the trim testbench, which writes the same table for each run
of trimctl. The typical corner runs at the full wait, and the other searches divide the wait
and settle_ns by 1000. The bench's own copy of madkeep.trim.decide gives every expected code
and flag, and the cases are listed in the table below.

| Case | Checks |
|---|---|
| power_on_value, nvm_load | Trim register 7 after power-on reset, then the stored code |
| pass_through | The system's pins reach the macro, and a word written and read on them |
| test_mode_low, test_mode_drop | No search without test mode, and test mode falling ends one |
| tt_full_wait, ss, ff, sf, fs | Corner tables: code, lowest code, flags and number of sleeps |
| clip, zero_keeps, seven_loses | Lowest code 7, no code losing, code 7 losing |
| inverse_only, gap | A code losing only inverse bits, a keeping code below a losing one |
| early_wake | The shortened wait against the model's full settling time, so every code keeps |
| power_down_sleep, power_down_read, after_power_down | Power-down during the wait and during reads, isolated pins, trim kept, a new search |

The reset test (benches/ctrl/tb_reset.sv) counts the output bits that are X or Z in reset,
at its release and ten cycles later. benches/command/ctrl.py runs both under signoff, and
`signoff sim signoff/madkeep.toml ctrl --corner tt --samples 0` gave failures = 0 and
unknown_outputs = 0. The testbench took 4.6 to 6.8 s of vvp CPU time in three runs on a shared
machine, and the reset test 0.01 s. The planted fault
tests/faults/trimctl_guard_no_saturate.patch is caught by the clip case.

benches/ctrl/trim_run.sv runs one search against one table (+table=PATH) and prints the
controller's code, lowest code and flags. A shorter wait is compiled in with
-Ptrim_run.WAIT=N. A search at the full wait took 3.2 s of CPU time (sf, 7 sleeps) to 8.4 s
(ss, 15 sleeps).

## 7. Layout of the project

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit for each leaf (bitcell, predec, rowdrv, colper, sa, footer, ctrl); array.spice and madkeep.spice are generated by scripts/gen_netlists.py |
| rtl/ | The trim controller, trimctl, in SystemVerilog |
| layout/ | The bitcell and array layout script, the array's schematic for LVS and its generator, and the layout plot |
| benches/ | ngspice testbenches; macro.sp, access.sp, include/macro_inputs.spice and include/pattern.spice are generated by scripts/gen_benches.py |
| benches/command/ | Command testbenches: the trim search of the corner chip (chip_search), its weakest code and trimctl on the model (trim), those that take its code from the trim table (macro_trim, sleep_trim, retention), the retention model against the transistors (model), the controller's (ctrl), and trimctl through the stock OpenROAD flow (flow) |
| benches/ctrl/ | Controller testbench, reset test, single-search top, macro model and its retention tables |
| flow/ | The flow configuration, SDC and figure script of trimctl on sky130hd |
| benches/unit/ | Unit testbenches of the column, the sense amplifier and its noise, outside CI |
| madkeep/ | The N-curve extractor, the trim search of the corner chip, the trim table (generated by runs/vret/trim_table.py), the retention model and the command-testbench helpers |
| runs/ | Design runs outside CI: footer (vret) and the trim table's generator, crossing corners, slower clocks, sleep current and read access at every corner, and the model against transistors for the datasheet's plots |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| scripts/ | Netlist and testbench generators, the device count, and the cost of each testbench from a signoff run (run_cost.py) |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | The datasheet (datasheet.rst, with tables generated by scripts/datasheet_tables.py), the design review table, design notes and plots |
