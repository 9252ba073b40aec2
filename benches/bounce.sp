* Full match under opposite supply and ground steps through the package, row 15

.include $ROOT/benches/fixtures.spice
.include $ROOT/netlist/cam_row.spice
.include $ROOT/netlist/row15.spice

* step polarity, 1 for VDD up and ground down
.param dir=1

* external supply, steps inside evaluate
VEXT vdd_ext 0 pwl(0 {vdd} 5.5n {vdd} 6.5n {vdd+0.15*dir} 7.5n {vdd+0.15*dir} 8.5n {vdd})
VGND vss_ext 0 pwl(0 0 5.5n 0 6.5n {-0.15*dir} 7.5n {-0.15*dir} 8.5n 0)

* package, both rails, pin capacitance at the pads
RPV vdd_ext vdd_pin 0.2
LPV vdd_pin vdd 1.5n
CPV vdd 0 1p
RPG vss_ext vss_pin 0.2
LPG vss_pin vss 1.5n
CPG vss 0 1p

* controller pins, on the die rails
VPRE pre_src 0 pwl(0 0 4.95n 0 5.05n {vdd})
XDPRE pre_src pre_n vdd vss bench_drv
VWL wl_src 0 0
XDWL wl_src wl_in vdd vss bench_drv
VWR wr_src 0 0
XDWD0 wr_src wd0 vdd vss bench_drv
XDCS0 wr_src csel0 vdd vss bench_drv
XDWD1 wr_src wd1 vdd vss bench_drv
XDCS1 wr_src csel1 vdd vss bench_drv
XDWD2 wr_src wd2 vdd vss bench_drv
XDCS2 wr_src csel2 vdd vss bench_drv
XDWD3 wr_src wd3 vdd vss bench_drv
XDCS3 wr_src csel3 vdd vss bench_drv
XDWD4 wr_src wd4 vdd vss bench_drv
XDCS4 wr_src csel4 vdd vss bench_drv
XDWD5 wr_src wd5 vdd vss bench_drv
XDCS5 wr_src csel5 vdd vss bench_drv
XDWD6 wr_src wd6 vdd vss bench_drv
XDCS6 wr_src csel6 vdd vss bench_drv
XDWD7 wr_src wd7 vdd vss bench_drv
XDCS7 wr_src csel7 vdd vss bench_drv
XDWD8 wr_src wd8 vdd vss bench_drv
XDCS8 wr_src csel8 vdd vss bench_drv
XDWD9 wr_src wd9 vdd vss bench_drv
XDCS9 wr_src csel9 vdd vss bench_drv
XDWD10 wr_src wd10 vdd vss bench_drv
XDCS10 wr_src csel10 vdd vss bench_drv
XDWD11 wr_src wd11 vdd vss bench_drv
XDCS11 wr_src csel11 vdd vss bench_drv
XDWD12 wr_src wd12 vdd vss bench_drv
XDCS12 wr_src csel12 vdd vss bench_drv
XDWD13 wr_src wd13 vdd vss bench_drv
XDCS13 wr_src csel13 vdd vss bench_drv
XDWD14 wr_src wd14 vdd vss bench_drv
XDCS14 wr_src csel14 vdd vss bench_drv
XDWD15 wr_src wd15 vdd vss bench_drv
XDCS15 wr_src csel15 vdd vss bench_drv

