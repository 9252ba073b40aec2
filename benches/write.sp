* Row write: a word and its complement, with half-selected columns

.include $ROOT/benches/fixtures.spice
.include $ROOT/netlist/cam_row.spice
.include $ROOT/netlist/row15.spice

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}

* row 15
X15 pre_n wl_in sl_low sl_low sl_low sl_low sl_low sl_low sl_low sl_low sl_low sl_low
+ sl_low sl_low sl_low sl_low sl_low sl_low sl_low sl_low sl_low sl_low sl_low sl_low
+ sl_low sl_low sl_low sl_low sl_low sl_low sl_low sl_low sl_low sl_low wd0 wd1 wd2 wd3
+ wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 csel0 csel1 csel2 csel3 csel4
+ csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 match vdda vddd
+ 0 row15

* controller input on MATCH
Xcapture match capture vbench 0 bench_drv

* precharge on and search lines low through the write
Vlow low_src 0 0
Xdpre low_src pre_n vbench 0 bench_drv
Xdsl low_src sl_low vbench 0 bench_drv

* wordline, high in the clock-low half of both cycles
Vwl wl_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdwl wl_src wl_in vbench 0 bench_drv

* column select, with columns 2, 7, 8 and 13 left out
Vcs0 cs_src0 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdcs0 cs_src0 csel0 vbench 0 bench_drv
Vcs1 cs_src1 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdcs1 cs_src1 csel1 vbench 0 bench_drv
Xdcs2 low_src csel2 vbench 0 bench_drv
Vcs3 cs_src3 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdcs3 cs_src3 csel3 vbench 0 bench_drv
Vcs4 cs_src4 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdcs4 cs_src4 csel4 vbench 0 bench_drv
Vcs5 cs_src5 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdcs5 cs_src5 csel5 vbench 0 bench_drv
Vcs6 cs_src6 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdcs6 cs_src6 csel6 vbench 0 bench_drv
Xdcs7 low_src csel7 vbench 0 bench_drv
Xdcs8 low_src csel8 vbench 0 bench_drv
Vcs9 cs_src9 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdcs9 cs_src9 csel9 vbench 0 bench_drv
Vcs10 cs_src10 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdcs10 cs_src10 csel10 vbench 0 bench_drv
Vcs11 cs_src11 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdcs11 cs_src11 csel11 vbench 0 bench_drv
Vcs12 cs_src12 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdcs12 cs_src12 csel12 vbench 0 bench_drv
Xdcs13 low_src csel13 vbench 0 bench_drv
Vcs14 cs_src14 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdcs14 cs_src14 csel14 vbench 0 bench_drv
Vcs15 cs_src15 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdcs15 cs_src15 csel15 vbench 0 bench_drv

* write data, changed at each falling clock edge
* Unselected columns ask for the opposite of what they hold, so a select that leaks shows as a disturbed bit.
Vwd0 wd_src0 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd})
Xdwd0 wd_src0 wd0 vbench 0 bench_drv
Vwd1 wd_src1 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
Xdwd1 wd_src1 wd1 vbench 0 bench_drv
Vwd2 wd_src2 0 0
Xdwd2 wd_src2 wd2 vbench 0 bench_drv
Vwd3 wd_src3 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
Xdwd3 wd_src3 wd3 vbench 0 bench_drv
Vwd4 wd_src4 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd})
Xdwd4 wd_src4 wd4 vbench 0 bench_drv
Vwd5 wd_src5 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
Xdwd5 wd_src5 wd5 vbench 0 bench_drv
Vwd6 wd_src6 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd})
Xdwd6 wd_src6 wd6 vbench 0 bench_drv
Vwd7 wd_src7 0 {vdd}
Xdwd7 wd_src7 wd7 vbench 0 bench_drv
Vwd8 wd_src8 0 0
Xdwd8 wd_src8 wd8 vbench 0 bench_drv
Vwd9 wd_src9 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd})
Xdwd9 wd_src9 wd9 vbench 0 bench_drv
Vwd10 wd_src10 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
Xdwd10 wd_src10 wd10 vbench 0 bench_drv
Vwd11 wd_src11 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
Xdwd11 wd_src11 wd11 vbench 0 bench_drv
Vwd12 wd_src12 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd})
Xdwd12 wd_src12 wd12 vbench 0 bench_drv
Vwd13 wd_src13 0 {vdd}
Xdwd13 wd_src13 wd13 vbench 0 bench_drv
Vwd14 wd_src14 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
Xdwd14 wd_src14 wd14 vbench 0 bench_drv
Vwd15 wd_src15 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd})
Xdwd15 wd_src15 wd15 vbench 0 bench_drv

