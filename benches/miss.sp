* One-bit miss on the far bit, both polarities, row 15

.include $ROOT/benches/fixtures.spice
.include $ROOT/netlist/cam_row.spice
.include $ROOT/netlist/row15.spice

* stored bit 0, searched with its complement
.param stored0=1

* supplies
VDD vdd 0 {vdd}

* controller pins
VPRE pre_src 0 pwl(0 0 4.95n 0 5.05n {vdd} 11.05n {vdd} 11.15n 0)
XDPRE pre_src pre_n vdd 0 bench_drv
VWL wl_src 0 0
XDWL wl_src wl_in vdd 0 bench_drv
VWR wr_src 0 0
XDWD0 wr_src wd0 vdd 0 bench_drv
XDCS0 wr_src csel0 vdd 0 bench_drv
XDWD1 wr_src wd1 vdd 0 bench_drv
XDCS1 wr_src csel1 vdd 0 bench_drv
XDWD2 wr_src wd2 vdd 0 bench_drv
XDCS2 wr_src csel2 vdd 0 bench_drv
XDWD3 wr_src wd3 vdd 0 bench_drv
XDCS3 wr_src csel3 vdd 0 bench_drv
XDWD4 wr_src wd4 vdd 0 bench_drv
XDCS4 wr_src csel4 vdd 0 bench_drv
XDWD5 wr_src wd5 vdd 0 bench_drv
XDCS5 wr_src csel5 vdd 0 bench_drv
XDWD6 wr_src wd6 vdd 0 bench_drv
XDCS6 wr_src csel6 vdd 0 bench_drv
XDWD7 wr_src wd7 vdd 0 bench_drv
XDCS7 wr_src csel7 vdd 0 bench_drv
XDWD8 wr_src wd8 vdd 0 bench_drv
XDCS8 wr_src csel8 vdd 0 bench_drv
XDWD9 wr_src wd9 vdd 0 bench_drv
XDCS9 wr_src csel9 vdd 0 bench_drv
XDWD10 wr_src wd10 vdd 0 bench_drv
XDCS10 wr_src csel10 vdd 0 bench_drv
XDWD11 wr_src wd11 vdd 0 bench_drv
XDCS11 wr_src csel11 vdd 0 bench_drv
XDWD12 wr_src wd12 vdd 0 bench_drv
XDCS12 wr_src csel12 vdd 0 bench_drv
XDWD13 wr_src wd13 vdd 0 bench_drv
XDCS13 wr_src csel13 vdd 0 bench_drv
XDWD14 wr_src wd14 vdd 0 bench_drv
XDCS14 wr_src csel14 vdd 0 bench_drv
XDWD15 wr_src wd15 vdd 0 bench_drv
XDCS15 wr_src csel15 vdd 0 bench_drv

