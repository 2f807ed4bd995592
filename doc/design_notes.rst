=====================
madkeep design notes
=====================

Each note records a design failure met while building the macro, its cause and its fix. The
first build's notes take their figures from the schematic; later notes name the run and the
netlist of theirs.

1. Floating node in the tristate write driver
=============================================

The first column driver was a clocked inverter, PMOS and NMOS stacks with the enable devices
next to the output. With the enable off, the node between the data device and the enable
device floated and its charge was shared onto the bitline at the next enable. The driver now
gates each output device by a NAND and a NOR of data and enable, so every internal node is
driven in every state.

2. Ordinary PMOS leak through blocking devices in sleep
=======================================================

pfet_01v8 leaked about 320 pA/um with the full supply across it at the typical corner, about
a hundred times more than pfet_01v8_hvt. Every PMOS that blocks the supply in sleep (the
write driver's series pull-down gate, the sense amplifier's output stage) is hvt.

3. Offset from a NAND set-reset latch behind the StrongARM
==========================================================

A NAND latch hung directly on the StrongARM outputs loaded them unequally and shifted the
decision. Each output now drives one inverter of equal load, and a NOR latch follows.

4. Sleep current from a transient that has not settled
======================================================

A transient started from a transient-computed initial state showed sleep current still
falling after tens of microseconds. The sleep testbench starts from the operating point of
the sleeping macro with the stored pattern set by nodesets, and prints the drift of VVSS over
the run so that an unsettled start is visible.

5. gmin swamps the sleep leakage
================================

The default gmin of 1 pS sits across every junction. At a VVSS of 1.4 V each junction then
passes 1.4 pA, while one cell leaks a few femtoamperes into VVSS, so the first operating
points were set by gmin and not by the devices. Every deck that solves a sleeping array sets
gmin to 1e-18 S.

6. Wider footer devices are not proportionally stronger
=======================================================

A trim leg of 1 um devices clamped VVSS less than a leg of 0.5 um devices, because narrow and
short devices of the kit leak more than their W/L suggests, and a 2 um or 4 um device leaks
2.5 and 6 times a 1 um one rather than 2 and 4 times. Every device in the footer is now the
same 1/1 unit, and the 2x and 4x legs repeat the unit at each level of the stack.

7. Long-channel foot devices leak more than expected
====================================================

Disabled trim legs with 0.42/2 foot devices carried about a third of the footer's current at
code 0, since long devices of the kit have a lower threshold. The foot devices are 1/1 units
like the switch.

8. Operating points of the sleeping macro
=========================================

An operating point of the whole sleeping macro started from nodesets of the stored pattern
fell back on gmin stepping and returned VVSS = 1.485 V at the typical corner with every cell
at the same state, while a transient of the same sleep settled at 1.024 V with the pattern
intact, and a DC sweep of a probe on VVSS crossed zero near 1.02 V. The unpinned solution is
false. The macro and sleep testbenches pin VVSS with a 1 ohm probe, where every operating
point converges, and find the zero of the probe current by Newton steps on its voltage with
the slope from a 1 Hz AC point. The footer design run still uses unpinned operating points of
the array and footer; the sum of its source currents, about 5 pA against footer currents of
0.2 to 30 pA, marks most of its points as unresolved. Note 24 gives the cause of that sum.

9. Metastable registers in a sleeping operating point
=====================================================

The first sleep testbench drew 130 uA. Its operating point left the slave latch of every
address and write-enable register at its metastable point, and the half-level address crowbarred
both predecoders. The registers now start from nodesets at 0, and the testbench draws nanoamperes.

10. Kickback of the StrongARM onto a bitline reading 1
======================================================

With 3/0.5 um input devices, each StrongARM pulled its own bitline down by 0.3 V when sense
enable rose, on a bitline of about 22 fF, while vref sat on its decoupling. A bitline reading
1 then came within 0.1 V of vref during the decision, and a macro run with short sleeps read
144 bits wrong. The input devices are now 1/0.3 um: the dip is about 60 mV, the vref dip
fell from 29 mV to 5 mV, and the offset grows by about the square root of five.

11. Testbench slips in ngspice control blocks
=============================================

Four slips cost whole runs of the macro testbench. Results of .meas lines are not vectors
inside a control block in batch mode, so every measure is taken with meas in the control
block. A vector made by let lives in the plot of the last analysis and is gone after the next
one, so values that cross analyses are kept in variables (set). Edge times of piecewise-linear
sources after a sleep of microseconds lost their 0.2 ns offsets when printed with four
significant digits, which made edges of zero width, so times are printed with seven. A time
substituted into a meas line is printed with six digits, so a sample 379 ns after a sleep of
one second was taken at exactly one second; outputs are now sampled by masking the time vector.