* stored word before the first write
* Copy B of bit 7 and copy A of bit 13 hold an upset. A masked write must leave such a disagreement
* in place, because the ignore pull-down needs it to turn the word's searches into misses.
.ic v(x15.xrow.q0)={vdd} v(x15.xrow.qb0)=0 v(x15.xrow.q2_0)={vdd} v(x15.xrow.q2b0)=0
.ic v(x15.xrow.q1)=0 v(x15.xrow.qb1)={vdd} v(x15.xrow.q2_1)=0 v(x15.xrow.q2b1)={vdd}
.ic v(x15.xrow.q2)={vdd} v(x15.xrow.qb2)=0 v(x15.xrow.q2_2)={vdd} v(x15.xrow.q2b2)=0
.ic v(x15.xrow.q3)=0 v(x15.xrow.qb3)={vdd} v(x15.xrow.q2_3)=0 v(x15.xrow.q2b3)={vdd}
.ic v(x15.xrow.q4)={vdd} v(x15.xrow.qb4)=0 v(x15.xrow.q2_4)={vdd} v(x15.xrow.q2b4)=0
.ic v(x15.xrow.q5)=0 v(x15.xrow.qb5)={vdd} v(x15.xrow.q2_5)=0 v(x15.xrow.q2b5)={vdd}
.ic v(x15.xrow.q6)={vdd} v(x15.xrow.qb6)=0 v(x15.xrow.q2_6)={vdd} v(x15.xrow.q2b6)=0
.ic v(x15.xrow.q7)=0 v(x15.xrow.qb7)={vdd} v(x15.xrow.q2_7)={vdd} v(x15.xrow.q2b7)=0
.ic v(x15.xrow.q8)={vdd} v(x15.xrow.qb8)=0 v(x15.xrow.q2_8)={vdd} v(x15.xrow.q2b8)=0
.ic v(x15.xrow.q9)={vdd} v(x15.xrow.qb9)=0 v(x15.xrow.q2_9)={vdd} v(x15.xrow.q2b9)=0
.ic v(x15.xrow.q10)=0 v(x15.xrow.qb10)={vdd} v(x15.xrow.q2_10)=0 v(x15.xrow.q2b10)={vdd}
.ic v(x15.xrow.q11)=0 v(x15.xrow.qb11)={vdd} v(x15.xrow.q2_11)=0 v(x15.xrow.q2b11)={vdd}
.ic v(x15.xrow.q12)={vdd} v(x15.xrow.qb12)=0 v(x15.xrow.q2_12)={vdd} v(x15.xrow.q2b12)=0
.ic v(x15.xrow.q13)={vdd} v(x15.xrow.qb13)=0 v(x15.xrow.q2_13)=0 v(x15.xrow.q2b13)={vdd}
.ic v(x15.xrow.q14)=0 v(x15.xrow.qb14)={vdd} v(x15.xrow.q2_14)=0 v(x15.xrow.q2b14)={vdd}
.ic v(x15.xrow.q15)={vdd} v(x15.xrow.qb15)=0 v(x15.xrow.q2_15)={vdd} v(x15.xrow.q2b15)=0

