model_offsets: thresholds of the 16 fine and 3 coarse comparators, both speed modes
* ============================================================================
* model_offsets.sp: comparator thresholds for the model
* ============================================================================
* Hand runs only: sign-off drops these lines and supplies its own.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/clock_driver.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/comparator.spice
.param vdd     = 1.8
.option temp   = 27
.csparam vdd   = {vdd}

.param speed_level = {vdd}
.param period      = 5n
.param vcm         = 1.35
.option klu

* ----------------------------------------------------------------------------
* Search settings
* ----------------------------------------------------------------------------
* A ramp of 0.5 mV steps cost 3.5 s a strobe for the 19 comparators, so each
* input follows a search instead. Window k after strobe k moves it by
* first * ratio^k against that strobe's decision. The ratio is above one
* half, so a late decision at one step is made up by the later ones. Six
* windows reach thresholds within +-10.5 mV to 0.25 mV.
* The 50 MS/s search starts from the 200 MS/s threshold of the same
* comparator. Its four windows start at 0.3 * first and reach +-3.0 mV to
* the same 0.25 mV, and a threshold 2.9 mV from its start fails the bench.
.param first       = 5m
.param width       = 0.45n

* ----------------------------------------------------------------------------
* Supplies, bias and clock
* ----------------------------------------------------------------------------
vdda    vdda    0       {vdd}
vssa    vssa    0       0
ibias   0       ibias   10u
vspeed  speed   0       {speed_level}
xbias   vdda vssa ibias speed nb_fold nb_fold_x nb_pre nb_pre_x speed_b bias

vclk    clk_s   0       pulse(0 {vdd} {period / 2} 50p 50p {period / 2 - 50p} {period})
rclk    clk_s   clk     50
xclock  vdda vssa clk clk_th clk_thb clk_latch clock_driver
cwclkl  clk_latch vssa 150f

