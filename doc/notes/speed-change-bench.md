# Speed-change testbench that could not fail

## 1 Failure

The first speed-change testbench ran the whole converter on a slow ramp with a 20 ns clock in both modes and counted the cycles from each change of the speed pin to the first code that stayed within one code of the ideal code. A slow tail only scales the phases and leaves their crossings in place, so the codes stayed within one code even while the folder tails were far from their current, and the 200 MS/s mode was never run at its own clock after a change. The testbench read 0 cycles each way at ss_cold and could not have read anything else.

## 2 Fix

The testbench now runs 24 cycles at 200 MS/s with a 5 ns clock, 40 cycles at 50 MS/s with a 20 ns clock and 240 cycles back at 200 MS/s with a 5 ns clock. The run stops 1 ns before each window, where the clock is low in both modes, and the clock source takes the new period from the next strobe on. Besides the code recovery, tahfold/speed.py judges two traces at each strobe after the change to 200 MS/s against their values before the first change, which the converter reached from its 200 MS/s operating point:

| Trace | Budget |
|---|---|
| Tail gate line nb_fold_x | within 1% by 1 us after the change |
| Phase amplitude, the rms of the 16 phases times the square root of 2 | within 1% by 1 us after the change |

## 3 Second failure

The first run of the new testbench at ss_cold (`signoff sim signoff/tahfoldadc.toml speed_change --corner ss_cold --out build/speed`) still kept the slow ramp, and its post script stopped with the phase amplitude 16.85% off at the end of the run. The amplitude was not unsettled. It depends on the input level, from 0.129 V at 0.985 V to 0.104 V at 1.50 V at 200 MS/s, because the folds are not sinusoidal and the end folds differ, so values taken 50 LSB apart can't be compared. The same run showed nb_fold_x at 0.019 V 5 ns after the change, 0.346 V after 80 ns and 0.733 V, within 0.3% of its 0.735 V, after 380 ns, and the phase amplitude down to 0.030 V while the tails were still low.

The input is now held at the centre of code 30, so that the amplitude before and after the change are taken at one level.
