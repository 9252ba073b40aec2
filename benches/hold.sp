* Hold bench: held disagreements, struck nodes at their junction clamps, masked writes on upset words
.include $ROOT/benches/fixtures.spice

VDD vdd 0 {vdd}

* static controls: word line low, bitlines high, search lines low
Vlow low_in 0 0
Vhigh high_in 0 {vdd}
Xwl_low low_in wl_low vdd 0 bench_drv
Xbl high_in bl vdd 0 bench_drv
Xsl low_in sl vdd 0 bench_drv

* masked write: word line high for 5 ns while every word's own bitline drivers hold both bitlines at VDD
Vwl wl_in 0 pwl(0 0 1n 0 1.1n {vdd} 6.1n {vdd} 6.2n 0)
Xwl_pulse wl_in wl_pulse vdd 0 bench_drv

* held disagreement, copy A upset, stored 1
Xml_ha1 high_in ml_ha1 vdd 0 bench_drv
Xha1 wl_low bl bl sl sl ml_ha1 ha1_q ha1_qb ha1_q2 ha1_q2b vdd 0 dck_cell
Xiha1 ml_ha1 ha1_q ha1_qb ha1_q2 ha1_q2b 0 ignore_pd
.ic v(ha1_q)=0 v(ha1_qb)={vdd} v(ha1_q2)={vdd} v(ha1_q2b)=0

* held disagreement, copy B upset, stored 1
Xml_hb1 high_in ml_hb1 vdd 0 bench_drv
Xhb1 wl_low bl bl sl sl ml_hb1 hb1_q hb1_qb hb1_q2 hb1_q2b vdd 0 dck_cell
Xihb1 ml_hb1 hb1_q hb1_qb hb1_q2 hb1_q2b 0 ignore_pd
.ic v(hb1_q)={vdd} v(hb1_qb)=0 v(hb1_q2)=0 v(hb1_q2b)={vdd}

* held disagreement, copy A upset, stored 0
Xml_ha0 high_in ml_ha0 vdd 0 bench_drv
Xha0 wl_low bl bl sl sl ml_ha0 ha0_q ha0_qb ha0_q2 ha0_q2b vdd 0 dck_cell
Xiha0 ml_ha0 ha0_q ha0_qb ha0_q2 ha0_q2b 0 ignore_pd
.ic v(ha0_q)={vdd} v(ha0_qb)=0 v(ha0_q2)=0 v(ha0_q2b)={vdd}

* held disagreement, copy B upset, stored 0
Xml_hb0 high_in ml_hb0 vdd 0 bench_drv
Xhb0 wl_low bl bl sl sl ml_hb0 hb0_q hb0_qb hb0_q2 hb0_q2b vdd 0 dck_cell
Xihb0 ml_hb0 hb0_q hb0_qb hb0_q2 hb0_q2b 0 ignore_pd
.ic v(hb0_q)=0 v(hb0_qb)={vdd} v(hb0_q2)={vdd} v(hb0_q2b)=0

* A source stands for the struck drain's junction clamp. The struck copy starts flipped, and
* its partner must hold against the coupling gate and keepers for as long as the clamp lasts.

* Q struck to its clamp, stored 1
Xml_cq1 high_in ml_cq1 vdd 0 bench_drv
Xcq1 wl_low bl bl sl sl ml_cq1 cq1_q cq1_qb cq1_q2 cq1_q2b vdd 0 dck_cell
Xicq1 ml_cq1 cq1_q cq1_qb cq1_q2 cq1_q2b 0 ignore_pd
.ic v(cq1_qb)={vdd} v(cq1_q2)={vdd} v(cq1_q2b)=0
Vclamp_cq1 cq1_q 0 -0.6

* QB struck to its clamp, stored 1
Xml_cqb1 high_in ml_cqb1 vdd 0 bench_drv
Xcqb1 wl_low bl bl sl sl ml_cqb1 cqb1_q cqb1_qb cqb1_q2 cqb1_q2b vdd 0 dck_cell
Xicqb1 ml_cqb1 cqb1_q cqb1_qb cqb1_q2 cqb1_q2b 0 ignore_pd
.ic v(cqb1_q)=0 v(cqb1_q2)={vdd} v(cqb1_q2b)=0
Vclamp_cqb1 cqb1_qb 0 {vdd+0.6}

