<!-- written by tahfold.datasheet from sign-off run /work/ci2/main/build/signoff/tahfoldadc/spec (signoff 1.6c, verdict PASS, logs of 2026-12-22 21:46 UTC, inputs 420f901c5c7f) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Missing codes, 200 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met |
| Missing codes, 50 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met |
| Code reversals, 200 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met |
| Code reversals, 50 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met |
| Largest \|DNL\|, 200 MS/s ramp, 0.25 LSB resolution | at most 0.5 | 0.25 | LSB | tt | 0.25 | 0.25 | met |
| Analog supply power at 200 MS/s | at most 18 | 14.859 | mW | tt | 14.859 | 14.859 | met |
| Analog supply power at 50 MS/s | at most 5 | 3.9259 | mW | tt | 3.9259 | 3.9259 | met |
| SINAD of a 128-sample sine at 200 MS/s, fin = 5/128 fs | at least 32 | 36.72 | dB | tt | 36.72 | 36.72 | met |
| Largest code error against the ideal code, 200 MS/s ramp | at most 1 | 1 | LSB | tt | 1 | 1 | met |
| Sigma of the fine zero-crossing positions, before trim | at most 0.35 | 0.3367 | LSB | ff_hot sample 10 | 0.0962 | 0.3367 | met |
| Largest fine zero-crossing shift, 50 mVpp 10 MHz on the core supply | at most 0.3 | 0.0089 | LSB | ss_cold sample 3 | 0.0077 | 0.0089 | met |
| SNDR at fin = 127/4096 fs, 200 MS/s (model) | at least 32 | 33.67 | dB | ff_hot sample 2 | 33.67 | 35.78 | met |
| SNDR at fin = 127/4096 fs, 50 MS/s (model) | at least 32 | 34.07 | dB | ff_hot sample 3 | 34.07 | 36.95 | met |
| SNDR at fin = 1999/4096 fs, 200 MS/s (model) | at least 30 | 27.9 | dB | ss_cold sample 4 | 27.9 | 32.51 | missed (stretch) |
| RMS difference of model and transistor transition positions, typical ramp | at most 0.25 | 0.167 | LSB | tt | 0.167 | 0.167 | met |
| Encoder bench mismatches against the reference | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown encoder outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack, slow and fast corners, 5% derate | at least 0 | 0.0647 | ns | tt | 0.0647 | 0.0647 | met |
| Routing violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Single fine bubbles off the exact code away from the transition, or by more than one next to it | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sigma of the fine zero-crossing positions, no mismatch, extracted core | at most 0.35 | 0.0838 | LSB | tt | 0.0838 | 0.0838 | met |
| SNDR at fin = 127/4096 fs, 200 MS/s, no mismatch (model) | at least 32 | 36.45 | dB | tt | 36.45 | 36.45 | met |
| SINAD difference of model and transistors, 63/128 fs sine at 200 MS/s | at most 1.5 | 0.31 | dB | tt | 0.31 | 0.31 | met |
| SINAD of a 128-sample sine at 63/128 fs, 200 MS/s (transistors) | at least 30 | 30.66 | dB | tt | 30.66 | 30.66 | met |
