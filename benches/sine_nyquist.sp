tahfoldadc sine near Nyquist at 200 MS/s
* ============================================================================
* sine_nyquist.sp: 128-sample sine at 63/128 fs, 200 MS/s mode
* ============================================================================
.param period      = 5n
.param speed_level = {vdd}
.include nyquist.inc
.save v(clk) v(vinp) v(vreflp) v(vrefhp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata sine.txt v(clk) v(vinp) v(vreflp) v(vrefhp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
