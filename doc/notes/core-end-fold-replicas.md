# Folding core: end folds over process and temperature

## 1 Failure

The crossing_sigma row names no corner, so it holds at tt, ss_cold and ff_hot. On the drawn and extracted core with no mismatch it read 0.420 LSB at ff_hot and 200 MS/s, and 0.426 to 0.480 LSB over mismatch samples 1 to 5, against 0.35 LSB. T1 to T12 lay 0.55 to 0.77 LSB above the pin line and T52 to T63 0.46 to 0.70 LSB below it, while T14 to T50 stayed within about 0.22 LSB. The same shift gave the 2 LSB code error of the 200 MS/s ramp at ff_hot (conversion_corners).

## 2 Cause

The first and last crossing of a folder has a neighbour pair on one side only, so the residual current of that pair, 16 LSB away, is not cancelled. The ladder took the error out with end taps fitted at tt. The residual follows the pair's subthreshold slope, which grows with temperature and at the ff corner. A single 56/0.25 um pair at 150 uA, swept alone at DC, leaves 2.6% of its tail on the far side at 160 mV at tt, 1.5% at ss_cold and 4.2% at ff_hot, which is 0.49, 0.26 and 0.91 LSB of end-fold error. With a uniform ladder the schematic core read end blocks of +0.8 / -0.6 LSB at tt, +0.5 / -0.35 LSB at ss_cold and +1.5 / -1.2 LSB at ff_hot (200 MS/s). A quarter of the pair current lowers these by about a third only, so a lower inversion coefficient is no cure.

## 3 Fix

Folders 1 to 3 now stand in for their missing end neighbours with their own centring current, which flows in two halves, both on outp in range.

- Lower end. The lower half runs an over-range pair on vin and a tap 16 LSB below the folder's first tap. The tap side has two pair fingers and the vin side one, which doubles the residual share of the half current back to that of a whole neighbour pair. The taps (tm12, tm8, tm4) come from an extension of the ladder below VREFL, 95 equal units from vrefl to vssa, so a unit drops vrefl / 95 = 10 mV at every corner.
- Upper end. No tap lies 16 LSB above the last pair, so the upper half makes the residual itself. A replica pair on taps ref3 and ref2, with one majority finger at the pairs' current density against eight minority fingers, gives the residual share, and a 7 um pair on vin and ref3, stacked on the minority side, switches it to outn as vin passes ref3. The replica sits at the bottom of the stack because its taps lie below the upper end, which leaves the switching pair 0.2 V at ss_cold.

Both are built from the same devices at the same bias as the pairs, so the correction follows the residual over process, supply and temperature. Folder 0 spends its extra current on the full-scale pair, which gives the crossing at tap 64, so its own end crossings at taps 0 and 64 keep the residual; it now has its own cell (folder0.spice). What is left is centred by a least-squares fit of taps 4, 8, 12, 52 and 60 over tt, ss_cold and ff_hot in both modes, with ff_hot at 200 MS/s weighted twice.

## 4 Attempts

Every run below is the crossings testbench on the schematic with no mismatch, `signoff sim` on a copy of signoff/folding_core.toml that points at the variant's cells, `--schematic --corner tt,ss_cold,ff_hot --samples 0`. Figures are zc_sigma at 200 / 50 MS/s.

| Attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| Before, ladder fitted at tt | 0.108 / 0.099 | 0.108 / 0.189 | 0.441 / 0.232 |
| Uniform ladder | 0.411 / 0.270 | 0.231 / 0.151 | 0.794 / 0.553 |
| Over-range pair below VREFL as the whole centring pair of folders 1 to 3, uniform ladder | 0.242 / 0.165 | 0.148 / 0.108 | 0.467 / 0.325 |
| Replicas at both ends, four minority fingers, uniform ladder | 0.157 / 0.112 | 0.104 / 0.098 | 0.268 / 0.170 |
| Replicas, switching pairs 4 LSB further out and replica taps 12 LSB apart | 0.098 / 0.094 | 0.076 / 0.111 | 0.226 / 0.135 |
| Replicas, eight minority fingers, taps fitted | 0.072 / 0.089 | 0.089 / 0.108 | 0.131 / 0.063 |
| Over-range pair at the lower end, replica at the upper end, taps fitted (kept) | 0.084 / 0.079 | 0.098 / 0.096 | 0.141 / 0.074 |

The whole-pair over-range attempt takes out the lower end at every corner, but an over-range pair above VREFH needs taps up to 1.71 V, which the ladder can't give. Moving the switching pair outward, so that its own tail gives the exponential shape of the missing residual, lost the tracking with temperature, because a replica at 12 LSB does not scale with temperature as the residual at 16 LSB does. A third device in the first pair's tail, gated 16 LSB below, grew far faster at ff_hot than at tt and was dropped.

The replica at the lower end met the crossings best, but it cost 1.9 dB near Nyquist. Its switching pair carried the whole half and handed it to a replica stacked above, whose source node floated up each time vin left the bottom of the range and took nanoseconds to come back. sine_nyquist at tt on the schematic read 30.88 dB against 32.77 dB before the change, 32.93 dB with the lower replica disabled and 32.42 dB with an over-range pair in its place (`signoff sim` on a copy of signoff/tahfoldadc.toml, `--schematic --corner tt`). The over-range pair keeps every node on a full tail current, so it was kept.

With 20 mismatch samples the kept schematic reads 0.126 to 0.267 LSB at tt, 0.124 to 0.249 LSB at ss_cold and 0.138 to 0.337 LSB at ff_hot (`signoff sim signoff/folding_core.toml crossings --schematic --corner tt,ss_cold,ff_hot --samples 20`). Mismatch alone spreads a sample's sigma from about 0.11 to 0.30 LSB at ff_hot, so the row keeps little margin at that corner.

## 5 Remaining

The ends of folder 0 (T1 to T3 and T61 to T63) still move with the corner: T1 reads +0.67 LSB at ff_hot and 200 MS/s and T63 +0.46 LSB at ss_cold and 50 MS/s. A correction for folder 0 would need current beyond its one extra tail.
