* Column write driver with select

.subckt write_driver WD CSEL BL BLB VDD VSS

* data complement
* drives one NAND input pair, 5 um of gate
XNI wdb WD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the NMOS, even edges
XPI wdb WD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* BL low for a selected zero
* stack of two, holds BL near 0.2 V against both copies' pull-ups at fs_hot
XN1 BL CSEL bl_stack VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as the upper device
XN2 bl_stack wdb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds an unselected BL within 10% of VDD against one copy's read current at sf_hot
XP1 BL CSEL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* high side of a selected column
XP2 BL wdb VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLB low for a selected one
* mirror of the BL side
XN3 BLB CSEL blb_stack VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror of the BL side
XN4 blb_stack WD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror of the BL side
XP3 BLB CSEL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror of the BL side
XP4 BLB WD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends write_driver
