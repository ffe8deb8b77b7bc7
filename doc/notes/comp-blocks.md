# Comparators, clock driver and track-and-hold

## 1 Comparator

Each of the 19 comparators is a preamp followed by a latch. The comparator subcircuit (comparator.spice) only joins the two, so the integrator's decks include it beside the leaf cells.

### 1.1 Preamp

The preamp is an NMOS pair (40/0.5 um, 20 um^2 a device) on a tail of four W=10 L=1 sub-units, one on nb and three on nb_x. Each load is R_P (res_high_po, 1.41/17.5 um, about 4.3 kOhm) at the drain plus three more R_P towards vdda, which an 8 um PMOS driven by speed_b shorts at 200 MS/s. At 50 MS/s the tail falls by 4 and the load rises by 4, so the output common mode stays near vdda - 0.35 V and the gain rises slightly because the pair moves towards weak inversion. The pair area sets 1.1 mV of the offset sigma, the loads about 0.4 mV.

### 1.2 Latch

The latch is a StrongARM stage (tail 8/0.15 um, input pair 6/0.2 um, cross pairs 3 um NMOS and 2 um PMOS, four 1 um reset PMOS). It evaluates while clk is high. Each output node drives one inverter and nothing else, to keep the stored bit from loading it (see the note "Latch state loading the StrongARM nodes"). A NOR set-reset latch behind the inverters holds the decision while clk is low, and an output inverter drives q. An 8 um NMOS on opb pulls q low straight after a low decision, so both edges of q follow the decision within one or two gates (see the note "Slow latch decision at ss_cold").

### 1.3 Ports

The port order of the three subcircuits is given below. q = 1 when V(inp) > V(inn) at the strobe.

| Cell | Ports |
|---|---|
| preamp | vdda vssa inp inn nb nb_x speed_b outp outn |
| latch | vdda vssa clk inp inn q |
| comparator | vdda vssa inp inn clk nb nb_x speed_b q |

## 2 Clock driver

Two inverters buffer clk into an internal clock ck. Two more (6/12 um, then 24/48 um) drive clk_latch, which carries the 19 latches and their wire. clk_th is the AND of ck and a copy delayed by two long-channel inverters (L = 0.35 um), so it falls with clk, which is the sampling instant, and rises about 0.4 ns after clk_latch at tt. The clk_thb path passes through an always-on pass gate in place of one inverter, so clk_th and clk_thb cross within 10 ps of each other. The final drivers are 24/48 um (clk_th) and 32/64 um (clk_thb).

## 3 Track-and-hold

The switch is a transmission gate of low-Vt devices, nfet_01v8_lvt 70/0.15 um and pfet_01v8_lvt 150/0.35 um. Regular-Vt devices leave a band near 1.0 V where neither conducts at ss_cold (see the note "Dead band, pedestal and on-resistance of the sampling switch"). Dummies with shorted source and drain sit on the hold side, driven by the opposite clock. The NMOS dummy is half size (35 um), and the PMOS dummy is 92 um, 0.61 of the main device, because the half-size dummy left 1.6 LSB of pedestal at the top of the range. A 2 pF MIM hold capacitor inside the cell keeps the load near the 2.5 pF that the dummies were sized for, since the final folder pairs hold only about 0.4 pF (see the note "Held input pulled down after the core was made faster").

## 4 Testbenches

Every testbench makes nb with a diode-connected sub-unit fed 37.5 uA by an ideal source, ties nb_x to nb (200 MS/s) or to vssa (50 MS/s), drives speed_b from an ideal source, and feeds clk through 50 ohm with 50 ps edges. The loads that stand in for other blocks are listed below.

| Testbench | Stand-in loads and sources |
|---|---|
| comparator_offset | 3 kOhm res_high_po in each input for the interpolator output, and the clock driver with one latch |
| latch_decision | 18 more latches and a 98 fF MIM capacitor on clk_latch, the track_hold with its 2.5 pF MIM load on clk_th and clk_thb, and 15 fF MIM on q for the encoder input and wire |
| track_hold | 0.4 pF MIM capacitor (14.1 x 14.1 um) for 17 folder pair gates and 3 coarse preamp gates beside the 2 pF hold capacitor inside the cell, and 0.39 pF MIM on clk_latch |

comparator_offset ramps the differential input from -12 to +12 mV over 97 strobes (0.25 mV a strobe) at a common mode of 1.35 V, in each mode, and takes the threshold half a step below the input at the first strobe that returns q = 1. Preamp gain is the slope of a DC sweep over ±2 mV. kickback_mv is the largest departure of one comparator input from its source during the 200 MS/s ramp.

