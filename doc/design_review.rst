Design review of the plan
=========================

The plan was reviewed before any circuit existed by reviewers who saw only the requirements and the plan,
and who worked concrete cases through it. A second reading of the plan added cases S1 to S4. After the first
circuit, the plan's sections on the drawn core, the model and the controller were reviewed again (R14 to
R18), and a review of the first circuit's measured figures added D1 to D3, each shown by a simulation. A third review
checked the controller against the array's measured figures and ran an upset campaign of its own on the
logic, which added R19 to R26 and F1.
Every case below held against the plan or the circuit as it then stood, and the plan was changed. The last
column names the bench or run in this project that covers the case now, or says what part will cover it once
it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Opposite supply steps at 1.62 V, 85 C with a full match: ML follows VSS down while the high-skewed
       trip follows VDD up, and the undamped package loop rings to 1.8 times the step, leaving 120 to 170 mV
       against the 250 mV row.
     - serious
     - Damped on-die decap (block decap), trip at VDD - 0.6 V, margin taken from the die-side waveform for
       both step polarities with step and return inside evaluate.
     - bounce bench at every process and 20 mismatch samples; it prints the die-side peak step
       (die_step_mv).
   * - R2
     - A keeper sized at five times leakage cannot follow a 150 mV edge in 1 ns on 80 fF, and the keeper's
       worst corner is sf at 85 C, not sf cold.
     - serious
     - Keeper of at least 20 uA at sf and 85 C; sf_hot is a locked corner.
     - miss bench prints keeper_ua; project row keeper_current at sf_hot; bounce and cam benches at sf_hot.
   * - R3
     - At fs_hot a fast PMOS keeper out-drives one ignore stack with degraded gates, so a struck copy A stays
       a hit.
     - serious
     - Keeper at most half of one compare pull-down or one ignore stack (gates at 0.9 VDD); wider stacks.
     - miss bench prints keeper_ratio; project row keeper_ratio at every corner; strike bench at fs_hot.
   * - R4
     - In a held disagreement a strong coupling leaves the "1" nodes at a divider level, the ignore stack
       passes only a few uA at ss_cold, and the miss is captured as a hit.
     - serious
     - Hardening rule 1: every storage node within 10% of its rail in a held disagreement; ignore-only miss
       decided at the capture edge.
     - hold bench (level_pct, flips) at every corner; strike bench decides at the capture edge.
   * - R5
     - A large strike clamps the struck node beyond the rails and a strong coupling gate drags the partner
       copy over: both copies agree on the wrong value. Strikes of 1.5 times the least Qcrit may flip
       nothing on heavier nodes.
     - serious
     - Hardening rule 2 and long coupling gates; the strike bench counts double flips and strikes that
       flipped nothing.
     - hold bench with the struck node at its clamp; strike bench figures double_flips and unflipped;
       ``make strike-sweep`` (1.5 to 20 times each node's own Qcrit): no double flip on the extracted
       cells at any corner; on the schematic, both copies flipped at 20 times on copy B's low node.
   * - R6
     - With weak coupling a minimum copy A reaches only about 1.45 times the reference's Qcrit.
     - serious
     - Both latches sized near 2.5 times the reference in node capacitance and drive.
     - qcrit bench at every corner.
   * - R7
     - Back-to-back writes to neighbouring rows: a falling wordline meets the next word's data.
     - serious
     - Wordline and bitline data only while the clock is low; bitlines at VDD while it is high.
     - cam bench writes rows 0 to 15 back to back with alternating bit-0 data and checks both copies of
       every row.
   * - R8
     - One upset in a valid flip-flop re-validates a cleared line that still holds an old tag.
     - serious
     - Doubled, ANDed valid and match flip-flops; the controller writes every entry after reset.
     - valid bits and captured match held as voted triples (see R21); the controller bench's upset campaign
       inverts every copy in every kind of cycle (rows controller_upset_false_hits and
       controller_upset_trials), and the reset sweep is checked after every reset (row controller_bench).
   * - R9
     - Words that power up with disagreeing copies draw static current until written.
     - serious
     - Reset sweep writes every entry once; the Qcrit bench reports the current of a held disagreement.
     - qcrit bench prints held_ua; the controller bench checks that the sweep leaves both copies of every
       entry at all ones.
   * - R10
     - A fresh ngspice for every bisection step makes the strike bench far longer than a CI run may take.
     - serious
     - Bisection in one ngspice session; strike, miss, bounce and power on row 15 alone, started from .ic.
     - qcrit and strike benches run one ngspice session each; the README keeps the bench times.
   * - R11
     - Resolve timed from sl_in leaves out the pre_n to sl_in gap.
     - minor
     - Resolve from PRE_N at 50% at the macro pin.
     - miss bench; the model bench times the model's miss from PRE_N too, with the search lines at the offset
       that the miss bench's pins show.
   * - R12
     - Match reads all ones after a write, which would give a hit in the next cycle.
     - minor
     - The operation is registered with the match vector; only a search can hit.
     - controller bench: 32 searches right after a write, and no hit in any write's cycle.
   * - R13
     - A kind-analog configuration cannot include the models-kind limits.
     - minor
     - The drawn unit array gets a configuration with limits of its own.
     - signoff/cam_unit.toml, of kind analog, includes signoff/cam_unit.limits.toml.
   * - S1
     - Nothing ties the controller's output delays to the array's, so a miss that resolves within 3.0 ns of
       a late pre_n, behind a late sl_in, is captured as a hit; static timing sees no path through the array.
     - serious
     - The controller's flow gets the array's figures as constraints: pre_n delay plus capture setup within
       0.7 ns, every sl_in within 0.2 ns of pre_n, match's input delay from the slowest miss, and a stated
       least clock-low time.
     - flow/cam_ctrl.sdc carries these budgets, with the miss, precharge and least macro delay read from the
       rows resolve, precharge and pre_to_match, and the flow bench times them at the slow and fast corners
       (rows controller_setup_slack and controller_hold_slack).
   * - S2
     - A late strike flips both copies after the matchline has tripped: the search is a correct miss, but
       every later search with that key is a false hit, and no row limits double flips.
     - serious
     - After each strike the strike bench precharges and searches again with the same key, and counts a
       hit in either search, or any double flip, as a false hit.
     - strike bench (false_hits includes the second search and double flips).
   * - S3
     - Synthesis merges the doubled flip-flops and reduces their AND to a wire, which removes the logic's
       upset protection.
     - serious
     - Keep attributes on both flip-flops of each pair, and a flow check that the final netlist holds both.
     - keep attributes on every copy of every pair and triple, and the flow bench fails unless the final
       netlist holds each copy with an output of its own (67 pair bits and 127 triple bits).
   * - S4
     - A masked write to a word holding a disagreement lifts copy A's low node through its access
       transistor while the coupling and keeper push the same way, and copy A flips to copy B's wrong value.
     - serious
     - Condition 1 extended: with the wordline high and both bitlines at VDD, neither copy of a disagreeing
       bit may flip.
     - hold bench (masked-write case for either copy upset, bitlines held at VDD) at every corner and 20
       mismatch samples; write bench, whose unselected columns hold an upset bit in either copy behind the real
       write driver (project rows hold_flips and write_disturb).
   * - R14
     - Search lines and pre_n returned on a delay timed from the falling edge: at ff_hot pre_n falls about
       2.3 ns into evaluate, the matchlines precharge again, and every search hits the lowest valid entry.
     - serious
     - The search lines return from the capture edge and pre_n falls only after them; the flow checks the
       least delay from the rising edge through pre_n to match against the capture flip-flop's hold at the
       fast corner.
     - the flow's constraints time the rise and the return of pre_n and the search lines and the least delay
       through pre_n to match at the fast corner (rows controller_setup_slack and controller_hold_slack); the
       flow bench's cone simulation shows the return order at transistor level (R20); the cam bench runs the
       controller through d_cosim at every corner with the search lines returning 0.8 ns before pre_n.
   * - R15
     - One upset in the single flip-flop that holds pre_n, the search-line enable, a key bit or a mask bit
       gives a false hit.
     - serious
     - pre_n, the search-line enable, the key and the mask each in two flip-flops, combined so that a
       disagreeing pair can only force a miss.
     - the controller bench's upset campaign over every flip-flop and latch (rows
       controller_upset_false_hits and controller_upset_trials); the flow bench checks that synthesis kept
       every copy (67 pair bits and 127 triple bits in the final netlist).
   * - R16
     - The reference cell is never checked by DRC or LVS, so a slip in its sizes or wiring moves the Qcrit
       ratio silently.
     - serious
     - nor11t_cell is the second cell of the analog configuration.
     - drc, lvs and pex items of nor11t_cell in signoff/cam_unit.toml; the qcrit bench simulates its
       extraction.
   * - R17
     - A drawn tile larger than the 12 by 6 um estimate adds matchline and search-line capacitance and
       takes random-search power over 1.2 mW.
     - serious
     - Matchline on met4 inside the tile and search lines on their own met2 columns; power measured on
       the extracted cells against a budget of 1.1 mW.
     - power bench on the extracted cells, drivers included, with the search lines returning ahead of pre_n
       (R26): 1.051 mW at tt in the CI run of 2026-12-23, inside the 1.1 mW budget.
   * - R18
     - Layout, extraction and more benches push CI past 30 minutes and the strike bench past 10 minutes
       a run.
     - minor
     - CI timed after each change; the strike benches split by copy.
     - the README's bench times and the CI time of each run (34 and 31 minutes for the two CI runs of
       2026-12-23, with the strike benches at 299 s or less a run and the flow bench at 396 s).
   * - D1
     - On the schematic, the Qcrit ratio of 6.4 at tt compares the DCK cell, whose latches are 1.3 and 1.6 um with 1.0 um
       access devices, with a minimum-size reference. The same reference at copy A's sizes has a Qcrit of
       18.9 fC at tt, so the keeping technique alone gives about 2.4 times and the rest is the larger latch.
       The row holds as specified, but the figure overstates the technique.
     - serious
     - The qcrit bench also bisects nor11t_sized, the reference with copy A's latch, access, compare and
       pull-down sizes and the drawn reference's storage-node wiring, and prints ratio_same_size. The datasheet gives both
       ratios with the area of each cell.
     - qcrit bench figure ratio_same_size at every corner (2.31 at ss_cold to 2.79 at ff_hot against the
       extracted DCK cell, ``signoff run signoff/ocotillo.toml`` in the CI run of 2026-12-23); a unit test holds
       nor11t_sized to copy A's sizes.
   * - D2
     - At 1.5 times the cell's least Qcrit no strike on copy B flips it, because its nodes carry the
       keepers' long gates (84 to 88 fC at tt on the schematic), so 20 of the 40 struck searches at every corner test
       nothing and the ignore path for a flipped copy B is never struck.
     - serious
     - A second run of the 40 searches strikes each node at 1.5 times its own Qcrit, split by the copy
       struck into the benches strike_a and strike_b. The sweep from 1.5 to 20 times each node's own Qcrit
       is a make target with a recorded result.
     - project rows strike_own_qcrit_a and strike_own_qcrit_b (false_hits, unflipped and searches) at every
       corner; ``make strike-sweep``, whose run on the extracted cells found no double flip up to 20 times.
   * - D3
     - Mismatch runs only at tt, while the worst corners are ss_cold for resolve and fs_hot for the bounce
       margin.
     - minor
     - Project rows with 20 mismatch samples at each row's worst corner.
     - project rows resolve_mismatch_ss_cold, bounce_margin_mismatch_fs_hot and bounce_flips_mismatch_fs_hot.
   * - R19
     - The controller's constraints carried two guesses, a 2.5 ns precharge budget and a macro whose match
       may change 0.2 ns after the capture edge, and the setup slack was -0.358 ns at the slow corner.
     - serious
     - Project rows precharge (at most 1.5 ns, also at ss_cold's process and supply at 85 C) and
       pre_to_match (at least 0.35 ns, also at ff_hot's process and supply at -20 C), printed by the miss
       bench; the constraints read their precharge budget and the hold-side credit of the capture from those
       rows, and the datasheet states the least clock-low and clock-high times.
     - miss bench figures precharge_ns and pre_to_match_ns with their rows at every corner; flow bench rows
       controller_setup_slack and controller_hold_slack (0.000 and 0.000 and 0.184 and 0.110 ns at slow and fast in the
       flow bench of 2026-12-23).
   * - R20
     - The return order (search lines fall before pre_n) is shown by no check, because static timing does not
       trace the earliest path through the evaluate latches, and precharge fighting a pull-down that is still
       on costs 0.45 pJ per word per ns at tt.
     - serious
     - pre_n waits for every search line at the controller's pins, through a delay buffer, before the
       evaluate latches let it fall; the flow bench simulates the routed cone that sets the order at
       transistor level at both flow corners.
     - flow bench figures return_margin_slow_ns and return_margin_fast_ns (rows controller_return_margin_slow
       and controller_return_margin_fast: 0.823 and 0.390 ns in the flow bench of 2026-12-23).
   * - R21
     - One upset in an unpaired controller register gives a false hit: the sweep-write flag, the write
       address, a wordline toggle, the reset synchroniser or the sweep flag, and the match and valid pairs
       can move a hit off the lowest matching row.
     - serious
     - Voted triples, rewritten from the vote at every edge, for the reset synchroniser, the sweep state, the
       whole write path (with the wordline and column-select latches), the valid bits, the captured match,
       the searched flag and the captured select check; pairs only where a disagreement forces a miss at the
       array. The campaign also found that a disagreeing mask pair and a held select upset late in evaluate
       could move a hit, and both now force a miss.
     - the controller bench's upset campaign (rows controller_upset_false_hits, 0 false hits, and
       controller_upset_trials, 10,000 trials, in the CI run of 2026-12-23); the planted fault
       write_addr_single leaves the write address single and is caught by the false-hit row.
   * - R22
     - The precharge check's output delay of half the period less the budget is turned around by a change of
       budget: with 1.5 ns it would require the fall by 1.5 ns instead of 3.5 ns.
     - serious
     - The output delay of that check is the budget itself, against the falling edge, and the flow prints the
       required time it gives.
     - flow bench figures precharge_required_slow_ns and precharge_required_fast_ns, from the clock source
       (4.731 and 3.984 ns in the flow bench of 2026-12-23, that is 3.5 ns after the registers' rising edge).
   * - R23
     - The order holds at the controller's pins but the fight is in the array, where a search line passes
       its driver and compare gate; and the key and mask registers take the next request while drive is
       still high, so a search line can pulse after the capture edge.
     - serious
     - Project rows off_lag (at most 0.7 ns at every corner and 0.35 ns at ff_hot); return margins of at least
       0.7 ns (slow) and 0.35 ns (fast) at the controller's pins; the search-line selects held in latches
       while drive is high.
     - miss bench figure off_lag_ns with its rows; flow bench figure sl_glitches (row controller_sl_glitches,
       0 in the CI run of 2026-12-22) over two back-to-back searches with keys that differ in every bit
       and a changed mask.
   * - R24
     - A transistor-level run of the whole routed controller would take 16 to 60 minutes a corner.
     - serious
     - Only the cone that sets the return order is simulated, one ngspice run a corner, side by side.
     - flow bench time in the README's table.
   * - R25
     - Smaller cases: the precharge row at ss_cold misses ss at 1.62 V and 85 C; voters may push the write
       outputs past their 2.0 ns budget; the capture clocks' skew must reach a third copy; the third searched
       copy must not report a search in a write or idle cycle; the pre_n load leaves out the drawn core's route;
       VDDA and VDDD may differ; the whole-core bench runs at tt only.
     - minor
     - Row precharge_ss_hot; the wordlines and column selects gated by the low clock from voted latches, so
       the write budget holds; every match copy takes the delayed capture clock; the third searched copy is set
       only when both search flags agree. The controller's PRE_N, search-line, wordline, column-select and data
       loads are rows of the drawn core, measured on its extraction with the route from each pin, and the
       constraints take their limits. VDDA and VDDD are one supply at the package. The whole-core bench runs at
       tt, ss_cold and ff_hot.
     - row precharge_ss_hot (1.109 ns on the extracted cells in the CI run of 2026-12-23); flow bench setup
       slack at both corners; the upset campaign (0 false hits in 10,000 trials in the same CI run). For the
       core: rows core_pre_n_load, core_sl_in_load, core_slb_in_load, core_wl_in_load, core_csel_load and
       core_wd_load and rows core_function and core_decisions at three corners, in signoff/cam_core.toml, all
       met on the extracted core in the same CI run (PRE_N at most 77.0 fF against 85, at ff_hot); the
       datasheet's pin and supply sections.
   * - R26
     - The power bench drops its search lines at the same instant as pre_n, so precharge fights pull-downs
       still on, about 0.77 pJ of 11.04 pJ a search at tt.
     - serious
     - The power, cam, unit and miss benches drive the macro's pins in the return order, every search line
       falling 0.8 ns before pre_n.
     - power bench at tt (1.051 mW on the extracted cells in the CI run of 2026-12-23); the benches' unit
       tests check the order at their pins.
   * - F1
     - ``make`` on a fresh clone fails, because the cam bench needs build/layout and nothing builds it.
     - serious
     - The cam target builds the layout first; CI runs the README's main command on its clean clone before
       the tests.
     - .ci/run runs ``make`` and then ``make test`` on a fresh clone.
