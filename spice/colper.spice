* ------------------------------------------------------------------------------
* colper.spice     column precharge and tristate write driver
* ------------------------------------------------------------------------------

.subckt colper bl pchb wen d vdd vss

* Enable inverter
XMenp   wenb wen  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in sleep, so no hvt
XMenn   wenb wen  vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Pull-up gate, NAND of wen and d
XMupp1  gup  wen  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases the driver fast
XMupp2  gup  d    vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the wen side
XMupn1  gup  wen  nup  vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, 2x minimum
XMupn2  nup  d    vss  vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, 2x minimum

* Pull-down gate, NOR of wenb and d
* The series PMOS is hvt because it blocks the full supply in sleep.
XMdnp1  pdn  wenb vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ stack of two hvt, drives the 1 um pull-down
XMdnp2  gdn  d    pdn  vdd sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ stack of two hvt, drives the 1 um pull-down
XMdnn1  gdn  wenb vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMdnn2  gdn  d    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Bitline driver
XMdrvp  bl   gup  vdd  vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ 40 fF to 90% in 1 ns at ss
XMdrvn  bl   gdn  vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 40 fF to 10% in 1 ns at ss

* Precharge
* The stack also opens on wen, so a precharge that overlaps the end of a write
* never fights the driver.
XMprep  ppre pchb vdd  vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ restores 40 fF within 50 mV in 2 ns at ss
XMprew  bl   wen  ppre vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ same width as its partner

.ends colper
