# Encoder flow at the cold slow corner

## Failure

The encoder flow timed the slow corner at sky130_fd_sc_hd ss, 100 C, 1.60 V only, so the cold slow end of the range (ss, -20 C, 1.71 V) was never timed. The kit's slow libraries at -40 C come at 1.28 to 1.76 V. With the routed encoder of that time, STA at ss, -40 C, 1.60 V gave a setup slack of -0.827 ns on the path from fine_q[0] through the vote, the binary search and the fold to d[0], and at ss, -40 C, 1.76 V +0.242 ns. In this kit cold cells at low supply are slower than hot ones.

## Attempts

Each run is `SIGNOFF_DIR=build/FOLDER NUM_CORES=1 flow/run_encoder.sh`, with the corner given to the flow in flow/encoder/config.mk (CORNERS and COLD_LIB_FILES) and to the script's STA loop.

| Attempt | Cold corner | Worst cold setup slack | Slow (100 C) setup slack |
|---|---|---|---|
| Flow repairs slow and fast only, cold timed after it | ss, -40 C, 1.60 V | -0.827 ns, fine_q[0] to d[0] | 0.087 ns |
| Flow repairs slow, cold and fast | ss, -40 C, 1.60 V | -0.518 ns, fine_q[5] to d[0] | -0.160 ns |
| Vote and the half's inversion ahead of the input register, three corners repaired | ss, -40 C, 1.60 V | -0.572 ns, fine[15] to level_q[2] (input path) | -0.294 ns |
| Vote alone ahead of the input register, three corners repaired | ss, -40 C, 1.60 V | -0.126 ns, rst_n to d[0] | 0.059 ns |
| Same encoder and flow | ss, -40 C, 1.76 V | +0.242 ns, rst_n to d[0] | 0.065 ns |

## Fix

The encoder registers the voted ring in place of the raw comparator outputs (rtl/encoder.sv), so the majority vote runs in the first half of the comparators' stable window. Latency, reset value and every testbench case are unchanged. The flow repairs three corners (CORNERS = slow cold fast), and the cold one is the kit's nearest to -20 C and 1.71 V, ss at -40 C and 1.76 V. The script prints its setup and hold slack as cold_setup_slack_ns and cold_hold_slack_ns, and worst_slack_ns is the worst of all three corners. The last run (build/flow_cold4) gave 0.065 ns at the hot slow corner, 0.242 ns at the cold one and 0.315 ns of hold slack at the fast one, with 25 registers and 1698 um^2 of design area.

## Open

At 1.60 V, the kit's nearest cold corner below 1.71 V, the encoder still misses after the three attempts above: by 0.126 ns on the reset path when the flow repairs at 1.60 V, and by 0.177 ns on the input path from fine[1] to voted_q[0] when the final routed encoder (build/flow_cold4) is timed there with flow/encoder/sta.tcl. On that one routed encoder, linear interpolation between 1.60 V (-0.177 ns) and 1.76 V (+0.242 ns) puts 1.71 V at about +0.11 ns, at -40 C rather than -20 C. The reset enters the logic cone of d[0] four gates deep, and a registered reset would add a cycle of reset latency. The miss at 1.60 V is listed in signoff/pending as encoder_cold_1v60.
