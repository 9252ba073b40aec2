# ocotillo-match

ocotillo-match is a soft-error-hardened binary CAM of 16 entries by 16 bits for SKY130 at 1.8 V (1.62 to 1.98 V,
-20 to 85 C). It is the tag store of the microcontroller in an implantable cardiac monitor. There a false hit
corrupts therapy data while a miss only costs a refetch from flash, so an upset in a stored bit may only ever turn
a search into a miss.

Each bit is a dual-cell keeping cell (dck_cell). Copy A is an 11T-NOR CAM cell that does the compare, copy B is a
second latch on the same wordline and bitlines, and the two are joined by weak always-on transmission gates and by
keepers that copy B drives onto copy A. Beside every bit sits an ignore pull-down (ignore_pd) that discharges the
matchline whenever the two copies disagree, so a struck bit makes its word miss until it is written again.

```
 clk rst_n req op key[15:0] addr[3:0] mask[15:0]
        |
 +------v-------------------+
 | cam_ctrl (SystemVerilog) |--> hit, hit_addr[3:0], ready        (not built yet)
 | sequencer, valid bits,   |
 | priority encoder         |<------------------------------------+ match[15:0]
 +--+-------------+--------------+-------------------+            |
    | wl_en[15:0] | wd, csel     | sl_in, slb_in     | pre_n      |
 +--v--------+ +--v-----------+ +--v------------+    |            |
 | wl_driver | | write_driver | | sl_driver     |    |            |
 | x16       | | x16          | | x32           |    |            |
 +--+--------+ +--+-----------+ +--+------------+    |            |
    | WL          | BL, BLB        | SL, SLB         |            |
 +--v-------------v----------------v--------+  ML  +-v------------+--+
 | 16 x 16 array: dck_cell + ignore_pd      |----->| ml_sense x16    |
 +------------------------------------------+      +-----------------+
   VDD, VSS through decap (damped on-die decoupling)
```

## Operation

A search takes one cycle of the 100 MHz clock. While the clock is high, PRE_N is low, the matchlines are
precharged and both search lines of every column are low. At the falling edge PRE_N rises and, 0.2 ns later, the
search-line drivers put the key on SL and SLB. A mismatching bit raises its match node and discharges the
matchline. The high-skewed first inverter of ml_sense then trips, turns its keeper off and MATCH falls. MATCH is
captured at the next rising edge, so a miss must resolve within the 5 ns of evaluate.

A write also takes one cycle. The wordline and the data of the selected columns are driven only while the clock is
low, and every bitline pair returns to VDD while it is high. An unselected column holds both bitlines at VDD. Both
copies are written at once through their own access transistors.

## Results

All figures below come from one run, `signoff run signoff/ocotillo.toml` on 2026-12-21, on the schematic
(xschem and SPICE netlists with estimated wire loads; no layout is drawn yet). The same command in .ci/run on a
fresh clone gave the same figures. The specification sets resolve,
write and the Qcrit ratio on extracted cells, so these rows are still open until the layout exists.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | sf_hot | Mismatch, 20 samples |
|---|---|---|---|---|---|---|---|
| Wrong decisions (cam.errors) | 0 | 0 | 0 | 0 | 0 | 0 | |
| Decisions checked (cam.decisions) | >= 256 | 288 | 288 | 288 | 288 | 288 | |
| One-bit-miss resolve (ns) | <= 3.0 (stretch 2.0) | 0.924 | 1.484 | 0.694 | 1.060 | 0.831 | 0.88 to 1.00 at tt |
| Write settled in both copies (ns) | <= 4.0 | 1.000 | 1.267 | 0.878 | 1.217 | 0.993 | |
| Qcrit ratio DCK / 11T-NOR | >= 2.5 (stretch 3.5) | 6.44 | 6.27 | 6.62 | 6.23 | 6.91 | |
| False hits under strike (40 searches) | 0 | 0 | 0 | 0 | 0 | 0 | |
| Bounce margin at 1.62 V, 85 C (mV) | >= 250 | 581 | 582 | 576 | 486 | 676 | 526 to 633 at tt |
| Bits flipped by supply steps | 0 | 0 | 0 | 0 | 0 | 0 | 0 at tt |
| Average power, random searches (mW) | <= 1.2 | 1.052 | | | | | |
| Model resolve error (%) | <= 15 | not built | | | | | |
| Controller bench, reset, slack, routing | | not built | | | | | |

