* Stand-ins with known answers for the miss bench's measurements

* kit capacitor as a plain one
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1
C1 c0 c1 {2f*W*L}
.ends sky130_fd_pr__cap_mim_m3_1

* pass-through pins
.subckt bench_drv IN OUT VDD VSS
R1 IN OUT 1
.ends bench_drv

.subckt bench_load IN VDD VSS
R1 IN VSS 1e9
.ends bench_load

* By stored polarity: MATCH falls a set time after PRE_N rises, ML and MATCH return a set time after
* it falls, and bit 0's compare node follows its driven search line a set time late
.subckt row15 PRE_N WL_IN SL_IN0 SL_IN1 SL_IN2 SL_IN3 SL_IN4 SL_IN5 SL_IN6 SL_IN7 SL_IN8
+ SL_IN9 SL_IN10 SL_IN11 SL_IN12 SL_IN13 SL_IN14 SL_IN15 SLB_IN0 SLB_IN1 SLB_IN2 SLB_IN3
+ SLB_IN4 SLB_IN5 SLB_IN6 SLB_IN7 SLB_IN8 SLB_IN9 SLB_IN10 SLB_IN11 SLB_IN12 SLB_IN13
+ SLB_IN14 SLB_IN15 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL4 CSEL5 CSEL6 CSEL7 CSEL8 CSEL9 CSEL10 CSEL11 CSEL12 CSEL13
+ CSEL14 CSEL15 MATCH VDDA VDDD VSS
Xrow PRE_N SL_IN0 SLB_IN0 MATCH VDDA VSS standin_row
.ends row15

.subckt standin_row PRE_N SL_IN0 SLB_IN0 MATCH VDD VSS
.param delay = {stored0*delay1 + (1 - stored0)*delay0}
.param precharge = {stored0*precharge1 + (1 - stored0)*precharge0}
.param rematch = {stored0*rematch1 + (1 - stored0)*rematch0}
.param ml_top = {stored0*ml_top1 + (1 - stored0)*ml_top0}
.param returns = {stored0*returns1 + (1 - stored0)*returns0}
VMATCH fell VSS pwl(0 {vdd} {5n + delay - 0.05n} {vdd} {5n + delay + 0.05n} {vdd*(1 - falls)})

* PRE_N delayed on matched lines, one for ML and one for MATCH
EPRE pre VSS PRE_N VSS 1
TML pre VSS pre_ml VSS Z0=50 TD={precharge}
RML pre_ml VSS 50
TMATCH pre VSS pre_match VSS Z0=50 TD={rematch}
RMATCH pre_match VSS 50

* ML dips to 90% while the delayed PRE_N is high, so it passes 95% as PRE_N passes 50%; ml_top
* scales it down. MATCH comes back up with its own delayed PRE_N.
EML ml dip VDD VSS {ml_top}
EDIP dip VSS pre_ml VSS {-0.1*ml_top}
VRETURNS returns VSS {returns}
BMATCH MATCH VSS v = v(fell) + (v(VDD) - v(fell))*v(returns)*(1 - v(pre_match)/v(VDD))
Xb0 SL_IN0 SLB_IN0 VSS standin_bit

* storage nodes, held by the bench's .ic
Cq0 q0 VSS 1p
Cqb0 qb0 VSS 1p
Cq2_0 q2_0 VSS 1p
Cq2b0 q2b0 VSS 1p
Cq1 q1 VSS 1p
Cqb1 qb1 VSS 1p
Cq2_1 q2_1 VSS 1p
Cq2b1 q2b1 VSS 1p
Cq2 q2 VSS 1p
Cqb2 qb2 VSS 1p
Cq2_2 q2_2 VSS 1p
Cq2b2 q2b2 VSS 1p
Cq3 q3 VSS 1p
Cqb3 qb3 VSS 1p
Cq2_3 q2_3 VSS 1p
Cq2b3 q2b3 VSS 1p
Cq4 q4 VSS 1p
Cqb4 qb4 VSS 1p
Cq2_4 q2_4 VSS 1p
Cq2b4 q2b4 VSS 1p
Cq5 q5 VSS 1p
Cqb5 qb5 VSS 1p
Cq2_5 q2_5 VSS 1p
Cq2b5 q2b5 VSS 1p
Cq6 q6 VSS 1p
Cqb6 qb6 VSS 1p
Cq2_6 q2_6 VSS 1p
Cq2b6 q2b6 VSS 1p
Cq7 q7 VSS 1p
Cqb7 qb7 VSS 1p
Cq2_7 q2_7 VSS 1p
Cq2b7 q2b7 VSS 1p
Cq8 q8 VSS 1p
Cqb8 qb8 VSS 1p
Cq2_8 q2_8 VSS 1p
Cq2b8 q2b8 VSS 1p
Cq9 q9 VSS 1p
Cqb9 qb9 VSS 1p
Cq2_9 q2_9 VSS 1p
Cq2b9 q2b9 VSS 1p
Cq10 q10 VSS 1p
Cqb10 qb10 VSS 1p
Cq2_10 q2_10 VSS 1p
Cq2b10 q2b10 VSS 1p
Cq11 q11 VSS 1p
Cqb11 qb11 VSS 1p
Cq2_11 q2_11 VSS 1p
Cq2b11 q2b11 VSS 1p
Cq12 q12 VSS 1p
Cqb12 qb12 VSS 1p
Cq2_12 q2_12 VSS 1p
Cq2b12 q2b12 VSS 1p
Cq13 q13 VSS 1p
Cqb13 qb13 VSS 1p
Cq2_13 q2_13 VSS 1p
Cq2b13 q2b13 VSS 1p
Cq14 q14 VSS 1p
Cqb14 qb14 VSS 1p
Cq2_14 q2_14 VSS 1p
Cq2b14 q2b14 VSS 1p
Cq15 q15 VSS 1p
Cqb15 qb15 VSS 1p
Cq2_15 q2_15 VSS 1p
Cq2b15 q2b15 VSS 1p
.ends standin_row

* keeper as a resistor, first inverter tripping at 1.0 V
.subckt ml_sense ML PRE_N MATCH VDD VSS
RKEEP VDD ML {rkeep}
BSENSE sense VSS v = {vdd}/(1 + exp((v(ML) - 1.0)/0.005))
RMATCH MATCH VSS 1e9
.ends ml_sense

.subckt dck_cell WL BL BLB SL SLB ML Q QB Q2 Q2B VDD VSS
RPD ML VSS {rpulldown}
.ends dck_cell

.subckt ignore_pd ML Q QB Q2 Q2B VSS
RIG ML VSS {rignore}
.ends ignore_pd

* bit 0's compare node: the driven search line, delayed, falling no lower than mm_floor of VDD
.subckt standin_bit SL SLB VSS
.param lag = {stored0*lag1 + (1 - stored0)*lag0}
.param mm_floor = {stored0*mm_floor1 + (1 - stored0)*mm_floor0}
ESLB line sl_part SLB VSS {stored0}
ESL sl_part VSS SL VSS {1 - stored0}
TLAG line VSS late VSS Z0=50 TD={lag}
RLAG late VSS 50
EMM mm floor late VSS {1 - mm_floor}
VFLOOR floor VSS {mm_floor*vdd}
.ends standin_bit
