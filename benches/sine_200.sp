tahfoldadc sine at 200 MS/s
* ============================================================================
* sine_200.sp: 128-sample coherent sine, 200 MS/s mode
* ============================================================================
* fin = 5/128 fs. The amplitude stays 1 LSB inside full scale so that the
* reference drop never clips the tone.

.param period      = 5n
.param speed_level = {vdd}
.include converter.inc
.include encoder.inc

.param warmup      = 3
.param samples     = 128
.param cycles      = {warmup + samples + 3}
.param tstop       = {cycles * period}
.param fin         = {5 / (samples * period)}
.param amplitude   = {31 * lsb}

vin vin_s 0 sin({(vrefh_level + vrefl_level) / 2} {amplitude} {fin} 0 0 10)

.tran 50p {tstop} 0 250p
.save v(clk) v(vinp) v(vreflp) v(vrefhp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)

.control
* As in the ramps, xtrtol stands in for the trtol that XSPICE forces to 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata sine.txt v(clk) v(vinp) v(vreflp) v(vrefhp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
