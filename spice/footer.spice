* ------------------------------------------------------------------------------
* footer.spice     sleep switch, gated bleed and trimmed clamp
* ------------------------------------------------------------------------------

.subckt footer vvss act trim0 trim1 trim2 vdd vss

* Switch
* Sized for the VVSS bump of a whole-row write and the wake. L = 0.5 rather
* than minimum cuts its sleep leakage, which adds to the clamp at every code.
XMS    vvss   act    vss    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Bleed, VDD into VVSS, sleep only
* ------------------------------------------------------------------------------
* The bleed diodes sit in an isolated p-well tied to VVSS, which needs a deep
* n-well around them. With its body at the foot of its own stack the bleed
* matches the clamp, so a common threshold shift cancels.

* Sleep enable
* Off while act is high, because a diode stack with the whole supply across it
* would carry milliamperes when awake.
XME    bt     act    vdd    vdd  sky130_fd_pr__pfet_01v8_hvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

* Leg enables
* A leg conducts while its trim bit is low, so the bleed is weighted by the
* complement of the code and the clamp-to-bleed ratio runs from 1/8 to 8.
XMG0   bt0    trim0  bt     vdd  sky130_fd_pr__pfet_01v8_hvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMG1   bt1    trim1  bt     vdd  sky130_fd_pr__pfet_01v8_hvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMG2   bt2    trim2  bt     vdd  sky130_fd_pr__pfet_01v8_hvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

* Bleed diodes, three a leg
* Three against five clamp diodes set a window of about 0.37 V of VRET. The unit
* is eight times the clamp unit in width, which puts code 0 near 0.15 V.
XBA1   bt     bt     ba1    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBA2   ba1    ba1    ba2    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBA3   ba2    ba2    vvss   vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6

XBB1   bt0    bt0    bb1    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBB2   bb1    bb1    bb2    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBB3   bb2    bb2    vvss   vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6

XBC1a  bt1    bt1    bc1    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBC1b  bt1    bt1    bc1    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBC2a  bc1    bc1    bc2    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBC2b  bc1    bc1    bc2    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBC3a  bc2    bc2    vvss   vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBC3b  bc2    bc2    vvss   vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6

XBD1a  bt2    bt2    bd1    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBD1b  bt2    bt2    bd1    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBD1c  bt2    bt2    bd1    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBD1d  bt2    bt2    bd1    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBD2a  bd1    bd1    bd2    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBD2b  bd1    bd1    bd2    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBD2c  bd1    bd1    bd2    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBD2d  bd1    bd1    bd2    vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBD3a  bd2    bd2    vvss   vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBD3b  bd2    bd2    vvss   vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBD3c  bd2    bd2    vvss   vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6
XBD3d  bd2    bd2    vvss   vvss sky130_fd_pr__nfet_01v8     w=80  l=0.5 ad=23.20 as=23.20 pd=160.6 ps=160.6

* ------------------------------------------------------------------------------
* Clamp, VVSS to VSS
* ------------------------------------------------------------------------------
* Five diodes a leg with bodies at VSS. The unit width sets the sleep current,
* which must settle VVSS within 10 ms at ss, 0 C and stay inside the sleep
* budget at tt.

* Base leg, always on
XCA1   vvss   vvss   ca1    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCA2   ca1    ca1    ca2    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCA3   ca2    ca2    ca3    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCA4   ca3    ca3    ca4    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCA5   ca4    ca4    vss    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58

* Trim legs 1x 2x 4x, each enabled at its foot
XCB1   vvss   vvss   cb1    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCB2   cb1    cb1    cb2    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCB3   cb2    cb2    cb3    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCB4   cb3    cb3    cb4    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCB5   cb4    cb4    cbf    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCBE   cbf    trim0  vss    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

XCC1a  vvss   vvss   cc1    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCC1b  vvss   vvss   cc1    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCC2a  cc1    cc1    cc2    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCC2b  cc1    cc1    cc2    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCC3a  cc2    cc2    cc3    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCC3b  cc2    cc2    cc3    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCC4a  cc3    cc3    cc4    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCC4b  cc3    cc3    cc4    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCC5a  cc4    cc4    ccf    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCC5b  cc4    cc4    ccf    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCCE   ccf    trim1  vss    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

XCD1a  vvss   vvss   cd1    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD1b  vvss   vvss   cd1    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD1c  vvss   vvss   cd1    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD1d  vvss   vvss   cd1    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD2a  cd1    cd1    cd2    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD2b  cd1    cd1    cd2    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD2c  cd1    cd1    cd2    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD2d  cd1    cd1    cd2    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD3a  cd2    cd2    cd3    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD3b  cd2    cd2    cd3    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD3c  cd2    cd2    cd3    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD3d  cd2    cd2    cd3    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD4a  cd3    cd3    cd4    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD4b  cd3    cd3    cd4    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD4c  cd3    cd3    cd4    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD4d  cd3    cd3    cd4    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD5a  cd4    cd4    cdf    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD5b  cd4    cd4    cdf    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD5c  cd4    cd4    cdf    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCD5d  cd4    cd4    cdf    vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 ad=2.90  as=2.90  pd=20.58 ps=20.58
XCDE   cdf    trim2  vss    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends footer
