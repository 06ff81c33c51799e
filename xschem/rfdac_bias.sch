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
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=MM4 L=0.15 W=1.64 nf=1 ad=0.4756 pd=3.86 as=0.4756 ps=3.86 nrd=0.17683 nrs=0.17683 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 40 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 70 0 0 {name=l2 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 20 100 0 0 {name=l3 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 20 70 0 0 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 230 0 0 {name=MM3 L=2 W=3.89 nf=1 ad=1.1281 pd=8.36 as=1.1281 ps=8.36 nrd=0.07455 nrs=0.07455 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 200 0 0 {name=l5 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} -20 230 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 260 0 0 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 230 0 0 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 390 0 0 {name=MMX L=2 W=3.89 nf=1 ad=1.1281 pd=8.36 as=1.1281 ps=8.36 nrd=0.07455 nrs=0.07455 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 360 0 0 {name=l9 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} -20 390 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 420 0 0 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 390 0 0 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MMP1 L=1 W=18.236 nf=1 ad=5.28844 pd=37.052 as=5.28844 ps=37.052 nrd=0.0159 nrs=0.0159 sa=0 sb=0 sd=0 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 580 0 0 {name=l13 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} -20 550 0 0 {name=l14 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 20 520 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 550 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 710 0 0 {name=MMP2 L=1 W=18.236 nf=1 ad=5.28844 pd=37.052 as=5.28844 ps=37.052 nrd=0.0159 nrs=0.0159 sa=0 sb=0 sd=0 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 740 0 0 {name=l17 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} -20 710 0 0 {name=l18 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 20 680 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 710 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 870 0 0 {name=MM6 L=0.15 W=1.64 nf=1 ad=0.4756 pd=3.86 as=0.4756 ps=3.86 nrd=0.17683 nrs=0.17683 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 840 0 0 {name=l21 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} -20 870 0 0 {name=l22 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 20 900 0 0 {name=l23 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 20 870 0 0 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1030 0 0 {name=MM5 L=1 W=3.98 nf=1 ad=1.1542 pd=8.54 as=1.1542 ps=8.54 nrd=0.07286 nrs=0.07286 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l25 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} -20 1030 0 0 {name=l26 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 20 1060 0 0 {name=l27 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 70 0 0 {name=MDCVB L=2 W=19.982 nf=1 ad=5.79478 pd=40.544 as=5.79478 ps=40.544 nrd=0.01451 nrs=0.01451 sa=0 sb=0 sd=0 mult=455 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 40 0 0 {name=l29 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 70 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 520 100 0 0 {name=l31 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 520 70 0 0 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 230 0 0 {name=MDCVCASC L=2 W=19.922 nf=1 ad=5.77738 pd=40.424 as=5.77738 ps=40.424 nrd=0.01456 nrs=0.01456 sa=0 sb=0 sd=0 mult=90 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 200 0 0 {name=l33 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 230 0 0 {name=l34 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 520 260 0 0 {name=l35 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 520 230 0 0 {name=l36 sig_type=std_logic lab=VSSA}