latch_decision alternates ±1 mV at the preamp input, stepping at each falling clk edge, so q toggles at every strobe. decision_ps is the longer of the rising and falling q delays from clk_latch at mid-supply. Strobe 5 sees -200 mV and strobe 6 +1 mV, and recovery_decision_ps is the delay at strobe 6.

track_hold measures the on-resistance by a DC sweep of vin from 0.90 to 1.64 V with clk held high and 50 uA drawn through the switch. It holds seven static levels for the pedestal, then applies a 0.64 V fall and a 0.60 V rise during hold phases. The settling error is the held value after a step less the held value of the same static level, so the pedestal drops out of it. track_tau_ps is the 10 to 90% rise time of the held node divided by ln 9 and includes the 50 ohm source.

## 5 Measured figures

All figures below come from the schematics (no layout) with junction areas, on the commands shown. The comparator offset sigma comes from 20 fixed-seed mismatch samples at tt.

The comparator figures at each corner, with no mismatch, come from `signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt,ss_cold,ff_hot`.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| offset_200_mv | 0.12 | 0.12 | 0.12 | mV |
| offset_50_mv | 0.12 | 0.12 | 0.12 | mV |
| preamp_gain_200 | 5.84 | 7.01 | 4.73 | V/V |
| preamp_gain_50 | 6.60 | 7.90 | 5.26 | V/V |
| kickback_mv | 30.1 | 22.1 | 39.3 | mV |

The mismatch figures come from `signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt --samples 20`.

| Figure | Mean | Sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|
| offset_200_mv | 0.42 | 2.07 | -4.33 | 5.07 | mV |
| offset_50_mv | 0.38 | 1.99 | -4.58 | 4.33 | mV |
| preamp_gain_200 | 5.83 | 0.08 | 5.68 | 6.04 | V/V |
| preamp_gain_50 | 6.59 | 0.12 | 6.42 | 6.85 | V/V |

Referred to vin through a phase slope of 2 to 3, the 2.07 mV sigma is 0.07 to 0.10 LSB, within the 0.15 LSB budget.

The latch and clock driver figures come from `signoff sim signoff/tahfoldadc.toml latch_decision --corner tt,ss_cold,ff_hot`, at 200 MS/s.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| decision_ps (1 mV at the preamp input) | 213 | 290 | 168 | ps |
| recovery_decision_ps (+1 mV after -200 mV) | 213 | 291 | 169 | ps |
| retrack_margin_ps | 185 | 208 | 164 | ps |
| strobe_delay_ps (clk to clk_latch) | 225 | 280 | 195 | ps |
| strobe_edge_ps (clk_latch, 10 to 90%) | 118 | 146 | 107 | ps |
| retrack_delay_ps (clk_latch to clk_th rising) | 398 | 499 | 333 | ps |
| sample_delay_ps (clk to clk_th falling) | 341 | 425 | 296 | ps |
| th_skew_ps (clk_thb rising less clk_th falling) | 1.7 | -8.0 | 4.9 | ps |
| clock_driver_ua | 556 | 505 | 638 | uA |
| latch_ua (one latch) | 20.4 | 19.0 | 23.5 | uA |

The track-and-hold figures come from `signoff sim signoff/tahfoldadc.toml track_hold --corner tt,ss_cold,ff_hot`.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| ron_max_ohm (0.90 to 1.64 V) | 50.7 | 94.9 | 38.7 | ohm |
| track_tau_ps (50 ohm source included) | 275 | 305 | 250 | ps |
| settle_err_200_lsb (0.6 V step) | 0.032 | 0.39 | 0.004 | LSB |
| settle_err_50_lsb (0.6 V step) | 0.017 | 0.010 | 0.026 | LSB |
| pedestal_max_lsb | 0.20 | 0.13 | 0.37 | LSB |
| pedestal_spread_lsb | 0.35 | 0.20 | 0.49 | LSB |

One run of each testbench at ss_cold on one core takes 7.5 s (track_hold), 40 s (latch_decision) and 53 s (comparator_offset, one sample).

## 6 Open items

- The 30 to 39 mV kickback at a comparator input through 3 kOhm has not been checked against the interpolator or the ladder taps, which feed the coarse preamps. It is common mode for the most part, and its effect on the folder taps must be seen in the whole converter.
- The pedestal spread reaches 0.49 LSB at ff_hot, a gain error mostly. The PMOS dummy was sized at tt.
- The 0.64 V step leaves 0.39 LSB at ss_cold and 200 MS/s, because the on-resistance near 1.0 V rises to 95 ohm and the retrack delay to 0.5 ns there.
- Not run: mismatch at ss_cold and ff_hot; latch_decision and the clock driver at 50 MS/s; the preamp recovery after overdrive at 50 MS/s; the crossed corners and ss_hot; a .noise estimate of the comparator.
