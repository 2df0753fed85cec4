## Logic flow

The calibration logic `revku_cal` goes through the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform by one script, `flow/run.sh`, which `make flow` runs and which is the `flow` bench of `signoff/revku.toml`.
Yosys reads `rtl/revku_cal.sv` with its built-in slang frontend, and OpenROAD floorplans, places, builds the clock tree, routes and fills the block at a 10 ns clock.
The design configuration is `flow/config.mk` and the constraints are `flow/revku_cal.sdc`.
Every run starts from an empty `build/flow/`, which holds all the flow's results, logs and reports.

The constraints describe the block as the benches clock it.
rst_n and en arrive 0.2 to 2.0 ns after the rising edge, and cmp 0.3 to 1.5 ns after the falling edge, where the comparator is strobed.
Outputs are allowed 2.0 ns outside the block.
Inputs are driven by sg13g2_buf_2, outputs carry 20 fF, and the clock has 0.2 ns of setup and 0.05 ns of hold uncertainty.

The flow repairs timing at the slow and fast corners together (`CORNERS`) with a 0.1 ns hold margin.
The clock tree is built with clusters of at most 8 sinks, because Liberty's fanout limit of 8 holds on clock nets too.
The routing tracks follow the cells' 0.48 um by 0.42 um grid, global routing takes a layer adjustment of 0.3, and the fill uses sg13g2_fill_1 and sg13g2_fill_2 only.

After the flow, the routed `6_final.odb` is read with the flow's own `6_final.spef` in one OpenROAD session for the slow library (1.08 V, 125 C) and one for the fast library (1.32 V, -40 C).
Each session sets a 5 % derate on cell and net delays (0.95 early, 1.05 late), propagates the clock, and fails if `check_setup` finds an unconstrained or unclocked path.
Recovery and removal of the asynchronous reset are counted with setup and hold.
The platform has a single set of OpenRCX rules, so both corners take the same nominal parasitics.
A last session reruns the detailed router's checker on the final database (fillers included), counts the nets that `check_antennas` finds in violation, and counts the nets left without wires.
The script prints the worst setup and hold slack over both corners, the derate that it applied and the sum of the violations.
It exits with an error, and prints no figure, when a stage fails or a report is missing.

### Results

These figures come from `signoff sim signoff/revku.toml flow --corner tt` on commit 2a89272, which took 144 s on two cores (101 s of it in detailed routing).

| Figure | slow | fast | Printed | Limit |
|---|---|---|---|---|
| Worst setup slack | 2.810 ns | 3.103 ns | 2.810 ns | at least 0 |
| Worst hold slack | 0.127 ns | 0.118 ns | 0.118 ns | at least 0 |
| Derate, early and late | 5 % | 5 % | 5 % | at least 5 % |
| Routing, antenna and open-net violations | | | 0 | 0 |

The worst setup path runs from cmp into the code register at slow, and the worst hold path is between two state registers at fast.
Synthesis gives 77 cells with 16 flip-flops, and the routed block has 96 cells (5 clock buffers and 16 repair buffers among them) in a core of 4226 um² at 35 % utilisation.
The flow also writes `6_final.gds`, which is not checked by the kit's DRC deck or by LVS here. The flow's own `make lvs` fails as installed and is not used.
