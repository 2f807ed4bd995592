* ------------------------------------------------------------------------------
* bitcell.spice    transmission-gate 10T retention cell
* ------------------------------------------------------------------------------

.subckt bitcell bl wl wlb was wasb ras vdd vvss vss

* Latch
* The pull-ups are hvt at 0.35 um to keep the array's sleep current small beside
* the footer's bleed, which sets VVSS. Minimum-width lvt pull-downs keep the
* active trip point near mid-rail.
XM1  qb  q    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2  qb  q    vvss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3  qx  qb   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4  qx  qb   vvss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Loop gate T1, off only while WAS is high
* Minimum size: it carries only the latch's own hold current.
XM5  qx  wasb q     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6  qx  was  q     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Access gate T2
* With the loop open no ratio is fought, so minimum devices write in well under
* a nanosecond. The PMOS is hvt and long to keep its sleep leakage from the
* bitline into a stored 0 small.
XM7  bl  wl   q     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8  bl  wlb  q     vdd  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Read stack, bitline to VSS, never touching the storage nodes
* Minimum size: 16 cells of bitline and the StrongARM need only about 100 mV
* in the first nanosecond. The replica column in ctrl repeats these two devices.
XM9  bl  ras  r     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 r   qb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bitcell
