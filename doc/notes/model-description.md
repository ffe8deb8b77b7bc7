# Real-number model of tahfoldadc

## 1 Structure

The model (model/tahfold_model.sv) is a SystemVerilog testbench of real variables, built once by `make model` into build/model/tahfold_model with `verilator --binary`. It holds the track-and-hold, the 16 phases of the folding core, the 19 comparators and the project's own encoder (rtl/encoder.sv), which it instantiates unchanged. Its parameters come from a plain text file read at run time, one `name value` line each, which tahfold/model.py writes from block testbenches run at the same corner and mismatch sample. A missing or unreadable parameter stops the run with a non-zero exit.

The clock rises at k T (strobe) and falls at (k + 1/2) T (sample), with T = 5 ns at 200 MS/s and 20 ns at 50 MS/s. The analog state is advanced in 256 exact exponential steps a period between the clock edges, and the encoder sees the clock edges in simulated time. The code of sample n is read at the strobe three cycles after it was taken, which is the encoder's latency of two falling edges.

## 2 Equations

The held node follows the input with the measured track time constant while the track-and-hold is on, from t_d after a strobe to the next sample:

    v_h(t + dt) = v_in(t + dt/2) + (v_h(t) - v_in(t + dt/2)) exp(-dt / tau_th)

At each falling edge a Gaussian draw of the sampled noise estimate is added, v_h <- v_h + sigma_th N(0, 1), and v_h is then constant until the track-and-hold turns on again.

Each phase p has a static transfer f_p(v), a piecewise cubic Hermite curve through its nodes. The nodes are every measured zero crossing of the phase (value 0, the measured slope) and the extreme between two crossings (the measured swing, slope 0). Outer nodes sit 8 LSB beyond the first and last crossing, and the transfer is flat outside them. So every phase crosses zero exactly at the measured positions with the measured slope. Every phase settles toward its static value of the held node with one time constant a mode, during track and hold alike:

    y_p(t + dt) = f_p(v_h) + (y_p(t) - f_p(v_h)) exp(-dt / tau_ph)

At the strobe, fine comparator p decides on the phase plus the input-referred folder noise, and coarse comparator k on the held node against its tap:

    fine_p   = y_p + f_p(v_h + n_p) - f_p(v_h) > V_th,p
    coarse_k = v_h - V_tap,k > V_th,16+k

The folder noise is drawn once a sample for each folder k as sigma_f N(0, 1). Phase 4k + a sees ((4 - a) n_k + a n_k+1) / 4, where the ring closes on folder 0 with a sign flip. Both noise sources use splitmix64 and Box-Muller, seeded from SIGNOFF_SEED, so a sample of the bench gives the same records on every machine.

## 3 Parameters

The parameters are listed below with the testbench that measures them. Those with a mode prefix (m200_, m50_) are measured in each speed mode.

| Parameter | Meaning | Testbench |
|---|---|---|
| track_tau | track time constant, mean of the rising and falling 0.6 V steps, (t90 - t10) / ln 9 | benches/model_track.sp |
| track_delay | clk rising to clk_th rising, the retrack delay after the strobe | benches/model_track.sp |
| th_noise | sampled noise of the track-and-hold, input-referred (.noise estimate) | benches/noise.sp |
| vrefl, vrefh | ladder end pins, mean over the ramp | benches/model_phases.sp |
| tap16, tap32, tap48 | coarse comparator taps | benches/model_phases.sp |
| mM_phase_P_nodes, _x_I, _y_I, _s_I | Hermite nodes of phase P: position (V of vin), level (V), slope (V/V) | benches/model_phases.sp, 1 us ramp |
| mM_phase_tau | phase time constant, fitted to the tail of the step responses between 50% and 5% left | benches/model_phases.sp, staircase |
| mM_phase_lag_A | ramp lag of interpolation position A, the area above its step response | benches/model_phases.sp, staircase |
| mM_threshold_C | threshold of comparator C (0 to 15 fine, 16 to 18 coarse), V at its input | benches/model_offsets.sp |
| mM_folder_noise | noise of one folder referred to vin (.noise estimate) | benches/noise.sp |
| source_vrefl, source_vrefh | source levels of the references, for the input of the records | fixed, 0.95 V and 1.59 V |

The crossings come from a ramp across the range in 1 us, 25 times faster than the crossings testbench, so each phase lags the input. The script moves every crossing down by the ramp rate times the lag of its interpolation position. At tt without mismatch the corrected crossings differ from those of the crossings testbench by -0.004 LSB on average and 0.035 LSB at most at 200 MS/s, and by 0.008 and 0.045 LSB at 50 MS/s, as the design note "Phase time constant: the first staircase was too short" records.

The phase transfer and thresholds come from the drawn core, ladder, bias and preamp as extracted by sign-off, with the core loaded by its 16 fine preamps and the wire estimates of the top level. The thresholds come from a search of six strobes a mode on all 19 comparators in one testbench, which resolves 0.25 mV within +-10.5 mV. A threshold beyond 10 mV fails the bench.

## 4 Records and figures

tahfold/model.py runs the model three times on one parameter file: 4096 samples of a sine of 31 LSB around mid-scale at fin = 127/4096 fs in each mode, and at 1999/4096 fs at 200 MS/s. SNDR comes from a coherent FFT with no window (tahfold.measure.sinad_db), every bin but DC and the tone counting as noise and distortion. The bench writes these files into its run folder.

| File | Contents |
|---|---|
| params.txt | the parameter file of the run |
| spectrum_200.csv, spectrum_50.csv | bin, dBFS of the 127/4096 records, 0 dBFS being a 32-code amplitude |
| crossings.csv | mode, phase, transition, error_lsb of T1 to T63 against the line through the measured vrefl and vrefh |
| record_NAME.txt | sample, vin, held value and code of each record |

The model_agreement bench runs benches/ramp_200.sp on transistors and the model on the same 256 quarter-LSB steps, from its own block testbenches. Transition k of either is placed at the first input less half a step, plus one step for each sample whose code is below k, and transition_rms_lsb is the RMS difference over T1 to T63, in LSB of the measured reference pins.

## 5 Limits of the model

The preamplifier's own settling, kickback between comparators and the track-and-hold's pedestal are not modelled. The preamplifier and latch enter only through their static thresholds. The phases settle with one time constant a mode. The measured step responses are close to one pole: at 200 MS/s and tt with no mismatch, 21% of the step of phase 0 was left 2.5 ns after it, against 20% for the fitted time constant of 1.57 ns (phases_step_200.txt of a hand run of benches/model_phases.sp on the tt header, build/model_dev/t1). Both noise sources are .noise estimates at one operating point, because ngspice has no periodic noise analysis.
