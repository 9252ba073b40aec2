# ocotillo-match

ocotillo-match is a soft-error-hardened binary CAM of 16 entries by 16 bits for SKY130 at 1.8 V (1.62 to 1.98 V,
-20 to 85 C). It is the tag store of the microcontroller in an implantable cardiac monitor. There a false hit
corrupts therapy data while a miss only costs a refetch from flash, so an upset in a stored bit may only ever turn
a search into a miss.

Each bit is a dual-cell keeping cell (dck_cell). Copy A is an 11T-NOR CAM cell that does the compare, copy B is a
second latch on the same wordline and bitlines, and the two are joined by weak always-on transmission gates and by
keepers that copy B drives onto copy A. Beside every bit sits an ignore pull-down (ignore_pd) that discharges the
matchline whenever the two copies disagree, so a struck bit makes its word miss until it is written again.

On a fresh clone, with the tools of "Building and testing" below on the path:

```
make        # netlists, the drawn core and the whole CAM at the typical corner
make test   # unit tests of the measurements, then signoff run on every configuration
```

Only a last line of SIGNOFF PASS from `signoff run`, the project's sign-off command, is a sign-off.

```
 clk rst_n req op key[15:0] addr[3:0] mask[15:0]
        |
 +------v-------------------+
 | cam_ctrl (SystemVerilog) |--> hit, hit_addr[3:0], ready
 | sequencer, valid bits,   |
 | priority encoder         |
 +--------------------------+
   | WL_IN[15:0]     | SL_IN, SLB_IN, WD, CSEL [15:0]          | PRE_N    ^ MATCH[15:0]
   |                 |                                         |          |
 +-|-----------------|-----------------------------------------|----------|---+
 | |  cam_core, drawn: 293.83 x 179.40 um, pins on met3 at its edges        | |
 | |  +-----------+  |  +--------------------------+ ML  +-----v----------+ | |
 | +->| wl_driver |--WL->| 16 x 16 bit tiles       |---->| ml_sense x16   |-+ |
 |    | x16, left |  |  | dck_cell + ignore_pd     |     | right          |   |
 |    +-----------+  |  +--^----------^------------+     +----------------+   |
 |                   |     | SL, SLB  | BL, BLB                               |
 |                   |  +--+----------+------------+                          |
 |                   +->| column feet, bottom:     |                          |
 |                      | sl_driver x32,           |                          |
 |                      | write_driver x16         |                          |
 |                      +--------------------------+                          |
 |                      decap strip, damped, VDDA to VSS                      |
 | VDDD and VSS met4 straps at the left, VDDA and VSS at the right            |
 +----------------------------------------------------------------------------+
```

## Operation

A search takes one cycle of the 100 MHz clock. While the clock is high, PRE_N is low, the matchlines are
precharged and both search lines of every column are low. At the falling edge PRE_N rises and, 0.2 ns later, the
search-line drivers put the key on SL and SLB. A mismatching bit raises its match node and discharges the
matchline. The high-skewed first inverter of ml_sense then trips, turns its keeper off and MATCH falls. MATCH is
captured at the next rising edge, so a miss must resolve within the 5 ns of evaluate. At that edge the search
lines fall first and PRE_N only after them, at least 0.7 ns later at the pins, so that every compare pull-down is
off before precharge starts. The benches drive the pins in that order, with PRE_N falling 0.8 ns after the
search lines.

A write also takes one cycle. The wordline and the data of the selected columns are driven only while the clock is
low, and every bitline pair returns to VDD while it is high. An unselected column holds both bitlines at VDD. Both
copies are written at once through their own access transistors.

## Layout

The core is drawn in Magic by layout/draw.tcl (`make layout`, into build/layout). It places the kit's own
nfet_01v8 and pfet_01v8 devices at fixed coordinates and draws every wire as a rectangle. The bit tile is
ignore_pd (2.32 um wide) beside dck_cell (14.66 um), 16.98 by 9.0 um in all. Copy A sits at the ignore_pd end and
copy B at the row end, with the eight L = 6 um coupling and keeper devices between them, so the nearest junctions
of the two copies' storage nodes are 6.0 um apart (the two ends of a coupling gate) and the two latches' drains
8.09 um apart. Each latch is drawn as two mirror-image halves. Rows mirror about their shared VDD and VSS rails
(met1), WL runs across on met3, ML on met4 inside the tile and on met3 where tiles meet, and BL, BLB, SL and SLB run
up the columns on met2. Each bitline reaches copy A's access device through a met3 strap across the tile. Every
tile carries its own well and substrate taps.

cam_unit is four rows of four tiles with an ml_sense (4.2 by 9.0 um) at each row's end and met2 straps beyond
the senses that join the rails of the two row pairs. nor11t_cell, the minimum-size reference, is a tile of its
own (6.7 by 4.6 um).

![cam_unit](doc/cam_unit_layout.png)

| Cell | Size (um) | Area (um2) |
|---|---|---|
| dck_cell with ignore_pd (bit tile) | 16.98 x 9.0 | 152.8 |
| ml_sense | 4.2 x 9.0 | 37.8 |
| nor11t_cell | 6.7 x 4.6 | 30.8 |
| cam_unit (4 x 4 tiles, senses and straps) | 73.5 x 36.5 | 2,682 (as drawn, from `signoff run signoff/cam_unit.toml`) |
| wl_driver | 5.45 x 9.0 | 49.1 |
| column_foot (two sl_driver and a write_driver under one column) | 16.98 x 16.4 | 278.5 |
| decap (ten MOS capacitors of 13 by 20 um, each behind its poly resistor) | 203.9 x 16.0 | 3,262 |
| cam_core, the whole macro | 293.83 x 179.40 | 52,713 (LEF size, from `signoff run signoff/cam_core.toml`) |

signoff/cam_unit.toml (kind analog) judges cam_unit and nor11t_cell: zero DRC errors in KLayout and Magic, an LVS
match against netlist/cam_unit.spice and build/xschem/nor11t_cell.spice, and benches/unit.sp, which writes the four
words through the project's wordline and write drivers and searches them ten times on the extracted unit at every
corner. `signoff run signoff/cam_unit.toml` in the CI run of 2026-12-23 ended SIGNOFF PASS with 0 wrong decisions
of 40 at each corner. Its planted fault leaves out the via from copy A's compare pull-down to its matchline riser,
and LVS catches it.

The whole macro, cam_core, is drawn by the same script. A wl_driver sits at the start of each row, opposite
the sense, on the 9.0 um row pitch and mirrored with its row. Under each column sits a column foot, one tile wide,
with the SL and SLB drivers under copy A's search lines and the write driver under copy B's bitlines, so every
column wire runs straight down into its driver. The decap strip lies under the right part of the feet. Pins are
on met3 at the edges (column inputs at the foot, WL_IN at the left, MATCH at the right, and PRE_N at the right
beside row 8, half-way up the sense column), and VDDA, VDDD and VSS are met4 straps the full height of both sides.
VDDA feeds the tiles, senses and decap and VDDD the drivers. They are one supply at the package; inside the core
the wordline drivers keep their wells 1.3 um from the rows', so the two stay apart. `make lef` writes
build/cam_core.lef.

