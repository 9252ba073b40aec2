# Design failures

Each entry is a failure met while building the design or its benches, with its cause and the fix. The figures
in it come from single-bench `signoff sim` runs on the schematic, at the corner named, while the block was
being sized; they describe the failing version, not the current design.

## Bit cell

- **Held disagreement 13.5% from the rail at tt.** Coupling gates at L = 2 um and keepers at L = 1 to 2 um were
  strong enough to pull the "1" nodes toward a divider level. Both went to L = 6 um, which brings the worst node
  inside 7% at every corner.
- **Clamped strike dragged the partner copy to 11.3% at ss_cold.** With keepers at L = 4 um and 1.0 um pull-ups, a
  node held at its junction clamp pulled its partner through the coupling gate. The pull-ups went to 1.3 um and the
  keepers to L = 6 um.
- **On the schematic, a strike of 20 times its node's own Qcrit flipped both copies** when it landed on copy B's
  low node (Q2B storing 1, Q2 storing 0), at every corner (`make strike-sweep` on 2026-12-22, before the cells
  were drawn). A finer sweep of that node at tt put the onset between 14 and 16 times. A strike current into a
  low node is not clamped near VDD + 0.6 V in the kit's models, because the PMOS drain junction sits behind the
  model's body resistors (rbodymod), so Q2B ran up to about 14 V, where the NMOS drain junction breaks down. The
  keepers' 6 um gates and the coupling gate carried that swing onto copy A: Q rose to 4.7 V with Q2B and was
  pulled through mid-supply as Q2B fell back, with the keeper NMOS still on. The same sweep on the extracted
  cells (the five corners of `signoff sim signoff/ocotillo.toml strike_sweep`, 2026-12-22) found no double flip up
  to 20 times at any corner: the drawn copy B carries about 14 fF of wiring on each node, which slows that
  swing. The cell was not changed, and the margin above 20 times on the drawn cell is not known.
- **Matchline at 150 fF against the 80 fF budget.** Ignore stacks of 2 um and a 1 um compare pull-down put 9.5 fF on
  the matchline per bit. Stacks of 1.2 um and a 0.7 um pull-down give 6.74 fF and still pass about 140 uA at fs_hot
  with mismatch.

## Write path

- **A masked write merged an upset bit's two copies at tt and ff_hot.** A 1 um bitline pull-up let an unselected
  bitline sag to about 1.0 V while the wordline was high, and the bitline then tied copy A to copy B. The write
  driver now holds an unselected column with an 8 um PMOS gated by CSEL, and the write bench keeps two upset bits in
  unselected columns.
- **Write settle grew to 2.0 ns at fs_hot** once the cell's pull-ups went to 1.3 um, because a 2 um driver stack left
  the bitline at 0.33 V against both copies. A 4 um stack brings it to 1.22 ns.

## Matchline, search lines and supply

- **A 24 um long decap device had no model.** ngspice found no bin for an nfet_01v8 with L = 24 um. The decap
  units are 13 by 20 um.
- **Decap damped at sqrt(L/C) of one rail rang to 1.2 times the step.** With 8.7 ohm in series the two rails'
  3 nH loop still rang. Ten units of 2 pF behind 360 ohm each give 36 ohm in all.
- **The die-side step stays near 1.17 times the 150 mV step** against a budget of 1.1. The supply step alone gives
  1.10 times; the row's own search-line current at the start of evaluate adds about 10 mV, and 30 to 40 pF did not
  remove it. The bounce margin is still above 480 mV, so this is kept as a recorded miss of the budget.
- **The sense trips 0.64 to 1.0 V below VDD, not at the planned 0.6 V.** The PMOS threshold sets the high-skewed
  inverter's trip, so it cannot follow VDD - 0.6 V at every corner. The deeper trip adds bounce margin and costs
  about 0.3 ns of resolve at ss_cold.

## Benches

- **The hold bench flipped both copies at sf_hot and ff_hot.** Its masked-write words shared one bitline source with
  BL and BLB tied together, so the bitlines sagged to mid-rail. Each word now has its own BL and BLB drivers.
- **The cam bench reported zero errors whatever the matchlines did.** In an ngspice control block, `>` inside `let`
  is a redirection, so every comparison failed and left the error count at zero. The bench uses `gt`, and each
  sample counts as an error until its measure succeeds.
