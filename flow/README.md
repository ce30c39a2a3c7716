# Flow

`make flow`, or `tclsh flow/flow.tcl`, runs the logic (rtl/*.sv, top `kapwake_logic`) through the kit's stock OpenROAD flow, ORFS under `$FLOW_HOME` with the platform sky130hd, from scratch on 4 cores. It then times the final layout at a slow and a fast corner and prints the flow bench's figures. It runs whatever rtl/ holds. A run took 6.7 minutes and 13.9 CPU-minutes on an 8-core AMD EPYC machine. signoff runs the same script as the bench `flow` (`signoff sim signoff/kapwake.toml flow`).

| file | contents |
|---|---|
| config.mk | ORFS design configuration: sources, SDC, corners, repair margins |
| kapwake_logic.sdc | constraints, each delay with its reason |
| early_mux.tcl, early_mux.v | synthesis hook that makes early's multiplexer kit mux2 cells |
| flow.tcl | runs ORFS, then OpenROAD on the final layout, and prints the figures |

## Outputs

Everything goes under build/flow, or under `$SIGNOFF_DIR` when signoff runs the script. Nothing goes into `$FLOW_HOME`, and build/ is not committed.

- `results/sky130hd/kapwake_logic/base/1_2_yosys.v` is the synthesised netlist. kapwake_select is still a module of its own there.
- `results/sky130hd/kapwake_logic/base/6_final.v` is the final netlist: flat, with the clock tree, the resizer's buffers and the hold buffers, without fill and tap cells. A power bench should take the logic from this file.
- 6_final.odb, 6_final.spef and 6_final.gds lie beside them.
- flow.log is ORFS's whole output. timing_slow.rpt, timing_fast.rpt, antennas.rpt and layout.log hold what the figures were read from.

## Figures

| figure | read from |
|---|---|
| violations | the last `Number of violations` of the detailed router (logs/.../5_2_route.log), which must equal the entries of reports/.../5_route_drc.rpt, plus the nets that check_antennas on 6_final.odb finds |
| setup_slack_ns | the worst setup or recovery slack of the two corners |
| hold_slack_ns | the worst hold or removal slack of the two corners |

For each corner, one OpenROAD session reads that corner's Liberty alone, 6_final.odb, flow/kapwake_logic.sdc, the 5 % derate (early 0.95, late 1.05) and 6_final.spef, with the clocks propagated. It fails if a net that has a load is left unannotated. The report holds report_worst_slack and report_checks for max and min, and the reader checks each against the other. `note:` lines name the worst corner and path, the Liberty files, the cell count, the die, what early drives and the run time. Routing DRC means the detailed router's own check. KLayout's DRC (`make drc`) was not run. The flow's `make lvs` fails as installed, so it is not used, and the logic gets no LVS here.

The readers are tested by tests/flow_test.tcl (`make test`) on reports in tests/cases/.

## Corners

The logic runs from VDD = 1.71 to 1.89 V at -40 to 105 C. The kit has no ss view at 1.71 V. Slow is sky130_fd_sc_hd__ss_n40C_1v60 and fast is sky130_fd_sc_hd__ff_n40C_1v95. At 1.60 V the cells are slower cold than hot. Timed on the same layout, the four candidates gave:

| Liberty | setup slack (ns) | hold slack (ns) |
|---|---|---|
| ss_n40C_1v60 | 0.279 | 0.193 |
| ss_100C_1v60 | 0.614 | 0.215 |
| ff_n40C_1v95 | 2.122 | 0.131 |
| ff_100C_1v95 | 2.112 | 0.134 |

The flow repairs both corners in one session (CORNERS = slow fast), with SETUP_SLACK_MARGIN 0.2 and HOLD_SLACK_MARGIN 0.1 ns. The SDC counts every delay from the clk port and not from the clock tree's mean arrival, so the stock repair after the clock tree stays as it is, with no POST_CTS_TCL.

## Constraints

Every register acts on the falling edge of clk. The clock is REF at 40 % duty, period 40 ns and high for 16 ns.

| ports | delay | reason |
|---|---|---|
| count | max 3 ns after the rising edge, min 0.3 ns after the falling edge | the count settles 3 ns after the window closes, and holds until the clear that the capturing edge starts through at least 300 ps |
| early | max 12 ns after the rising edge, min 0.3 ns after the falling edge | the early/late bit settles 12 ns after the window closes, 4 ns before the capture |
| reg_addr, reg_wdata, reg_write, rst_n | max 10 ns, min 0 after the falling edge | a host on the same falling edge; no hold credit for its clock-to-output time |
| preset, arm, coarse, fine, last, locked | settled within 3 ns of the falling edge (output delay 37 ns on the next one) | at N = 2 only 16 ns lie between the capture edge and the next start edge |
| reg_rdata | max 10 ns before the next falling edge | the host's setup and wiring; address and data share the cycle 10 / 20 / 10 |

## Early's multiplexer

kapwake_select stays its own module through synthesis (keep_hierarchy, with Yosys's read_verilog). Alone, that was not enough. ABC mapped the whole module, and its speed script merged early's multiplexer with the count's, so each state bit took early through two gate levels (mux2i_4 or nand3b_1, then o221ai_1) and a buffer. ABC's area script made it five levels. early_mux.tcl therefore maps the `$mux` whose select is early to one sky130_fd_sc_hd__mux2_1 a bit before ABC runs. In the final layout of the run below early drives only the select pins of 62 mux2_1 cells, buffers aside, and each mux2_1 drives a state flop's D pin (53 dfrtn_1, 9 dfstp_1). The bench's notes check the same in 6_final.odb, buffers aside.

## Run of this tree

`make flow` on the logic with the loss-of-lock rule (135 flops) gave:

| figure | value |
|---|---|
| violations | 0 (0 after the last detailed route, 0 antenna nets) |
| setup slack | 0.395 ns at slow, 2.178 ns at fast |
| hold slack | 0.103 ns at slow, 0.137 ns at fast |
| cells | 2336 without fill, tap and decap; 7184 instances with them |
| die | 213.2 x 213.2 um (0.045 mm2) at a core utilization of 40 % |

The worst setup path goes from a loop state flop to the port fine[8], against the 3 ns after the falling edge. The worst hold path goes from count[0] to its capture register at the slow corner, against the 0.3 ns that the clear holds it. early reaches the state flops with 1.05 ns of setup slack at slow, and count with 4.54 ns (report_checks from each port on 6_final.odb with 6_final.spef, slow Liberty, 5 % derate). The Liberty table above comes from the run before, on the logic without the run counters (126 flops).
