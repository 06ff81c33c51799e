v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF-DAC analog core (VDDA/VSSA): 4 binary LSB cells (1,2,4,8) + 15 unary MSB cells (16); one Sooch bias (VB = IREF node); LO driver per MSB cell + one shared by the LSB cells} -400 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=LOP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=LON}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=SELP0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=SELP1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=SELP2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=SELP3}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=SELP4}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=SELP5}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=SELP6}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=SELP7}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=SELP8}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=SELP9}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=SELP10}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=SELP11}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=SELP12}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=SELP13}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=SELP14}
C {devices/ipin.sym} -400 680 0 0 {name=p18 lab=SELP15}
C {devices/ipin.sym} -400 720 0 0 {name=p19 lab=SELP16}
C {devices/ipin.sym} -400 760 0 0 {name=p20 lab=SELP17}
C {devices/ipin.sym} -400 800 0 0 {name=p21 lab=SELP18}
C {devices/ipin.sym} -400 840 0 0 {name=p22 lab=SELPB0}
C {devices/ipin.sym} -400 880 0 0 {name=p23 lab=SELPB1}
C {devices/ipin.sym} -400 920 0 0 {name=p24 lab=SELPB2}
C {devices/ipin.sym} -400 960 0 0 {name=p25 lab=SELPB3}
C {devices/ipin.sym} -400 1000 0 0 {name=p26 lab=SELPB4}
C {devices/ipin.sym} -400 1040 0 0 {name=p27 lab=SELPB5}
C {devices/ipin.sym} -400 1080 0 0 {name=p28 lab=SELPB6}
C {devices/ipin.sym} -400 1120 0 0 {name=p29 lab=SELPB7}
C {devices/ipin.sym} -400 1160 0 0 {name=p30 lab=SELPB8}
C {devices/ipin.sym} -400 1200 0 0 {name=p31 lab=SELPB9}
C {devices/ipin.sym} -400 1240 0 0 {name=p32 lab=SELPB10}
C {devices/ipin.sym} -400 1280 0 0 {name=p33 lab=SELPB11}
C {devices/ipin.sym} -400 1320 0 0 {name=p34 lab=SELPB12}
C {devices/ipin.sym} -400 1360 0 0 {name=p35 lab=SELPB13}
C {devices/ipin.sym} -400 1400 0 0 {name=p36 lab=SELPB14}
C {devices/ipin.sym} -400 1440 0 0 {name=p37 lab=SELPB15}
C {devices/ipin.sym} -400 1480 0 0 {name=p38 lab=SELPB16}
C {devices/ipin.sym} -400 1520 0 0 {name=p39 lab=SELPB17}
C {devices/ipin.sym} -400 1560 0 0 {name=p40 lab=SELPB18}
C {devices/ipin.sym} -400 1600 0 0 {name=p41 lab=SELN0}
C {devices/ipin.sym} -400 1640 0 0 {name=p42 lab=SELN1}
C {devices/ipin.sym} -400 1680 0 0 {name=p43 lab=SELN2}
C {devices/ipin.sym} -400 1720 0 0 {name=p44 lab=SELN3}
C {devices/ipin.sym} -400 1760 0 0 {name=p45 lab=SELN4}
C {devices/ipin.sym} -400 1800 0 0 {name=p46 lab=SELN5}
C {devices/ipin.sym} -400 1840 0 0 {name=p47 lab=SELN6}
C {devices/ipin.sym} -400 1880 0 0 {name=p48 lab=SELN7}
C {devices/ipin.sym} -400 1920 0 0 {name=p49 lab=SELN8}
C {devices/ipin.sym} -400 1960 0 0 {name=p50 lab=SELN9}
C {devices/ipin.sym} -400 2000 0 0 {name=p51 lab=SELN10}
C {devices/ipin.sym} -400 2040 0 0 {name=p52 lab=SELN11}
C {devices/ipin.sym} -400 2080 0 0 {name=p53 lab=SELN12}
C {devices/ipin.sym} -400 2120 0 0 {name=p54 lab=SELN13}
C {devices/ipin.sym} -400 2160 0 0 {name=p55 lab=SELN14}
C {devices/ipin.sym} -400 2200 0 0 {name=p56 lab=SELN15}
C {devices/ipin.sym} -400 2240 0 0 {name=p57 lab=SELN16}
C {devices/ipin.sym} -400 2280 0 0 {name=p58 lab=SELN17}
C {devices/ipin.sym} -400 2320 0 0 {name=p59 lab=SELN18}
C {devices/ipin.sym} -400 2360 0 0 {name=p60 lab=SELNB0}
C {devices/ipin.sym} -400 2400 0 0 {name=p61 lab=SELNB1}
C {devices/ipin.sym} -400 2440 0 0 {name=p62 lab=SELNB2}
C {devices/ipin.sym} -400 2480 0 0 {name=p63 lab=SELNB3}
C {devices/ipin.sym} -400 2520 0 0 {name=p64 lab=SELNB4}
C {devices/ipin.sym} -400 2560 0 0 {name=p65 lab=SELNB5}
C {devices/ipin.sym} -400 2600 0 0 {name=p66 lab=SELNB6}
C {devices/ipin.sym} -400 2640 0 0 {name=p67 lab=SELNB7}
C {devices/ipin.sym} -400 2680 0 0 {name=p68 lab=SELNB8}
C {devices/ipin.sym} -400 2720 0 0 {name=p69 lab=SELNB9}
C {devices/ipin.sym} -400 2760 0 0 {name=p70 lab=SELNB10}
C {devices/ipin.sym} -400 2800 0 0 {name=p71 lab=SELNB11}
C {devices/ipin.sym} -400 2840 0 0 {name=p72 lab=SELNB12}
C {devices/ipin.sym} -400 2880 0 0 {name=p73 lab=SELNB13}
C {devices/ipin.sym} -400 2920 0 0 {name=p74 lab=SELNB14}
C {devices/ipin.sym} -400 2960 0 0 {name=p75 lab=SELNB15}
C {devices/ipin.sym} -400 3000 0 0 {name=p76 lab=SELNB16}
C {devices/ipin.sym} -400 3040 0 0 {name=p77 lab=SELNB17}
C {devices/ipin.sym} -400 3080 0 0 {name=p78 lab=SELNB18}
C {devices/ipin.sym} -400 3120 0 0 {name=p79 lab=LOEN0}
C {devices/ipin.sym} -400 3160 0 0 {name=p80 lab=LOEN1}
C {devices/ipin.sym} -400 3200 0 0 {name=p81 lab=LOEN2}
C {devices/ipin.sym} -400 3240 0 0 {name=p82 lab=LOEN3}
C {devices/ipin.sym} -400 3280 0 0 {name=p83 lab=LOEN4}
C {devices/ipin.sym} -400 3320 0 0 {name=p84 lab=LOEN5}
C {devices/ipin.sym} -400 3360 0 0 {name=p85 lab=LOEN6}
C {devices/ipin.sym} -400 3400 0 0 {name=p86 lab=LOEN7}
C {devices/ipin.sym} -400 3440 0 0 {name=p87 lab=LOEN8}
C {devices/ipin.sym} -400 3480 0 0 {name=p88 lab=LOEN9}
C {devices/ipin.sym} -400 3520 0 0 {name=p89 lab=LOEN10}
C {devices/ipin.sym} -400 3560 0 0 {name=p90 lab=LOEN11}
C {devices/ipin.sym} -400 3600 0 0 {name=p91 lab=LOEN12}
C {devices/ipin.sym} -400 3640 0 0 {name=p92 lab=LOEN13}
C {devices/ipin.sym} -400 3680 0 0 {name=p93 lab=LOEN14}
C {devices/ipin.sym} -400 3720 0 0 {name=p94 lab=LOEN15}
C {devices/ipin.sym} -400 3760 0 0 {name=p95 lab=CAL0}
C {devices/ipin.sym} -400 3800 0 0 {name=p96 lab=CAL1}
C {devices/ipin.sym} -400 3840 0 0 {name=p97 lab=CAL2}
C {devices/ipin.sym} -400 3880 0 0 {name=p98 lab=CAL3}
C {devices/ipin.sym} -400 3920 0 0 {name=p99 lab=CAL4}
C {devices/ipin.sym} -400 3960 0 0 {name=p100 lab=CAL5}
C {devices/ipin.sym} -400 4000 0 0 {name=p101 lab=CAL6}
C {devices/ipin.sym} -400 4040 0 0 {name=p102 lab=CAL7}
C {devices/ipin.sym} -400 4080 0 0 {name=p103 lab=CAL8}
C {devices/ipin.sym} -400 4120 0 0 {name=p104 lab=CAL9}
C {devices/ipin.sym} -400 4160 0 0 {name=p105 lab=CAL10}
C {devices/ipin.sym} -400 4200 0 0 {name=p106 lab=CAL11}
C {devices/ipin.sym} -400 4240 0 0 {name=p107 lab=CAL12}
C {devices/ipin.sym} -400 4280 0 0 {name=p108 lab=CAL13}
C {devices/ipin.sym} -400 4320 0 0 {name=p109 lab=CAL14}
C {devices/ipin.sym} -400 4360 0 0 {name=p110 lab=CALB0}
C {devices/ipin.sym} -400 4400 0 0 {name=p111 lab=CALB1}
C {devices/ipin.sym} -400 4440 0 0 {name=p112 lab=CALB2}
C {devices/ipin.sym} -400 4480 0 0 {name=p113 lab=CALB3}
C {devices/ipin.sym} -400 4520 0 0 {name=p114 lab=CALB4}
C {devices/ipin.sym} -400 4560 0 0 {name=p115 lab=CALB5}
C {devices/ipin.sym} -400 4600 0 0 {name=p116 lab=CALB6}
C {devices/ipin.sym} -400 4640 0 0 {name=p117 lab=CALB7}
C {devices/ipin.sym} -400 4680 0 0 {name=p118 lab=CALB8}
C {devices/ipin.sym} -400 4720 0 0 {name=p119 lab=CALB9}
C {devices/ipin.sym} -400 4760 0 0 {name=p120 lab=CALB10}
C {devices/ipin.sym} -400 4800 0 0 {name=p121 lab=CALB11}
C {devices/ipin.sym} -400 4840 0 0 {name=p122 lab=CALB12}
C {devices/ipin.sym} -400 4880 0 0 {name=p123 lab=CALB13}
C {devices/ipin.sym} -400 4920 0 0 {name=p124 lab=CALB14}
C {devices/iopin.sym} -400 4960 0 0 {name=p125 lab=VDDA}
C {devices/iopin.sym} -400 5000 0 0 {name=p126 lab=VSSA}
C {devices/iopin.sym} -400 5040 0 0 {name=p127 lab=IREF}
C {devices/iopin.sym} -400 5080 0 0 {name=p128 lab=OUTP}
C {devices/iopin.sym} -400 5120 0 0 {name=p129 lab=OUTN}
C {devices/iopin.sym} -400 5160 0 0 {name=p130 lab=VCASC}
C {devices/iopin.sym} -400 5200 0 0 {name=p131 lab=SENSE}
C {devices/iopin.sym} -400 5240 0 0 {name=p132 lab=VT0}
C {devices/iopin.sym} -400 5280 0 0 {name=p133 lab=VT1}
C {devices/iopin.sym} -400 5320 0 0 {name=p134 lab=VT2}
C {devices/iopin.sym} -400 5360 0 0 {name=p135 lab=VT3}
C {devices/iopin.sym} -400 5400 0 0 {name=p136 lab=VT4}
C {devices/iopin.sym} -400 5440 0 0 {name=p137 lab=VT5}
C {devices/iopin.sym} -400 5480 0 0 {name=p138 lab=VT6}
C {devices/iopin.sym} -400 5520 0 0 {name=p139 lab=VT7}
C {devices/iopin.sym} -400 5560 0 0 {name=p140 lab=VT8}
C {devices/iopin.sym} -400 5600 0 0 {name=p141 lab=VT9}
C {devices/iopin.sym} -400 5640 0 0 {name=p142 lab=VT10}
C {devices/iopin.sym} -400 5680 0 0 {name=p143 lab=VT11}
C {devices/iopin.sym} -400 5720 0 0 {name=p144 lab=VT12}
C {devices/iopin.sym} -400 5760 0 0 {name=p145 lab=VT13}
C {devices/iopin.sym} -400 5800 0 0 {name=p146 lab=VT14}
C {rfdac_bias.sym} 0 70 0 0 {name=xbias}
C {devices/lab_pin.sym} 120 40 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 60 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 120 80 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VCASC}
C {rfdac_cell_w1.sym} 0 270 0 0 {name=xc0}
C {devices/lab_pin.sym} 120 200 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 220 0 0 {name=l6 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -120 200 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -120 220 0 0 {name=l8 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} -120 240 0 0 {name=l9 sig_type=std_logic lab=LOP_L}
C {devices/lab_pin.sym} -120 260 0 0 {name=l10 sig_type=std_logic lab=LON_L}
C {devices/lab_pin.sym} -120 280 0 0 {name=l11 sig_type=std_logic lab=SELP0}
C {devices/lab_pin.sym} -120 300 0 0 {name=l12 sig_type=std_logic lab=SELPB0}
C {devices/lab_pin.sym} -120 320 0 0 {name=l13 sig_type=std_logic lab=SELN0}
C {devices/lab_pin.sym} -120 340 0 0 {name=l14 sig_type=std_logic lab=SELNB0}
C {devices/lab_pin.sym} 120 240 0 0 {name=l15 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 120 260 0 0 {name=l16 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w2.sym} 0 510 0 0 {name=xc1}
C {devices/lab_pin.sym} 120 440 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 460 0 0 {name=l18 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -120 440 0 0 {name=l19 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -120 460 0 0 {name=l20 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} -120 480 0 0 {name=l21 sig_type=std_logic lab=LOP_L}
C {devices/lab_pin.sym} -120 500 0 0 {name=l22 sig_type=std_logic lab=LON_L}
C {devices/lab_pin.sym} -120 520 0 0 {name=l23 sig_type=std_logic lab=SELP1}
C {devices/lab_pin.sym} -120 540 0 0 {name=l24 sig_type=std_logic lab=SELPB1}
C {devices/lab_pin.sym} -120 560 0 0 {name=l25 sig_type=std_logic lab=SELN1}
C {devices/lab_pin.sym} -120 580 0 0 {name=l26 sig_type=std_logic lab=SELNB1}
C {devices/lab_pin.sym} 120 480 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 120 500 0 0 {name=l28 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w4.sym} 0 750 0 0 {name=xc2}
C {devices/lab_pin.sym} 120 680 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 700 0 0 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -120 680 0 0 {name=l31 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -120 700 0 0 {name=l32 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} -120 720 0 0 {name=l33 sig_type=std_logic lab=LOP_L}
C {devices/lab_pin.sym} -120 740 0 0 {name=l34 sig_type=std_logic lab=LON_L}
C {devices/lab_pin.sym} -120 760 0 0 {name=l35 sig_type=std_logic lab=SELP2}
C {devices/lab_pin.sym} -120 780 0 0 {name=l36 sig_type=std_logic lab=SELPB2}
C {devices/lab_pin.sym} -120 800 0 0 {name=l37 sig_type=std_logic lab=SELN2}
C {devices/lab_pin.sym} -120 820 0 0 {name=l38 sig_type=std_logic lab=SELNB2}
C {devices/lab_pin.sym} 120 720 0 0 {name=l39 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 120 740 0 0 {name=l40 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w8.sym} 0 990 0 0 {name=xc3}
C {devices/lab_pin.sym} 120 920 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 940 0 0 {name=l42 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -120 920 0 0 {name=l43 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -120 940 0 0 {name=l44 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} -120 960 0 0 {name=l45 sig_type=std_logic lab=LOP_L}
C {devices/lab_pin.sym} -120 980 0 0 {name=l46 sig_type=std_logic lab=LON_L}
C {devices/lab_pin.sym} -120 1000 0 0 {name=l47 sig_type=std_logic lab=SELP3}
C {devices/lab_pin.sym} -120 1020 0 0 {name=l48 sig_type=std_logic lab=SELPB3}
C {devices/lab_pin.sym} -120 1040 0 0 {name=l49 sig_type=std_logic lab=SELN3}
C {devices/lab_pin.sym} -120 1060 0 0 {name=l50 sig_type=std_logic lab=SELNB3}
C {devices/lab_pin.sym} 120 960 0 0 {name=l51 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 120 980 0 0 {name=l52 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 0 1260 0 0 {name=xc4}
C {devices/lab_pin.sym} 120 1160 0 0 {name=l53 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 1180 0 0 {name=l54 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -120 1160 0 0 {name=l55 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -120 1180 0 0 {name=l56 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} -120 1200 0 0 {name=l57 sig_type=std_logic lab=LOP_M0}
C {devices/lab_pin.sym} -120 1220 0 0 {name=l58 sig_type=std_logic lab=LON_M0}
C {devices/lab_pin.sym} -120 1240 0 0 {name=l59 sig_type=std_logic lab=SELP4}
C {devices/lab_pin.sym} -120 1260 0 0 {name=l60 sig_type=std_logic lab=SELPB4}
C {devices/lab_pin.sym} -120 1280 0 0 {name=l61 sig_type=std_logic lab=SELN4}
C {devices/lab_pin.sym} -120 1300 0 0 {name=l62 sig_type=std_logic lab=SELNB4}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l63 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 120 1220 0 0 {name=l64 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -120 1320 0 0 {name=l65 sig_type=std_logic lab=VT0}
C {devices/lab_pin.sym} -120 1340 0 0 {name=l66 sig_type=std_logic lab=CAL0}
C {devices/lab_pin.sym} -120 1360 0 0 {name=l67 sig_type=std_logic lab=CALB0}
C {devices/lab_pin.sym} 120 1240 0 0 {name=l68 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 600 140 0 0 {name=xc5}
C {devices/lab_pin.sym} 720 40 0 0 {name=l69 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 60 0 0 {name=l70 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 40 0 0 {name=l71 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 480 60 0 0 {name=l72 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 480 80 0 0 {name=l73 sig_type=std_logic lab=LOP_M1}
C {devices/lab_pin.sym} 480 100 0 0 {name=l74 sig_type=std_logic lab=LON_M1}
C {devices/lab_pin.sym} 480 120 0 0 {name=l75 sig_type=std_logic lab=SELP5}
C {devices/lab_pin.sym} 480 140 0 0 {name=l76 sig_type=std_logic lab=SELPB5}
C {devices/lab_pin.sym} 480 160 0 0 {name=l77 sig_type=std_logic lab=SELN5}
C {devices/lab_pin.sym} 480 180 0 0 {name=l78 sig_type=std_logic lab=SELNB5}
C {devices/lab_pin.sym} 720 80 0 0 {name=l79 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 100 0 0 {name=l80 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 480 200 0 0 {name=l81 sig_type=std_logic lab=VT1}
C {devices/lab_pin.sym} 480 220 0 0 {name=l82 sig_type=std_logic lab=CAL1}
C {devices/lab_pin.sym} 480 240 0 0 {name=l83 sig_type=std_logic lab=CALB1}
C {devices/lab_pin.sym} 720 120 0 0 {name=l84 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 600 440 0 0 {name=xc6}
C {devices/lab_pin.sym} 720 340 0 0 {name=l85 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 360 0 0 {name=l86 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 340 0 0 {name=l87 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 480 360 0 0 {name=l88 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 480 380 0 0 {name=l89 sig_type=std_logic lab=LOP_M2}
C {devices/lab_pin.sym} 480 400 0 0 {name=l90 sig_type=std_logic lab=LON_M2}
C {devices/lab_pin.sym} 480 420 0 0 {name=l91 sig_type=std_logic lab=SELP6}
C {devices/lab_pin.sym} 480 440 0 0 {name=l92 sig_type=std_logic lab=SELPB6}
C {devices/lab_pin.sym} 480 460 0 0 {name=l93 sig_type=std_logic lab=SELN6}
C {devices/lab_pin.sym} 480 480 0 0 {name=l94 sig_type=std_logic lab=SELNB6}
C {devices/lab_pin.sym} 720 380 0 0 {name=l95 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 400 0 0 {name=l96 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 480 500 0 0 {name=l97 sig_type=std_logic lab=VT2}
C {devices/lab_pin.sym} 480 520 0 0 {name=l98 sig_type=std_logic lab=CAL2}
C {devices/lab_pin.sym} 480 540 0 0 {name=l99 sig_type=std_logic lab=CALB2}
C {devices/lab_pin.sym} 720 420 0 0 {name=l100 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 600 740 0 0 {name=xc7}
C {devices/lab_pin.sym} 720 640 0 0 {name=l101 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 660 0 0 {name=l102 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 640 0 0 {name=l103 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 480 660 0 0 {name=l104 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 480 680 0 0 {name=l105 sig_type=std_logic lab=LOP_M3}
C {devices/lab_pin.sym} 480 700 0 0 {name=l106 sig_type=std_logic lab=LON_M3}
C {devices/lab_pin.sym} 480 720 0 0 {name=l107 sig_type=std_logic lab=SELP7}
C {devices/lab_pin.sym} 480 740 0 0 {name=l108 sig_type=std_logic lab=SELPB7}
C {devices/lab_pin.sym} 480 760 0 0 {name=l109 sig_type=std_logic lab=SELN7}
C {devices/lab_pin.sym} 480 780 0 0 {name=l110 sig_type=std_logic lab=SELNB7}
C {devices/lab_pin.sym} 720 680 0 0 {name=l111 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 700 0 0 {name=l112 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 480 800 0 0 {name=l113 sig_type=std_logic lab=VT3}
C {devices/lab_pin.sym} 480 820 0 0 {name=l114 sig_type=std_logic lab=CAL3}
C {devices/lab_pin.sym} 480 840 0 0 {name=l115 sig_type=std_logic lab=CALB3}
C {devices/lab_pin.sym} 720 720 0 0 {name=l116 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 600 1040 0 0 {name=xc8}
C {devices/lab_pin.sym} 720 940 0 0 {name=l117 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 960 0 0 {name=l118 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 940 0 0 {name=l119 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 480 960 0 0 {name=l120 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 480 980 0 0 {name=l121 sig_type=std_logic lab=LOP_M4}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l122 sig_type=std_logic lab=LON_M4}
C {devices/lab_pin.sym} 480 1020 0 0 {name=l123 sig_type=std_logic lab=SELP8}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l124 sig_type=std_logic lab=SELPB8}
C {devices/lab_pin.sym} 480 1060 0 0 {name=l125 sig_type=std_logic lab=SELN8}
C {devices/lab_pin.sym} 480 1080 0 0 {name=l126 sig_type=std_logic lab=SELNB8}
C {devices/lab_pin.sym} 720 980 0 0 {name=l127 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l128 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l129 sig_type=std_logic lab=VT4}
C {devices/lab_pin.sym} 480 1120 0 0 {name=l130 sig_type=std_logic lab=CAL4}
C {devices/lab_pin.sym} 480 1140 0 0 {name=l131 sig_type=std_logic lab=CALB4}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l132 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 600 1340 0 0 {name=xc9}
C {devices/lab_pin.sym} 720 1240 0 0 {name=l133 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 1260 0 0 {name=l134 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 1240 0 0 {name=l135 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 480 1260 0 0 {name=l136 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 480 1280 0 0 {name=l137 sig_type=std_logic lab=LOP_M5}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l138 sig_type=std_logic lab=LON_M5}
C {devices/lab_pin.sym} 480 1320 0 0 {name=l139 sig_type=std_logic lab=SELP9}
C {devices/lab_pin.sym} 480 1340 0 0 {name=l140 sig_type=std_logic lab=SELPB9}
C {devices/lab_pin.sym} 480 1360 0 0 {name=l141 sig_type=std_logic lab=SELN9}
C {devices/lab_pin.sym} 480 1380 0 0 {name=l142 sig_type=std_logic lab=SELNB9}
C {devices/lab_pin.sym} 720 1280 0 0 {name=l143 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l144 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l145 sig_type=std_logic lab=VT5}
C {devices/lab_pin.sym} 480 1420 0 0 {name=l146 sig_type=std_logic lab=CAL5}
C {devices/lab_pin.sym} 480 1440 0 0 {name=l147 sig_type=std_logic lab=CALB5}
C {devices/lab_pin.sym} 720 1320 0 0 {name=l148 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 1200 140 0 0 {name=xc10}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l149 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1320 60 0 0 {name=l150 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l151 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l152 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l153 sig_type=std_logic lab=LOP_M6}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l154 sig_type=std_logic lab=LON_M6}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l155 sig_type=std_logic lab=SELP10}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l156 sig_type=std_logic lab=SELPB10}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l157 sig_type=std_logic lab=SELN10}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l158 sig_type=std_logic lab=SELNB10}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l159 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l160 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l161 sig_type=std_logic lab=VT6}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l162 sig_type=std_logic lab=CAL6}
C {devices/lab_pin.sym} 1080 240 0 0 {name=l163 sig_type=std_logic lab=CALB6}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l164 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 1200 440 0 0 {name=xc11}
C {devices/lab_pin.sym} 1320 340 0 0 {name=l165 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1320 360 0 0 {name=l166 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l167 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l168 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l169 sig_type=std_logic lab=LOP_M7}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l170 sig_type=std_logic lab=LON_M7}
C {devices/lab_pin.sym} 1080 420 0 0 {name=l171 sig_type=std_logic lab=SELP11}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l172 sig_type=std_logic lab=SELPB11}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l173 sig_type=std_logic lab=SELN11}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l174 sig_type=std_logic lab=SELNB11}
C {devices/lab_pin.sym} 1320 380 0 0 {name=l175 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l176 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l177 sig_type=std_logic lab=VT7}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l178 sig_type=std_logic lab=CAL7}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l179 sig_type=std_logic lab=CALB7}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l180 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 1200 740 0 0 {name=xc12}
C {devices/lab_pin.sym} 1320 640 0 0 {name=l181 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1320 660 0 0 {name=l182 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l183 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l184 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1080 680 0 0 {name=l185 sig_type=std_logic lab=LOP_M8}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l186 sig_type=std_logic lab=LON_M8}
C {devices/lab_pin.sym} 1080 720 0 0 {name=l187 sig_type=std_logic lab=SELP12}
C {devices/lab_pin.sym} 1080 740 0 0 {name=l188 sig_type=std_logic lab=SELPB12}
C {devices/lab_pin.sym} 1080 760 0 0 {name=l189 sig_type=std_logic lab=SELN12}
C {devices/lab_pin.sym} 1080 780 0 0 {name=l190 sig_type=std_logic lab=SELNB12}
C {devices/lab_pin.sym} 1320 680 0 0 {name=l191 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l192 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l193 sig_type=std_logic lab=VT8}
C {devices/lab_pin.sym} 1080 820 0 0 {name=l194 sig_type=std_logic lab=CAL8}
C {devices/lab_pin.sym} 1080 840 0 0 {name=l195 sig_type=std_logic lab=CALB8}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l196 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 1200 1040 0 0 {name=xc13}
C {devices/lab_pin.sym} 1320 940 0 0 {name=l197 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1320 960 0 0 {name=l198 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 940 0 0 {name=l199 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1080 960 0 0 {name=l200 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l201 sig_type=std_logic lab=LOP_M9}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l202 sig_type=std_logic lab=LON_M9}
C {devices/lab_pin.sym} 1080 1020 0 0 {name=l203 sig_type=std_logic lab=SELP13}
C {devices/lab_pin.sym} 1080 1040 0 0 {name=l204 sig_type=std_logic lab=SELPB13}
C {devices/lab_pin.sym} 1080 1060 0 0 {name=l205 sig_type=std_logic lab=SELN13}
C {devices/lab_pin.sym} 1080 1080 0 0 {name=l206 sig_type=std_logic lab=SELNB13}
C {devices/lab_pin.sym} 1320 980 0 0 {name=l207 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l208 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l209 sig_type=std_logic lab=VT9}
C {devices/lab_pin.sym} 1080 1120 0 0 {name=l210 sig_type=std_logic lab=CAL9}
C {devices/lab_pin.sym} 1080 1140 0 0 {name=l211 sig_type=std_logic lab=CALB9}
C {devices/lab_pin.sym} 1320 1020 0 0 {name=l212 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 1200 1340 0 0 {name=xc14}
C {devices/lab_pin.sym} 1320 1240 0 0 {name=l213 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1320 1260 0 0 {name=l214 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 1240 0 0 {name=l215 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1080 1260 0 0 {name=l216 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1080 1280 0 0 {name=l217 sig_type=std_logic lab=LOP_M10}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l218 sig_type=std_logic lab=LON_M10}
C {devices/lab_pin.sym} 1080 1320 0 0 {name=l219 sig_type=std_logic lab=SELP14}
C {devices/lab_pin.sym} 1080 1340 0 0 {name=l220 sig_type=std_logic lab=SELPB14}
C {devices/lab_pin.sym} 1080 1360 0 0 {name=l221 sig_type=std_logic lab=SELN14}
C {devices/lab_pin.sym} 1080 1380 0 0 {name=l222 sig_type=std_logic lab=SELNB14}
C {devices/lab_pin.sym} 1320 1280 0 0 {name=l223 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l224 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l225 sig_type=std_logic lab=VT10}
C {devices/lab_pin.sym} 1080 1420 0 0 {name=l226 sig_type=std_logic lab=CAL10}
C {devices/lab_pin.sym} 1080 1440 0 0 {name=l227 sig_type=std_logic lab=CALB10}
C {devices/lab_pin.sym} 1320 1320 0 0 {name=l228 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 1800 140 0 0 {name=xc15}
C {devices/lab_pin.sym} 1920 40 0 0 {name=l229 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 60 0 0 {name=l230 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l231 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l232 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1680 80 0 0 {name=l233 sig_type=std_logic lab=LOP_M11}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l234 sig_type=std_logic lab=LON_M11}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l235 sig_type=std_logic lab=SELP15}
C {devices/lab_pin.sym} 1680 140 0 0 {name=l236 sig_type=std_logic lab=SELPB15}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l237 sig_type=std_logic lab=SELN15}
C {devices/lab_pin.sym} 1680 180 0 0 {name=l238 sig_type=std_logic lab=SELNB15}
C {devices/lab_pin.sym} 1920 80 0 0 {name=l239 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l240 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l241 sig_type=std_logic lab=VT11}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l242 sig_type=std_logic lab=CAL11}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l243 sig_type=std_logic lab=CALB11}
C {devices/lab_pin.sym} 1920 120 0 0 {name=l244 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 1800 440 0 0 {name=xc16}
C {devices/lab_pin.sym} 1920 340 0 0 {name=l245 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 360 0 0 {name=l246 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l247 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l248 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1680 380 0 0 {name=l249 sig_type=std_logic lab=LOP_M12}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l250 sig_type=std_logic lab=LON_M12}
C {devices/lab_pin.sym} 1680 420 0 0 {name=l251 sig_type=std_logic lab=SELP16}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l252 sig_type=std_logic lab=SELPB16}
C {devices/lab_pin.sym} 1680 460 0 0 {name=l253 sig_type=std_logic lab=SELN16}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l254 sig_type=std_logic lab=SELNB16}
C {devices/lab_pin.sym} 1920 380 0 0 {name=l255 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l256 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l257 sig_type=std_logic lab=VT12}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l258 sig_type=std_logic lab=CAL12}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l259 sig_type=std_logic lab=CALB12}
C {devices/lab_pin.sym} 1920 420 0 0 {name=l260 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 1800 740 0 0 {name=xc17}
C {devices/lab_pin.sym} 1920 640 0 0 {name=l261 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 660 0 0 {name=l262 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l263 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l264 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1680 680 0 0 {name=l265 sig_type=std_logic lab=LOP_M13}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l266 sig_type=std_logic lab=LON_M13}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l267 sig_type=std_logic lab=SELP17}
C {devices/lab_pin.sym} 1680 740 0 0 {name=l268 sig_type=std_logic lab=SELPB17}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l269 sig_type=std_logic lab=SELN17}
C {devices/lab_pin.sym} 1680 780 0 0 {name=l270 sig_type=std_logic lab=SELNB17}
C {devices/lab_pin.sym} 1920 680 0 0 {name=l271 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l272 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l273 sig_type=std_logic lab=VT13}
C {devices/lab_pin.sym} 1680 820 0 0 {name=l274 sig_type=std_logic lab=CAL13}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l275 sig_type=std_logic lab=CALB13}
C {devices/lab_pin.sym} 1920 720 0 0 {name=l276 sig_type=std_logic lab=SENSE}
C {rfdac_cell_w16.sym} 1800 1040 0 0 {name=xc18}
C {devices/lab_pin.sym} 1920 940 0 0 {name=l277 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 960 0 0 {name=l278 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 940 0 0 {name=l279 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 960 0 0 {name=l280 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l281 sig_type=std_logic lab=LOP_M14}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l282 sig_type=std_logic lab=LON_M14}
C {devices/lab_pin.sym} 1680 1020 0 0 {name=l283 sig_type=std_logic lab=SELP18}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l284 sig_type=std_logic lab=SELPB18}
C {devices/lab_pin.sym} 1680 1060 0 0 {name=l285 sig_type=std_logic lab=SELN18}
C {devices/lab_pin.sym} 1680 1080 0 0 {name=l286 sig_type=std_logic lab=SELNB18}
C {devices/lab_pin.sym} 1920 980 0 0 {name=l287 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 1000 0 0 {name=l288 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l289 sig_type=std_logic lab=VT14}
C {devices/lab_pin.sym} 1680 1120 0 0 {name=l290 sig_type=std_logic lab=CAL14}
C {devices/lab_pin.sym} 1680 1140 0 0 {name=l291 sig_type=std_logic lab=CALB14}
C {devices/lab_pin.sym} 1920 1020 0 0 {name=l292 sig_type=std_logic lab=SENSE}
C {lo_drv.sym} 1800 1270 0 0 {name=xlo0}
C {devices/lab_pin.sym} 1920 1240 0 0 {name=l293 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 1260 0 0 {name=l294 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 1240 0 0 {name=l295 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 1680 1260 0 0 {name=l296 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 1680 1280 0 0 {name=l297 sig_type=std_logic lab=LOEN0}
C {devices/lab_pin.sym} 1920 1280 0 0 {name=l298 sig_type=std_logic lab=LOP_M0}
C {devices/lab_pin.sym} 1920 1300 0 0 {name=l299 sig_type=std_logic lab=LON_M0}
C {lo_drv.sym} 1800 1430 0 0 {name=xlo1}
C {devices/lab_pin.sym} 1920 1400 0 0 {name=l300 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 1420 0 0 {name=l301 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l302 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 1680 1420 0 0 {name=l303 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 1680 1440 0 0 {name=l304 sig_type=std_logic lab=LOEN1}
C {devices/lab_pin.sym} 1920 1440 0 0 {name=l305 sig_type=std_logic lab=LOP_M1}
C {devices/lab_pin.sym} 1920 1460 0 0 {name=l306 sig_type=std_logic lab=LON_M1}
C {lo_drv.sym} 2400 70 0 0 {name=xlo2}
C {devices/lab_pin.sym} 2520 40 0 0 {name=l307 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 60 0 0 {name=l308 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 40 0 0 {name=l309 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2280 60 0 0 {name=l310 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2280 80 0 0 {name=l311 sig_type=std_logic lab=LOEN2}
C {devices/lab_pin.sym} 2520 80 0 0 {name=l312 sig_type=std_logic lab=LOP_M2}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l313 sig_type=std_logic lab=LON_M2}
C {lo_drv.sym} 2400 230 0 0 {name=xlo3}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l314 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 220 0 0 {name=l315 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l316 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2280 220 0 0 {name=l317 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2280 240 0 0 {name=l318 sig_type=std_logic lab=LOEN3}
C {devices/lab_pin.sym} 2520 240 0 0 {name=l319 sig_type=std_logic lab=LOP_M3}
C {devices/lab_pin.sym} 2520 260 0 0 {name=l320 sig_type=std_logic lab=LON_M3}
C {lo_drv.sym} 2400 390 0 0 {name=xlo4}
C {devices/lab_pin.sym} 2520 360 0 0 {name=l321 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 380 0 0 {name=l322 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l323 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2280 380 0 0 {name=l324 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l325 sig_type=std_logic lab=LOEN4}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l326 sig_type=std_logic lab=LOP_M4}
C {devices/lab_pin.sym} 2520 420 0 0 {name=l327 sig_type=std_logic lab=LON_M4}
C {lo_drv.sym} 2400 550 0 0 {name=xlo5}
C {devices/lab_pin.sym} 2520 520 0 0 {name=l328 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 540 0 0 {name=l329 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 520 0 0 {name=l330 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2280 540 0 0 {name=l331 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2280 560 0 0 {name=l332 sig_type=std_logic lab=LOEN5}
C {devices/lab_pin.sym} 2520 560 0 0 {name=l333 sig_type=std_logic lab=LOP_M5}
C {devices/lab_pin.sym} 2520 580 0 0 {name=l334 sig_type=std_logic lab=LON_M5}
C {lo_drv.sym} 2400 710 0 0 {name=xlo6}
C {devices/lab_pin.sym} 2520 680 0 0 {name=l335 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 700 0 0 {name=l336 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 680 0 0 {name=l337 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l338 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l339 sig_type=std_logic lab=LOEN6}
C {devices/lab_pin.sym} 2520 720 0 0 {name=l340 sig_type=std_logic lab=LOP_M6}
C {devices/lab_pin.sym} 2520 740 0 0 {name=l341 sig_type=std_logic lab=LON_M6}
C {lo_drv.sym} 2400 870 0 0 {name=xlo7}
C {devices/lab_pin.sym} 2520 840 0 0 {name=l342 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 860 0 0 {name=l343 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 840 0 0 {name=l344 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2280 860 0 0 {name=l345 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2280 880 0 0 {name=l346 sig_type=std_logic lab=LOEN7}
C {devices/lab_pin.sym} 2520 880 0 0 {name=l347 sig_type=std_logic lab=LOP_M7}
C {devices/lab_pin.sym} 2520 900 0 0 {name=l348 sig_type=std_logic lab=LON_M7}
C {lo_drv.sym} 2400 1030 0 0 {name=xlo8}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l349 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 1020 0 0 {name=l350 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l351 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2280 1020 0 0 {name=l352 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2280 1040 0 0 {name=l353 sig_type=std_logic lab=LOEN8}
C {devices/lab_pin.sym} 2520 1040 0 0 {name=l354 sig_type=std_logic lab=LOP_M8}
C {devices/lab_pin.sym} 2520 1060 0 0 {name=l355 sig_type=std_logic lab=LON_M8}
C {lo_drv.sym} 2400 1190 0 0 {name=xlo9}
C {devices/lab_pin.sym} 2520 1160 0 0 {name=l356 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 1180 0 0 {name=l357 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 1160 0 0 {name=l358 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2280 1180 0 0 {name=l359 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l360 sig_type=std_logic lab=LOEN9}
C {devices/lab_pin.sym} 2520 1200 0 0 {name=l361 sig_type=std_logic lab=LOP_M9}
C {devices/lab_pin.sym} 2520 1220 0 0 {name=l362 sig_type=std_logic lab=LON_M9}
C {lo_drv.sym} 2400 1350 0 0 {name=xlo10}
C {devices/lab_pin.sym} 2520 1320 0 0 {name=l363 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 1340 0 0 {name=l364 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 1320 0 0 {name=l365 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2280 1340 0 0 {name=l366 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2280 1360 0 0 {name=l367 sig_type=std_logic lab=LOEN10}
C {devices/lab_pin.sym} 2520 1360 0 0 {name=l368 sig_type=std_logic lab=LOP_M10}
C {devices/lab_pin.sym} 2520 1380 0 0 {name=l369 sig_type=std_logic lab=LON_M10}
C {lo_drv.sym} 2400 1510 0 0 {name=xlo11}
C {devices/lab_pin.sym} 2520 1480 0 0 {name=l370 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 1500 0 0 {name=l371 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 1480 0 0 {name=l372 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2280 1500 0 0 {name=l373 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2280 1520 0 0 {name=l374 sig_type=std_logic lab=LOEN11}
C {devices/lab_pin.sym} 2520 1520 0 0 {name=l375 sig_type=std_logic lab=LOP_M11}
C {devices/lab_pin.sym} 2520 1540 0 0 {name=l376 sig_type=std_logic lab=LON_M11}
C {lo_drv.sym} 3000 70 0 0 {name=xlo12}
C {devices/lab_pin.sym} 3120 40 0 0 {name=l377 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 60 0 0 {name=l378 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 40 0 0 {name=l379 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2880 60 0 0 {name=l380 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2880 80 0 0 {name=l381 sig_type=std_logic lab=LOEN12}
C {devices/lab_pin.sym} 3120 80 0 0 {name=l382 sig_type=std_logic lab=LOP_M12}
C {devices/lab_pin.sym} 3120 100 0 0 {name=l383 sig_type=std_logic lab=LON_M12}
C {lo_drv.sym} 3000 230 0 0 {name=xlo13}
C {devices/lab_pin.sym} 3120 200 0 0 {name=l384 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 220 0 0 {name=l385 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l386 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2880 220 0 0 {name=l387 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2880 240 0 0 {name=l388 sig_type=std_logic lab=LOEN13}
C {devices/lab_pin.sym} 3120 240 0 0 {name=l389 sig_type=std_logic lab=LOP_M13}
C {devices/lab_pin.sym} 3120 260 0 0 {name=l390 sig_type=std_logic lab=LON_M13}
C {lo_drv.sym} 3000 390 0 0 {name=xlo14}
C {devices/lab_pin.sym} 3120 360 0 0 {name=l391 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 380 0 0 {name=l392 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 360 0 0 {name=l393 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2880 380 0 0 {name=l394 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l395 sig_type=std_logic lab=LOEN14}
C {devices/lab_pin.sym} 3120 400 0 0 {name=l396 sig_type=std_logic lab=LOP_M14}
C {devices/lab_pin.sym} 3120 420 0 0 {name=l397 sig_type=std_logic lab=LON_M14}
C {sky130_fd_pr/nfet_01v8.sym} 3000 550 0 0 {name=MDUM L=2 W=3.53 nf=1 ad=1.0237 pd=7.64 as=1.0237 ps=7.64 nrd=0.08215 nrs=0.08215 sa=0 sb=0 sd=0 mult=109 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 520 0 0 {name=l398 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2980 550 0 0 {name=l399 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3020 580 0 0 {name=l400 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3020 550 0 0 {name=l401 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 710 0 0 {name=MDCVDD L=2 W=20 nf=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=174 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 680 0 0 {name=l402 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2980 710 0 0 {name=l403 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3020 740 0 0 {name=l404 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3020 710 0 0 {name=l405 sig_type=std_logic lab=VSSA}
C {lo_drv.sym} 3000 870 0 0 {name=xlol}
C {devices/lab_pin.sym} 3120 840 0 0 {name=l406 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 860 0 0 {name=l407 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 840 0 0 {name=l408 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2880 860 0 0 {name=l409 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2880 880 0 0 {name=l410 sig_type=std_logic lab=LOEN15}
C {devices/lab_pin.sym} 3120 880 0 0 {name=l411 sig_type=std_logic lab=LOP_L}
C {devices/lab_pin.sym} 3120 900 0 0 {name=l412 sig_type=std_logic lab=LON_L}
