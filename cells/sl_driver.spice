* Search-line driver

.subckt sl_driver IN OUT VDD VSS

* input inverter
* a quarter of the output stage
XPIN MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* a quarter of the output stage
XNIN MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
* 16 cells and wire in 0.5 ns at ss_cold
XPOUT OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* falls in precharge, not timed
XNOUT OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sl_driver
