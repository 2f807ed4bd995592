=====================
madkeep design notes
=====================

Each note records a design failure met while building the first whole macro, its cause and
its fix. Figures come from the schematic.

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

8. Operating points of the sleeping array are not resolved to femtoamperes
==========================================================================

The sum of all source currents of the sleeping array and footer should be zero. It is about
5 pA at every corner, against footer currents of 0.2 to 30 pA, while a single cell solved on
its own closes to 0.1 fA. The residual is solver tolerance accumulated over 2,600 devices.
Tightening reltol and vntol made the operating point fail to converge. VRET figures of the
footer design run are marked where the residual exceeds a tenth of the footer current, and a
method that resolves the array to femtoamperes is still open.

9. Testbench slips in ngspice control blocks
============================================

Three slips cost whole runs of the macro testbench. Results of .meas lines are not vectors
inside a control block in batch mode, so every measure is taken with meas in the control
block. A vector made by let lives in the plot of the last analysis and is gone after the next
one, so values that cross analyses are kept in variables (set). Edge times of piecewise-linear
sources after a sleep of microseconds lost their 0.2 ns offsets when printed with four
significant digits, which made edges of zero width, so times are printed with seven.
