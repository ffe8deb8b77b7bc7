# Held input pulled down after the core was made faster

## Symptom

After the folder pairs shrank from 260/0.25 um to 40/0.25 um, ramp_200 at tt (`signoff sim signoff/tahfoldadc.toml ramp_200 --corner tt`, run build/v2/ramp_200_tt) lost code 63 and read up to 2 LSB low, although the crossings bench at tt put every transition within 0.45 LSB of its tap.

## Cause

Probing the first 30 cycles of that run showed the held input 0.24 to 0.45 LSB below the input at the sampling edge, and a further 0.07 LSB lower at the strobe. The track_hold had been sized with its dummies for a 2.5 pF load, which the old pairs supplied. The new pairs and the coarse preamps hold only about 0.4 pF, so the same switch charge moved the held node about six times further, and the hold-phase coupling from the folders grew as well.

## Fix

The track_hold now carries its own 2 pF MIM hold capacitor. Its testbench stands in for the pair gates with 0.4 pF, and gives a pedestal of at most 0.19 LSB at tt, 0.11 LSB at ss_cold and 0.40 LSB at ff_hot, with a track time constant of 267, 296 and 243 ps (`signoff sim signoff/tahfoldadc.toml track_hold --corner tt,ss_cold,ff_hot`, run build/v3/th).