![cam_core](doc/cam_core_layout.png)

signoff/cam_core.toml (kind analog, with limits of its own) judges cam_core alone: DRC in KLayout and Magic, the
LEF, LVS against netlist/cam_array.spice, capacitance extraction, and benches/core.sp on the extracted core at tt,
ss_cold and ff_hot. That netlist is flat, every bit tile, sense and driver directly in cam_core, so the bench's
node names (xcam.q3_5 for copy A's Q of row 3, bit 5) are the same on the schematic and on the extraction. The
bench writes rows 0, 1, 14 and 15 through the core's own drivers and then searches six times, checking all 16
matchlines at each search (core.errors, core.decisions). Rows 0 and 14 hold 0x5555 and rows 1 and 15 its
complement, each starting from the complement of its word, so two searches hit two rows each and four keys one
bit away at bit 0 and at bit 15 give one-bit misses in both polarities at both ends of the array. The twelve rows
that it does not write are set by .ic, on all four storage nodes, to words at least 7 bits away from every key.
The same bench weighs the load that each kind of controller pin sees, by the charge that flows into it over its
first rise, and the controller's constraints take those rows' limits as its output loads. The planted fault keeps
the wordline driver's output 1.0 um short of its row, and LVS catches it.

## Results

All figures of the next three tables come from one run, `signoff run signoff/ocotillo.toml` in the CI run of
2026-12-23 (`.ci/run` on a fresh clone, 8 cores). Every leaf cell is simulated from its capacitance-only
extraction, the tile's cells (dck_cell, ignore_pd, ml_sense and nor11t_cell) as well as the drivers (sl_driver,
write_driver, wl_driver) and the decap. The cells that the critical netlists leave out are kit capacitors of the
extracted tile's port capacitance (scripts/tile_ports.tcl, from benches/ports.sp). The cam bench runs the
controller's RTL through d_cosim. The model rows come from the real-number model, the controller bench from its
RTL around the model, its upset campaign from the RTL around a logic stand-in of the array, and the slack,
routing and return order from the routed controller. The whole CI run took 34 minutes, and in the same run
`signoff run signoff/cam_unit.toml` and `signoff run signoff/cam_core.toml` ended SIGNOFF PASS. In that run the
flow bench stopped in OpenROAD's final report, so its figures come from the flow bench run alone (see Controller
flow). A second CI run on 2026-12-23, with the final report on one thread, took 31 minutes, gave the same flow
figures and ended SIGNOFF PASS on all three configurations.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | sf_hot | Mismatch, 20 samples |
|---|---|---|---|---|---|---|---|
| Wrong decisions (cam.errors) | 0 | 0 | 0 | 0 | 0 | 0 | |
| Decisions checked (cam.decisions) | >= 256 | 288 | 288 | 288 | 288 | 288 | |
| One-bit-miss resolve (ns) | <= 3.0 (stretch 2.0) | 1.129 | 1.760 | 0.862 | 1.304 | 1.002 | 1.06 to 1.20 at tt, 1.67 to 1.90 at ss_cold |
| Write settled in both copies (ns) | <= 4.0 | 1.258 | 1.634 | 1.106 | 1.595 | 1.251 | |
| Qcrit ratio DCK / 11T-NOR | >= 2.5 (stretch 3.5) | 4.39 | 4.27 | 4.51 | 4.28 | 4.62 | |
| False hits under strike (40 searches) | 0 | 0 | 0 | 0 | 0 | 0 | |
| Bounce margin at 1.62 V, 85 C (mV) | >= 250 | 597 | 597 | 591 | 501 | 694 | 539 to 629 at tt, 441 to 534 at fs_hot |
| Bits flipped by supply steps | 0 | 0 | 0 | 0 | 0 | 0 | 0 at tt and at fs_hot |
| Average power, random searches (mW) | <= 1.2 | 1.051 | | | | | |
| Model resolve (ns), model | <= 3.0 | 1.106 | 1.737 | 0.826 | 1.276 | 0.948 | |
| Model resolve error against the transistors (%) | <= 15 | 2.09 | 1.32 | 4.17 | 2.14 | 5.39 | |
| Controller bench failures, checks, unknown outputs after reset | 0, >= 1000, 0 | 0, 2821, 0 | | | | | |
| Controller setup slack, slow and fast (ns) | >= 0 | 0.000 and 0.000 | | | | | |
| Controller hold slack, slow and fast (ns), routing violations | >= 0, 0 | 0.184 and 0.110, 0 | | | | | |

In the bounce row the columns name the process corner, each at 1.62 V and 85 C. Power also meets the project's
own budget of 1.1 mW, now that the power bench returns its search lines ahead of PRE_N (see the design failures).
The rows below are the project's own, from the design reviews.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | sf_hot | Mismatch, 20 samples |
|---|---|---|---|---|---|---|---|
| Worst storage node from its rail, held disagreement (%) | <= 10 | 5.15 | 6.28 | 4.40 | 3.78 | 4.88 | |
| Copies flipped: disagreement, clamped strike, masked write | 0 | 0 | 0 | 0 | 0 | 0 | 0 at tt |
| Half-selected bits changed by a write | 0 | 0 | 0 | 0 | 0 | 0 | |
| Keeper current (uA) | >= 20 at sf_hot | | | | | 33.7 | |
| Keeper over the weaker pull-down | <= 0.5 | 0.26 | 0.24 | 0.25 | 0.34 | 0.22 | 0.31 to 0.39 at fs_hot |
| Copy A struck at 1.5 times each node's own Qcrit: false hits, strikes that flipped nothing | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | |
| Copy B struck at 1.5 times each node's own Qcrit: false hits, strikes that flipped nothing | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | |
| Precharge, PRE_N falling to ML at 95% of VDD (ns) | <= 1.5 | 0.816 | 1.214 | 0.652 | 0.888 | 0.760 | |
| Least macro delay, PRE_N falling to MATCH rising (ns) | >= 0.35 | 0.673 | 1.097 | 0.514 | 0.793 | 0.577 | |
| Compare node off after its search line falls (ns) | <= 0.7, <= 0.35 at ff_hot | 0.419 | 0.645 | 0.305 | 0.546 | 0.383 | |
| Controller return margin, slow and fast flow corners (ns) | >= 0.7, >= 0.35 | 0.823 and 0.390 | | | | | |
| Search lines rising outside evaluate, routed cone | 0 | 0 | | | | | |
| Upset campaign: false hits, trials (misses, not limited) | 0, >= 10,000 | 0, 10,000 (393) | | | | | |

The precharge row also holds at ss_cold's process and supply at 85 C (1.109 ns), and the least macro delay at
ff_hot's process and supply at -20 C (0.504 ns). The miss, cam and unit benches return their search lines 0.8 ns
ahead of PRE_N at the pins, as the controller does.

The same run printed these figures, which no row limits:

