# Real-number model of tahfoldadc

## 1 Structure

The model (model/tahfold_model.sv) is a SystemVerilog testbench of real variables, built once by `make model` into build/model/tahfold_model with `verilator --binary`. It holds the track-and-hold, the 16 phases of the folding core with their preamplifiers, the 19 comparators and the project's own encoder (rtl/encoder.sv), which it instantiates unchanged. Its parameters come from a plain text file read at run time, one `name value` line each, which tahfold/model.py writes from block testbenches run at the same corner and mismatch sample. A missing or unreadable parameter stops the run with a non-zero exit.

The clock rises at k T (strobe) and falls at (k + 1/2) T (sample), with T = 5 ns at 200 MS/s and 20 ns at 50 MS/s. The analog state is advanced in 256 exact exponential steps a period between the clock edges, and the encoder sees the clock edges in simulated time. The code of sample n is read at the strobe three cycles after it was taken, which is the encoder's latency of two falling edges.

## 2 Equations

The held node follows the input while the track-and-hold is on, from t_d after a strobe to the next sample, with the track time constant of its present level:

    v_h(t + dt) = v_in(t + dt/2) + (v_h(t) - v_in(t + dt/2)) exp(-dt / tau_th(v_h))

tau_th(v) and the pedestal p(v) are tables against the level, linear between the measured levels and flat outside them. At each falling edge the pedestal of the held level and a Gaussian draw of the sampled noise estimate are added, v_h <- v_h + p(v_h) + sigma_th N(0, 1), and v_h is then constant until the track-and-hold turns on again. The sampling delay therefore follows the level, as tau_th does.

The folding core does not see a jump of the held node at once. Its input v_c lags by a share of the jump that decays with the time constant tau_k, and the share is larger for a falling input than for a rising one:

    m(t + dt) = v_h + (m(t) - v_h) exp(-dt / tau_k)
    v_c       = v_h + K (m - v_h),   K = K_up if m < v_h, else K_down

Each phase p has a static transfer f_p(v), a piecewise cubic Hermite curve through its nodes. The nodes are every measured zero crossing of the phase (value 0, the measured slope) and the extreme between two crossings (the measured swing, slope 0). Outer nodes sit 8 LSB beyond the first and last crossing, and the transfer is flat outside them. So every phase crosses zero exactly at the measured positions with the measured slope.

The phase and its fine preamplifier settle toward f_p(v_c) through two poles, tau_s and tau_f, those of interpolation position a = p mod 4 in the speed mode. The phase y_p follows the target and the preamplifier output q_p follows y_p, both in phase units, and each step is exact for a target held over it:

    e_y(t + dt) = e_y(t) exp(-dt / tau_s)
    e_q(t + dt) = e_q(t) exp(-dt / tau_f) + e_y(t) tau_s / (tau_s - tau_f) (exp(-dt / tau_s) - exp(-dt / tau_f))

with e_y = y_p - f_p(v_c) and e_q = q_p - f_p(v_c). A unit step thus leaves (tau_s exp(-t / tau_s) - tau_f exp(-t / tau_f)) / (tau_s - tau_f) at time t. At the strobe, fine comparator p decides on the preamplifier output plus the input-referred folder noise, and coarse comparator k on the held node against its tap:

    fine_p   = q_p + f_p(v_h + n_p) - f_p(v_h) > V_th,p
    coarse_k = v_h - V_tap,k > V_th,16+k

The folder noise is drawn once a sample for each folder k as sigma_f N(0, 1). Phase 4k + a sees ((4 - a) n_k + a n_k+1) / 4, where the ring closes on folder 0 with a sign flip. Both noise sources use splitmix64 and Box-Muller, seeded from SIGNOFF_SEED, so a sample of the bench gives the same records on every machine.

## 3 Parameters

The parameters are listed below with the testbench that measures them. Those with a mode prefix (m200_, m50_) are measured in each speed mode.

| Parameter | Meaning | Testbench |
|---|---|---|
| track_levels, track_level_I | levels of the track table, 0.96 to 1.58 V in nine steps | benches/model_track.sp |
| track_tau_I | track time constant at level I, tan(-phase) / omega of hold over vin at 100 MHz with the switch on | benches/model_track.sp, .ac at each level |
| track_pedestal_I | held value 50 ps before the strobe less the level, second sample of a two-period level | benches/model_track.sp, staircase |
| track_delay | clk rising to clk_th rising, the retrack delay after the strobe | benches/model_track.sp |
| th_noise | sampled noise of the track-and-hold, input-referred (.noise estimate) | benches/noise.sp |
| vrefl, vrefh | ladder end pins, mean over the ramp | benches/model_phases.sp |
| tap16, tap32, tap48 | coarse comparator taps | benches/model_phases.sp |
| mM_phase_P_nodes, _x_I, _y_I, _s_I | Hermite nodes of phase P: position (V of vin), level (V), slope (V/V) | benches/model_phases.sp, 1 us ramp |
| mM_settle_slow_A, mM_settle_fast_A | two poles of interpolation position A at the preamp output | benches/model_phases.sp, staircase |
| mM_kick_up, mM_kick_down, mM_kick_tau | share of a rising and a falling jump that the core input lags by, and its time constant | benches/model_phases.sp, jumps |
| mM_threshold_C | threshold of comparator C (0 to 15 fine, 16 to 18 coarse), V at its input | benches/model_offsets.sp |
| mM_folder_noise | noise of one folder referred to vin (.noise estimate) | benches/noise.sp |
| source_vrefl, source_vrefh | source levels of the references, for the input of the records | fixed, 0.95 V and 1.59 V |

