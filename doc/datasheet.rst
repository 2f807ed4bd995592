==================================================
madkeep 256-bit retention SRAM, SKY130, datasheet
==================================================

madkeep is a single-port static memory of 16 words by 16 bits for the always-on domain of a
power-management chip. It keeps trim and configuration words through system sleep on a raised
virtual ground, with a sleep current of at most 40 nA at the typical corner. It uses the
SKY130 1.8 V devices only and runs from one supply of 1.62 to 1.98 V over 0 to 70 C.

Each bit is a transmission-gate 10T cell. A write-assist transmission gate (T1, driven by WAS
and WASB) opens the latch loop during a write, so the access transmission gate (T2, WL and WLB)
writes the floating storage node without a ratio fight. A separate read stack (RAS and the
stored node) discharges the bitline without touching the storage nodes, so a read never
disturbs a bit and read margin equals hold margin.

In sleep the cell inverters run between VDD and a virtual ground VVSS that a trimmed footer
lifts, so the array holds its data at a retained voltage VRET = VDD - VVSS of a few hundred
millivolts. The footer sets VVSS with currents of its own: a bleed of diode-connected NMOS
from VDD into VVSS, on only in sleep and weighted by the complement of the trim code, against
a binary-weighted clamp of diode-connected NMOS from VVSS to ground. Bleed and clamp are the
same device kind, so a common threshold shift cancels and VRET follows the ratio of the two
stacks. A 3-bit code, found once per part by the trim search of trimctl, sets VRET just above
the part's own retention edge plus a guard.

Every figure in this datasheet names the run that made it and says whether it comes from the
model, the schematic or the extracted cell. "Extracted cell" means the drawn bitcell
(capacitance extracted) with schematic periphery, footer and wire loads, which is what every
testbench of the macro simulates. "CI" is ``signoff run signoff/madkeep.toml`` as
``make test`` calls it.

1. Pins
=======

The subcircuit ``madkeep`` (spice/madkeep.spice) has the pins below. Buses are flattened
(a0 to a3 and so on).

=========== ========= =====================================================================
Pin         Direction Function
=========== ========= =====================================================================
clk         in        Clock; the rising edge registers a, d and we and starts a cycle
a[3:0]      in        Word address
d[15:0]     in        Write data
we          in        1 writes d to word a, 0 reads word a
sleep       in        1 puts the macro into retention sleep (level)
trim[2:0]   in        Clamp code, static; 7 is the strongest clamp (highest VRET)
vref        in        Sense reference, static, VDD - 0.4 V nominal
q[15:0]     out       Read data, held until the next read, low in sleep
vdd         supply    1.62 to 1.98 V
vss         supply    Ground
=========== ========= =====================================================================

2. Block diagram
================

::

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

   trimctl (SystemVerilog, outside the macro): drives the macro's pins during the
   trim search and holds trim[2:0] in an always-on register.

One word fills one row, so the macro has no column multiplexer and every write replaces a
whole row. Sense enable comes from a replica column whose read select is driven by a dummy
row driver built like a real one, so sense timing tracks process, supply and temperature.

3. Operation
============

3.1 Read
--------

At the rising clock edge the precharge releases, the selected row's RAS rises, and each
bitline stays at VDD (the cell holds 1) or discharges through its read stack (the cell holds
0). When the replica bitline has fallen, sense enable fires the sixteen StrongARM latches,
each comparing its bitline with vref, and their set-reset latches drive q. q holds its value
until the next read. Row lines fall and precharge returns when clk falls.

3.2 Write
---------

At the rising edge the selected row's WAS rises with WL, which opens the latch loop and turns
the access gate on. The write driver of each column drives its bitline to d and the storage
node follows. At the falling edge the write ends in a fixed order: WAS falls first and closes
the loop while the bitline still holds the node, then WL falls, then the write driver
releases, and only then does precharge start, timed from the far end of the word line.

3.3 Sleep
---------

sleep may rise only while clk is low and no access is in flight. While sleep is 1 every row
line holds its idle state, precharge holds every bitline at VDD with the write drivers off,
the sense amplifiers are disabled and q is low. The footer switch turns off, and VVSS rises
until the bleed and the enabled clamp legs carry the same current. The array's own leakage is
a small addition, so the settled VVSS moves by less than a millivolt with the stored data.
VVSS settles within 10 mV of its operating point in under 10 ms at every corner (the slowest
is ss at 0 C, 7.6 ms at the trimmed code, in the footer design run runs/vret/vret.md).
Clock edges are not allowed in sleep.

3.4 Wake
--------

When sleep falls the footer switch turns on and VVSS returns to ground. The first rising
clock edge may follow 20 ns after sleep falls (t_wake). By then VVSS is within a millivolt of
ground at every corner.

4. Timing
=========

The macro is static, and every testbench drives it at the limits below: a 10 ns clock with
equal phases, inputs changed at the falling clock edge, edges of 0.2 ns, and the first clock
edge 20 ns after sleep falls. The macro was also run at a 20 ns and a 100 ns clock at the
typical corner (runs/clock/run_clock.py) with every bit read right. Setup and hold below are
the values tested, not a characterised minimum.