| Figure | tt | ss_cold | ff_hot | fs_hot | sf_hot |
|---|---|---|---|---|---|
| DCK Qcrit (fC) | 62.2 | 53.3 | 70.9 | 56.3 | 69.5 |
| 11T-NOR Qcrit, drawn at minimum size (fC) | 14.2 | 12.5 | 15.7 | 13.1 | 15.0 |
| 11T-NOR with copy A's sizes (fC) | 24.6 | 23.1 | 25.4 | 22.8 | 26.4 |
| DCK Qcrit over it (ratio_same_size) | 2.53 | 2.31 | 2.79 | 2.46 | 2.64 |
| Static current of a held disagreement (uA) | 32.6 | 23.3 | 41.2 | 20.2 | 37.2 |
| Struck searches at 1.5 times the cell's least Qcrit that flipped nothing, of 40 | 20 | 20 | 20 | 20 | 20 |
| Double flips in the 80 struck searches of strike, strike_a and strike_b | 0 | 0 | 0 | 0 | 0 |
| Die-side peak step at 1.62 V, 85 C (mV) | 181.2 | 177.5 | 182.9 | 182.1 | 180.1 |

Every strike on copy A flips it, and the ignore stacks turn the search into a miss. At 1.5 times the cell's least
Qcrit no strike on copy B flips it, because copy B's nodes carry the keepers' long gates and are heavier than copy
A's, so strike_a and strike_b strike each node at 1.5 times its own Qcrit, and every one of their 40 searches flips
the struck copy. The reference with copy A's sizes (benches/nor11t_sized.spice, a schematic with the drawn
reference's storage-node wiring) separates the two sources of the Qcrit ratio: against it the DCK cell gains 2.31
to 2.79 times, which is what the keeping technique gives by itself, and the rest comes from the larger latch. The
die-side step is 1.18 to 1.22 times the 150 mV step against a budget of 1.1, which leaves the bounce margin above
440 mV all the same, mismatch samples included.

`signoff run signoff/cam_core.toml` in the same CI run judged the whole drawn core and ended SIGNOFF PASS. DRC in
KLayout and Magic, the LEF, LVS (7,892 devices and 100 ports) and the extraction passed, and the core bench on the
extracted core gave these rows, with the limits of signoff/cam_core.toml:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Wrong decisions and copies that do not hold their word (core_function) | 0 | 0 | 0 | 0 |
| Decisions checked, 16 matchlines at each of 6 searches (core_decisions) | >= 96 | 96 | 96 | 96 |
| Load on PRE_N, fF (core_pre_n_load) | <= 85 | 74.1 | 70.7 | 77.0 |
| Load on an SL_IN pin, fF (core_sl_in_load) | <= 5 | 4.31 | 4.22 | 4.39 |
| Load on an SLB_IN pin, fF (core_slb_in_load) | <= 5 | 4.19 | 4.09 | 4.27 |
| Load on a WL_IN pin, fF (core_wl_in_load) | <= 10 | 6.18 | 5.84 | 6.47 |
| Load on a CSEL pin, fF (core_csel_load) | <= 35 | 29.9 | 28.1 | 31.6 |
| Load on a WD pin, fF (core_wd_load) | <= 15 | 13.0 | 12.4 | 13.6 |

Every load is greatest at ff_hot, and the controller's constraints take each row's limit as the load of its pin.

## Strike sweep

`make strike-sweep` strikes each storage node of an isolated DCK cell (Q, QB, Q2 and Q2B, each storing 1 and 0)
at 1.5, 3, 10 and 20 times that node's own Qcrit, and reads both copies 5 ns after the strike. It runs
`signoff sim signoff/ocotillo.toml strike_sweep --corner CORNER` at the five corners, writes
build/strike_sweep/summary.md, and fails when any strike flips both copies. Its run on 2026-12-22, on the
extracted cells, gave these counts of the eight strikes at each factor (restored, one copy flipped, both copies
flipped), the same at every corner:

| Corner | 1.5 times | 3 times | 10 times | 20 times |
|---|---|---|---|---|
| tt, ss_cold, ff_hot, fs_hot, sf_hot | 0, 8, 0 | 0, 8, 0 | 0, 8, 0 | 0, 8, 0 |

No strike restored its cell, so each one left a held disagreement that the ignore stacks turn into a miss, and
no strike up to 20 times flipped both copies. The same sweep on the schematic, earlier the same day, flipped both
copies at 20 times on copy B's low node at every corner (0, 6, 2 at 20 times, and as above below it). The design
failures give the cause and why the drawn cell differs.

## Real-number model

model/cam_model.sv is a real-number SystemVerilog model of the array, for Icarus Verilog. Each word
(cam_word_model) is the charge balance of its matchline. In evaluate

```
C_ML dV/dt = I_keeper(V) - n_miss I_pd(V) - n_ignore I_ign(V)
```

is stepped in fixed steps of real time (1 ps by default), where n_miss counts the bits whose search line has
reached the cell and disagrees with copy A, and n_ignore the bits whose two copies disagree. MATCH follows V
against the sense trip one sense delay later. While PRE_N is low the precharge table takes the keeper's place, so
ML charges back and MATCH returns high. A word whose matchline has settled sleeps until one of its inputs moves.

cam_array_model puts 16 words behind the macro's pins and is meant to be the array in the controller's bench.

| Port | Direction | Function |
|---|---|---|
| pre_n | in | low: precharge; high: evaluate |
| wl_en[15:0] | in | while wl_en[i] is high, word i takes wd in both copies of every column whose csel is high |
| sl_in[15:0], slb_in[15:0] | in | search lines; bit j misses when sl_in[j] is high and copy A stores 0, or slb_in[j] is high and copy A stores 1 |
| wd[15:0], csel[15:0] | in | write data and column select |
| match[15:0] | out | one per word, high for a hit |

Both copies of every word are module variables, copy_a[16] and copy_b[16], so a bench upsets one copy by a
hierarchical assignment, for example `array.copy_b[5][9] = ~array.copy_b[5][9];`. That word then misses through
its ignore stack until it is written again. At power-up every copy of every bit is random from the SEED parameter,
so the words disagree until the controller's reset sweep writes them. A search cycle in which all 16 words miss
costs about 0.3 s of Icarus time with 1 ps steps and 0.08 s with 5 ps steps. At tt a 10 ps step moves the model's
one-bit miss by less than 1 ps, so a long controller bench can set STEP_PS to 10.

### Parameters

The model reads every circuit value at time 0 from the file named by +params=FILE. A missing file, a missing,
repeated or unknown key, or a garbled line stops the run with $fatal, and vvp exits with 1. The file holds these
keys and then one row per table point:

