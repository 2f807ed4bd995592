* ------------------------------------------------------------------------------
* ctrl.spice       input registers, phases, replica timing, sleep gating
* ------------------------------------------------------------------------------

* Positive-edge register, static master-slave with clocked feedback
.subckt ctrl_dff d q ck ckb vdd vss
XM1    d      ckb    m1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2    d      ck     m1     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3p   m2     m1     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM3n   m2     m1     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4    m1f    m2     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM5    m1     ckb    m1f    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6    m1     ck     m1g    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM7    m1g    m2     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8    m2     ck     s1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9    m2     ckb    s1     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10p  q      s1     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM10n  q      s1     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM11   s1f    q      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM12   s1     ck     s1f    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM13   s1     ckb    s1g    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM14   s1g    q      vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ctrl_dff

* Data latch, transparent while en is high; q is the storage node itself
* The keeper is long and weak, and its pull-down is cut while the latch is
* transparent: a keeper that pulled down at full strength held q below the
* input inverter's trip point against the pass gate in some mismatch samples
* at ss. The pull-up needs no cut, being a PMOS against an NMOS pass device.
.subckt ctrl_dlat d q en enb vdd vss
XM1    d      en     q      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2    d      enb    q      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3p   qb     q      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3n   qb     q      vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4p   q      qb     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4n   q      qb     kn     vss sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
XM5n   kn     enb    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ctrl_dlat

.subckt ctrl clk a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we sleep
+ ra0 ra1 ra2 ra3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wphb aphb rphb slp pchb wen sae act
+ dwl dwlb dwas dwasb dras dwlf rbl vref vdd vss

* Clock buffer
XM1p   ckb    clk    vdd    vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM1n   ckb    clk    vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2p   ck     ckb    vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2n   ck     ckb    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sleep buffer; act also drives the footer switch gates (about 0.2 pF)
XM3p   sleepb sleep  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM3n   sleepb sleep  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4p   slp    sleepb vdd    vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4n   slp    sleepb vss    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5p   act    slp    vdd    vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5n   act    slp    vss    vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Address and write-enable registers
XF0    a0     ra0    ck     ckb    vdd vss ctrl_dff
XF1    a1     ra1    ck     ckb    vdd vss ctrl_dff
XF2    a2     ra2    ck     ckb    vdd vss ctrl_dff
XF3    a3     ra3    ck     ckb    vdd vss ctrl_dff
XF4    we     weq    ck     ckb    vdd vss ctrl_dff
XM6p   weqb   weq    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM6n   weqb   weq    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Data latches
* They stay closed from the clock edge until the write driver has released,
* so new data can never reach a bitline while a word line is still open.
XL0    d0     dq0    lat    latb   vdd vss ctrl_dlat
XL1    d1     dq1    lat    latb   vdd vss ctrl_dlat
XL2    d2     dq2    lat    latb   vdd vss ctrl_dlat
XL3    d3     dq3    lat    latb   vdd vss ctrl_dlat
XL4    d4     dq4    lat    latb   vdd vss ctrl_dlat
XL5    d5     dq5    lat    latb   vdd vss ctrl_dlat
XL6    d6     dq6    lat    latb   vdd vss ctrl_dlat
XL7    d7     dq7    lat    latb   vdd vss ctrl_dlat
XL8    d8     dq8    lat    latb   vdd vss ctrl_dlat
XL9    d9     dq9    lat    latb   vdd vss ctrl_dlat
XL10   d10    dq10   lat    latb   vdd vss ctrl_dlat
XL11   d11    dq11   lat    latb   vdd vss ctrl_dlat
XL12   d12    dq12   lat    latb   vdd vss ctrl_dlat
XL13   d13    dq13   lat    latb   vdd vss ctrl_dlat
XL14   d14    dq14   lat    latb   vdd vss ctrl_dlat
XL15   d15    dq15   lat    latb   vdd vss ctrl_dlat

