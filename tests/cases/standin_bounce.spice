* Stand-ins with known answers for the bounce bench's measurements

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

* die rails pinned to set steps, ML dipping at 7 ns
.subckt row15 PRE_N WL_IN SL_IN0 SL_IN1 SL_IN2 SL_IN3 SL_IN4 SL_IN5 SL_IN6 SL_IN7 SL_IN8
+ SL_IN9 SL_IN10 SL_IN11 SL_IN12 SL_IN13 SL_IN14 SL_IN15 SLB_IN0 SLB_IN1 SLB_IN2 SLB_IN3
+ SLB_IN4 SLB_IN5 SLB_IN6 SLB_IN7 SLB_IN8 SLB_IN9 SLB_IN10 SLB_IN11 SLB_IN12 SLB_IN13
+ SLB_IN14 SLB_IN15 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL4 CSEL5 CSEL6 CSEL7 CSEL8 CSEL9 CSEL10 CSEL11 CSEL12 CSEL13
+ CSEL14 CSEL15 MATCH VDDA VDDD VSS
Xrow MATCH VDDA VSS standin_row
* peak step by polarity and case
.param peak = {0.15*(1.1 + 0.1*dir*order)}
VDIE VDDA 0 pwl(0 {vdd} 5.5n {vdd} 6.5n {vdd + dir*peak} 7.5n {vdd + dir*peak} 8.5n {vdd})
VGND VSS 0 pwl(0 0 5.5n 0 6.5n {-dir*0.15*ground} 7.5n {-dir*0.15*ground} 8.5n 0)
.ends row15

.subckt standin_row MATCH VDD VSS
.param dip = {0.35 - 0.25*dir*order}
RMATCH MATCH VSS 1e9
VML ml 0 pwl(0 {vdd} 6.8n {vdd} 7n {vdd - dip} 7.2n {vdd})
* q3 discharges in one polarity, qb5 charges in both
IQ3 q3 VSS pwl(0 0 7n 0 7.01n {9m*(1 + dir*order)} 7.11n {9m*(1 + dir*order)} 7.12n 0)
IQB5 VSS qb5 pwl(0 0 7n 0 7.01n 18m 7.11n 18m 7.12n 0)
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

* first inverter trips 0.7 V under its VDD
.subckt ml_sense ML PRE_N MATCH VDD VSS
BSENSE sense 0 v = v(VDD) - 0.7
RML ML VSS 1e9
RMATCH MATCH VSS 1e9
.ends ml_sense