| Key | Unit | Measured as |
|---|---|---|
| vdd_v | V | the corner's supply |
| c_ml_ff | fF | the mean of C(V) from the trip to VDD, that is the charge over the swing, from AC at 10 GHz at 50 mV steps on a row whose ML sits on a source |
| trip_v | V | the sense's DC trip: ML where the first inverter's output crosses VDD/2 |
| sense_ps | ps | from ML at the trip to MATCH at 50%, on a row whose bit 0 discharges ML from a 10 ps search edge, with MATCH loaded as in the miss bench |
| search_sl_ps, search_slb_ps | ps | from sl_in (slb_in) at 50% at the pins to the far cell's compare, in the miss bench's search of row 15 (see below) |
| points, row | V, uA | a DC sweep of ML from 0 to VDD in 10 mV steps: the keeper (ml_sense with PRE_N high, its first inverter following ML), one compare pull-down and one ignore stack with their gates at VDD, and the precharge (ml_sense with PRE_N low, keeper included) |

The search delay is not the search line's 50% crossing. The search line rises slowly and the compare pull-down
follows it through the transmission gate, so its current lags the line. We hold bit 0's matchline midway between
VDD and the trip, run the miss bench's search, and take the time of a step of the final compare current that
removes the same charge by 15 ns. At tt the far cell's SL crosses 50% 311 ps after its pin and that step falls
564 ps after it (both in model_params.txt of the tt run below). The capacitance is read at 10 GHz because at low
frequency the keeper's lag behind the first inverter reads as a large extra capacitance near the trip, which a
matchline falling in a few hundred picoseconds never sees. The sense is timed on a real row rather than on an
ideally ramped matchline, because the ramp hides the keeper's lag and the first inverter's kick back onto ML just
after the trip. The design failures give the figures behind these three choices.

### Model bench

