* Port capacitance of one bit tile (dck_cell with ignore_pd), by charge over swing

VDD vdd 0 {vdd}
Vlow low 0 0

* Each tile swings one port from 0 to VDD in 1 ns while its other ports sit at their idle levels
* (WL low, bitlines high, search lines low, ML high). The charge that the swinging source delivers
* over the swing, over VDD, is the port's capacitance at that stored value.

* WL
Vwl wl_port 0 pwl(0 0 1n 0 2n {vdd})
Xwl wl_port vdd vdd low low vdd wl_q wl_qb wl_q2 wl_q2b vdd 0 dck_cell
Xiwl vdd wl_q wl_qb wl_q2 wl_q2b 0 ignore_pd
.ic v(wl_q)={vdd} v(wl_qb)=0 v(wl_q2)={vdd} v(wl_q2b)=0

* BL, stored 1 and stored 0
Vbl1 bl1_port 0 pwl(0 0 1n 0 2n {vdd})
Xbl1 low bl1_port vdd low low vdd bl1_q bl1_qb bl1_q2 bl1_q2b vdd 0 dck_cell
Xibl1 vdd bl1_q bl1_qb bl1_q2 bl1_q2b 0 ignore_pd
.ic v(bl1_q)={vdd} v(bl1_qb)=0 v(bl1_q2)={vdd} v(bl1_q2b)=0
Vbl0 bl0_port 0 pwl(0 0 1n 0 2n {vdd})
Xbl0 low bl0_port vdd low low vdd bl0_q bl0_qb bl0_q2 bl0_q2b vdd 0 dck_cell
Xibl0 vdd bl0_q bl0_qb bl0_q2 bl0_q2b 0 ignore_pd
.ic v(bl0_q)=0 v(bl0_qb)={vdd} v(bl0_q2)=0 v(bl0_q2b)={vdd}

* SL, stored 1 and stored 0; the compare gates join SL to the match node when Q is low
Vsl1 sl1_port 0 pwl(0 0 1n 0 2n {vdd})
Xsl1 low vdd vdd sl1_port low vdd sl1_q sl1_qb sl1_q2 sl1_q2b vdd 0 dck_cell
Xisl1 vdd sl1_q sl1_qb sl1_q2 sl1_q2b 0 ignore_pd
.ic v(sl1_q)={vdd} v(sl1_qb)=0 v(sl1_q2)={vdd} v(sl1_q2b)=0
Vsl0 sl0_port 0 pwl(0 0 1n 0 2n {vdd})
Xsl0 low vdd vdd sl0_port low vdd sl0_q sl0_qb sl0_q2 sl0_q2b vdd 0 dck_cell
Xisl0 vdd sl0_q sl0_qb sl0_q2 sl0_q2b 0 ignore_pd
.ic v(sl0_q)=0 v(sl0_qb)={vdd} v(sl0_q2)=0 v(sl0_q2b)={vdd}

* ML, with its match pull-down off
Vml ml_port 0 pwl(0 0 1n 0 2n {vdd})
Xml low vdd vdd low low ml_port ml_q ml_qb ml_q2 ml_q2b vdd 0 dck_cell
Ximl ml_port ml_q ml_qb ml_q2 ml_q2b 0 ignore_pd
.ic v(ml_q)={vdd} v(ml_qb)=0 v(ml_q2)={vdd} v(ml_q2b)=0

.control
set num_threads=1
tran 5p 3n
meas tran qwl integ i(Vwl) from=0.9n to=2.9n
meas tran qbl1 integ i(Vbl1) from=0.9n to=2.9n
meas tran qbl0 integ i(Vbl0) from=0.9n to=2.9n
meas tran qsl1 integ i(Vsl1) from=0.9n to=2.9n
meas tran qsl0 integ i(Vsl0) from=0.9n to=2.9n
meas tran qml integ i(Vml) from=0.9n to=2.9n
let swing = v(vdd)[0]
let wl_ff = -1e15 * qwl / swing
let bl_ff = -1e15 * (qbl1 + qbl0 - abs(qbl1 - qbl0)) / 2 / swing
let sl_ff = -1e15 * (qsl1 + qsl0 - abs(qsl1 - qsl0)) / 2 / swing
let sl_mean_ff = -1e15 * (qsl1 + qsl0) / 2 / swing
let ml_ff = -1e15 * qml / swing
echo "wl_ff = $&wl_ff"
echo "bl_ff = $&bl_ff"
echo "sl_ff = $&sl_ff"
echo "sl_mean_ff = $&sl_mean_ff"
echo "ml_ff = $&ml_ff"
.endc
.end