* Q2 struck to its clamp, stored 1
Xml_cq21 high_in ml_cq21 vdd 0 bench_drv
Xcq21 wl_low bl bl sl sl ml_cq21 cq21_q cq21_qb cq21_q2 cq21_q2b vdd 0 dck_cell
Xicq21 ml_cq21 cq21_q cq21_qb cq21_q2 cq21_q2b 0 ignore_pd
.ic v(cq21_q)={vdd} v(cq21_qb)=0 v(cq21_q2b)={vdd}
Vclamp_cq21 cq21_q2 0 -0.6

* Q2B struck to its clamp, stored 1
Xml_cq2b1 high_in ml_cq2b1 vdd 0 bench_drv
Xcq2b1 wl_low bl bl sl sl ml_cq2b1 cq2b1_q cq2b1_qb cq2b1_q2 cq2b1_q2b vdd 0 dck_cell
Xicq2b1 ml_cq2b1 cq2b1_q cq2b1_qb cq2b1_q2 cq2b1_q2b 0 ignore_pd
.ic v(cq2b1_q)={vdd} v(cq2b1_qb)=0 v(cq2b1_q2)=0
Vclamp_cq2b1 cq2b1_q2b 0 {vdd+0.6}

* Q struck to its clamp, stored 0
Xml_cq0 high_in ml_cq0 vdd 0 bench_drv
Xcq0 wl_low bl bl sl sl ml_cq0 cq0_q cq0_qb cq0_q2 cq0_q2b vdd 0 dck_cell
Xicq0 ml_cq0 cq0_q cq0_qb cq0_q2 cq0_q2b 0 ignore_pd
.ic v(cq0_qb)=0 v(cq0_q2)=0 v(cq0_q2b)={vdd}
Vclamp_cq0 cq0_q 0 {vdd+0.6}

* QB struck to its clamp, stored 0
Xml_cqb0 high_in ml_cqb0 vdd 0 bench_drv
Xcqb0 wl_low bl bl sl sl ml_cqb0 cqb0_q cqb0_qb cqb0_q2 cqb0_q2b vdd 0 dck_cell
Xicqb0 ml_cqb0 cqb0_q cqb0_qb cqb0_q2 cqb0_q2b 0 ignore_pd
.ic v(cqb0_q)={vdd} v(cqb0_q2)=0 v(cqb0_q2b)={vdd}
Vclamp_cqb0 cqb0_qb 0 -0.6

* Q2 struck to its clamp, stored 0
Xml_cq20 high_in ml_cq20 vdd 0 bench_drv
Xcq20 wl_low bl bl sl sl ml_cq20 cq20_q cq20_qb cq20_q2 cq20_q2b vdd 0 dck_cell
Xicq20 ml_cq20 cq20_q cq20_qb cq20_q2 cq20_q2b 0 ignore_pd
.ic v(cq20_q)=0 v(cq20_qb)={vdd} v(cq20_q2b)=0
Vclamp_cq20 cq20_q2 0 {vdd+0.6}

* Q2B struck to its clamp, stored 0
Xml_cq2b0 high_in ml_cq2b0 vdd 0 bench_drv
Xcq2b0 wl_low bl bl sl sl ml_cq2b0 cq2b0_q cq2b0_qb cq2b0_q2 cq2b0_q2b vdd 0 dck_cell
Xicq2b0 ml_cq2b0 cq2b0_q cq2b0_qb cq2b0_q2 cq2b0_q2b 0 ignore_pd
.ic v(cq2b0_q)=0 v(cq2b0_qb)={vdd} v(cq2b0_q2)={vdd}
Vclamp_cq2b0 cq2b0_q2b 0 -0.6

* masked write, copy A upset, stored 1
Xml_ma1 high_in ml_ma1 vdd 0 bench_drv
Xbl_ma1 high_in bl_ma1 vdd 0 bench_drv
Xblb_ma1 high_in blb_ma1 vdd 0 bench_drv
Xma1 wl_pulse bl_ma1 blb_ma1 sl sl ml_ma1 ma1_q ma1_qb ma1_q2 ma1_q2b vdd 0 dck_cell
Xima1 ml_ma1 ma1_q ma1_qb ma1_q2 ma1_q2b 0 ignore_pd
.ic v(ma1_q)=0 v(ma1_qb)={vdd} v(ma1_q2)={vdd} v(ma1_q2b)=0

