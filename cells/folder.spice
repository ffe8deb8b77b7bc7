* ============================================================================
* folder.spice: folding-by-4 stage of folders 1 to 3, with end-fold replicas
* ============================================================================
.subckt folder vdda vssa vin ref0 ref1 ref2 ref3 nb nb_x speed_b outp outn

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
* Centring current with end-fold replicas
* ----------------------------------------------------------------------------
* The extra tail-sized current flows in two halves, both on outp in range,
* which centres the output. The end crossings at ref0 and ref3 lack the
* neighbour pair 16 LSB out, whose residual current would cancel that of
* the neighbour 16 LSB in. Each half makes that residual near its end: a
* replica pair B on two taps 16 LSB apart at the pairs' current density
* gives the residual fraction, and a pair A on vin and the end tap switches
* it from outp to outn as vin passes the end. Both come from the same
* devices and bias as the pairs, so the correction follows process,
* supply and temperature as the residual does.
* Half tails: 20/4 um, half a tail sub-unit, 18.75 uA each; lower half on
* slo, upper half on shi.
xtla slo  nb   vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtlb slo  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtlc slo  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtld slo  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtha shi  nb   vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xthb shi  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xthc shi  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xthd shi  nb_x vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Lower end. A_lo carries the half, so it is one pair finger (28 um) and
* has the pairs' transfer; below ref0 it hands the half to B_lo. B_lo sits
* on A_lo, because its taps lie above the lower end and leave A_lo 0.3 V.
xalv  outp  vin   slo  vssa sky130_fd_pr__nfet_01v8 w=28 l=0.25 ad=8.120 as=8.120 pd=56.58 ps=56.58
xalr  xlo   ref0  slo  vssa sky130_fd_pr__nfet_01v8 w=28 l=0.25 ad=8.120 as=8.120 pd=56.58 ps=56.58
* B_lo: majority one finger on ref2, minority eight fingers on ref1, 16 LSB
* lower; 8 times the residual of one finger at 16 LSB, set by the crossings
* testbench at tt, ss_cold and ff_hot.
xblm  outp  ref2  xlo  vssa sky130_fd_pr__nfet_01v8 w=28 l=0.25 ad=8.120 as=8.120 pd=56.58 ps=56.58
xbln  xlc   ref1  xlo  vssa sky130_fd_pr__nfet_01v8 w=224 l=0.25 nf=8 ad=32.480 as=40.600 pd=226.32 ps=282.90
* Cascode: keeps the 224 um drain of B_lo off outn; 18 uA at most.
xblc  outn  vdda  xlc  vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.160 as=1.160 pd=8.58 ps=8.58

* Upper end. B_hi sits at the bottom, on ref3 and ref2, and A_hi on its
* minority side switches that residual to outn above ref3; its taps lie
* below the upper end, so A_hi keeps 0.2 V at ss_cold.
xbhm  outp  ref3  shi  vssa sky130_fd_pr__nfet_01v8 w=28 l=0.25 ad=8.120 as=8.120 pd=56.58 ps=56.58
xbhn  yhi   ref2  shi  vssa sky130_fd_pr__nfet_01v8 w=224 l=0.25 nf=8 ad=32.480 as=40.600 pd=226.32 ps=282.90
* A_hi carries the residual alone, at most 18 uA: 7 um.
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
