* ============================================================================
* track_hold.spice: transmission-gate sampler with dummy switches
* ============================================================================

.subckt track_hold vdda vssa vin clk_th clk_thb vout

* ----------------------------------------------------------------------------
* Main switch
* ----------------------------------------------------------------------------
* Low-Vt devices because a regular-Vt gate leaves a dead band near 1.0 V at
* ss_cold. The PMOS carries the range above 1.0 V, the NMOS the bottom end.
* Both doubled against the folders' level-dependent gate load: at half this
* width the sampling delay moved by 230 ps over the range at ss_cold.
xmn     vin   clk_th   vout  vssa  sky130_fd_pr__nfet_01v8_lvt  w=140  l=0.15  ad=40.6  as=40.6  pd=280.58  ps=280.58
xmp     vin   clk_thb  vout  vdda  sky130_fd_pr__pfet_01v8_lvt  w=300  l=0.35  ad=87    as=87    pd=600.58  ps=600.58

* ----------------------------------------------------------------------------
* Dummies on the hold side
* ----------------------------------------------------------------------------
* The PMOS dummy is 0.65 of the main device, not half, because more than
* half of the PMOS channel charge reaches the hold side at these edges.
* 0.61 and 0.69 left 0.2 and 0.6 LSB more pedestal spread at tt.
xdn     vout  clk_thb  vout  vssa  sky130_fd_pr__nfet_01v8_lvt  w=70   l=0.15  ad=20.3  as=20.3  pd=140.58  ps=140.58
xdp     vout  clk_th   vout  vdda  sky130_fd_pr__pfet_01v8_lvt  w=196  l=0.35  ad=56.84 as=56.84 pd=392.58  ps=392.58

* ----------------------------------------------------------------------------
* Hold capacitor
* ----------------------------------------------------------------------------
* 1.6 pF MIM with about 0.4 pF of folder and coarse preamp gates outside.
* At 2 pF the 0.64 V fall to 1.0 V left 0.34 LSB at ss_cold, where the
* switch is weakest. Below 1.6 pF the pedestal grows faster than the
* settling error falls.
xch     vout  vssa  sky130_fd_pr__cap_mim_m3_1  w=28.3  l=28.3

.ends track_hold
