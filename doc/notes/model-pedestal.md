# Track-and-hold pedestal left out of the model

## 1 Failure

A trial model added the held-minus-input pedestal of the track-and-hold, measured at seven static levels from 0.95 to 1.59 V in a copy of benches/model_track.sp with its 0.4 pF MIM load, to the held value at every sample. At tt with no mismatch the pedestal ran from +0.06 LSB at 0.95 V to -0.27 LSB at 1.27 V and -0.07 LSB at 1.59 V. Against the transistor ramp of the last CI run (build/last_ci/spec/ramp_200/tt/ramp.txt), the model's transitions then differed by 0.263 LSB RMS with a mean of 0.238 LSB, against 0.154 LSB RMS and a mean of 0.074 LSB without the pedestal, both on the parameters of run build/model_dev/a1.

## 2 Cause

The MIM capacitor of the block testbench stands in for the gates of 17 folder pairs and 3 coarse preamps. In the converter these gates also take charge from the folders during the hold, which the design note "Held input pulled down after the core was made faster" describes, and the sum of both is not the pedestal of the block testbench. A pedestal from the MIM-loaded switch therefore moves the model away from the transistors.

## 3 Decision

The model holds no pedestal. The track-and-hold is an exponential track with the measured time constant and a sampled noise. The SNDR figures changed by at most 0.37 dB with the trial pedestal (37.06 against 36.69 dB at 50 MS/s), so the spectra are not sensitive to it.

## 4 Later change

The MIM stand-in is gone from benches/model_track.sp. The track-and-hold now drives the folding core on its ladder and bias, the three coarse preamps and the top level's wire estimates, and the pedestal is read as the held value 50 ps before the strobe, less the input, at nine levels from 0.96 to 1.58 V. It therefore holds the charge that the folders take during the hold as well as the switch's own charge. The model adds the pedestal of the held level at every sample, as the design note "Real-number model of tahfoldadc" describes. At tt with no mismatch it runs from -1.2 mV at 1.19 V to +2.3 mV at 1.58 V, 0.23 LSB at most (`signoff sim signoff/tahfoldadc.toml model --corner tt --samples 0 --out build/m_tt`, pedestal_max_lsb). The agreement with the transistor ramp did not suffer: transition_rms_lsb read 0.122 against 0.132 before (`signoff sim signoff/tahfoldadc.toml model_agreement --corner tt --out build/agree_tt`), with the two-pole settling and the jump recovery of the same change in the model as well.