- **The cam bench took 7.7 minutes at tt.** Its 10 ps print step capped the time step. A 200 ps print step leaves
  the step to the truncation-error control and halves the run. About a minute of every large run is the kit's
  per-instance model expansion, so the controller-side fixtures of the cam bench are single inverters.
- **The strike bench misjudged 2 of 6 strikes.** With a 20 ps maximum step and no time point forced near the
  16 ps pulse, the pulse's charge was integrated poorly. A marker source now places time points around each strike,
  which agrees with a 2 ps step at a third of its cost.
- **The Qcrit bench took 148 s per corner at a 1 ps step**, while 5 ps moved Qcrit by 5%. A 2 ps step stays within
  0.2% of 1 ps.
- **The miss bench timed resolve 0.26 ns early at ss_cold.** An extra 50 fF on PRE_N behind its fixture put PRE_N
  after SL_IN. The load went, and the PRE_N to SL_IN gap is 0.19 ns at the pins. The 15 senses of the rows that
  row15 leaves out are a kit capacitor on PRE_N instead.
- **A missing matchline printed a bounce margin of 10,000 mV.** The minimum was seeded with 10 V. Figures are built
  only from measures that succeeded, and flips is printed only when all 128 storage nodes were read.
- **Comments with `$` beside devices broke netgen,** which reads `$` and `;` as part of the line. Reasons go on their
  own line above each device.
- **The strike sweep stopped on a time step too small.** At 20 times Qcrit the struck node runs far beyond
  the rails, and ngspice gave up at the start of the pulse on some nodes with a 1 ps step and a 2 ps
  maximum, while a 0.1 ps step ran for many minutes on others. Each strike of the sweep is now its own
  transient, retried with the next of three step pairs (the finest last), and a strike that fails all
  three fails the sweep.
- **ngspice's reset starts a new plot and hides earlier vectors,** so values carried between runs in one deck are
  kept in control variables.
- **The standby bench of the whole array took 6 GB and 6.5 minutes for one operating point** (tt), and the OOM
  killer stopped one of four corners run side by side. One row and one of each driver now stand for their 16
  copies, on supplies of their own, which gives 0.2259 uA at tt against 0.2259 uA for the whole array
  (`signoff sim signoff/ocotillo.toml standby --corner tt`, 2026-12-22, both decks).
- **ngspice wrote bsim4v5.out into the project root.** The session driver runs its commands in the deck's folder.

- **The power bench dropped its search lines at the same instant as PRE_N,** so every missing row's precharge
  fought compare pull-downs that were still on. Returning the search lines 0.8 ns ahead of PRE_N took random-search
  power at tt from 1.104 to 1.025 mW (`signoff sim signoff/ocotillo.toml power --corner tt`, extracted cells). The
  miss, cam and unit benches return their pins in the same order.
- **The model's search deck lost the planted weak search driver at ss_cold** once the miss bench returned its search
  lines at 10.3 ns: a slow search line had no settled compare current left to measure, and the deck stopped with
  "compare current has not settled" instead of giving a slow resolve. The search deck now holds every source at its
  first edge, and the patched copy gives 4.203 ns (model) against 4.035 ns (transistors) at ss_cold again.

## Co-simulation

Figures in this section come from `signoff sim signoff/ocotillo.toml cam --corner tt` runs, 2026-12-22.

- **ngspice hung at the start of the cam bench.** The host's 87 output pins left Icarus in one port, and ngspice's
  Icarus bridge packs a port into one 32-bit word, so a change in the upper bits never cleared and the bridge
  looped. The pins now leave in three ports of at most 32 bits, which d_cosim joins into one output vector.
- **The cam bench stopped on a time step too small at the first sweep write.** The stage bridges played the
  complement with out_low at VDD and out_high at 0, and such a dac_bridge ramped without end (to 630 V by 35 ns)
  from the unknown outputs before reset. The host now plays the complement, the bridges use the normal levels,
  and an unknown stage input is held high, which leaves its pin idle.
- **The bench counted ready high in the sweep's last cycle as an error.** The host samples ready at the rising
  edge, and ready rises in the last sweep cycle so that the edge ending that write registers the first
  operation. ready is now checked 1 ns before each rising edge.

## Layout

Figures in this section come from capacitance-only extractions of the drawn cell (`signoff extract` on a
scratch configuration, 2026-12-22), taken while the cell was being drawn; they describe the failing version.

