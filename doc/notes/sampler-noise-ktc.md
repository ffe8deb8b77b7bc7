# Track_hold noise below kT/C of the hold capacitor

## Failure

The noise testbench gave 34.8 uV rms at tt for the track_hold, below the 45 uV that kT/C gives for 2 pF (the 1.6 pF MIM capacitor and about 0.4 pF of folder and coarse preamp gates). A sampled thermal noise below kT/C of the node would mean that one of the two figures is wrong.

## Cause

The 2 pF was not the capacitance of the hold node. In track mode the node also carries the channel of the on switch, the two dummy switches (70 um NMOS and 196 um PMOS, with source and drain both on the node), their junctions and the gate overlap of the main switch. The switch doubling against the sampler error added most of it.

## Fix

benches/noise.sp now also prints the hold-node capacitance in track mode, taken from the admittance that a 1 A ac current into the node sees at 10 MHz (Y = G + j w C, far below the switch pole), and kT/C of that capacitance. At tt (`signoff sim signoff/tahfoldadc.toml noise --corner tt`, track_hold and clock_driver from their schematics) the run gave:

| Figure | Value |
|---|---|
| th_hold_pf | 3.78 pF |
| th_ktc_uv | 33.1 uV |
| th_noise_uv | 32.7 uV |

The .noise estimate lies within 1.2% of kT/C of the whole node, so both figures hold once the capacitance is the node's own. The datasheet gives both.
