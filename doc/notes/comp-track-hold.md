# Dead band, pedestal and on-resistance of the sampling switch

## 1 Dead band with regular-Vt devices

A regular-Vt gate (nfet_01v8 and pfet_01v8, 10 um each) measured 4.9 kOhm (NMOS) and 197 kOhm (PMOS) at 0.90 V, and 22.7 kOhm and 4.4 kOhm at 1.10 V, at ss_cold. Near 1.0 V neither device conducts well, because the NMOS has only 0.6 V of gate drive and the PMOS sees 0.6 V of body bias. Reaching 100 ohm there would take devices hundreds of microns wide. The switch therefore uses nfet_01v8_lvt and pfet_01v8_lvt (0.35 um, the shortest length of that device). The worst point is near 1.0 V, where the PMOS carries most of the current.

## 2 Pedestal with a half-size PMOS dummy

With dummies of exactly half the main widths (main 60 and 130 um), the held value sat 0.56 LSB high at 0.90 V and 1.64 LSB high at 1.64 V at tt, a spread of 1.1 LSB. The PMOS channel charge dominates over the whole range, and more than half of it reached the hold side. A PMOS dummy of 0.61 of the main device brought the largest pedestal to 0.18 LSB and its spread to 0.35 LSB at tt. The NMOS dummy stays at half size.

## 3 On-resistance at ss_cold

With the main devices at 60 um (NMOS) and 130 um (PMOS), the on-resistance reached 110 ohm at ss_cold and a 0.64 V step left 0.52 LSB at the end of the 200 MS/s track phase. The devices went to 70 and 150 um (dummies 35 and 92 um), which gave 94.9 ohm and 0.39 LSB.

## 4 Runs

The table below gives the runs behind these figures.

| Run | Corner | Result |
|---|---|---|
| on-resistance sweep of single devices, scratch deck in the run folder | tt, ss_cold | figures in section 1 |
| `signoff sim signoff/tahfoldadc.toml track_hold --corner tt`, dummy PMOS 65 um | tt | pedestal 0.56 to 1.64 LSB |
| same, dummy PMOS 80 um | tt | pedestal_max_lsb 0.18, pedestal_spread_lsb 0.35 |
| same, `--corner tt,ss_cold,ff_hot`, main 60 and 130 um | ss_cold | ron_max_ohm 110, settle_err_200_lsb 0.52 |
| same, main 70 and 150 um | ss_cold | ron_max_ohm 94.9, settle_err_200_lsb 0.39 |
