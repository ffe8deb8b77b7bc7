* ============================================================================
* folder.spice: folding-by-4 stage of folders 1 to 3
* ============================================================================
.subckt folder vdda vssa vin ref0 ref1 ref2 ref3 refo nb nb_x speed_b outp outn

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
* gm/ID 21.3 /V at 75 uA, vsb 0.6 V, 27 C (gm/ID table), IC about 0.65.
* Five of these drains load each output, so their width sets the settling
* in the 2.5 ns hold.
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
* Centring current and end neighbours
* ----------------------------------------------------------------------------
* The extra tail-sized current flows in two halves, both on outp in range,
* which centres the output. Each half also stands in for the neighbour
* pair that the end crossing at ref0 or ref3 lacks 16 LSB out, whose
* residual would cancel that of the neighbour 16 LSB in.
* Half tails: 20/4 um, half a tail sub-unit, 18.75 uA each.
xtla slo  nb   vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtlb slo  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtlc slo  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtld slo  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtha shi  nb   vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xthb shi  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xthc shi  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xthd shi  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Lower end: over-range pair on refo, 16 LSB below ref0 on the ladder's
* extension. It runs on half the current, so its vin side is one pair
* finger, at the pairs' density, and its tap side two fingers, which
* doubles the residual share back to that of a whole pair.
xalv  outp  vin   slo  vssa sky130_fd_pr__nfet_01v8 w=28 l=0.25 ad=8.120 as=8.120 pd=56.58 ps=56.58
xalr  outn  refo  slo  vssa sky130_fd_pr__nfet_01v8 w=56.0 l=0.25 nf=2 ad=8.120 as=16.240 pd=56.58 ps=113.16

* Upper end: residual replica. No tap lies 16 LSB above ref3, so B_hi makes
* the residual on taps ref3 and ref2 at the pairs' current density, one
* majority finger against eight minority fingers, and A_hi on its minority
* side switches that share to outn as vin passes ref3. Both follow process,
* supply and temperature as the missing pair's residual does. B_hi sits at
* the bottom because its taps lie below the upper end, which leaves A_hi
* 0.2 V at ss_cold.
xbhm  outp  ref3  shi  vssa sky130_fd_pr__nfet_01v8 w=28 l=0.25 ad=8.120 as=8.120 pd=56.58 ps=56.58
xbhn  yhi   ref2  shi  vssa sky130_fd_pr__nfet_01v8 w=224 l=0.25 nf=8 ad=32.480 as=40.600 pd=226.32 ps=282.90
* A_hi carries the residual alone, at most 18 uA, so 7 um will do.
xahv  outn  vin   yhi  vssa sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.030 as=2.030 pd=14.58 ps=14.58
xahr  outp  ref3  yhi  vssa sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.030 as=2.030 pd=14.58 ps=14.58

* ----------------------------------------------------------------------------
* Pair tails, 4 sub-units each
* ----------------------------------------------------------------------------
* 37.5 uA a sub-unit, nb always on, nb_x pulled to vssa at 50 MS/s.
* 40/4 um, 160 um^2: at 50 MS/s a tail is one sub-unit, so each is sized
* for matching alone.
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

.ends folder
