* ============================================================================
* clock_driver.spice: strobe and track-and-hold clock buffers
* ============================================================================

.subckt clock_driver vdda vssa clk clk_th clk_thb clk_latch

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------
xi1n    clkb  clk   vssa  vssa  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xi1p    clkb  clk   vdda  vdda  sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
xi2n    ck    clkb  vssa  vssa  sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
xi2p    ck    clkb  vdda  vdda  sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Strobe buffer
* ----------------------------------------------------------------------------
* 19 latches and the wire, about 0.4 pF
xl1n    lb    ck    vssa  vssa  sky130_fd_pr__nfet_01v8  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58
xl1p    lb    ck    vdda  vdda  sky130_fd_pr__pfet_01v8  w=12   l=0.15  ad=3.48  as=3.48  pd=24.58  ps=24.58
xl2n    clk_latch  lb  vssa  vssa  sky130_fd_pr__nfet_01v8  w=24  l=0.15  ad=6.96  as=6.96  pd=48.58  ps=48.58
xl2p    clk_latch  lb  vdda  vdda  sky130_fd_pr__pfet_01v8  w=48  l=0.15  ad=13.92 as=13.92 pd=96.58  ps=96.58

* ----------------------------------------------------------------------------
* Retrack delay line
* ----------------------------------------------------------------------------
* Long-channel inverters set the 0.4 ns from strobe to retrack. Their
* widths are set on the drawn block, whose extracted strips and wiring load
* these small nets most: at 1 and 2 um the drawn retrack came at 540 ps at
* tt, and at 2.2 and 4.4 um it comes at 394 ps.
xd1n    d1    ck    vssa  vssa  sky130_fd_pr__nfet_01v8  w=2.2  l=0.35  ad=0.638 as=0.638 pd=4.98   ps=4.98
xd1p    d1    ck    vdda  vdda  sky130_fd_pr__pfet_01v8  w=4.4  l=0.35  ad=1.276 as=1.276 pd=9.38   ps=9.38
xd2n    dly   d1    vssa  vssa  sky130_fd_pr__nfet_01v8  w=2.2  l=0.35  ad=0.638 as=0.638 pd=4.98   ps=4.98
xd2p    dly   d1    vdda  vdda  sky130_fd_pr__pfet_01v8  w=4.4  l=0.35  ad=1.276 as=1.276 pd=9.38   ps=9.38

* ----------------------------------------------------------------------------
* Track window gate
* ----------------------------------------------------------------------------
* clk_th is clk AND its delayed copy, so it falls with clk and rises late
xg1n    na    ck    gs    vssa  sky130_fd_pr__nfet_01v8  w=8    l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xg2n    gs    dly   vssa  vssa  sky130_fd_pr__nfet_01v8  w=8    l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xg1p    na    ck    vdda  vdda  sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xg2p    na    dly   vdda  vdda  sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58

xt1n    pt    na    vssa  vssa  sky130_fd_pr__nfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58  ps=32.58
xt1p    pt    na    vdda  vdda  sky130_fd_pr__pfet_01v8  w=32   l=0.15  ad=9.28  as=9.28  pd=64.58  ps=64.58

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* The pass gate stands in for one inverter delay, so clk_th and clk_thb
* cross together. The whole chain from the input buffer on was doubled with
* the switch, which kept the sampling edge within 30 ps of its old delay.
xt2n    ptb   pt    vssa  vssa  sky130_fd_pr__nfet_01v8  w=12   l=0.15  ad=3.48  as=3.48  pd=24.58  ps=24.58
xt2p    ptb   pt    vdda  vdda  sky130_fd_pr__pfet_01v8  w=24   l=0.15  ad=6.96  as=6.96  pd=48.58  ps=48.58
xt3n    clk_th  ptb  vssa  vssa  sky130_fd_pr__nfet_01v8  w=48   l=0.15  ad=13.92 as=13.92 pd=96.58  ps=96.58
xt3p    clk_th  ptb  vdda  vdda  sky130_fd_pr__pfet_01v8  w=96   l=0.15  ad=27.84 as=27.84 pd=192.58 ps=192.58

xpgn    pt    vdda  ptg   vssa  sky130_fd_pr__nfet_01v8  w=12   l=0.15  ad=3.48  as=3.48  pd=24.58  ps=24.58
xpgp    pt    vssa  ptg   vdda  sky130_fd_pr__pfet_01v8  w=24   l=0.15  ad=6.96  as=6.96  pd=48.58  ps=48.58
xt4n    clk_thb  ptg  vssa  vssa  sky130_fd_pr__nfet_01v8  w=64   l=0.15  ad=18.56 as=18.56 pd=128.58 ps=128.58
xt4p    clk_thb  ptg  vdda  vdda  sky130_fd_pr__pfet_01v8  w=128  l=0.15  ad=37.12 as=37.12 pd=256.58 ps=256.58

.ends clock_driver
