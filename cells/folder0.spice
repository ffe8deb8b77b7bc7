* ============================================================================
* folder0.spice: folder 0, folding by 4 with the full-scale pair
* ============================================================================
.subckt folder0 vdda vssa vin ref0 ref1 ref2 ref3 ref4 nb nb_x speed_b outp outn

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
* gm/ID 21.3 /V at 75 uA, vsb 0.6 V, 27 C (gm/ID table), IC about 0.65.
* Five of these drains load each output, so their width sets the settling
* in the 2.5 ns hold. Folder 0 spends its extra tail on the full-scale
* pair, so its end crossings at 0 and 64 keep the end-fold residual of the
* neighbour pair (T1 to T3 and T61 to T63 in part).
* W L = 14 um^2, 0.9 mV Vth sigma a device
* Even pairs put their tap side on outp, odd pairs on outn.
xm0r outp  ref0  s0  vssa sky130_fd_pr__nfet_01v8 w=56.0 l=0.25 nf=2 ad=8.120 as=16.240 pd=56.58 ps=113.16
xm0v outn  vin   s0  vssa sky130_fd_pr__nfet_01v8 w=56.0 l=0.25 nf=2 ad=8.120 as=16.240 pd=56.58 ps=113.16
xm1r outn  ref1  s1  vssa sky130_fd_pr__nfet_01v8 w=56.0 l=0.25 nf=2 ad=8.120 as=16.240 pd=56.58 ps=113.16
xm1v outp  vin   s1  vssa sky130_fd_pr__nfet_01v8 w=56.0 l=0.25 nf=2 ad=8.120 as=16.240 pd=56.58 ps=113.16
xm2r outp  ref2  s2  vssa sky130_fd_pr__nfet_01v8 w=56.0 l=0.25 nf=2 ad=8.120 as=16.240 pd=56.58 ps=113.16
xm2v outn  vin   s2  vssa sky130_fd_pr__nfet_01v8 w=56.0 l=0.25 nf=2 ad=8.120 as=16.240 pd=56.58 ps=113.16
xm3r outn  ref3  s3  vssa sky130_fd_pr__nfet_01v8 w=56.0 l=0.25 nf=2 ad=8.120 as=16.240 pd=56.58 ps=113.16
xm3v outp  vin   s3  vssa sky130_fd_pr__nfet_01v8 w=56.0 l=0.25 nf=2 ad=8.120 as=16.240 pd=56.58 ps=113.16

* ----------------------------------------------------------------------------
* Full-scale pair
* ----------------------------------------------------------------------------
* The extra tail-sized current, steered by vin against ref4 (VREFH) and
* sized as the input pairs: in range it centres the output on outp, and it
* gives the fifth crossing at tap 64 that T61 to T63 interpolate to.
xmcr outp  ref4  sc  vssa sky130_fd_pr__nfet_01v8 w=56.0 l=0.25 nf=2 ad=8.120 as=16.240 pd=56.58 ps=113.16
xmcv outn  vin   sc  vssa sky130_fd_pr__nfet_01v8 w=56.0 l=0.25 nf=2 ad=8.120 as=16.240 pd=56.58 ps=113.16

* ----------------------------------------------------------------------------
* Tails, 4 sub-units each
* ----------------------------------------------------------------------------
* 37.5 uA a sub-unit, nb always on, nb_x pulled to vssa at 50 MS/s.
* 40/4 um, 160 um^2: at 50 MS/s a tail is one sub-unit, so each is sized
* for matching alone. The output conductance stays near 2 uA/V a sub-unit
* at 0.4 V even at this length.
xts0a s0  nb   vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts0b s0  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts0c s0  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts0d s0  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts1a s1  nb   vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts1b s1  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts1c s1  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts1d s1  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts2a s2  nb   vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts2b s2  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts2c s2  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts2d s2  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts3a s3  nb   vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts3b s3  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts3c s3  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xts3d s3  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtsca sc  nb   vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtscb sc  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtscc sc  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtscd sc  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* R_L = 1.33 kOhm: I_T R_L = 0.2 V. Only the first R_L acts at 200 MS/s,
* so it is two 2 R_L units in parallel (xrlp0 with xrlp4), 523 um^2 in all,
* which halves its mismatch.
xrlp0 outp  midp  vssa sky130_fd_pr__res_high_po_5p73 l=45.68
xrlp4 outp  midp  vssa sky130_fd_pr__res_high_po_5p73 l=45.68
xrlp1 midp  upp1  vssa sky130_fd_pr__res_high_po_5p73 l=22.2
xrlp2 upp1  upp2  vssa sky130_fd_pr__res_high_po_5p73 l=22.2
xrlp3 upp2  vdda  vssa sky130_fd_pr__res_high_po_5p73 l=22.2
xrln0 outn  midn  vssa sky130_fd_pr__res_high_po_5p73 l=45.68
xrln4 outn  midn  vssa sky130_fd_pr__res_high_po_5p73 l=45.68
xrln1 midn  upn1  vssa sky130_fd_pr__res_high_po_5p73 l=22.2
xrln2 upn1  upn2  vssa sky130_fd_pr__res_high_po_5p73 l=22.2
xrln3 upn2  vdda  vssa sky130_fd_pr__res_high_po_5p73 l=22.2

* Shorts 3 R_L at 200 MS/s, 20 um wide to stay well below R_L
xsp midp speed_b vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn midn speed_b vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends folder0
