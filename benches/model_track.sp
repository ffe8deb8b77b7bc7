model_track: track time constant against level, pedestal and retrack delay of the loaded track-and-hold
* ============================================================================
* model_track.sp: loaded track-and-hold for the model
* ============================================================================
* Hand runs only: sign-off drops these lines and supplies its own.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/clock_driver.spice
.include ../cells/track_hold.spice
.include ../cells/ladder.spice
.include ../cells/bias.spice
.include ../cells/folder0.spice
.include ../cells/folder.spice
.include ../cells/interpolator.spice
.include ../cells/folding_core.spice
.include ../cells/preamp.spice
.param vdd     = 1.8
.option temp   = 27
.csparam vdd   = {vdd}

* Newton never converges directly on the core, so every operating point
* goes straight to source stepping, as in the phase testbench
.option noopiter gminsteps = 0
.option klu

.param period  = 5n
.csparam period = {period}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdda    vdda    0       {vdd}
vssa    vssa    0       0
vrefls  refl_s  0       0.95
rrefl   refl_s  vrefl   10
vrefhs  refh_s  0       1.59
rrefh   refh_s  vrefh   10
ibias   0       ibias   10u
vspeed  speed   0       {vdd}

* ----------------------------------------------------------------------------
* Clock, 50 ohm source
* ----------------------------------------------------------------------------
* The dc value holds clk high, so the switch tracks in the .ac runs. The
* transient starts from the pulse's low level and strobes at k period.
vclk    clk_s   0       dc {vdd} pulse(0 {vdd} 0 50p 50p {period / 2 - 50p} {period})
rclk    clk_s   clk     50
xclock  vdda vssa clk clk_th clk_thb clk_latch clock_driver

* 19 latches and wire on the strobe line
xcl     clk_latch vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ----------------------------------------------------------------------------
* Input and switch
* ----------------------------------------------------------------------------
* The staircase holds each of the nine levels for two periods and moves at
* the strobe, so the second sample of a level starts from a settled hold node.
vvin    vin_s   0       dc 1.27 ac 1 pwl(0 0.96 10n 0.96 10.05n 1.0375 20n 1.0375 20.05n 1.115
+                           30n 1.115 30.05n 1.1925 40n 1.1925 40.05n 1.27 50n 1.27 50.05n 1.3475
+                           60n 1.3475 60.05n 1.425 70n 1.425 70.05n 1.5025 80n 1.5025 80.05n 1.58)
rvin    vin_s   vin     50
xth     vdda vssa vin clk_th clk_thb hold track_hold

* ----------------------------------------------------------------------------
* Next stage on the hold node
* ----------------------------------------------------------------------------
* Folding core on its ladder and bias, the three coarse preamps and the wire
* estimates of the top level. The fine preamps load the phases only.
xladder vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh vssa tm4 tm8 tm12 ladder
xbias   vdda vssa ibias speed nb_fold nb_fold_x nb_pre nb_pre_x speed_b bias
xcore   vdda vssa hold vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh tm4 tm8 tm12 nb_fold nb_fold_x speed_b
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n
+ ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n folding_core
xco0    vdda vssa hold t16 nb_pre nb_pre_x speed_b co0p co0n preamp
xco1    vdda vssa hold t32 nb_pre nb_pre_x speed_b co1p co1n preamp
xco2    vdda vssa hold t48 nb_pre nb_pre_x speed_b co2p co2n preamp
cwhold  hold    vssa    120f
cwph0p  ph0p  vssa 25f
cwph0n  ph0n  vssa 25f
cwph1p  ph1p  vssa 25f
cwph1n  ph1n  vssa 25f
cwph2p  ph2p  vssa 25f
cwph2n  ph2n  vssa 25f
cwph3p  ph3p  vssa 25f
cwph3n  ph3n  vssa 25f
cwph4p  ph4p  vssa 25f
cwph4n  ph4n  vssa 25f
cwph5p  ph5p  vssa 25f
cwph5n  ph5n  vssa 25f
cwph6p  ph6p  vssa 25f
cwph6n  ph6n  vssa 25f
cwph7p  ph7p  vssa 25f
cwph7n  ph7n  vssa 25f
cwph8p  ph8p  vssa 25f
cwph8n  ph8n  vssa 25f
cwph9p  ph9p  vssa 25f
cwph9n  ph9n  vssa 25f
cwph10p ph10p vssa 25f
cwph10n ph10n vssa 25f
cwph11p ph11p vssa 25f
cwph11n ph11n vssa 25f
cwph12p ph12p vssa 25f
cwph12n ph12n vssa 25f
cwph13p ph13p vssa 25f
cwph13n ph13n vssa 25f
cwph14p ph14p vssa 25f
cwph14n ph14n vssa 25f
cwph15p ph15p vssa 25f
cwph15n ph15n vssa 25f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Track time constant: hold over vin at 100 MHz with the switch on, as one
* pole, tau = tan(-phase) / omega, near the Nyquist tone where it matters.
* Pedestal: held value 50 ps before the strobe that ends each level's second
* hold, less the level.
.control
set num_threads=1
set index = 0
foreach level 0.96 1.0375 1.115 1.1925 1.27 1.3475 1.425 1.5025 1.58
  alter vvin dc = $level
  ac lin 1 100meg 100meg
  let phase = cph(v(hold))
  let tau = tan(-phase) / (2 * pi * 100e6)
  echo "track_level_$index = $level"
  echo "track_tau_$index = $&tau"
  let next = $index + 1
  set index = "$&next"
end
echo "track_levels = $index"

* The transient starts from the first level with the switch open
alter vvin dc = 0.96
alter vclk dc = 0

save hold clk clk_th
tran 20p 90n 0 20p
set index = 0
foreach level 0.96 1.0375 1.115 1.1925 1.27 1.3475 1.425 1.5025 1.58
  let moment = (2 * $index + 2) * period - 50p
  meas tran held find v(hold) at=$&moment
  let pedestal = held - $level
  echo "track_pedestal_$index = $&pedestal"
  let next = $index + 1
  set index = "$&next"
end
let half = vdd / 2
meas tran clock_rise when v(clk)=$&half rise=2
meas tran switch_rise when v(clk_th)=$&half rise=2
let delay = switch_rise - clock_rise
echo "track_delay_s = $&delay"
.endc
.end
