* Stand-in cells with known answers for the model's parameter decks: a 98 fF matchline, a 1.0 V trip,
* 120 ps from the trip to MATCH, and search lines that reach the compare 400 ps (SL) and 500 ps (SLB)
* after the driver's input

* kit capacitor as a plain one
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1
C1 c0 c1 {2f*W*L}
.ends sky130_fd_pr__cap_mim_m3_1

* compare of 5k while a late search line disagrees with Q; SL is 100 ps late, SLB 200 ps
.subckt dck_cell WL BL BLB SL SLB ML Q QB Q2 Q2B VDD VSS
BSL sl_copy VSS v = v(SL)
TSL sl_copy VSS sl_late VSS z0=50 td=100p
RSL sl_late VSS 50
BSLB slb_copy VSS v = v(SLB)
TSLB slb_copy VSS slb_late VSS z0=50 td=200p
RSLB slb_late VSS 50
BPD ML VSS i = v(ML)/5k * (v(slb_late)*v(Q) + v(sl_late)*v(QB))/(v(VDD)*v(VDD))
CML ML VSS 5f
CQ Q VSS 1p
RQ Q VSS 1g
CQB QB VSS 1p
RQB QB VSS 1g
CQ2 Q2 VSS 1p
RQ2 Q2 VSS 1g
CQ2B Q2B VSS 1p
RQ2B Q2B VSS 1g
.ends dck_cell

* 4k while the copies disagree
.subckt ignore_pd ML Q QB Q2 Q2B VSS
BIG ML VSS i = v(ML)/4k * (v(Q)*v(Q2B) + v(QB)*v(Q2))/({vdd}*{vdd})
CML ML VSS 1f
.ends ignore_pd

* trip at 1.0 V, keeper of 10k while SENSE is low, precharge of 2k, MATCH 120 ps after SENSE
.subckt ml_sense ML PRE_N MATCH VDD VSS
BSENSE sense VSS v = v(VDD)/(1 + exp((v(ML) - 1.0)/0.002))
BKEEP VDD ML i = (v(VDD) - v(ML))/10k * (1 - v(sense)/v(VDD))
BPRE VDD ML i = (v(VDD) - v(ML))/2k * (1 - v(PRE_N)/v(VDD))
BOUT out_copy VSS v = v(VDD) - v(sense)
TOUT out_copy VSS out_late VSS z0=50 td=120p
ROUT out_late VSS 50
BMATCH MATCH VSS v = v(out_late)
CML ML VSS 2f
.ends ml_sense

* 300 ps from IN to OUT
.subckt sl_driver IN OUT VDD VSS
BIN in_copy VSS v = v(IN)
TDELAY in_copy VSS in_late VSS z0=50 td=300p
RDELAY in_late VSS 50
BOUT OUT VSS v = v(in_late)
.ends sl_driver

.subckt wl_driver IN WL VDD VSS
RWL WL VSS 1k
.ends wl_driver

.subckt write_driver WD CSEL BL BLB VDD VSS
RBL BL VDD 1k
RBLB BLB VDD 1k
.ends write_driver

.subckt decap VDD VSS
RDECAP VDD VSS 1meg
.ends decap