* search key equal to the stored word
VSL0 sl0_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSL0 sl0_src sl0_in vdd vss bench_drv
VSLB0 slb0_src 0 0
XDSLB0 slb0_src slb0_in vdd vss bench_drv
VSL1 sl1_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSL1 sl1_src sl1_in vdd vss bench_drv
VSLB1 slb1_src 0 0
XDSLB1 slb1_src slb1_in vdd vss bench_drv
VSL2 sl2_src 0 0
XDSL2 sl2_src sl2_in vdd vss bench_drv
VSLB2 slb2_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSLB2 slb2_src slb2_in vdd vss bench_drv
VSL3 sl3_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSL3 sl3_src sl3_in vdd vss bench_drv
VSLB3 slb3_src 0 0
XDSLB3 slb3_src slb3_in vdd vss bench_drv
VSL4 sl4_src 0 0
XDSL4 sl4_src sl4_in vdd vss bench_drv
VSLB4 slb4_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSLB4 slb4_src slb4_in vdd vss bench_drv
VSL5 sl5_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSL5 sl5_src sl5_in vdd vss bench_drv
VSLB5 slb5_src 0 0
XDSLB5 slb5_src slb5_in vdd vss bench_drv
VSL6 sl6_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSL6 sl6_src sl6_in vdd vss bench_drv
VSLB6 slb6_src 0 0
XDSLB6 slb6_src slb6_in vdd vss bench_drv
VSL7 sl7_src 0 0
XDSL7 sl7_src sl7_in vdd vss bench_drv
VSLB7 slb7_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSLB7 slb7_src slb7_in vdd vss bench_drv
VSL8 sl8_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSL8 sl8_src sl8_in vdd vss bench_drv
VSLB8 slb8_src 0 0
XDSLB8 slb8_src slb8_in vdd vss bench_drv
VSL9 sl9_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSL9 sl9_src sl9_in vdd vss bench_drv
VSLB9 slb9_src 0 0
XDSLB9 slb9_src slb9_in vdd vss bench_drv
VSL10 sl10_src 0 0
XDSL10 sl10_src sl10_in vdd vss bench_drv
VSLB10 slb10_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSLB10 slb10_src slb10_in vdd vss bench_drv
VSL11 sl11_src 0 0
XDSL11 sl11_src sl11_in vdd vss bench_drv
VSLB11 slb11_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSLB11 slb11_src slb11_in vdd vss bench_drv
VSL12 sl12_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSL12 sl12_src sl12_in vdd vss bench_drv
VSLB12 slb12_src 0 0
XDSLB12 slb12_src slb12_in vdd vss bench_drv
VSL13 sl13_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSL13 sl13_src sl13_in vdd vss bench_drv
VSLB13 slb13_src 0 0
XDSLB13 slb13_src slb13_in vdd vss bench_drv
VSL14 sl14_src 0 0
XDSL14 sl14_src sl14_in vdd vss bench_drv
VSLB14 slb14_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSLB14 slb14_src slb14_in vdd vss bench_drv
VSL15 sl15_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
XDSL15 sl15_src sl15_in vdd vss bench_drv
VSLB15 slb15_src 0 0
XDSLB15 slb15_src slb15_in vdd vss bench_drv

* row under test, VDDA and VDDD tied on the die
X15 pre_n wl_in sl0_in sl1_in sl2_in sl3_in sl4_in sl5_in sl6_in sl7_in sl8_in sl9_in sl10_in sl11_in sl12_in sl13_in sl14_in sl15_in slb0_in slb1_in slb2_in slb3_in slb4_in slb5_in slb6_in slb7_in slb8_in slb9_in slb10_in slb11_in slb12_in slb13_in slb14_in slb15_in
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 match vdd vdd vss row15

* capture flop input and wire
XRX match vdd vss bench_load
CWIRE match vss 10f

* sense trip on the die rails
* A spare sense with its first inverter closed on itself through a unity buffer sits at the trip,
* and follows the stepped rails the way the row's sense does.
XTRIP trip vdd tmatch vdd vss ml_sense
ETRIP trip 0 xtrip.sense 0 1

* stored word
.ic v(x15.xrow.q0)={vdd} v(x15.xrow.qb0)=0 v(x15.xrow.q2_0)={vdd} v(x15.xrow.q2b0)=0
.ic v(x15.xrow.q1)={vdd} v(x15.xrow.qb1)=0 v(x15.xrow.q2_1)={vdd} v(x15.xrow.q2b1)=0
.ic v(x15.xrow.q2)=0 v(x15.xrow.qb2)={vdd} v(x15.xrow.q2_2)=0 v(x15.xrow.q2b2)={vdd}
.ic v(x15.xrow.q3)={vdd} v(x15.xrow.qb3)=0 v(x15.xrow.q2_3)={vdd} v(x15.xrow.q2b3)=0
.ic v(x15.xrow.q4)=0 v(x15.xrow.qb4)={vdd} v(x15.xrow.q2_4)=0 v(x15.xrow.q2b4)={vdd}
.ic v(x15.xrow.q5)={vdd} v(x15.xrow.qb5)=0 v(x15.xrow.q2_5)={vdd} v(x15.xrow.q2b5)=0
.ic v(x15.xrow.q6)={vdd} v(x15.xrow.qb6)=0 v(x15.xrow.q2_6)={vdd} v(x15.xrow.q2b6)=0
.ic v(x15.xrow.q7)=0 v(x15.xrow.qb7)={vdd} v(x15.xrow.q2_7)=0 v(x15.xrow.q2b7)={vdd}
.ic v(x15.xrow.q8)={vdd} v(x15.xrow.qb8)=0 v(x15.xrow.q2_8)={vdd} v(x15.xrow.q2b8)=0
.ic v(x15.xrow.q9)={vdd} v(x15.xrow.qb9)=0 v(x15.xrow.q2_9)={vdd} v(x15.xrow.q2b9)=0
.ic v(x15.xrow.q10)=0 v(x15.xrow.qb10)={vdd} v(x15.xrow.q2_10)=0 v(x15.xrow.q2b10)={vdd}
.ic v(x15.xrow.q11)=0 v(x15.xrow.qb11)={vdd} v(x15.xrow.q2_11)=0 v(x15.xrow.q2b11)={vdd}
.ic v(x15.xrow.q12)={vdd} v(x15.xrow.qb12)=0 v(x15.xrow.q2_12)={vdd} v(x15.xrow.q2b12)=0
.ic v(x15.xrow.q13)={vdd} v(x15.xrow.qb13)=0 v(x15.xrow.q2_13)={vdd} v(x15.xrow.q2b13)=0
.ic v(x15.xrow.q14)=0 v(x15.xrow.qb14)={vdd} v(x15.xrow.q2_14)=0 v(x15.xrow.q2b14)={vdd}
.ic v(x15.xrow.q15)={vdd} v(x15.xrow.qb15)=0 v(x15.xrow.q2_15)={vdd} v(x15.xrow.q2b15)=0

