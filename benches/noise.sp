tahfoldadc noise estimate: .noise of the track_hold in track mode and of one folder, referred to vin
* ============================================================================
* noise.sp: input-referred noise estimates, track_hold and folder
* ============================================================================
* Every figure is a small-signal .noise estimate at one operating point,
* because ngspice has no periodic noise analysis and its devices are silent
* in transient. Figures are uV rms referred to vin, integrated from 10 kHz
* (the lowest bin of a 4096-sample record at 50 MS/s is 12 kHz) to 100 GHz.
*   th_noise_uv          hold node with the switch on, which the falling clk
*                        edge samples (kT/C with the switch's excess noise),
*                        larger of the two modes
*   folder_noise_NN_uv   differential output of folder 1 (phase 4) at its
*                        crossing on tap 36, over its low-frequency gain
*   th_hold_pf           hold-node capacitance with the switch on, 200 MS/s
*   th_ktc_uv            kT/C of th_hold_pf, to set beside th_noise_uv
* Hand runs only: sign-off drops the lines below and supplies its own.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ladder.spice
.include ../cells/bias.spice
.include ../cells/folder0.spice
.include ../cells/folder.spice
.include ../cells/interpolator.spice
.include ../cells/folding_core.spice
.include ../cells/preamp.spice
.include ../cells/track_hold.spice
.include ../cells/clock_driver.spice

.param vdd         = 1.8
.option temp       = 27

* No .option klu: KLU breaks .noise.

* Newton never converges directly on this circuit, and source stepping took
* 30 to 40% fewer iterations than gmin stepping at every corner tried, so the
* operating points go straight to it. A first guess (.nodeset) on the core
* and preamp outputs was quicker at tt but three times slower at ss_cold.
.option noopiter gminsteps = 0

* Folder 1 crosses at tap 36, an interior crossing of phase 4
.param vin_level   = 1.31

* ----------------------------------------------------------------------------
* Supplies, references and speed pin
* ----------------------------------------------------------------------------
vdda    vdda     0        {vdd}
vssa    vssa     0        0
vrefh   vrefh_s  0        1.59
vrefl   vrefl_s  0        0.95
vspeed  speed    0        {vdd}

* ============================================================================
* Track-and-hold path
* ============================================================================
* The clock is held high, so the switch tracks. vin drives the pin with no
* source resistance, as with the input shorted, so the whole kT/C on the hold
* node comes from the switch and none from the bench.
vclk    clk_s    0        {vdd}
rclk    clk_s    clk      50
xclock  vdda vssa clk clk_th clk_thb clk_latch clock_driver

vinth   vin_th   0        dc {vin_level} ac 1
xsample vdda vssa vin_th clk_th clk_thb hold track_hold

* Probe current for the hold node's admittance, silent in .noise
ihold   0        hold     dc 0 ac 1

* Next stage: folding core and the three coarse preamps on the hold node.
* The fine preamps load the phases and not the hold node, so they are left
* out here. With them th_noise_uv read 0.11% higher at tt, nominal devices,
* and the deck took 60% longer.
rrefhth vrefh_s  refh_th  10
rreflth vrefl_s  refl_th  10
ibiasth 0        ibias_th 10u
xladth  refl_th t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 refh_th vssa tm4 tm8 tm12 ladder
xbiasth vdda vssa ibias_th speed nbf_th nbfx_th nbp_th nbpx_th speedb_th bias
xcoreth vdda vssa hold refl_th t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 refh_th tm4 tm8 tm12 nbf_th nbfx_th speedb_th
+ p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n
+ p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n folding_core
xcth0   vdda vssa hold t16 nbp_th nbpx_th speedb_th cth0p cth0n preamp
xcth1   vdda vssa hold t32 nbp_th nbpx_th speedb_th cth1p cth1n preamp
xcth2   vdda vssa hold t48 nbp_th nbpx_th speedb_th cth2p cth2n preamp

* ============================================================================
* Folder path
* ============================================================================
* A second core on its own ladder and bias, driven straight from the source.
* In the converter the hold capacitor drives vin, and its noise is already
* counted in th_noise_uv.
vinf    vin_f    0        dc {vin_level} ac 1

rrefhf  vrefh_s  refh_f   10
rreflf  vrefl_s  refl_f   10
ibiasf  0        ibias_f  10u
xladf   refl_f u4 u8 u12 u16 u20 u24 u28 u32 u36 u40 u44 u48 u52 u56 u60 refh_f vssa um4 um8 um12 ladder
xbiasf  vdda vssa ibias_f speed nbf_f nbfx_f nbp_f nbpx_f speedb_f bias
xcoref  vdda vssa vin_f refl_f u4 u8 u12 u16 u20 u24 u28 u32 u36 u40 u44 u48 u52 u56 u60 refh_f um4 um8 um12 nbf_f nbfx_f speedb_f
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n
+ ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n folding_core
xpre0   vdda vssa ph0p  ph0n  nbp_f nbpx_f speedb_f pre0p  pre0n  preamp
xpre1   vdda vssa ph1p  ph1n  nbp_f nbpx_f speedb_f pre1p  pre1n  preamp
xpre2   vdda vssa ph2p  ph2n  nbp_f nbpx_f speedb_f pre2p  pre2n  preamp
xpre3   vdda vssa ph3p  ph3n  nbp_f nbpx_f speedb_f pre3p  pre3n  preamp
xpre4   vdda vssa ph4p  ph4n  nbp_f nbpx_f speedb_f pre4p  pre4n  preamp
xpre5   vdda vssa ph5p  ph5n  nbp_f nbpx_f speedb_f pre5p  pre5n  preamp
xpre6   vdda vssa ph6p  ph6n  nbp_f nbpx_f speedb_f pre6p  pre6n  preamp
xpre7   vdda vssa ph7p  ph7n  nbp_f nbpx_f speedb_f pre7p  pre7n  preamp
xpre8   vdda vssa ph8p  ph8n  nbp_f nbpx_f speedb_f pre8p  pre8n  preamp
xpre9   vdda vssa ph9p  ph9n  nbp_f nbpx_f speedb_f pre9p  pre9n  preamp
xpre10  vdda vssa ph10p ph10n nbp_f nbpx_f speedb_f pre10p pre10n preamp
xpre11  vdda vssa ph11p ph11n nbp_f nbpx_f speedb_f pre11p pre11n preamp
xpre12  vdda vssa ph12p ph12n nbp_f nbpx_f speedb_f pre12p pre12n preamp
xpre13  vdda vssa ph13p ph13n nbp_f nbpx_f speedb_f pre13p pre13n preamp
xpre14  vdda vssa ph14p ph14n nbp_f nbpx_f speedb_f pre14p pre14n preamp
xpre15  vdda vssa ph15p ph15n nbp_f nbpx_f speedb_f pre15p pre15n preamp

* ============================================================================
* Poly resistor check
* ============================================================================
* A lone res_high_po unit into a MIM capacitor must show 4kTR at low
* frequency, with R and T read back from the operating point. The figures
* are printed only if it does, because a kit model whose resistors are
* silent in .noise would make every estimate too low.
vpoly   poly_a   0        dc 0 ac 1
ipoly   0        poly_b   10u
xpoly   poly_a   poly_b   vssa  sky130_fd_pr__res_high_po_5p73  l=45.68
xcpoly  poly_b   vssa     sky130_fd_pr__cap_mim_m3_1  w=22  l=22
btemp   celsius  0        v = temper

* ============================================================================
* Run and measure
* ============================================================================
.control
set num_threads=1

* Poly resistor against 4kTR
op
let poly_ohm = v(poly_b) / 10u
let kelvin = v(celsius) + 273.15
let expected = sqrt(4 * 1.380649e-23 * kelvin * poly_ohm)
set poly_expected = "$&expected"
set kelvin = "$&kelvin"
noise v(poly_b) vpoly dec 10 1k 10k
setplot previous
let poly_ratio = onoise_spectrum[0] / $poly_expected
set poly_ratio = "$&poly_ratio"

* 200 MS/s, hold node and phase 4
* After noise the totals are the current plot and the spectra the previous.
noise v(hold) vinth dec 10 10k 100g
set total = "$&onoise_total"
setplot previous
let th_200 = 1e6 * $total / (onoise_spectrum[0] / inoise_spectrum[0])
set th_200 = "$&th_200"

* Hold-node capacitance in track mode from Y = G + j w C at 10 MHz, far
* below the switch pole, and the kT/C that it gives. It counts the switch
* channel, the dummies, the junctions and the folder and coarse preamp
* gates beside the MIM capacitor, which kT/C of the MIM alone leaves out.
alter @vinth[acmag] = 0
ac lin 1 10meg 10meg
let th_hold_pf = 1e12 * imag(1 / v(hold)) / (2 * pi * 10e6)
let th_ktc_uv = 1e6 * sqrt(1.380649e-23 * $kelvin / (1e-12 * th_hold_pf))
set th_hold_pf = "$&th_hold_pf"
set th_ktc_uv = "$&th_ktc_uv"
alter @vinth[acmag] = 1

noise v(ph4p, ph4n) vinf dec 10 10k 100g
set total = "$&onoise_total"
setplot previous
let folder_200 = 1e6 * $total / (onoise_spectrum[0] / inoise_spectrum[0])
set folder_200 = "$&folder_200"

* 50 MS/s
alter vspeed dc = 0
noise v(hold) vinth dec 10 10k 100g
set total = "$&onoise_total"
setplot previous
let th_50 = 1e6 * $total / (onoise_spectrum[0] / inoise_spectrum[0])
set th_50 = "$&th_50"

noise v(ph4p, ph4n) vinf dec 10 10k 100g
set total = "$&onoise_total"
setplot previous
let folder_50 = 1e6 * $total / (onoise_spectrum[0] / inoise_spectrum[0])
set folder_50 = "$&folder_50"

* Estimates, uV rms at vin; th_noise_uv is the larger of the two modes
let th_noise_uv = $th_200
if $th_50 > $th_200
  let th_noise_uv = $th_50
end
let folder_noise_200_uv = $folder_200
let folder_noise_50_uv = $folder_50
let th_hold_pf = $th_hold_pf
let th_ktc_uv = $th_ktc_uv
echo "poly resistor noise over 4kTR: $poly_ratio"
if $poly_ratio > 0.98 & $poly_ratio < 1.02
  print th_noise_uv folder_noise_200_uv folder_noise_50_uv th_hold_pf th_ktc_uv
else
  echo "noise: poly resistors are not noisy in .noise, no estimate printed"
end
.endc
.end
