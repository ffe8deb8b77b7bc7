# Testbench temperature line overrides the corner

## 1 Failure

The first draft of benches/noise.sp set its hand-run temperature with `.temp 27`. Under `signoff sim build/benches_dev/x.toml noise --corner tt`, the composed deck (build/benches_dev/noise_tt/spec/noise/tt/run.sp) still held that line after the corner's own `.temp 27` from the sign-off header. The deck's own `.lib` line was dropped, but its temperature line was kept. A four-line ngspice deck with `.temp -20` followed by `.temp 27` ran at 27 C, so the later line wins. At ss_cold and ff_hot the noise estimates would have been taken at 27 C, with kT and every device at the wrong temperature, while the run log still named the corner.

## 2 Cause

ngspice keeps the last `.temp` card of a deck. The sign-off header comes first in the composed deck, so a `.temp` line of the testbench overrides it. The other block testbenches use `.option temp = 27` instead, and the log of track_hold at a corner of 85 C shows TEMP = 85, because the header's `.temp` card takes precedence over the option that follows it.

## 3 Fix

benches/noise.sp sets `.option temp = 27` like the other testbenches, and the noise runs at ss_cold and ff_hot were made after the change. A testbench must never hold a `.temp` card.
