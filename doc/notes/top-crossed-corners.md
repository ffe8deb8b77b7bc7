# Crossed corners

## 1 Corners

`make crossed` runs the shortest testbench of every block once, with no mismatch, at four corners that the supply and temperature ranges allow but the locked corners leave out. They are defined in config/crossed.toml, which includes the sign-off configuration and stays outside CI.

| Corner | Process | vdda | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.89 V | -20 C | high |
| ff_hot_lv | ff | 1.71 V | 85 C | low |
| ss_cold_rc_low | ss | 1.71 V | -20 C | low |
| ff_hot_rc_high | ff | 1.89 V | 85 C | high |

The testbenches are track_hold, latch_decision, comparator_offset, crossings (ladder, bias and core), short_200 and short_50 (whole converter, 16 cycles of 6 LSB steps).

## 2 Design as committed

The first run used the committed design (commit 77f4a08), unpacked with `git archive` into build/comp/head and run there with `signoff sim config/crossed.toml track_hold latch_decision comparator_offset crossings short_200 short_50 --corner ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high --samples 0 -j 1`. Every block worked at every crossed corner, and the converter gave codes within one code of the ideal code at all 80 short-run samples. With 6 LSB steps every short-run sample falls exactly on an ideal transition (VREFL + (6n + 3) LSB), so one code either way is expected there. The figures that miss a budget are listed below.

| Block | Corner | Figure | Value | Budget |
|---|---|---|---|---|
| latch | ss_cold_rc_low | decision_ps | 307.5 ps | 300 ps |
| preamp | ff_hot_lv | preamp_gain_200 | 3.94 | 4 |
| track_hold | ff_hot_lv | settle_err_50_lsb | 0.253 LSB | none set, 0.03 at the locked corners |
| folding_core | ff_hot_lv | zc_sigma_lsb, no mismatch | 0.492 LSB | 0.35 LSB |
| folding_core | ff_hot_rc_high | zc_sigma_lsb, no mismatch | 0.493 LSB | 0.35 LSB |
| folding_core | ff_hot_lv, ff_hot_rc_high | end_fold_200_max_lsb | 0.95, 0.96 LSB | 0.45 LSB |

The core misses are the locked ff_hot miss again (0.97 LSB of end-fold error at 200 MS/s), and they belong to the core redesign. At ff_hot_lv the phase slope also falls to 0.86 (200 MS/s) and 0.80 (50 MS/s), the lowest of any corner run.

The track_hold figure at ff_hot_lv is a hold droop, not a settling error, because at 50 MS/s the input steps after the sampling edge and the track phase is 10 ns long. The held value moved 2.5 mV towards the new input in the 8.7 ns before the measurement, against less than 0.4 mV at the locked corners. The likely path is the off PMOS switch, whose gate is only 0.11 V above its source at 1.71 V once the input has stepped to 1.6 V, and which is a low-Vt device at 85 C. No probe has confirmed that path.

## 3 Design with the resized comparator and hold capacitor

The comparator and track-and-hold of the design notes "Comparator offset above its budget" and "Track-and-hold settling at ss_cold" were run again at the crossed corners with `signoff sim config/crossed.toml track_hold latch_decision comparator_offset --corner ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high --samples 0 -j 2` (run build/comp/crossed_new). The table gives the figures of both designs, committed first.

| Corner | decision_ps | preamp_gain_200 / _50 | settle_err_200_lsb | settle_err_50_lsb | pedestal_max_lsb / spread | kickback_mv |
|---|---|---|---|---|---|---|
| ss_cold_hv | 233.2, 208.6 | 5.80 / 7.29, 8.63 / 10.84 | 0.055, 0.017 | 0.040, 0.046 | 0.18 / 0.21, 0.18 / 0.25 | 31.1, 2.7 |
| ff_hot_lv | 209.4, 188.5 | 3.94 / 4.87, 5.70 / 7.06 | 0.055, 0.054 | 0.253, 0.290 | 0.46 / 0.69, 0.61 / 0.73 | 36.2, 5.4 |
| ss_cold_rc_low | 307.5, 270.2 | 4.56 / 5.53, 6.59 / 8.11 | 0.121, 0.050 | 0.004, 0.003 | 0.11 / 0.15, 0.29 / 0.30 | 24.1, 1.8 |
| ff_hot_rc_high | 178.6, 156.0 | 5.07 / 6.42, 7.52 / 9.41 | 0.016, 0.005 | 0.051, 0.056 | 0.24 / 0.46, 0.35 / 0.48 | 42.4, 11.5 |

The latch decision and the preamp gain now meet their budgets at every crossed corner. The hold droop at ff_hot_lv grew with the smaller hold capacitor, from 0.253 to 0.290 LSB, and it is the one figure of these blocks that is still open at a crossed corner. It needs a switch that is held off harder, for example a longer PMOS or a gate driven above vdda, and has not been tried. crossings, short_200 and short_50 were not rerun with the new comparator.
