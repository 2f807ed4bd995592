==========================
madkeep design review
==========================

1. Findings on the plan
=======================

The plan was reviewed by reading, before any circuit existed. Each finding below names the
case that fails, its severity, the fix that the design carries, and the test or run that covers
it. A row that is not built yet is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A wide short footer switch leaks as much as the array in sleep and pins VVSS at every code.
     - high
     - Superseded by the bleed footer (B1): the switch, nfet_01v8 of 20/0.5 um, is sized for
       the write bump and the wake, and its off-current is part of the clamp side of a footer
       that carries tens of picoamperes to nanoamperes.
     - runs/vret (VRET per code with the switch in place, every corner); rows write_bump,
       wake_vvss and function.
   * - R2
     - A clamp of NMOS balancing PMOS leakage moves the other way at the skew corners, and heat
       moves VVSS by more than the trim range.
     - high
     - hvt pull-ups at 0.35 um, so the array leaks mostly through its NMOS, and an eight-high
       base leg that puts code 0 below the cell's retention edge.
     - runs/vret (VRET per code at five corners at 27 C and at 70 C); rows retention_svnm and
       function; row weakest_code (trim testbench).
   * - R3
     - trimctl's outputs fall with its supply, sleep goes low and a clock glitch writes garbage.
     - high
     - Always-on isolation of every trimctl output into the macro (trimctl_aon), holding sleep
       at 1 and every other pin at 0 while the switched part is powered down.
     - ctrl testbench (power-down during a sleep and during reads, then power-up and a new
       search), reset test; rows ctrl_bench and ctrl_reset.
   * - R4
     - A trim register reset to 0, or a search at 1.98 V, gives a code that loses bits.
     - high
     - Trim only in production at 1.62 V and 27 C, in test mode; an always-on trim register
       with power-on value 7, loaded from the system's nonvolatile store.
     - ctrl testbench (power-on value, nvm_load, no search without test mode); the datasheet's
       trim procedure; row ctrl_bench.
   * - R5
     - A short sleep passes a drift test while VVSS is still far below its operating point.
     - medium-high
     - The bleed footer settles within about 10 ms at 0 C. The macro testbench sleeps 20 ms
       and prints VVSS at the end of each sleep against the DC operating point of the sleeping
       array and footer at the same condition.
     - macro_trim testbench (vvss_gap_mv against the DC operating point of the sleeping array
       and footer at the row's condition); row sleep_settled. trimctl waits 20 ms, more than
       twice the model's slowest settling at 27 C (4.3 ms at ss), and the model judges each
       code at the VVSS reached then; the ctrl testbench's early-wake case.
   * - R6
     - Every run of the rows together costs several times the CI budget.
     - high
     - One write, sleep, wake and read per pattern in the macro testbench; core-minutes measured.
     - CI wall time and core-minutes in the README.
   * - R7
     - Precharge overlapping an open access gate writes a 1 over a fresh 0.
     - high
     - ctrl ends a write with WAS, then WL, then the write driver, and starts precharge from the
       far end of a dummy word line.
     - row function_typ (the inverse pattern writes 0 over 1 in every cell); write testbench.
   * - R8
     - A guard added to code 6 wraps to code 0.
     - medium
     - Saturate at 7 and raise a clip flag.
     - ctrl testbench's clip case (row ctrl_bench), which catches the planted fault
       tests/faults/trimctl_guard_no_saturate.patch.
   * - R9
     - Kickback of sixteen StrongARMs dips the shared vref and a 0 reads as 1.
     - medium
     - Four 20 x 20 um MIM plates on vref inside ctrl.
     - access testbench, all columns reading 0 through a 2 kOhm reference source
       (vref_dip_mv).
   * - R10
     - An always-on replica fires SAE before RAS rises.
     - high
     - The replica's read select comes from a dummy row driver built like a real one.
     - access testbench (ras_to_sae_ns); row function_typ.

2. Cases from the second review
===============================

The second review worked four cases through the plan. The table gives each case that held and
what the design now does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix or rule
     - Covered by
   * - 1
     - With floating bitlines, cells holding 0 leak from VVSS into the bitline past the clamp,
       so VVSS depends on the stored data and an all-ones word sleeps at a weaker code than the
       checkerboard that set it.
     - Precharge stays on in sleep and holds every bitline at VDD, with the write drivers off.
     - Row sleep_data_spread (settled VVSS for all zeros, all ones and the checkerboard at tt
       and fs).
   * - 2
     - A retention edge at codes 3 to 5 leaves too little clamp range for the 70 C guard.
     - The guard is budgeted in millivolts: the 70 C rise of VVSS plus the VRET needed for
       60 mV of SVNM. The guard table follows from runs/vret and the model.
     - runs/vret (27 C and 70 C); a test that holds every guard entry against the trim
       table's VRET at every corner; trimctl's guard in row ctrl_bench.
   * - 3
     - Re-trimming for each mismatch sample gives every weak sample a stronger clamp and hides
       it from the retention row.
     - The search runs once per corner on a fixed-seed chip of 256 cells, and its code is kept
       in the committed trim table. Every retention sample takes that code, never its own.
     - Row retention_svnm, row weakest_code (trim testbench) and row trim_table (chip_search
       testbench).
   * - 4
     - A model that misses a leakage path from VVSS passes weakest_code while the transistors
       keep every bit at code 0.
     - The chip_search testbench compares the model's VVSS with the DC operating point of the
       transistor array and footer at all eight codes at 27 C, 1.62 V, and fails beyond 10 mV.
     - Row weakest_code (trim testbench, the corner chip at code 0 on transistors) and row
       model_vvss (chip_search testbench, the model's VVSS against the transistors).

3. Findings on the first build
==============================

The first whole macro was read as netlists and testbenches and run again at the other
corners. The table gives each finding, its fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - VVSS balanced the array's femtoampere leakage, mostly hvt PMOS, against an NMOS clamp, so
       at code 7 ff at 70 C kept 185 mV and lost 248 of 512 bits, and fs kept every bit at code 0.
     - high
     - A bleed of diode-connected nfet_01v8_lvt from VDD into VVSS, enabled only in sleep and
       weighted by the complement of the code, against the binary-weighted clamp of the same
       device, so VVSS follows a ratio of like stacks (design notes 17 and 23).
     - runs/vret (five corners, 0, 27 and 70 C, both supplies, eight codes); rows function,
       sleep_settled and retention_svnm.
   * - B2
     - The same node settled in 100 s, moved 35 mV with the stored data at fs, and rested on
       leakage that the kit's models lack.
     - high
     - As B1: the bleed carries nanoamperes, at least ten times the array's current into VVSS.
     - runs/vret (settling transients at 0 C, within 7.6 ms at every trimmed code after the
       footer was widened, design note 28) and runs/vret/footer.md; rows sleep_settled and
       sleep_data_spread. The cold misses of sleep_settled in the first run of the bleed
       footer came from the macro testbench's default gmin (design note 21).
   * - B3
     - Whole words read every 1 as 0 after a sleep at fs, ss and tt at 1.98 V, far above any
       retention edge.
     - high
     - The testbench, not the macro: a StrongARM regenerated the wrong way inside one time step
       that spanned sense enable (design note 14). The macro testbench uses Gear steps and a
       step governor that holds the steps near 50 ps from 1 to 4 ns after each read edge
       (design note 29), the access and read-path testbenches a 50 ps step. The clock range (period at least 10 ns)
       and the wake time (first edge at least 20 ns after sleep falls) are held by the macro
       and access testbenches.
     - Row function at every corner, with errors printed by pattern and word; the macro
       testbench prints VVSS at the first edge after each wake. With the widened footer the
       misreads came back at four of twenty points under Gear steps alone; the step governor
       removed them (design note 29).
   * - B4
     - A 20 ns clock failed and was set aside.
     - medium-high
     - The stop time of the transient was printed with six digits and cut the reads after the
       second sleep (design note 13). Every time is now written with twelve digits.
     - Recorded runs at 20 ns and 100 ns (README, section 2).
   * - B5
     - Sample windows after long sleeps held no time point and counted as errors.
     - medium
     - A breakpoint at the end of every sample window, and errors printed by pattern and word.
     - Macro and macro_trim testbenches (unchecked_bits, errors_PATTERN_wN).
   * - B6
     - Under mismatch at ss, 7 of 8 samples of the access testbench read a 1 as 0 in one or two
       columns.
     - high
     - The cause was a write-data latch whose keeper held its node against the pass gate
       (design note 15), now cut while transparent. The read path got a measured margin as
       well: sense enable waits for a low trip point on the replica bitline.
     - Own rows read_margin, read_margin_vref_lo, read_margin_vref_hi and read_swing (40
       samples at ss and ff, 0 and 70 C); access testbench with 8 samples, recorded.
   * - B7
     - The write testbench grounded VVSS.
     - medium
     - The write testbench writes a whole row and reaches VVSS through the footer's switch and
       the grid, and prints the bump.
     - Row write_time; vvss_bump_mv of the write testbench.
   * - B8
     - Python packages went into the system interpreter, unpinned.
     - low
     - A virtual environment under build/ with pinned versions, made by make and CI.
     - .ci/run on a clean clone.

4. Findings on the revised footer
=================================

The footer of the bleed was reviewed by hand arithmetic before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A bleed left on while awake carries milliamperes through the stack.
     - high
     - An hvt PMOS in series with the bleed, gated by act, so it conducts only in sleep.
     - Rows wake_vvss and write_bump, which a bleed left on while awake would lift.
   * - C2
     - One bleed diode gives a window of about 65 mV.
     - high
     - Four stacked bleed diodes in an isolated p-well on VVSS against six clamp diodes, bleed
       legs weighted by the complement of the code, and bases of half a unit (bleed) and a
       quarter unit (clamp), so code 0 lies below the worst bit's retention edge at fs and
       code 7 above the edge at sf plus the guard (design note 23).
     - runs/vret (VRET against code at every corner); rows function and weakest_code.
   * - C3
     - A guard stated in codes cannot be met where binary steps are a few millivolts.
     - high
     - The guard is budgeted in millivolts, with its table in codes taken from the design run.
     - runs/vret (guard table); row retention_svnm.
   * - C4
     - A bleed ten times the array's current at ff is about one times at sf, hot.
     - high
     - The bleed is sized against the array at every corner at 70 C and both supplies, with lvt
       stacks for the current that settling needs when cold.
     - runs/vret (bleed against array current at 70 C, both supplies); row sleep_settled.

5. Findings on the second build
===============================

The second build was read as netlists, testbenches and command scripts, its CI was run again
on a clean clone, and the whole-macro transient was timed by phase at tt. The circuits held at
every corner where they were checked. The findings lie in how the rows are proved and in what
the proof costs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Testbenches shared trim sessions through a cache under build/, so a figure depended on
       which testbench ran first and a stale entry passed silently.
     - high
     - The cache is removed. The corner chip's trim is a committed design table
       (madkeep/trim_table.toml, generated by runs/vret/trim_table.py from a committed tree),
       and every other testbench reads its code from it and simulates all else itself.
     - Trim and chip_search testbenches (rows weakest_code and trim_table, every corner), and a
       test that holds the table's codes against its own VRET and lost bits.
   * - D2
     - CI took 339 to 393 core-minutes, about 170 minutes on a 2-core machine against CI's 120.
     - high
     - The macro transient governs its step only across sense enable, with a looser relative
       tolerance shown harmless at the points where the StrongARM first failed; the short
       testbenches govern their steps the same way (design notes 33 and 34). Trapezoidal
       integration and a looser truncation-error factor read bits wrong (design note 37).
       Every tool that signoff starts runs with jemalloc as its allocator, which makes the
       transient up to 1.6 times faster with the same output, and the planted footer fault
       reruns a short trim testbench (design note 42). CI takes 295.3 core-minutes at 54cfc3d
       against the plan's 200, which stays in signoff/pending after four attempts.
     - The cost table of the README, from the clean-clone run, and CI's printed core-minutes.
   * - D3
     - The planted replica fault reran a whole-macro transient in every CI.
     - medium
     - The fault is aimed at row read_access, whose two short runs of the access testbench hold
       the real ctrl and replica column.
     - The fault entry of signoff/madkeep.toml, caught by read_access.
   * - D4
     - A retention sample at a VRET read from a table would cut the footer out of its row.
     - high
     - Each retention sample solves its own footer alone at the table's code at 0 and 70 C.
       The footer is expanded ahead of the array in every deck, so the footer alone with the
       chip's seed is the chip's own footer (design note 30).
     - Row retention_svnm, and row footer_alone (footer alone against the whole chip within
       2 mV at 0, 27 and 70 C, every corner).
   * - D5
     - Guard entry 7 was 0, so the clip flag could never rise.
     - high
     - Entry 7 is 1, so a part that keeps only at code 7 clips (design note 31).
     - A test that holds every guard entry against the trim table's VRET at every corner.
   * - D6
     - The function row slept a nominal array, not the trimmed chip.
     - medium
     - The macro transient of row function runs on the corner chip itself, chip seed and
       mismatch on (design note 32).
     - Rows function and sleep_settled.
   * - D7
     - The trim table and code-0 losses, called the 20 ms search, are sleeping operating
       points; the fs chip keeps every bit through 20 ms at code 0.
     - low
     - Named as operating points; the datasheet states the difference.
     - Datasheet, Trim (6.1, 6.3).