* masked write, copy B upset, stored 1
Xml_mb1 high_in ml_mb1 vdd 0 bench_drv
Xbl_mb1 high_in bl_mb1 vdd 0 bench_drv
Xblb_mb1 high_in blb_mb1 vdd 0 bench_drv
Xmb1 wl_pulse bl_mb1 blb_mb1 sl sl ml_mb1 mb1_q mb1_qb mb1_q2 mb1_q2b vdd 0 dck_cell
Ximb1 ml_mb1 mb1_q mb1_qb mb1_q2 mb1_q2b 0 ignore_pd
.ic v(mb1_q)={vdd} v(mb1_qb)=0 v(mb1_q2)=0 v(mb1_q2b)={vdd}

* masked write, copy A upset, stored 0
Xml_ma0 high_in ml_ma0 vdd 0 bench_drv
Xbl_ma0 high_in bl_ma0 vdd 0 bench_drv
Xblb_ma0 high_in blb_ma0 vdd 0 bench_drv
Xma0 wl_pulse bl_ma0 blb_ma0 sl sl ml_ma0 ma0_q ma0_qb ma0_q2 ma0_q2b vdd 0 dck_cell
Xima0 ml_ma0 ma0_q ma0_qb ma0_q2 ma0_q2b 0 ignore_pd
.ic v(ma0_q)={vdd} v(ma0_qb)=0 v(ma0_q2)=0 v(ma0_q2b)={vdd}

* masked write, copy B upset, stored 0
Xml_mb0 high_in ml_mb0 vdd 0 bench_drv
Xbl_mb0 high_in bl_mb0 vdd 0 bench_drv
Xblb_mb0 high_in blb_mb0 vdd 0 bench_drv
Xmb0 wl_pulse bl_mb0 blb_mb0 sl sl ml_mb0 mb0_q mb0_qb mb0_q2 mb0_q2b vdd 0 dck_cell
Ximb0 ml_mb0 mb0_q mb0_qb mb0_q2 mb0_q2b 0 ignore_pd
.ic v(mb0_q)=0 v(mb0_qb)={vdd} v(mb0_q2)={vdd} v(mb0_q2b)=0


.control
set num_threads=1
tran 10p 8n
let vh = v(vdd)[0]
let last = length(time) - 1

* distance of every unclamped storage node from its rail
let level = 0
foreach node ha1_qb ha1_q2 hb1_q hb1_q2b ha0_q ha0_q2b hb0_qb hb0_q2 cq1_qb cq1_q2 cqb1_q2 cq21_q cq21_q2b cq2b1_q cq0_q2b cqb0_q cqb0_q2b cq20_qb cq2b0_qb cq2b0_q2 ma1_qb ma1_q2 mb1_q mb1_q2b ma0_q ma0_q2b mb0_qb mb0_q2
  let d = (vh - v($node)[last])/vh*100
  if d > level
    let level = d
  end
end
foreach node ha1_q ha1_q2b hb1_qb hb1_q2 ha0_qb ha0_q2 hb0_q hb0_q2b cq1_q2b cqb1_q cqb1_q2b cq21_qb cq2b1_qb cq2b1_q2 cq0_qb cq0_q2 cqb0_q2 cq20_q cq20_q2b cq2b0_q ma1_q ma1_q2b mb1_qb mb1_q2 ma0_qb ma0_q2 mb0_q mb0_q2b
  let d = v($node)[last]/vh*100
  if d > level
    let level = d
  end
end

* copies that changed state, one node of each
let flips = 0
foreach node ha1_q2 hb1_q ha0_q hb0_q2 cq1_qb cq1_q2 cqb1_q2 cq21_q cq21_q2b cq2b1_q cqb0_q cq2b0_q2 ma1_q2 mb1_q ma0_q mb0_q2
  if v($node)[last] < vh/2
    let flips = flips + 1
  end
end
foreach node ha1_q hb1_q2 ha0_q2 hb0_q cqb1_q cq2b1_q2 cq0_qb cq0_q2 cqb0_q2 cq20_q cq20_q2b cq2b0_q ma1_q mb1_q2 ma0_q2 mb0_q
  if v($node)[last] > vh/2
    let flips = flips + 1
  end
end

echo "level_pct = $&level"
echo "flips = $&flips"
.endc
.end
