# Clock driver layout: retrack delay after extraction

## 1 Failure

The first drawing of the clock_driver passed DRC and LVS, and `signoff sim signoff/clock_driver.toml clock_driver_block --corner tt,ss_cold,ff_hot` gave a retrack delay (clk_latch rising to clk_th rising, at half supply) of 626.1 / 783.6 / 534.2 ps against 397.2 / 484.2 / 344.4 ps on the schematic (`--schematic`). The row allows 400 ps, so ss_cold misses on the schematic as well.

## 2 Cause

The retrack runs through the long-channel delay line (1/0.35 and 2/0.35 um inverters), whose nets carry a few femtofarads of gate load each, so a few femtofarads of extracted wiring slow them most. Stage delays at tt, from a copy of the testbench that also saves the inner nets, are given below in ps.

| Stage | Schematic | First drawing | Last drawing |
|---|---|---|---|
| clk to clkb | 31 | 45 | 37 |
| clkb to ck | 49 | 73 | 65 |
| ck to d1 | 59 | 111 | 95 |
| d1 to dly | 198 | 329 | 267 |
| dly to na | 74 | 104 | 94 |
| na to pt | 69 | 92 | 87 |
| pt to ptb | 59 | 69 | 72 |
| ptb to clk_th | 63 | 70 | 72 |

The first drawing put the gate bands outside the rows and joined every net by a metal4 jumper across the whole block, which gave d1 10.1 fF and dly 11.1 fF in the extraction.

## 3 Attempts

The table below lists the layout attempts, with the figures of `signoff sim signoff/clock_driver.toml clock_driver_block --corner tt,ss_cold,ff_hot`.

| Attempt | Size | retrack_delay_ps, tt / ss_cold / ff_hot | d1, dly |
|---|---|---|---|
| Gate bands outside the rows, metal4 jumpers | 78.3 x 40.8 um | 626.1 / 783.6 / 534.2 | 10.1, 11.1 fF |
| Both rows turned toward one channel, 1.0 um between units | 95.0 x 36.7 um | 540.3 / 669.6 / 463.8 | 5.5, 6.3 fF |
| Same, 0.6 um between units | 83.4 x 36.7 um | 540.0 / 669.4 / 463.5 | 5.5, 6.3 fF |

The third attempt shortened every track by about 12% and moved the delay by under 1 ps, so what remains lies in the units themselves: the strips and gate contacts of the kit's cells, which the extraction counts on top of the junction areas of the schematic. The layout cannot recover the retrack, so the fourth attempt changed the circuit. Both delay-line inverters were widened from 1 and 2 um to 2.2 and 4.4 um, which brings the drawn retrack back to the schematic's former timing. The table below gives the figures of `signoff sim signoff/clock_driver.toml clock_driver_block --corner tt,ss_cold,ff_hot` for each size, drawn and with `--schematic`.

| Attempt | retrack_delay_ps drawn, tt / ss_cold / ff_hot | Same, schematic | strobe_delay_ps drawn, tt |
|---|---|---|---|
| Third drawing, delay line 1 and 2 um | 540.0 / 669.4 / 463.5 | 397.2 / 484.2 / 344.4 | 248.8 |
| Delay line 2 and 4 um | 406.6 / 488.4 / 359.2 | not run | not run |
| Delay line 2.2 and 4.4 um | 393.7 / 471.4 / 349.1 | 302.8 / 355.3 / 272.4 | 256.9 |

The wider delay line loads ck a little more, so the strobe comes 8 ps later at tt. `signoff sim signoff/tahfoldadc.toml latch_decision --corner tt,ss_cold` and `signoff sim config/ss_hot.toml latch_decision --corner ss_hot`, with both blocks drawn, then gave the figures below. The margin is the time from the latch's decision to the retrack.

| Corner | decision_ps | retrack_delay_ps | retrack_margin_ps |
|---|---|---|---|
| tt | 262.0 | 387.2 | 125.2 |
| ss_cold | 325.6 | 473.5 | 147.8 |
| ss_hot | 327.5 | 482.1 | 154.6 |

With the 1 and 2 um delay line the same runs gave margins of 271.0 ps at tt and 345.8 ps at ss_cold, so the track window was 140 to 190 ps shorter than intended.

## 4 Status

The row is still missed at ss_cold, by 71 ps, as the schematic of the former sizes missed it by 84 ps. It is listed in signoff/pending. The schematic of the clock_driver now retracks earlier than the drawn block (302.8 ps at tt), so testbenches that take the clock_driver from its schematic, such as the track_hold's own, track about 90 ps longer than the converter does.
