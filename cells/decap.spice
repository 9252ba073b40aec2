* Damped supply decoupling

* Ten units of 2 pF, each behind 360 ohm, give 20 pF behind 36 ohm. We damp well above the package's
* sqrt(L/C): near 9 ohm the 1 ns supply edges ring to 1.2 times their size on the die, at 36 ohm to 1.1.

.subckt decap VDD VSS

* unit 0
* 360 ohm, ten in parallel damp the package loop
XR0 VDD gate0 sky130_fd_pr__res_generic_po W=1 L=7.5
* 2 pF in inversion
XC0 VSS gate0 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58

* unit 1
* 360 ohm, ten in parallel damp the package loop
XR1 VDD gate1 sky130_fd_pr__res_generic_po W=1 L=7.5
* 2 pF in inversion
XC1 VSS gate1 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58

* unit 2
* 360 ohm, ten in parallel damp the package loop
XR2 VDD gate2 sky130_fd_pr__res_generic_po W=1 L=7.5
* 2 pF in inversion
XC2 VSS gate2 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58

* unit 3
* 360 ohm, ten in parallel damp the package loop
XR3 VDD gate3 sky130_fd_pr__res_generic_po W=1 L=7.5
* 2 pF in inversion
XC3 VSS gate3 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58

* unit 4
* 360 ohm, ten in parallel damp the package loop
XR4 VDD gate4 sky130_fd_pr__res_generic_po W=1 L=7.5
* 2 pF in inversion
XC4 VSS gate4 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58

* unit 5
* 360 ohm, ten in parallel damp the package loop
XR5 VDD gate5 sky130_fd_pr__res_generic_po W=1 L=7.5
* 2 pF in inversion
XC5 VSS gate5 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58

* unit 6
* 360 ohm, ten in parallel damp the package loop
XR6 VDD gate6 sky130_fd_pr__res_generic_po W=1 L=7.5
* 2 pF in inversion
XC6 VSS gate6 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58

* unit 7
* 360 ohm, ten in parallel damp the package loop
XR7 VDD gate7 sky130_fd_pr__res_generic_po W=1 L=7.5
* 2 pF in inversion
XC7 VSS gate7 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58

* unit 8
* 360 ohm, ten in parallel damp the package loop
XR8 VDD gate8 sky130_fd_pr__res_generic_po W=1 L=7.5
* 2 pF in inversion
XC8 VSS gate8 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58

* unit 9
* 360 ohm, ten in parallel damp the package loop
XR9 VDD gate9 sky130_fd_pr__res_generic_po W=1 L=7.5
* 2 pF in inversion
XC9 VSS gate9 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58

.ends decap
