# Folding core: settling against crossing accuracy

## 1 Failure

The first core met every ramp row but lost the sine. `signoff sim signoff/tahfoldadc.toml sine_200 --corner tt` gave 29.4 dB against the 32 dB of conversion_typical, and the code error followed the input slope (correlation -0.96). The phases settled with a time constant of about 3.6 ns, because each folder output carried five pair drains of 260/0.25 um and each interpolated phase carried a 40/0.5 um preamp pair behind 5.6 kOhm. The causes and the settling runs are in the design note "Folding core too slow with its comparator load".

## 2 Fix

The core now uses pairs of 40/0.25 um in two fingers, 2.1 kOhm interpolator resistors, a 20/0.5 um preamp pair and pre-distorted end taps on the ladder. The same sine bench gave 36.3 dB at tt (run build/v2/sine), and 36.0 dB once the track_hold had its own hold capacitor (run build/v3/sine).

## 3 What it costs

The smaller pairs raise the Vth mismatch of each crossing, and the lower interpolator resistance breaks the rule of segments of at least 16 R_L (they are now 6.3 R_L). The crossing_sigma row is missed. The table below records the attempts on that row, each with the command that measured it.

| Attempt | Core | Run | zc_sigma_lsb |
|---|---|---|---|
| 1 | pairs 130/0.25 um, centring on vrefh in every folder | crossings at tt, no mismatch | 0.373 |
| 2 | pairs 260/0.25 um, centring of folders 1 to 3 on taps 20, 24, 28 | `signoff sim signoff/tahfoldadc.toml crossings --corner tt --samples 20` | 0.206 to 0.356, 1 of 20 above 0.35 |
| 3 | pairs 40/0.25 um, 2.1 kOhm interpolator, pre-distorted end taps (design as shipped) | same command, run build/v2/xs20 | 0.178 to 0.528, 8 of 20 above 0.35 |
| 4 | pairs 40/0.5 um, uniform ladder | `signoff sim signoff/tahfoldadc.toml crossings --corner tt --samples 0` | 0.713 with no mismatch, abandoned |

Attempt 4 shows that a longer pair at the same width raises the inversion coefficient and the end-fold error, and lowers the phase slope to 0.89. A pair of the same inversion coefficient and four times the area would halve the Vth term, but it doubles the drain load and quadruples the gate load on the track_hold and the kickback into the ladder taps. That trade has not been simulated.

## 4 Open

crossing_sigma stays in signoff/pending with its figure. The planted interpolator fault is aimed at that row, so it can't be caught while the clean design misses the row, and it is listed as open too.
