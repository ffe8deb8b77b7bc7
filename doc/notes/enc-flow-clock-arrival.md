# Encoder port delays and the inverted register clocks

## 1 Failure

The first whole run, `SIGNOFF_DIR=build/flow_dev/try1 flow/run_encoder.sh`, stopped in the CTS step when the post-tree script read the SDC again:

    Error: constraint.sdc, 40 at_mean_arrival: clk reaches every register inverted; use mean_clock_arrival

## 2 Cause

Both encoder registers sample on the falling edge, and sky130_fd_sc_hd has no falling-edge flip-flop without a reset or set pin. Synthesis therefore maps all 25 registers to dfxtp cells behind an inverter on clk, and the CTS step gives each register its own clock inverter. at_mean_arrival names a register that takes the rising edge without inversion as the reference pin, and none exists here.

## 3 Fix

flow/encoder/constraint.sdc adds the mean clock arrival as a number from mean_clock_arrival to the input delays and takes it from the output delays. Before the tree the number is 0. In the flow's session both corners are loaded, and the slow corner's mean is used. The STA loads one corner at a time, so each corner gets its own mean. In try3 the flow's 4_cts.sdc holds 1.2915 ns as the comparators' maximum input delay, which is 0.60 ns plus a mean arrival of 0.69 ns at the slow corner.
