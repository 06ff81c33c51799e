v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF-DAC cell, weight 2 (all devices = 2 x unit). Sizes: analysis/sizing.json} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VB}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VCASC}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=LOP}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=LON}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=SELP}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=SELPB}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=SELN}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=SELNB}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=OUTP}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=MT L=2 W=3.53 nf=1 ad=1.0237 pd=7.64 as=1.0237 ps=7.64 nrd=0.08215 nrs=0.08215 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 40 0 0 {name=l1 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -20 70 0 0 {name=l2 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 20 100 0 0 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 70 0 0 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 230 0 0 {name=MSA L=0.15 W=1.49 nf=1 ad=0.4321 pd=3.56 as=0.4321 ps=3.56 nrd=0.19463 nrs=0.19463 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 200 0 0 {name=l5 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} -20 230 0 0 {name=l6 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 20 260 0 0 {name=l7 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 230 0 0 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 390 0 0 {name=MSB L=0.15 W=1.49 nf=1 ad=0.4321 pd=3.56 as=0.4321 ps=3.56 nrd=0.19463 nrs=0.19463 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 360 0 0 {name=l9 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} -20 390 0 0 {name=l10 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 20 420 0 0 {name=l11 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 390 0 0 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 550 0 0 {name=MQ1 L=0.15 W=0.95 nf=1 ad=0.2755 pd=2.48 as=0.2755 ps=2.48 nrd=0.30526 nrs=0.30526 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 550 0 0 {name=l14 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 20 580 0 0 {name=l15 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 20 550 0 0 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 710 0 0 {name=MQ2 L=0.15 W=0.95 nf=1 ad=0.2755 pd=2.48 as=0.2755 ps=2.48 nrd=0.30526 nrs=0.30526 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 680 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 710 0 0 {name=l18 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 20 740 0 0 {name=l19 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 20 710 0 0 {name=l20 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 870 0 0 {name=MQ3 L=0.15 W=0.95 nf=1 ad=0.2755 pd=2.48 as=0.2755 ps=2.48 nrd=0.30526 nrs=0.30526 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 840 0 0 {name=l21 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 870 0 0 {name=l22 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 20 900 0 0 {name=l23 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 870 0 0 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1030 0 0 {name=MQ4 L=0.15 W=0.95 nf=1 ad=0.2755 pd=2.48 as=0.2755 ps=2.48 nrd=0.30526 nrs=0.30526 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 1030 0 0 {name=l26 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 20 1060 0 0 {name=l27 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 70 0 0 {name=MTNP L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 40 0 0 {name=l29 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 480 70 0 0 {name=l30 sig_type=std_logic lab=SELP}
C {devices/lab_pin.sym} 520 100 0 0 {name=l31 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 520 70 0 0 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 500 230 0 0 {name=MTPP L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 260 0 0 {name=l33 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 480 230 0 0 {name=l34 sig_type=std_logic lab=SELPB}
C {devices/lab_pin.sym} 520 200 0 0 {name=l35 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 520 230 0 0 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 390 0 0 {name=MPDP L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 360 0 0 {name=l37 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 480 390 0 0 {name=l38 sig_type=std_logic lab=SELPB}
C {devices/lab_pin.sym} 520 420 0 0 {name=l39 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 520 390 0 0 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=MTNN L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 520 0 0 {name=l41 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 480 550 0 0 {name=l42 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 520 580 0 0 {name=l43 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 520 550 0 0 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 500 710 0 0 {name=MTPN L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 740 0 0 {name=l45 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 480 710 0 0 {name=l46 sig_type=std_logic lab=SELNB}
C {devices/lab_pin.sym} 520 680 0 0 {name=l47 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 520 710 0 0 {name=l48 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 870 0 0 {name=MPDN L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 840 0 0 {name=l49 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 480 870 0 0 {name=l50 sig_type=std_logic lab=SELNB}
C {devices/lab_pin.sym} 520 900 0 0 {name=l51 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 520 870 0 0 {name=l52 sig_type=std_logic lab=VSSA}