.. include:: timing_values.rst

.. figure:: timing.png
   :width: 90%

   Write, read, sleep and wake cycles (drawn by scripts/plot_timing.py from the timing table,
   not a simulated waveform).

5. Electrical characteristics
=============================

.. include:: electrical_values.rst

5.1 Sleep current at every corner
---------------------------------

The specification binds the sleep current at the typical corner only. The table below gives
it at every corner, each at its own temperature, at both supplies, before trim (code 7, the
power-on value of the trim register) and after trim (the corner chip's code). It comes from
the sleep testbench on the extracted cell with nominal devices, run by runs/sleep/run_sleep.py
(runs/sleep/sleep.md names the commit).

.. include:: sleep_values.rst

5.2 Read access over corners
----------------------------

.. figure:: read_access.png
   :width: 70%

   Read access from the clock edge at every corner, 1.62 V, 0 and 70 C, extracted cell, the
   access testbench (runs/access/run_access.py, runs/access/access.md names the commit).

5.3 Reference and clock
-----------------------

vref must lie between VDD - 0.5 V and VDD - 0.3 V. The read path reads a 0 and a 1 with no
error at both ends of that window under mismatch, in 40 fixed-seed samples at ss and ff, 0 and
70 C (rows read_margin_vref_lo and read_margin_vref_hi). vref is decoupled inside the macro
by two 20 um by 20 um MIM capacitors, because sixteen StrongARM latches firing together draw
about 24 fC from it. The clock period must be at least 10 ns with each phase at least 5 ns.
Slower clocks are allowed, because no node holds charge from one cycle to the next.

5.4 Stability and start-up
--------------------------

The macro contains no feedback amplifier, so no loop stability applies. Its one start-up is
the footer's settling after sleep entry: VVSS rises from ground to the footer's operating
point, and row sleep_settled holds VVSS at wake within 10 mV of that operating point at every
point of the function row. Row wake_vvss holds VVSS at the first clock edge after wake.

6. Trim
=======

6.1 Procedure
-------------

Trim is a production step, run once per part in test mode, because the search overwrites the
array. trimctl performs it as follows.

1. Set the supply to 1.62 V and the temperature to 27 C, and assert test mode.
2. Start at code 7.
3. Write the checkerboard into all 16 words. The cell of word a and bit j holds 1 where
   a + j is odd.
4. Assert sleep for 20 ms. VVSS settles within 10 mV in at most 4.3 ms at 27 C (ss, the
   retention model, benches/ctrl/tables/ss.txt), so the wait is more than twice the slowest
   settling. The wait covers the settling of VVSS only (see 6.3).
5. Release sleep, wait at least 20 ns, and read all 16 words. Any wrong bit fails the code.
6. Repeat steps 3 to 5 with the inverse pattern.
7. If the code kept every bit of both patterns and is above 0, step down one code and go to
   step 3.
8. The lowest passing code is the lowest code from which every stronger code kept every bit.
   Add the guard of the table below and store the result, saturated at 7.
9. Write the code to the system's nonvolatile store. At every power-on the system loads it
   into trimctl's always-on trim register, whose own power-on value is 7.

The guard is a table of codes rather than a fixed step because the binary-weighted legs give
uneven VRET steps, large at the weak end and small at the strong end. Each entry keeps VRET at
the trimmed code at least 80 mV above VRET at the lowest passing code at every corner, or
clips. The table is held against the footer design run at every corner by the project's tests.

.. include:: guard_values.rst

6.2 Flags
---------

The search raises three flags. A part with any flag set is rejected.

============= ================================================================================
Flag          Meaning
============= ================================================================================
clip          The guard would pass code 7; the part keeps code 7 with less than the guard
zero_keeps    Even code 0 kept every bit, so the search found no retention edge
seven_loses   Code 7 lost a bit; the part cannot retain at any code
============= ================================================================================

6.3 Trimmed codes of the corner chips
-------------------------------------

In simulation each corner's chip is the array drawn once with mismatch seed 1. The table gives
its transistor search, committed as madkeep/trim_table.toml by runs/vret/trim_table.py, with
VRET at every code (schematic footer, extracted cell, 27 C, 1.62 V). Each code of the table is
decided at the operating point of the sleeping chip, which only a sleep of unlimited length
reaches. A cell below its retention edge can keep its bit through the 20 ms sleep of 6.1 at
27 C, so the search of 6.1 can pass a lower code than the table. On the fs corner chip that
search finds no failing code and raises zero_keeps.

.. include:: trim_values.rst

.. figure:: vret_code_model.png
   :width: 70%

   VRET against code at every corner, 27 C, 1.62 V: the corner chip on transistors (markers,
   the trim table) and the retention model (lines, runs/model/run_model.py).

6.4 Trim controller
-------------------

trimctl (rtl/trimctl.sv) performs the procedure above from the tester's 10 MHz clock. Its
always-on part holds the trim register and the isolation stage on every output into the
macro. Its switched part holds the sequencer, which is powered down in system sleep, and the
multiplexer that gives the macro's pins to the system outside a search. The macro clock
during a search is a registered half-rate copy of the trim clock, so each macro cycle lasts
200 ns. The sleep wait is 200,000 trim clock cycles (20 ms). Each code under test is loaded
into the trim register while the macro is awake, so the code never changes under a sleeping
macro. trimctl's ports are listed in the table below.

========================= ========= ========== ================================================
Port                      Direction Domain     Function
========================= ========= ========== ================================================
clk                       in        both       Trim clock, 10 MHz
por_n                     in        always-on  Power-on reset, active low; trim register to 7
pwr_on                    in        always-on  1 while the switched part is powered
rst_n                     in        switched   Reset of the switched part, active low
test_mode, start          in        switched   A search starts on start with test_mode high
nvm_load, nvm_code[2:0]   in        always-on  Loads the stored code into the trim register
sys_clk, sys_we,          in        switched   The system's macro pins, passed through
sys_sleep, sys_a, sys_d                        outside a search
mq[15:0]                  in        switched   Read data of the macro
m_clk, m_we, m_sleep,     out       isolated   To the macro; sleep 1 and all others 0 while
m_a, m_d                                       pwr_on is 0
trim[2:0]                 out       always-on  Trim register, to the macro
busy, done                out       isolated   Search running, search finished
clip, zero_keeps,         out       isolated   Flags of the last search
seven_loses
lowest[3:0]               out       isolated   Lowest passing code, 8 when code 7 fails
========================= ========= ========== ================================================

The system must keep sys_clk low while test_mode is high, lower pwr_on only while the macro
clock is low, and assert nvm_load only while the macro is awake. A search ended early by
power-down or by test_mode leaves the code under test in the trim register, so the stored
code must be loaded again before the macro next sleeps.

The controller is verified in Icarus against a behavioural model of the macro whose bits
lost at each code follow a table written by the retention model (rows ctrl_bench, ctrl_reset
and trim_search), and it goes through the stock OpenROAD flow on sky130hd with no routing
violation and positive setup and hold slack at the slow and fast corners with a 5% derate
(rows flow_violations, flow_setup and flow_hold). The flow's LVS step fails as installed and
is left out. The two power domains are logical only: the flow places one domain.

7. Retention model
==================

madkeep/model.py predicts retention from device currents that it fits at each corner and
temperature, from DC sweeps of every device kind and size of the cell and the footer that it
simulates itself through the corner's models. Each device follows a compact EKV form with
body effect and DIBL. The cell's sleep N-curve is solved from those currents by Kirchhoff's
law at the storage nodes, and SVNM is taken from it by the same extractor as from a
transistor curve. A Pelgrom coefficient per device kind comes from mismatch copies in one
deck, and the model's own sensitivities carry it to the retention edge, the VRET at which a
side's SVNM reaches zero. A stored bit is lost when VRET falls below its own cell's edge, so
the bit-failure probability is a normal tail of the distance from the edge in units of its
spread. VVSS is the root of the footer's current balance (bleed and array leakage against
clamp and switch leakage), and its rise after sleep entry follows from the quasi-static
capacitance of the footer and array, so the model also gives the settling time and the VVSS
reached after the trim's 20 ms wait.

