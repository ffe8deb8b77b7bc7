# Folding core layout: matched placement from two folder cells

## 1 Placement

The folding core is drawn on the shared units module, with no router and no placement from the netlist. layout/folder.py draws folder 0 and the regular folder of folders 1 to 3 as two cells on one frame of rows and channels, and layout/folding_core.py places them side by side, in the order folder 0, 1, 3, 2 from left to right. The interpolator ring lies above the folders, with its end taps (ph0, ph8) over the outer folders and its middle taps (ph4, ph12) over the inner two. The core measures 314.4 x 374.7 um, against 253.5 x 516.7 um for the channel-routed drawing that it replaced.

The rows of folder 0 are listed below from the bottom up. D is a dummy, and p and n are the outp and outn sides of a load. The regular folder differs in three rows, given after the table.

| Row | Unit | Order | Matching |
|---|---|---|---|
| Lower tails | nfet 40/4 um | D 0d 1d 2d 3d cd cc 3c 2c 1c 0c D | mirrored about the folder's centre |
| Upper tails, flipped | nfet 40/4 um | D 0a 1a 2a 3a ca cb 3b 2b 1b 0b D | mirrored about the folder's centre |
| Input pairs | nfet 28/0.25 um, one finger | D 0r 0v 1r 1v ... cr cv cv cr ... 1v 1r 0v 0r D | common centroid of every device |
| Loads of 2 R_L | res_high_po 5.73 x 45.68 um | D p0 n0 n4 p4 D | common centroid |
| Loads of 3 R_L | res_high_po 5.73 x 22.2 um | D p1 n1 n2 D p2 p3 n3 D | common centroid (positions 1, 5, 6 and 2, 3, 7) |
| Speed switches | pfet 20/0.15 um | D sp sn D | end dummies |

In the regular folder the c columns of both tail rows hold the half tails of the centring current instead, two 20/4 um units in each place, the lower half mirrored to the upper half about the folder's centre so that each half keeps its centroid there. The four centre places of the pair row are dummies. A replica row above the pairs holds the over-range pair (one finger on vin between the two fingers on the extension tap), the 7 um switching pair of the upper end, and the upper replica with its majority finger in the middle of its eight minority fingers. It sits 1.45 um left of the folder's centre to keep its gate stubs clear of those of the pairs (design note "Folding core layout: replica row gate stubs on the pairs' stubs").

The four tail sub-units of a pair fill two columns at equal distance from the folder's centre, one sub-unit in each row, so every tail has its centroid on the centre at 200 MS/s. At 50 MS/s only the a sub-units conduct. They lie side by side in the left half of the upper row, so a gradient along x between them is not cancelled, and their matching rests on the size of each sub-unit, as the schematic intends. The input pairs sit on a pitch of half a tail column, so that each pair's sources meet the drains of its tails over the column of its a sub-unit. The 3 R_L row has an inner dummy, because no order of six units gives both strings one centroid.

The ring has four rows of eight 1.41 x 7.8 um units with a dummy at each end: rn0 to rn7, rp0 to rp7 above them, then rn15 to rn8 and rp15 to rp8. Each N row is the mirror image of the P row above it about the horizontal line between the two rows, so rn_i lies under rp_i and a gradient along x scales both strings alike. The units of a row are 33.7 um apart and span from the centre of folder 0 to the centre of folder 2.

Every dummy has all its terminals tied to its guard bar, which is vssa for the NMOS and resistor units and vdda for the PMOS switches.

## 2 Wiring

Each terminal reaches a metal3 track in the channel beside its row through a metal2 stub, and a hand-written table in the script gives the tracks of each channel. Metal1 guard bars run the width of each folder and meet those of the next folder, as do the tracks of vin, nb, nb_x, vdda and speed_b. Metal4 drops take each folder's outputs up to the ring channels and its taps down under the core, where taps 44, 48 and 52, which two folders share, are joined on metal3. The rails and bias lines take their ports at the core's left edge, the ladder taps at the lower ends of their drops and the phases on the resistor heads.

## 3 Figures

The figures of the final drawing are given below.

| Figure | Value | Command |
|---|---|---|
| Size | 314.4 x 374.7 um (1.178e5 um^2 as LVS reports it) | `make layout` |
| Wiring on the folder outputs | wire_max_ff = 142.1 fF on ph12p (192 allowed) | `signoff sim signoff/tahfoldadc.toml folder_wiring` |
| crossing_sigma, 20 samples | 0.109 to 0.253 LSB at tt, 0.096 to 0.242 LSB at ss_cold, 0.183 to 0.337 LSB at ff_hot (met) | `signoff sim signoff/folding_core.toml crossings --corner tt,ss_cold,ff_hot --samples 20` |

The folder-output wiring stays below the 192 fF that the dynamics were tuned with, so core_settle was not run again. DRC, LVS and pex of the four drawn cells pass in `signoff run signoff/folding_core.toml --only drc,lvs,pex`, and the planted fault short_interpolator_string, rewritten for this script, is caught by LVS in `signoff run signoff/folding_core.toml --only faults`. The former drawing's miss at ff_hot is covered in section 4.3.

layout/ladder.py draws the ladder on the same module as one straight string, with the extension below VREFL continuing it, and it measures 3248.8 x 14.9 um.

## 4 Failures met

### 4.1 Via1 cuts off the 5 nm grid

The first drawing failed DRC with 56 via.1a_a errors in KLayout and 64 met2.5 and 56 via.1a + 2 via.4a errors in Magic, all at via1 cuts on resistor heads. A via's centre was taken from the middle of a pin, which can lie between grid points, and the two edges of its cut then snapped on their own, so 56 cuts came out 0.15 x 0.145 um. Every via centre is now snapped to the grid before its cut and pads are drawn, and DRC passes.

### 4.2 A ring tap drawn once for two rows

The first match reported that ph0p lacked one resistor end. Its tap was drawn once for the channel between the ring's row pairs, although ph0p ends both in the row below that channel and in the row above it. Each row now draws its own tap of a net, and LVS matches.

### 4.3 crossing_sigma missed at ff_hot

With 20 samples at ff_hot the row reads 0.385 to 0.574 LSB against 0.35. The error is systematic. With no mismatch the new core gives zc_sigma_lsb = 0.441 and end_fold_max_lsb = 0.816 (`signoff sim signoff/folding_core.toml crossings --corner ff_hot --samples 0 -j 1 --out build/xs_ff0`), and the channel-routed drawing before it gives 0.441 and 0.8165 with the same command, run in a copy of the project at the commit before this drawing. With 20 samples that drawing reads 0.395 to 0.609 LSB (`signoff sim signoff/folding_core.toml crossings --corner ff_hot --samples 20 -j 2 --out build/xs_ff_hot` in the same copy), so it missed in every sample as well. The layout neither causes nor cures the miss. It was the end-fold error at ff_hot, which needed a change of the circuit. The end neighbours of folders 1 to 3 made that change (design note "Folding core: end folds over process and temperature"), and the figures above are those of the present drawing.