* ----------------------------------------------------------------------------
* Search inputs
* ----------------------------------------------------------------------------
* scale opens each window 0.8 ns after its strobe, once q has settled, and
* holds ratio^k (0.55^k) for 0.45 ns. The control block moves the windows
* for 50 MS/s.
vscale  scale   0       pwl(0 0 3.3n 0 3.35n 1 3.75n 1 3.8n 0
+                           8.3n 0 8.35n 0.55 8.75n 0.55 8.8n 0
+                           13.3n 0 13.35n 0.3025 13.75n 0.3025 13.8n 0
+                           18.3n 0 18.35n 0.166375 18.75n 0.166375 18.8n 0
+                           23.3n 0 23.35n 0.09150625 23.75n 0.09150625 23.8n 0
+                           28.3n 0 28.35n 0.05032844 28.75n 0.05032844 28.8n 0)
vfine   cmf     0       {vcm}
vtap16  cm16    0       1.11
vtap32  cm32    0       1.27
vtap48  cm48    0       1.43
* Each search node integrates its step on 1 pF, down after q = 1, up after q = 0.
* The seed source adds the starting point of the search.
ctrack0  track0  0 1p
rtrack0  track0  0 1e12
btrack0  0 track0  i = {1p * first / width} * v(scale) * (v(q0) > {vdd / 2} ? -1 : 1)
vseed0  sum0   track0 dc 0
esrcp0  srcp0  cmf sum0 0 0.5
esrcn0  srcn0  cmf sum0 0 -0.5
ctrack1  track1  0 1p
rtrack1  track1  0 1e12
btrack1  0 track1  i = {1p * first / width} * v(scale) * (v(q1) > {vdd / 2} ? -1 : 1)
vseed1  sum1   track1 dc 0
esrcp1  srcp1  cmf sum1 0 0.5
esrcn1  srcn1  cmf sum1 0 -0.5
ctrack2  track2  0 1p
rtrack2  track2  0 1e12
btrack2  0 track2  i = {1p * first / width} * v(scale) * (v(q2) > {vdd / 2} ? -1 : 1)
vseed2  sum2   track2 dc 0
esrcp2  srcp2  cmf sum2 0 0.5
esrcn2  srcn2  cmf sum2 0 -0.5
ctrack3  track3  0 1p
rtrack3  track3  0 1e12
btrack3  0 track3  i = {1p * first / width} * v(scale) * (v(q3) > {vdd / 2} ? -1 : 1)
vseed3  sum3   track3 dc 0
esrcp3  srcp3  cmf sum3 0 0.5
esrcn3  srcn3  cmf sum3 0 -0.5
ctrack4  track4  0 1p
rtrack4  track4  0 1e12
btrack4  0 track4  i = {1p * first / width} * v(scale) * (v(q4) > {vdd / 2} ? -1 : 1)
vseed4  sum4   track4 dc 0
esrcp4  srcp4  cmf sum4 0 0.5
esrcn4  srcn4  cmf sum4 0 -0.5
ctrack5  track5  0 1p
rtrack5  track5  0 1e12
btrack5  0 track5  i = {1p * first / width} * v(scale) * (v(q5) > {vdd / 2} ? -1 : 1)
vseed5  sum5   track5 dc 0
esrcp5  srcp5  cmf sum5 0 0.5
esrcn5  srcn5  cmf sum5 0 -0.5
ctrack6  track6  0 1p
rtrack6  track6  0 1e12
btrack6  0 track6  i = {1p * first / width} * v(scale) * (v(q6) > {vdd / 2} ? -1 : 1)
vseed6  sum6   track6 dc 0
esrcp6  srcp6  cmf sum6 0 0.5
esrcn6  srcn6  cmf sum6 0 -0.5
ctrack7  track7  0 1p
rtrack7  track7  0 1e12
btrack7  0 track7  i = {1p * first / width} * v(scale) * (v(q7) > {vdd / 2} ? -1 : 1)
vseed7  sum7   track7 dc 0
esrcp7  srcp7  cmf sum7 0 0.5
esrcn7  srcn7  cmf sum7 0 -0.5
ctrack8  track8  0 1p
rtrack8  track8  0 1e12
btrack8  0 track8  i = {1p * first / width} * v(scale) * (v(q8) > {vdd / 2} ? -1 : 1)
vseed8  sum8   track8 dc 0
esrcp8  srcp8  cmf sum8 0 0.5
esrcn8  srcn8  cmf sum8 0 -0.5
ctrack9  track9  0 1p
rtrack9  track9  0 1e12
btrack9  0 track9  i = {1p * first / width} * v(scale) * (v(q9) > {vdd / 2} ? -1 : 1)
vseed9  sum9   track9 dc 0
esrcp9  srcp9  cmf sum9 0 0.5
esrcn9  srcn9  cmf sum9 0 -0.5
ctrack10 track10 0 1p
rtrack10 track10 0 1e12
btrack10 0 track10 i = {1p * first / width} * v(scale) * (v(q10) > {vdd / 2} ? -1 : 1)
vseed10 sum10  track10 dc 0
esrcp10 srcp10 cmf sum10 0 0.5
esrcn10 srcn10 cmf sum10 0 -0.5
ctrack11 track11 0 1p
rtrack11 track11 0 1e12
btrack11 0 track11 i = {1p * first / width} * v(scale) * (v(q11) > {vdd / 2} ? -1 : 1)
vseed11 sum11  track11 dc 0
esrcp11 srcp11 cmf sum11 0 0.5
esrcn11 srcn11 cmf sum11 0 -0.5
ctrack12 track12 0 1p
rtrack12 track12 0 1e12
btrack12 0 track12 i = {1p * first / width} * v(scale) * (v(q12) > {vdd / 2} ? -1 : 1)
vseed12 sum12  track12 dc 0
esrcp12 srcp12 cmf sum12 0 0.5
esrcn12 srcn12 cmf sum12 0 -0.5
ctrack13 track13 0 1p
rtrack13 track13 0 1e12
btrack13 0 track13 i = {1p * first / width} * v(scale) * (v(q13) > {vdd / 2} ? -1 : 1)
vseed13 sum13  track13 dc 0
esrcp13 srcp13 cmf sum13 0 0.5
esrcn13 srcn13 cmf sum13 0 -0.5
ctrack14 track14 0 1p
rtrack14 track14 0 1e12
btrack14 0 track14 i = {1p * first / width} * v(scale) * (v(q14) > {vdd / 2} ? -1 : 1)
vseed14 sum14  track14 dc 0
esrcp14 srcp14 cmf sum14 0 0.5
esrcn14 srcn14 cmf sum14 0 -0.5
ctrack15 track15 0 1p
rtrack15 track15 0 1e12
btrack15 0 track15 i = {1p * first / width} * v(scale) * (v(q15) > {vdd / 2} ? -1 : 1)
vseed15 sum15  track15 dc 0
esrcp15 srcp15 cmf sum15 0 0.5
esrcn15 srcn15 cmf sum15 0 -0.5
ctrack16 track16 0 1p
rtrack16 track16 0 1e12
btrack16 0 track16 i = {1p * first / width} * v(scale) * (v(q16) > {vdd / 2} ? -1 : 1)
vseed16 sum16  track16 dc 0
esrcp16 srcp16 cm16 sum16 0 0.5
esrcn16 srcn16 cm16 sum16 0 -0.5
ctrack17 track17 0 1p
rtrack17 track17 0 1e12
btrack17 0 track17 i = {1p * first / width} * v(scale) * (v(q17) > {vdd / 2} ? -1 : 1)
vseed17 sum17  track17 dc 0
esrcp17 srcp17 cm32 sum17 0 0.5
esrcn17 srcn17 cm32 sum17 0 -0.5
ctrack18 track18 0 1p
rtrack18 track18 0 1e12
btrack18 0 track18 i = {1p * first / width} * v(scale) * (v(q18) > {vdd / 2} ? -1 : 1)
vseed18 sum18  track18 dc 0
esrcp18 srcp18 cm48 sum18 0 0.5
esrcn18 srcn18 cm48 sum18 0 -0.5

