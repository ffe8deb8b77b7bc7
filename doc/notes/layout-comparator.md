# Comparator layout: preamp and latch

## 1 Design

The preamp and the latch are each drawn by a script of their own, layout/preamp.py and layout/latch.py, from the kit's unit devices (layout/units.py). Each script states the position of every unit and draws its wiring from hand-written tables, which give the tracks of each channel between two rows and the x position of each metal4 spine. A pin leaves its unit on a metal2 stub to a metal3 track in the channel next to its row, and a net that reaches more than one channel, or is a port, gets a spine. Every port is labelled on its spine in the top cell.

The preamp and the latch's StrongARM core are mirror images about their vertical axis. Every unit on the left stands opposite its partner on the right (xm1 opposite xm2, xrn1 opposite xrp1, xb1n opposite xb2n, and so on), drawn mirrored, so each net of one side sees the same metal as its partner on the other. Two partner nets that span both halves can't share a track level, so they run on two tracks of one length, and every stub of either net reaches across both tracks. A supply track is placed on each side of such a pair wherever the neighbours would otherwise differ. Partner nets that stay on their own side share one level (outn/outp in the preamp's top channel, onb/opb in the latch). In the latch, on and op swap levels at the axis instead (section 1.2).

### 1.1 Preamp

The preamp is 41.8 x 90.2 um. Table 1 gives its rows from the bottom, each as its left half from the outside in. The right half is the mirror image with each device swapped for its partner.

| Row | Units | Left half | Whole row |
|---|---|---|---|
| tail | xt0 to xt3, each cut in two (5/1 um) | dummy, xt1, xt2, xt3, xt0 | fixed sub-unit xt0 in the middle |
| pair | xm1, xm2, each cut in four (6.5/0.5 um) | dummy, xm1, xm2, xm2, xm1 | D A B B A B A A B D |
| cascode | xc1, xc2, each cut in four (4/0.15 um) | as the pair, over it | D A B B A B A A B D |
| load | eight 1.41/24.5 um segments | dummy, xrn1, xrp3, xrp2, xrn0 | n string at positions 1, 4, 6, 7 and p string at 2, 3, 5, 8 |
| switch | xsn, xsp (8/0.15 um) | dummy, xsn | D xsn xsp D |

The pair, the cascodes and both load strings each have their centroid on the axis. xrn0 and xrp0, which carry the outputs, stand either side of the axis. Every matched row ends in a dummy at both sides, tied off on metal1 to its guard ring. Each row's guard rings are joined by one metal1 strap, which reaches the supply spines at both edges.

### 1.2 Latch

The latch is 44.8 x 54.7 um. Table 2 gives its rows from the bottom. The three rows of the StrongARM core are given as their left half from the outside in, and the right half is the mirror image with each device swapped for its partner. The two rows of the set-reset latch and output stage have no partner and are given whole, from the left.

| Row | Units | Order |
|---|---|---|
| pair | xm1, xm2 cut in four (2.5/0.2 um), xm0 cut in two (6/0.15 um) | dummy, xm1, xm2, xm2, xm1, xm0 (left half) |
| NMOS cross pair | xm3, xm4 cut in four (1.5/0.15 um), xb1n | xb1n, dummy, xm3, xm4, xm4, xm3 (left half) |
| PMOS cross pair | xm5, xm6 cut in four (1.5/0.15 um), xr1, xr3, xb1p | xr3, xr1, xb1p, dummy, xm5, xm6, xm6, xm5 (left half) |
| NOR, NMOS | xa3n, xa4n, xc3n, xc4n, xo2n, xo3n cut in two | xa4n, xa3n, xc3n, xc4n, xo2n, xo3n, xo3n |
| NOR, PMOS | xa1p, xa2p, xc1p, xc2p, xo1p cut in two | xa1p, xa2p, xc2p, xc1p, xo1p, xo1p |

The input pair and both cross pairs run A B B A B A A B, so each pair has its centroid on the axis and the on half of the core is the mirror image of the op half. The three core rows stand on one pitch of 2.55 um. Each column of the two cross-pair rows holds the same nets (xm3 under xm5, xm4 under xm6, xb1n under xb1p), so a stub from one of them meets a stub from the other only where both carry one net, and each on or op stub runs straight from its NMOS pin to the PMOS pin above it. Below the NMOS cross pair, a pair-row stub shares its column only with a source stub, and the tail and vssa tracks lie below the xp and xn tracks that those source stubs reach. The NMOS cross pair's sources go down past the gates to xp and xn, and the PMOS cross pair's sources go up past the gates to a vdda track above the row, where each source stub also takes the unit's guard ring through a via. The gates of the reset switches go up to a clk track there as well. The channel between the cross pairs thus holds three levels: on and op on the outer two, and onb, opb, xp and xn on the middle one, where xp and xn lie beyond the ends of on and op.

On one level each, on and op would see different neighbours, and the first such drawing left 0.25 fF between them (section 4.12). They swap levels at the axis instead. on runs on the lower level left of the axis and on the upper level right of it, and op the other way round. on changes level through a metal2 jog 0.6 um left of the axis, and op passes under it on metal1, from its gate stub 2.55 um left of the axis to a point 0.5 um right of it. This crossover is the only part of the core that is not mirrored. The tail device xm0 stands in the middle of the pair row, so clk needs only a short track below the pair, and one clk spine on the axis joins it to the reset gates' track above the PMOS row.

The set-reset latch and the output stage stand above the core, without copies. xo1p and xo3n are cut in two to keep those rows low. Every matched row ends in a dummy at both sides, tied off on metal1 to its guard ring, and the guard rings of every row but the PMOS cross pair are joined by one metal1 strap a row.

## 2 Results

### 2.1 Checks

`signoff run signoff/latch.toml -j 1` passed lock, DRC, LVS and pex for the latch, and its one row is open (section 2.3), so the verdict is SIGNOFF OPEN. `signoff run signoff/folding_core.toml --only drc,lvs,pex -j 2` passed DRC, LVS and pex on all four cells of that configuration, the preamp among them. Table 3 gives the figures of those runs. The extracted wiring is the sum of every capacitor in the extracted netlist, and the former latch is the drawing of commit e6391aa.

| Cell | Size | Area | Extracted wiring |
|---|---|---|---|
| preamp | 41.8 x 90.2 um | 3769.9 um^2 | 204.7 fF |
| latch | 44.8 x 54.7 um | 2451.5 um^2 | 237.3 fF |
| former latch | 42.8 x 61.6 um | 2637.3 um^2 | 268.5 fF |

### 2.2 Extracted capacitance

Table 4 gives the preamp's outputs. Each figure in it and in Table 5 is the sum of the Magic-extracted capacitors of one net in build/extracted/CELL.spice, written by `signoff extract signoff/folding_core.toml preamp` and `signoff extract signoff/latch.toml latch`. The former preamp is the drawing of commit 9539836, extracted by the same command.

| Net | Former preamp | Preamp now |
|---|---|---|
| outp | 22.91 fF | 18.00 fF |
| outn | 20.04 fF | 18.01 fF |
| outp to outn | 0.40 fF | 3.20 fF |

Table 5 gives the latch's nets, now and in the former drawing of commit e6391aa. The former latch schematic carried wire estimates of 1.5 to 3 fF on its internal nets.

| Nets | Former drawing | Drawn latch |
|---|---|---|
| inp, inn | 13.01, 13.01 fF | 12.28, 12.28 fF |
| xp, xn | 22.04, 22.06 fF | 20.94, 20.96 fF |
| on, op | 28.77, 28.80 fF | 20.61, 20.81 fF |
| onb, opb | 12.59, 17.09 fF | 10.08, 15.78 fF |
| x, y | 19.53, 15.41 fF | 18.76, 14.03 fF |
| clk, tail, q | 15.08, 20.75, 9.67 fF | 17.44, 21.90, 11.82 fF |

The aim of 5 to 8 fF on on, op, xp and xn is not reached. Of the 20.6 fF on on, 5.3 fF go to vssa, 5.7 fF to vdda, 5.6 fF to op, 2.0 fF to onb and opb and 1.8 fF to xp and xn. The coupling to op stayed at 5.4 to 5.7 fF in the drawings of section 3 that cut the pairs in four, with or without a vdda track between on and op, so it is thought to lie in the units and in the stubs rather than in the tracks. Each stub runs the height of the channel and, for a gate, the height of its unit, about 1 um from a stub of the other net. Shorter rows gave less, but not equal on and op (section 3). op carries 0.20 fF more than on. It has 0.27 fF more to vssa, most likely from its metal1 crossover, and 0.07 fF less to clk, whose spine on the axis crosses on's upper track but only the end of op's lower one. clk rose from 15.1 to 17.4 fF. xp and xn lost only 1.1 fF, because their tracks below the NMOS cross pair run out to spines at the edges, where the resets xr3 and xr4 stand. onb, opb, x and y differ because opb also drives xo3n and the NOR gates cross over. The preamp's outputs carry 4.5 fF each for the wire to the latch, in cells/comparator.spice, and that estimate of about 50 um of metal3 was kept, since the new latch is of about the former size and has its input spines at the same place.

### 2.3 Row of the latch

The row decision_1mv takes the latch alone, 1 mV on its inputs through one preamp load segment each, a strobe with 150 ps edges through 50 ohm and the encoder's input on q, and gives the time from the strobe at mid-supply to q at mid-supply, the worse of a rising and a falling q (benches/latch_alone.sp). The limit is the latch's 300 ps of the architecture (section 4). Table 6 gives the figures from `signoff run signoff/latch.toml -j 1` for the drawn latch and, in the earlier run, for the former drawing, and those of the former latch schematic with its wire estimates from `signoff sim signoff/latch.toml latch_alone --corner tt,ss_cold,ff_hot --schematic`.

| Corner | Drawn latch | Former drawing | Former schematic |
|---|---|---|---|
| tt | 464.1 ps (rising q), 452.1 ps falling | 552.0 ps (falling q), 477.5 ps rising | 272.7 ps |
| ss_cold | 744.6 ps (rising q), 726.0 ps falling | 1156.8 ps (falling q), 814.0 ps rising | 422.3 ps |
| ff_hot | 353.0 ps (rising q), 349.5 ps falling | 360.4 ps (falling q), 347.4 ps rising | 257.6 ps |

The row misses at every corner and stays listed in signoff/pending. The drawn latch includes a PMOS cross pair widened from 2 to 6 um (section 3.2). On drawing 7 of Table 9 that change took the row from 504.1, 947.7 and 344.0 ps to 480.0, 809.4 and 366.7 ps at tt, ss_cold and ff_hot. The rising and falling q of the drawn latch now lie within 19 ps of each other at every corner, where the former drawing had 74 ps at tt and 343 ps at ss_cold between them (section 4.10). A run of the bench's ss_cold deck with the former sizes and on, op, xp and xn saved shows xp and xn at ground about 250 ps after the strobe, and on and op then held near 0.78 V for about 500 ps while they separate. The decision at ss_cold is thus set by the cross-coupled pair's slow regeneration from that common mode, which the tail and the wiring change little (section 3.2).

### 2.4 Comparator

Table 7 compares the comparator testbenches before and after. The earlier figures are those of the design notes "Latch decision with its source, strobe wire and internal wiring" and "Latch decision at 1 mV fails at ff_hot". The column "Preamp drawn" ran the drawn preamp with the former latch schematic (cells/latch.spice of commit 9539836 and no latch layout key, in a scratch copy of this branch). The column "Preamp and latch drawn" runs both cells extracted with the former latch drawing, and the last column with the present one. The commands are `signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt --samples 0` and `signoff sim signoff/tahfoldadc.toml latch_decision --corner CORNER`, and `signoff sim config/ss_hot.toml latch_decision --corner ss_hot`. The last column comes from `signoff sim signoff/tahfoldadc.toml latch_decision --corner tt,ss_cold -j 2` and `signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt --samples 0`. Its run at ss_cold found no recovery decision, which voids the run for signoff, so its ss_cold figures are read from the run's log. latch_decision was not rerun at ff_hot and ss_hot.

| Figure | Earlier | Preamp drawn | Preamp and latch drawn | Latch redrawn |
|---|---|---|---|---|
| offset_200_mv, tt, no mismatch | -0.99 | 0.00 | -0.124 | 0.000 |
| offset_50_mv, tt, no mismatch | | 0.00 | -0.124 | 0.000 |
| hysteresis_200_mv, tt | | 0.247 | 0.000 | 0.247 |
| preamp_gain_200 / preamp_gain_50, tt | 7.12 / 8.94 | 6.781 / 8.441 | 6.781 / 8.441 | 6.781 / 8.441 |
| kickback_mv, tt | 3.79 | 3.56 | 2.80 | 2.97 |
| decision_ps, tt | 264.4 | 204.2 | 395.3 | 372.2 |
| decision_ps, ss_cold | 325.4 | 282.8 | 575.7 | 548.7 |
| decision_ps, ff_hot | no decision at 1 mV | | 284.0 | not run |
| decision_ps, ss_hot | 327.3 | | 564.7 | not run |
| retrack_margin_ps, tt / ss_cold | 122.5 / 155.8 | 182.7 / 198.4 | -39.7 / -135.4 | -22.0 / -123.6 |
| retrack_margin_ps, ff_hot / ss_hot | | | 17.6 / -118.1 | not run |
| strobe_edge_ps, tt / ss_cold | | 154.7 / 187.2 | 235.5 / 290.5 | 247.5 / 306.0 |
| latch_ua, tt | | 36.4 | 64.9 | 61.6 |
| clock_driver_ua, tt | | 961 | 1076 | 1282 |

The offset's step is 0.247 mV, so both offsets of the drawn cells lie within one step of zero. The comparator_offset runs of the column "Preamp drawn" came before the preamp outputs gained their 4.5 fF wire estimates. The symmetric preamp alone brought the decision at ss_cold within 300 ps, and at ff_hot the drawn cells now decide at 1 mV, in 284.0 ps. The drawn latch doubles the decision time at tt and ss_cold. Its extracted wiring puts about 10 times the estimated capacitance on on and op, and its 19 copies on clk_latch slow the strobe edge from 155 to 236 ps at tt. At tt, ss_cold and ss_hot q now settles after the track_hold retracks, and at ss_cold and ss_hot the 1 mV strobe that follows the -200 mV one gives no decision. The redrawn latch takes 23 ps off the decision at tt and 27 ps at ss_cold, and q still settles after the retrack, by 22 ps at tt and 124 ps at ss_cold. Its clk carries 17.4 fF against 15.1 fF, and the strobe edge is 12 ps slower at tt and 16 ps at ss_cold. The clock driver draws 1282 uA at tt against 1076 uA, which was not looked into. The hysteresis of 0.247 mV is one step of the offset search, as with the preamp drawn alone. With mismatch, `signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt --samples 5 -j 2` gave an offset sigma of 1.79 mV at 200 MS/s and 1.47 mV at 50 MS/s (samples from -2.35 to 2.10 mV and from -2.10 to 1.61 mV), against 1.27 and 1.50 mV in the design note "Folding core: phase residue at the strobe near Nyquist". The extracted latch lists its devices in another order, so the two runs draw different silicon, and five samples can't tell the two sigmas apart. A run of more samples was not made.

The converter still converts a coarse ramp with both cells drawn in their former drawing. `signoff sim signoff/tahfoldadc.toml short_200 --corner tt,ss_cold -j 2`, read by `python3 -m tahfold.ramp RUN/ramp.txt --period 5e-9 --cycles 10`, gave a largest code error of 1 LSB and no code reversal over its 10 samples of 6 LSB steps at both corners, and 15.18 mW at tt and 13.54 mW at ss_cold. The 256-sample ramp, `signoff sim signoff/tahfoldadc.toml ramp_200 --corner tt,ss_cold -j 2`, gave no missing code, no reversal, a largest DNL of 0.25 LSB and a largest code error of 1 LSB at both corners, and 14.56 mW at tt and 12.98 mW at ss_cold, against 13.73 and 12.34 mW in the README's results. The sines, the 50 MS/s ramp and the other corners were not run with that drawing, and none of these runs was repeated with the redrawn latch.

## 3 Attempts on the latch

### 3.1 Drawings

The former drawing came from the seven attempts of Table 8. Each kept the cell's symmetry, DRC and LVS, and gave the figures shown with `signoff sim signoff/tahfoldadc.toml latch_decision --corner tt`, and `--corner tt,ss_cold` for the first and the last three.

| Drawing | on, op | decision_ps |
|---|---|---|
| Gates and pins on opposite sides, on and op in four channels | 48.7, 48.5 fF | 493.9 at tt, 761.0 at ss_cold |
| Every pin away from the gates, rows facing in pairs | 46.0 fF | 509.6 |
| PMOS cross-pair row lined up at its pins, tail cut in four, narrower margins | 40.7 fF | 468.9 |
| Resets and buffers moved to the axis | 36.0 fF | 442.4 |
| on and op shielded from onb and opb | 41.05 fF | 436.8 at tt, 658.4 at ss_cold |
| Both cross pairs facing one channel on one pitch | 32.17 fF | 411.6 at tt, 603.2 at ss_cold |
| NMOS cross pair's sources down to the pair's drains (kept) | 28.77 fF | 395.3 at tt, 575.7 at ss_cold |

The fourth drawing gave a comparator offset of -0.124 mV (comparator_offset at tt), but the latch alone did not decide at 1 mV at tt and took 566.3 ps at 2 mV, because on and op coupled unequally to onb and opb (1.12 and 0.34 fF against 0.43 and 1.21 fF), whose loads differ. The shields of the fifth drawing made those couplings equal and let the latch decide at 1 mV (599.3 ps at tt, and no decision at ss_cold), at the cost of 5 fF on on and op. The sixth drawing joins both cross pairs in one channel, which takes one track and one spine off each of on and op (576.8 ps at tt and 1312.8 ps at ss_cold on the latch alone). The kept drawing also takes the second track off xp and xn, which leaves 22.04 fF on them. A drawing with the input pair and both cross pairs uncut, which gives up their common centroid and was not kept, put 23.4 fF on on and op, and the latch alone took 461.9 ps at 1 mV at tt. The schematic with every matched device cut as drawn and the former wire estimates gave 291.0 ps at tt and 475.5 ps at ss_cold on the same bench. Cutting the devices therefore costs 7 to 13%, and the rest comes from the metal that every unit's own guard ring and the channel wiring add.

The present drawing came from the attempts of Table 9, which aimed at short on, op, xp and xn. Each passed DRC and LVS. The capacitances are from `signoff extract signoff/latch.toml latch`, and the decision times from `signoff run signoff/latch.toml -j 1` or `signoff sim signoff/latch.toml latch_alone` at the corners shown, or, where marked, from ngspice on the tt deck that signoff wrote, with the extracted netlist of that drawing in place.

| Drawing | on, op | xp, xn | decision_1mv, tt / ss_cold / ff_hot |
|---|---|---|---|
| 1. Pairs cut in two (D A B B A D), PMOS sources up past the gates, three levels between the cross pairs | 13.01, 14.30 fF | 14.03, 13.82 fF | no decision at any corner |
| 2. As 1, xp and xn spines at the edges, tracks covering their partner's mirrored extent | 12.77, 13.15 fF | 13.86, 13.34 fF | no decision at tt and ss_cold |
| 3. As 2, inputs moved back below xp and xn | 12.77, 13.15 fF | 13.73, 13.28 fF | no decision at tt (hand run) |
| 4. Pairs cut in four (A B B A B A A B), on and op on one level each | 19.57, 19.32 fF | 19.95, 19.97 fF | no decision at any corner, nor at tt with the inputs below xp and xn (hand run) |
| 5. As 4, vdda tracks beside on and op | 25.03, 25.03 fF | 20.48, 20.50 fF | 507.7 / 909.2 / 353.4 ps |
| 6. As 4, on and op swapping levels at the axis, one clk spine at 1.75 um | 19.09, 19.29 fF | 19.84, 19.87 fF | not run (clk 0.26 fF to on, 0.38 fF to op) |
| 7. As 6, clk spines at both edges | 18.92, 19.05 fF | 19.90, 19.92 fF | 504.1 / 947.7 / 344.0 ps |
| 8. As 7 with the PMOS cross pair at 6 um (section 3.2), xm0 in the middle of the pair row, one clk spine on the axis, op crossing under on in metal1 (kept) | 20.61, 20.81 fF | 20.94, 20.96 fF | 464.1 / 744.6 / 353.0 ps |

Drawings 1 to 3 cut each pair in two as A B B A, which can't make the on half the mirror image of the op half. on takes the outer drains and the inner gates, and op the inner drains and the outer gates, so their couplings differ (on 1.19 fF to xp against op 1.10 fF to xn, inp 1.14 fF to xp against inn 1.19 fF to xn, in drawing 2), and no drawing of this kind decided at 1 mV. Drawing 4 is mirrored but leaves on and op 0.25 fF apart (section 4.12), and drawing 5 costs 6 fF on each for its shields. Drawing 7 put 27.6 fF on clk, against 15.1 fF before, and slowed the strobe edge in the converter (section 4.14). Drawing 8 takes clk back to 17.4 fF. Its figures come from `signoff run signoff/latch.toml -j 1` (Table 6), and those of drawing 8 with the former sizes were not run.

### 3.2 Sizes

A 1 mV decision within 300 ps needs about the former schematic's speed, and even that missed at ss_cold (422.3 ps). Table 10 gives the changes of sizes that were tried on drawing 7, each with `signoff extract signoff/latch.toml latch` and `signoff sim signoff/latch.toml latch_alone --corner tt,ss_cold -j 2`. Every change was drawn by the same script, which takes its sizes from cells/latch.spice.

| Change in cells/latch.spice | tt | ss_cold |
|---|---|---|
| None | 504.1 ps | 947.7 ps |
| Tail xm0 from 12 to 24 um, cut in four | 485.9 ps | 953.1 ps |
| Both cross pairs doubled (xm3, xm4 12 um, xm5, xm6 4 um) | 485.7 ps | 976.2 ps |
| PMOS cross pair xm5, xm6 from 2 to 6 um (kept) | 480.0 ps | 809.4 ps |
| PMOS cross pair xm5, xm6 from 2 to 10 um | 488.1 ps | 875.0 ps |
| PMOS cross pair at 6 um and NMOS cross pair at 12 um | 480.6 ps | no decision at 1 mV |

Only the wider PMOS pair helped at ss_cold, by raising the common mode at which on and op regenerate (section 2.3). No drawing and no size tried here meets 300 ps, and the row stays open (signoff/pending) with its best figure of 744.6 ps at ss_cold, from drawing 8. A faster comparator needs a different latch for its real wiring, or retrack timing with more room, neither of which this work made.

## 4 Failures on the way

### 4.1 Preamp outputs shorted

The first preamp failed LVS with outp and outn shorted. The two tracks of a partner pair had been given one length, and the script did this for the shared level of the top channel too, where outn and outp lie end to end, so each track ran over the other. Tracks on a shared level now keep their own length.

### 4.2 Preamp pair twice its width

LVS then gave xm1 and xm2 a width of 52 um against 26 um. Each half of the row held both devices cut in two, so each device had four halves. The pair and cascodes are now cut in four.

### 4.3 Preamp vias off the grid

DRC failed via.1a_b, m2.5 and via2.1a_b in KLayout and met2.5 in Magic. A resistor head's centre lies on a 2.5 nm grid, so the via and its pads snapped to different sides of it. Every via centre is now snapped first. Two via2 cuts of midp also stood 0.06 um apart, where a switch's drain stub fell beside a load stub, and the switches now sit 5 um apart.

### 4.4 Preamp outputs unequal

The first clean preamp gave outp 16.12 fF and outn 17.30 fF, with 6.50 and 7.79 fF to vssa. A vssa track lay beside outn in the middle channel, and outp had none. A second vssa track above outp gave 18.00 and 18.01 fF.

### 4.5 Latch internal nets shorted

The first latch failed LVS with xp and xn shorted, for the same reason as in section 4.1. The latch's script got the same fix.

### 4.6 Latch PMOS units abutted

With abutted PMOS units DRC failed nsdm.1 in 68 places. The generator's n+ implant rings of two abutted units stand 0.11 um apart, and two nwells closer than 1.27 um must merge. The PMOS units now stand 0.3 um apart under one nwell rectangle a row.

### 4.7 Latch gate jogs and ring stubs

The first gate jogs ended at the centre of the stub in the gap and left a metal2 sliver (m2.1 in 29 places), so each jog now reaches across the stub. Ring stubs of the unstrapped row then stood 0.14 um from the source stubs of the same net and overlapped their via2 cuts, so each ring now joins its unit's source stub below the source via.

### 4.8 Latch offset from the buffer outputs

Section 3 describes the offset of the fourth drawing and its fix.

### 4.9 Unequal xp and xn in the sixth drawing

The first cut of the sixth drawing gave xp 28.66 fF and xn 28.48 fF. xp and xn lay between two levels of onb and opb, the lower one from xb1n and the upper one from xb1p, and the two onb tracks ended at different units. The latch alone then decided at 1 mV in 547.5 ps rising and 512.6 ps falling at tt. Equal lengths for the two tracks of one net gave 28.72 and 28.75 fF. The onb and opb tracks now lie below the xp and xn tracks, away from every StrongARM track.

### 4.10 Rising and falling decisions of the latch alone

On the latch alone at 1 mV the falling q comes 74 ps later than the rising q at tt and 343 ps later at ss_cold, although every coupling of on, op, xp and xn to another net is equal on both sides within 0.03 fF. opb also drives xo3n, so it carries 17.1 fF against 12.6 fF on onb, and the two buffer outputs feed back into on and op at different times through their equal couplings (0.77 fF each). The former schematic shows 5.6 ps between its two edges on the same bench. Not mended. It comes to about 0.1 mV at the comparator input, through the preamp's gain of 6.8. In the present drawing, where op carries 0.20 fF more than on, the two edges lie within 19 ps of each other at every corner (section 2.3).

### 4.11 Latch inputs under the cross pair's gates

Drawings 1 and 2 of Table 9 put inp and inn on the top levels of the channel below the NMOS cross pair, under that row's gate jogs. In the first cut of drawing 4 this gave inn 0.42 fF to on and op against 0.09 fF on inp, so the inputs saw on and op fall unequally during evaluation. The inputs now lie below xp and xn with a vssa track above them, as in the former drawing, and their couplings agree within 0.02 fF. This alone did not bring back a decision at 1 mV (drawings 3 and 4).

### 4.12 on and op on one level each

Drawing 4 gave on and op one track each, on two levels of the channel between the cross pairs. They differed by 0.25 fF, and the level next to the NMOS row carried the smaller net whichever of the two lay there (19.32 against 19.57 fF). The latch alone then gave no decision at 1 mV at tt. vdda tracks either side of both nets made them equal at 25.03 fF (drawing 5), and the crossover at the axis of drawings 6 to 8 makes them swap levels instead.

### 4.13 clk beside the crossover

With one clk spine 1.75 um right of the axis, next to op's metal4 crossover, clk coupled 0.26 fF to on and 0.38 fF to op (drawing 6). Two spines 2.75 um either side left 0.41 and 0.57 fF. Spines at both edges brought the two within 0.01 fF (drawing 7).

### 4.14 Strobe edge with clk at the edges

`signoff sim signoff/tahfoldadc.toml latch_decision --corner tt,ss_cold -j 2` on drawing 7 with the 6 um PMOS pair gave strobe_edge_ps 302.9 at tt and 377.4 at ss_cold, against 235.5 and 290.5 with the former drawing, and retrack_margin_ps -49.8 and -162.7 (decision_ps 378.5 and 560.5). Each latch carried 27.6 fF on clk, from two spines 0.5 um from the vssa spines and a track below the pair that reached them. Drawing 8 moves xm0 to the middle of the pair row and clk to one spine on the axis, with op's crossover in metal1 under it.

### 4.15 NOR channel metal3 spacing

The first cut of drawing 1 failed DRC m3.2 (KLayout, 2 places) and met3.2 (Magic, 20 places) in the channel between the NOR rows, where onb and opb share a level and their tracks ended 0.27 um apart. The NOR PMOS row now runs xa1p, xa2p, xc2p, xc1p, which keeps them 1.6 um apart.

### 4.16 Crossover pad on a drain stub

The first cut of drawing 8 failed LVS with on and op shorted. The via stack at the start of op's metal1 crossover, 1.7 um left of the axis, put a metal2 pad over on's drain stub 1.5 um left of it. The crossover now starts on op's own gate stub, 2.55 um left of the axis.

### 4.17 Tail drawn at half its width

The first try of a 24 um tail failed LVS (W=12 in the layout), because the pair row placed one xm0 unit a side whatever its count. The row then held two a side. A `signoff sim` run made before `signoff extract` had reported the previous drawing's figures, so every size of section 3.2 was extracted first.