.control
set num_threads=1
set flips = 0 counted = 0

* VDD up, ground down
alterparam dir=1
reset
tran 20p 10n
let gap = v(x15.xrow.ml) - v(trip)
meas tran low_up min gap from=5n to=10n
let vdd0 = v(vdd)[0]
let dv = abs(v(vdd) - vdd0)
let dg = abs(v(vss) - v(vss)[0])
meas tran dv_up max dv from=5n to=10n
meas tran dg_up max dg from=5n to=10n
set low_up = $&low_up dv_up = $&dv_up dg_up = $&dg_up

* storage nodes that changed state
* Each node read adds one to counted, so that a node the row lacks leaves the count short.
let fin = length(time) - 1
let flips = $flips
let counted = $counted
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
foreach node q$i qb$i q2_$i q2b$i
unlet vstart vend
let vstart = v(x15.xrow.$node)[0] - (v(vdd)[0] + v(vss)[0])/2
let vend = v(x15.xrow.$node)[fin] - (v(vdd)[fin] + v(vss)[fin])/2
let flips = flips + (vstart*vend lt 0)
let counted = counted + 1 + 0*vstart*vend
end
end
set flips = $&flips counted = $&counted

* VDD down, ground up
alterparam dir=-1
reset
tran 20p 10n
let gap = v(x15.xrow.ml) - v(trip)
meas tran low_down min gap from=5n to=10n
let vdd0 = v(vdd)[0]
let dv = abs(v(vdd) - vdd0)
let dg = abs(v(vss) - v(vss)[0])
meas tran dv_down max dv from=5n to=10n
meas tran dg_down max dg from=5n to=10n
set low_down = $&low_down dv_down = $&dv_down dg_down = $&dg_down
wrdata bounce_wave.txt v(vdd) v(vss) v(x15.xrow.ml) v(trip) v(match)

* storage nodes that changed state
let fin = length(time) - 1
let flips = $flips
let counted = $counted
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
foreach node q$i qb$i q2_$i q2b$i
unlet vstart vend
let vstart = v(x15.xrow.$node)[0] - (v(vdd)[0] + v(vss)[0])/2
let vend = v(x15.xrow.$node)[fin] - (v(vdd)[fin] + v(vss)[fin])/2
let flips = flips + (vstart*vend lt 0)
let counted = counted + 1 + 0*vstart*vend
end
end
set flips = $&flips counted = $&counted

let margin_mv = 1000*($low_up + $low_down - abs($low_up - $low_down))/2
let rail_up = ($dv_up + $dg_up + abs($dv_up - $dg_up))/2
let rail_down = ($dv_down + $dg_down + abs($dv_down - $dg_down))/2
let die_step_mv = 1000*(rail_up + rail_down + abs(rail_up - rail_down))/2
echo "margin_mv = $&margin_mv"
echo "die_step_mv = $&die_step_mv"
if $counted = 128
echo "flips = $flips"
else
echo "flips not measured, $counted of 128 storage nodes read"
end
.endc

.end
