# Encoder and measurement failures

## 1 Late fine[0] without a bubble vote

A first decode counted the raw fine ones and took the half from the raw fine[0]. At code 17 a fine[0] that has not yet fallen gives 15 ones in the rising half, so the code reads 14, and a rising ramp reads 15, 14, 17. The same happens at each fold boundary. The fix is a majority vote of each fine bit with its ring neighbours before the count, with the neighbour across the fine[15]/fine[0] seam inverted. A copy of the encoder without the vote fails the encoder testbench with 174 failures (162 bubbles, 6 shifted crossings, 6 reversals). The encoder with the vote passes with 0.

## 2 Unknown output after reset in the testbench

The first testbench run counted 1 unknown output. The testbench released rst_n one cycle before it drove known inputs, so the input register loaded X. The testbench now drives code 0 in the same step as it releases reset. The encoder was not changed.

## 3 Latency probe overwrote its own stimulus

The first latency check drove code 40 and replaced it with code 5 in the same time step, so the encoder never saw 40 and the check counted 6 edges. The probe now holds 40 until the first falling edge has passed. The encoder was not changed.

## 4 Empty bin in the sine test

A test that expected a poor SINAD with the tone bin set to 6 failed with "no signal in the tone bin". An ideal quantiser gives floor(32 - y) = 63 - floor(32 + y), so the coded sine is antisymmetric over half a period and every even harmonic is exactly zero. With 5 cycles in 128 samples, bin 6 holds an even harmonic. The test now expects that error for bin 6 and uses bin 7, which holds an odd harmonic, for the poor-SINAD case.