* search key, return to zero: 0.2 ns after PRE_N rises, and 0.8 ns ahead of its fall so that
* every compare pull-down is off before precharge starts
VSL0 sl0_src 0 pwl(0 0 5.15n 0 5.25n {(1-stored0)*vdd} 10.25n {(1-stored0)*vdd} 10.35n 0)
XDSL0 sl0_src sl0_in vdd 0 bench_drv
VSLB0 slb0_src 0 pwl(0 0 5.15n 0 5.25n {stored0*vdd} 10.25n {stored0*vdd} 10.35n 0)
XDSLB0 slb0_src slb0_in vdd 0 bench_drv
VSL1 sl1_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSL1 sl1_src sl1_in vdd 0 bench_drv
VSLB1 slb1_src 0 0
XDSLB1 slb1_src slb1_in vdd 0 bench_drv
VSL2 sl2_src 0 0
XDSL2 sl2_src sl2_in vdd 0 bench_drv
VSLB2 slb2_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSLB2 slb2_src slb2_in vdd 0 bench_drv
VSL3 sl3_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSL3 sl3_src sl3_in vdd 0 bench_drv
VSLB3 slb3_src 0 0
XDSLB3 slb3_src slb3_in vdd 0 bench_drv
VSL4 sl4_src 0 0
XDSL4 sl4_src sl4_in vdd 0 bench_drv
VSLB4 slb4_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSLB4 slb4_src slb4_in vdd 0 bench_drv
VSL5 sl5_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSL5 sl5_src sl5_in vdd 0 bench_drv
VSLB5 slb5_src 0 0
XDSLB5 slb5_src slb5_in vdd 0 bench_drv
VSL6 sl6_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSL6 sl6_src sl6_in vdd 0 bench_drv
VSLB6 slb6_src 0 0
XDSLB6 slb6_src slb6_in vdd 0 bench_drv
VSL7 sl7_src 0 0
XDSL7 sl7_src sl7_in vdd 0 bench_drv
VSLB7 slb7_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSLB7 slb7_src slb7_in vdd 0 bench_drv
VSL8 sl8_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSL8 sl8_src sl8_in vdd 0 bench_drv
VSLB8 slb8_src 0 0
XDSLB8 slb8_src slb8_in vdd 0 bench_drv
VSL9 sl9_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSL9 sl9_src sl9_in vdd 0 bench_drv
VSLB9 slb9_src 0 0
XDSLB9 slb9_src slb9_in vdd 0 bench_drv
VSL10 sl10_src 0 0
XDSL10 sl10_src sl10_in vdd 0 bench_drv
VSLB10 slb10_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSLB10 slb10_src slb10_in vdd 0 bench_drv
VSL11 sl11_src 0 0
XDSL11 sl11_src sl11_in vdd 0 bench_drv
VSLB11 slb11_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSLB11 slb11_src slb11_in vdd 0 bench_drv
VSL12 sl12_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSL12 sl12_src sl12_in vdd 0 bench_drv
VSLB12 slb12_src 0 0
XDSLB12 slb12_src slb12_in vdd 0 bench_drv
VSL13 sl13_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSL13 sl13_src sl13_in vdd 0 bench_drv
VSLB13 slb13_src 0 0
XDSLB13 slb13_src slb13_in vdd 0 bench_drv
VSL14 sl14_src 0 0
XDSL14 sl14_src sl14_in vdd 0 bench_drv
VSLB14 slb14_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSLB14 slb14_src slb14_in vdd 0 bench_drv
VSL15 sl15_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 10.25n {vdd} 10.35n 0)
XDSL15 sl15_src sl15_in vdd 0 bench_drv
VSLB15 slb15_src 0 0
XDSLB15 slb15_src slb15_in vdd 0 bench_drv

* row under test
X15 pre_n wl_in sl0_in sl1_in sl2_in sl3_in sl4_in sl5_in sl6_in sl7_in sl8_in sl9_in sl10_in sl11_in sl12_in sl13_in sl14_in sl15_in slb0_in slb1_in slb2_in slb3_in slb4_in slb5_in slb6_in slb7_in slb8_in slb9_in slb10_in slb11_in slb12_in slb13_in slb14_in slb15_in
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 match vdd vdd 0 row15

* capture flop input and wire
XRX match vdd 0 bench_load
CWIRE match 0 10f

* stored word
.ic v(x15.xrow.q0)={stored0*vdd} v(x15.xrow.qb0)={(1-stored0)*vdd} v(x15.xrow.q2_0)={stored0*vdd} v(x15.xrow.q2b0)={(1-stored0)*vdd}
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

* keeper against one pull-down
* A spare sense, a spare cell and a spare ignore stack see the same swept ML, the last two through
* unity VCVS, so that each current is read alone. The keeper figure is taken with ML 0.3 V under VDD,
* the lag that opposite 150 mV rail steps put on a matchline that follows VSS, and the ratio is the
* largest over the range where the sense still holds, with both pull-downs' gates at 0.9 VDD.
VKML kml 0 {vdd}
XKS kml vdd kmatch vdd 0 ml_sense
EPD pml 0 kml 0 1
VPQ pq 0 {vdd}
VPSLB pslb 0 {0.9*vdd}
XKB 0 vdd vdd 0 pslb pml pq 0 pq 0 vdd 0 dck_cell
EIG iml 0 kml 0 1
VIG ig 0 {0.9*vdd}
XKI iml ig 0 0 ig 0 ignore_pd