Three rows hold the model to the transistors. Row model_agreement compares its sleep SVNM
with transistor N-curves of the extracted cell at five VRETs from 0.1 to 0.5 V, at every
corner, 1.62 V, 0 and 70 C (limit 25 mV). Row model_footer compares its VRET with the
transistor footer alone at every code at the same points, and row model_vvss with the corner
chip's sleeping array and footer at every code at 27 C (limit 10 mV each). The model drives
the controller's trim search in its testbench (row trim_search), and its own code is printed
beside the transistor search of each corner chip. At tt the model keeps code 1, where the
corner chip loses 143 bits, so its code is one below the chip's. The macro's trimmed codes are
those of the transistor search.

.. figure:: retention_model.png
   :width: 90%

   Sleep SVNM of the nominal cell and bit-failure probability against VRET at 0, 27 and 70 C,
   typical corner, 1.62 V: the model (lines), transistor N-curves of the extracted cell and the
   corner chip's lost bits at 27 C (markers), runs/model/run_model.py.

8. Layout
=========

The bitcell is drawn by layout/bitcell.tcl from the kit's Magic device generators and tiled
as a 16 x 16 unit array. The cell is 6.10 um by 3.83 um and the array 97.6 um by 61.28 um.
Both inverters are the same drawing moved along the row, so they match in orientation and
surroundings. signoff/bitcell.toml checks the cell with zero DRC errors in KLayout and Magic,
an LVS match, and its hold SVNM at every corner. The periphery and the footer are not drawn.

.. figure:: bitcell_layout.png
   :width: 70%

   Bitcell and a 2 x 2 tile.
