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
* heights and the width ratio. lvt carries about five times the current of
* nfet_01v8 for the same stack capacitance, which VVSS needs to settle when
* cold.

* Sleep enable
* Off while act is high, because a diode stack with the whole supply across it
* would carry milliamperes when awake.
XME    bt    act   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* Leg enables
* A leg conducts while its trim bit is low, so the bleed is weighted by the
* complement of the code and the clamp-to-bleed ratio runs from 1/8 to 8.
XMG0   bt0   trim0 bt    vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG1   bt1   trim1 bt    vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG2   bt2   trim2 bt    vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

* Bleed legs, four diodes each, base, 1x, 2x and 4x in width
* Four bleed over five clamp diodes give a window of about 0.4 V of VRET. A
* bleed unit 6.4 times the clamp unit puts code 7 near 0.71 V, above the
* retention edge of the worst bit at sf, and code 0 near 0.30 V.
XBA1   bt    bt    ba1   vvss sky130_fd_pr__nfet_01v8_lvt w=64   l=0.5 ad=18.56  as=18.56  pd=128.6  ps=128.6
XBA2   ba1   ba1   ba2   vvss sky130_fd_pr__nfet_01v8_lvt w=64   l=0.5 ad=18.56  as=18.56  pd=128.6  ps=128.6
XBA3   ba2   ba2   ba3   vvss sky130_fd_pr__nfet_01v8_lvt w=64   l=0.5 ad=18.56  as=18.56  pd=128.6  ps=128.6
XBA4   ba3   ba3   vvss  vvss sky130_fd_pr__nfet_01v8_lvt w=64   l=0.5 ad=18.56  as=18.56  pd=128.6  ps=128.6

XBB1   bt0   bt0   bb1   vvss sky130_fd_pr__nfet_01v8_lvt w=64   l=0.5 ad=18.56  as=18.56  pd=128.6  ps=128.6
XBB2   bb1   bb1   bb2   vvss sky130_fd_pr__nfet_01v8_lvt w=64   l=0.5 ad=18.56  as=18.56  pd=128.6  ps=128.6
XBB3   bb2   bb2   bb3   vvss sky130_fd_pr__nfet_01v8_lvt w=64   l=0.5 ad=18.56  as=18.56  pd=128.6  ps=128.6
XBB4   bb3   bb3   vvss  vvss sky130_fd_pr__nfet_01v8_lvt w=64   l=0.5 ad=18.56  as=18.56  pd=128.6  ps=128.6

XBC1   bt1   bt1   bc1   vvss sky130_fd_pr__nfet_01v8_lvt w=128  l=0.5 ad=37.12  as=37.12  pd=256.6  ps=256.6
XBC2   bc1   bc1   bc2   vvss sky130_fd_pr__nfet_01v8_lvt w=128  l=0.5 ad=37.12  as=37.12  pd=256.6  ps=256.6
XBC3   bc2   bc2   bc3   vvss sky130_fd_pr__nfet_01v8_lvt w=128  l=0.5 ad=37.12  as=37.12  pd=256.6  ps=256.6
XBC4   bc3   bc3   vvss  vvss sky130_fd_pr__nfet_01v8_lvt w=128  l=0.5 ad=37.12  as=37.12  pd=256.6  ps=256.6

XBD1   bt2   bt2   bd1   vvss sky130_fd_pr__nfet_01v8_lvt w=256  l=0.5 ad=74.24  as=74.24  pd=512.6  ps=512.6
XBD2   bd1   bd1   bd2   vvss sky130_fd_pr__nfet_01v8_lvt w=256  l=0.5 ad=74.24  as=74.24  pd=512.6  ps=512.6
XBD3   bd2   bd2   bd3   vvss sky130_fd_pr__nfet_01v8_lvt w=256  l=0.5 ad=74.24  as=74.24  pd=512.6  ps=512.6
XBD4   bd3   bd3   vvss  vvss sky130_fd_pr__nfet_01v8_lvt w=256  l=0.5 ad=74.24  as=74.24  pd=512.6  ps=512.6

* ------------------------------------------------------------------------------
* Clamp, VVSS to VSS
* ------------------------------------------------------------------------------
* Five diodes a leg, bodies at VSS, base, 1x, 2x and 4x in width. Each trim leg
* is enabled at its foot, where the enable sees the least voltage.
XCA1   vvss  vvss  ca1   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
XCA2   ca1   ca1   ca2   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
XCA3   ca2   ca2   ca3   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
XCA4   ca3   ca3   ca4   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
XCA5   ca4   ca4   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58

XCB1   vvss  vvss  cb1   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
XCB2   cb1   cb1   cb2   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
XCB3   cb2   cb2   cb3   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
XCB4   cb3   cb3   cb4   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
XCB5   cb4   cb4   cbf   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 ad=2.9    as=2.9    pd=20.58  ps=20.58
XCBE   cbf   trim0 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

XCC1   vvss  vvss  cc1   vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58
XCC2   cc1   cc1   cc2   vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58
XCC3   cc2   cc2   cc3   vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58
XCC4   cc3   cc3   cc4   vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58
XCC5   cc4   cc4   ccf   vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58
XCCE   ccf   trim1 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

XCD1   vvss  vvss  cd1   vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58
XCD2   cd1   cd1   cd2   vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58
XCD3   cd2   cd2   cd3   vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58
XCD4   cd3   cd3   cd4   vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58
XCD5   cd4   cd4   cdf   vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58
XCDE   cdf   trim2 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends footer
