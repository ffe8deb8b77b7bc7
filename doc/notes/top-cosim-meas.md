# Encoder lost its ports in the converter benches

## Symptom

The first 16-cycle converter run at tt (`signoff sim signoff/tahfoldadc.toml short_200 --corner tt`) printed "mismatched XSPICE/co-simulator input counts: 21/0" for the d_cosim instance, and d[5:0] stayed at 0. The same model line worked in the encoder smoke deck.

## Cause

Any `.meas` card in the netlist part of a deck makes ngspice load the circuit a second time, and the Icarus runtime behind d_cosim can only be started once in a process. The second instance came up with no ports. Bisecting the generated deck showed that removing the two `.meas` cards, and nothing else, restored the encoder.

## Fix

The converter benches measure in `.control` after `run`. The window start of the power measurement reaches `.control` through a dummy voltage source, because parameters are not visible there.
