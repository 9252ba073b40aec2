* The cells of bench miss
* ml_sense, extracted by Magic
.subckt ml_sense ML PRE_N MATCH VDD VSS
* precharge
XPPRE ML PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends ml_sense

* decap
* ten units
.subckt decap VDD VSS
.ends decap

* wl_driver
.subckt wl_driver IN WL VDD VSS
* input stage
.ends wl_driver
