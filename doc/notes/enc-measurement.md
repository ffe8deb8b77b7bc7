# Ramp and sine measurement

## 1 Sampling

The ramp and sine benches write a wrdata table (wr_singlescale, wr_vecnames) with the columns time, v(clk), v(vinp), v(vreflp), v(vrefhp) and v(d0) to v(d5). tahfold/measure.py turns it into samples. Sample n is taken where v(clk) falls through half of its swing for the n-th time, and its input is v(vinp) at that instant. Its code is read from d0 to d5 half a period after falling edge n + latency (2 by default), which lies in the middle of the window in which d is stable.

The first 3 samples are warm-up and are dropped, because reset is low and the encoder pipeline still holds its cleared registers there. The next --cycles (ramp) or --samples (sine) samples are used, and a table that holds fewer fails.

The output levels are the lowest and highest values found in d0 to d5 over the whole table. A level within 25% of the swing from either end reads as 0 or 1. Any other level at a read instant fails, as does a swing below 0.5 V.

## 2 Figures

The figures and their rules are listed in the following table.

| Figure | Rule |
|---|---|
| missing_codes | Codes 0 to 63 with no hit |
| code_reversals | Samples whose code is below the previous one |
| dnl_max_lsb | Largest \|hits / (cycles / 64) - 1\| over codes 1 to 62 |
| code_error_max_lsb | Largest \|code - ideal code\|, ideal = clamp(floor((vin - vrefl) / ((vrefh - vrefl) / 64)), 0, 63), with vrefl and vrefh read at the same instant |
| samples | Samples used |
| sinad_db | 10 log10 of tone power over the power of every other bin except DC, coherent record, no window |
| enob | (sinad_db - 1.76) / 6.02 |

With 256 ramp samples each code gets 4 hits, so DNL is resolved to 0.25 LSB.

## 3 Commands

The post scripts are called as follows. Both exit non-zero with a message on a missing, truncated or garbled table, too few clock edges or samples, a period that differs from --period by more than 5%, and an undefined output level.

    python3 -m tahfold.ramp FILE --period SECONDS [--cycles 256] [--latency 2] [--plot PNG] [--histogram CSV]
    python3 -m tahfold.sine FILE --period SECONDS --samples 128 --bin 5 [--latency 2]

## 4 Tests

The tests in tests/test_measure.py, tests/test_ramp.py and tests/test_sine.py run with `python3 -m pytest -q tests`. The ramp and sine tests write synthetic bench tables into a temporary folder. The known answers are listed in the following table.

| Case | Expected |
|---|---|
| Ideal 256-sample ramp | 0 missing, 0 reversals, DNL 0, code error 0 |
| Code 20 read as 21 | 1 missing, DNL 1.0, code error 1 |
| d0 and d1 exchanged on a ramp | 16 reversals, code error 1 |
| Hits 7, 2, 3 and 1, 6, 5 on codes 10 to 12 | DNL 0.75 in both orders |
| Ideal 6-bit quantiser, 128 samples, bin 5 | SINAD within 1 dB of 37.9 dB, ENOB 6.0 ± 0.17 |
| d0 and d1 exchanged on that sine | SINAD below 32 dB |
| Tone of 20 with a third harmonic of 2 | SINAD 20.0 dB |
| Tone of 20 with a Nyquist tone of 2 | SINAD 17.0 dB |

These three files hold 53 tests, and a run of `python3 -m pytest -q tests` gave 61 passed, 0 failed (with the 8 tests of the wrdata reader).
