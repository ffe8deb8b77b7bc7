# Encoder

## 1 Design

The encoder (rtl/encoder.sv) turns the 16 fine comparator outputs and the 3 coarse comparator outputs into the 6-bit code d. Both inputs are registered on the falling clock edge, in the middle of the window in which the comparators' SR latches hold their decisions. The code is registered on the next falling edge, so the latency is 2 falling edges.

The fine outputs form a cyclic thermometer code of 32 states. Read as a ring, fine[0..15] followed by their inverses, every state holds one run of 16 ones. A majority vote of each bit with its two ring neighbours removes an isolated bubble before the position is found. Across the fine[15]/fine[0] seam the neighbour enters inverted, because the ring closes with a sign flip there.

The position m (0 to 31) within a 32-LSB period follows from the voted bits. The voted fine[0] selects the half, and in the falling half the voted bits are inverted, so that in both halves the bits form a thermometer that fills from bit 0 upward (the level vector). Bit 4 of m is the inverted voted fine[0], and bits 3 to 0 are found by a binary search on the level vector: bit 3 is level[8], bit 2 is level[8 m3 + 4], and so on down to bit 0. The search replaced a count of the ones, because the 16-input adder of that count missed 200 MHz at the slow corner.

| Voted fine[0] | Half | Position m |
|---|---|---|
| 1 | rising | top of the level thermometer (0 to 15) |
| 0 | falling | 16 + top of the level thermometer (16 to 31) |

The fold f (0 to 3) is the number of coarse outputs that are high. Bit synchronisation takes the fold parity from m (m < 16 is an even fold). Where the coarse parity disagrees, f moves by one toward the half of the fold that m names: down by one when m mod 16 is 8 or more, up by one otherwise. The code is 16 f + (m mod 16). A fold of -1 gives code 0 and a fold of 4 gives code 63.

A coarse threshold can therefore be off by up to 8 LSB. A single fine bubble uses 1 LSB of that margin, so 7 LSB of coarse error are corrected in the presence of a bubble.

A single bubble gives the exact code when the two phases on each side of it hold its value, that is, when at least two unchanged phases lie between the bubble and the transition of the thermometer. Nearer the transition the vote of a neighbour includes the flipped bit, and the transition can move by one phase, so the code can be off by one.

## 2 Ports

The ports are listed in the following table.

| Port | Width | Direction | Function |
|---|---|---|---|
| clk | 1 | in | Converter clock, both registers on its falling edge |
| rst_n | 1 | in | Synchronous reset, active low, clears both registers |
| fine | 16 | in | Fine comparator outputs, fine[p] from phase p |
| coarse | 3 | in | Coarse comparator outputs, coarse[i] high above tap 16 (i + 1) |
| d | 6 | out | Output code, d[0] is the LSB |

## 3 Registers

The encoder holds two register stages, as the following table shows. Both are cleared when rst_n is low at a falling edge, so d is 0 and known after the first such edge.

| Register | Width | Loaded from | Reset value |
|---|---|---|---|
| fine_q, coarse_q | 16 + 3 | fine, coarse | 0 |
| d | 6 | decoded fine_q, coarse_q | 0 |

## 4 Out-of-range inputs

Below VREFL every fine output is 0, which reads as m = 31 in fold 0, so the fold becomes -1 and the code is 0. Above VREFH only fine[0] is high, which reads as m = 0 in fold 3, so the fold becomes 4 and the code is 63. Far out of range the phases freeze at m = 29 to 31 (below) or m = 0 to 2 (above), and these positions clamp in the same way.

## 5 Co-simulation

rtl/encoder_cosim.sv wraps the encoder for the ngspice d_cosim model with one input vector and one output vector. d_cosim gives the first node of a list to the top bit of the vector, so the lists are ordered as in the following table.

| Vector | Bit | Signal |
|---|---|---|
| din | 20 | rst_n |
| din | 19 | clk |
| din | 18 to 16 | coarse2 to coarse0 |
| din | 15 to 0 | fine15 to fine0 |
| dout | 5 to 0 | d5 to d0 |

The wrapper is compiled with Icarus Verilog into build/encoder.vvp:

    iverilog -g2012 -s encoder_cosim -o build/encoder.vvp rtl/encoder_cosim.sv rtl/encoder.sv

Every XSPICE bridge and the d_cosim instance state their delays, because the XSPICE default is 1 ns. The values in benches/encoder_cosim_smoke.sp are given in the following table.

| Model | Parameter | Value |
|---|---|---|
| adc_bridge | in_low, in_high | vddd / 2 |
| adc_bridge | rise_delay, fall_delay | 10 ps |
| d_cosim | delay | 100 ps |
| dac_bridge | out_low, out_high, out_undef | 0, vddd, vddd / 2 |
| dac_bridge | t_rise, t_fall | 50 ps |
| dac_bridge | input_load | 1 fF |

Equal in_low and in_high leave no undefined band, so a slow comparator edge never reaches the encoder as an unknown.

Note that a missing build/encoder.vvp is not an ngspice error. Icarus prints "Unable to open input file", d stays 0 and ngspice exits 0. The smoke deck then reports smoke_errors = 9, and the ramp script fails because d0 to d5 never toggle.

The smoke deck is run from the project root, where its sim_args path build/encoder.vvp resolves. Decks run by signoff name the file as $ROOT/build/encoder.vvp instead. A run of the smoke deck read back the codes 0, 5, 16, 17, 31, 32, 47, 50, 63, 63 and 0 for inputs 0, 5, 16, 17, 31, 32, 47, 50, 63, 70 and -5, with smoke_errors = 0.

## 6 Verification

tb/encoder_tb.sv is a self-checking Icarus testbench. Its reference model builds fine and coarse from the crossing positions of each phase and expects the clamped input code 2 falling edges later. It ends with the lines failures = N and unknown_outputs = N. It is run with:

    iverilog -g2012 -Wall -o build/encoder_tb.vvp tb/encoder_tb.sv rtl/encoder.sv
    vvp -n build/encoder_tb.vvp

The checked cases and their results from that run are listed in the following table.

| Group | Cases | Failed | Content |
|---|---|---|---|
| reset | 7 | 0 | Reset with unknown inputs, reset within a stream |
| codes | 99 | 0 | Every code from -8 to 71 and a stream of steps |
| frozen | 6 | 0 | m = 29 to 31 with coarse 000, m = 0 to 2 with coarse 111 |
| coarse | 4896 | 0 | Codes -4 to 67, each coarse threshold and all three off by -8 to +8 LSB |
| bubble | 3456 | 0 | One flipped fine bit at every phase and code, alone and with all coarse thresholds off by ±7 LSB; the exact code where two unchanged phases separate the bubble from the transition, otherwise within 1 code |
| shift | 18720 | 0 | Rising ramps with one crossing of one phase moved by ±1 or ±2 LSB, output within 1 code |
| reversal | 18460 | 0 | Steps of those ramps, no code below the previous one |
| latency | 1 | 0 | A single code appears after exactly 2 falling edges |

The run ended with failures = 0 and unknown_outputs = 0. Without the majority vote (a copy of the encoder with voted[p] = ring[p+1], that is, the registered bit itself) the same testbench counts 594 bubble failures. A rule that asked for the exact code with only one unchanged phase on each side of the bubble gives bubble failures on the encoder as built, which is the one-phase move that the vote allows near the transition.

Timing at 200 MHz is checked by the encoder flow (flow/run_encoder.sh), whose figures are given in the design note "Encoder flow at the cold slow corner".