* ----------------------------------------------------------------------------
* Comparators, each behind its own 3 kOhm pair
* ----------------------------------------------------------------------------
* About the interpolator's output impedance on every input
xrp0  srcp0  inp0  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn0  srcn0  inn0  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp1  srcp1  inp1  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn1  srcn1  inn1  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp2  srcp2  inp2  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn2  srcn2  inn2  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp3  srcp3  inp3  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn3  srcn3  inn3  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp4  srcp4  inp4  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn4  srcn4  inn4  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp5  srcp5  inp5  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn5  srcn5  inn5  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp6  srcp6  inp6  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn6  srcn6  inn6  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp7  srcp7  inp7  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn7  srcn7  inn7  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp8  srcp8  inp8  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn8  srcn8  inn8  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp9  srcp9  inp9  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn9  srcn9  inn9  vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp10 srcp10 inp10 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn10 srcn10 inn10 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp11 srcp11 inp11 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn11 srcn11 inn11 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp12 srcp12 inp12 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn12 srcn12 inn12 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp13 srcp13 inp13 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn13 srcn13 inn13 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp14 srcp14 inp14 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn14 srcn14 inn14 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp15 srcp15 inp15 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn15 srcn15 inn15 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp16 srcp16 inp16 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn16 srcn16 inn16 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp17 srcp17 inp17 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn17 srcn17 inn17 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrp18 srcp18 inp18 vssa sky130_fd_pr__res_high_po w=1.41 l=12
xrn18 srcn18 inn18 vssa sky130_fd_pr__res_high_po w=1.41 l=12

xcmp0  vdda vssa inp0  inn0  clk_latch nb_pre nb_pre_x speed_b q0  comparator
xcmp1  vdda vssa inp1  inn1  clk_latch nb_pre nb_pre_x speed_b q1  comparator
xcmp2  vdda vssa inp2  inn2  clk_latch nb_pre nb_pre_x speed_b q2  comparator
xcmp3  vdda vssa inp3  inn3  clk_latch nb_pre nb_pre_x speed_b q3  comparator
xcmp4  vdda vssa inp4  inn4  clk_latch nb_pre nb_pre_x speed_b q4  comparator
xcmp5  vdda vssa inp5  inn5  clk_latch nb_pre nb_pre_x speed_b q5  comparator
xcmp6  vdda vssa inp6  inn6  clk_latch nb_pre nb_pre_x speed_b q6  comparator
xcmp7  vdda vssa inp7  inn7  clk_latch nb_pre nb_pre_x speed_b q7  comparator
xcmp8  vdda vssa inp8  inn8  clk_latch nb_pre nb_pre_x speed_b q8  comparator
xcmp9  vdda vssa inp9  inn9  clk_latch nb_pre nb_pre_x speed_b q9  comparator
xcmp10 vdda vssa inp10 inn10 clk_latch nb_pre nb_pre_x speed_b q10 comparator
xcmp11 vdda vssa inp11 inn11 clk_latch nb_pre nb_pre_x speed_b q11 comparator
xcmp12 vdda vssa inp12 inn12 clk_latch nb_pre nb_pre_x speed_b q12 comparator
xcmp13 vdda vssa inp13 inn13 clk_latch nb_pre nb_pre_x speed_b q13 comparator
xcmp14 vdda vssa inp14 inn14 clk_latch nb_pre nb_pre_x speed_b q14 comparator
xcmp15 vdda vssa inp15 inn15 clk_latch nb_pre nb_pre_x speed_b q15 comparator
xcmp16 vdda vssa inp16 inn16 clk_latch nb_pre nb_pre_x speed_b q16 comparator
xcmp17 vdda vssa inp17 inn17 clk_latch nb_pre nb_pre_x speed_b q17 comparator
xcmp18 vdda vssa inp18 inn18 clk_latch nb_pre nb_pre_x speed_b q18 comparator

