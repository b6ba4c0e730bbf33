# Sequencer flow

The seq_flow bench takes rtl/gl_sequencer.sv through the kit's stock OpenROAD flow on ihp-sg13g2 and prints the three figures of the sequencer_setup, sequencer_hold and sequencer_route rows.

## Running it

Run `make seq-flow`, or `flow/run.sh`, from the project's root with FLOW_HOME set. The script empties build/seq_flow, runs the flow there one stage at a time on 2 cores (log in build/seq_flow/flow.log), then times each corner in an OpenROAD session of its own, and prints:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup or recovery slack over the slow and fast corners |
| hold_slack_ns | worst hold or removal slack over the slow and fast corners |
| violations | detailed-route DRC errors plus antenna-violating nets, from 5_2_route.json |

Each corner's session loads 6_final.odb, 6_final.sdc (the flow's copy of flow/gl_sequencer/constraint.sdc, with the 5% derate) and 6_final.spef with that corner's Liberty alone, and writes build/seq_flow/timing.CORNER.rpt. flow/figures.py reads those reports and the route metrics, and fails when a report lacks a figure or a driver has no parasitics.

## Settings

| Setting | Value | Reason |
|---|---|---|
| DIE_AREA, CORE_AREA | 0 0 100 100, 20 20 80 80 | the TopMetal1 straps need about 54 um of core, and the rings a 20 um margin |
| CORNERS | slow fast | the flow repairs both corners; synthesis still uses the typical Liberty |
| HOLD_SLACK_MARGIN | 0.1 ns | a larger margin puts a hold buffer between the synchroniser's flops |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree |
| MAKE_TRACKS, FASTROUTE_TCL | 0.48 by 0.42 um on Metal1 to Metal5, adjustment 0.3 | the platform's tracks miss the cells' grid |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | decap cells break rule M1.b |
| Port budgets | 20% of the period on every input and output | the logic outside the block takes a fifth of the period on each side |

## Results

`signoff sim signoff/guelift.toml seq_flow` on the working tree of commit cc5172b, with these files added, gave the figures below from the routed layout with its extracted parasitics. The flow took 84 s on 2 cores and the whole bench 90 s, on a machine shared with other runs; an earlier direct run of `flow/run.sh` took 63 s and gave the same figures.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (1.08 V, 125 C) | 15.153 ns | 0.293 ns |
| fast (1.32 V, -40 C) | 15.642 ns | 0.124 ns |

With the reset synchroniser added (two flops that rst_n resets at once and the clock releases), `signoff sim signoff/guelift.toml seq_flow` on the working tree of commit 875fc35 gave a setup slack of 15.139 ns at the slow corner and 15.636 ns at the fast one, and a hold slack of 0.280 ns at the slow corner and 0.118 ns at the fast one, with no routing or antenna violation. The block then has 37 cells, 10 of them flops, in 725.8 um2, and still no hold buffer; the worst hold path is still in the valid synchroniser.

The worst setup path is iso's flop to the iso port, against the 4 ns output budget; the worst hold path at both corners runs from the synchroniser's first flop into its second. The router ended with no DRC error (10 after its first iteration) and no antenna violation. The flow's own figures for the same run, which time both corners in one session, agree: 15.153 ns setup and 0.123 ns hold in 6_report.json. The block has 34 cells, 8 of them flops, and no hold buffer.

No design failure was met in bringing the flow up.
