* ============================================================================
* latch.spice: StrongARM latch with NOR set-reset hold
* ============================================================================

.subckt latch vdda vssa clk inp inn q

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
xm0     tail  clk   vssa  vssa  sky130_fd_pr__nfet_01v8  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58

* The NMOS cross pair set most of the latch offset at 3 um, more than the
* input pair did. Short devices carry a size penalty in the kit's mismatch
* model, so both pairs grew rather than lengthened.
xm1     xp    inp   tail  vssa  sky130_fd_pr__nfet_01v8  w=10   l=0.2   ad=2.9    as=2.9    pd=20.58  ps=20.58
xm2     xn    inn   tail  vssa  sky130_fd_pr__nfet_01v8  w=10   l=0.2   ad=2.9    as=2.9    pd=20.58  ps=20.58

xm3     on    op    xp    vssa  sky130_fd_pr__nfet_01v8  w=6    l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58
xm4     op    on    xn    vssa  sky130_fd_pr__nfet_01v8  w=6    l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58

* The PMOS pair was 2 um. With the drawn wiring on and op settled near 0.78 V
* during regeneration at ss_cold, where the NMOS pair has little overdrive,
* and 6 um raises that trip point (decision at 1 mV 948 to 809 ps there).
xm5     on    op    vdda  vdda  sky130_fd_pr__pfet_01v8  w=6    l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58
xm6     op    on    vdda  vdda  sky130_fd_pr__pfet_01v8  w=6    l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58

* ----------------------------------------------------------------------------
* Reset switches
* ----------------------------------------------------------------------------
xr1     on    clk   vdda  vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xr2     op    clk   vdda  vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xr3     xp    clk   vdda  vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xr4     xn    clk   vdda  vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Buffers
* ----------------------------------------------------------------------------
* Only these inverters load on and op, and both start every evaluation in the
* same state. A set-reset gate on on and op gave each node a capacitance that
* depended on the stored bit, which acted as a hysteresis of several mV.
xb1n    onb   on    vssa  vssa  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xb1p    onb   on    vdda  vdda  sky130_fd_pr__pfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58
xb2n    opb   op    vssa  vssa  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xb2p    opb   op    vdda  vdda  sky130_fd_pr__pfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58

* ----------------------------------------------------------------------------
* NOR set-reset latch
* ----------------------------------------------------------------------------
* onb clears x when inp > inn, opb clears y otherwise
xa1p    sa    onb   vdda  vdda  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xa2p    x     y     sa    vdda  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xa3n    x     onb   vssa  vssa  sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
xa4n    x     y     vssa  vssa  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

xc1p    sc    opb   vdda  vdda  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xc2p    y     x     sc    vdda  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xc3n    y     opb   vssa  vssa  sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
xc4n    y     x     vssa  vssa  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------
* opb also pulls q low at once. It overrides the inverter PMOS until x has
* risen through the slow NOR path, which saves two gate delays on a falling q.
xo1p    q     x     vdda  vdda  sky130_fd_pr__pfet_01v8  w=7    l=0.15  ad=2.03   as=2.03   pd=14.58  ps=14.58
xo2n    q     x     vssa  vssa  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xo3n    q     opb   vssa  vssa  sky130_fd_pr__nfet_01v8  w=8    l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58

.ends latch
