v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sooch cascode mirror, two input branches (thesis Fig. 6.6), one for the whole DAC. IREF = n_ref unit currents into branch B; its copy feeds branch A through a PMOS mirror. VB and VCASC decoupled (MOS caps) against the cells' switching charge} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VCASC}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=MM4 L=0.15 W=1.49 nf=1 ad=0.4321 pd=3.56 as=0.4321 ps=3.56 nrd=0.19463 nrs=0.19463 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 40 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 70 0 0 {name=l2 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 20 100 0 0 {name=l3 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 20 70 0 0 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 230 0 0 {name=MM3 L=2 W=3.53 nf=1 ad=1.0237 pd=7.64 as=1.0237 ps=7.64 nrd=0.08215 nrs=0.08215 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 200 0 0 {name=l5 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} -20 230 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 260 0 0 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 230 0 0 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 390 0 0 {name=MMX L=2 W=3.53 nf=1 ad=1.0237 pd=7.64 as=1.0237 ps=7.64 nrd=0.08215 nrs=0.08215 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 360 0 0 {name=l9 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} -20 390 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 420 0 0 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 390 0 0 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MMP1 L=1 W=16.578 nf=1 ad=4.80762 pd=33.736 as=4.80762 ps=33.736 nrd=0.01749 nrs=0.01749 sa=0 sb=0 sd=0 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 580 0 0 {name=l13 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} -20 550 0 0 {name=l14 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 20 520 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 550 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 710 0 0 {name=MMP2 L=1 W=16.578 nf=1 ad=4.80762 pd=33.736 as=4.80762 ps=33.736 nrd=0.01749 nrs=0.01749 sa=0 sb=0 sd=0 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 740 0 0 {name=l17 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} -20 710 0 0 {name=l18 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 20 680 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 710 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 870 0 0 {name=MM6 L=0.15 W=1.49 nf=1 ad=0.4321 pd=3.56 as=0.4321 ps=3.56 nrd=0.19463 nrs=0.19463 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 840 0 0 {name=l21 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} -20 870 0 0 {name=l22 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 20 900 0 0 {name=l23 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 20 870 0 0 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1030 0 0 {name=MM5 L=1 W=3.62 nf=1 ad=1.0498 pd=7.82 as=1.0498 ps=7.82 nrd=0.08011 nrs=0.08011 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l25 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} -20 1030 0 0 {name=l26 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 20 1060 0 0 {name=l27 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 70 0 0 {name=MDCVB L=2 W=20 nf=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=413 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 40 0 0 {name=l29 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 70 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 520 100 0 0 {name=l31 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 520 70 0 0 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 230 0 0 {name=MDCVCASC L=2 W=20 nf=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=81 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 200 0 0 {name=l33 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 230 0 0 {name=l34 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 520 260 0 0 {name=l35 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 520 230 0 0 {name=l36 sig_type=std_logic lab=VSSA}
