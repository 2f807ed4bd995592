* ------------------------------------------------------------------------------
* sa.spice         StrongARM sense amplifier with SR latch
* ------------------------------------------------------------------------------

.subckt sa bl vref sae q sleep vdd vss

* StrongARM core
* The bl side (outb) falls when bl is above vref.
XMtail  tail sae  vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ 0.7 ns from sae to q at ss
XMinb   midb bl   tail vss sky130_fd_pr__nfet_01v8     w=1    l=0.3  ad=0.29   as=0.29   pd=2.58 ps=2.58 $ small gate: its kickback must not pull a 22 fF bitline past vref
XMinr   midr vref tail vss sky130_fd_pr__nfet_01v8     w=1    l=0.3  ad=0.29   as=0.29   pd=2.58 ps=2.58 $ matches its partner
XMnb    outb outr midb vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.3  ad=0.435  as=0.435  pd=3.58 ps=3.58 $ latch offset referred to input, 0.45 um2
XMnr    outr outb midr vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.3  ad=0.435  as=0.435  pd=3.58 ps=3.58 $ latch offset referred to input, 0.45 um2
XMpb    outb outr vdd  vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.3  ad=0.435  as=0.435  pd=3.58 ps=3.58 $ latch offset referred to input, 0.45 um2
XMpr    outr outb vdd  vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.3  ad=0.435  as=0.435  pd=3.58 ps=3.58 $ latch offset referred to input, 0.45 um2

* Reset while sae is low
XMrob   outb sae  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ resets in the low half of a cycle
XMror   outr sae  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ resets in the low half of a cycle
XMrmb   midb sae  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ clears memory of the last decision
XMrmr   midr sae  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ clears memory of the last decision

* Output inverters
* Each StrongARM output drives one inverter, not the latch, because a latch
* input loads the two sides unequally by its state and adds hysteresis.
XMibp   set  outb vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt, blocks the supply in sleep
XMibn   set  outb vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMirp   reset outr vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt, blocks the supply in sleep
XMirn   reset outr vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* SR latch of two NOR2
XMhp1   hp   reset vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ stack of two hvt, off in sleep
XMhp2   hold holdb hp  vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ stack of two hvt, off in sleep
XMhn1   hold reset vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMhn2   hold holdb vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMbp1   bp   set  vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ stack of two hvt, off in sleep
XMbp2   holdb hold bp  vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ stack of two hvt, off in sleep
XMbn1   holdb set vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMbn2   holdb hold vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Output driver, NOR of holdb and sleep
* The series PMOS are hvt because they block the full supply in sleep.
XMop1   qp   sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ stack of two hvt, 20 fF in 0.5 ns at ss
XMop2   q    holdb qp  vdd sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ stack of two hvt, 20 fF in 0.5 ns at ss
XMon1   q    holdb vss vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 20 fF in 0.5 ns at ss
XMon2   q    sleep vss vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds q low in sleep

.ends sa
