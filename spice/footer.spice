* ------------------------------------------------------------------------------
* footer.spice     sleep switch, gated bleed and trimmed clamp
* ------------------------------------------------------------------------------

.subckt footer vvss act trim0 trim1 trim2 vdd vss

* Switch
* Sized for the VVSS bump of a whole-row write at ff, 70 C, 1.98 V; 0.5 um
* long to keep its sleep leakage small beside the clamp.
XMS    vvss  act   vss   vss  sky130_fd_pr__nfet_01v8     w=20   l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58

* ------------------------------------------------------------------------------
* Bleed, VDD into VVSS, sleep only
* ------------------------------------------------------------------------------
* The bleed diodes sit in an isolated p-well tied to VVSS, which needs a deep
* n-well around them. Bleed and clamp are the same lvt device at the same
* length, so a common threshold shift cancels and VRET follows the stack
* heights and the width ratio. Both are at the minimum length, which in this
* kit carries as much subthreshold current per width as 0.5 um (the reverse
* short-channel effect) on a third of the gate capacitance, so VVSS settles
* three times faster.

* Sleep enable
* Off while act is high, because a diode stack with the whole supply across it
* would carry milliamperes when awake.
XME    bt    act   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* Leg enables
* A leg conducts while its trim bit is low, so the bleed is weighted by the
* complement of the code.
XMG0   bt0   trim0 bt    vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG1   bt1   trim1 bt    vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG2   bt2   trim2 bt    vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* Bleed legs, four diodes each: base of half a unit, then 1, 2 and 4 units
* Units of 128 um settled VVSS at ss, 0 C, trimmed code in 10.1 ms; the tail
* follows the footer's current, so a unit of 192 um (and clamp units scaled
* alike, which keeps VRET) took a scratch run of the same deck from 9.2 to
* 7.0 ms against its final value. The half-unit base lets code 7 reach about
* 0.69 V, above the retention edge of the worst bit at sf plus the guard.

XBA1   bt    bt    ba1   vvss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
XBA2   ba1   ba1   ba2   vvss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
XBA3   ba2   ba2   ba3   vvss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
XBA4   ba3   ba3   vvss  vvss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58

XBB1   bt0   bt0   bb1   vvss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XBB2   bb1   bb1   bb2   vvss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XBB3   bb2   bb2   bb3   vvss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XBB4   bb3   bb3   vvss  vvss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58

XBC1   bt1   bt1   bc1   vvss sky130_fd_pr__nfet_01v8_lvt w=384 l=0.15 ad=111.4 as=111.4 pd=768.58 ps=768.58
XBC2   bc1   bc1   bc2   vvss sky130_fd_pr__nfet_01v8_lvt w=384 l=0.15 ad=111.4 as=111.4 pd=768.58 ps=768.58
XBC3   bc2   bc2   bc3   vvss sky130_fd_pr__nfet_01v8_lvt w=384 l=0.15 ad=111.4 as=111.4 pd=768.58 ps=768.58
XBC4   bc3   bc3   vvss  vvss sky130_fd_pr__nfet_01v8_lvt w=384 l=0.15 ad=111.4 as=111.4 pd=768.58 ps=768.58

XBD1   bt2   bt2   bd1   vvss sky130_fd_pr__nfet_01v8_lvt w=768 l=0.15 ad=222.7 as=222.7 pd=1536.58 ps=1536.58
XBD2   bd1   bd1   bd2   vvss sky130_fd_pr__nfet_01v8_lvt w=768 l=0.15 ad=222.7 as=222.7 pd=1536.58 ps=1536.58
XBD3   bd2   bd2   bd3   vvss sky130_fd_pr__nfet_01v8_lvt w=768 l=0.15 ad=222.7 as=222.7 pd=1536.58 ps=1536.58
XBD4   bd3   bd3   vvss  vvss sky130_fd_pr__nfet_01v8_lvt w=768 l=0.15 ad=222.7 as=222.7 pd=1536.58 ps=1536.58

* ------------------------------------------------------------------------------
* Clamp, VVSS to VSS
* ------------------------------------------------------------------------------
* Six diodes a leg, bodies at VSS, base of a quarter unit, then 1, 2 and 4
* units of 30 um, the bleed's ratio. Six diodes and the small base put code 0
* near 70 mV at 27 C, below the retention edge of the worst bit at fs.

XCA1   vvss  vvss  ca1   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5    l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XCA2   ca1   ca1   ca2   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5    l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XCA3   ca2   ca2   ca3   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5    l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XCA4   ca3   ca3   ca4   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5    l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XCA5   ca4   ca4   ca5   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5    l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XCA6   ca5   ca5   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5    l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58

* Leg enables
* Each trim leg is enabled at its top by a PMOS, on with its bit high; lvt
* would leak into a disabled leg, because its gate is only VRET above VVSS.
* With the enable at the foot, a disabled leg's six inner nodes charged from
* VVSS through its own diodes for tens of milliseconds after sleep entry.
* Minimum inverters give the enables their gates from the static trim pins.
XNI0   trimb0 trim0 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI0   trimb0 trim0 vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI1   trimb1 trim1 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1   trimb1 trim1 vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI2   trimb2 trim2 vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2   trimb2 trim2 vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCBE   cbt   trimb0 vvss  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XCB1   cbt   cbt   cb1   vss  sky130_fd_pr__nfet_01v8_lvt w=30   l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCB2   cb1   cb1   cb2   vss  sky130_fd_pr__nfet_01v8_lvt w=30   l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCB3   cb2   cb2   cb3   vss  sky130_fd_pr__nfet_01v8_lvt w=30   l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCB4   cb3   cb3   cb4   vss  sky130_fd_pr__nfet_01v8_lvt w=30   l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCB5   cb4   cb4   cb5   vss  sky130_fd_pr__nfet_01v8_lvt w=30   l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCB6   cb5   cb5   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=30   l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

XCCE   cct   trimb1 vvss  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XCC1   cct   cct   cc1   vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCC2   cc1   cc1   cc2   vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCC3   cc2   cc2   cc3   vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCC4   cc3   cc3   cc4   vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCC5   cc4   cc4   cc5   vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCC6   cc5   cc5   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

XCDE   cdt   trimb2 vvss  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XCD1   cdt   cdt   cd1   vss  sky130_fd_pr__nfet_01v8_lvt w=120   l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XCD2   cd1   cd1   cd2   vss  sky130_fd_pr__nfet_01v8_lvt w=120   l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XCD3   cd2   cd2   cd3   vss  sky130_fd_pr__nfet_01v8_lvt w=120   l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XCD4   cd3   cd3   cd4   vss  sky130_fd_pr__nfet_01v8_lvt w=120   l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XCD5   cd4   cd4   cd5   vss  sky130_fd_pr__nfet_01v8_lvt w=120   l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XCD6   cd5   cd5   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=120   l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58

.ends footer
