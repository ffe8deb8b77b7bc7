<!-- written by tahfold.datasheet from sign-off run build/signoff/tahfoldadc/spec (signoff 1.6c, verdict PASS, logs of 2026-12-21 23:06 UTC, inputs 2acd335453eb) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Missing codes, 200 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Missing codes, 50 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Code reversals, 200 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Code reversals, 50 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest \|DNL\|, 200 MS/s ramp, 0.25 LSB resolution | at most 0.5 | 0.25 | LSB | tt | 0.25 | 0.25 | met on the schematic |
| Analog supply power at 200 MS/s | at most 18 | 13.728 | mW | tt | 13.728 | 13.728 | met on the schematic |
| Analog supply power at 50 MS/s | at most 5 | 3.6436 | mW | tt | 3.6436 | 3.6436 | met on the schematic |
| SINAD of a 128-sample sine at 200 MS/s, fin = 5/128 fs | at least 32 | 36.59 | dB | tt | 36.59 | 36.59 | met on the schematic |
| Largest code error against the ideal code, 200 MS/s ramp | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Sigma of the fine zero-crossing positions, before trim | at most 0.35 | 0.2588 | LSB | tt sample 7 | 0.1418 | 0.2588 | met |
| Largest fine zero-crossing shift, 50 mVpp 10 MHz on the core supply | at most 0.3 | 0.0144 | LSB | ff_hot sample 18 | 0.0116 | 0.0144 | met |
| SNDR at fin = 127/4096 fs, 200 MS/s (model) | at least 32 | 34.1 | dB | ff_hot sample 1 | 34.1 | 36.2 | met on the schematic |
| SNDR at fin = 127/4096 fs, 50 MS/s (model) | at least 32 | 33.5 | dB | ff_hot sample 4 | 33.5 | 36.28 | met on the schematic |
| SNDR at fin = 1999/4096 fs, 200 MS/s (model) | at least 30 | 29.05 | dB | ss_cold sample 5 | 29.05 | 33.21 | missed on the schematic (stretch) |
| RMS difference of model and transistor transition positions, typical ramp | at most 0.25 | 0.186 | LSB | tt | 0.186 | 0.186 | met on the schematic |
| Encoder bench mismatches against the reference | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown encoder outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack, slow and fast corners, 5% derate | at least 0 | 0.0873 | ns | tt | 0.0873 | 0.0873 | met |
| Routing violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Single fine bubbles that move the code by more than one | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sigma of the fine zero-crossing positions, no mismatch, extracted core | at most 0.35 | 0.1074 | LSB | tt | 0.1074 | 0.1074 | met |
| SNDR at fin = 127/4096 fs, 200 MS/s, no mismatch (model) | at least 32 | 36.96 | dB | tt | 36.96 | 36.96 | met on the schematic |
| SINAD difference of model and transistors, 63/128 fs sine at 200 MS/s | at most 1.5 | 0.58 | dB | tt | 0.58 | 0.58 | met on the schematic |
| SINAD of a 128-sample sine at 63/128 fs, 200 MS/s (transistors) | at least 30 | 31.34 | dB | tt | 31.34 | 31.34 | met on the schematic |
