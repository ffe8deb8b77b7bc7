# Encoder setup miss at the slow corner

## 1 Failure

The encoder goes through the stock flow with 0 routing violations, but misses setup at the slow corner (sky130_fd_sc_hd__ss_100C_1v60) by 1.74 ns. `SIGNOFF_DIR=build/flow_dev/try3 flow/run_encoder.sh` printed `worst_slack_ns = -1.7378` and `route_violations = 0`. The flow's own final report (6_finish.rpt) gives -1.74 ns as well. The worst paths of that run are listed in the following table.

| Corner | Check | Start | End | Slack (ns) |
|---|---|---|---|---|
| slow | setup | fine_q[14] | d[4] | -1.738 |
| slow | hold | coarse_q[1] | d[3] | 0.939 |
| fast | setup | rst_n | d[4] | 0.957 |
| fast | hold | coarse_q[1] | d[3] | 0.280 |

Every violating endpoint is an output register d[5:0], reached from the input registers through the vote, the count of ones, the position, the bit synchronisation and the clamp. A scratch copy of flow/encoder/sta.tcl with `report_checks -from [all_inputs]` and `-to [all_outputs]` shows two more facts at the slow corner. The path from rst_n to d[2] misses by 0.21 ns against its 1.0 ns input delay, and the outputs meet their budget with 0.24 ns to spare.

## 2 Cause

The path between the two registers is 13 cells deep after repair, and the slow Liberty corner gives 0.2 to 1.05 ns a cell. On the worst path an xnor3 takes 1.05 ns, an or3 0.76 ns and a maj3 0.74 ns. The registers have the whole 5 ns cycle from one falling edge to the next, less 0.79 ns clock to Q, 0.30 ns setup, 0.10 ns uncertainty and the 5% derate. The resizer's sizing, buffering and cloning cannot recover 1.7 ns from a path of this depth. The routed netlist of try3, timed by flow/encoder/sta.tcl with the typical Liberty (tt_025C_1v80) in place of the slow one, has 0.65 ns of setup slack, and with ss_n40C_1v76 it has -0.89 ns. The miss therefore belongs to the slow process corner and not to the floorplan or the route.

## 3 Attempts

Each flow setting below was tried on the unchanged RTL. The slack is the worst setup slack at the slow corner after the post-tree repair (4_1_cts.log, placement parasitics), or after routing where a whole run was made. The runs are `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=exp.mk WORK_HOME=. NUM_CORES=1 cts` in build/flow_dev/expN, where exp.mk includes flow/encoder/config.mk and adds the setting.

| Setting | Slack (ns) | Run |
|---|---|---|
| Platform default, adders mapped to the kit's fa and ha cells | -4.625 routed | try2 |
| ADDER_MAP_FILE empty | -1.779 | exp1 |
| ADDER_MAP_FILE empty, MATCH_CELL_FOOTPRINT 0 | -1.837 | expB |
| ADDER_MAP_FILE empty, a2111, o2111, maj3, xor3, xnor3 and mux cells not used | -2.167 | expC |
| ADDER_MAP_FILE empty, SWAP_ARITH_OPERATORS 1 | -1.639, -1.738 routed | expD, try3 |
| As above, synthesis mapped to the slow Liberty | -1.639 (same netlist) | expE |

The full-adder cells cost about 1 ns a stage at the slow corner, which explains the first row. flow/encoder/config.mk keeps the fifth row.

## 4 Fix

The count of ones was replaced by a binary search over the voted ring. Once the vote has removed single bubbles, the ring read from voted[0] upward is a thermometer in the lower half and an inverted one in the upper half, so its top is found by four multiplexer levels instead of a 16-input adder. The latency stays at two cycles, and `iverilog -g2012 -Wall -o build/encoder_tb.vvp tb/encoder_tb.sv rtl/encoder.sv && vvp -n build/encoder_tb.vvp` gives 0 failures, 0 bubble failures and 0 unknown outputs, while the encoder_seam_not_inverted patch still gives 873 failures and 357 bubble failures. `SIGNOFF_DIR=build/enc_flow2 flow/run_encoder.sh` then printed `worst_slack_ns = 0.0873` and `route_violations = 0`. The worst path at the slow corner is now the reset, from rst_n to d[0] (0.087 ns), and the register paths have more. The design has 25 registers and 1819 um^2 of cells at 64% utilisation. The flow took 1019 s on one core of a loaded machine.