- **Two of the script's via helpers broke their enclosure rules.** The mcon's met1 pad had no enclosure across
  the contact and via2's met3 pad none along it, so the first drawn cell failed met1.4, met1.5 and met3.4. The
  pads now follow the rules: met1 0.23 by 0.29 on an mcon, met3 0.34 by 0.38 on a via2, met4 0.34 wide on a via3.
- **via3 painted nothing.** The helper named it m4contact, which this Magic technology does not know, and paint
  does not complain, so DRC passed while ML's met4 line was a net of its own. The extraction showed it (ML fell
  to 0.17 fF). The helper now paints the layers via1, via2 and via3 by name.
- **The kit's gate contact does not fit a pair of devices on one diffusion.** Its poly pad starts 0.11 beyond the
  diffusion, 0.2 from the partner's poly end, against 0.21 for poly.2. ignore_pd's devices are drawn without the
  kit's contacts and contacted 0.4 or 0.55 beyond the diffusion.
- **ML on met3 carried 0.195 fF/um across the tile,** against 0.087 fF/um for the same line over bare substrate,
  because every column and strip of the tile runs under it; with the device pads a tile carried 4.06 fF of ML
  wiring against the 2.4 fF of the schematic's estimate. ML now runs on met4 inside the tile and meets its
  neighbours on met3 at the tile edges, ignore_pd's two stacks share one ML drain, and ML, the stacks' middle nodes
  and MPD's drain carry met1 only at their vias. A tile now carries 3.02 fF, with half the ML drain area.
- **Search lines between the match node's strips.** The first copy A ran SL and SLB 0.66 um apart, each between
  a match node strip and the match node's stem: 1.86 fF of wiring on each search line and 1.62 fF on the match
  node. With the match node inside the transmission gates and the search lines outside, 1.68 um apart, they
  carry 1.57 and 1.00 fF.
- **The kit's PMOS wells left notches along the row's well edge.** The PMOS generator draws its own n-well 0.5 um
  past the diffusion on the gate-contact side, so PMOS with their gate contacts facing the well edge pushed 0.3 um
  tongues of well below it, too close to the NMOS diffusions and to each other. ml_sense and nor11t_cell start
  their PMOS diffusions 0.5 um above the well edge, so the generated wells end on it.
- **An inverter's two gate contacts failed the contact spacing.** Gate contacts of the NMOS and PMOS placed to
  overlap did not coincide, and the partly overlapping cuts broke the licon and mcon rules. The NMOS now stop
  0.46 um under the well edge, which leaves the two contacts one mcon spacing apart, and the gates are joined on
  poly and met1 between them.
- **ml_sense failed met2 spacing for some matchline heights.** With ML's via2 between 0.15 and 0.4 um from the
  keeper jumper, the wider via2 pad and the jumper left a met2 notch. The drop from ML is now as wide as that pad.
- **A gate pad of nor11t_cell failed met1's least area.** The transmission gates' NMOS take their gates on poly
  from the inverters beside them, so their own met1 gate pads connect to nothing else and measured 0.067 um2
  against 0.083 um2. Each is grown to 0.29 by 0.3 um.
- **A redrawn cell kept the shapes of its last drawing.** Drawing into a folder that still held the cell's .mag
  read it back and painted over it. Each cell's old .mag is now deleted before it is drawn.
- **The unit array's two row pairs had separate VDD nets.** Mirrored rows share a VDD rail in pairs, so rows 0
  and 1 and rows 2 and 3 each had a rail of their own, and LVS found an unmatched well net. cam_unit now joins the
  VDD rails, and the VSS rails, on met2 straps beyond the senses.

## Extraction

Figures in this section come from single-bench `signoff sim signoff/ocotillo.toml BENCH --corner tt` runs on the
extracted cells, 2026-12-22.

