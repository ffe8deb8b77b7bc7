<!-- written by tahfold.datasheet from sign-off run build/signoff/tahfoldadc/spec (signoff 1.6c, verdict PASS, logs of 2026-12-21 14:39 UTC, inputs d9c7223b59a2) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Missing codes, 200 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Missing codes, 50 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Code reversals, 200 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Code reversals, 50 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest \|DNL\|, 200 MS/s ramp, 0.25 LSB resolution | at most 0.5 | 0.25 | LSB | tt | 0.25 | 0.25 | met on the schematic |
| Analog supply power at 200 MS/s | at most 18 | 12.997 | mW | tt | 12.997 | 12.997 | met on the schematic |
| Analog supply power at 50 MS/s | at most 5 | 3.4608 | mW | tt | 3.4608 | 3.4608 | met on the schematic |
| SINAD of a 128-sample sine at 200 MS/s, fin = 5/128 fs | at least 32 | 36.72 | dB | tt | 36.72 | 36.72 | met on the schematic |
| Largest code error against the ideal code, 200 MS/s ramp | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Sigma of the fine zero-crossing positions, before trim | at most 0.35 | 0.3104 | LSB | tt sample 3 | 0.1263 | 0.3104 | met |
| Largest fine zero-crossing shift, 50 mVpp 10 MHz on the core supply | at most 0.3 | 0.0421 | LSB | ss_cold sample 17 | 0.0388 | 0.0421 | met |
| SNDR at fin = 127/4096 fs, 200 MS/s (model) | at least 32 | 33.41 | dB | ff_hot sample 3 | 33.41 | 36.92 | met on the schematic |
| SNDR at fin = 127/4096 fs, 50 MS/s (model) | at least 32 | 33.82 | dB | ff_hot sample 3 | 33.82 | 36.76 | met on the schematic |
| SNDR at fin = 1999/4096 fs, 200 MS/s (model) | at least 30 | 32.16 | dB | ff_hot sample 3 | 32.16 | 34.76 | met on the schematic (stretch) |
| RMS difference of model and transistor transition positions, typical ramp | at most 0.25 | 0.141 | LSB | tt | 0.141 | 0.141 | met on the schematic |
| Encoder bench mismatches against the reference | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown encoder outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack, slow and fast corners, 5% derate | at least 0 | 0.0873 | ns | tt | 0.0873 | 0.0873 | met |
| Routing violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Single fine bubbles that move the code by more than one | at most 0 | 0 |  | tt | 0 | 0 | met |