12. Long sleeps depend on the integration method
================================================

At the typical corner and code 7, the macro's settling transients (trapezoidal steps, reltol
2e-3) hold VVSS at 1.024 V from 0.5 s to 100 s, while the sleep testbenches (Gear steps,
default tolerance) reach 1.024 V at 50 s and 1.07 V at 100 s. The retained voltage differs
by 47 mV between the two, which is more than the 10 mV settling tolerance of the sleep rows.
The method that gives the true long-term drift of a femtoampere node is not settled, and
figures of a settled VVSS carry this uncertainty.

13. Transient stop time printed with six digits
===============================================

A 20 ns clock in the first macro testbench left the inverse pattern's sample windows empty.
The stop time of the final transient, about one second of sleep plus 1.36 us of cycles, was
passed to the tran line through a control-block substitution that prints six significant
digits, so the run ended at 0.994644 s, 1.36 us early, before any read after the second wake.
At a 10 ns clock the rounding happened to fall after the last read, and at the slow corner,
with 19 s of sleep, it cut the second pattern's reads as well. Every time in the macro
testbench is now written out by its generator with twelve significant digits, and a
breakpoint source puts a time point at the end of every sample window.

14. StrongARM decisions inside one time step
============================================

With trapezoidal steps and a relative tolerance of 3e-3, the macro testbench at the typical
corner read the 1s of ten whole words as 0 (176 bits), and with 2e-3 and a looser voltage
tolerance 132 bits. The saved waveforms show a column with its bitline at 1.82 V against a
vref of 1.40 V whose StrongARM regenerated the wrong way, because a single step of 0.2 ns
spanned the rise of sense enable and the whole regeneration. This is the pattern of whole
words that read every 1 as 0 at several corners in the first build. The macro testbench now
uses Gear integration at 2e-3, which read both patterns without error at tt and ss, and the
access and read-path testbenches hold the step to 50 ps.

15. Data latch keeper held against the pass gate
================================================

Under mismatch at ss, 7 of 8 samples of the access testbench read a 1 as 0 in one or two
columns. The read path was not at fault: a write-data latch in ctrl held its node at 0.73 V
with the data pin at 1.61 V, below its inverter's trip point, so the write put a 0 into the
cell. The latch's keeper, a long inverter, pulled down at full strength while the pass gate
pulled up. The keeper's pull-down now has a series device that opens while the latch is
transparent.

16. Row-write bump on VVSS at the fast corner
=============================================

The crossings run (runs/crossings) found the VVSS bump of a whole-row write at 152 mV at ff,
1.62 V, 70 C, and a diagnosis run found 213 mV at ff, 1.98 V, 70 C, against the budget of
150 mV. About 70% of it fell across the footer switch (W 10 um, L 0.5 um) and the rest across
the grid. No row looked at the bump, because the write-time row runs at ss only.

17. Window against settling in the footer
=========================================

The first bleed footer (three nfet_01v8 bleed diodes of W 80 um over five clamp diodes of
W 10 um, L 0.5 um) gave a window from about 0.15 V to 0.52 V, and VVSS took 12 to 36 ms to
settle at 0 C and code 0, against 10 ms. Widening the window with taller stacks lowers the
current density and lengthens settling further. Shorter channels did not help in this kit:
at 0.3 V across a diode-connected nfet_01v8, L 0.25 um carries 0.6 times the current per gate
area of L 0.5 um. lvt devices in both stacks carry about five times the current for the same
capacitance, so the footer now uses nfet_01v8_lvt, four bleed diodes over five clamp diodes,
with single devices of one, two and four unit widths for the binary legs. Its window runs
from about 0.30 V to 0.71 V, placed for the retention edge of the slow-NMOS corner, so code 0
keeps every bit of the chip at tt, ss and fs. The figures for the rejected footers and for the
channel lengths come from scratch ngspice runs of the footer alone (schematic, nominal
devices, 0.7 pF on VVSS) that were not kept in the project; the present footer's VRET comes
from runs/vret/footer_alone.py.

18. A starting guess that flipped skewed cells
==============================================

The trim search first reported that code 7 lost six bits of the sf chip at 0.70 V, while
code 3 kept them all in a later run. The nodesets put every low storage node 0.33 V below
VDD, above the metastable point of a skewed cell when VRET is 0.7 V, and Newton then found the
other state. The guess is now the top of the code window, which leaves a low node at or below
VVSS at every code.

19. Temperature option in a control block
=========================================

Every operating point of the 256-cell array took 10 to 25 s after an option command had set
the temperature in the control block, against about a second without it. The trim search
takes its temperature from .temp and uses the option only where one session holds several
temperatures. Even so, one search costs about 3 CPU-minutes over both patterns and eight
codes, and the retention testbench, which must repeat it in each of its 200 runs, is left
out of CI until the search is faster.

