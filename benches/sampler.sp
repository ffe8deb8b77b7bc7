sampler: held value at the strobe against the input near Nyquist
* ============================================================================
* sampler.sp: sampling error of the track_hold with its real load
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ladder.spice
.include ../cells/bias.spice
.include ../cells/track_hold.spice
.include ../cells/clock_driver.spice
.include ../cells/folder0.spice
.include ../cells/folder.spice
.include ../cells/interpolator.spice
.include ../cells/folding_core.spice
.include ../cells/preamp.spice

.param vdd         = 1.8
.param period      = 5n
.param vrefl_level = 0.95
.param vrefh_level = 1.59
.param lsb         = {(vrefh_level - vrefl_level) / 64}
.param warmup      = 3
.param samples     = 48
.param tstop       = {(warmup + samples + 0.6) * period}
.param fin         = {23 / (samples * period)}
.param amplitude   = {31 * lsb}
.option temp       = 27
.csparam vdd       = {vdd}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdda    vdda    0       {vdd}
vssa    vssa    0       0
vrefh   vrefh_s 0       {vrefh_level}
rrefh   vrefh_s vrefh   10
vrefl   vrefl_s 0       {vrefl_level}
rrefl   vrefl_s vrefl   10
ibias   0       ibias   10u
vspeed  speed   0       {vdd}

* ----------------------------------------------------------------------------
* Clock and input, 50 ohm sources
* ----------------------------------------------------------------------------
vclk    clk_s   0       pulse(0 {vdd} 0 50p 50p {period / 2 - 50p} {period})
rclk    clk_s   clk     50
vin     vin_s   0       sin({(vrefh_level + vrefl_level) / 2} {amplitude} {fin} 0 0 0)
rin     vin_s   vin     50

* ----------------------------------------------------------------------------
* Sampler and its load
* ----------------------------------------------------------------------------
xclock  vdda vssa clk clk_th clk_thb clk_latch clock_driver
xbias   vdda vssa ibias speed nb_fold nb_fold_x nb_pre nb_pre_x speed_b bias
xsample vdda vssa vin clk_th clk_thb vhold track_hold
xladder vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh vssa tm4 tm8 tm12 ladder
xcore   vdda vssa vhold vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh tm4 tm8 tm12 nb_fold nb_fold_x speed_b
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n folding_core

* Coarse preamps, each output loaded by its latch input pair and wire
xcoarse0 vdda vssa vhold t16 nb_pre nb_pre_x speed_b c0p c0n preamp
xcoarse1 vdda vssa vhold t32 nb_pre nb_pre_x speed_b c1p c1n preamp
xcoarse2 vdda vssa vhold t48 nb_pre nb_pre_x speed_b c2p c2n preamp
cc0p c0p vssa 25f
cc0n c0n vssa 25f
cc1p c1p vssa 25f
cc1n c1n vssa 25f
cc2p c2p vssa 25f
cc2n c2n vssa 25f

* ----------------------------------------------------------------------------
* Stand-ins for the comparators and top-level wires
* ----------------------------------------------------------------------------
* Each phase carries a fine preamp input (86 fF) and 25 fF of wire, and
* the strobe line its 19 latches and 150 fF of wire, about 0.4 pF. The
* folders see these only through their outputs, so plain capacitors serve.
cwhold  vhold     vssa 120f
xclatch clk_latch vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14
cwclkth  clk_th   vssa 30f
cwclkthb clk_thb  vssa 30f
cph0p  ph0p  vssa 111f
cph0n  ph0n  vssa 111f
cph1p  ph1p  vssa 111f
cph1n  ph1n  vssa 111f
cph2p  ph2p  vssa 111f
cph2n  ph2n  vssa 111f
cph3p  ph3p  vssa 111f
cph3n  ph3n  vssa 111f
cph4p  ph4p  vssa 111f
cph4n  ph4n  vssa 111f
cph5p  ph5p  vssa 111f
cph5n  ph5n  vssa 111f
cph6p  ph6p  vssa 111f
cph6n  ph6n  vssa 111f
cph7p  ph7p  vssa 111f
cph7n  ph7n  vssa 111f
cph8p  ph8p  vssa 111f
cph8n  ph8n  vssa 111f
cph9p  ph9p  vssa 111f
cph9n  ph9n  vssa 111f
cph10p ph10p vssa 111f
cph10n ph10n vssa 111f
cph11p ph11p vssa 111f
cph11n ph11n vssa 111f
cph12p ph12p vssa 111f
cph12n ph12n vssa 111f
cph13p ph13p vssa 111f
cph13n ph13n vssa 111f
cph14p ph14p vssa 111f
cph14n ph14n vssa 111f
cph15p ph15p vssa 111f
cph15n ph15n vssa 111f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran 10p {tstop} 0 10p
.save v(clk) v(vin_s) v(vin) v(vhold) v(clk_th) v(clk_latch)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata sampler.txt v(clk) v(vin_s) v(vin) v(vhold) v(clk_th) v(clk_latch)
.endc
.end
