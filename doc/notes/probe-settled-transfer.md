# Probe testbench: the settled transfer of the phases

## 1 Design

The probe testbench (benches/probe.inc) runs the whole converter without the encoder on a 31 LSB sine at 63/128 fs and writes the held node, the strobe, the 16 phases and the 16 fine preamp outputs. tahfold/probe.py then needs each phase's settled transfer against the held node, to tell how much of a step is still missing at the strobe. A second transient in the same run gives it: the clock is held high, so the sampler tracks, and vin runs once up and once down the range in 4 us. The mean of the two halves takes out the lag of the phases, which is the same on the way up and on the way down.

## 2 Failures

The first version swept vin with a DC analysis after the transient, with the clock held high. Every point needed gmin stepping, because the StrongARM latches evaluate with the clock high and regenerate at each comparator's crossing, and the sweep ran at about 2 s a point, so the range at 2 mV would take about 12 min (`signoff sim signoff/tahfoldadc.toml probe_200 --corner tt`, stopped before the end of the sweep). A DC sweep with the clock low took 51 s, but with the sampler off the held node does not follow vin at all: it stayed at 0.883 V from vin = 0.90 V up to 1.38 V. The up-and-down transient takes about 70 s on one thread at tt.
