v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decoder + registers (sky130_fd_sc_hd, instantiated from the kit) on VDDD/VSSD: xr1..xr19 cell enables, xr20 shared-LSB LO enable, xr21 sign (thesis T:1696); per cell SELPB = nand2b(sign, en), SELNB = nand2(en, sign) and inverters} -400 -200 0 0 0.3 0.3 {}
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
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=CALEN}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=CALSEL0}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=CALSEL1}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=CALSEL2}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=CALSEL3}
C {devices/opin.sym} -400 680 0 0 {name=p18 lab=SELP0}
C {devices/opin.sym} -400 720 0 0 {name=p19 lab=SELP1}
C {devices/opin.sym} -400 760 0 0 {name=p20 lab=SELP2}
C {devices/opin.sym} -400 800 0 0 {name=p21 lab=SELP3}
C {devices/opin.sym} -400 840 0 0 {name=p22 lab=SELP4}
C {devices/opin.sym} -400 880 0 0 {name=p23 lab=SELP5}
C {devices/opin.sym} -400 920 0 0 {name=p24 lab=SELP6}
C {devices/opin.sym} -400 960 0 0 {name=p25 lab=SELP7}
C {devices/opin.sym} -400 1000 0 0 {name=p26 lab=SELP8}
C {devices/opin.sym} -400 1040 0 0 {name=p27 lab=SELP9}
C {devices/opin.sym} -400 1080 0 0 {name=p28 lab=SELP10}
C {devices/opin.sym} -400 1120 0 0 {name=p29 lab=SELP11}
C {devices/opin.sym} -400 1160 0 0 {name=p30 lab=SELP12}
C {devices/opin.sym} -400 1200 0 0 {name=p31 lab=SELP13}
C {devices/opin.sym} -400 1240 0 0 {name=p32 lab=SELP14}
C {devices/opin.sym} -400 1280 0 0 {name=p33 lab=SELP15}
C {devices/opin.sym} -400 1320 0 0 {name=p34 lab=SELP16}
C {devices/opin.sym} -400 1360 0 0 {name=p35 lab=SELP17}
C {devices/opin.sym} -400 1400 0 0 {name=p36 lab=SELP18}
C {devices/opin.sym} -400 1440 0 0 {name=p37 lab=SELPB0}
C {devices/opin.sym} -400 1480 0 0 {name=p38 lab=SELPB1}
C {devices/opin.sym} -400 1520 0 0 {name=p39 lab=SELPB2}
C {devices/opin.sym} -400 1560 0 0 {name=p40 lab=SELPB3}
C {devices/opin.sym} -400 1600 0 0 {name=p41 lab=SELPB4}
C {devices/opin.sym} -400 1640 0 0 {name=p42 lab=SELPB5}
C {devices/opin.sym} -400 1680 0 0 {name=p43 lab=SELPB6}
C {devices/opin.sym} -400 1720 0 0 {name=p44 lab=SELPB7}
C {devices/opin.sym} -400 1760 0 0 {name=p45 lab=SELPB8}
C {devices/opin.sym} -400 1800 0 0 {name=p46 lab=SELPB9}
C {devices/opin.sym} -400 1840 0 0 {name=p47 lab=SELPB10}
C {devices/opin.sym} -400 1880 0 0 {name=p48 lab=SELPB11}
C {devices/opin.sym} -400 1920 0 0 {name=p49 lab=SELPB12}
C {devices/opin.sym} -400 1960 0 0 {name=p50 lab=SELPB13}
C {devices/opin.sym} -400 2000 0 0 {name=p51 lab=SELPB14}
C {devices/opin.sym} -400 2040 0 0 {name=p52 lab=SELPB15}
C {devices/opin.sym} -400 2080 0 0 {name=p53 lab=SELPB16}
C {devices/opin.sym} -400 2120 0 0 {name=p54 lab=SELPB17}
C {devices/opin.sym} -400 2160 0 0 {name=p55 lab=SELPB18}
C {devices/opin.sym} -400 2200 0 0 {name=p56 lab=SELN0}
C {devices/opin.sym} -400 2240 0 0 {name=p57 lab=SELN1}
C {devices/opin.sym} -400 2280 0 0 {name=p58 lab=SELN2}
C {devices/opin.sym} -400 2320 0 0 {name=p59 lab=SELN3}
C {devices/opin.sym} -400 2360 0 0 {name=p60 lab=SELN4}
C {devices/opin.sym} -400 2400 0 0 {name=p61 lab=SELN5}
C {devices/opin.sym} -400 2440 0 0 {name=p62 lab=SELN6}
C {devices/opin.sym} -400 2480 0 0 {name=p63 lab=SELN7}
C {devices/opin.sym} -400 2520 0 0 {name=p64 lab=SELN8}
C {devices/opin.sym} -400 2560 0 0 {name=p65 lab=SELN9}
C {devices/opin.sym} -400 2600 0 0 {name=p66 lab=SELN10}
C {devices/opin.sym} -400 2640 0 0 {name=p67 lab=SELN11}
C {devices/opin.sym} -400 2680 0 0 {name=p68 lab=SELN12}
C {devices/opin.sym} -400 2720 0 0 {name=p69 lab=SELN13}
C {devices/opin.sym} -400 2760 0 0 {name=p70 lab=SELN14}
C {devices/opin.sym} -400 2800 0 0 {name=p71 lab=SELN15}
C {devices/opin.sym} -400 2840 0 0 {name=p72 lab=SELN16}
C {devices/opin.sym} -400 2880 0 0 {name=p73 lab=SELN17}
C {devices/opin.sym} -400 2920 0 0 {name=p74 lab=SELN18}
C {devices/opin.sym} -400 2960 0 0 {name=p75 lab=SELNB0}
C {devices/opin.sym} -400 3000 0 0 {name=p76 lab=SELNB1}
C {devices/opin.sym} -400 3040 0 0 {name=p77 lab=SELNB2}
C {devices/opin.sym} -400 3080 0 0 {name=p78 lab=SELNB3}
C {devices/opin.sym} -400 3120 0 0 {name=p79 lab=SELNB4}
C {devices/opin.sym} -400 3160 0 0 {name=p80 lab=SELNB5}
C {devices/opin.sym} -400 3200 0 0 {name=p81 lab=SELNB6}
C {devices/opin.sym} -400 3240 0 0 {name=p82 lab=SELNB7}
C {devices/opin.sym} -400 3280 0 0 {name=p83 lab=SELNB8}
C {devices/opin.sym} -400 3320 0 0 {name=p84 lab=SELNB9}
C {devices/opin.sym} -400 3360 0 0 {name=p85 lab=SELNB10}
C {devices/opin.sym} -400 3400 0 0 {name=p86 lab=SELNB11}
C {devices/opin.sym} -400 3440 0 0 {name=p87 lab=SELNB12}
C {devices/opin.sym} -400 3480 0 0 {name=p88 lab=SELNB13}
C {devices/opin.sym} -400 3520 0 0 {name=p89 lab=SELNB14}
C {devices/opin.sym} -400 3560 0 0 {name=p90 lab=SELNB15}
C {devices/opin.sym} -400 3600 0 0 {name=p91 lab=SELNB16}
C {devices/opin.sym} -400 3640 0 0 {name=p92 lab=SELNB17}
C {devices/opin.sym} -400 3680 0 0 {name=p93 lab=SELNB18}
C {devices/opin.sym} -400 3720 0 0 {name=p94 lab=LOEN0}
C {devices/opin.sym} -400 3760 0 0 {name=p95 lab=LOEN1}
C {devices/opin.sym} -400 3800 0 0 {name=p96 lab=LOEN2}
C {devices/opin.sym} -400 3840 0 0 {name=p97 lab=LOEN3}
C {devices/opin.sym} -400 3880 0 0 {name=p98 lab=LOEN4}
C {devices/opin.sym} -400 3920 0 0 {name=p99 lab=LOEN5}
C {devices/opin.sym} -400 3960 0 0 {name=p100 lab=LOEN6}
C {devices/opin.sym} -400 4000 0 0 {name=p101 lab=LOEN7}
C {devices/opin.sym} -400 4040 0 0 {name=p102 lab=LOEN8}
C {devices/opin.sym} -400 4080 0 0 {name=p103 lab=LOEN9}
C {devices/opin.sym} -400 4120 0 0 {name=p104 lab=LOEN10}
C {devices/opin.sym} -400 4160 0 0 {name=p105 lab=LOEN11}
C {devices/opin.sym} -400 4200 0 0 {name=p106 lab=LOEN12}
C {devices/opin.sym} -400 4240 0 0 {name=p107 lab=LOEN13}
C {devices/opin.sym} -400 4280 0 0 {name=p108 lab=LOEN14}
C {devices/opin.sym} -400 4320 0 0 {name=p109 lab=LOEN15}
C {devices/opin.sym} -400 4360 0 0 {name=p110 lab=CAL0}
C {devices/opin.sym} -400 4400 0 0 {name=p111 lab=CAL1}
C {devices/opin.sym} -400 4440 0 0 {name=p112 lab=CAL2}
C {devices/opin.sym} -400 4480 0 0 {name=p113 lab=CAL3}
C {devices/opin.sym} -400 4520 0 0 {name=p114 lab=CAL4}
C {devices/opin.sym} -400 4560 0 0 {name=p115 lab=CAL5}
C {devices/opin.sym} -400 4600 0 0 {name=p116 lab=CAL6}
C {devices/opin.sym} -400 4640 0 0 {name=p117 lab=CAL7}
C {devices/opin.sym} -400 4680 0 0 {name=p118 lab=CAL8}
C {devices/opin.sym} -400 4720 0 0 {name=p119 lab=CAL9}
C {devices/opin.sym} -400 4760 0 0 {name=p120 lab=CAL10}
C {devices/opin.sym} -400 4800 0 0 {name=p121 lab=CAL11}
C {devices/opin.sym} -400 4840 0 0 {name=p122 lab=CAL12}
C {devices/opin.sym} -400 4880 0 0 {name=p123 lab=CAL13}
C {devices/opin.sym} -400 4920 0 0 {name=p124 lab=CAL14}
C {devices/opin.sym} -400 4960 0 0 {name=p125 lab=CALB0}
C {devices/opin.sym} -400 5000 0 0 {name=p126 lab=CALB1}
C {devices/opin.sym} -400 5040 0 0 {name=p127 lab=CALB2}
C {devices/opin.sym} -400 5080 0 0 {name=p128 lab=CALB3}
C {devices/opin.sym} -400 5120 0 0 {name=p129 lab=CALB4}
C {devices/opin.sym} -400 5160 0 0 {name=p130 lab=CALB5}
C {devices/opin.sym} -400 5200 0 0 {name=p131 lab=CALB6}
C {devices/opin.sym} -400 5240 0 0 {name=p132 lab=CALB7}
C {devices/opin.sym} -400 5280 0 0 {name=p133 lab=CALB8}
C {devices/opin.sym} -400 5320 0 0 {name=p134 lab=CALB9}
C {devices/opin.sym} -400 5360 0 0 {name=p135 lab=CALB10}
C {devices/opin.sym} -400 5400 0 0 {name=p136 lab=CALB11}
C {devices/opin.sym} -400 5440 0 0 {name=p137 lab=CALB12}
C {devices/opin.sym} -400 5480 0 0 {name=p138 lab=CALB13}
C {devices/opin.sym} -400 5520 0 0 {name=p139 lab=CALB14}
C {rfdac_dec.sym} 0 550 0 0 {name=xdec}
C {devices/lab_pin.sym} -120 40 0 0 {name=l1 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} -120 60 0 0 {name=l2 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -120 80 0 0 {name=l3 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -120 100 0 0 {name=l4 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} -120 120 0 0 {name=l5 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} -120 140 0 0 {name=l6 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} -120 160 0 0 {name=l7 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} -120 180 0 0 {name=l8 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} -120 200 0 0 {name=l9 sig_type=std_logic lab=CALEN}
C {devices/lab_pin.sym} -120 220 0 0 {name=l10 sig_type=std_logic lab=CALSEL0}
C {devices/lab_pin.sym} -120 240 0 0 {name=l11 sig_type=std_logic lab=CALSEL1}
C {devices/lab_pin.sym} -120 260 0 0 {name=l12 sig_type=std_logic lab=CALSEL2}
C {devices/lab_pin.sym} -120 280 0 0 {name=l13 sig_type=std_logic lab=CALSEL3}
C {devices/lab_pin.sym} 120 40 0 0 {name=l14 sig_type=std_logic lab=d_EN0}
C {devices/lab_pin.sym} 120 60 0 0 {name=l15 sig_type=std_logic lab=d_EN1}
C {devices/lab_pin.sym} 120 80 0 0 {name=l16 sig_type=std_logic lab=d_EN2}
C {devices/lab_pin.sym} 120 100 0 0 {name=l17 sig_type=std_logic lab=d_EN3}
C {devices/lab_pin.sym} 120 120 0 0 {name=l18 sig_type=std_logic lab=d_EN4}
C {devices/lab_pin.sym} 120 140 0 0 {name=l19 sig_type=std_logic lab=d_EN5}
C {devices/lab_pin.sym} 120 160 0 0 {name=l20 sig_type=std_logic lab=d_EN6}
C {devices/lab_pin.sym} 120 180 0 0 {name=l21 sig_type=std_logic lab=d_EN7}
C {devices/lab_pin.sym} 120 200 0 0 {name=l22 sig_type=std_logic lab=d_EN8}
C {devices/lab_pin.sym} 120 220 0 0 {name=l23 sig_type=std_logic lab=d_EN9}
C {devices/lab_pin.sym} 120 240 0 0 {name=l24 sig_type=std_logic lab=d_EN10}
C {devices/lab_pin.sym} 120 260 0 0 {name=l25 sig_type=std_logic lab=d_EN11}
C {devices/lab_pin.sym} 120 280 0 0 {name=l26 sig_type=std_logic lab=d_EN12}
C {devices/lab_pin.sym} 120 300 0 0 {name=l27 sig_type=std_logic lab=d_EN13}
C {devices/lab_pin.sym} 120 320 0 0 {name=l28 sig_type=std_logic lab=d_EN14}
C {devices/lab_pin.sym} 120 340 0 0 {name=l29 sig_type=std_logic lab=d_EN15}
C {devices/lab_pin.sym} 120 360 0 0 {name=l30 sig_type=std_logic lab=d_EN16}
C {devices/lab_pin.sym} 120 380 0 0 {name=l31 sig_type=std_logic lab=d_EN17}
C {devices/lab_pin.sym} 120 400 0 0 {name=l32 sig_type=std_logic lab=d_EN18}
C {devices/lab_pin.sym} 120 440 0 0 {name=l33 sig_type=std_logic lab=CAL0}
C {devices/lab_pin.sym} 120 460 0 0 {name=l34 sig_type=std_logic lab=CAL1}
C {devices/lab_pin.sym} 120 480 0 0 {name=l35 sig_type=std_logic lab=CAL2}
C {devices/lab_pin.sym} 120 500 0 0 {name=l36 sig_type=std_logic lab=CAL3}
C {devices/lab_pin.sym} 120 520 0 0 {name=l37 sig_type=std_logic lab=CAL4}
C {devices/lab_pin.sym} 120 540 0 0 {name=l38 sig_type=std_logic lab=CAL5}
C {devices/lab_pin.sym} 120 560 0 0 {name=l39 sig_type=std_logic lab=CAL6}
C {devices/lab_pin.sym} 120 580 0 0 {name=l40 sig_type=std_logic lab=CAL7}
C {devices/lab_pin.sym} 120 600 0 0 {name=l41 sig_type=std_logic lab=CAL8}
C {devices/lab_pin.sym} 120 620 0 0 {name=l42 sig_type=std_logic lab=CAL9}
C {devices/lab_pin.sym} 120 640 0 0 {name=l43 sig_type=std_logic lab=CAL10}
C {devices/lab_pin.sym} 120 660 0 0 {name=l44 sig_type=std_logic lab=CAL11}
C {devices/lab_pin.sym} 120 680 0 0 {name=l45 sig_type=std_logic lab=CAL12}
C {devices/lab_pin.sym} 120 700 0 0 {name=l46 sig_type=std_logic lab=CAL13}
C {devices/lab_pin.sym} 120 720 0 0 {name=l47 sig_type=std_logic lab=CAL14}
C {devices/lab_pin.sym} 120 740 0 0 {name=l48 sig_type=std_logic lab=CALB0}
C {devices/lab_pin.sym} 120 760 0 0 {name=l49 sig_type=std_logic lab=CALB1}
C {devices/lab_pin.sym} 120 780 0 0 {name=l50 sig_type=std_logic lab=CALB2}
C {devices/lab_pin.sym} 120 800 0 0 {name=l51 sig_type=std_logic lab=CALB3}
C {devices/lab_pin.sym} 120 820 0 0 {name=l52 sig_type=std_logic lab=CALB4}
C {devices/lab_pin.sym} 120 840 0 0 {name=l53 sig_type=std_logic lab=CALB5}
C {devices/lab_pin.sym} 120 860 0 0 {name=l54 sig_type=std_logic lab=CALB6}
C {devices/lab_pin.sym} 120 880 0 0 {name=l55 sig_type=std_logic lab=CALB7}
C {devices/lab_pin.sym} 120 900 0 0 {name=l56 sig_type=std_logic lab=CALB8}
C {devices/lab_pin.sym} 120 920 0 0 {name=l57 sig_type=std_logic lab=CALB9}
C {devices/lab_pin.sym} 120 940 0 0 {name=l58 sig_type=std_logic lab=CALB10}
C {devices/lab_pin.sym} 120 960 0 0 {name=l59 sig_type=std_logic lab=CALB11}
C {devices/lab_pin.sym} 120 980 0 0 {name=l60 sig_type=std_logic lab=CALB12}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l61 sig_type=std_logic lab=CALB13}
C {devices/lab_pin.sym} 120 1020 0 0 {name=l62 sig_type=std_logic lab=CALB14}
C {devices/lab_pin.sym} 120 420 0 0 {name=l63 sig_type=std_logic lab=d_LSB_ANY}
C {devices/lab_pin.sym} 120 1040 0 0 {name=l64 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 120 1060 0 0 {name=l65 sig_type=std_logic lab=VSSD}
C {sky130_stdcells/clkbuf_8.sym} 0 1160 0 0 {name=xclk VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1160 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 40 1160 0 0 {name=l67 sig_type=std_logic lab=CLKB}
C {sky130_stdcells/dfxtp_1.sym} 450 50 0 0 {name=xr1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 40 0 0 {name=l68 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 60 0 0 {name=l69 sig_type=std_logic lab=d_EN0}
C {devices/lab_pin.sym} 540 40 0 0 {name=l70 sig_type=std_logic lab=ENQ0}
C {sky130_stdcells/dfxtp_1.sym} 450 170 0 0 {name=xr2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 160 0 0 {name=l71 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 180 0 0 {name=l72 sig_type=std_logic lab=d_EN1}
C {devices/lab_pin.sym} 540 160 0 0 {name=l73 sig_type=std_logic lab=ENQ1}
C {sky130_stdcells/dfxtp_1.sym} 450 290 0 0 {name=xr3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 280 0 0 {name=l74 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 300 0 0 {name=l75 sig_type=std_logic lab=d_EN2}
C {devices/lab_pin.sym} 540 280 0 0 {name=l76 sig_type=std_logic lab=ENQ2}
C {sky130_stdcells/dfxtp_1.sym} 450 410 0 0 {name=xr4 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 400 0 0 {name=l77 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 420 0 0 {name=l78 sig_type=std_logic lab=d_EN3}
C {devices/lab_pin.sym} 540 400 0 0 {name=l79 sig_type=std_logic lab=ENQ3}
C {sky130_stdcells/dfxtp_1.sym} 450 530 0 0 {name=xr5 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 520 0 0 {name=l80 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 540 0 0 {name=l81 sig_type=std_logic lab=d_EN4}
C {devices/lab_pin.sym} 540 520 0 0 {name=l82 sig_type=std_logic lab=LOEN0}
C {sky130_stdcells/dfxtp_1.sym} 450 650 0 0 {name=xr6 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 640 0 0 {name=l83 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 660 0 0 {name=l84 sig_type=std_logic lab=d_EN5}
C {devices/lab_pin.sym} 540 640 0 0 {name=l85 sig_type=std_logic lab=LOEN1}
C {sky130_stdcells/dfxtp_1.sym} 450 770 0 0 {name=xr7 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 760 0 0 {name=l86 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 780 0 0 {name=l87 sig_type=std_logic lab=d_EN6}
C {devices/lab_pin.sym} 540 760 0 0 {name=l88 sig_type=std_logic lab=LOEN2}
C {sky130_stdcells/dfxtp_1.sym} 450 890 0 0 {name=xr8 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 880 0 0 {name=l89 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 900 0 0 {name=l90 sig_type=std_logic lab=d_EN7}
C {devices/lab_pin.sym} 540 880 0 0 {name=l91 sig_type=std_logic lab=LOEN3}
C {sky130_stdcells/dfxtp_1.sym} 450 1010 0 0 {name=xr9 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1000 0 0 {name=l92 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 1020 0 0 {name=l93 sig_type=std_logic lab=d_EN8}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l94 sig_type=std_logic lab=LOEN4}
C {sky130_stdcells/dfxtp_1.sym} 450 1130 0 0 {name=xr10 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1120 0 0 {name=l95 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 360 1140 0 0 {name=l96 sig_type=std_logic lab=d_EN9}
C {devices/lab_pin.sym} 540 1120 0 0 {name=l97 sig_type=std_logic lab=LOEN5}
C {sky130_stdcells/dfxtp_1.sym} 900 50 0 0 {name=xr11 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 40 0 0 {name=l98 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 60 0 0 {name=l99 sig_type=std_logic lab=d_EN10}
C {devices/lab_pin.sym} 990 40 0 0 {name=l100 sig_type=std_logic lab=LOEN6}
C {sky130_stdcells/dfxtp_1.sym} 900 170 0 0 {name=xr12 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 160 0 0 {name=l101 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 180 0 0 {name=l102 sig_type=std_logic lab=d_EN11}
C {devices/lab_pin.sym} 990 160 0 0 {name=l103 sig_type=std_logic lab=LOEN7}
C {sky130_stdcells/dfxtp_1.sym} 900 290 0 0 {name=xr13 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 280 0 0 {name=l104 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 300 0 0 {name=l105 sig_type=std_logic lab=d_EN12}
C {devices/lab_pin.sym} 990 280 0 0 {name=l106 sig_type=std_logic lab=LOEN8}
C {sky130_stdcells/dfxtp_1.sym} 900 410 0 0 {name=xr14 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 400 0 0 {name=l107 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 420 0 0 {name=l108 sig_type=std_logic lab=d_EN13}
C {devices/lab_pin.sym} 990 400 0 0 {name=l109 sig_type=std_logic lab=LOEN9}
C {sky130_stdcells/dfxtp_1.sym} 900 530 0 0 {name=xr15 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 520 0 0 {name=l110 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 540 0 0 {name=l111 sig_type=std_logic lab=d_EN14}
C {devices/lab_pin.sym} 990 520 0 0 {name=l112 sig_type=std_logic lab=LOEN10}
C {sky130_stdcells/dfxtp_1.sym} 900 650 0 0 {name=xr16 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 640 0 0 {name=l113 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 660 0 0 {name=l114 sig_type=std_logic lab=d_EN15}
C {devices/lab_pin.sym} 990 640 0 0 {name=l115 sig_type=std_logic lab=LOEN11}
C {sky130_stdcells/dfxtp_1.sym} 900 770 0 0 {name=xr17 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 760 0 0 {name=l116 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 780 0 0 {name=l117 sig_type=std_logic lab=d_EN16}
C {devices/lab_pin.sym} 990 760 0 0 {name=l118 sig_type=std_logic lab=LOEN12}
C {sky130_stdcells/dfxtp_1.sym} 900 890 0 0 {name=xr18 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 880 0 0 {name=l119 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 900 0 0 {name=l120 sig_type=std_logic lab=d_EN17}
C {devices/lab_pin.sym} 990 880 0 0 {name=l121 sig_type=std_logic lab=LOEN13}
C {sky130_stdcells/dfxtp_1.sym} 900 1010 0 0 {name=xr19 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 1000 0 0 {name=l122 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 1020 0 0 {name=l123 sig_type=std_logic lab=d_EN18}
C {devices/lab_pin.sym} 990 1000 0 0 {name=l124 sig_type=std_logic lab=LOEN14}
C {sky130_stdcells/dfxtp_1.sym} 900 1130 0 0 {name=xr20 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 1120 0 0 {name=l125 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 810 1140 0 0 {name=l126 sig_type=std_logic lab=d_LSB_ANY}
C {devices/lab_pin.sym} 990 1120 0 0 {name=l127 sig_type=std_logic lab=LOEN15}
C {sky130_stdcells/dfxtp_4.sym} 1350 50 0 0 {name=xr21 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 40 0 0 {name=l128 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l129 sig_type=std_logic lab=SIGN}
C {devices/lab_pin.sym} 1440 40 0 0 {name=l130 sig_type=std_logic lab=SQ}
C {sky130_stdcells/nand2b_1.sym} 1350 180 0 0 {name=xgpb0 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1290 160 0 0 {name=l131 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1290 200 0 0 {name=l132 sig_type=std_logic lab=ENQ0}
C {devices/lab_pin.sym} 1410 180 0 0 {name=l133 sig_type=std_logic lab=SELPB0}
C {sky130_stdcells/inv_1.sym} 1350 300 0 0 {name=xgp0 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1310 300 0 0 {name=l134 sig_type=std_logic lab=SELPB0}
C {devices/lab_pin.sym} 1390 300 0 0 {name=l135 sig_type=std_logic lab=SELP0}
C {sky130_stdcells/nand2_1.sym} 1350 420 0 0 {name=xgnb0 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1290 400 0 0 {name=l136 sig_type=std_logic lab=ENQ0}
C {devices/lab_pin.sym} 1290 440 0 0 {name=l137 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1410 420 0 0 {name=l138 sig_type=std_logic lab=SELNB0}
C {sky130_stdcells/inv_1.sym} 1350 540 0 0 {name=xgn0 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1310 540 0 0 {name=l139 sig_type=std_logic lab=SELNB0}
C {devices/lab_pin.sym} 1390 540 0 0 {name=l140 sig_type=std_logic lab=SELN0}
C {sky130_stdcells/nand2b_1.sym} 1350 660 0 0 {name=xgpb1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1290 640 0 0 {name=l141 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1290 680 0 0 {name=l142 sig_type=std_logic lab=ENQ1}
C {devices/lab_pin.sym} 1410 660 0 0 {name=l143 sig_type=std_logic lab=SELPB1}
C {sky130_stdcells/inv_1.sym} 1350 780 0 0 {name=xgp1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1310 780 0 0 {name=l144 sig_type=std_logic lab=SELPB1}
C {devices/lab_pin.sym} 1390 780 0 0 {name=l145 sig_type=std_logic lab=SELP1}
C {sky130_stdcells/nand2_1.sym} 1350 900 0 0 {name=xgnb1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1290 880 0 0 {name=l146 sig_type=std_logic lab=ENQ1}
C {devices/lab_pin.sym} 1290 920 0 0 {name=l147 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1410 900 0 0 {name=l148 sig_type=std_logic lab=SELNB1}
C {sky130_stdcells/inv_1.sym} 1350 1020 0 0 {name=xgn1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1310 1020 0 0 {name=l149 sig_type=std_logic lab=SELNB1}
C {devices/lab_pin.sym} 1390 1020 0 0 {name=l150 sig_type=std_logic lab=SELN1}
C {sky130_stdcells/nand2b_1.sym} 1350 1140 0 0 {name=xgpb2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1290 1120 0 0 {name=l151 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1290 1160 0 0 {name=l152 sig_type=std_logic lab=ENQ2}
C {devices/lab_pin.sym} 1410 1140 0 0 {name=l153 sig_type=std_logic lab=SELPB2}
C {sky130_stdcells/inv_1.sym} 1800 40 0 0 {name=xgp2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 40 0 0 {name=l154 sig_type=std_logic lab=SELPB2}
C {devices/lab_pin.sym} 1840 40 0 0 {name=l155 sig_type=std_logic lab=SELP2}
C {sky130_stdcells/nand2_1.sym} 1800 160 0 0 {name=xgnb2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 140 0 0 {name=l156 sig_type=std_logic lab=ENQ2}
C {devices/lab_pin.sym} 1740 180 0 0 {name=l157 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1860 160 0 0 {name=l158 sig_type=std_logic lab=SELNB2}
C {sky130_stdcells/inv_1.sym} 1800 280 0 0 {name=xgn2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 280 0 0 {name=l159 sig_type=std_logic lab=SELNB2}
C {devices/lab_pin.sym} 1840 280 0 0 {name=l160 sig_type=std_logic lab=SELN2}
C {sky130_stdcells/nand2b_1.sym} 1800 400 0 0 {name=xgpb3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 380 0 0 {name=l161 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1740 420 0 0 {name=l162 sig_type=std_logic lab=ENQ3}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l163 sig_type=std_logic lab=SELPB3}
C {sky130_stdcells/inv_1.sym} 1800 520 0 0 {name=xgp3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 520 0 0 {name=l164 sig_type=std_logic lab=SELPB3}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l165 sig_type=std_logic lab=SELP3}
C {sky130_stdcells/nand2_1.sym} 1800 640 0 0 {name=xgnb3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 620 0 0 {name=l166 sig_type=std_logic lab=ENQ3}
C {devices/lab_pin.sym} 1740 660 0 0 {name=l167 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1860 640 0 0 {name=l168 sig_type=std_logic lab=SELNB3}
C {sky130_stdcells/inv_1.sym} 1800 760 0 0 {name=xgn3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 760 0 0 {name=l169 sig_type=std_logic lab=SELNB3}
C {devices/lab_pin.sym} 1840 760 0 0 {name=l170 sig_type=std_logic lab=SELN3}
C {sky130_stdcells/nand2b_1.sym} 1800 880 0 0 {name=xgpb4 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 860 0 0 {name=l171 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l172 sig_type=std_logic lab=LOEN0}
C {devices/lab_pin.sym} 1860 880 0 0 {name=l173 sig_type=std_logic lab=SELPB4}
C {sky130_stdcells/inv_1.sym} 1800 1000 0 0 {name=xgp4 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 1000 0 0 {name=l174 sig_type=std_logic lab=SELPB4}
C {devices/lab_pin.sym} 1840 1000 0 0 {name=l175 sig_type=std_logic lab=SELP4}
C {sky130_stdcells/nand2_1.sym} 1800 1120 0 0 {name=xgnb4 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1740 1100 0 0 {name=l176 sig_type=std_logic lab=LOEN0}
C {devices/lab_pin.sym} 1740 1140 0 0 {name=l177 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1860 1120 0 0 {name=l178 sig_type=std_logic lab=SELNB4}
C {sky130_stdcells/inv_1.sym} 2250 40 0 0 {name=xgn4 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2210 40 0 0 {name=l179 sig_type=std_logic lab=SELNB4}
C {devices/lab_pin.sym} 2290 40 0 0 {name=l180 sig_type=std_logic lab=SELN4}
C {sky130_stdcells/nand2b_1.sym} 2250 160 0 0 {name=xgpb5 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2190 140 0 0 {name=l181 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 2190 180 0 0 {name=l182 sig_type=std_logic lab=LOEN1}
C {devices/lab_pin.sym} 2310 160 0 0 {name=l183 sig_type=std_logic lab=SELPB5}
C {sky130_stdcells/inv_1.sym} 2250 280 0 0 {name=xgp5 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2210 280 0 0 {name=l184 sig_type=std_logic lab=SELPB5}
C {devices/lab_pin.sym} 2290 280 0 0 {name=l185 sig_type=std_logic lab=SELP5}
C {sky130_stdcells/nand2_1.sym} 2250 400 0 0 {name=xgnb5 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2190 380 0 0 {name=l186 sig_type=std_logic lab=LOEN1}
C {devices/lab_pin.sym} 2190 420 0 0 {name=l187 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 2310 400 0 0 {name=l188 sig_type=std_logic lab=SELNB5}
C {sky130_stdcells/inv_1.sym} 2250 520 0 0 {name=xgn5 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2210 520 0 0 {name=l189 sig_type=std_logic lab=SELNB5}
C {devices/lab_pin.sym} 2290 520 0 0 {name=l190 sig_type=std_logic lab=SELN5}
C {sky130_stdcells/nand2b_1.sym} 2250 640 0 0 {name=xgpb6 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2190 620 0 0 {name=l191 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 2190 660 0 0 {name=l192 sig_type=std_logic lab=LOEN2}
C {devices/lab_pin.sym} 2310 640 0 0 {name=l193 sig_type=std_logic lab=SELPB6}
C {sky130_stdcells/inv_1.sym} 2250 760 0 0 {name=xgp6 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2210 760 0 0 {name=l194 sig_type=std_logic lab=SELPB6}
C {devices/lab_pin.sym} 2290 760 0 0 {name=l195 sig_type=std_logic lab=SELP6}
C {sky130_stdcells/nand2_1.sym} 2250 880 0 0 {name=xgnb6 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2190 860 0 0 {name=l196 sig_type=std_logic lab=LOEN2}
C {devices/lab_pin.sym} 2190 900 0 0 {name=l197 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 2310 880 0 0 {name=l198 sig_type=std_logic lab=SELNB6}
C {sky130_stdcells/inv_1.sym} 2250 1000 0 0 {name=xgn6 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2210 1000 0 0 {name=l199 sig_type=std_logic lab=SELNB6}
C {devices/lab_pin.sym} 2290 1000 0 0 {name=l200 sig_type=std_logic lab=SELN6}
C {sky130_stdcells/nand2b_1.sym} 2250 1120 0 0 {name=xgpb7 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2190 1100 0 0 {name=l201 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 2190 1140 0 0 {name=l202 sig_type=std_logic lab=LOEN3}
C {devices/lab_pin.sym} 2310 1120 0 0 {name=l203 sig_type=std_logic lab=SELPB7}
C {sky130_stdcells/inv_1.sym} 2700 40 0 0 {name=xgp7 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2660 40 0 0 {name=l204 sig_type=std_logic lab=SELPB7}
C {devices/lab_pin.sym} 2740 40 0 0 {name=l205 sig_type=std_logic lab=SELP7}
C {sky130_stdcells/nand2_1.sym} 2700 160 0 0 {name=xgnb7 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2640 140 0 0 {name=l206 sig_type=std_logic lab=LOEN3}
C {devices/lab_pin.sym} 2640 180 0 0 {name=l207 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 2760 160 0 0 {name=l208 sig_type=std_logic lab=SELNB7}
C {sky130_stdcells/inv_1.sym} 2700 280 0 0 {name=xgn7 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2660 280 0 0 {name=l209 sig_type=std_logic lab=SELNB7}
C {devices/lab_pin.sym} 2740 280 0 0 {name=l210 sig_type=std_logic lab=SELN7}
C {sky130_stdcells/nand2b_1.sym} 2700 400 0 0 {name=xgpb8 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2640 380 0 0 {name=l211 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 2640 420 0 0 {name=l212 sig_type=std_logic lab=LOEN4}
C {devices/lab_pin.sym} 2760 400 0 0 {name=l213 sig_type=std_logic lab=SELPB8}
C {sky130_stdcells/inv_1.sym} 2700 520 0 0 {name=xgp8 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2660 520 0 0 {name=l214 sig_type=std_logic lab=SELPB8}
C {devices/lab_pin.sym} 2740 520 0 0 {name=l215 sig_type=std_logic lab=SELP8}
C {sky130_stdcells/nand2_1.sym} 2700 640 0 0 {name=xgnb8 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2640 620 0 0 {name=l216 sig_type=std_logic lab=LOEN4}
C {devices/lab_pin.sym} 2640 660 0 0 {name=l217 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 2760 640 0 0 {name=l218 sig_type=std_logic lab=SELNB8}
C {sky130_stdcells/inv_1.sym} 2700 760 0 0 {name=xgn8 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2660 760 0 0 {name=l219 sig_type=std_logic lab=SELNB8}
C {devices/lab_pin.sym} 2740 760 0 0 {name=l220 sig_type=std_logic lab=SELN8}
C {sky130_stdcells/nand2b_1.sym} 2700 880 0 0 {name=xgpb9 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2640 860 0 0 {name=l221 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 2640 900 0 0 {name=l222 sig_type=std_logic lab=LOEN5}
C {devices/lab_pin.sym} 2760 880 0 0 {name=l223 sig_type=std_logic lab=SELPB9}
C {sky130_stdcells/inv_1.sym} 2700 1000 0 0 {name=xgp9 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2660 1000 0 0 {name=l224 sig_type=std_logic lab=SELPB9}
C {devices/lab_pin.sym} 2740 1000 0 0 {name=l225 sig_type=std_logic lab=SELP9}
C {sky130_stdcells/nand2_1.sym} 2700 1120 0 0 {name=xgnb9 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2640 1100 0 0 {name=l226 sig_type=std_logic lab=LOEN5}
C {devices/lab_pin.sym} 2640 1140 0 0 {name=l227 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 2760 1120 0 0 {name=l228 sig_type=std_logic lab=SELNB9}
C {sky130_stdcells/inv_1.sym} 3150 40 0 0 {name=xgn9 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3110 40 0 0 {name=l229 sig_type=std_logic lab=SELNB9}
C {devices/lab_pin.sym} 3190 40 0 0 {name=l230 sig_type=std_logic lab=SELN9}
C {sky130_stdcells/nand2b_1.sym} 3150 160 0 0 {name=xgpb10 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3090 140 0 0 {name=l231 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3090 180 0 0 {name=l232 sig_type=std_logic lab=LOEN6}
C {devices/lab_pin.sym} 3210 160 0 0 {name=l233 sig_type=std_logic lab=SELPB10}
C {sky130_stdcells/inv_1.sym} 3150 280 0 0 {name=xgp10 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3110 280 0 0 {name=l234 sig_type=std_logic lab=SELPB10}
C {devices/lab_pin.sym} 3190 280 0 0 {name=l235 sig_type=std_logic lab=SELP10}
C {sky130_stdcells/nand2_1.sym} 3150 400 0 0 {name=xgnb10 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3090 380 0 0 {name=l236 sig_type=std_logic lab=LOEN6}
C {devices/lab_pin.sym} 3090 420 0 0 {name=l237 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3210 400 0 0 {name=l238 sig_type=std_logic lab=SELNB10}
C {sky130_stdcells/inv_1.sym} 3150 520 0 0 {name=xgn10 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3110 520 0 0 {name=l239 sig_type=std_logic lab=SELNB10}
C {devices/lab_pin.sym} 3190 520 0 0 {name=l240 sig_type=std_logic lab=SELN10}
C {sky130_stdcells/nand2b_1.sym} 3150 640 0 0 {name=xgpb11 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3090 620 0 0 {name=l241 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3090 660 0 0 {name=l242 sig_type=std_logic lab=LOEN7}
C {devices/lab_pin.sym} 3210 640 0 0 {name=l243 sig_type=std_logic lab=SELPB11}
C {sky130_stdcells/inv_1.sym} 3150 760 0 0 {name=xgp11 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3110 760 0 0 {name=l244 sig_type=std_logic lab=SELPB11}
C {devices/lab_pin.sym} 3190 760 0 0 {name=l245 sig_type=std_logic lab=SELP11}
C {sky130_stdcells/nand2_1.sym} 3150 880 0 0 {name=xgnb11 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3090 860 0 0 {name=l246 sig_type=std_logic lab=LOEN7}
C {devices/lab_pin.sym} 3090 900 0 0 {name=l247 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3210 880 0 0 {name=l248 sig_type=std_logic lab=SELNB11}
C {sky130_stdcells/inv_1.sym} 3150 1000 0 0 {name=xgn11 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3110 1000 0 0 {name=l249 sig_type=std_logic lab=SELNB11}
C {devices/lab_pin.sym} 3190 1000 0 0 {name=l250 sig_type=std_logic lab=SELN11}
C {sky130_stdcells/nand2b_1.sym} 3150 1120 0 0 {name=xgpb12 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3090 1100 0 0 {name=l251 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3090 1140 0 0 {name=l252 sig_type=std_logic lab=LOEN8}
C {devices/lab_pin.sym} 3210 1120 0 0 {name=l253 sig_type=std_logic lab=SELPB12}
C {sky130_stdcells/inv_1.sym} 3600 40 0 0 {name=xgp12 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3560 40 0 0 {name=l254 sig_type=std_logic lab=SELPB12}
C {devices/lab_pin.sym} 3640 40 0 0 {name=l255 sig_type=std_logic lab=SELP12}
C {sky130_stdcells/nand2_1.sym} 3600 160 0 0 {name=xgnb12 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3540 140 0 0 {name=l256 sig_type=std_logic lab=LOEN8}
C {devices/lab_pin.sym} 3540 180 0 0 {name=l257 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3660 160 0 0 {name=l258 sig_type=std_logic lab=SELNB12}
C {sky130_stdcells/inv_1.sym} 3600 280 0 0 {name=xgn12 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3560 280 0 0 {name=l259 sig_type=std_logic lab=SELNB12}
C {devices/lab_pin.sym} 3640 280 0 0 {name=l260 sig_type=std_logic lab=SELN12}
C {sky130_stdcells/nand2b_1.sym} 3600 400 0 0 {name=xgpb13 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3540 380 0 0 {name=l261 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3540 420 0 0 {name=l262 sig_type=std_logic lab=LOEN9}
C {devices/lab_pin.sym} 3660 400 0 0 {name=l263 sig_type=std_logic lab=SELPB13}
C {sky130_stdcells/inv_1.sym} 3600 520 0 0 {name=xgp13 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3560 520 0 0 {name=l264 sig_type=std_logic lab=SELPB13}
C {devices/lab_pin.sym} 3640 520 0 0 {name=l265 sig_type=std_logic lab=SELP13}
C {sky130_stdcells/nand2_1.sym} 3600 640 0 0 {name=xgnb13 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3540 620 0 0 {name=l266 sig_type=std_logic lab=LOEN9}
C {devices/lab_pin.sym} 3540 660 0 0 {name=l267 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3660 640 0 0 {name=l268 sig_type=std_logic lab=SELNB13}
C {sky130_stdcells/inv_1.sym} 3600 760 0 0 {name=xgn13 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3560 760 0 0 {name=l269 sig_type=std_logic lab=SELNB13}
C {devices/lab_pin.sym} 3640 760 0 0 {name=l270 sig_type=std_logic lab=SELN13}
C {sky130_stdcells/nand2b_1.sym} 3600 880 0 0 {name=xgpb14 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3540 860 0 0 {name=l271 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3540 900 0 0 {name=l272 sig_type=std_logic lab=LOEN10}
C {devices/lab_pin.sym} 3660 880 0 0 {name=l273 sig_type=std_logic lab=SELPB14}
C {sky130_stdcells/inv_1.sym} 3600 1000 0 0 {name=xgp14 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3560 1000 0 0 {name=l274 sig_type=std_logic lab=SELPB14}
C {devices/lab_pin.sym} 3640 1000 0 0 {name=l275 sig_type=std_logic lab=SELP14}
C {sky130_stdcells/nand2_1.sym} 3600 1120 0 0 {name=xgnb14 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3540 1100 0 0 {name=l276 sig_type=std_logic lab=LOEN10}
C {devices/lab_pin.sym} 3540 1140 0 0 {name=l277 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3660 1120 0 0 {name=l278 sig_type=std_logic lab=SELNB14}
C {sky130_stdcells/inv_1.sym} 4050 40 0 0 {name=xgn14 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4010 40 0 0 {name=l279 sig_type=std_logic lab=SELNB14}
C {devices/lab_pin.sym} 4090 40 0 0 {name=l280 sig_type=std_logic lab=SELN14}
C {sky130_stdcells/nand2b_1.sym} 4050 160 0 0 {name=xgpb15 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3990 140 0 0 {name=l281 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3990 180 0 0 {name=l282 sig_type=std_logic lab=LOEN11}
C {devices/lab_pin.sym} 4110 160 0 0 {name=l283 sig_type=std_logic lab=SELPB15}
C {sky130_stdcells/inv_1.sym} 4050 280 0 0 {name=xgp15 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4010 280 0 0 {name=l284 sig_type=std_logic lab=SELPB15}
C {devices/lab_pin.sym} 4090 280 0 0 {name=l285 sig_type=std_logic lab=SELP15}
C {sky130_stdcells/nand2_1.sym} 4050 400 0 0 {name=xgnb15 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3990 380 0 0 {name=l286 sig_type=std_logic lab=LOEN11}
C {devices/lab_pin.sym} 3990 420 0 0 {name=l287 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 4110 400 0 0 {name=l288 sig_type=std_logic lab=SELNB15}
C {sky130_stdcells/inv_1.sym} 4050 520 0 0 {name=xgn15 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4010 520 0 0 {name=l289 sig_type=std_logic lab=SELNB15}
C {devices/lab_pin.sym} 4090 520 0 0 {name=l290 sig_type=std_logic lab=SELN15}
C {sky130_stdcells/nand2b_1.sym} 4050 640 0 0 {name=xgpb16 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3990 620 0 0 {name=l291 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3990 660 0 0 {name=l292 sig_type=std_logic lab=LOEN12}
C {devices/lab_pin.sym} 4110 640 0 0 {name=l293 sig_type=std_logic lab=SELPB16}
C {sky130_stdcells/inv_1.sym} 4050 760 0 0 {name=xgp16 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4010 760 0 0 {name=l294 sig_type=std_logic lab=SELPB16}
C {devices/lab_pin.sym} 4090 760 0 0 {name=l295 sig_type=std_logic lab=SELP16}
C {sky130_stdcells/nand2_1.sym} 4050 880 0 0 {name=xgnb16 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3990 860 0 0 {name=l296 sig_type=std_logic lab=LOEN12}
C {devices/lab_pin.sym} 3990 900 0 0 {name=l297 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 4110 880 0 0 {name=l298 sig_type=std_logic lab=SELNB16}
C {sky130_stdcells/inv_1.sym} 4050 1000 0 0 {name=xgn16 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4010 1000 0 0 {name=l299 sig_type=std_logic lab=SELNB16}
C {devices/lab_pin.sym} 4090 1000 0 0 {name=l300 sig_type=std_logic lab=SELN16}
C {sky130_stdcells/nand2b_1.sym} 4050 1120 0 0 {name=xgpb17 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3990 1100 0 0 {name=l301 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 3990 1140 0 0 {name=l302 sig_type=std_logic lab=LOEN13}
C {devices/lab_pin.sym} 4110 1120 0 0 {name=l303 sig_type=std_logic lab=SELPB17}
C {sky130_stdcells/inv_1.sym} 4500 40 0 0 {name=xgp17 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4460 40 0 0 {name=l304 sig_type=std_logic lab=SELPB17}
C {devices/lab_pin.sym} 4540 40 0 0 {name=l305 sig_type=std_logic lab=SELP17}
C {sky130_stdcells/nand2_1.sym} 4500 160 0 0 {name=xgnb17 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4440 140 0 0 {name=l306 sig_type=std_logic lab=LOEN13}
C {devices/lab_pin.sym} 4440 180 0 0 {name=l307 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 4560 160 0 0 {name=l308 sig_type=std_logic lab=SELNB17}
C {sky130_stdcells/inv_1.sym} 4500 280 0 0 {name=xgn17 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4460 280 0 0 {name=l309 sig_type=std_logic lab=SELNB17}
C {devices/lab_pin.sym} 4540 280 0 0 {name=l310 sig_type=std_logic lab=SELN17}
C {sky130_stdcells/nand2b_1.sym} 4500 400 0 0 {name=xgpb18 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4440 380 0 0 {name=l311 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 4440 420 0 0 {name=l312 sig_type=std_logic lab=LOEN14}
C {devices/lab_pin.sym} 4560 400 0 0 {name=l313 sig_type=std_logic lab=SELPB18}
C {sky130_stdcells/inv_1.sym} 4500 520 0 0 {name=xgp18 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4460 520 0 0 {name=l314 sig_type=std_logic lab=SELPB18}
C {devices/lab_pin.sym} 4540 520 0 0 {name=l315 sig_type=std_logic lab=SELP18}
C {sky130_stdcells/nand2_1.sym} 4500 640 0 0 {name=xgnb18 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4440 620 0 0 {name=l316 sig_type=std_logic lab=LOEN14}
C {devices/lab_pin.sym} 4440 660 0 0 {name=l317 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 4560 640 0 0 {name=l318 sig_type=std_logic lab=SELNB18}
C {sky130_stdcells/inv_1.sym} 4500 760 0 0 {name=xgn18 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4460 760 0 0 {name=l319 sig_type=std_logic lab=SELNB18}
C {devices/lab_pin.sym} 4540 760 0 0 {name=l320 sig_type=std_logic lab=SELN18}
