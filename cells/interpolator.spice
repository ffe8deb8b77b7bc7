* ============================================================================
* interpolator.spice: resistive interpolator by 4, 16 phases
* ============================================================================
.subckt interpolator ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n vssa

* Folder k drives ph{4k}. The ring closes on the opposite side of ph0,
* which makes the last segment run from F3 to -F0.
* 2.1 kOhm a resistor, 1.6 R_L, so a segment is 6.3 R_L. The lower value
* trades phase slope at 50 MS/s for settling of the preamp input load.

* ----------------------------------------------------------------------------
* P string
* ----------------------------------------------------------------------------
xrp0  ph0p   ph1p   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp1  ph1p   ph2p   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp2  ph2p   ph3p   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp3  ph3p   ph4p   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp4  ph4p   ph5p   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp5  ph5p   ph6p   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp6  ph6p   ph7p   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp7  ph7p   ph8p   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp8  ph8p   ph9p   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp9  ph9p   ph10p  vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp10 ph10p  ph11p  vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp11 ph11p  ph12p  vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp12 ph12p  ph13p  vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp13 ph13p  ph14p  vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp14 ph14p  ph15p  vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrp15 ph15p  ph0n   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8

* ----------------------------------------------------------------------------
* N string
* ----------------------------------------------------------------------------
xrn0  ph0n   ph1n   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn1  ph1n   ph2n   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn2  ph2n   ph3n   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn3  ph3n   ph4n   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn4  ph4n   ph5n   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn5  ph5n   ph6n   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn6  ph6n   ph7n   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn7  ph7n   ph8n   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn8  ph8n   ph9n   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn9  ph9n   ph10n  vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn10 ph10n  ph11n  vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn11 ph11n  ph12n  vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn12 ph12n  ph13n  vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn13 ph13n  ph14n  vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn14 ph14n  ph15n  vssa sky130_fd_pr__res_high_po w=1.41 l=7.8
xrn15 ph15n  ph0p   vssa sky130_fd_pr__res_high_po w=1.41 l=7.8

.ends interpolator