The model bench (scripts/model_bench.tcl, bench model of signoff/ocotillo.toml) builds its decks on
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so it simulates the extracted dck_cell, ignore_pd and ml_sense with the
extracted drivers. It runs four ngspice decks one after another, each written with its log into $SIGNOFF_DIR:
the matchline deck (capacitance, tables, trip), the sense deck, the search deck (the circuit of benches/miss.sp
with bit 0's matchline split off, both stored values) and benches/miss.sp itself for the transistor figure. It
writes model_params.txt, runs model/word_miss_tb.sv in Icarus for the same one-bit miss on bit 0, with the search
lines at the offset from PRE_N that the miss bench's pins show, and prints resolve_ns (the slower stored value),
transistor_resolve_ns and resolve_error_pct. Any failed simulation or unreadable figure ends it with exit
status 1. `tclsh scripts/model_params.tcl FILE` writes the parameter file alone, with its decks beside it. It
reads the same SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD (and SIGNOFF_CORNER for the file's title), and the
netlist must hold dck_cell, ignore_pd, ml_sense, sl_driver, write_driver, wl_driver and decap.

Each corner below is the model bench of `signoff run signoff/ocotillo.toml` in the CI run of 2026-12-23, on the
extracted cells and drivers, with the parameters from that run's model_params.txt. The model figure comes from the
model, the transistor figure from the extracted cells. The run time is wall-clock from the time stamps of the run's
files, while the other benches of the CI run shared the 8-core machine.

| Corner | Model resolve (ns) | Transistor resolve (ns) | Error (%) | C_ML (fF) | Trip (V) | Sense (ps) | Search (ps) | Run (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.106 | 1.129 | 2.09 | 84.2 | 0.930 | 213 | 564 | 92 |
| ss_cold | 1.737 | 1.760 | 1.32 | 84.1 | 0.801 | 407 | 1028 | 103 |
| ff_hot | 0.826 | 0.862 | 4.17 | 85.1 | 1.081 | 134 | 376 | 103 |
| fs_hot | 1.276 | 1.304 | 2.14 | 85.8 | 0.983 | 262 | 634 | 92 |
| sf_hot | 0.948 | 1.002 | 5.39 | 86.4 | 0.982 | 139 | 485 | 110 |

The model is fast by 1.3 to 5.4% at every corner, against the specification's 15%. Its keeper turns off as the
static table says, while the real keeper lags behind the first inverter, and from the equivalent step on it draws
the full compare current, which the real pull-down reaches only as its search line settles.

The planted fault weak_search_driver (tests/faults/weak_search_driver.patch) draws the search-line driver's output
PMOS at the input stage's 0.55 um. On a patched copy of the project, the same command gave a model resolve of
2.21 ns at tt and 4.20 ns at ss_cold (transistors 2.12 and 4.04 ns), so the project row model_resolve (model
resolve at most 3.0 ns) misses at ss_cold.

## Search controller

cam_ctrl (rtl/cam_ctrl.sv) sequences the macro on the 100 MHz clock. A request is taken at a rising edge while
ready is high. A search evaluates while the clock is low and its match vector is captured at the next rising
edge, where only a search cycle's matches, masked by the valid bits, reach the priority encoder (lowest index
first). The result is shown on hit and hit_addr for the cycle that follows the capture. After reset the
controller writes all ones into every entry and holds ready low, which clears stale tags and the disagreements
left by power-up.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | clock, and asynchronous reset (active low), released through a two-stage synchronizer |
| req, op | in | request; op 0 searches, op 1 writes |
| key[15:0], addr[3:0], mask[15:0] | in | search key or write data, the row written, and the bits that a search ignores and a write leaves alone |
| ready | out | low during the reset sweep; requests are ignored while it is low |
| hit, hit_addr[3:0] | out | a search's result, from the rising edge that captures its match vector until the next one |
| pre_n, wl_en[15:0], sl_in[15:0], slb_in[15:0], wd[15:0], csel[15:0] | out | to the macro |
| match[15:0] | in | from the macro |

One upset in any flip-flop or latch can only turn a hit into a miss. The registers whose value reaches the array
are pairs whose disagreement forces a miss in the array itself, and every other register whose upset could change
an answer is a triple behind a bitwise majority vote. State that outlives a cycle is rewritten from its vote at
every edge, so an upset copy is outvoted and then corrected.

| Register (copies `_a`, `_b`, `_c`) | Kind | Combined as |
|---|---|---|
| search | pair of flip-flops | each sets its own evaluate and drive latch |
| key, mask | pairs of flip-flops, 16 bits | taken at the rising edge with the request, held for the search in key_hold and mask_hold |
| evaluate | pair of latches (kit dlrtp) | pre_n is high while a or b says so |
| drive | pair of latches (kit dlrtp) | the search lines are on while a or b says so |
| key_hold, mask_hold | pairs of latches, 16 bits, open while drive is low | sl_in = a OR b and slb_in = NOT (a AND b), so a disagreeing key bit drives both lines. A bit is masked only when both masks say so, and a disagreeing mask bit drives both lines too |
| rst_sync | triple, 2 bits | the voted last stage releases the reset |
| sweeping, sweep_addr | triples | voted, rewritten from the vote |
| write, sweep_write, write_addr, write_data, write_cols | triples | voted, rewritten from the vote |
| row_hold, col_hold | triples of latches, 16 bits, open while the clock is high | the vote, gated by the low clock, is wl_en and csel |
| wd | triple of negative-edge flip-flops | voted |
| match | triple, captured at the rising edge | voted |
| searched | triple | voted. The third copy is set only when both search flags agree, so one upset flag can't report a search in a write or idle cycle |
| select_moved | triple, captured with match | set when a held key or mask latch differs from the register it was taken from, and forces a miss |
| valid | triple | voted, rewritten from the vote |

The held selects keep the search lines steady while the key and mask registers take the next request at the
capture edge. Because a held latch upset late in evaluate would start the pull-downs part-way through it, and a
lower matching row could then resolve its miss before the capture edge while a higher one had not, the controller
compares each held latch with its register, captures a difference with match and takes no hit from that cycle.
Every copy has its own always block with a keep attribute, and the flow checks that the final netlist still holds
every copy with an output of its own.

### Controller bench

tests/ctrl/cam_ctrl_tb.sv puts cam_ctrl in front of cam_array_model and compares hit and hit_addr in every cycle
with a reference tag store kept in the bench. The reference holds each entry's word, its valid bit and the bits
whose two copies were made to disagree. The expected answer of a search is the lowest valid entry that matches
the key outside the mask and has no disagreeing bit. Each cycle is checked 1 ns after the rising edge and again
just before the next one. All requests come from one fixed seed (20261222), and the model steps every 10 ps,
which moves its one-bit miss at tt by under 1 ps.

| Case | What must hold |
|---|---|
| Reset sweep, from power-up and after every reset | ready stays low from reset until the sweep's last write is issued; 16 writes of all ones to every column, rows 0 to 15 in order; afterwards both copies of every entry read all ones in the model and every valid flip-flop is clear; a search for all ones, taken at the first edge with ready high, does not hit |
| Search right after a write | 32 writes, each followed at once by a search for the word written or a near word; the write's own cycle, whose match vector reads all ones, never shows a hit |
| Back-to-back writes to neighbouring rows | rows 0 to 15 in pairs, upward and downward; both copies of every valid entry equal the reference |
| Upset stored bits | one copy of one bit flipped in the model, 32 times; the word misses under any mask and after a write that leaves that bit out, and hits again once the bit is rewritten |
| Random traffic | 2,000 operations: writes (a fifth of them masked), masked searches for stored words and for words one or two bits away, idle cycles, and a reset at a random point of a cycle every 200 to 500 operations while requests keep coming |
| Coverage | at least 200 searches of the random traffic hit and at least 200 miss by one bit |

Upsets of the controller's own registers are the work of the upset campaign below, which covers every flip-flop
and latch.

Note that ready rises at the edge that issues the sweep's last write, so row 15 is written in the first cycle with
ready high, and its valid bit is cleared at the end of that cycle. A request can only be taken at that same edge,
after the write, and every valid bit is already clear from reset, so the bench accepts this and checks that the
first request cannot hit. The Controller section of the architecture asks for ready low while every entry
is written, and against that wording ready rises one cycle early.

The reset test (tests/ctrl/cam_ctrl_reset_tb.sv) starts with every flip-flop unknown, holds reset for three
rising edges and releases it. It then samples all 87 output bits 1 ns after each rising and each falling edge for
48 cycles (the sweep, 16 writes and searches, and idle cycles) and counts every bit that is X or Z. A run that
does not take exactly 96 samples stops with an error.

The upset campaign (tests/ctrl/cam_ctrl_upset_tb.sv) inverts one bit of one flip-flop or latch in each of 10,000
trials, with a fixed seed (4099). The list of elements comes from the RTL itself: the bench script has Yosys
list every flip-flop and latch of rtl/cam_ctrl.sv (read_slang without the synthesis define, proc, flatten) and
writes the flip statements into the run folder, so a register added to the RTL is upset without a change to the
bench. The element, the kind of cycle (reset sweep, write, search or idle) and the clock half go round in turn,
so every element meets every kind of cycle in both halves once in each round of 8 trials per element, and the bit,
the instant and the traffic are random. Each trial runs traffic that lets an upset show (masked writes, searches
of stored words and of words one bit away, a search right after a write, a reset in the middle for the sweep
trials, and searches with two matching rows), inverts the bit, and ends with a search one bit away from a stored
word and a search of every stored word. A trial also checks both copies of every row that the controller holds
valid, and the controller's voted valid bits, against the bench's reference. The bench fails when an element
was never upset in some kind of cycle and half, or when a listed element can't be flipped.

| Figure | Counts |
|---|---|
| ctrl.upset_false_hits | a hit on a row whose word does not match the key under the mask, a hit that is not the lowest matching valid row, a hit in a cycle that was not a search, or a valid row holding content the host did not write |
| ctrl.upset_misses | searches whose reference hit that showed no hit |
| ctrl.upset_trials | trials run |

Running the real-number model through 10,000 trials would take hours (2,000 all-miss search cycles took 324 s at
its 10 ps step), so the campaign's array is a logic-level stand-in (tests/ctrl/cam_array_logic.sv). It writes
exactly as the model does, and for each search every word draws its timing inside the array's range, so both orders
of each race are tried: a miss 0.5 to 3.0 ns after PRE_N and a mismatching search line, a search line reaching
the cell 0.2 to 0.6 ns after its pin, and MATCH returning 0.35 to 1.2 ns after PRE_N falls. An upset is a
hierarchical assignment. Icarus does not evaluate an open latch again until one of its inputs moves, so an
upset of an open latch lasts longer in the bench than in silicon, which is pessimistic.

scripts/ctrl_bench.tcl is the bench ctrl of signoff/ocotillo.toml. It writes the model's parameter file with
scripts/model_params.tcl from the extracted cells at tt, runs the functional bench, the reset test and the
campaign in Icarus, copies each FAIL, FALSE HIT and missed line to its output, and prints failures, checks,
reset_unknowns, upset_trials, upset_false_hits and upset_misses, which signoff reads as ctrl.NAME. A tool that
fails, or a figure that is missing, repeated or not a count, ends it with exit status 1. It runs with `make ctrl`
or `signoff sim signoff/ocotillo.toml ctrl`, and outside signoff with `tclsh scripts/ctrl_bench.tcl --params FILE`
(also `--rtl FILE` and `--work DIR`). tests/ctrl_checks.tcl, part of `make test`, checks the figure reading on
known logs, the reset test against known answers (0 on the RTL, 80 with the write data's reset taken off, which
leaves 16 bits unknown in the first five samples, and 96 with hit left undriven), the flip list on a canned Yosys
file, and the campaign's judging: no false hit and no miss without upsets, every right hit counted false when hits
are moved to the next row, every one counted a miss with hit tied low, hits outside searches caught, and each
planted fault caught by its own kind of false hit.

The CI run of 2026-12-23 (`signoff run signoff/ocotillo.toml`, model parameters from the extracted cells at tt,
campaign on the stand-in) gave:

| Row | Figure | Limit | Result |
|---|---|---|---|
| controller_bench | ctrl.failures | 0 | 0 |
| controller_checks | ctrl.checks | at least 1000 | 2821 |
| controller_reset | ctrl.reset_unknowns | 0 | 0 |
| controller_upset_false_hits | ctrl.upset_false_hits | 0 | 0 |
| controller_upset_trials | ctrl.upset_trials | at least 10,000 | 10,000 |
| | ctrl.upset_misses | | 393 |

Two planted faults are caught by the false-hit row. write_addr_single (tests/faults/write_addr_single.patch)
takes the write address from its first copy alone, as a designer who forgot one vote would, so an upset of that
copy in a write cycle writes another row and marks it valid. slb_key_or (tests/faults/slb_key_or.patch) drives
slb_in as NOT (a OR b) of the held key pair, so a disagreeing key bit searches for a one instead of missing. On
copies of the current RTL with each patch applied, the campaign of 10,000 trials (ctrl::campaign of
scripts/ctrl_bench.tcl, 2026-12-22) counted 73 false hits for write_addr_single, all from upsets of write_addr_a
in write cycles and 46 of them valid rows the host did not write, and 10 for slb_key_or, all from upsets of key_a
and key_b in the high half of search cycles, each on a row that does not match.

### Whole-circuit bench

The cam bench (benches/cam.sp, written by `tclsh scripts/gen_cam_bench.tcl cam` from tests/cases/cam_sequence.txt)
runs cam_ctrl's RTL in Icarus through ngspice's d_cosim against the transistor array of the critical row and
column. The host (benches/cam_cosim.sv, written by the same script) holds the clock, a reset pulse that ends at
3 ns and the operation list, and it plays the complement of each macro pin into the bench's single-inverter
fixtures, so the pins see a real source impedance. The pins take the controller's output budgets as fixed
delays: pre_n 0.5 ns after the falling edge and 1.1 ns after the rising one, the search lines 0.7 ns after the
falling edge and 0.3 ns after the rising one, so that they fall 0.8 ns before pre_n, and every other pin 0.3 ns. Every stored bit of row 15 and bit 0 of every other row starts from a
seeded power-up state in which some copies disagree, so the reset sweep has real work to do. The bench counts, in
cam.errors, the wrong matchline decisions at each capture edge, any held bit not at 1 in both copies after the
sweep, both copies of every written bit at the end, ready 1 ns before each rising edge (low at every edge of the
sweep, high at the edge that takes the first operation), and hit and hit_addr in the middle of every cycle. Only a
search can hit, and a write's cycle is checked for no hit too. tests/cam_bench_checks.tcl runs the bench's checks on
a stand-in array and stand-in host pins with known answers: one wrong address bit, a hit in a write's cycle, ready
early, a bit that the sweep missed, host pins a cycle late and a missing hit pin must each be counted.

ngspice's Icarus bridge carries at most 32 bits a port, so the 87 output pins leave the host in three ports that
d_cosim joins into one output vector. The bridge adds 0.3 ns to every output, and the bench's largest time step is
0.2 ns, so no output is reported after ngspice has stepped past it.

## Crossings of the corners

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow, on
2026-12-22 on the schematic. The crossings are corners of a scratch configuration, signoff/scratch_crossings.toml,
which git ignores. It reads:

```toml
include = "signoff/ocotillo.toml"

[[corner]]
name = "ss_cold_hv"
process = "ss"
vdd = 1.98
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_lv"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_rc_high"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ss_cold_rc_low"
process = "ss"
vdd = 1.62
temp = -20
res = "low"
cap = "low"
```

Slow and cold at 1.62 V is the locked corner ss_cold, which was run in the same way. Each run was
`signoff sim signoff/scratch_crossings.toml BENCH --corner CROSSING --samples 0 -j 1`. The bounce rows fix
1.62 V and 85 C, so the bounce bench was run again at each crossing's own supply and temperature, with
`--at vdd=VDD --at temp=TEMP` added. The hold runs at ss_cold and ss_cold_hv were made without `--samples 0` and
so also ran the 20 mismatch samples of hold_flips_mismatch (no flip, worst node 7.21% and 6.78% from its rail).

| Bench, figure | Limit | ss_cold | ss_cold_hv | ff_hot_lv | ff_hot_rc_high | ss_cold_rc_low |
|---|---|---|---|---|---|---|
| hold, worst node from its rail (%) | <= 10 | 6.95 | 6.61 | 5.05 | 5.12 | 6.95 |
| hold, copies flipped | 0 | 0 | 0 | 0 | 0 | 0 |
| miss, resolve (ns) | <= 3.0 | 1.484 | 1.019 | 0.818 | 0.791 | 1.281 |
| miss, keeper current (uA) | >= 20 | 23.5 | 32.3 | 36.3 | 45.0 | 23.5 |
| miss, keeper over the weaker pull-down | <= 0.5 | 0.25 | 0.25 | 0.28 | 0.27 | 0.25 |
| write, settled in both copies (ns) | <= 4.0 | 1.267 | 0.978 | 1.042 | 0.888 | 1.257 |
| write, half-selected bits changed | 0 | 0 | 0 | 0 | 0 | 0 |
| bounce at 1.62 V, 85 C, margin (mV) | >= 250 | 582 | 582 | 576 | 576 | 578 |
| bounce at 1.62 V, 85 C, bits flipped | 0 | 0 | 0 | 0 | 0 | 0 |
| bounce at the crossing's supply and temperature, margin (mV) | >= 250 | 650 | 829 | 576 | 750 | 642 |
| bounce at the crossing's supply and temperature, bits flipped | 0 | 0 | 0 | 0 | 0 | 0 |
| qcrit, DCK over 11T-NOR | >= 2.5 | 6.27 | 6.62 | 6.33 | 6.62 | 6.27 |
| qcrit, DCK over 11T-NOR with copy A's sizes | | 2.25 | 2.40 | 2.40 | 2.51 | 2.25 |

Every row of these benches held at every crossing, so no block needed a mend and no crossing became a row. The
keeper current at ss_cold is the closest to its limit, at 23.5 uA against 20.

## Controller flow

The search controller (rtl/cam_ctrl.sv) goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
sky130hd) by one script, `tclsh scripts/flow.tcl`, which `make flow` and the flow bench of signoff/ocotillo.toml
run. The flow is set up by flow/config.mk and builds into build/flow. It has two corners, the kit's slow Liberty
(ss, 100 C, 1.60 V) and fast Liberty (ff, -40 C, 1.95 V), a hold margin of 50 ps and a fixed router seed, and it
runs on 4 cores (NUM_CORES overrides it). After the flow, scripts/flow_final.tcl extracts the routed layout with the
kit's max RC rules for the slow corner and min RC rules for the fast one, reads flow/cam_ctrl.sdc again and writes
the worst path of every group at each corner, the array paths one by one, the precharge check alone and a list of
every flip-flop and latch with its output nets. The script then simulates the return cone (below) at both
corners and prints the worst setup and hold slack, the precharge check's required time, the routing violations
(DRC errors and antenna nets after detailed routing), the number of whole pairs and triples, and the cone's
figures. It exits non-zero when a step or a simulation stops, when a report or a waveform can't be read, when the
final netlist has lost a copy of any pair or triple or two copies share an output net, and when the hand-placed
return delay is gone.

### How the controller meets the array

pre_n and the search lines are not launched by flip-flops. Each comes from a pair of the kit's latches with reset
(dlrtp): evaluate_a and evaluate_b for pre_n, drive_a and drive_b for the search-line enable. A gate on the clk
pin sets a latch through its reset pin while the clock is low in a search cycle (search_a or search_b), so pre_n
rises one gate and one latch after the falling edge, without the clock tree. The latches open through the tree at
the rising edge that captures match. The drive latches clear at once and the search lines fall. The evaluate
latches take as their input the OR of the enable and of all 32 search lines at the controller's own pins,
through a clock delay buffer (clkdlybuf4s25_1, named return_delay), so pre_n falls only after the last search line
and that buffer. Reset holds all four latches open, so pre_n and the search lines are low without a clock.

The search-line selects come from key_hold and mask_hold, latches that are open only while drive is low. They
take the next request during the clock-high half once drive has fallen, and they are closed while a search line
can be on, so a line never pulses when the key and mask registers load the next request at the capture edge.
The wordlines and column selects come from row_hold and col_hold, latches that are open while the clock is high,
and their vote is gated by the low clock. The wordline then rises and falls with the clock itself, and the voters
sit before the falling edge instead of after it. Match goes straight into the three capture flip-flops.

Four things in the flow serve this structure. CTS builds a tree for clk only, and flow/post_cts.tcl moves the two
set gates to the clk pin's own net, because CTS would otherwise balance them against the register tree. The same
script puts a clock delay buffer (clkdlybuf4s18_1) in front of each capture flip-flop's clock, because match settles
only 0.25 ns before the mean clock at the registers, and one (clkdlybuf4s50_1) in front of the clock input of each
wordline and column-select gate, because CTS puts those gates on a shorter tree than the registers.
flow/pre_floorplan.tcl marks return_delay dont_touch, because the placer's buffer removal takes it out otherwise.
The SDC enables OpenSTA's reset arcs, which it leaves untimed by default, so that the rise of pre_n and the search
lines through the latches is timed, and disables them again on the flip-flops. The ports are not buffered,
because an input buffer would take most of the capture budget of match, and synthesis keeps the four-input OR and
NOR and the majority gate out, which take 0.9 ns or more at the slow corner.

### Constraints

The constraints are in flow/cam_ctrl.sdc, at 100 MHz with a 5% derate, early and late. Port budgets count from the
mean clock arrival at the registers. The array's figures are read from the rows of signoff/ocotillo.toml by
scripts/limits.tcl, so a limit changes the constraints with it: the miss from resolve (3.0 ns), the precharge from
precharge (1.5 ns) and the macro's least delay from pre_to_match (0.35 ns). The miss bench checks each of these
rows at every corner.

| Ports | Constraint | Why |
|---|---|---|
| pre_n | rises within 0.45 ns of the falling edge | with the capture below, the 0.7 ns that a 3.0 ns miss leaves in the least clock-low time |
| match | settles 3.0 ns (row resolve) after pre_n, then 0.25 ns into the capture flip-flops, setup included | the slowest miss, through the ignore stacks alone, must be captured as a miss |
| sl_in, slb_in | within 0.2 ns of pre_n (0.65 ns of the falling edge) | as the miss bench drives them |
| pre_n, sl_in, slb_in | the returns reach the macro no earlier than 0.2 ns after the rising edge | pre_n's release after the capture edge |
| match | held 0.2 + 0.35 ns (row pre_to_match) after the rising edge | the capture flip-flops' hold, with the macro's least delay from pre_n falling to match rising |
| pre_n, sl_in, slb_in | fall at least 1.5 ns (row precharge) before the falling edge | the matchline's precharge. The output delay of that check is the budget itself, and the flow prints the required time it gives |
| wl_en, csel, wd | within 2.0 ns of the falling edge, and held until the rising edge | the wordline stays high at least 3 ns, against the 1.7 ns that a write takes to settle |
| req, op, key, addr, mask | arrive 0.5 to 5.0 ns after the rising edge | half the cycle for the SoC |
| ready, hit, hit_addr | needed 5.0 ns before the next rising edge | half the cycle for the SoC |
| rst_n | 5 ns, no hold check | asynchronous, synchronised inside |

The least clock-low time is therefore 3.7 ns (pre_n, the miss and the capture), and the least clock-high time is
the latest fall of pre_n at the slow corner plus the 1.5 ns precharge. Each macro pin is loaded with the limit of
its load row in signoff/cam_core.toml, which the core bench measures on the extracted core with the route from the
pin. That is 85 fF on pre_n, which reaches the precharge PMOS of all 16 ml_sense cells, 35 fF on each csel, 15 fF
on wd, 10 fF on wl_en and 5 fF on each search line. There are two timing exceptions. The hold check of the evaluate
latches' D input against the drive latches' set is false, because at that moment each evaluate latch is held by
its own set, or pre_n by the other latch of the pair. A path from a search flag through a latch's set pin is false
as well, because the clock holds the set gates off while the flags change, and the set gates' own clock-gating
checks keep the flags stable before the falling edge.

### Return order at transistor level

Static timing cannot show that pre_n falls after the last search line, because OpenSTA does not trace the earliest
path through a latch's D input. After routing, scripts/cone_bench.tcl (with scripts/cone.tcl) therefore takes the
cone of the routed netlist that sets the order: everything in the fan-in of pre_n, sl_in and slb_in back to the
flip-flops, by cell kind from the Liberty, which takes in the clock branch, the latch-set gates, the evaluate,
drive and select latches, the completion OR and its delay, the drive fan-out to the search-line gates and the pre_n
gate. The key, mask and search flip-flops at its edge stay in the deck with their data inputs from bench sources,
so their clock-to-output comes from the simulated clock tree. The deck names each kit subcircuit's ports in the
kit's own order (VPWR and VPB on the supply, VGND and VNB on ground) and fails on a cell the kit does not have.
Each net carries its routed load: the wire capacitance from the corner's SPEF, the pin capacitance of every load
outside the cone from the corner's Liberty, and the port loads of the constraints. Every source is driven through
a kit buf_2. Only the model bins that the cone's devices use are loaded, because copying all 48 bins into every
transistor made ngspice's set-up take minutes.

The stimulus releases reset, makes two back-to-back searches (key A5C3 with no mask, then 5A3C with mask 00F0,
which differ in every bit), then a write, at 100 MHz. One ngspice run a corner, side by side on one core each,
simulates 42 ns at the flow's slow corner (ss models, 1.60 V, 100 C) and fast corner (ff, 1.95 V, -40 C). The
figures are the least margin over the 32 search lines and both returns from a line's fall to pre_n's fall (each at
50%), the latest fall of pre_n after the rising clock edge at the slow corner, and the number of search lines that
rise through 10% of VDD outside evaluate or against their key and mask at either corner. tests/cone_checks.tcl
checks the cone selection, the deck writer, the loads and the measurement on small known cases, with both orders
of every worst, missing edges, garbled files and an unknown cell.

### Results

These figures come from the flow bench run alone on 2026-12-23 (`signoff sim signoff/ocotillo.toml flow`, 4 cores),
on the controller's routed and extracted layout, with the pin loads of the drawn core.

| Figure | slow | fast | Row |
|---|---|---|---|
| Worst setup slack (ns) | 0.000 | 0.000 | controller_setup_slack, at least 0 |
| Worst hold slack (ns) | 0.184 | 0.110 | controller_hold_slack, at least 0 |
| Routing violations (DRC errors, antenna nets) | 0 (0, 0) | | controller_route, 0 |
| Return margin, last search line to pre_n (ns) | 0.823 | 0.390 | controller_return_margin_slow (0.7) and _fast (0.35) |
| Search lines that rise outside evaluate | 0 | | controller_sl_glitches, 0 |
| Latest fall of pre_n after the rising edge at the clock pin (ns) | 3.001 | | |
| Precharge check's required time, from the clock source (ns) | 4.731 | 3.984 | |
| Pair and triple bits whole in the final netlist | 67 pairs, 127 triples | | |

The worst setup slack is a latch that borrows time, which OpenSTA reports at zero. The controller has 515
flip-flops and latches. The array paths, read from build/flow/reports/sky130hd/cam_ctrl/base/final_array_slow.rpt
and final_array_fast.rpt, are in the datasheet's controller timing table. The design failures give the closing
attempts.

## Building and testing

`make` netlists the xschem cells, writes the array netlists and the generated benches, draws the core and runs
the whole CAM at the typical corner on the drawn cells. `make layout` draws the core into build/layout, and `make layout-png` redraws
doc/cam_unit_layout.png from it (KLayout through $PYTHON_EXE). `make test` runs the unit tests of the measurements,
draws the layout and then runs `signoff run` on every configuration in signoff/: ocotillo.toml (kind models, every
row of the specification), cam_unit.toml (kind analog, the drawn unit) and cam_core.toml (kind analog, the whole core). CI (.ci/run) installs what it needs and,
from a clean build, runs `make` and then `make test`. `make strike-sweep` runs the strike sweep at the five corners, which is too
long for CI. `make model` compiles the real-number model with its one-bit-miss testbench, and `make ctrl` runs
the controller bench, the reset test and the upset campaign. `make plots` runs the benches behind the datasheet's curves and redraws
them into doc/ with scripts/plots.tcl (16.5 minutes on one core on 2026-12-22).

The tools it needs are ngspice, xschem, Magic with the SKY130 kit, Icarus Verilog, Tcl, Python 3 with NumPy and
pytest, OpenROAD-flow-scripts (in $FLOW_HOME) with OpenROAD and Yosys for the controller, gnuplot for `make
plots`, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is a
sign-off. While any row in signoff/pending is open, the run ends SIGNOFF OPEN.

| Path | Contents |
|---|---|
| xschem/ | dck_cell and nor11t_cell schematics |
| cells/ | hand-written SPICE leaf cells |
| layout/ | draw.tcl, the Magic script that draws the core |
| netlist/ | cam_row, crit_bitrow, row15, crit_array, cam_array (the flat cam_core), cam_unit and unit_array, written by scripts/gen_netlist.tcl |
| benches/ | ngspice decks (cam.sp, unit.sp, core.sp and power.sp are generated by scripts/) and the reference cell with copy A's sizes |
| sim/ | the Qcrit bisection, the strike search and the strike sweep (Python, one ngspice session each) |
| rtl/ | cam_ctrl.sv, the search controller |
| model/ | the real-number model (cam_word_model, cam_array_model) and its one-bit-miss testbench |
| tests/ | unit tests of the measurements, their inputs in tests/cases, planted faults in tests/faults, and the controller's testbenches, upset campaign and logic stand-in of the array in tests/ctrl |
| signoff/ | the locked limits, the three configurations and the pending list |
| flow/ | the controller's flow settings (config.mk, pre_floorplan.tcl, post_cts.tcl) and its constraints (cam_ctrl.sdc) |
| scripts/ | generators of the netlists and benches, the flow script, its report reading, the row limits that the constraints read, and the return-cone bench |
| doc/ | the datasheet and its curves, the design review, the design failures met and the unit's picture |

## Bench times

The times below are wall-clock seconds from the CI run of 2026-12-23 (`.ci/run` on a fresh clone, 8 cores, 34
minutes in all), taken from the time stamps of each run's files, at tt and at the slowest corner. The three
sign-off runs went side by side and all eight cores were busy for most of the run, so a bench alone runs faster.
The flow bench's time comes from the second CI run of the same day (31 minutes in all), because it stopped in the
first. The longest single runs are the flow bench at 396 s and the core at tt at 591 s, inside the 10 minutes
that one run may take.

| Bench | What it simulates | Seconds at tt | Slowest corner (s) |
|---|---|---|---|
| cam | critical row and column, the controller's RTL through d_cosim: reset sweep, then 35 cycles | 319 | 336 (sf_hot) |
| miss | row 15, both polarities with the return, and the keeper sweep | 60 | 72 (ff_hot) |
| write | row 15, a word and its complement | 48 | 54 (sf_hot) |
| hold | dck_cell pairs | 7 | 7 (sf_hot) |
| bounce | row 15 behind the package, at 1.62 V and 85 C | 22 | 23 (fs_hot) |
| power | row 15, 33 random searches | 98 | |
| qcrit | both cells and the reference with copy A's sizes, one session each | 60 | 60 (tt) |
| strike | DCK Qcrit, then 40 struck searches on row 15 | 284 | 299 (ff_hot) |
| strike_a | Qcrit of copy A's nodes, then 20 struck searches on row 15 | 141 | 146 (ss_cold) |
| strike_b | Qcrit of copy B's nodes, then 20 struck searches on row 15 | 137 | 141 (ff_hot) |
| model | the model's parameters (four ngspice runs), the model and row 15's miss | 92 | 110 (sf_hot) |
| ctrl | the model's parameters at tt, the controller bench, the reset test and the upset campaign in Icarus | 235 | |
| flow | the controller through OpenROAD on 4 cores, its final report on one (230 s), then the return cone at both corners side by side (166 s) | 396 | |
| unit | the drawn 4x4 unit, 14 cycles (signoff/cam_unit.toml) | 37 | 39 (ss_cold) |
| core | the whole extracted core, 10 cycles (signoff/cam_core.toml), its corners one at a time (-j 1) in CI | 591 | 591 (tt) |

Each later corner of the core wrote its netlist before the corner ahead of it had finished, so ss_cold and ff_hot
are timed from the end of the corner before them, at 567 s and 346 s. The faults checks of the same run took 274 s
for the four planted faults of signoff/ocotillo.toml, 7 s for the one of signoff/cam_unit.toml and 53 s for the one
of signoff/cam_core.toml. The README's main command (`make`, the cam bench at tt) took about 3 minutes before the
tests.

The mismatch rows add 20 runs of miss at tt and at ss_cold, of bounce at tt and at fs_hot, of hold at tt, and of
miss at fs_hot for the keeper ratio. `make strike-sweep` (eight isolated cells, their Qcrit, then 32 strikes) took
about 100 s a corner on 2026-12-22 and is not part of CI.