* Preamp outputs near their balance, so that the operating point converges
* directly and not by gmin stepping
.nodeset v(xcmp0.outp)=1.33 v(xcmp0.outn)=1.33 v(xcmp1.outp)=1.33 v(xcmp1.outn)=1.33 v(xcmp2.outp)=1.33 v(xcmp2.outn)=1.33 v(xcmp3.outp)=1.33 v(xcmp3.outn)=1.33
.nodeset v(xcmp4.outp)=1.33 v(xcmp4.outn)=1.33 v(xcmp5.outp)=1.33 v(xcmp5.outn)=1.33 v(xcmp6.outp)=1.33 v(xcmp6.outn)=1.33 v(xcmp7.outp)=1.33 v(xcmp7.outn)=1.33
.nodeset v(xcmp8.outp)=1.33 v(xcmp8.outn)=1.33 v(xcmp9.outp)=1.33 v(xcmp9.outn)=1.33 v(xcmp10.outp)=1.33 v(xcmp10.outn)=1.33 v(xcmp11.outp)=1.33 v(xcmp11.outn)=1.33
.nodeset v(xcmp12.outp)=1.33 v(xcmp12.outn)=1.33 v(xcmp13.outp)=1.33 v(xcmp13.outn)=1.33 v(xcmp14.outp)=1.33 v(xcmp14.outn)=1.33 v(xcmp15.outp)=1.33 v(xcmp15.outn)=1.33
.nodeset v(xcmp16.outp)=1.33 v(xcmp16.outn)=1.33 v(xcmp17.outp)=1.33 v(xcmp17.outn)=1.33 v(xcmp18.outp)=1.33 v(xcmp18.outn)=1.33

* Every latch starts with q low, so its first rise is its threshold
.ic v(xcmp0.xlat.x)={vdd}  v(xcmp1.xlat.x)={vdd}  v(xcmp2.xlat.x)={vdd}  v(xcmp3.xlat.x)={vdd}
+   v(xcmp4.xlat.x)={vdd}  v(xcmp5.xlat.x)={vdd}  v(xcmp6.xlat.x)={vdd}  v(xcmp7.xlat.x)={vdd}
+   v(xcmp8.xlat.x)={vdd}  v(xcmp9.xlat.x)={vdd}  v(xcmp10.xlat.x)={vdd} v(xcmp11.xlat.x)={vdd}
+   v(xcmp12.xlat.x)={vdd} v(xcmp13.xlat.x)={vdd} v(xcmp14.xlat.x)={vdd} v(xcmp15.xlat.x)={vdd}
+   v(xcmp16.xlat.x)={vdd} v(xcmp17.xlat.x)={vdd} v(xcmp18.xlat.x)={vdd}
+   v(xcmp0.xlat.y)=0  v(xcmp1.xlat.y)=0  v(xcmp2.xlat.y)=0  v(xcmp3.xlat.y)=0
+   v(xcmp4.xlat.y)=0  v(xcmp5.xlat.y)=0  v(xcmp6.xlat.y)=0  v(xcmp7.xlat.y)=0
+   v(xcmp8.xlat.y)=0  v(xcmp9.xlat.y)=0  v(xcmp10.xlat.y)=0 v(xcmp11.xlat.y)=0
+   v(xcmp12.xlat.y)=0 v(xcmp13.xlat.y)=0 v(xcmp14.xlat.y)=0 v(xcmp15.xlat.y)=0
+   v(xcmp16.xlat.y)=0 v(xcmp17.xlat.y)=0 v(xcmp18.xlat.y)=0

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
* Each run stops as the last window closes, and the sum of seed and search
* node then holds the threshold. The 50 MS/s clock and windows are written
* out, because parameters do not reach the control block.
.control
set num_threads=1
save sum0 sum1 sum2 sum3 sum4 sum5 sum6 sum7 sum8 sum9
+ sum10 sum11 sum12 sum13 sum14 sum15 sum16 sum17 sum18

foreach mode 200 50
  if $mode = 50
    alter vspeed dc = 0
    alter @vclk[pulse] = [ 0 $&vdd 10n 50p 50p 9.95n 20n ]
    alter @vscale[pwl] = [ 0 0 10.8n 0 10.85n 0.3 11.25n 0.3 11.3n 0 30.8n 0 30.85n 0.165 31.25n 0.165 31.3n 0 50.8n 0 50.85n 0.09075 51.25n 0.09075 51.3n 0 70.8n 0 70.85n 0.04991250 71.25n 0.04991250 71.3n 0 ]
    tran 50p 71.4n 0 20n
  else
    tran 50p 28.9n 0 5n
  end
  let last = length(time) - 1
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    let threshold = v(sum$index)[last]
    echo "threshold_{$mode}_{$index} = $&threshold"
    alter vseed$index dc = $&threshold
  end
end
.endc
.end
