* Wordline buffer for one row

.subckt wl_driver IN WL VDD VSS

* input stage
* taper about 4 to the output stage
XN1 wlb IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* skewed up, speeds the WL rise
XP1 wlb IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output stage
* WL fall is not timed
XN2 WL wlb VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 64 access gates in 0.5 ns at ss_cold
XP2 WL wlb VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends wl_driver