In the bounce row the columns name the process corner, each at 1.62 V and 85 C. The rows below are the project's
own, from the design review of the plan.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | sf_hot | Mismatch, 20 samples |
|---|---|---|---|---|---|---|---|
| Worst storage node from its rail, held disagreement (%) | <= 10 | 5.87 | 6.95 | 5.12 | 4.29 | 5.55 | |
| Copies flipped: disagreement, clamped strike, masked write | 0 | 0 | 0 | 0 | 0 | 0 | 0 at tt |
| Half-selected bits changed by a write | 0 | 0 | 0 | 0 | 0 | 0 | |
| Keeper current (uA) | >= 20 at sf_hot | | | | | 33.7 | |
| Keeper over the weaker pull-down | <= 0.5 | 0.27 | 0.25 | 0.27 | 0.35 | 0.23 | 0.33 to 0.40 at fs_hot |

The same run printed these figures, which no row limits:

| Figure | tt | ss_cold | ff_hot | fs_hot | sf_hot |
|---|---|---|---|---|---|
| DCK Qcrit (fC) | 44.7 | 37.4 | 51.8 | 40.6 | 50.4 |
| 11T-NOR Qcrit (fC) | 6.95 | 5.97 | 7.82 | 6.51 | 7.30 |
| Static current of a held disagreement (uA) | 32.3 | 23.2 | 40.9 | 20.1 | 36.9 |
| Struck searches that flipped nothing, of 40 | 20 | 20 | 20 | 20 | 20 |
| Double flips | 0 | 0 | 0 | 0 | 0 |
| Die-side peak step at 1.62 V, 85 C (mV) | 175.4 | 173.8 | 177.0 | 175.4 | 175.3 |

Every strike on copy A flips it, and the ignore stacks turn the search into a miss. No strike on copy B flips it,
because copy B's nodes carry the keepers' gates and are heavier than copy A's Q, which sets the cell's least Qcrit.
The die-side step is 1.17 times the 150 mV step against a budget of 1.1, which leaves the bounce margin above
480 mV all the same.

## Building and testing

`make` netlists the xschem cells, writes the array netlists and the generated benches, and runs the whole CAM at
the typical corner. `make test` runs the unit tests of the measurements and then `signoff run` on every
configuration in signoff/. CI (.ci/run) installs what it needs and runs `make test` from a clean build.
`make sense_plans` draws ml_sense at the corners of the row plan it must fit (row pitch 7.5 to 10.5 um, ML at 35
to 65% of it), alone and as three mirrored rows, and checks each drawing with DRC and LVS.

The tools it needs are ngspice, xschem, Tcl, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off
command. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. While any row in signoff/pending is
open, the run ends SIGNOFF OPEN.

| Path | Contents |
|---|---|
| xschem/ | dck_cell and nor11t_cell schematics |
| cells/ | hand-written SPICE leaf cells |
| netlist/ | cam_row, crit_bitrow, row15, crit_array and cam_array, written by scripts/gen_netlist.tcl |
| benches/ | ngspice decks; cam.sp and power.sp are generated by scripts/ |
| sim/ | the Qcrit bisection and the strike search (Python, one ngspice session each) |
| tests/ | unit tests of the measurements, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the design review of the plan and the design failures met |

## Bench times

Each bench runs one ngspice process. Times are wall-clock seconds at tt from the run above, on one core each, with
eight runs in parallel. The whole signoff run took 18 minutes on 8 cores.

| Bench | What it simulates | Seconds at tt |
|---|---|---|
| cam | critical row and column, 35 cycles | 217 |
| miss | row 15, both polarities | 54 |
| write | row 15, a word and its complement | 54 |
| hold | dck_cell pairs | 15 |
| bounce | row 15 behind the package | 32 |
| power | row 15, 33 random searches | 150 |
| qcrit | both cells, one session each | 67 |
| strike | DCK Qcrit, then 40 struck searches on row 15 | 446 |
