# Design failures

Each entry is a failure met while building the design or its benches, with its cause and the fix.

## Bit cell

- **Held disagreement 13.5% from the rail at tt.** Coupling gates at L = 2 um and keepers at L = 1 to 2 um were
  strong enough to pull the "1" nodes toward a divider level. Both went to L = 6 um, which brings the worst node
  inside 7% at every corner.
- **Clamped strike dragged the partner copy to 11.3% at ss_cold.** With keepers at L = 4 um and 1.0 um pull-ups, a
  node held at its junction clamp pulled its partner through the coupling gate. The pull-ups went to 1.3 um and the
  keepers to L = 6 um.
- **Matchline at 150 fF against the 80 fF budget.** Ignore stacks of 2 um and a 1 um compare pull-down put 9.5 fF on
  the matchline per bit. Stacks of 1.2 um and a 0.7 um pull-down give 6.74 fF and still pass about 140 uA at fs_hot
  with mismatch.
- **L = 6 um coupling gates and keepers may not fit the 12 by 6 um tile.** The eight long devices take about 20 um2
  of gate. L = 4 um fails the 10% rule at ss_cold (10.75%), so the tile is the open question for the layout.

## Write path

- **A masked write merged an upset bit's two copies at tt and ff_hot.** A 1 um bitline pull-up let an unselected
  bitline sag to about 1.0 V while the wordline was high, and the bitline then tied copy A to copy B. The write
  driver now holds an unselected column with an 8 um PMOS gated by CSEL, and the write bench keeps two upset bits in
  unselected columns.
- **Write settle grew to 2.0 ns at fs_hot** once the cell's pull-ups went to 1.3 um, because a 2 um driver stack left
  the bitline at 0.33 V against both copies. A 4 um stack brings it to 1.22 ns.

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
- **ngspice wrote bsim4v5.out into the project root.** The session driver runs its commands in the deck's folder.