.control
set num_threads=1

* keeper sweep
op
let vd = v(vdd)
let lo = vd - 1.2
let kat = vd - 0.3
let vhalf = vd/2
let ml95 = 0.95*vd
let mmlow = 0.25*vd
set vd = $&vd lo = $&lo kat = $&kat vh = $&vhalf ml95 = $&ml95 mmlow = $&mmlow
dc VKML $lo $vd 0.01
let ikeep = i(VKML)
let ipd = -i(EPD)
let iign = -i(EIG)
let ipull = (ipd + iign - abs(ipd - iign))/2
let ratio = ikeep/ipull
meas dc ktrip when v(xks.sense)=$vh fall=1
meas dc ik300 find ikeep at=$kat
meas dc kratio max ratio from=$&ktrip to=$vd
let keeper_ua = 1e6*ik300
set keeper_ua = $&keeper_ua keeper_ratio = $&kratio

* Each polarity gets its own measure names, because a failed measure keeps an old value.
* The return is timed from the pins: PRE_N's fall to ML at 95% and to MATCH back up, and the
* fall of bit 0's driven search line to its compare node under 25%.

* stored 1 searched with 0, on SLB
alterparam stored0=1
reset
tran 20p 14n
meas tran tres1 trig v(pre_n) val=$vh rise=1 targ v(match) val=$vh fall=1
meas tran pfall1 when v(pre_n)=$vh fall=1
meas tran mlup1 when v(x15.xrow.ml)=$ml95 rise=1 td=$&pfall1
meas tran mrise1 when v(match)=$vh rise=1 td=$&pfall1
meas tran sfall1 when v(slb0_in)=$vh fall=1
meas tran mmoff1 when v(x15.xrow.xb0.mm)=$mmlow fall=1 td=$&sfall1
let precharge1 = mlup1 - pfall1
let return1 = mrise1 - pfall1
let lag1 = mmoff1 - sfall1
set tres1 = $&tres1
set precharge1 = $&precharge1
set return1 = $&return1
set lag1 = $&lag1

* stored 0 searched with 1, on SL
alterparam stored0=0
reset
tran 20p 14n
meas tran tres0 trig v(pre_n) val=$vh rise=1 targ v(match) val=$vh fall=1
meas tran pfall0 when v(pre_n)=$vh fall=1
meas tran mlup0 when v(x15.xrow.ml)=$ml95 rise=1 td=$&pfall0
meas tran mrise0 when v(match)=$vh rise=1 td=$&pfall0
meas tran sfall0 when v(sl0_in)=$vh fall=1
meas tran mmoff0 when v(x15.xrow.xb0.mm)=$mmlow fall=1 td=$&sfall0
let precharge0 = mlup0 - pfall0
let return0 = mrise0 - pfall0
let lag0 = mmoff0 - sfall0

* the slower polarity, but the earlier return of MATCH
let resolve_ns = 1e9*($tres1 + tres0 + abs($tres1 - tres0))/2
let precharge_ns = 1e9*($precharge1 + precharge0 + abs($precharge1 - precharge0))/2
let pre_to_match_ns = 1e9*($return1 + return0 - abs($return1 - return0))/2
let off_lag_ns = 1e9*($lag1 + lag0 + abs($lag1 - lag0))/2
echo "resolve_ns = $&resolve_ns"
echo "keeper_ua = $keeper_ua"
echo "keeper_ratio = $keeper_ratio"
echo "precharge_ns = $&precharge_ns"
echo "pre_to_match_ns = $&pre_to_match_ns"
echo "off_lag_ns = $&off_lag_ns"
wrdata miss_wave.txt v(pre_n) v(x15.xrow.ml) v(match)
.endc

.end