.control
set num_threads=1
save v(vdda) v(wl_in) v(x15.wl)
foreach bit 2 7 8 13
  save v(x15.bl$bit) v(x15.blb$bit)
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(x15.xrow.q$bit) v(x15.xrow.qb$bit) v(x15.xrow.q2_$bit) v(x15.xrow.q2b$bit)
end
tran 5p 25n 0 10p

let rail = v(vdda)[0]
let vh = rail/2
let hi = 0.9*rail
let lo = 0.1*rail

* wordline pin edges
let twl1 = -1
let twl2 = -1
let twl90 = -1
meas tran twl1 when v(wl_in)=vh rise=1
meas tran twl2 when v(wl_in)=vh rise=2
meas tran twl90 when v(x15.wl)=hi rise=1

* first write stores Q = word, the second its complement, while unselected copies keep word and second
* A bit settles at the last sample outside its 10% band, so the figure is late by at most one 10 ps step.
compose word values 0 1 1 1 0 1 0 0 1 0 1 1 0 1 1 0
compose second values 0 1 1 1 0 1 0 1 1 0 1 1 0 0 1 0
compose selected values 1 1 0 1 1 1 1 0 0 1 1 1 1 0 1 1
let settle = 0
let flaws = 0
let changed = vector(16) * 0
let droop = 0
foreach pass 1 2
  if $pass = 1
    let start = 5n
    let stop = 15n
    let twl = twl1
    let polarity = 0
  else
    let start = 15n
    let stop = 25n
    let twl = twl2
    let polarity = 1
  end
  let window = (time ge start) * (time le stop)
  let tail = (time ge stop - 50p) * (time le stop)
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let target = abs(word[$bit] - polarity)
    let q = v(x15.xrow.q$bit)
    let qb = v(x15.xrow.qb$bit)
    let q2 = v(x15.xrow.q2_$bit)
    let q2b = v(x15.xrow.q2b$bit)
    if selected[$bit] = 1
      let off = target * ((q lt hi) + (q2 lt hi) + (qb gt lo) + (q2b gt lo))
      let off = off + (1 - target) * ((q gt lo) + (q2 gt lo) + (qb lt hi) + (q2b lt hi))
      let last = vecmax((off gt 0) * window * time)
      if vecmax((off gt 0) * tail) gt 0
        echo "write bench: bit $bit never settled in write $pass"
        let flaws = flaws + 1
      end
      if last lt twl
        echo "write bench: bit $bit did not change in write $pass"
        let flaws = flaws + 1
      end
      if last - twl gt settle
        let settle = last - twl
      end
    else
      let kept = word[$bit]
      let kept2 = second[$bit]
      let wrong = kept * ((vecmax(q * tail) lt vh) + (vecmax(qb * tail) gt vh))
      let wrong = wrong + (1 - kept) * ((vecmax(q * tail) gt vh) + (vecmax(qb * tail) lt vh))
      let wrong = wrong + kept2 * ((vecmax(q2 * tail) lt vh) + (vecmax(q2b * tail) gt vh))
      let wrong = wrong + (1 - kept2) * ((vecmax(q2 * tail) gt vh) + (vecmax(q2b * tail) lt vh))
      if wrong gt 0
        let changed[$bit] = 1
      end
      let low = vecmin(v(x15.bl$bit) * window + (1 - window) * rail)
      let lowb = vecmin(v(x15.blb$bit) * window + (1 - window) * rail)
      if lowb lt low
        let low = lowb
      end
      if rail - low gt droop
        let droop = rail - low
      end
    end
  end
end

* a missing edge or an unsettled bit leaves the figure out
if twl1 lt 0 or twl2 lt 0 or twl90 lt 0
  echo "write bench: wordline edge not found"
  let flaws = flaws + 1
end
if flaws = 0
  let settle_ns = settle*1e9
  let wl_ns = (twl90 - twl1)*1e9
  echo "settle_ns = $&settle_ns"
  echo "wl_ns = $&wl_ns"
end
let disturbed = mean(changed) * 16
let droop_pct = droop / rail * 100
echo "disturbed = $&disturbed"
echo "droop_pct = $&droop_pct"
.endc

.end
