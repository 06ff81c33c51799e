v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decoder + registers (sky130_fd_sc_hd, instantiated from the kit) on VDDD/VSSD. Registers drive the cells' switches and the LO-driver enables (thesis T:1696)} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSSD}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=D0}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=D1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=D2}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=D3}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=D4}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=D5}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=D6}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=D7}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=SIGN}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=SELP0}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=SELP1}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=SELP2}
C {devices/opin.sym} -400 600 0 0 {name=p16 lab=SELP3}
C {devices/opin.sym} -400 640 0 0 {name=p17 lab=SELP4}
C {devices/opin.sym} -400 680 0 0 {name=p18 lab=SELP5}
C {devices/opin.sym} -400 720 0 0 {name=p19 lab=SELP6}
C {devices/opin.sym} -400 760 0 0 {name=p20 lab=SELP7}
C {devices/opin.sym} -400 800 0 0 {name=p21 lab=SELP8}
C {devices/opin.sym} -400 840 0 0 {name=p22 lab=SELP9}
C {devices/opin.sym} -400 880 0 0 {name=p23 lab=SELP10}
C {devices/opin.sym} -400 920 0 0 {name=p24 lab=SELP11}
C {devices/opin.sym} -400 960 0 0 {name=p25 lab=SELP12}
C {devices/opin.sym} -400 1000 0 0 {name=p26 lab=SELP13}
C {devices/opin.sym} -400 1040 0 0 {name=p27 lab=SELP14}
C {devices/opin.sym} -400 1080 0 0 {name=p28 lab=SELP15}
C {devices/opin.sym} -400 1120 0 0 {name=p29 lab=SELP16}
C {devices/opin.sym} -400 1160 0 0 {name=p30 lab=SELP17}
C {devices/opin.sym} -400 1200 0 0 {name=p31 lab=SELP18}
C {devices/opin.sym} -400 1240 0 0 {name=p32 lab=SELPB0}
C {devices/opin.sym} -400 1280 0 0 {name=p33 lab=SELPB1}
C {devices/opin.sym} -400 1320 0 0 {name=p34 lab=SELPB2}
C {devices/opin.sym} -400 1360 0 0 {name=p35 lab=SELPB3}
C {devices/opin.sym} -400 1400 0 0 {name=p36 lab=SELPB4}
C {devices/opin.sym} -400 1440 0 0 {name=p37 lab=SELPB5}
C {devices/opin.sym} -400 1480 0 0 {name=p38 lab=SELPB6}
C {devices/opin.sym} -400 1520 0 0 {name=p39 lab=SELPB7}
C {devices/opin.sym} -400 1560 0 0 {name=p40 lab=SELPB8}
C {devices/opin.sym} -400 1600 0 0 {name=p41 lab=SELPB9}
C {devices/opin.sym} -400 1640 0 0 {name=p42 lab=SELPB10}
C {devices/opin.sym} -400 1680 0 0 {name=p43 lab=SELPB11}
C {devices/opin.sym} -400 1720 0 0 {name=p44 lab=SELPB12}
C {devices/opin.sym} -400 1760 0 0 {name=p45 lab=SELPB13}
C {devices/opin.sym} -400 1800 0 0 {name=p46 lab=SELPB14}
C {devices/opin.sym} -400 1840 0 0 {name=p47 lab=SELPB15}
C {devices/opin.sym} -400 1880 0 0 {name=p48 lab=SELPB16}
C {devices/opin.sym} -400 1920 0 0 {name=p49 lab=SELPB17}
C {devices/opin.sym} -400 1960 0 0 {name=p50 lab=SELPB18}
C {devices/opin.sym} -400 2000 0 0 {name=p51 lab=SELN0}
C {devices/opin.sym} -400 2040 0 0 {name=p52 lab=SELN1}
C {devices/opin.sym} -400 2080 0 0 {name=p53 lab=SELN2}
C {devices/opin.sym} -400 2120 0 0 {name=p54 lab=SELN3}
C {devices/opin.sym} -400 2160 0 0 {name=p55 lab=SELN4}
C {devices/opin.sym} -400 2200 0 0 {name=p56 lab=SELN5}
C {devices/opin.sym} -400 2240 0 0 {name=p57 lab=SELN6}
C {devices/opin.sym} -400 2280 0 0 {name=p58 lab=SELN7}
C {devices/opin.sym} -400 2320 0 0 {name=p59 lab=SELN8}
C {devices/opin.sym} -400 2360 0 0 {name=p60 lab=SELN9}
C {devices/opin.sym} -400 2400 0 0 {name=p61 lab=SELN10}
C {devices/opin.sym} -400 2440 0 0 {name=p62 lab=SELN11}
C {devices/opin.sym} -400 2480 0 0 {name=p63 lab=SELN12}
C {devices/opin.sym} -400 2520 0 0 {name=p64 lab=SELN13}
C {devices/opin.sym} -400 2560 0 0 {name=p65 lab=SELN14}
C {devices/opin.sym} -400 2600 0 0 {name=p66 lab=SELN15}
C {devices/opin.sym} -400 2640 0 0 {name=p67 lab=SELN16}
C {devices/opin.sym} -400 2680 0 0 {name=p68 lab=SELN17}
C {devices/opin.sym} -400 2720 0 0 {name=p69 lab=SELN18}
C {devices/opin.sym} -400 2760 0 0 {name=p70 lab=SELNB0}
C {devices/opin.sym} -400 2800 0 0 {name=p71 lab=SELNB1}
C {devices/opin.sym} -400 2840 0 0 {name=p72 lab=SELNB2}
C {devices/opin.sym} -400 2880 0 0 {name=p73 lab=SELNB3}
C {devices/opin.sym} -400 2920 0 0 {name=p74 lab=SELNB4}
C {devices/opin.sym} -400 2960 0 0 {name=p75 lab=SELNB5}
C {devices/opin.sym} -400 3000 0 0 {name=p76 lab=SELNB6}
C {devices/opin.sym} -400 3040 0 0 {name=p77 lab=SELNB7}
C {devices/opin.sym} -400 3080 0 0 {name=p78 lab=SELNB8}
C {devices/opin.sym} -400 3120 0 0 {name=p79 lab=SELNB9}
C {devices/opin.sym} -400 3160 0 0 {name=p80 lab=SELNB10}
C {devices/opin.sym} -400 3200 0 0 {name=p81 lab=SELNB11}
C {devices/opin.sym} -400 3240 0 0 {name=p82 lab=SELNB12}
C {devices/opin.sym} -400 3280 0 0 {name=p83 lab=SELNB13}
C {devices/opin.sym} -400 3320 0 0 {name=p84 lab=SELNB14}
C {devices/opin.sym} -400 3360 0 0 {name=p85 lab=SELNB15}
C {devices/opin.sym} -400 3400 0 0 {name=p86 lab=SELNB16}
C {devices/opin.sym} -400 3440 0 0 {name=p87 lab=SELNB17}
C {devices/opin.sym} -400 3480 0 0 {name=p88 lab=SELNB18}
C {devices/opin.sym} -400 3520 0 0 {name=p89 lab=LOEN0}
C {devices/opin.sym} -400 3560 0 0 {name=p90 lab=LOEN1}
C {devices/opin.sym} -400 3600 0 0 {name=p91 lab=LOEN2}
C {devices/opin.sym} -400 3640 0 0 {name=p92 lab=LOEN3}
C {devices/opin.sym} -400 3680 0 0 {name=p93 lab=LOEN4}
C {devices/opin.sym} -400 3720 0 0 {name=p94 lab=LOEN5}
C {devices/opin.sym} -400 3760 0 0 {name=p95 lab=LOEN6}
C {devices/opin.sym} -400 3800 0 0 {name=p96 lab=LOEN7}
C {devices/opin.sym} -400 3840 0 0 {name=p97 lab=LOEN8}
C {devices/opin.sym} -400 3880 0 0 {name=p98 lab=LOEN9}
C {devices/opin.sym} -400 3920 0 0 {name=p99 lab=LOEN10}
C {devices/opin.sym} -400 3960 0 0 {name=p100 lab=LOEN11}
C {devices/opin.sym} -400 4000 0 0 {name=p101 lab=LOEN12}
C {devices/opin.sym} -400 4040 0 0 {name=p102 lab=LOEN13}
C {devices/opin.sym} -400 4080 0 0 {name=p103 lab=LOEN14}
C {devices/opin.sym} -400 4120 0 0 {name=p104 lab=LOEN15}
C {rfdac_dec.sym} 0 590 0 0 {name=xdec}
C {devices/lab_pin.sym} -120 40 0 0 {name=l1 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} -120 60 0 0 {name=l2 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -120 80 0 0 {name=l3 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -120 100 0 0 {name=l4 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} -120 120 0 0 {name=l5 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} -120 140 0 0 {name=l6 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} -120 160 0 0 {name=l7 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} -120 180 0 0 {name=l8 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} -120 200 0 0 {name=l9 sig_type=std_logic lab=SIGN}
C {devices/lab_pin.sym} 120 40 0 0 {name=l10 sig_type=std_logic lab=d_SELP0}
C {devices/lab_pin.sym} 120 60 0 0 {name=l11 sig_type=std_logic lab=d_SELP1}
C {devices/lab_pin.sym} 120 80 0 0 {name=l12 sig_type=std_logic lab=d_SELP2}
C {devices/lab_pin.sym} 120 100 0 0 {name=l13 sig_type=std_logic lab=d_SELP3}
C {devices/lab_pin.sym} 120 120 0 0 {name=l14 sig_type=std_logic lab=d_SELP4}
C {devices/lab_pin.sym} 120 140 0 0 {name=l15 sig_type=std_logic lab=d_SELP5}
C {devices/lab_pin.sym} 120 160 0 0 {name=l16 sig_type=std_logic lab=d_SELP6}
C {devices/lab_pin.sym} 120 180 0 0 {name=l17 sig_type=std_logic lab=d_SELP7}
C {devices/lab_pin.sym} 120 200 0 0 {name=l18 sig_type=std_logic lab=d_SELP8}
C {devices/lab_pin.sym} 120 220 0 0 {name=l19 sig_type=std_logic lab=d_SELP9}
C {devices/lab_pin.sym} 120 240 0 0 {name=l20 sig_type=std_logic lab=d_SELP10}
C {devices/lab_pin.sym} 120 260 0 0 {name=l21 sig_type=std_logic lab=d_SELP11}
C {devices/lab_pin.sym} 120 280 0 0 {name=l22 sig_type=std_logic lab=d_SELP12}
C {devices/lab_pin.sym} 120 300 0 0 {name=l23 sig_type=std_logic lab=d_SELP13}
C {devices/lab_pin.sym} 120 320 0 0 {name=l24 sig_type=std_logic lab=d_SELP14}
C {devices/lab_pin.sym} 120 340 0 0 {name=l25 sig_type=std_logic lab=d_SELP15}
C {devices/lab_pin.sym} 120 360 0 0 {name=l26 sig_type=std_logic lab=d_SELP16}
C {devices/lab_pin.sym} 120 380 0 0 {name=l27 sig_type=std_logic lab=d_SELP17}
C {devices/lab_pin.sym} 120 400 0 0 {name=l28 sig_type=std_logic lab=d_SELP18}
C {devices/lab_pin.sym} 120 420 0 0 {name=l29 sig_type=std_logic lab=d_SELN0}
C {devices/lab_pin.sym} 120 440 0 0 {name=l30 sig_type=std_logic lab=d_SELN1}
C {devices/lab_pin.sym} 120 460 0 0 {name=l31 sig_type=std_logic lab=d_SELN2}
C {devices/lab_pin.sym} 120 480 0 0 {name=l32 sig_type=std_logic lab=d_SELN3}
C {devices/lab_pin.sym} 120 500 0 0 {name=l33 sig_type=std_logic lab=d_SELN4}
C {devices/lab_pin.sym} 120 520 0 0 {name=l34 sig_type=std_logic lab=d_SELN5}
C {devices/lab_pin.sym} 120 540 0 0 {name=l35 sig_type=std_logic lab=d_SELN6}
C {devices/lab_pin.sym} 120 560 0 0 {name=l36 sig_type=std_logic lab=d_SELN7}
C {devices/lab_pin.sym} 120 580 0 0 {name=l37 sig_type=std_logic lab=d_SELN8}
C {devices/lab_pin.sym} 120 600 0 0 {name=l38 sig_type=std_logic lab=d_SELN9}
C {devices/lab_pin.sym} 120 620 0 0 {name=l39 sig_type=std_logic lab=d_SELN10}
C {devices/lab_pin.sym} 120 640 0 0 {name=l40 sig_type=std_logic lab=d_SELN11}
C {devices/lab_pin.sym} 120 660 0 0 {name=l41 sig_type=std_logic lab=d_SELN12}
C {devices/lab_pin.sym} 120 680 0 0 {name=l42 sig_type=std_logic lab=d_SELN13}
C {devices/lab_pin.sym} 120 700 0 0 {name=l43 sig_type=std_logic lab=d_SELN14}
C {devices/lab_pin.sym} 120 720 0 0 {name=l44 sig_type=std_logic lab=d_SELN15}
C {devices/lab_pin.sym} 120 740 0 0 {name=l45 sig_type=std_logic lab=d_SELN16}
C {devices/lab_pin.sym} 120 760 0 0 {name=l46 sig_type=std_logic lab=d_SELN17}
C {devices/lab_pin.sym} 120 780 0 0 {name=l47 sig_type=std_logic lab=d_SELN18}
C {devices/lab_pin.sym} 120 800 0 0 {name=l48 sig_type=std_logic lab=d_LOEN0}
C {devices/lab_pin.sym} 120 820 0 0 {name=l49 sig_type=std_logic lab=d_LOEN1}
C {devices/lab_pin.sym} 120 840 0 0 {name=l50 sig_type=std_logic lab=d_LOEN2}
C {devices/lab_pin.sym} 120 860 0 0 {name=l51 sig_type=std_logic lab=d_LOEN3}
C {devices/lab_pin.sym} 120 880 0 0 {name=l52 sig_type=std_logic lab=d_LOEN4}
C {devices/lab_pin.sym} 120 900 0 0 {name=l53 sig_type=std_logic lab=d_LOEN5}
C {devices/lab_pin.sym} 120 920 0 0 {name=l54 sig_type=std_logic lab=d_LOEN6}
C {devices/lab_pin.sym} 120 940 0 0 {name=l55 sig_type=std_logic lab=d_LOEN7}
C {devices/lab_pin.sym} 120 960 0 0 {name=l56 sig_type=std_logic lab=d_LOEN8}
C {devices/lab_pin.sym} 120 980 0 0 {name=l57 sig_type=std_logic lab=d_LOEN9}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l58 sig_type=std_logic lab=d_LOEN10}
C {devices/lab_pin.sym} 120 1020 0 0 {name=l59 sig_type=std_logic lab=d_LOEN11}
C {devices/lab_pin.sym} 120 1040 0 0 {name=l60 sig_type=std_logic lab=d_LOEN12}
C {devices/lab_pin.sym} 120 1060 0 0 {name=l61 sig_type=std_logic lab=d_LOEN13}
C {devices/lab_pin.sym} 120 1080 0 0 {name=l62 sig_type=std_logic lab=d_LOEN14}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l63 sig_type=std_logic lab=d_LOEN15}
C {devices/lab_pin.sym} 120 1120 0 0 {name=l64 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 120 1140 0 0 {name=l65 sig_type=std_logic lab=VSSD}
C {sky130_stdcells/clkbuf_8.sym} 450 40 0 0 {name=xclk VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 40 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 490 40 0 0 {name=l67 sig_type=std_logic lab=CLKB}
C {sky130_stdcells/dfxbp_1.sym} 450 150 0 0 {name=xr1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 140 0 0 {name=l68 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 160 0 0 {name=l69 sig_type=std_logic lab=d_SELP0}
C {devices/lab_pin.sym} 540 140 0 0 {name=l70 sig_type=std_logic lab=SELP0}
C {devices/lab_pin.sym} 540 160 0 0 {name=l71 sig_type=std_logic lab=SELPB0}
C {sky130_stdcells/dfxbp_1.sym} 450 270 0 0 {name=xr2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 260 0 0 {name=l72 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 280 0 0 {name=l73 sig_type=std_logic lab=d_SELP1}
C {devices/lab_pin.sym} 540 260 0 0 {name=l74 sig_type=std_logic lab=SELP1}
C {devices/lab_pin.sym} 540 280 0 0 {name=l75 sig_type=std_logic lab=SELPB1}
C {sky130_stdcells/dfxbp_1.sym} 450 390 0 0 {name=xr3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 380 0 0 {name=l76 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 400 0 0 {name=l77 sig_type=std_logic lab=d_SELP2}
C {devices/lab_pin.sym} 540 380 0 0 {name=l78 sig_type=std_logic lab=SELP2}
C {devices/lab_pin.sym} 540 400 0 0 {name=l79 sig_type=std_logic lab=SELPB2}
C {sky130_stdcells/dfxbp_1.sym} 450 510 0 0 {name=xr4 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 500 0 0 {name=l80 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 520 0 0 {name=l81 sig_type=std_logic lab=d_SELP3}
C {devices/lab_pin.sym} 540 500 0 0 {name=l82 sig_type=std_logic lab=SELP3}
C {devices/lab_pin.sym} 540 520 0 0 {name=l83 sig_type=std_logic lab=SELPB3}
C {sky130_stdcells/dfxbp_1.sym} 450 630 0 0 {name=xr5 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 620 0 0 {name=l84 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 640 0 0 {name=l85 sig_type=std_logic lab=d_SELP4}
C {devices/lab_pin.sym} 540 620 0 0 {name=l86 sig_type=std_logic lab=SELP4}
C {devices/lab_pin.sym} 540 640 0 0 {name=l87 sig_type=std_logic lab=SELPB4}
C {sky130_stdcells/dfxbp_1.sym} 450 750 0 0 {name=xr6 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 740 0 0 {name=l88 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 760 0 0 {name=l89 sig_type=std_logic lab=d_SELP5}
C {devices/lab_pin.sym} 540 740 0 0 {name=l90 sig_type=std_logic lab=SELP5}
C {devices/lab_pin.sym} 540 760 0 0 {name=l91 sig_type=std_logic lab=SELPB5}
C {sky130_stdcells/dfxbp_1.sym} 450 870 0 0 {name=xr7 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 860 0 0 {name=l92 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 880 0 0 {name=l93 sig_type=std_logic lab=d_SELP6}
C {devices/lab_pin.sym} 540 860 0 0 {name=l94 sig_type=std_logic lab=SELP6}
C {devices/lab_pin.sym} 540 880 0 0 {name=l95 sig_type=std_logic lab=SELPB6}
C {sky130_stdcells/dfxbp_1.sym} 450 990 0 0 {name=xr8 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 980 0 0 {name=l96 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 1000 0 0 {name=l97 sig_type=std_logic lab=d_SELP7}
C {devices/lab_pin.sym} 540 980 0 0 {name=l98 sig_type=std_logic lab=SELP7}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l99 sig_type=std_logic lab=SELPB7}
C {sky130_stdcells/dfxbp_1.sym} 450 1110 0 0 {name=xr9 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1100 0 0 {name=l100 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 1120 0 0 {name=l101 sig_type=std_logic lab=d_SELP8}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l102 sig_type=std_logic lab=SELP8}
C {devices/lab_pin.sym} 540 1120 0 0 {name=l103 sig_type=std_logic lab=SELPB8}
C {sky130_stdcells/dfxbp_1.sym} 900 50 0 0 {name=xr10 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 40 0 0 {name=l104 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 60 0 0 {name=l105 sig_type=std_logic lab=d_SELP9}
C {devices/lab_pin.sym} 990 40 0 0 {name=l106 sig_type=std_logic lab=SELP9}
C {devices/lab_pin.sym} 990 60 0 0 {name=l107 sig_type=std_logic lab=SELPB9}
C {sky130_stdcells/dfxbp_1.sym} 900 170 0 0 {name=xr11 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 160 0 0 {name=l108 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 180 0 0 {name=l109 sig_type=std_logic lab=d_SELP10}
C {devices/lab_pin.sym} 990 160 0 0 {name=l110 sig_type=std_logic lab=SELP10}
C {devices/lab_pin.sym} 990 180 0 0 {name=l111 sig_type=std_logic lab=SELPB10}
C {sky130_stdcells/dfxbp_1.sym} 900 290 0 0 {name=xr12 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 280 0 0 {name=l112 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 300 0 0 {name=l113 sig_type=std_logic lab=d_SELP11}
C {devices/lab_pin.sym} 990 280 0 0 {name=l114 sig_type=std_logic lab=SELP11}
C {devices/lab_pin.sym} 990 300 0 0 {name=l115 sig_type=std_logic lab=SELPB11}
C {sky130_stdcells/dfxbp_1.sym} 900 410 0 0 {name=xr13 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 400 0 0 {name=l116 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 420 0 0 {name=l117 sig_type=std_logic lab=d_SELP12}
C {devices/lab_pin.sym} 990 400 0 0 {name=l118 sig_type=std_logic lab=SELP12}
C {devices/lab_pin.sym} 990 420 0 0 {name=l119 sig_type=std_logic lab=SELPB12}
C {sky130_stdcells/dfxbp_1.sym} 900 530 0 0 {name=xr14 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 520 0 0 {name=l120 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 540 0 0 {name=l121 sig_type=std_logic lab=d_SELP13}
C {devices/lab_pin.sym} 990 520 0 0 {name=l122 sig_type=std_logic lab=SELP13}
C {devices/lab_pin.sym} 990 540 0 0 {name=l123 sig_type=std_logic lab=SELPB13}
C {sky130_stdcells/dfxbp_1.sym} 900 650 0 0 {name=xr15 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 640 0 0 {name=l124 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 660 0 0 {name=l125 sig_type=std_logic lab=d_SELP14}
C {devices/lab_pin.sym} 990 640 0 0 {name=l126 sig_type=std_logic lab=SELP14}
C {devices/lab_pin.sym} 990 660 0 0 {name=l127 sig_type=std_logic lab=SELPB14}
C {sky130_stdcells/dfxbp_1.sym} 900 770 0 0 {name=xr16 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 760 0 0 {name=l128 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 780 0 0 {name=l129 sig_type=std_logic lab=d_SELP15}
C {devices/lab_pin.sym} 990 760 0 0 {name=l130 sig_type=std_logic lab=SELP15}
C {devices/lab_pin.sym} 990 780 0 0 {name=l131 sig_type=std_logic lab=SELPB15}
C {sky130_stdcells/dfxbp_1.sym} 900 890 0 0 {name=xr17 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 880 0 0 {name=l132 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 900 0 0 {name=l133 sig_type=std_logic lab=d_SELP16}
C {devices/lab_pin.sym} 990 880 0 0 {name=l134 sig_type=std_logic lab=SELP16}
C {devices/lab_pin.sym} 990 900 0 0 {name=l135 sig_type=std_logic lab=SELPB16}
C {sky130_stdcells/dfxbp_1.sym} 900 1010 0 0 {name=xr18 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 1000 0 0 {name=l136 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 1020 0 0 {name=l137 sig_type=std_logic lab=d_SELP17}
C {devices/lab_pin.sym} 990 1000 0 0 {name=l138 sig_type=std_logic lab=SELP17}
C {devices/lab_pin.sym} 990 1020 0 0 {name=l139 sig_type=std_logic lab=SELPB17}
C {sky130_stdcells/dfxbp_1.sym} 900 1130 0 0 {name=xr19 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 1120 0 0 {name=l140 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 1140 0 0 {name=l141 sig_type=std_logic lab=d_SELP18}
C {devices/lab_pin.sym} 990 1120 0 0 {name=l142 sig_type=std_logic lab=SELP18}
C {devices/lab_pin.sym} 990 1140 0 0 {name=l143 sig_type=std_logic lab=SELPB18}
C {sky130_stdcells/dfxbp_1.sym} 1350 50 0 0 {name=xr20 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 40 0 0 {name=l144 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l145 sig_type=std_logic lab=d_SELN0}
C {devices/lab_pin.sym} 1440 40 0 0 {name=l146 sig_type=std_logic lab=SELN0}
C {devices/lab_pin.sym} 1440 60 0 0 {name=l147 sig_type=std_logic lab=SELNB0}
C {sky130_stdcells/dfxbp_1.sym} 1350 170 0 0 {name=xr21 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 160 0 0 {name=l148 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1260 180 0 0 {name=l149 sig_type=std_logic lab=d_SELN1}
C {devices/lab_pin.sym} 1440 160 0 0 {name=l150 sig_type=std_logic lab=SELN1}
C {devices/lab_pin.sym} 1440 180 0 0 {name=l151 sig_type=std_logic lab=SELNB1}
C {sky130_stdcells/dfxbp_1.sym} 1350 290 0 0 {name=xr22 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 280 0 0 {name=l152 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l153 sig_type=std_logic lab=d_SELN2}
C {devices/lab_pin.sym} 1440 280 0 0 {name=l154 sig_type=std_logic lab=SELN2}
C {devices/lab_pin.sym} 1440 300 0 0 {name=l155 sig_type=std_logic lab=SELNB2}
C {sky130_stdcells/dfxbp_1.sym} 1350 410 0 0 {name=xr23 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l156 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1260 420 0 0 {name=l157 sig_type=std_logic lab=d_SELN3}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l158 sig_type=std_logic lab=SELN3}
C {devices/lab_pin.sym} 1440 420 0 0 {name=l159 sig_type=std_logic lab=SELNB3}
C {sky130_stdcells/dfxbp_1.sym} 1350 530 0 0 {name=xr24 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l160 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l161 sig_type=std_logic lab=d_SELN4}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l162 sig_type=std_logic lab=SELN4}
C {devices/lab_pin.sym} 1440 540 0 0 {name=l163 sig_type=std_logic lab=SELNB4}
C {sky130_stdcells/dfxbp_1.sym} 1350 650 0 0 {name=xr25 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 640 0 0 {name=l164 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l165 sig_type=std_logic lab=d_SELN5}
C {devices/lab_pin.sym} 1440 640 0 0 {name=l166 sig_type=std_logic lab=SELN5}
C {devices/lab_pin.sym} 1440 660 0 0 {name=l167 sig_type=std_logic lab=SELNB5}
C {sky130_stdcells/dfxbp_1.sym} 1350 770 0 0 {name=xr26 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 760 0 0 {name=l168 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l169 sig_type=std_logic lab=d_SELN6}
C {devices/lab_pin.sym} 1440 760 0 0 {name=l170 sig_type=std_logic lab=SELN6}
C {devices/lab_pin.sym} 1440 780 0 0 {name=l171 sig_type=std_logic lab=SELNB6}
C {sky130_stdcells/dfxbp_1.sym} 1350 890 0 0 {name=xr27 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l172 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l173 sig_type=std_logic lab=d_SELN7}
C {devices/lab_pin.sym} 1440 880 0 0 {name=l174 sig_type=std_logic lab=SELN7}
C {devices/lab_pin.sym} 1440 900 0 0 {name=l175 sig_type=std_logic lab=SELNB7}
C {sky130_stdcells/dfxbp_1.sym} 1350 1010 0 0 {name=xr28 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l176 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1260 1020 0 0 {name=l177 sig_type=std_logic lab=d_SELN8}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l178 sig_type=std_logic lab=SELN8}
C {devices/lab_pin.sym} 1440 1020 0 0 {name=l179 sig_type=std_logic lab=SELNB8}
C {sky130_stdcells/dfxbp_1.sym} 1350 1130 0 0 {name=xr29 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 1120 0 0 {name=l180 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1260 1140 0 0 {name=l181 sig_type=std_logic lab=d_SELN9}
C {devices/lab_pin.sym} 1440 1120 0 0 {name=l182 sig_type=std_logic lab=SELN9}
C {devices/lab_pin.sym} 1440 1140 0 0 {name=l183 sig_type=std_logic lab=SELNB9}
C {sky130_stdcells/dfxbp_1.sym} 1800 50 0 0 {name=xr30 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1710 40 0 0 {name=l184 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1710 60 0 0 {name=l185 sig_type=std_logic lab=d_SELN10}
C {devices/lab_pin.sym} 1890 40 0 0 {name=l186 sig_type=std_logic lab=SELN10}
C {devices/lab_pin.sym} 1890 60 0 0 {name=l187 sig_type=std_logic lab=SELNB10}
C {sky130_stdcells/dfxbp_1.sym} 1800 170 0 0 {name=xr31 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1710 160 0 0 {name=l188 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1710 180 0 0 {name=l189 sig_type=std_logic lab=d_SELN11}
C {devices/lab_pin.sym} 1890 160 0 0 {name=l190 sig_type=std_logic lab=SELN11}
C {devices/lab_pin.sym} 1890 180 0 0 {name=l191 sig_type=std_logic lab=SELNB11}
C {sky130_stdcells/dfxbp_1.sym} 1800 290 0 0 {name=xr32 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1710 280 0 0 {name=l192 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1710 300 0 0 {name=l193 sig_type=std_logic lab=d_SELN12}
C {devices/lab_pin.sym} 1890 280 0 0 {name=l194 sig_type=std_logic lab=SELN12}
C {devices/lab_pin.sym} 1890 300 0 0 {name=l195 sig_type=std_logic lab=SELNB12}
C {sky130_stdcells/dfxbp_1.sym} 1800 410 0 0 {name=xr33 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1710 400 0 0 {name=l196 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1710 420 0 0 {name=l197 sig_type=std_logic lab=d_SELN13}
C {devices/lab_pin.sym} 1890 400 0 0 {name=l198 sig_type=std_logic lab=SELN13}
C {devices/lab_pin.sym} 1890 420 0 0 {name=l199 sig_type=std_logic lab=SELNB13}
C {sky130_stdcells/dfxbp_1.sym} 1800 530 0 0 {name=xr34 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1710 520 0 0 {name=l200 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1710 540 0 0 {name=l201 sig_type=std_logic lab=d_SELN14}
C {devices/lab_pin.sym} 1890 520 0 0 {name=l202 sig_type=std_logic lab=SELN14}
C {devices/lab_pin.sym} 1890 540 0 0 {name=l203 sig_type=std_logic lab=SELNB14}
C {sky130_stdcells/dfxbp_1.sym} 1800 650 0 0 {name=xr35 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1710 640 0 0 {name=l204 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1710 660 0 0 {name=l205 sig_type=std_logic lab=d_SELN15}
C {devices/lab_pin.sym} 1890 640 0 0 {name=l206 sig_type=std_logic lab=SELN15}
C {devices/lab_pin.sym} 1890 660 0 0 {name=l207 sig_type=std_logic lab=SELNB15}
C {sky130_stdcells/dfxbp_1.sym} 1800 770 0 0 {name=xr36 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1710 760 0 0 {name=l208 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1710 780 0 0 {name=l209 sig_type=std_logic lab=d_SELN16}
C {devices/lab_pin.sym} 1890 760 0 0 {name=l210 sig_type=std_logic lab=SELN16}
C {devices/lab_pin.sym} 1890 780 0 0 {name=l211 sig_type=std_logic lab=SELNB16}
C {sky130_stdcells/dfxbp_1.sym} 1800 890 0 0 {name=xr37 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1710 880 0 0 {name=l212 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1710 900 0 0 {name=l213 sig_type=std_logic lab=d_SELN17}
C {devices/lab_pin.sym} 1890 880 0 0 {name=l214 sig_type=std_logic lab=SELN17}
C {devices/lab_pin.sym} 1890 900 0 0 {name=l215 sig_type=std_logic lab=SELNB17}
C {sky130_stdcells/dfxbp_1.sym} 1800 1010 0 0 {name=xr38 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1710 1000 0 0 {name=l216 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1710 1020 0 0 {name=l217 sig_type=std_logic lab=d_SELN18}
C {devices/lab_pin.sym} 1890 1000 0 0 {name=l218 sig_type=std_logic lab=SELN18}
C {devices/lab_pin.sym} 1890 1020 0 0 {name=l219 sig_type=std_logic lab=SELNB18}
C {sky130_stdcells/dfxbp_1.sym} 1800 1130 0 0 {name=xr39 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1710 1120 0 0 {name=l220 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1710 1140 0 0 {name=l221 sig_type=std_logic lab=d_LOEN0}
C {devices/lab_pin.sym} 1890 1120 0 0 {name=l222 sig_type=std_logic lab=LOEN0}
C {devices/lab_pin.sym} 1890 1140 0 0 {name=l223 sig_type=std_logic lab=loenb0}
C {sky130_stdcells/dfxbp_1.sym} 2250 50 0 0 {name=xr40 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2160 40 0 0 {name=l224 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2160 60 0 0 {name=l225 sig_type=std_logic lab=d_LOEN1}
C {devices/lab_pin.sym} 2340 40 0 0 {name=l226 sig_type=std_logic lab=LOEN1}
C {devices/lab_pin.sym} 2340 60 0 0 {name=l227 sig_type=std_logic lab=loenb1}
C {sky130_stdcells/dfxbp_1.sym} 2250 170 0 0 {name=xr41 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2160 160 0 0 {name=l228 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2160 180 0 0 {name=l229 sig_type=std_logic lab=d_LOEN2}
C {devices/lab_pin.sym} 2340 160 0 0 {name=l230 sig_type=std_logic lab=LOEN2}
C {devices/lab_pin.sym} 2340 180 0 0 {name=l231 sig_type=std_logic lab=loenb2}
C {sky130_stdcells/dfxbp_1.sym} 2250 290 0 0 {name=xr42 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2160 280 0 0 {name=l232 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2160 300 0 0 {name=l233 sig_type=std_logic lab=d_LOEN3}
C {devices/lab_pin.sym} 2340 280 0 0 {name=l234 sig_type=std_logic lab=LOEN3}
C {devices/lab_pin.sym} 2340 300 0 0 {name=l235 sig_type=std_logic lab=loenb3}
C {sky130_stdcells/dfxbp_1.sym} 2250 410 0 0 {name=xr43 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2160 400 0 0 {name=l236 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2160 420 0 0 {name=l237 sig_type=std_logic lab=d_LOEN4}
C {devices/lab_pin.sym} 2340 400 0 0 {name=l238 sig_type=std_logic lab=LOEN4}
C {devices/lab_pin.sym} 2340 420 0 0 {name=l239 sig_type=std_logic lab=loenb4}
C {sky130_stdcells/dfxbp_1.sym} 2250 530 0 0 {name=xr44 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2160 520 0 0 {name=l240 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2160 540 0 0 {name=l241 sig_type=std_logic lab=d_LOEN5}
C {devices/lab_pin.sym} 2340 520 0 0 {name=l242 sig_type=std_logic lab=LOEN5}
C {devices/lab_pin.sym} 2340 540 0 0 {name=l243 sig_type=std_logic lab=loenb5}
C {sky130_stdcells/dfxbp_1.sym} 2250 650 0 0 {name=xr45 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2160 640 0 0 {name=l244 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2160 660 0 0 {name=l245 sig_type=std_logic lab=d_LOEN6}
C {devices/lab_pin.sym} 2340 640 0 0 {name=l246 sig_type=std_logic lab=LOEN6}
C {devices/lab_pin.sym} 2340 660 0 0 {name=l247 sig_type=std_logic lab=loenb6}
C {sky130_stdcells/dfxbp_1.sym} 2250 770 0 0 {name=xr46 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2160 760 0 0 {name=l248 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2160 780 0 0 {name=l249 sig_type=std_logic lab=d_LOEN7}
C {devices/lab_pin.sym} 2340 760 0 0 {name=l250 sig_type=std_logic lab=LOEN7}
C {devices/lab_pin.sym} 2340 780 0 0 {name=l251 sig_type=std_logic lab=loenb7}
C {sky130_stdcells/dfxbp_1.sym} 2250 890 0 0 {name=xr47 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2160 880 0 0 {name=l252 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2160 900 0 0 {name=l253 sig_type=std_logic lab=d_LOEN8}
C {devices/lab_pin.sym} 2340 880 0 0 {name=l254 sig_type=std_logic lab=LOEN8}
C {devices/lab_pin.sym} 2340 900 0 0 {name=l255 sig_type=std_logic lab=loenb8}
C {sky130_stdcells/dfxbp_1.sym} 2250 1010 0 0 {name=xr48 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2160 1000 0 0 {name=l256 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2160 1020 0 0 {name=l257 sig_type=std_logic lab=d_LOEN9}
C {devices/lab_pin.sym} 2340 1000 0 0 {name=l258 sig_type=std_logic lab=LOEN9}
C {devices/lab_pin.sym} 2340 1020 0 0 {name=l259 sig_type=std_logic lab=loenb9}
C {sky130_stdcells/dfxbp_1.sym} 2250 1130 0 0 {name=xr49 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2160 1120 0 0 {name=l260 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2160 1140 0 0 {name=l261 sig_type=std_logic lab=d_LOEN10}
C {devices/lab_pin.sym} 2340 1120 0 0 {name=l262 sig_type=std_logic lab=LOEN10}
C {devices/lab_pin.sym} 2340 1140 0 0 {name=l263 sig_type=std_logic lab=loenb10}
C {sky130_stdcells/dfxbp_1.sym} 2700 50 0 0 {name=xr50 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2610 40 0 0 {name=l264 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2610 60 0 0 {name=l265 sig_type=std_logic lab=d_LOEN11}
C {devices/lab_pin.sym} 2790 40 0 0 {name=l266 sig_type=std_logic lab=LOEN11}
C {devices/lab_pin.sym} 2790 60 0 0 {name=l267 sig_type=std_logic lab=loenb11}
C {sky130_stdcells/dfxbp_1.sym} 2700 170 0 0 {name=xr51 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2610 160 0 0 {name=l268 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2610 180 0 0 {name=l269 sig_type=std_logic lab=d_LOEN12}
C {devices/lab_pin.sym} 2790 160 0 0 {name=l270 sig_type=std_logic lab=LOEN12}
C {devices/lab_pin.sym} 2790 180 0 0 {name=l271 sig_type=std_logic lab=loenb12}
C {sky130_stdcells/dfxbp_1.sym} 2700 290 0 0 {name=xr52 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2610 280 0 0 {name=l272 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2610 300 0 0 {name=l273 sig_type=std_logic lab=d_LOEN13}
C {devices/lab_pin.sym} 2790 280 0 0 {name=l274 sig_type=std_logic lab=LOEN13}
C {devices/lab_pin.sym} 2790 300 0 0 {name=l275 sig_type=std_logic lab=loenb13}
C {sky130_stdcells/dfxbp_1.sym} 2700 410 0 0 {name=xr53 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2610 400 0 0 {name=l276 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2610 420 0 0 {name=l277 sig_type=std_logic lab=d_LOEN14}
C {devices/lab_pin.sym} 2790 400 0 0 {name=l278 sig_type=std_logic lab=LOEN14}
C {devices/lab_pin.sym} 2790 420 0 0 {name=l279 sig_type=std_logic lab=loenb14}
C {sky130_stdcells/dfxbp_1.sym} 2700 530 0 0 {name=xr54 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2610 520 0 0 {name=l280 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2610 540 0 0 {name=l281 sig_type=std_logic lab=d_LOEN15}
C {devices/lab_pin.sym} 2790 520 0 0 {name=l282 sig_type=std_logic lab=LOEN15}
C {devices/lab_pin.sym} 2790 540 0 0 {name=l283 sig_type=std_logic lab=loenb15}
