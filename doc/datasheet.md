# ocotillo-match datasheet

ocotillo-match is a binary CAM macro of 16 entries by 16 bits for SKY130 at 1.8 V, hardened against single-event
upsets. It was built as the tag store of the microcontroller in an implantable cardiac monitor. A false hit there
corrupts therapy data while a miss only costs a refetch, so the macro is designed so that an upset in a stored
bit can only turn a search into a miss.

Each bit is a dual-cell keeping cell (dck_cell). Copy A is an 11T-NOR CAM cell that does the compare, and copy B
is a second latch on the same wordline and bitlines. The two copies are joined by weak always-on transmission
gates and by keepers that copy B drives onto copy A. Beside every bit sits an ignore pull-down (ignore_pd), two
series NMOS stacks from the matchline (ML) to VSS that conduct whenever the two copies disagree. A struck bit
therefore discharges its word's matchline on every search until the word is written again.

The matchlines are NOR type: ML is precharged high and any mismatching bit pulls it low (see "Low power and high
performance hybrid content addressable memory (CAM) in SOI technology", section "CAM organization"). Each row ends
in ml_sense, which holds the precharge PMOS, a weak PMOS keeper and a high-skewed sense inverter. The macro
contains the 16 by 16 array, one ml_sense per row, the search-line, wordline and write drivers, and damped on-die
decoupling. The search controller (cam_ctrl, SystemVerilog) is a separate block that drives the pins below.

## Pins

Bus index k is a column (bit of the word) and index i a row (entry).

| Pin | Direction | Function |
|---|---|---|
| PRE_N | in | Precharge, active low. Low precharges every ML to VDD. High starts evaluate. Held low through a write |
| SL_IN[15:0] | in | Search key bit k, high only during evaluate (return to zero) |
| SLB_IN[15:0] | in | Complement of key bit k. With SL_IN low as well the bit is masked. With both high the bit always mismatches |
| WL_IN[15:0] | in | Wordline of entry i, high only in the clock-low half of a write. At most one is high |
| WD[15:0] | in | Write data of column k |
| CSEL[15:0] | in | Column select. High writes WD[k] into the addressed entry. Low holds both bitlines at VDD, so that column keeps its bit |
| MATCH[15:0] | out | Match of entry i. High while precharged and for a matching word. Falls in evaluate on a miss |
| VDDA | supply | Array, senses and decap |
| VDDD | supply | Search-line, wordline and write drivers |
| VSS | ground | Common ground |

VDDA and VDDD are one supply at the package and must be joined there. They are separate pins so that the power
bench can read the charge of the array and of the drivers apart, and every bench feeds them the same voltage.

## Operation

A search takes one 10 ns cycle of the 100 MHz clock. While the clock is high PRE_N is low, every ML is precharged to
VDD and both search lines of every column are low, so no compare pull-down is on. At the falling edge PRE_N rises
first, and the search lines follow it with the key, SL_IN[k] carrying the key bit and SLB_IN[k] its complement. In a
mismatching bit the compare node rises and that bit's pull-down discharges ML. The sense inverter trips, turns its
keeper off, and MATCH falls. The controller captures MATCH at the next rising edge. At that same edge the search
lines return to zero first and PRE_N falls only after them, so MATCH holds its value past the capture and precharge
never fights a pull-down that is still on.

A write also takes one cycle. The wordline of the addressed entry and CSEL of the selected columns are high only
while the clock is low, and WD changes at the same falling edge. Both copies of each selected bit are written at
once through their own access transistors, so the coupling between copies never carries a write. While the
clock is high CSEL is low and every bitline pair sits at VDD, so a falling wordline only ever meets its own data
or the no-write state. PRE_N stays low and the search lines stay low during a write, so MATCH reads all ones after
it. The controller therefore takes hits from search cycles only.

The diagram shows a search followed by a write, at 0.5 ns per character. The miss is drawn near its slowest extracted
corner (ss_cold).

```
time (ns)      0         5         10        15        20
               |         |         |         |         |
cycle          |      search       |       write       |
clk            ----------\_________/---------\_________/-
PRE_N          ___________/---------\____________________
SL_IN, SLB_IN  ____________/-------\_____________________
MATCH (hit)    ------------------------------------------
MATCH (miss)   --------------\________/------------------
WL_IN[i]       _______________________________/--------\_
CSEL[k]        _______________________________/--------\_
WD[k]          xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx<data======
```

In the search, only the search line of each bit that the key asks for rises (SL_IN for a 1, SLB_IN for a 0), and
a masked bit keeps both low. A missing word's MATCH returns high once PRE_N has precharged its ML in the next
clock-high half.

### Timing at the pins

| Parameter | Limit | Measured | Source |
|---|---|---|---|
| Clock | 100 MHz, 5 ns low | | |
| SL_IN and SLB_IN rise after PRE_N rises | 0 to 0.2 ns | | benches drive them 0.2 ns apart |
| One-bit-miss resolve, PRE_N at 50% to MATCH at 50% | at most 3.0 ns (stretch 2.0 ns) | 0.862 ns (ff_hot) to 1.760 ns (ss_cold) | extracted, run C |
| Write, WL_IN at 50% to all four storage nodes within 10% of their rails | at most 4.0 ns | 1.106 ns (ff_hot) to 1.634 ns (ss_cold) | extracted, run C |
| Wordline, WL_IN at 50% to the row's wordline at 90% | | 0.285 ns (ff_hot) to 0.474 ns (ss_cold) | extracted, run C |
| Return at the capture edge, SL_IN and SLB_IN falling (50%) before PRE_N falls (50%) | at least 0.7 ns (0.35 ns at the controller's fast corner) | benches drive 0.8 ns | |
| Compare node off, SL_IN or SLB_IN falling (50%) to the compare node under 25% of VDD | at most 0.7 ns (0.35 ns at ff_hot) | 0.305 ns (ff_hot) to 0.645 ns (ss_cold) | extracted, run C |
| Precharge, PRE_N falling (50%) to ML back at 95% of VDD after a one-bit miss | at most 1.5 ns | 0.652 ns (ff_hot) to 1.214 ns (ss_cold) | extracted, run C |
| Least macro delay, PRE_N falling (50%) to MATCH rising (50%) after a miss | at least 0.35 ns | 0.514 ns (ff_hot) to 1.097 ns (ss_cold) | extracted, run C |
| Clock low | at least 3.7 ns | | controller budgets |
| Clock high | at least 4.50 ns | | latest PRE_N fall, run F, and the precharge |

The capture edge must also cover a miss that the ignore stacks alone make, when a strike has flipped copy A at the
start of evaluate. That case is budgeted at 3.0 ns from PRE_N, and the controller must keep PRE_N's output
delay plus the capture setup within 0.7 ns. From these budgets the clock-low half must last at least 3.7 ns,
against the 5 ns it has at 100 MHz with an even duty cycle. A late miss would be captured as a hit. The
clock-high half must hold the latest fall of PRE_N and the 1.5 ns precharge that follows it. The precharge,
least macro delay and compare-node rows are also held at ss's 1.62 V at 85 C (precharge, 1.109 ns) and at
ff's 1.98 V at -20 C (least macro delay, 0.504 ns), where no locked corner sits.

Figure 1 shows ML and MATCH of one row during a one-bit miss at the five corners. The legend gives the resolve of
the polarity drawn (stored 0 searched with 1). The limit above is judged on the slower of both polarities, which
differ by under 1 ps in every run.

![One-bit miss at five corners](miss_corners.png)

*Figure 1. One-bit miss of row 15 at the five corners, extracted cells with the drivers still schematic, run M
(`make plots`, 2026-12-22).*

## Controller

cam_ctrl (rtl/cam_ctrl.sv) drives the pins above from a 100 MHz clock and gives the SoC a request interface. It is
synthesised with the macro's neighbours on sky130hd. We ship it as RTL with its constraints (flow/cam_ctrl.sdc),
because the array's timing only holds when the controller is placed next to the macro.

| Port | Direction | Function |
|---|---|---|
| clk | in | 100 MHz clock. The array precharges while it is high and evaluates or writes while it is low |
| rst_n | in | Reset, active low, asynchronous. Its release is synchronised by two rising edges |
| req | in | Request, sampled at the rising edge when ready is high |
| op | in | 0 for a search, 1 for a write |
| key[15:0] | in | Search key, or the data of a write |
| addr[3:0] | in | Entry of a write |
| mask[15:0] | in | 1 leaves bit k out of a search, or leaves it unwritten |
| ready | out | High when a request can be taken at the next rising edge |
| hit, hit_addr[3:0] | out | Result of a search, for the cycle after its capture edge. The lowest matching valid entry wins |
| pre_n, wl_en, sl_in, slb_in, wd, csel | out | To PRE_N, WL_IN, SL_IN, SLB_IN, WD and CSEL of the macro |
| match[15:0] | in | From MATCH of the macro |

A request taken at a rising edge is carried out in the clock-low half that follows and, for a search, captured at
the next rising edge. hit and hit_addr then hold the result for one cycle. A write cycle never gives a hit,
because only a search cycle's captured matches reach the encoder, and an entry only hits once it has been written
(its valid bit is set).

After reset the controller writes every entry with all ones in 16 cycles and clears every valid bit, with ready
low. This removes the disagreements between copies that power-up leaves. ready rises in the cycle of the last
sweep write, so the edge that ends that write takes the first request: the first request is taken at the 19th
rising edge after rst_n is released.

One upset in any flip-flop or latch of the controller can only turn a hit into a miss. The registers whose
value reaches the array are pairs, combined so that a disagreement forces a miss in the array itself. Every other
register whose upset could change an answer is a triple behind a bitwise majority vote, and the state that
outlives a cycle is rewritten from its vote at every edge, so an upset copy is outvoted and then corrected.

| Register | Form | Combined as |
|---|---|---|
| search flag | pair of flip-flops | each sets its own evaluate and drive latch |
| key, mask | pairs of flip-flops | held for the search in pairs of latches (below) |
| evaluate (PRE_N) | pair of latches | PRE_N is high while either says so |
| drive (search-line enable) | pair of latches | the search lines are on while either says so |
| held key and mask | pairs of latches, open while drive is low | SL_IN = k_a OR k_b and SLB_IN = NOT (k_a AND k_b), so a disagreeing key pair drives both lines. A bit is masked only when both masks say so, and a disagreeing mask pair drives both lines too |
| reset synchroniser, sweep flag and address | triples | voted, rewritten from the vote |
| write flag, sweep-write flag, row, data, columns | triples | voted, rewritten from the vote |
| wordline and column-select latches | triples, open while the clock is high | the vote is gated by the low clock onto WL_IN and CSEL |
| write data (WD) | triple | voted |
| valid bits | triple | voted, rewritten from the vote |
| captured match, searched flag | triples | voted. The third searched copy is set only when both search flags agree |
| captured select check | triple | set when a held key or mask latch differs from the register it was taken from, and forces a miss |

The select check covers an upset of a held latch late in evaluate. Such an upset starts the pull-downs part-way
through evaluate, and without the check a lower matching row could resolve its miss before the capture edge while a
higher one had not. The upset campaign of the controller bench (run C) inverts one bit of every flip-flop and latch
at random instants of both clock halves, in sweep, write, search and idle cycles, and found no false hit in 10,000
trials, while 393 hits were turned into misses.

Two things stay outside the specification's strike model and are not covered. A single-event transient on a
combinational net, such as a vote's output or a sense output near the capture edge, can still change an answer.
The upset model also takes one bit at a time, so two upsets within one cycle are not covered.

### Controller timing

The controller's timing comes from its routed and extracted layout in the kit's stock OpenROAD flow on sky130hd
(run F), at the slow Liberty (ss, 100 C, 1.60 V) and the fast one (ff, -40 C, 1.95 V), each with a 5% derate.
Times are counted from the clock at the registers. The precharge budget and the macro's least delay are the
limits of the rows precharge and pre_to_match, which the miss bench checks at every corner, and the miss budget is
the specification's resolve limit.

| Path | Budget | slow | fast |
|---|---|---|---|
| PRE_N rise after the falling edge (ns) | at most 0.45 | -0.27 | -0.12 |
| Last search line rise after the falling edge (ns) | at most 0.65 | 0.49 | 0.12 |
| match into the capture flip-flops, setup slack (ns) | at least 0 | 0.018 | 0.194 |
| Hold slack of the capture flip-flops on match, with the 0.35 ns least macro delay (ns) | at least 0 | 0.184 | 0.417 |
| First fall of PRE_N after the rising edge (ns) | at least 0.2 | 0.96 | 0.31 |
| Last fall of PRE_N after the rising edge (ns) | at most 3.5 (precharge 1.5 before the falling edge) | 3.36 | 1.03 |
| Last search-line fall after the rising edge (ns) | at most 3.5 | 1.95 | 0.57 |
| WL_IN, CSEL and WD after the falling edge, the latest (ns) | at most 2.0 | 1.76 | 0.60 (both read from the flow of 2026-12-22, before the core's pin loads; this run's reports do not hold the path) |
| Worst setup and hold slack (ns) | at least 0 | 0.000 and 0.184 | 0.000 and 0.110 |
| Routing violations | 0 | 0 | |

The worst setup slack of 0.000 at both corners is a latch that borrows time, which OpenSTA reports at zero. The
return order at the capture edge is shown at transistor level (run F): the flow simulates the routed cone that sets
it, with the kit's cell netlists and the routed loads, through two back-to-back searches whose keys differ in every
bit. Every search line falls at least 0.823 ns before PRE_N at the slow corner and 0.390 ns at the fast one,
against 0.7 and 0.35 ns, PRE_N falls at the latest 3.001 ns after the rising edge at the clock pin, and no search
line rises outside evaluate.

The clock-low half must last at least 3.7 ns: PRE_N's 0.45 ns, the 3.0 ns slowest miss and 0.25 ns into the
capture flip-flops. The clock-high half must last at least 4.50 ns: the latest fall of PRE_N at the slow corner
(3.001 ns) and the 1.5 ns precharge budget. At 100 MHz with an even duty cycle both halves are 5 ns.

## Operating range

| Parameter | Range |
|---|---|
| Supply, VDDA and VDDD | 1.62 to 1.98 V (1.8 V nominal) |
| Temperature | -20 to 85 C |
| Search and write clock | 100 MHz |
| Supply steps tolerated | opposite 150 mV steps with 1 ns edges on VDD and ground, through 0.2 ohm and 1.5 nH in series on each rail with 1 pF at each package pin |

Every simulated figure in this datasheet was taken at the five corners below, or at the one named.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 | 27 | typical |
| ss_cold | slow NMOS and PMOS | 1.62 | -20 | high |
| ff_hot | fast NMOS and PMOS | 1.98 | 85 | low |
| fs_hot | slow NMOS, fast PMOS | 1.62 | 85 | typical |
| sf_hot | fast NMOS, slow PMOS | 1.98 | 85 | typical |

Under the supply steps a fully matching ML must stay at least 250 mV above the sense trip and no stored bit may
flip. Run C (extracted) gives 501 mV at fs_hot, 1.62 V and 85 C, the process with the least margin, in the worse
polarity (VDD falling while ground rises), with no bit flipped. The die sees a step of 182.1 mV, 1.21 times the 150
mV step, which exceeds the project's budget of 1.1 times. The margin holds all the same, and the budget is listed as
an open item. Figure 2 shows the same bench in run B, made while the drivers were still schematic, which also gave
501 mV.

![Supply bounce at fs_hot](bounce.png)

*Figure 2. Full match under supply steps at fs_hot, 1.62 V, 85 C, extracted cells with the drivers still
schematic, run B (`make plots`, 2026-12-22).*

## Area

The cells were measured in Magic from the drawn layout (run L). Rows mirror about their VDD and VSS rails, which
are centred on the tile edges, so each cell's bounding box is 0.48 um taller than its pitch in the array. The
0.045 um that dck_cell reaches to the left lies over ignore_pd.

| Cell | Bounding box (um) | Pitch in the array (um) | Area at pitch (um2) |
|---|---|---|---|
| dck_cell | 14.71 x 9.48 | 14.66 x 9.0 | 131.9 |
| ignore_pd | 2.32 x 9.48 | 2.32 x 9.0 | 20.9 |
| Bit tile (ignore_pd beside dck_cell) | | 16.98 x 9.0 | 152.8 |
| ml_sense | 4.20 x 9.48 | 4.2 x 9.0 | 37.8 |
| nor11t_cell, the minimum-size reference | 6.70 x 5.08 | 6.7 x 4.6 | 30.8 |
| cam_unit, 4 by 4 tiles with senses and supply straps | 73.52 x 36.48 | | 2,682 (bounding box) |
| wl_driver | 5.45 x 9.48 | 5.45 x 9.0 | 49.1 |
| sl_driver | 3.2 x 15.4 | | 49.3 |
| write_driver | 6.8 x 15.4 | | 104.7 |
| column_foot, two sl_driver and a write_driver under one column | 16.98 x 16.64 | 16.98 x 16.4 | 278.5 |
| decap, ten 13 by 20 um MOS capacitors with their poly resistors | 203.9 x 16.0 | | 3,262 |
| cam_core, the whole macro without the controller | 293.83 x 179.40 | | 52,713 (LEF size) |

The two copies of a bit sit at the two ends of dck_cell, with the eight L = 6 um coupling and keeper devices
between them. The nearest storage junctions of copy A and copy B are therefore the two ends of a coupling gate,
6 um apart.

![cam_unit layout](cam_unit_layout.png)

*Figure 3. cam_unit as drawn (4 by 4 bit tiles, ml_sense at the right of each row), from `make layout-png`
(2026-12-22). Wells and implants are left out.*

### The drawn core

cam_core is the macro that an SoC places: 16 by 16 bit tiles, a wl_driver at the start of each row, an ml_sense
at the end of each row, a column foot under each column and the decap strip below the feet. It measures
293.83 by 179.40 um (0.0527 mm2), against 0.040 mm2 for the tiles and senses alone. The column foot is one tile
wide, so the drivers sit exactly under their columns and the search lines and bitlines run straight down into
them. The decap strip sits under the right part of the feet, where its VDDA rail is shortest to the supply strap.
`make lef` writes build/cam_core.lef, with CLASS BLOCK, the size, every pin and obstructions on nwell, li1 and
met1 to met4 over the whole macro, so a router reaches the macro only at its pins.

![cam_core layout](cam_core_layout.png)

*Figure 4. cam_core as drawn, from `make layout-png` (2026-12-22): the wordline drivers at the left, the senses
at the right, the column feet and the decap strip at the bottom, and the met4 supply straps at both sides. Wells
and implants are left out.*

Pins sit on met3 at the edges and the supplies on met4 straps that run the full height. Coordinates are in um
from the macro's lower-left corner, the LEF's origin; i is a row and k a column.

| Pin | Layer | Edge | Centre |
|---|---|---|---|
| WL_IN[i] | met3, 0.3 wide | left | y = 39.145 + 9i for even i, 48.655 + 9(i - 1) for odd i |
| SL_IN[k] | met3, 0.34 wide | bottom | x = 14.075 + 16.98k |
| SLB_IN[k] | met3, 0.34 wide | bottom | x = 19.065 + 16.98k |
| WD[k] | met3, 0.34 wide | bottom | x = 24.01 + 16.98k |
| CSEL[k] | met3, 0.34 wide | bottom | x = 25.46 + 16.98k |
| MATCH[i] | met3, 0.3 wide | right | y = 40.24 + 9i for even i, 47.56 + 9(i - 1) for odd i |
| PRE_N | met3, 0.3 wide | right | y = 111.4, beside row 8, so that no sense is more than 72 um of route away |
| VSS | met4, 2.0 wide | both sides | x = 0.5 to 2.5 and 291.33 to 293.33 |
| VDDD | met4, 2.0 wide | left | x = 6.2 to 8.2 |
| VDDA | met4, 2.0 wide | right | x = 285.63 to 287.63 |

VDDA feeds the tiles, the senses and the decap, and VDDD the wordline, search-line and write drivers. The two are
one supply at the package and must be joined there. Inside the core they stay apart: each wl_driver keeps its
n-well 1.3 um from the row's well, so LVS sees two nets. They are separate pins only so that the benches can
read the array's charge and the drivers' apart, and every bench feeds them the same voltage. A wordline driven
from 1.62 V cannot be trusted to write cells held at 1.98 V.

## Supply current

| Figure | tt | ss_cold | ff_hot | fs_hot | sf_hot | Source |
|---|---|---|---|---|---|---|
| Average power, random searches at 100 MHz (mW) | 1.051 | | | | | extracted, run C |
| Extra current of one held disagreement (uA) | 32.6 | 23.3 | 41.2 | 20.2 | 37.2 | extracted, run C |

The specification limits average power to 1.2 mW at tt, and the project's budget is 1.1 mW. The power bench
scales the energy of row 15 to 16 rows and adds fully loaded search lines, with random stored words and keys, and
it returns the search lines 0.8 ns ahead of PRE_N, as the controller does. With both falling together, precharge
fought the compare pull-downs that were still on, and the same bench read 1.104 mW.

A held disagreement is a bit whose copies differ after an upset. It draws current through the coupling gates and
keepers until the word is rewritten. The figure above is that cell's supply current above an agreeing cell's, for
the worse of the two stored values. It leaves out the current of the ignore stacks, which pull on the word's ML
against the precharge PMOS in every clock-high half. After reset the controller writes every entry once, which
clears the disagreements that power-up leaves, so this current only flows in a word that an upset has hit.

| Standby current of the core, idle after the reset sweep (uA) | 0.226 | 0.011 | 44.0 | 11.2 | 1.73 | extracted, run I |

Standby is the core idle between operations, with PRE_N low, every wordline, search line and column select low,
and every bit at 1 in both copies as the reset sweep leaves it. Run I takes one row and one of each driver on
supplies of their own and scales them to 16 rows, 16 wordline drivers, 32 search-line drivers and 16 write drivers,
plus the decap. At tt that gives the same 0.226 uA as an operating point of the whole array. Leakage of the rows
is most of it (35.2 of the 44.0 uA at ff_hot), and it grows about 200 times from tt to ff_hot at 85 C.

## Soft-error hardening

### What changed from the published cell

The cell starts from the DCK-RCAM of "Reducing vulnerability to soft errors in sub-100 nm content addressable
memory circuits" (Sun Yan et al., Journal of Semiconductors 31(2), 2010), section 3.2 and Fig. 5(b), with the
ignore mechanism of its section 3.3. There a minimum-size SRAM copy is added to an 11T-NOR cell, the two are joined
through transmission gates, and keeping transistors tie storage nodes to the rails so that each copy holds the
other strongly. The paper sweeps the cell from 1x to 8x at 90 nm, and its Table 1 gives the averages: 25.92 fC of
Qcrit against 7.13 fC for the 11T-NOR cell, and 11.4 um2 against 5.2 um2 of area. We changed four things.

1. **Weak coupling, and a rule it must meet.** Strong coupling is what gives the published cell its Qcrit, but it
   also lets a large strike on one copy drag the other copy over. Both copies then hold the same wrong value, the
   ignore stacks see no disagreement, and a later search can hit falsely. We require instead that every strike
   ends with the cell restored or with its two copies disagreeing. In a held disagreement, and with the struck node
   held at its junction clamp (-0.6 V or VDD + 0.6 V), every storage node must stay within 10% of its rail, so the
   ignore stacks keep full gate drive and neither copy can overwrite the other. That takes coupling gates and
   keepers of W = 0.42 um and L = 6 um, whose resistance against the partner node's capacitance is well above the
   16 ps strike. The price is that an upset is held, not corrected. The word misses until it is rewritten and draws
   the current given above.
2. **Larger latches.** With weak coupling, Qcrit has to come from the latches themselves. Both copies have 1.3 um
   pull-ups, 1.6 um pull-downs and 1.0 um access devices, where the reference is 0.42 um throughout, and copy B is
   as large as copy A rather than minimum size. The compare gates, keepers and coupling gates add node
   capacitance too. With the eight L = 6 um devices, this is why the bit tile with its ignore pull-down is five
   times the reference's area, against about 2.2 times for the paper's averaged DCK cell.
3. **Standard-threshold devices.** SKY130 has no high-threshold NMOS, so every transistor of dck_cell, ignore_pd
   and ml_sense is the standard nfet_01v8 or pfet_01v8. The low-threshold devices are left out as well, which
   limits matchline leakage when hot.
4. **Keeper and gate sizes chosen against write time.** The paper sizes its transmission gates to limit the write
   delay that the second copy adds (up to 60% over its 1x cell). Here both copies are written through their own
   access transistors, so the coupling and keeper sizes follow the rule in item 1, and the write was checked against
   them. Both copies settle within 1.63 ns at the worst corner against the 4.0 ns limit (extracted, run C). When the
   larger pull-ups slowed the write, the write driver's pull-down stacks were widened from 2 to 4 um.

### Qcrit against both references

Qcrit is the least charge that leaves any storage node of the cell on the wrong side of mid-supply 2 ns after the
strike, taken over every storage node and both stored values. The specification compares the DCK cell with a
minimum-size 11T-NOR cell (nor11t_cell). That ratio mixes two gains, the keeping technique and the larger latch, so
the Qcrit bench also bisects nor11t_sized, the same 11T-NOR cell with copy A's latch, access, compare and
pull-down sizes and the drawn reference's storage-node wiring. The ratio against it is the technique's own share.
nor11t_sized is not drawn, so its figures are schematic.

| Corner | DCK (fC) | 11T-NOR, minimum size (fC) | Ratio | 11T-NOR, copy A's sizes (fC) | Ratio, same size |
|---|---|---|---|---|---|
| tt | 62.21 | 14.17 | 4.39 | 24.57 | 2.53 |
| ss_cold | 53.32 | 12.50 | 4.27 | 23.07 | 2.31 |
| ff_hot | 70.92 | 15.73 | 4.51 | 25.38 | 2.79 |
| fs_hot | 56.27 | 13.15 | 4.28 | 22.84 | 2.46 |
| sf_hot | 69.53 | 15.04 | 4.62 | 26.37 | 2.64 |

DCK and the minimum-size reference are extracted, and the same-size reference is schematic (run C). The
specification's ratio of at least 2.5, and its stretch of 3.5, hold at every corner. Against the same-size
reference the cell gains 2.31 to 2.79 times, which is below 2.5 at ss_cold and fs_hot. The specification sets no
limit on that ratio. For comparison, the paper's averages give 3.6 times against its own 11T-NOR cell at 90 nm.

Figure 5 gives the Qcrit of every struck node. Copy B's nodes (Q2, Q2B) need nearly twice the charge of copy A's,
because they carry the keepers' long gates. The cell's Qcrit is therefore always set by copy A.

![Qcrit per node](qcrit_nodes.png)

*Figure 5. Qcrit of each struck node of the DCK cell and of both references at the five corners, run Q (`make
plots`, 2026-12-22, with the drivers still schematic).*

### Strike sweep

The strike sweep strikes each storage node of an isolated cell (Q, QB, Q2 and Q2B, each storing 1 and 0) at 1.5,
3, 10 and 20 times that node's own Qcrit and reads both copies 5 ns later. Run S, at tt on the extracted cells,
struck from 93 fC up to 2.58 pC. Every one of the 32 strikes flipped exactly one copy, so each left a disagreement
that the ignore stacks turn into a miss. None restored its cell and none flipped both copies (Figure 6).

![Strike sweep at tt](strike_sweep.png)

*Figure 6. Outcome of each strike of the sweep at tt, extracted cells with the drivers still schematic, run S
(`make plots`, 2026-12-22).*

### Limits of the strike model

Every hardening figure above rests on the specification's strike model, and the macro is not characterised
outside it.

- The strike is a double-exponential current from the drain to the bulk of the off device on one storage node,
  with a 2 ps rise and a 16 ps fall. Both time constants are assumptions. The 16 ps comes from the paper's 90 nm
  work and has not been measured for SKY130. A slower collection, closer to the coupling gates' time constant,
  would give the partner copy more time to follow the struck one.
- One node is struck at a time. Charge collected on two drains at once, in one copy or in both, is not simulated.
  The 6 um between the copies' storage junctions makes a track through both less likely but does not exclude it.
- Only storage nodes are struck. A single-event transient on a sense output (inside ml_sense or on MATCH) near
  the capture edge can turn a miss into a hit, and lies outside the model. So do transients on the search lines,
  wordlines and PRE_N. The controller's pairs and triples cover upsets of its own flip-flops and latches, not
  transients on these wires or on its votes.
- The clamp check assumes that a struck node stops near -0.6 V or VDD + 0.6 V. In the kit's models a strike into a
  low node is not clamped near VDD + 0.6 V, because the PMOS drain junction sits behind the model's body
  resistors. On the schematic cell, 20 times its own Qcrit on copy B's low node flipped both copies at every
  corner. The drawn cell held up to 20 times in run S and in the five-corner `make strike-sweep` run of
  2026-12-22, for the reason given in the design failures (section "Bit cell"), but its margin above 20 times is
  not known.

## Every row at every corner

All rows of the specification and the project's own rows from the design review, from one sign-off run (run C).
The bounce rows are taken at 1.62 V and 85 C for each process, as the specification sets them. "Extracted" has
the meaning given below, "model" is the real-number model of a word's search in Icarus with its parameters taken
from the extracted cells at that corner, and the controller's rows come from its RTL around the model (and around a
logic stand-in of the array for the upset campaign) and from its routed layout.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | sf_hot | Mismatch, 20 samples | From |
|---|---|---|---|---|---|---|---|---|
| Wrong hit or miss decisions, typical | <= 0 | 0 |  |  |  |  |  | extracted, run C |
| Wrong hit or miss decisions | <= 0 | 0 | 0 | 0 | 0 | 0 |  | extracted, run C |
| Hit or miss decisions checked | >= 256 | 288 | 288 | 288 | 288 | 288 |  | extracted, run C |
| One-bit-miss resolve after evaluate (ns) | <= 3 | 1.129 | 1.760 | 0.862 | 1.304 | 1.002 | 1.064 to 1.203 at tt; 1.673 to 1.896 at ss_cold | extracted, run C |
| One-bit-miss resolve, stretch (ns) | <= 2 | 1.129 | 1.760 | 0.862 | 1.304 | 1.002 |  | extracted, run C |
| Write settled in both copies (ns) | <= 4 | 1.258 | 1.634 | 1.106 | 1.595 | 1.251 |  | extracted, run C |
| DCK Qcrit over 11T-NOR Qcrit | >= 2.5 | 4.389 | 4.266 | 4.507 | 4.280 | 4.623 |  | extracted, run C |
| DCK Qcrit over 11T-NOR Qcrit, stretch | >= 3.5 | 4.389 | 4.266 | 4.507 | 4.280 | 4.623 |  | extracted, run C |
| False hits under strike | <= 0 | 0 | 0 | 0 | 0 | 0 |  | extracted, run C |
| Struck Hamming-distance-one searches | >= 40 | 40 | 40 | 40 | 40 | 40 |  | extracted, run C |
| Full-match matchline above sense trip under supply steps (mV) | >= 250 | 597.3 | 597.3 | 590.6 | 501.0 | 694.3 | 538.6 to 629.4 at tt; 441.4 to 534.3 at fs_hot | extracted, run C |
| Stored bits flipped by supply steps | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 to 0 at tt; 0 to 0 at fs_hot | extracted, run C |
| Average power, random searches at 100 MHz (mW) | <= 1.2 | 1.051 |  |  |  |  |  | extracted, run C |
| Model one-bit-miss resolve error against transistors (%) | <= 15 | 2.090 | 1.320 | 4.170 | 2.140 | 5.390 |  | model and extracted, run C |
| Controller bench failures | <= 0 | 0 |  |  |  |  |  | RTL around the model, run C |
| Controller bench checks made | >= 1000 | 2821 |  |  |  |  |  | RTL around the model, run C |
| Unknown controller outputs after reset | <= 0 | 0 |  |  |  |  |  | RTL around the model, run C |
| Controller worst setup slack, slow and fast (ns) | >= 0 | slow 0.000, fast 0.000 |  |  |  |  |  | routed controller, run F |
| Controller worst hold slack, slow and fast (ns) | >= 0 | slow 0.184, fast 0.110 |  |  |  |  |  | routed controller, run F |
| Controller routing violations | <= 0 | 0 |  |  |  |  |  | routed controller, run F |
| Worst storage node from its rail: held disagreement, clamped strike, masked write (%) | <= 10 | 5.154 | 6.277 | 4.397 | 3.780 | 4.882 |  | extracted, run C |
| Copies flipped: held disagreement, clamped strike, masked write | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 to 0 at tt | extracted, run C |
| Half-selected bits changed by a write | <= 0 | 0 | 0 | 0 | 0 | 0 |  | extracted, run C |
| Matchline keeper current (uA) | >= 20 |  |  |  |  | 33.68 |  | extracted, run C |
| Keeper over the weaker of one compare pull-down and one ignore stack | <= 0.5 | 0.259 | 0.238 | 0.252 | 0.339 | 0.216 | 0.306 to 0.395 at fs_hot | extracted, run C |
| Model one-bit-miss resolve after evaluate (ns) | <= 3 | 1.106 | 1.737 | 0.826 | 1.276 | 0.948 |  | model, run C |
| False hits, copy A struck at 1.5 times each node's own Qcrit | <= 0 | 0 | 0 | 0 | 0 | 0 |  | extracted, run C |
| Copy A strikes at 1.5 times the node's own Qcrit that flipped nothing | <= 0 | 0 | 0 | 0 | 0 | 0 |  | extracted, run C |
| Struck searches on copy A | >= 20 | 20 | 20 | 20 | 20 | 20 |  | extracted, run C |
| False hits, copy B struck at 1.5 times each node's own Qcrit | <= 0 | 0 | 0 | 0 | 0 | 0 |  | extracted, run C |
| Copy B strikes at 1.5 times the node's own Qcrit that flipped nothing | <= 0 | 0 | 0 | 0 | 0 | 0 |  | extracted, run C |
| Struck searches on copy B | >= 20 | 20 | 20 | 20 | 20 | 20 |  | extracted, run C |
| Matchline precharge after a one-bit miss (ns) | <= 1.5 | 0.816 | 1.214 | 0.652 | 0.888 | 0.760 | 1.109 at ss, 1.62 V, 85 C | extracted, run C |
| PRE_N falling to MATCH rising after a one-bit miss (ns) | >= 0.35 | 0.673 | 1.097 | 0.514 | 0.793 | 0.577 | 0.504 at ff, 1.98 V, -20 C | extracted, run C |
| Search line falling to the compare node under 25% of VDD (ns) | <= 0.7 (0.35 at ff_hot) | 0.419 | 0.645 | 0.305 | 0.546 | 0.383 |  | extracted, run C |
| Return margin of the routed controller, slow and fast (ns) | >= 0.7, >= 0.35 | slow 0.823, fast 0.390 |  |  |  |  |  | routed cone at transistor level, run F |
| Search lines rising outside evaluate, routed cone | <= 0 | 0 |  |  |  |  |  | routed cone at transistor level, run F |
| Upset campaign false hits | <= 0 | 0 |  |  |  |  |  | RTL around the logic stand-in, run C |
| Upset campaign trials | >= 10000 | 10000 |  |  |  |  |  | RTL around the logic stand-in, run C |

### The whole drawn core

signoff/cam_core.toml judges cam_core alone on its extraction (run C): DRC in KLayout and Magic, the LEF, LVS
against netlist/cam_array.spice, and the core bench at three corners. The load rows are the controller's output
loads, taken by its constraints.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Wrong decisions and copies that do not hold their word | 0 | 0 | 0 | 0 | extracted core, run C |
| Decisions checked, 16 matchlines at each of 6 searches | >= 96 | 96 | 96 | 96 | extracted core, run C |
| Load on PRE_N (fF) | <= 85 | 74.1 | 70.7 | 77.0 | extracted core, run C |
| Load on an SL_IN pin (fF) | <= 5 | 4.31 | 4.22 | 4.39 | extracted core, run C |
| Load on an SLB_IN pin (fF) | <= 5 | 4.19 | 4.09 | 4.27 | extracted core, run C |
| Load on a WL_IN pin (fF) | <= 10 | 6.18 | 5.84 | 6.47 | extracted core, run C |
| Load on a CSEL pin (fF) | <= 35 | 29.9 | 28.1 | 31.6 | extracted core, run C |
| Load on a WD pin (fF) | <= 15 | 13.0 | 12.4 | 13.6 | extracted core, run C |

## Runs behind the figures

Every figure above names one of these runs. "Extracted" means that every leaf cell (dck_cell, ignore_pd,
ml_sense, nor11t_cell, the search-line, wordline and write drivers and the decap) is simulated from its
capacitance-only extraction. The runs that the table marks as made before the drivers were drawn simulated the
drivers and the decap from their schematics with estimated wire loads. The model's figures are marked model.

| Run | Command | Date | Netlist |
|---|---|---|---|
| M | `signoff sim signoff/ocotillo.toml miss --corner CORNER --samples 0 -j 1 --out build/plots/miss/CORNER`, at each of the five corners | 2026-12-22 | extracted dck_cell, ignore_pd, ml_sense, made before the drivers were drawn |
| Q | `signoff sim signoff/ocotillo.toml qcrit --corner CORNER --samples 0 -j 1 --out build/plots/qcrit/CORNER`, at each of the five corners | 2026-12-22 | extracted dck_cell, ignore_pd and nor11t_cell, schematic nor11t_sized, made before the drivers were drawn |
| S | `signoff sim signoff/ocotillo.toml strike_sweep --corner tt --samples 0 -j 1 --out build/plots/strike_sweep/tt` | 2026-12-22 | extracted dck_cell, ignore_pd, made before the drivers were drawn |
| B | `signoff sim signoff/ocotillo.toml bounce --corner fs_hot --samples 0 -j 1 --out build/plots/bounce/fs_hot` (at 1.62 V and 85 C, as the bounce rows set) | 2026-12-22 | extracted dck_cell, ignore_pd, ml_sense, made before the drivers were drawn |
| I | `signoff sim signoff/ocotillo.toml standby --corner CORNER -j 1 --out build/standby/CORNER`, at each of the five corners (tt without `--out`) | 2026-12-22 | extracted dck_cell, ignore_pd, ml_sense, made before the drivers were drawn |
| C | `signoff run signoff/ocotillo.toml`, from `.ci/run` on a fresh clone on 8 cores, beside `signoff run` of signoff/cam_unit.toml and signoff/cam_core.toml | 2026-12-23 | every leaf cell extracted (dck_cell, ignore_pd, ml_sense, nor11t_cell, sl_driver, write_driver, wl_driver, decap), schematic nor11t_sized; model; controller RTL and routed layout |
| F | the flow bench alone (`signoff sim signoff/ocotillo.toml flow`, 4 cores), with its return cone and the drawn core's pin loads | 2026-12-23 | routed controller with OpenRCX parasitics, and the cone at transistor level with the kit's cell netlists |
| L | `make layout`, then Magic's `box` on each cell loaded from build/layout (`load CELL`, `select top cell`, `box`) | 2026-12-22 | drawn layout |

`make plots` makes runs M, Q, S and B and then draws Figures 1, 2, 5 and 6 with scripts/plots.tcl, which needs
gnuplot. The caption line in each picture names its runs, their date and the netlist of every cell.