20. A StrongARM decision inside Gear steps at ff, cold
======================================================

With Gear steps the macro testbench read every corner's trimmed code without error except
ff at 0 C and 1.98 V, where the second word after each wake read its 1s as 0 (16 bits). The
saved waveforms show column 0 with its bitline at 1.94 V against a vref of 1.57 V while the
StrongARM's reference side fell, in steps of 0.23 ns across the rise of sense enable. The
read-path testbench, held to 50 ps steps, reads correctly at the same corner in 40 mismatch
samples. Note 22 gives the cause and the fix.

21. Default gmin in the macro testbench
=======================================

Row sleep_settled missed its 10 mV at 13 of 20 points, 252 mV at fs, 0 C, 1.62 V. The macro
testbench ran with ngspice's default gmin of 1 pS across every junction, while the trim search
and the sleep testbenches lower it to 1e-18 S (note 5). At 0 C the footer carries only 100 to
150 pA, and the junctions of the sleeping array drew about 600 pA out of VVSS through gmin.
With the footer of note 17 at fs, 0 C, code 2, the array and footer alone settled at 0.916 V
with the default gmin and at 1.168 V with 1e-18 S, the 252 mV of the row. The macro testbench
now sets gmin to 1e-18 S, and at that point VVSS at wake lies 1.6 mV below its operating point.

22. Device bypass and the StrongARM decision at ff, cold
========================================================

The 16 bits of note 20 are read correctly at ff, 0 C, 1.98 V, code 3, both with a time point
forced every 50 ps around sense enable and with device bypass off and no forced points; the
second took 712 s of analysis against 981 s for the first, with other runs sharing the
machine. With bypass, a device keeps its last evaluation while its terminal voltages move
less than the tolerance, so inside a Gear step the StrongARM's devices could lag the
sense-enable edge. The macro testbench runs with bypass off.

23. A code window that reaches below the retention edge at fs
=============================================================

The footer of note 17 put code 0 near 0.30 V, and code 0 kept every bit of the chip at tt, ss
and fs. Sweeps of a forced VVSS on the corner chip's array at 27 C and 1.62 V (20 mV steps,
both patterns, scratch runs not kept in the project) put the worst bit's retention edge at
0.12 to 0.14 V at fs, 0.20 to 0.22 V at ss, 0.24 to 0.26 V at tt, 0.30 to 0.32 V at ff and
0.44 to 0.46 V at sf. The window must reach from below 0.12 V to above 0.46 V plus the 80 mV
guard, which needs a wider ratio of clamp to bleed at code 0 than binary legs on a full base
leg give. The clamp now has six diodes a leg and a base of a quarter unit, and the bleed a base
of half a unit, so code 0 lies at 64 to 96 mV at 27 C and code 7 at 0.68 to 0.69 V.

That footer first settled slowly when cold, 16 mV short of its operating point 10 ms after
sleep entry at fs, 0 C, code 3, with the array. Its disabled clamp legs, enabled at their feet,
charged their six inner nodes from VVSS through their own diodes for tens of milliseconds:
without the disabled 4x leg, the footer alone came within 0.25 mV of its operating point in
10 ms instead of 5 mV. Each trim leg is now enabled at its top by a PMOS on an inverted trim
bit. An lvt enable, whose gate sits only VRET above VVSS when the leg is off, leaked enough to
lift code 0 at fs from 61 to 217 mV (footer alone, 27 C). The enables are pfet_01v8 devices of
2/0.15 um, with which code 0 at fs lies at 97 mV.
Both stacks moved to the minimum length, which in this kit carries as much subthreshold current
per width as 0.5 um on a third of the gate capacitance. The footer grew from 44 to 54 devices.

24. Rounding in the VDD current of the sleeping array
=====================================================

The source currents of the sleeping array and footer summed to 3.5 to 9 pA instead of zero,
above 1% of the footer current at the weak codes, so the trim search called those points
unresolved. The error sits in the current of the array's VDD source. VDD is the body terminal
of about a thousand PMOS devices, every transistor model of the kit carries a network of 50 ohm
body resistors (rbodymod = 1), and the VDD current is the small difference of terms of tens of
milliamperes. With rbodymod set to 0 in a copy of the models, the sum fell below 0.02 pA with
VRET unchanged to four digits (runs/vret). The footer now has its own supply source in the trim
search, a point is judged by the residual of the footer's own terminals, and the supply current
is taken from the array's VSS and VVSS currents and the footer's source.


25. The corner chip's seed
==========================

