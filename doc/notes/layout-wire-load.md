# Folding core layout: extracted load on the folder outputs

## 1 Finding

The schematic of folding_core carries wire estimates of 40 fF on each folder output (ph0, ph4, ph8 and ph12, both sides) and 15 fF on each interpolated phase. The extracted core carries 161 to 191 fF on the folder outputs and 7.4 to 12 fF on the interpolated phases, with input pairs of 56/0.25 um. The figures are sums of the Magic-extracted capacitors in build/extracted/folding_core.spice, written by `signoff extract build/layout/folding_core.toml folding_core`. The pex check of `signoff run build/layout/folding_core.toml -j 2` gives 4.30 pF of wiring over all nets.

The table below splits the load of the folder outputs in the final drawing.

| Part | ph0 | ph4 | ph8 | ph12 |
|---|---|---|---|---|
| Total, fF | 183 to 191 | 169 to 172 | 161 to 167 | 164 to 172 |
| To vssa, fF | 82 to 96 | 59 | 65 to 71 | 82 to 83 |
| To the pair sources of the same folder, fF | 68 | 64 to 65 | 59 to 60 | 53 |
| Between p and n, fF | 9.1 | 5.7 | 7.3 | 10.1 |

The configuration build/layout/folding_core.toml used here is a copy of signoff/folding_core.toml whose folding_core schematic has the wire-estimate capacitors removed, because LVS refuses them.

## 2 Cause

About a third of the load couples to the pair sources of the same folder. The generator draws the drain and source strips of each 28 um input-pair finger in metal1, 0.31 um apart, which is the likely cause. That coupling lies inside the devices and is not part of the BSIM model. It was not split further from the stubs and tracks. Each folder output also reaches three rows (pairs, loads and interpolator) through tracks that run the width of the core, because the tails and loads are interleaved by folder.

## 3 Coupling between p and n

The metal4 spines of a phase's p and n sides were first placed 0.6 um apart, which gave 33 fF between ph0p and ph0n (input pairs of 40/0.25 um). At 1.5 um it was 21.5 fF. The spine of one side is now kept at least 8 um from its partner's, which left 5.6 to 10 fF and added about 10 fF to ground through longer tracks. In differential mode the coupling counts twice, so the trade lowers the differential load.

## 4 Effect

The crossings testbench is a slow ramp, so the extra load does not move its figures. At tt with no mismatch it gave zc_sigma_lsb = 0.1417 on the extracted core and 0.1418 on the schematic (`signoff sim ... crossings --corner tt --samples 0 -j 1`, with and without `--schematic`, on the drawing before the partner rule). With 20 mismatch samples at tt the final drawing gave zc_sigma_lsb from 0.137 to 0.263 LSB (`signoff run build/layout/folding_core.toml -j 2`), against 0.35 LSB allowed. The load does slow the settling of the folder outputs in the 2.5 ns hold at 200 MS/s. The 128-sample sine with the extracted core gave 37.17 dB at tt (`signoff sim signoff/tahfoldadc.toml sine_200 --corner tt`), 37.04 dB at ss_cold and 35.09 dB at ss_hot (`signoff sim config/ss_hot.toml sine_200 --corner ss_cold,ss_hot`), against 36.82 dB on the schematic with the wire estimates at tt, so the settling still holds.