The track-and-hold of benches/model_track.sp drives the next stage of the converter: the folding core on its ladder and bias, the three coarse preamplifiers, and the wire estimates of the top level on the hold node and the phases. The fine preamplifiers load the phases only and are left out. The table is taken in the 200 MS/s mode and serves both modes. The folder bias of the 50 MS/s mode changes the gate load on the hold node, and its longer hold adds a droop, and neither is measured.

The crossings come from a ramp across the range in 1 us, 25 times faster than the crossings testbench, so each phase lags the input. The script moves every crossing down by the ramp rate times the lag of its interpolation position, the area above the phase's step response on the staircase. At tt without mismatch the corrected crossings differ from those of the crossings testbench by -0.004 LSB on average and 0.035 LSB at most at 200 MS/s, and by 0.008 and 0.045 LSB at 50 MS/s, as the design note "Phase time constant: the first staircase was too short" records.

The staircase steps the input by 1 LSB across crossings 32 to 35, one crossing of each interpolation position, and records the phase and the output of its fine preamplifier, which drives a latch held in reset as in the converter before the strobe. The two poles of each position are fitted to the preamplifier output's residue between 80% and 2% of the step, first on a grid of 20 ps to 12 ns and then on a finer grid around the best pair. The model is normalised to its level at the end of the step, as the measured response is, since neither has quite settled there. A fit worse than 0.02 rms of the step fails the bench.

The jumps move the input by 14 to 45 LSB, up and down, to half an LSB above crossings 16, 32 to 35 and 48, and hold it for 6 ns at 200 MS/s and 18 ns at 50 MS/s. After a jump the phases recover more slowly than after a 1 LSB step, and more slowly after a fall than after a rise. K_up, K_down and tau_k are found on a grid by running each candidate through the phase's static transfer (the ramp less its lag) and the phase's own poles (fitted to the staircase as above, with one pole allowed), and keeping the candidate nearest the measured phases between 25% and 90% of each hold. The phase's own poles may miss its step by up to 0.04 rms, because they serve only this fit, and position 0 at ff_hot starts faster than one or two poles and misses by 0.021 to 0.023.

The thresholds come from a search of six strobes a mode on all 19 comparators in one testbench, which resolves 0.25 mV within +-10.5 mV. A threshold beyond 10 mV fails the bench. The phase transfer and thresholds come from the drawn core, ladder, bias and preamp as extracted by sign-off, with the core loaded by its 16 fine preamps and the wire estimates of the top level.

## 4 Records and figures

tahfold/model.py runs the model three times on one parameter file: 4096 samples of a sine of 31 LSB around mid-scale at fin = 127/4096 fs in each mode, and at 1999/4096 fs at 200 MS/s. SNDR comes from a coherent FFT with no window (tahfold.measure.sinad_db), every bin but DC and the tone counting as noise and distortion. The bench writes these files into its run folder.

| File | Contents |
|---|---|
| params.txt | the parameter file of the run |
| spectrum_200.csv, spectrum_50.csv | bin, dBFS of the 127/4096 records, 0 dBFS being a 32-code amplitude |
| crossings.csv | mode, phase, transition, error_lsb of T1 to T63 against the line through the measured vrefl and vrefh |
| record_NAME.txt | sample, vin, held value and code of each record |

Besides the SNDR figures the bench prints the range of the track time constant, the largest pedestal, the residue of each position's two poles half a period after a step, the recovery parameters, and the rms distance of the fitted recovery from the measured jumps (kick_fit_M_mv). The model binary also takes `+trace=FILE`, which writes the held node and then every preamplifier's and every phase's distance from its settled value at each strobe.

Two benches compare the model with the whole converter on transistors at tt, each starting its transistor deck first and running its own block testbenches and the model beside it.

| Bench | Transistor deck | Figures |
|---|---|---|
| model_agreement | benches/ramp_200.sp, 256 quarter-LSB steps | transition_rms_lsb and transition_max_lsb of model less transistors, and ideal_transition_rms_lsb of an ideal quantiser less transistors |
| model_nyquist | benches/sine_nyquist.sp, 128 samples at 63/128 fs, 31 LSB | sinad_transistor_db, sinad_model_db, difference_db (model less transistors) and model_error_db, its magnitude |

Transition k of a ramp is placed at the first input less half a step, plus one step for each sample whose code is below k, in LSB of the measured reference pins. The ideal quantiser reads the transistor run's own sampled input against the line through its mean reference pins. The model's sine of model_nyquist has the tone, amplitude, warm-up and read instants of the transistor deck.

## 5 Mismatch samples

Sample N of the model bench runs each of its four block testbenches with mismatch seed N. ngspice draws the mismatch of each device in the order in which the netlist lists the devices, and each testbench lists its own set of devices in its own order. The phases, the thresholds, the track-and-hold and the noise of sample N are therefore each a valid draw of the process's mismatch, but they are not drawn from one set of devices. Sample N of the model is a converter assembled from four independent draws, not the die that a whole-converter run with seed N simulates. It gives the spread of the model's figures over dies, not a figure of any one die, and a comparison of model and transistors sample by sample holds only at sample 0, with no mismatch.

## 6 Limits of the model

The latch enters only through its static threshold, and kickback between comparators is not modelled. The recovery after a jump is one share and one time constant a direction for the whole core, fitted to nine jumps, while the circuit's recovery depends on which folder pairs the jump crosses. The track table holds the switch's small-signal time constant and its static pedestal, and leaves out any dependence of the switch's turn-off instant on the level. Both noise sources are .noise estimates at one operating point, because ngspice has no periodic noise analysis.
