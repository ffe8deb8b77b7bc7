* ============================================================================
* converter.inc: converter, encoder and sources shared by the benches
* ============================================================================
* The including deck sets period, speed_level and the source vin_s. Leaf
* cells come from the sign-off netlist, parents from the includes below.

.include ../cells/tahfoldadc.spice
.include ../cells/comparator.spice

* KLU cuts the run time of the whole converter by about a third. It stays
* out of the sign-off options because it breaks .noise.
.option klu

.param vrefh_level = 1.59
.param vrefl_level = 0.95
.param lsb         = {(vrefh_level - vrefl_level) / 64}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdda     vdda    0       {vdd}
vssa     vssa    0       0
vddd     vddd    0       {vddd}
vrefh    vrefh_s 0       {vrefh_level}
rrefh    vrefh_s vrefhp  10
vrefl    vrefl_s 0       {vrefl_level}
rrefl    vrefl_s vreflp  10
ibias    0       ibiasp  10u
vspeed   speed   0       {speed_level}

* ----------------------------------------------------------------------------
* Clock and input, 50 ohm sources
* ----------------------------------------------------------------------------
vclk     clk_s   0       pulse(0 {vdd} 0 50p 50p {period / 2 - 50p} {period})
rclk     clk_s   clk     50
rin      vin_s   vinp    50

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
xadc vdda vssa vinp vrefhp vreflp ibiasp clk speed
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ coarse0 coarse1 coarse2 tahfoldadc
