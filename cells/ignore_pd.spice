* Ignore pull-down: a path from ML to VSS opens whenever the two copies of a bit disagree

.subckt ignore_pd ML Q QB Q2 Q2B VSS

* copy A high, copy B low
* stack of two, 2x the keeper at fs_hot
XMA1 ML Q midA VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* stack of two, 2x the keeper at fs_hot
XMA2 midA Q2B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* copy A low, copy B high
* stack of two, 2x the keeper at fs_hot
XMB1 ML QB midB VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* stack of two, 2x the keeper at fs_hot
XMB2 midB Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends ignore_pd
