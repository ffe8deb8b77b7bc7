* ============================================================================
* preamp.spice: resistive-load comparator preamplifier
* ============================================================================

.subckt preamp vdda vssa inp inn nb nb_x speed_b outp outn

* ----------------------------------------------------------------------------
* Input pair and cascodes
* ----------------------------------------------------------------------------
* 13 um^2 a device, about 1.45 mV pair offset. The cascodes hold the pair
* drains still and remove the Miller term, so each phase sees 86 fF against
* 83 fF for the old 20/0.5 um pair without them.
xm1     dn    inp   tail  vssa  sky130_fd_pr__nfet_01v8  w=26   l=0.5   ad=7.54   as=7.54   pd=52.58  ps=52.58
xm2     dp    inn   tail  vssa  sky130_fd_pr__nfet_01v8  w=26   l=0.5   ad=7.54   as=7.54   pd=52.58  ps=52.58
xc1     outn  vdda  dn    vssa  sky130_fd_pr__nfet_01v8  w=16   l=0.15  ad=4.64   as=4.64   pd=32.58  ps=32.58
xc2     outp  vdda  dp    vssa  sky130_fd_pr__nfet_01v8  w=16   l=0.15  ad=4.64   as=4.64   pd=32.58  ps=32.58

* ----------------------------------------------------------------------------
* Tail, four sub-units
* ----------------------------------------------------------------------------
xt0     tail  nb    vssa  vssa  sky130_fd_pr__nfet_01v8  w=10  l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
xt1     tail  nb_x  vssa  vssa  sky130_fd_pr__nfet_01v8  w=10  l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
xt2     tail  nb_x  vssa  vssa  sky130_fd_pr__nfet_01v8  w=10  l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
xt3     tail  nb_x  vssa  vssa  sky130_fd_pr__nfet_01v8  w=10  l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Loads, R_P about 6 kOhm
* ----------------------------------------------------------------------------
* The load grows by 4 when the tail drops by 4, so gain and output common
* mode hold in both modes.
* 34.5 um^2 a resistor keeps load mismatch near 0.35 mV at the input
xrn0    outn  midn  vssa  sky130_fd_pr__res_high_po  w=1.41  l=24.5
xrn1    midn  rn1   vssa  sky130_fd_pr__res_high_po  w=1.41  l=24.5
xrn2    rn1   rn2   vssa  sky130_fd_pr__res_high_po  w=1.41  l=24.5
xrn3    rn2   vdda  vssa  sky130_fd_pr__res_high_po  w=1.41  l=24.5
xrp0    outp  midp  vssa  sky130_fd_pr__res_high_po  w=1.41  l=24.5
xrp1    midp  rp1   vssa  sky130_fd_pr__res_high_po  w=1.41  l=24.5
xrp2    rp1   rp2   vssa  sky130_fd_pr__res_high_po  w=1.41  l=24.5
xrp3    rp2   vdda  vssa  sky130_fd_pr__res_high_po  w=1.41  l=24.5

* ----------------------------------------------------------------------------
* Speed switches across 3 R_P
* ----------------------------------------------------------------------------
* Ron under 5% of R_P at ss_cold
xsn     midn  speed_b  vdda  vdda  sky130_fd_pr__pfet_01v8  w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xsp     midp  speed_b  vdda  vdda  sky130_fd_pr__pfet_01v8  w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58

.ends preamp
