# Retrack delayed by the wider track window gate

## 1 Failure

With the clock_driver chain doubled from the input buffer to the switch drivers, latch_decision gave a retrack delay (strobe to clk_th rising) of 526.9 ps at tt and 682.1 ps at ss_cold (`signoff sim signoff/tahfoldadc.toml track_hold latch_decision --corner tt,ss_cold,ff_hot -j 2`, run build/confirm/blocks), against 383.5 and 483.2 ps before. The track window was 140 to 200 ps shorter than intended.

## 2 Cause

The retrack delay line (two long-channel inverters of 0.5 / 1 um) drives the dly input of the track window gate, whose devices had doubled to 8 um, so the second inverter drove twice its former load.

## 3 Fix

Both delay-line inverters were doubled as well. A copy of the same run folders with that change gave a retrack delay of 386.9 ps at tt and 480.8 ps at ss_cold, and a sampling delay (clk falling to clk_th falling) of 320.6 and 399.8 ps against 341.2 and 424.9 ps before any change. Doubling only the second inverter and keeping the gate's dly PMOS at 4 um gave 378.2 and 466.1 ps.

## 4 Runs affected

The sampler testbench attempts CM, FM, GN and CM196 (design note "Sampler error near Nyquist"), and the first whole-converter confirmation (runs build/confirm/sine_tt and build/confirm/probe_tt), ran with the late retrack. They tracked for 140 to 200 ps less than the final design does. The confirmation was run again with the fix.
