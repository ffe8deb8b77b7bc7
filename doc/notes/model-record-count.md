# Model record one sample too long

## 1 Failure

The first model bench at tt (`signoff sim build/model_dev/x.toml model --corner tt --samples 0 -j 1`, run build/model_dev/m1) failed with "record_200.txt: samples are not 0..4095". The record held 4097 samples.

## 2 Cause

The clock loop of model/tahfold_model.sv ran one cycle more than the samples it takes, and it wrote a line at every strobe after the latency. The extra strobe wrote the code of a sample that was never taken.

## 3 Fix

The loop now stops after the strobe that reads the last sample. The script checks that the record holds exactly the samples 0 to N - 1, which is how the fault was seen.