- **Random-search power rose to 1.241 mW over the specification's 1.2 mW.** The extracted tile loads a search
  line with 5.30 fF in its heavier stored state (the compare gates join SL to the match node when Q is low), 2.14
  fF in the other, and the power bench gave every cell of the 15 rows it leaves out the heavier value. Those rows
  hold random words, so the power bench now loads them with the mean, 3.72 fF, while the timing benches keep the
  heavier one: 1.104 mW. That misses the project's budget of 1.1 mW by 0.3%. Levers tried on the power bench: a
  first-inverter NMOS of L = 0.3 and 0.5 um in the sense, against its crowbar current (1.082 and 1.080 mW with a
  schematic sense, against 1.078 mW at L = 0.15 um); search-line drivers of 1.6 and 0.8 um and of 1.4 and 0.7 um
  (1.085 and 1.105 mW with the same schematic sense, because the slower search lines lengthen the keeper's fight
  and the sense's crowbar on every matchline). The matchline itself, 6.52 fF a bit, is now the largest part (0.75 mW of row energy), and its
  wiring went to met4 while the tile was drawn.
- **The planted coupling fault stopped being caught.** It set the coupling gates' length in the schematic only,
  and dck_cell is now simulated from its extraction, so the hold bench saw nothing. The drawn tile's wiring is
  fixed to the L = 6 um devices, so the circuit fault moved to the write driver, which stays schematic: hold PMOS
  of 1 um on an unselected column let two upset bits merge (write.disturbed = 2 at tt, ff_hot and sf_hot).

## Model

The figures in this section come from the model bench or from hand-written decks on the extracted cells at the
corner named, all on 2026-12-22, through the models header and cell netlist of a `signoff sim` run.

- **At 10 MHz the matchline's capacitance read 80 fF at VDD and 290 fF at 0.95 V** (tt), just above the 0.93 V
  trip. Near the trip the keeper's current follows the first inverter with a lag, and AC reads that lag as
  capacitance. At 10 GHz the same row gives 79 to 97 fF, and driving ML from VDD to the trip in 0.29 ns, less the
  keeper's static current, gives 85 fF. The bench reads C(V) at 10 GHz.
- **The search line's 50% crossing would have put the model about 25% fast** (tt). In row 15 the far cell's SLB
  crossed 50% 0.33 ns after PRE_N, but bit 0's compare current reached half its final value only at 0.55 ns and
  95% at 0.9 ns, because the pull-down follows the slow search line through the transmission gate. Stepping the
  tables from 0.33 ns gave about 0.8 ns by hand against the transistors' 1.10 ns. The bench now takes the time of
  a step of the final current that removes the same charge (0.58 ns after PRE_N at tt).
- **With the sense timed on an ideal ramp the model was 7 to 9% fast** (7.2% at tt, 9.4% at ss_cold, 7.1% at
  ff_hot). Ramped at the model's 3.4 V/ns, ML took the sense 158 ps from the trip to MATCH at tt, while the real
  row took 216 ps. Just after the trip the keeper is still on behind the lagging first inverter and the inverter
  kicks back onto ML, so ML stalls. A constant current into an ideal 84 fF gave only 169 ps, and the row itself
  discharged by its bit 0 gives 213 ps. The sense deck now times that row, and the model is 1.4 to 5.6% fast.
- **A spare row in the search deck tripled the deck's set-up.** ngspice took 50 s instead of 15 s to read and
  expand the deck before the first transient, so the sense got a small deck of its own.
- **The bench refused the planted weak search driver** because bit 0's compare current still rose by 3% between
  the last two half nanoseconds of a window that ended at 9 ns (tt). The window now ends at 15 ns.
- **At ss_cold the search lines reach their pins 61 ps before PRE_N**, which carries the 16 senses and its wire.
  The testbench waited a negative delay there; it now puts the search lines first when the offset is negative.
- **Icarus 13 miscounts $countones of an expression.** `$countones((s & ~a) | (sb & a))` returned 8 for all-zero
  search lines, so the model counts missing and disagreeing bits in a loop.

## Controller flow

Figures in this section come from the flow (`signoff sim signoff/ocotillo.toml flow`, or `tclsh scripts/flow.tcl`
on 2 cores for the three closing attempts), 2026-12-22, on the routed and extracted controller. The slow corner is
the kit's ss Liberty at 100 C and 1.60 V, the fast one ff at -40 C and 1.95 V, both with the 5% derate. Times are
counted from the clock at the registers, as the constraints count them.

- **pre_n, the search lines and the match capture miss the array's 0.7 ns budget.** At the slow corner pre_n
  reaches the macro 2.14 ns after the falling edge (budget 0.45 ns), the last search line 2.78 ns after it
  (budget 0.65 ns), and match needs 0.89 ns from its pin into the capture flip-flops (budget 0.25 ns), which gives
  a worst setup slack of -2.13 ns. At the fast corner pre_n takes 0.73 ns (-0.28 ns). The rise of pre_n starts at
  a negative-edge flip-flop (dfrtn_1, the library's only size, 0.79 ns to its output) and passes the phase XOR,
  two levels of OR over the four phase signals and a buffer for the 55 fF of the macro pin. The capture passes
  the port buffer and the AND with the search flag before a 0.26 ns setup. Synthesis first put a four-input OR on
  pre_n at 0.93 ns, so the flow keeps the four-input OR and NOR cells out, which brought pre_n from 2.7 to 2.1 ns.
  The stock flow can do no more. Pre_n and capture together take 3.04 ns, so a 3.0 ns miss through the ignore
  stacks needs the clock low for 6.0 ns, and at 100 MHz with an even duty cycle such a miss has only 1.96 ns.
  Not fixed: no register-launched pre_n reaches 0.45 ns at the slow corner, so either pre_n is gated from the
  clock itself or the clock-low time grows.
- **The search lines return after pre_n, not before it.** At the capture edge the search-line enable still
  passes the key and mask gates and the fan-out buffers of 32 outputs, while pre_n passes only the OR. The last
  search line falls 1.21 ns after the first fall of pre_n at the slow corner and 0.38 ns after it at the fast one,
  so precharge fights any pull-down that is still on for that long. The capture itself is safe, because both are
  held at least 0.2 ns past the edge (hold slack 0.13 ns at the fast corner). Not fixed: the controller must delay
  the fall of pre_n by more than the search-line path, at every corner.
- **Closing attempt 1: evaluate and drive latches set from the clock, but behind the clock tree.** pre_n and the
  search-line enable became pairs of the kit's latch with reset (dlrtp), set through their reset pin by a gate
  on clk while the clock is low in a search cycle, and opened through the tree at the rising edge. Match went
  straight into the capture flip-flops, and each of them got one clkbuf_1 on its clock. OpenSTA leaves reset
  arcs untimed by default, so the first look showed no rise path for pre_n at all; the SDC now enables them and
  disables them again on the flip-flops. CTS then treated the two set gates as clock gates, balanced them
  against the register tree and buffered the set nets, which put 1.0 ns of tree back into the rise: pre_n came
  0.23 ns and the last search line 0.33 ns late at the slow corner, and the match capture missed by 0.13 ns. Fix:
  CTS builds only the clk tree, and flow/post_cts.tcl moves the set gates' clock pins to the clk pin's own net.
- **Closing attempt 2: set gates on the clock pin.** pre_n now rises 0.27 ns before the falling edge reaches the
  registers at the slow corner (budget 0.45 ns after it), and the last search line 0.38 ns after it (budget 0.65).
  The hold check of the evaluate latches' D input failed by 0.37 ns at the slow corner and 0.13 ns at the fast
  one, because the drive latches now set long before the evaluate latches close. The evaluate latches are held
  by their own set at that moment (or pre_n by the other latch of the pair), so that check is a false path and
  the SDC says so. The match capture still missed setup by 0.13 ns at the slow corner, with 0.04 ns of hold.
- **Closing attempt 3: the returns checked against the precharge.** pre_n now falls on the evaluate latches'
  own chain instead of a register, so the SDC gained a budget for it: pre_n and every search line must fall
  within 2.5 ns of the rising edge, which leaves the matchline precharge its 2.5 ns. The search lines meet it
  (0.63 ns of slack at the slow corner). pre_n does not: it falls 2.86 ns after the edge at the slow corner
  (slack -0.36 ns), because the evaluate latches follow the search-line enable at the end of its loaded net
  (an and2_4 with 34 loads, 0.72 ns and a slow edge, then 1.11 ns through the latch). The post-CTS repair keeps
  cell footprints and did not change that path. A lightly loaded copy of the enable for the evaluate latches
  would meet the budget, but then pre_n could fall before the last search line, which has the same loaded net
  in its path. Not fixed, and this was the last attempt.
- **The match capture window is narrower than the flip-flop and the derate.** match may settle 0.25 ns before
  the capture edge and must be held 0.2 ns after it, a window of 0.45 ns. The capture flip-flop needs 0.28 ns of
  setup and has -0.09 ns of hold at the slow corner, and the 5% derate on about 1.1 ns of clock tree, taken on
  the reference register and on the capture flip-flop for each check, costs about 0.22 ns across the two
  checks. The rise and fall latencies of the tree also differ by 0.07 ns. Setup plus hold slack on one
  flip-flop therefore comes to about -0.06 ns at the slow corner whatever the capture clock's delay, and the
  spread of the capture flip-flops' clocks (0.15 ns) makes it -0.09 ns. The clkbuf_1 on each capture clock puts
  the miss on setup (-0.13 ns) and leaves hold met (0.04 ns). None of the kit's flip-flops has a narrower
  window (all near 0.19 ns), and a negative latch only gains 0.04 ns. Not fixed: closing it needs a clock tree of
  about 0.6 ns at the slow corner or a wider window in the budget.

The entries below close the controller against the array's measured figures. Figures come from
`tclsh scripts/flow.tcl` runs of 2026-12-22 on 2 or 4 cores, from the routed and extracted controller, unless an
entry names another run.

- **A gated clock for the search-line select latches put 2.5 ns of tree on every register.** The first select
  latches were enabled by clk AND NOT drive. CTS treated that gate as a clock gate, built a subtree behind it and
  balanced the whole register tree against it with seven delay buffers at its root, so the registers' clock
  arrived 2.5 to 3.0 ns after the pin at the slow corner, the gate's hold check failed by 4.3 ns and the match
  capture by 0.53 ns. Fix: the latches are enabled by drive alone (open while it is low), which is data to CTS.
- **The match capture still missed setup by 0.11 ns at the slow corner.** Its clkbuf_1 no longer moved the
  capture clock past the mean register clock of a larger tree. With the hold check now crediting the macro's least
  delay from PRE_N to MATCH (0.35 ns, row pre_to_match), each capture flip-flop takes its clock through a
  clkdlybuf4s18_1 instead, which leaves 0.08 ns of setup slack at the slow corner and 0.18 ns of hold.
- **The voted write outputs missed their 2.0 ns budget.** A majority gate (maj3) between the negative-edge
  flip-flops and the XOR of the wordline toggle took 0.75 to 1.16 ns at the slow corner, and csel reached its pin
  2.09 ns after the falling edge. Keeping maj3 out of synthesis, voting the three copies' own wordlines instead of
  the toggles, and repairing timing with a 0.3 ns setup margin took it to -0.04 ns, but the margin made the
  repair after global routing run for 500 s on the latch paths, which borrow time and so always read at the
  margin. Fix: the wordlines and column selects are latched from the voted write request while the clock is high,
  and the vote of the three latches is gated by the low clock, so nothing but the clock and one gate lies between
  the falling edge and the pins. The margin was taken out again.
- **The clock-gated wordlines fell 0.25 ns before the registers saw the rising edge.** CTS puts gates that are not
  registers on a shorter tree of their own, so the wordline and column-select gates broke the write pins' hold
  check by 0.25 ns (slow) and 0.11 ns (fast). Each gate now takes its clock through a clkdlybuf4s50_1, which
  leaves 0.17 and 0.08 ns of hold and still lets the wordline rise far inside its 2.0 ns budget.
- **The upset campaign found false hits in the first voted RTL** (10 in 10,000 trials, `signoff sim
  signoff/ocotillo.toml ctrl` on the campaign's branch). A mask pair that disagrees was compared rather than
  masked, so the lowest row that matched only through that masked bit missed and a higher row hit. An upset of a
  held select latch late in evaluate started the pull-downs part-way through it, and a lower matching row could
  resolve its miss by the capture edge while a higher one had not. Fix: a disagreeing mask pair drives both
  search lines, so every row misses from the start of evaluate, and every held select latch is compared with the
  register it was taken from. A difference is captured with match in a voted triple and forces a miss. The same
  campaign then gave no false hit.
- **With PRE_N waiting for the search lines alone, the return margin was 0.65 ns slow and 0.30 ns fast,** against
  0.7 and 0.35 ns, because the completion path is only the OR of the 32 lines, the evaluate latch and the PRE_N
  gate. A clkdlybuf4s25_1 in front of the evaluate latches did nothing at first: the placer's buffer removal took it
  out, keep attribute or not. flow/pre_floorplan.tcl now marks it dont_touch and the flow fails if the final
  netlist has lost it. A clkdlybuf4s50_1 gave 1.00 and 0.46 ns but left the precharge check 0.055 ns of slack at
  the slow corner, so the design keeps the clkdlybuf4s25_1: 0.80 and 0.37 ns of margin, 0.26 ns of precharge slack.
- **The precharge check was set by a false path.** OpenSTA timed a search flag from its rising-edge flip-flop
  through the latch-set gate and the set pin of the drive latch, while the clock holds that gate off until the
  falling edge. The constraints now declare paths from the search flags through the latches' set pins false; the
  set gates' own clock-gating checks still hold the flags stable before the falling edge.
- **The return cone's first search did not evaluate, and then searched the wrong key.** The cone bench released
  its reset synchroniser's input a cycle late at first, and later its data sources changed 1.0 ns after the clock
  source's edge, which a 1.3 ns register tree at the slow corner turned into a capture of the next value. The
  synchroniser's input is high from the start, and the data change 3.0 ns after the edge.
- **ngspice took minutes to set up the return cone.** Every kit transistor copied all 48 model bins, and set-up
  grew faster than the transistor count (4.5 minutes for 3,280 transistors). The cone's deck loads only the bins
  that its devices use, and set-up takes seconds.
- **The campaign's first traffic found no false hit on a planted fault.** Its searches seldom had two matching
  rows, so a hit moved off the lowest one could not show. Searches now include two matching rows (the same word, or
  words that differ only in a masked bit).
- **The flow bench runs over the 10 minutes of one run.** With 515 flip-flops and latches the flow takes 276 to 364 s
  on 4 cores, and the return cone's two ngspice runs, side by side, 200 to 300 s more (4,322 transistors for 42 ns).
  Three changes were tried: the flow went from 2 to 4 cores, the cone's run was cut from 48 to 42 ns, and its
  largest time step went from 20 to 50 ps, which moved the margins by 15 ps. The bench took 644 s in the CI run of
  2026-12-22 all the same. Not fixed: the cone's key, mask and search flip-flops (about 1,700 transistors) could
  become timed sources, as the plan allows. Later the flow's fill and final report moved to one thread (next entry),
  and in the CI run of 2026-12-23 the bench took 396 s (230 s of flow, 166 s of cone), inside the limit.
- **Magic drew the write driver over the kit's own.** `load write_driver` found the SRAM library's write_driver.mag
  on Magic's search path and the script drew into it. Every cell is now created with `cellname create` before it
  is loaded.
- **The decap's MOS capacitors came out at half size.** Magic saved a device cell whose coordinates were all even
  on its coarser 0.01 um grid, and the pad reader took them in 0.005 um units. The reader now takes the unit from
  the cell's magscale line.
- **Magic's LEF gave the supply straps as short stubs.** Each met4 strap had its via stacks inside it, and the LEF
  writer took only the rectangle below the first via as the pin. The vias now sit in tabs beside each strap, so a
  strap is one unbroken rectangle and the LEF's pin covers it whole.
- **The whole-core bench ran out of memory.** Every kit transistor holds about 0.8 MB in ngspice, because the
  header that signoff writes gives each one all of the model's bins, so a run of the core takes 6.5 GB. Three
  corners side by side with other benches were killed by the kernel. The core's corners run one at a time in
  `make test`, and `.options klu` brought a run from over 9 minutes to about 5 minutes at tt (`signoff sim
  signoff/cam_core.toml` at tt on the extracted core, 2026-12-22, with and without KLU side by side). Not fixed: loading
  only the bins in use, as the return cone's deck does, is signoff's header and not ours.
- **The pin loads read 25% high.** ngspice's `meas integ` over the bench's 200 ps steps overstated the charge of a
  0.1 ns edge on a known capacitor by a quarter. A behavioural source now integrates each pin's current into a 1 F
  capacitor inside the circuit, which gives the known charge exactly.
- **PRE_N loads the controller with 77 fF, not the 55 fF first assumed** (ff_hot, extracted core, `signoff run
  signoff/cam_core.toml` of 2026-12-22). The estimate took 1.2 fF of wire a row,
  while the drawn route runs 144 um on met2 down the sense column and out to the pin. The row's limit is 85 fF, and
  the controller's constraints take it.
- **OpenROAD's final report crashed or hung once the controller took the core's pin loads.** With four threads
  its timing update died in OpenSTA's search (signal 11 in tnsDecr) in one run and never finished in another. The
  flow now routes on four cores and runs fill and the final report on one thread, which takes seconds.