* Latch enable, lat = nor(ck, wen)
XM7a   latx   ck     vdd    vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7b   lat    wen    latx   vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7c   lat    ck     vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM7d   lat    wen    vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM8p   latb   lat    vdd    vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM8n   latb   lat    vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Row-phase delay
* The row phases wait for ckd so that the registered address has passed the
* predecoders before any row line can rise. Long channels set the delay and
* track the register's own clock-to-output over process.
XM9p   ck1    ck     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM9n   ck1    ck     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10p  ck2    ck1    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM10n  ck2    ck1    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM11p  ck3    ck2    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM11n  ck3    ck2    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM12p  ckd    ck3    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM12n  ckd    ck3    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Read phase, rd = ckd & !weq & act
XM13a  rdb    ckd    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM13b  rdb    weqb   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM13c  rdb    act    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM13d  rdb    ckd    rdx1   vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM13e  rdx1   weqb   rdx2   vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM13f  rdx2   act    vss    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM14p  rd     rdb    vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14n  rd     rdb    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rphb feeds 17 row drivers (about 80 fF with wire)
XM15p  rphb   rd     vdd    vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15n  rphb   rd     vss    vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Write phase, wr = ckd & weq & act
XM16a  wrb    ckd    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM16b  wrb    weq    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM16c  wrb    act    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM16d  wrb    ckd    wrx1   vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM16e  wrx1   weq    wrx2   vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM16f  wrx2   act    vss    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM17p  wr     wrb    vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17n  wr     wrb    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18p  aphb   wr     vdd    vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18n  aphb   wr     vss    vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Word-line phase: rises with wr, falls after it
* The extra delay makes every WAS fall before its word line, so the loop
* closes while the bitline still holds the new data.
XM19p  wd1    wr     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM19n  wd1    wr     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM20p  wrd    wd1    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM20n  wrd    wd1    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM21a  wpx    wr     vdd    vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM21b  wpn    wrd    wpx    vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM21c  wpn    wr     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM21d  wpn    wrd    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM22p  wp     wpn    vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22n  wp     wpn    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23p  wphb   wp     vdd    vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM23n  wphb   wp     vss    vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Write driver enable, wen = wr | dwlf
* The dummy word line's far end holds the drivers on until every word line
* is down.
XM24a  wex    wr     vdd    vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM24b  wenb   dwlf   wex    vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM24c  wenb   wr     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM24d  wenb   dwlf   vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM25p  wen    wenb   vdd    vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM25n  wen    wenb   vss    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Precharge release, pchb = ck | rd | wen
* Precharge stays off until the write drivers have released, and in sleep
* (clock low) it holds every bitline at VDD.
XM26a  pcx1   ck     vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26b  pcx2   rd     pcx1   vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26c  pcn    wen    pcx2   vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26d  pcn    ck     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM26e  pcn    rd     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM26f  pcn    wen    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM27p  pchb   pcn    vdd    vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM27n  pchb   pcn    vss    vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dummy row driver, selected on every access
Xdrow  vdd    vdd    wphb   aphb   rphb act dwl dwlb dwas dwasb dras vdd vss rowdrv

* Replica column
* One stack reads a 0 on every access. The other fifteen rows of a column load
* the bitline only with their M9 drains, gates low, so one off device carries
* fifteen cells' drain area and perimeter.
XMR0   rbl    pchb   vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR9    rbl    dras   rr     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR10   rr     vdd    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRL    rbl    vss    vss    vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3

* Sense enable, sae = rd & !rbl
* The rbl inverter trips low (about 0.37 V at ss), so sense enable waits until
* the replica, and with it a bitline reading 0, has fallen most of the way.
* This adds about 0.18 ns to access at ss and takes the worst swing past vref
* at sense enable from about 7 sigma to the 10.6 below.
*
* Read margin at sense enable, ss and 70 C (readpath bench, 40 samples)
*   bitline reading 0, below vref       935 mV mean
*     replica and sense timing           62 mV sigma
*     read stack                         59 mV sigma
*   bitline reading 1, above vref       411 mV mean, 1 mV sigma
*   StrongARM offset                     20 mV sigma (unit bench, ss)
*   StrongARM noise, .noise estimate    4.4 mV rms (unit bench, ss, 70 C)
*   reading 0                          10.6 sigma, 9.4 at vref = VDD - 0.5 V
*   reading 1                          20.0 sigma, 15.2 at vref = VDD - 0.3 V
XM28p  rblb   rbl    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, weak side of a low trip point
XM28n  rblb   rbl    vss    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three times the PMOS, trips near 0.23 VDD
XM29a  saeb   rblb   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND2, 2x minimum
XM29b  saeb   rd     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND2, 2x minimum
XM29c  saeb   rblb   sex    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two, 2x minimum
XM29d  sex    rd     vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of two, 2x minimum
XM30p  sae    saeb   vdd    vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sixteen StrongARM tails and the sae wire
XM30n  sae    saeb   vss    vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS, the falling edge is not critical

* Reference decoupling
* Each StrongARM pulls about 1.5 fC from vref when sae rises (unit bench, ss),
* so sixteen reading together pull about 25 fC. Four 20 x 20 um MIM plates
* (about 3.2 pF) over the logic hold the dip to about 5 mV in the access bench.
XCref1 vref   vss    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCref2 vref   vss    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCref3 vref   vss    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCref4 vref   vss    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends ctrl
