# Folding core: crossing accuracy and testbench notes

## 1 Design as run

The pairs are sky130_fd_pr__nfet_01v8, W = 260 um, L = 0.25 um, 8 fingers. At 75 uA a device and 27 C the gm/ID table gives 23.5 to 24.3 /V over source-body voltages of 0.3 to 0.9 V, an inversion coefficient of about 0.23. The centring pair of folders 1 to 3 is held on taps 20, 24 and 28, and folder 0 keeps vin against vrefh.

## 2 Crossing error from the tail output conductance

The crossing error is set by two systematic terms besides mismatch. The first is the residual current of the neighbour pair 16 LSB away, which is not cancelled at the first and last crossing of a folder. The second was not in the plan. The tail sub-unit (W = 10 um, L = 1 um) sits at a drain voltage that follows the tap of its pair, from 0.23 V (tap 0, ss_cold) to about 0.8 V. Its current rises by about 15 uA/V near 0.3 V, so the tails of one folder differ by up to 5 %. At a crossing the currents on the two outputs then no longer balance, and the error alternates in sign from pair to pair. A cascode was not fitted, because the tap-0 pair leaves only 0.23 V at ss_cold.

The attempts below were run at tt with no mismatch unless stated, each with `signoff sim signoff/tahfoldadc.toml crossings` or the same deck by hand.

| Attempt | Change | zc_sigma_lsb | zc_systematic_max_lsb |
|---|---|---|---|
| 1 | W = 130 um (IC 0.3), centring on vrefh in every folder | 0.373 | 0.749 |
| 2 | W = 260 um, centring of folders 1 to 3 on taps 28, 32, 36 | 0.211 | 0.462 |
| 3 | as 2, centring on taps 20, 24, 28 | 0.197 | 0.428 |
| 3, 20 samples | mismatch, `--samples 20` | 0.206 to 0.356 | 0.436 to 0.927 |

With 20 samples one sample (19) gave 0.356 LSB in the 50 MS/s mode, above the 0.35 LSB limit. At 50 MS/s each tail unit runs on one sub-unit, so tail mismatch counts twice as much as at 200 MS/s.

## 3 Corners

The table below gives attempt 3 with no mismatch at the three sign-off corners.

| Corner | zc_sigma_lsb | zc_systematic_max_lsb | end_fold_max_lsb | phase_slope_200_min | phase_slope_50_min |
|---|---|---|---|---|---|
| tt | 0.197 | 0.428 | 0.428 | 1.79 | 1.64 |
| ss_cold | 0.123 | 0.241 | 0.241 | 2.34 | 2.11 |
| ff_hot | 0.434 | 0.892 | 0.892 | 1.22 | 1.12 |

At ff_hot the end-fold error of 0.89 LSB is above the 0.45 LSB that the budget allows, so a ramp at ff_hot may lose codes.

## 4 Testbench failures

The crossings testbench first swept vin with a DC sweep. At 50 MS/s the idle PMOS mirror outputs of the switched gate lines floated, and every point fell back to gmin stepping (over 9 min a sample). They are now pulled to vdda by a small PMOS at 50 MS/s.

Under sign-off, ngspice runs in a compatibility mode (hs a) in which every DC sweep point still fell back to gmin stepping, 7 min a sweep. The same deck without that mode took 15 s. With ideal gate lines in place of the bias block the sweep converged, but no single device of the bias block was found to cause it. The testbench now ramps vin in a transient at 50 mV/us, which gives the same figures within 0.01 LSB and takes 9 s a sample.

The supply_ripple testbench first ran a one-point .ac at each of the 126 crossing operating points. Each operating point again needed gmin stepping, and a sample took 60 s against a budget of 20 s. The testbench now runs the tone through a slow vin ramp and fits the tone at each crossing (18 s a sample). The gap between its figure on the first core and the figures of the present core is explained in the design note "Supply-ripple testbench".
