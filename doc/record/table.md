<!-- written by tahfold.datasheet from sign-off run build/signoff/tahfoldadc/spec (signoff 1.6c, verdict FAIL, logs of 2026-12-22 02:39 UTC, inputs 166124541ef8) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Missing codes, 200 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met |
| Missing codes, 50 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met |
| Code reversals, 200 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met |
| Code reversals, 50 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met |
| Largest \|DNL\|, 200 MS/s ramp, 0.25 LSB resolution | at most 0.5 | 0.25 | LSB | tt | 0.25 | 0.25 | met |
| Analog supply power at 200 MS/s | at most 18 | 14.862 | mW | tt | 14.862 | 14.862 | met |
| Analog supply power at 50 MS/s | at most 5 | 3.927 | mW | tt | 3.927 | 3.927 | met |
| SINAD of a 128-sample sine at 200 MS/s, fin = 5/128 fs | at least 32 | 36.67 | dB | tt | 36.67 | 36.67 | met |
| Largest code error against the ideal code, 200 MS/s ramp | at most 1 | 2 | LSB | ff_hot | 1 | 2 | missed |
| Sigma of the fine zero-crossing positions, before trim | at most 0.35 | 0.2475 | LSB | tt sample 19 | 0.1411 | 0.2475 | met |
| Largest fine zero-crossing shift, 50 mVpp 10 MHz on the core supply | at most 0.3 | 0.0126 | LSB | ff_hot sample 18 | 0.0107 | 0.0126 | met |
| SNDR at fin = 127/4096 fs, 200 MS/s (model) | at least 32 | 32.01 | dB | ff_hot sample 5 | 32.01 | 35.42 | met |
| SNDR at fin = 127/4096 fs, 50 MS/s (model) | at least 32 | 32.48 | dB | ff_hot sample 4 | 32.48 | 35.94 | met |
| SNDR at fin = 1999/4096 fs, 200 MS/s (model) | at least 30 | 27.94 | dB | ss_cold sample 2 | 27.94 | 32.97 | missed (stretch) |
| RMS difference of model and transistor transition positions, typical ramp | at most 0.25 | 0.163 | LSB | tt | 0.163 | 0.163 | met |
| Encoder bench mismatches against the reference | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown encoder outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack, slow and fast corners, 5% derate | at least 0 | 0.0647 | ns | tt | 0.0647 | 0.0647 | met |
| Routing violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Single fine bubbles that move the code by more than one | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sigma of the fine zero-crossing positions, no mismatch, extracted core | at most 0.35 | 0.1074 | LSB | tt | 0.1074 | 0.1074 | met |
| SNDR at fin = 127/4096 fs, 200 MS/s, no mismatch (model) | at least 32 | 36.9 | dB | tt | 36.9 | 36.9 | met |
| SINAD difference of model and transistors, 63/128 fs sine at 200 MS/s | at most 1.5 | 1.83 | dB | tt | 1.83 | 1.83 | missed |
| SINAD of a 128-sample sine at 63/128 fs, 200 MS/s (transistors) | at least 30 | 31.4 | dB | tt | 31.4 | 31.4 | met |