The trim search wrote its own seed option after the header, but ngspice keeps the first seed
option of a deck, so the chip took the header's seed. Every corner run has seed 1 in its
header, and every figure of the trim search so far belongs to that draw. In a mismatch run the
header carries the sample's seed, and two samples of the retention testbench at tt solved
different chips (VVSS 1.195 V and 1.201 V at code 4). The search now includes a copy of the
header without its seed, and the chip's seed is 1, the draw of every earlier figure.

26. Sleep N-curves in the kit's compatibility mode
==================================================

The retention testbench failed at fs and ss, 0 C, and at ss, 70 C (two samples a corner at
1.62 V, extracted bitcell, `signoff sim runs/retention/retention.toml retention --samples 2`). At 0 C the DC sweep of the forced node failed Newton at a few steps near the
metastable point. ngspice then tried gmin and source stepping, and after them the transient
continuation, which returned points that were no solution (spikes of up to 150 nA among
currents of 0.1 pA); these set the tolerance that decides which samples count as zero, so a
crossing was lost. The same deck run without the kit's HSPICE compatibility mode (hsa, which
signoff's start-up file sets) converged at every step. Going straight to the transient
continuation (gmin and source stepping off) mended fs and ss at 0 C but left such points at
sf, 0 C and fs, 70 C, where ngspice's own sequence gave smooth curves; neither setting served
every corner (runs of two samples a corner, one with each setting). The testbench now sweeps
each side with both settings and takes every curve with one or three crossings; where both
settings gave curves, over 40 sides, they agreed within 0.9 mV, and the testbench fails where
they differ by more than 1 mV or where neither gives a curve.

Two more causes showed on the way. At ss, 70 C the low node rests a fraction of a millivolt
below VVSS, outleaked to ground, so a sweep that starts at VVSS begins inside the first lobe;
the sweep now runs from 5 mV below VVSS to 10 mV above VDD. A wider start (0.1 V) was tried
first: the currents below VVSS grow to tens of picoamperes and raise the zero tolerance above
the whole second lobe at ss, 0 C. At ff, 0 C the first lobe (nanoamperes, the fast pull-down)
is two thousand times the second (the slow pull-up), above the tolerance of a thousandth of the
largest current that the hold sweeps use; a sweep that runs past both rests needs no stable
ends, and the retention testbench takes a millionth.

27. Transient fallbacks in a log of two streams
===============================================

The trim search marks a point whose operating point came from ngspice's transient fallback by
the order of the fallback's note and the point's marker in the log. The notes go to stderr and
the markers to stdout, which were captured apart, so every fallback was reported apart from its
point and the footer design run stopped at five phases (ss, sf and fs cold, sf hot, tt cold at
1.98 V). ngspice now runs with both streams in one unbuffered pipe; in a rerun of the ss cold
phase the fallbacks fell at code 0 of each pattern, as settling at that code had suggested.

28. Sleep entry at ss, cold, a tenth of a millisecond late
==========================================================

The footer design run (runs/vret, schematic periphery with the extracted bitcell) gave VVSS 10.09 ms to come within 10 mV of its operating
point after sleep entry at ss, 0 C, 1.62 V and the trimmed code 3, against 10 ms, and 9.52 ms
at fs. The last millivolts follow the small-signal time constant of the VVSS node against the
bleed and clamp stacks, which scales with the footer's current. Every bleed and clamp device
was widened by one half (bleed unit 192 um, clamp unit 30 um), which keeps the width ratio and
so VRET within a few millivolts. A scratch run of the ss deck with the wider footer went from
9.2 to 7.0 ms against its final value; the design run redone gives 7.55 ms at ss and 7.07 ms
at fs at the trimmed codes, with the same trimmed code at every corner, and the sleep current
at tt, 27 C, 1.8 V rose from 10.7 to 12.8 nA with the periphery's 6.6 nA, under the 15 nA
stretch. Earlier attempts at the same figure were the first bleed footer (10.3 ms at fs, code
0, footer alone) and the minimum-length stacks of design note 23.

29. Whole words of 1s lost again after the footer was widened
=============================================================

The clean-clone run of .ci/run with the widened footer (design note 28, schematic periphery with
the extracted bitcell) read whole words wrong at four of
the twenty points of row function: ff, 0 C, 1.98 V (80 bits, five words in each pattern); sf,
0 C, 1.98 V (16); ss, 70 C, 1.62 V (8, one word); tt, 0 C, 1.62 V (8, the first word after the
second wake). VRET there was 326 to 824 mV, far above any retention edge, and VVSS was within
0.1 mV of ground at the first clock edge. The ss deck was run again with the storage nodes,
bitlines, sense enable and outputs of the failing word saved: the stored bits were intact, the
bitlines of the 1s stayed at 1.59 V against a vref of 1.22 V and those of the 0s fell, the
outputs of the 0s fell and those of the 1s never rose, and one time step of 0.37 ns spanned the
rise of sense enable. This is the failure of design note 14 at other points: Gear steps and
device bypass off (design note 22) had not removed it at every point. A rerun with the signoff start-up file was needed to reproduce
it at all: without ng_nomodcheck the kit's model check clamps a parameter (A2 above 1) and the
same deck read every bit.

