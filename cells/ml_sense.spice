* Matchline precharge, keeper and skewed sense

.subckt ml_sense ML PRE_N MATCH VDD VSS

* precharge
* ML to VDD - 50 mV in 2.5 ns at ss_cold
XPPRE ML PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* keeper
* 20 uA at sf_hot, under half a pull-down at fs_hot
XPKEEP ML SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* skewed first inverter
* ratio 5 over the NMOS puts the trip 0.6 to 1.0 V under VDD
XPSNS SENSE ML VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, resets SENSE in precharge only
XNSNS SENSE ML VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
* restores MATCH in precharge
XPOUT MATCH SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fast MATCH fall on a miss
XNOUT MATCH SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends ml_sense
