* Bench fixtures: controller-like output buffer

.subckt bench_drv IN OUT VDD VSS
XN1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_drv

* controller flip-flop input as a load
.subckt bench_load IN VDD VSS
XN1 out IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 out IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends bench_load

* controller output stage alone, fed with the complement
.subckt bench_inv INB OUT VDD VSS
XN2 OUT INB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XP2 OUT INB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inv