The fix is in the testbench. Breakpoints every 50 ps over the high phase of every read, the step
that the access and read-path testbenches hold, read every bit in scratch runs at the ss and sf
points but took 1,350 and 1,387 s of analysis against 620 s, because ngspice restarts with a short
step after each breakpoint (about four time points a breakpoint). The macro testbench now carries
a step governor instead: a 3 GHz sine on a 1 pF capacitor, on a net of its own, gated on from 1 to
4 ns after each read's clock edge, whose truncation error holds the steps there to 54 to 63 ps at
most and about 40 ps across sense enable (which rises 1.5 ns after the edge at ff, 0 C, 1.98 V and
3.05 ns at ss, 70 C, 1.62 V). With it device bypass is on again. Scratch runs of the four failing
decks of the clean-clone run, with the signoff start-up file, read every bit in 666 to 758 s of
analysis with six or seven runs sharing the machine, against 546 to 573 s for the unchanged decks at the
same load; the governor alone without bypass took 763 to 775 s. The full set of points is in the
clean-clone run of .ci/run named in the README.

30. Footer alone against the chip, and the order of mismatch draws
==================================================================

ngspice draws the kit's mismatch in the order in which instances are expanded. The chip deck of
the trim search expanded the array before the footer, so the footer alone with the chip's seed
got other footer devices than the chip. At sf, code 7, its VRET lay 3.8 mV (0 C) and 4.1 mV
(27 C) above the chip's, against the 2 mV of row footer_alone. The footer is now expanded first,
then the array, both in the chip deck (madkeep/trim.py) and in the top level
(scripts/gen_netlists.py), so the search, the footer alone and the whole macro draw the same
devices. The gap is now 0.37 to 0.70 mV at 0 and 27 C and 1.42 mV at 70 C, where the array's
share of the VVSS current is largest (`signoff sim signoff/madkeep.toml trim --corner sf
--samples 0` at bf30813, extracted bitcell with schematic periphery, and a scratch run with
the two instances swapped). The macro deck on the corner chip at sf, 0 C, 1.62 V sleeps at
686.2 mV, the chip's 686.24 mV, where the array-first chip gives 682.7 mV.

31. A guard table that never clips
==================================

The guard table held 0 for a lowest keeping code of 7, so every lowest keeping code mapped to
at most code 7 and the clip flag could never rise. A part whose worst bit held only at code 7
would ship at code 7 with no guard at all. Entry 7 is now 1, so such a part clips and is
rejected. A test holds every entry against the committed trim table of the five corner chips:
each entry meets the 80 mV guard or clips. The step from code 5 to code 6 is 70 to 75 mV at
every corner, below the guard, so entry 5 stays at 2.

32. The function row slept a nominal array
==========================================

The whole-macro transient of row function took the corner chip's code but slept a nominal
array, whose cells keep their bits far below that chip's retention edge, so a code one step too
low would likely have passed. The macro testbench now runs on the corner chip itself: the
header's seed is taken out, then the mismatch switch is set on and the chip's seed 1 given.
Its VVSS at wake lies 0.05 mV (sf, 0 C, 1.62 V, code 7) and 0.15 mV (tt, 0 C, 1.62 V, code 4)
from the chip's own sleeping operating point (`signoff sim signoff/madkeep.toml macro_trim
--corner sf --samples 0 --at vdd=1.62 --at temp=0` at 5febdcd, extracted bitcell with
schematic periphery).

33. The macro testbench at half its cost
========================================

The whole-macro transient took about 840 s of analysis at tt, most of it in 64 clock cycles of
about 90 time points and six Newton iterations each, with 30 to 65 s to the first time step.
It now takes 430 to 465 s at the same point, side by side with the old deck under the same
load. Four changes carry this, and three settings failed on the way.

The starting state held a nodeset on every storage node, 781 in all, and ngspice clears each
nodeset's row against all 21,809 nodes in every iteration that holds them, so an
operating-point iteration cost 0.33 s against 13 ms for a transient one. With the footer ahead
of the array (design note 30) the first Newton run from the nodesets failed after 100
iterations and gmin stepping followed, 67 s before the first time step. One nodeset a cell
(q alone) and gmin stepping straight away (noopiter) bring this to about 5 s.

The step governor of design note 29 is now gated by the circuit itself. At a relative tolerance
of 5e-3 the 3 GHz tone held the steps across the rise of sense enable to only 85 to 99 ps, and a
tone gated from the fall of the replica bitline read the 1s of the first word after the first
wake as 0 at tt, code 7 (8 bits): it switched on while the steps were 140 to 170 ps, more than
half its period, and a sine sampled that coarsely shows no truncation error. The testbench now
runs two tones, 2.5 GHz from each read's clock edge, where the edge's breakpoint keeps the
steps short, and 4 GHz from the replica bitline's fall to 0.9 VDD, both until sense enable has
been high for 0.5 ns. They hold the steps across sense enable to 52 to 58 ps, and the relative
tolerance is 5e-3. A voltage tolerance of 0.1 mV lets idle devices be bypassed. The breakpoints
at the end of every sample window (design note 13) are gone, because the clock's fall comes
0.5 ns before every window and an unchecked bit still counts as an error.

A charge tolerance of 1e-13 C on top of that cut a write cycle from 47 to 31 points, but read
44 bits wrong at sf, 0 C, 1.98 V, code 7: the StrongARMs decided correctly, then one 0.45 ns
step after the clock's fall spanned the fall of sense enable, the StrongARM's reset and the
start of precharge, and outputs reading 0 rose to 1.2 to 2.0 V inside the sample window. A
relative tolerance of 1e-2 read 8 bits wrong at tt in a four-row scratch deck. Both were left
out.

The deck at 1c7bb72 read every bit at the points where the StrongARM first failed (ff, 0 C,
1.98 V, codes 3 and 4, 440 and 450 s; sf, 0 C, 1.98 V, code 7, 488 s; ss, 70 C, 1.62 V, code
3, 526 s, and again with the corner chip's mismatch, 538 s; tt, 0 C, 1.62 V, code 4, 491 s),
with four or five such runs sharing the machine, scratch runs of `signoff sim
signoff/madkeep.toml macro` with the code set in a copy of the deck, extracted bitcell with
schematic periphery. Side by side at tt, 27 C, 1.8 V, code 7, it took 429.9 and 465.1 s of
analysis against 841.6 and 839.3 s for the deck of 5217455 on the present netlist and 776.4 s
for a checkout of 5217455 itself, with every bit read and VVSS at wake, the retained voltage and
VVSS at the first edge within 0.02 mV of the old deck. That is 1.96 and 1.80 times against the
old deck and 1.67 times against the old checkout, short of the factor of two that was aimed at.

34. Short testbenches that stepped finely everywhere
====================================================

The short testbenches held a fine step over their whole run. The read-path testbench capped
its step at 50 ps over all 54 ns (1,146 time points), the write testbench took 10 ps steps
over 40 ns (4,086 points), and the sleep testbenches held 10 us steps over 20 ms. The read
path and the write now carry step governors of the macro testbench's kind, a sine on a
capacitor of its own gated on only where a decision or a peak is made: 5 GHz from each rising
clock edge for 4 ns in the read path (at most 49.9 ps across sense enable) and 14 GHz over each
write in the write testbench (about 6 ps), with steps up to 0.2 ns elsewhere. The sleep
testbenches take steps up to 200 us. Side by side with the old decks at the same corners and
seeds, every error count stayed 0, margin_mv moved by 0.1 to 2.0 mV toward a 10 ps reference,
write time by under 0.3 ps and the row-write bump at ff, 1.98 V, 70 C from 129.33 to 129.78 mV
(130.01 mV with a 40 GHz governor). The runs went from 15.6 to 12.0 s (read path), 16.2 to
6.3 s (write), 302 to 97 s (sleep pattern) and 152 to 57 s (sleep), with old and new decks
sharing the machine (scratch runs of `signoff sim signoff/madkeep.toml` on copies of both
decks, extracted bitcell with schematic periphery, at 743af01 and 19f7352).

Three settings failed on the way. A read-path governor gated from 1 ns after the clock edge
moved sense enable at ff, 0 C by about 35 ps and the zero-side swing by up to 33 mV, because at
ff the read select and the bitline discharge start within 1 ns of the edge, so the gate opens
at the edge. A relative tolerance of 5e-3 in the read path read one bit wrong at each end of
the vref window at ff, 0 C, sample 1, and lowered margin_mv from 409.5 to 389.6 mV, so the
read path keeps 2e-3. Truncation-error steps up to 0.2 ns without a governor read the row-write
bump at ff, 1.98 V, 70 C as 117.5 mV against 129.3 mV, because VVSS stays within 10 mV of its
peak for about 20 ps.

35. A fallback point of the same sign as its lobe
=================================================

With each retention sample on its own footer alone, the sample's VRET differs from sample to
sample, and at fs, 0 C, sample 21 the two solver settings of the sleep N-curve disagreed by
1.06 mV (218.50 against 219.56 mV) and voided the run. The curve from ngspice's own stepping
held one point at -2.4 nA between neighbours of a few femtoamperes, left by the transient
continuation after gmin and source stepping failed. It added no crossing, so the crossing count
did not reject it, but it raised the zero tolerance of the crossings (a millionth of the
largest current) above the currents either side of the metastable point and moved that
crossing by a millivolt. A curve is now dropped where a point departs from the mean of its
neighbours by more than a hundred times their span, and the other setting must then give the
curve alone. Over the 400 sleep N-curve pairs of that run (`signoff run` of the configuration
without the whole-macro testbenches, at 4ca52b0, extracted bitcell), the rule dropped 117 of the 1,600 curves, each
with points at least 200 times (median 2,000 times) their neighbours, and changed two other
results, by 0.02 and 0.44 mV.

36. Settled VVSS taken as the largest value
===========================================

With steps up to 200 us, the sleep-pattern testbench at fs, 70 C printed 0.91997 V for all
zeros in place of 0.91513 V, and a spread of 0.63 mV in place of 0.07 mV. It took the largest
VVSS of the run, and with longer steps VVSS overshoots by up to 2.5 mV about 0.2 ms after
sleep entry. Both sleep testbenches now take VVSS at the end of the 20 ms sleep.

37. Integration method and the step governor
============================================

The step governor of design note 33 holds the steps only with Gear integration at the default
truncation-error factor (trtol 7). Side by side at tt, 27 C, 1.8 V, code 7, trapezoidal
integration took 308.6 s of analysis against 456.4 s for the Gear deck, but read 74 bits wrong
there and 206 at sf, 0 C, 1.98 V, code 7. A read cycle had 38 to 40 time points against 82 to
83, and sense enable rose inside steps of 0.40 to 0.63 ns, because the tones no longer bounded
the step; tones of 5.6 and 3.5 GHz gave the same steps and 92 bits wrong. Gear with trtol 14
took 325.6 s against 445.0 s and read 72 bits wrong: the coarse tone let the steps grow past
130 ps, the fine tone then began above half its period, and sense enable rose inside steps of
0.19 to 0.30 ns (64 bits wrong with tones of 5 and 3.2 GHz). Gear of order 3 took exactly the
steps of order 2, ngspice's default. Every rejected point is a truncation-error rejection: a
four-row scratch deck gave the same counts with 30 Newton iterations a point allowed as with 10.

Most rejected points come from the tones, because the truncation error of one sine swings with
its phase. A cosine on a second capacitor beside each sine keeps the error of the pair nearly
even over a period, and cut the rejected points at tt from 1,030 to 772, but the steps in the
fine window fell from 45 to 57 ps to 41 to 50 ps, so the accepted points rose from 4,410 to
4,594. It read every bit at the six points of design note 33 with VVSS within 0.01 mV of the
Gear deck, and took 394.0 and 388.7 s against 404.9 and 391.5 s side by side. A gain of 1 to
3% lies within the spread of the load, so the testbench was left unchanged. These were scratch
runs of `signoff sim` with the netlist of 2cb0f91 (extracted bitcell with schematic periphery),
with up to seven ngspice runs sharing the machine.

38. Retention model fits that missed the N-curve
================================================

The first fits of the model's devices weighted every point of the DC sweeps alike, and most
of those points lay at biases that a sleeping cell never sees. The model's sleep SVNM then
missed the transistor N-curve of the extracted cell by 27.8 mV at ss, 70 C, 1.62 V. Five
changes brought every point of model_agreement within 7 mV: the sweeps are weighted towards
the settled sleep bias, the body effect is a polynomial centred in the swept range and held
flat beyond it, the junctions of the pass devices come from a sweep with drain and source
tied, the junctions of the footer's inner stack nodes (about a tenth of the bleed current at
70 C) are in the balance, and sweep points at reversed drain bias are left out of the fits.
These were runs of the model testbench with `signoff sim`, at every corner at 0 and 70 C.

39. The transistor reference of the model near the retention edge
=================================================================

Where the cell is barely bistable, the retention testbench's sweep, which starts 5 mV below
VVSS, and its zero tolerance gave noise crossings at ss, 0 C, 0.1 V. The model testbench's own
transistor reference starts 50 mV below VVSS and treats currents under 3 aA as zero, so that
both the model's curve and the transistors' are read by the same rule.

40. The controller testbench's early wake after the model's tables
==================================================================

The early-wake case shortened the model's settling time by the same factor as the wait and
then multiplied it by ten, which put it above the shortened wait only while the stand-in
tables carried a settling time of 10 ms. The retention model gives about 1.1 ms at tt, so the
case no longer woke early. The case now keeps the model's full settling time against the
shortened wait of 20 us.

41. The model's trim code against the corner chip at tt
=======================================================

At 27 C and 1.62 V the model's search keeps code 1 at tt (VRET 239 mV), where the corner chip
on transistors loses 143 of its 512 bits, so the model's code is 3 against the chip's 4. The
model's nominal N-curve agrees with the transistors within a few millivolts there, and twelve
transistor cells with their own mismatch, in scratch runs of the retention deck, all kept both
states at 239 mV. The difference was not traced. Two causes are open: how a cell of the whole
sleeping chip is judged (its stored sign with at least half of VRET across it, at the array's
operating point reached from the nodesets of its stored value, which for a barely bistable
cell may land on the other state), and the model's loss probability from a linear Gaussian
spread of the retention edge, which a 100-sample Monte Carlo of the model itself puts low in
the tail (0.3% against about 1.5% at 0.239 V). The chip_search testbench prints the difference
at every corner, and the trimmed codes of the macro stay those of the transistor search.

42. The allocator of ngspice, and a short trim testbench
========================================================

CI took 379.7 core-minutes at d7fd436, half of it in the 20 whole-macro transients. A 400 ns
scratch run of the macro deck at tt (`perf record` on ngspice, deck of f290203) spent 19% of
its samples in one loop, which walks a list of two-terminal records and stamps the difference
of their node voltages: the load of the 16,940 extracted capacitors, stalled on fetching each
record. The run held 2.76 GB for 3,984 transistors. A scratch deck of 1,000 transistors of one
size held 796 MB with the kit's model file and 66 MB with a copy holding only the one binned
card those devices use. ngspice copies the text of every binned card of a device (48 for
nfet_01v8) with each device it expands; its expanded listing keeps only the card in use, but
the memory stays taken, and the system allocator leaves the device and capacitor records
scattered through it.

make now runs every tool that signoff starts with jemalloc as its allocator (LD_PRELOAD), which
keeps records of one size together. Every run in this note simulates the extracted bitcell with
the schematic periphery. Side by side at tt, 1.8 V, 27 C, code 7, two runs sharing the machine
(`signoff sim signoff/madkeep.toml macro --corner tt --samples 0` on a copy of the deck at
f290203 that prints ngspice's full statistics), the transient took 392.5 s of analysis against
630.1 s with the system allocator: the same 24,654 Newton iterations and 5,440 time points, and
a log identical but for ngspice's memory report. With six runs sharing the machine in CI the
gain is smaller, because the runs contend for memory: macro_trim took 372 to 586 s a run
(median 498 s) against 546 to 705 s (median 594 s) at d7fd436, and the whole CI 300.5
core-minutes against 379.7 (clean-clone run of bb8f927, 57.1 minutes of wall time), with all
1,240 figures of its values.csv equal to those of d7fd436. Against a checkout of 5217455 itself
with the system allocator, both started together at tt while a CI run of six jobs held the
machine, the present deck with jemalloc took 384.7 s of analysis against 940.7 s, 2.45 times
faster, with every bit read in both (the present run ended after about 6.5 minutes, the old one
ran on under the same CI load).

No tolerance stands behind the iterations a point. A 150 ns scratch run of the write phase took
5.2 Newton iterations a time point, and gmin 1e-12, device bypass off, abstol 1e-9 and vntol
1e-3 each left its 3,782 iterations between 3,674 and 3,788; a relative tolerance of 2e-2 took
517 time points in place of 722 at 5.7 iterations each. These were diagnostics, and none was
adopted.

The planted footer fault reruns row weakest_code at every corner, which reran the whole trim
testbench: the transistor search of 16 whole-chip operating points, the chip at two more
temperatures, the footer alone, the model's fit and trimctl, 17.9 core-minutes in the run of
bb8f927. The trim testbench now solves the corner chip at code 0 alone, fits the model and runs
trimctl, which its two locked rows need; the search, the footer alone and the model's VRET
against the chip at every code went to a testbench of their own, chip_search. At ss the short
testbench read 314 bits lost at code 0, as the search did, and with the fault applied to a copy
of the project it read 0 at fs (`signoff sim signoff/madkeep.toml trim`, 45 s a run).

In the clean-clone CI run of 54cfc3d the trim testbench took 4.2 core-minutes, the planted
fault's rerun 6.8 and chip_search 16.0, against 15.9 and 17.9 for the whole trim testbench and
its rerun at bb8f927; the run took 295.3 core-minutes and 52.5 minutes of wall time, with every
figure of values.csv again equal to d7fd436. The 20 whole-macro transients still take 155.6
core-minutes, so the budget of 200 stays out of reach with every row's runs kept.
