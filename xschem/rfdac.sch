v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF-DAC top: 4 binary LSB cells (1,2,4,8) + 15 unary MSB cells (16) + sign; one Sooch bias; LO driver per MSB cell + one shared by the LSB cells; sky130_fd_sc_hd registers and Yosys decoder. VDDA/VSSA and VDDD/VSSD separate.} -400 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=LOP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=LON}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=SIGN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=D7}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=D6}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=D5}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=D4}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=D3}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=D2}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=D1}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=D0}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=VDDA}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=VSSA}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=VDDD}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=VSSD}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=IREF}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=OUTP}
C {devices/iopin.sym} -400 720 0 0 {name=p19 lab=OUTN}
C {rfdac_bias.sym} 0 70 0 0 {name=xbias}
C {devices/lab_pin.sym} 120 40 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 60 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 120 80 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VCASC}
C {rfdac_digital.sym} 600 970 0 0 {name=xdig}
C {devices/lab_pin.sym} 720 40 0 0 {name=l5 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 720 60 0 0 {name=l6 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 480 40 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 480 60 0 0 {name=l8 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 480 80 0 0 {name=l9 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 480 100 0 0 {name=l10 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 480 120 0 0 {name=l11 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 480 140 0 0 {name=l12 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 480 160 0 0 {name=l13 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 480 180 0 0 {name=l14 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 480 200 0 0 {name=l15 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 480 220 0 0 {name=l16 sig_type=std_logic lab=SIGN}
C {devices/lab_pin.sym} 720 80 0 0 {name=l17 sig_type=std_logic lab=SELP0}
C {devices/lab_pin.sym} 720 100 0 0 {name=l18 sig_type=std_logic lab=SELP1}
C {devices/lab_pin.sym} 720 120 0 0 {name=l19 sig_type=std_logic lab=SELP2}
C {devices/lab_pin.sym} 720 140 0 0 {name=l20 sig_type=std_logic lab=SELP3}
C {devices/lab_pin.sym} 720 160 0 0 {name=l21 sig_type=std_logic lab=SELP4}
C {devices/lab_pin.sym} 720 180 0 0 {name=l22 sig_type=std_logic lab=SELP5}
C {devices/lab_pin.sym} 720 200 0 0 {name=l23 sig_type=std_logic lab=SELP6}
C {devices/lab_pin.sym} 720 220 0 0 {name=l24 sig_type=std_logic lab=SELP7}
C {devices/lab_pin.sym} 720 240 0 0 {name=l25 sig_type=std_logic lab=SELP8}
C {devices/lab_pin.sym} 720 260 0 0 {name=l26 sig_type=std_logic lab=SELP9}
C {devices/lab_pin.sym} 720 280 0 0 {name=l27 sig_type=std_logic lab=SELP10}
C {devices/lab_pin.sym} 720 300 0 0 {name=l28 sig_type=std_logic lab=SELP11}
C {devices/lab_pin.sym} 720 320 0 0 {name=l29 sig_type=std_logic lab=SELP12}
C {devices/lab_pin.sym} 720 340 0 0 {name=l30 sig_type=std_logic lab=SELP13}
C {devices/lab_pin.sym} 720 360 0 0 {name=l31 sig_type=std_logic lab=SELP14}
C {devices/lab_pin.sym} 720 380 0 0 {name=l32 sig_type=std_logic lab=SELP15}
C {devices/lab_pin.sym} 720 400 0 0 {name=l33 sig_type=std_logic lab=SELP16}
C {devices/lab_pin.sym} 720 420 0 0 {name=l34 sig_type=std_logic lab=SELP17}
C {devices/lab_pin.sym} 720 440 0 0 {name=l35 sig_type=std_logic lab=SELP18}
C {devices/lab_pin.sym} 720 460 0 0 {name=l36 sig_type=std_logic lab=SELPB0}
C {devices/lab_pin.sym} 720 480 0 0 {name=l37 sig_type=std_logic lab=SELPB1}
C {devices/lab_pin.sym} 720 500 0 0 {name=l38 sig_type=std_logic lab=SELPB2}
C {devices/lab_pin.sym} 720 520 0 0 {name=l39 sig_type=std_logic lab=SELPB3}
C {devices/lab_pin.sym} 720 540 0 0 {name=l40 sig_type=std_logic lab=SELPB4}
C {devices/lab_pin.sym} 720 560 0 0 {name=l41 sig_type=std_logic lab=SELPB5}
C {devices/lab_pin.sym} 720 580 0 0 {name=l42 sig_type=std_logic lab=SELPB6}
C {devices/lab_pin.sym} 720 600 0 0 {name=l43 sig_type=std_logic lab=SELPB7}
C {devices/lab_pin.sym} 720 620 0 0 {name=l44 sig_type=std_logic lab=SELPB8}
C {devices/lab_pin.sym} 720 640 0 0 {name=l45 sig_type=std_logic lab=SELPB9}
C {devices/lab_pin.sym} 720 660 0 0 {name=l46 sig_type=std_logic lab=SELPB10}
C {devices/lab_pin.sym} 720 680 0 0 {name=l47 sig_type=std_logic lab=SELPB11}
C {devices/lab_pin.sym} 720 700 0 0 {name=l48 sig_type=std_logic lab=SELPB12}
C {devices/lab_pin.sym} 720 720 0 0 {name=l49 sig_type=std_logic lab=SELPB13}
C {devices/lab_pin.sym} 720 740 0 0 {name=l50 sig_type=std_logic lab=SELPB14}
C {devices/lab_pin.sym} 720 760 0 0 {name=l51 sig_type=std_logic lab=SELPB15}
C {devices/lab_pin.sym} 720 780 0 0 {name=l52 sig_type=std_logic lab=SELPB16}
C {devices/lab_pin.sym} 720 800 0 0 {name=l53 sig_type=std_logic lab=SELPB17}
C {devices/lab_pin.sym} 720 820 0 0 {name=l54 sig_type=std_logic lab=SELPB18}
C {devices/lab_pin.sym} 720 840 0 0 {name=l55 sig_type=std_logic lab=SELN0}
C {devices/lab_pin.sym} 720 860 0 0 {name=l56 sig_type=std_logic lab=SELN1}
C {devices/lab_pin.sym} 720 880 0 0 {name=l57 sig_type=std_logic lab=SELN2}
C {devices/lab_pin.sym} 720 900 0 0 {name=l58 sig_type=std_logic lab=SELN3}
C {devices/lab_pin.sym} 720 920 0 0 {name=l59 sig_type=std_logic lab=SELN4}
C {devices/lab_pin.sym} 720 940 0 0 {name=l60 sig_type=std_logic lab=SELN5}
C {devices/lab_pin.sym} 720 960 0 0 {name=l61 sig_type=std_logic lab=SELN6}
C {devices/lab_pin.sym} 720 980 0 0 {name=l62 sig_type=std_logic lab=SELN7}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l63 sig_type=std_logic lab=SELN8}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l64 sig_type=std_logic lab=SELN9}
C {devices/lab_pin.sym} 720 1040 0 0 {name=l65 sig_type=std_logic lab=SELN10}
C {devices/lab_pin.sym} 720 1060 0 0 {name=l66 sig_type=std_logic lab=SELN11}
C {devices/lab_pin.sym} 720 1080 0 0 {name=l67 sig_type=std_logic lab=SELN12}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l68 sig_type=std_logic lab=SELN13}
C {devices/lab_pin.sym} 720 1120 0 0 {name=l69 sig_type=std_logic lab=SELN14}
C {devices/lab_pin.sym} 720 1140 0 0 {name=l70 sig_type=std_logic lab=SELN15}
C {devices/lab_pin.sym} 720 1160 0 0 {name=l71 sig_type=std_logic lab=SELN16}
C {devices/lab_pin.sym} 720 1180 0 0 {name=l72 sig_type=std_logic lab=SELN17}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l73 sig_type=std_logic lab=SELN18}
C {devices/lab_pin.sym} 720 1220 0 0 {name=l74 sig_type=std_logic lab=SELNB0}
C {devices/lab_pin.sym} 720 1240 0 0 {name=l75 sig_type=std_logic lab=SELNB1}
C {devices/lab_pin.sym} 720 1260 0 0 {name=l76 sig_type=std_logic lab=SELNB2}
C {devices/lab_pin.sym} 720 1280 0 0 {name=l77 sig_type=std_logic lab=SELNB3}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l78 sig_type=std_logic lab=SELNB4}
C {devices/lab_pin.sym} 720 1320 0 0 {name=l79 sig_type=std_logic lab=SELNB5}
C {devices/lab_pin.sym} 720 1340 0 0 {name=l80 sig_type=std_logic lab=SELNB6}
C {devices/lab_pin.sym} 720 1360 0 0 {name=l81 sig_type=std_logic lab=SELNB7}
C {devices/lab_pin.sym} 720 1380 0 0 {name=l82 sig_type=std_logic lab=SELNB8}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l83 sig_type=std_logic lab=SELNB9}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l84 sig_type=std_logic lab=SELNB10}
C {devices/lab_pin.sym} 720 1440 0 0 {name=l85 sig_type=std_logic lab=SELNB11}
C {devices/lab_pin.sym} 720 1460 0 0 {name=l86 sig_type=std_logic lab=SELNB12}
C {devices/lab_pin.sym} 720 1480 0 0 {name=l87 sig_type=std_logic lab=SELNB13}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l88 sig_type=std_logic lab=SELNB14}
C {devices/lab_pin.sym} 720 1520 0 0 {name=l89 sig_type=std_logic lab=SELNB15}
C {devices/lab_pin.sym} 720 1540 0 0 {name=l90 sig_type=std_logic lab=SELNB16}
C {devices/lab_pin.sym} 720 1560 0 0 {name=l91 sig_type=std_logic lab=SELNB17}
C {devices/lab_pin.sym} 720 1580 0 0 {name=l92 sig_type=std_logic lab=SELNB18}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l93 sig_type=std_logic lab=LOEN0}
C {devices/lab_pin.sym} 720 1620 0 0 {name=l94 sig_type=std_logic lab=LOEN1}
C {devices/lab_pin.sym} 720 1640 0 0 {name=l95 sig_type=std_logic lab=LOEN2}
C {devices/lab_pin.sym} 720 1660 0 0 {name=l96 sig_type=std_logic lab=LOEN3}
C {devices/lab_pin.sym} 720 1680 0 0 {name=l97 sig_type=std_logic lab=LOEN4}
C {devices/lab_pin.sym} 720 1700 0 0 {name=l98 sig_type=std_logic lab=LOEN5}
C {devices/lab_pin.sym} 720 1720 0 0 {name=l99 sig_type=std_logic lab=LOEN6}
C {devices/lab_pin.sym} 720 1740 0 0 {name=l100 sig_type=std_logic lab=LOEN7}
C {devices/lab_pin.sym} 720 1760 0 0 {name=l101 sig_type=std_logic lab=LOEN8}
C {devices/lab_pin.sym} 720 1780 0 0 {name=l102 sig_type=std_logic lab=LOEN9}
C {devices/lab_pin.sym} 720 1800 0 0 {name=l103 sig_type=std_logic lab=LOEN10}
C {devices/lab_pin.sym} 720 1820 0 0 {name=l104 sig_type=std_logic lab=LOEN11}
C {devices/lab_pin.sym} 720 1840 0 0 {name=l105 sig_type=std_logic lab=LOEN12}
C {devices/lab_pin.sym} 720 1860 0 0 {name=l106 sig_type=std_logic lab=LOEN13}
C {devices/lab_pin.sym} 720 1880 0 0 {name=l107 sig_type=std_logic lab=LOEN14}
C {devices/lab_pin.sym} 720 1900 0 0 {name=l108 sig_type=std_logic lab=LOEN15}
C {rfdac_cell_w1.sym} 1200 110 0 0 {name=xc0}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l109 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1320 60 0 0 {name=l110 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l111 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l112 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l113 sig_type=std_logic lab=LOP_L}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l114 sig_type=std_logic lab=LON_L}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l115 sig_type=std_logic lab=SELP0}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l116 sig_type=std_logic lab=SELPB0}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l117 sig_type=std_logic lab=SELN0}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l118 sig_type=std_logic lab=SELNB0}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l119 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l120 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w2.sym} 1200 350 0 0 {name=xc1}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l121 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l122 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l123 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l124 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l125 sig_type=std_logic lab=LOP_L}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l126 sig_type=std_logic lab=LON_L}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l127 sig_type=std_logic lab=SELP1}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l128 sig_type=std_logic lab=SELPB1}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l129 sig_type=std_logic lab=SELN1}
C {devices/lab_pin.sym} 1080 420 0 0 {name=l130 sig_type=std_logic lab=SELNB1}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l131 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 340 0 0 {name=l132 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w4.sym} 1200 590 0 0 {name=xc2}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l133 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1320 540 0 0 {name=l134 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l135 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l136 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1080 560 0 0 {name=l137 sig_type=std_logic lab=LOP_L}
C {devices/lab_pin.sym} 1080 580 0 0 {name=l138 sig_type=std_logic lab=LON_L}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l139 sig_type=std_logic lab=SELP2}
C {devices/lab_pin.sym} 1080 620 0 0 {name=l140 sig_type=std_logic lab=SELPB2}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l141 sig_type=std_logic lab=SELN2}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l142 sig_type=std_logic lab=SELNB2}
C {devices/lab_pin.sym} 1320 560 0 0 {name=l143 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 580 0 0 {name=l144 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w8.sym} 1200 830 0 0 {name=xc3}
C {devices/lab_pin.sym} 1320 760 0 0 {name=l145 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l146 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 760 0 0 {name=l147 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1080 780 0 0 {name=l148 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l149 sig_type=std_logic lab=LOP_L}
C {devices/lab_pin.sym} 1080 820 0 0 {name=l150 sig_type=std_logic lab=LON_L}
C {devices/lab_pin.sym} 1080 840 0 0 {name=l151 sig_type=std_logic lab=SELP3}
C {devices/lab_pin.sym} 1080 860 0 0 {name=l152 sig_type=std_logic lab=SELPB3}
C {devices/lab_pin.sym} 1080 880 0 0 {name=l153 sig_type=std_logic lab=SELN3}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l154 sig_type=std_logic lab=SELNB3}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l155 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 820 0 0 {name=l156 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 1200 1070 0 0 {name=xc4}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l157 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1320 1020 0 0 {name=l158 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l159 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1080 1020 0 0 {name=l160 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1080 1040 0 0 {name=l161 sig_type=std_logic lab=LOP_M0}
C {devices/lab_pin.sym} 1080 1060 0 0 {name=l162 sig_type=std_logic lab=LON_M0}
C {devices/lab_pin.sym} 1080 1080 0 0 {name=l163 sig_type=std_logic lab=SELP4}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l164 sig_type=std_logic lab=SELPB4}
C {devices/lab_pin.sym} 1080 1120 0 0 {name=l165 sig_type=std_logic lab=SELN4}
C {devices/lab_pin.sym} 1080 1140 0 0 {name=l166 sig_type=std_logic lab=SELNB4}
C {devices/lab_pin.sym} 1320 1040 0 0 {name=l167 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 1060 0 0 {name=l168 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 1200 1310 0 0 {name=xc5}
C {devices/lab_pin.sym} 1320 1240 0 0 {name=l169 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1320 1260 0 0 {name=l170 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 1240 0 0 {name=l171 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1080 1260 0 0 {name=l172 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1080 1280 0 0 {name=l173 sig_type=std_logic lab=LOP_M1}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l174 sig_type=std_logic lab=LON_M1}
C {devices/lab_pin.sym} 1080 1320 0 0 {name=l175 sig_type=std_logic lab=SELP5}
C {devices/lab_pin.sym} 1080 1340 0 0 {name=l176 sig_type=std_logic lab=SELPB5}
C {devices/lab_pin.sym} 1080 1360 0 0 {name=l177 sig_type=std_logic lab=SELN5}
C {devices/lab_pin.sym} 1080 1380 0 0 {name=l178 sig_type=std_logic lab=SELNB5}
C {devices/lab_pin.sym} 1320 1280 0 0 {name=l179 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l180 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 1800 110 0 0 {name=xc6}
C {devices/lab_pin.sym} 1920 40 0 0 {name=l181 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 60 0 0 {name=l182 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l183 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l184 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1680 80 0 0 {name=l185 sig_type=std_logic lab=LOP_M2}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l186 sig_type=std_logic lab=LON_M2}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l187 sig_type=std_logic lab=SELP6}
C {devices/lab_pin.sym} 1680 140 0 0 {name=l188 sig_type=std_logic lab=SELPB6}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l189 sig_type=std_logic lab=SELN6}
C {devices/lab_pin.sym} 1680 180 0 0 {name=l190 sig_type=std_logic lab=SELNB6}
C {devices/lab_pin.sym} 1920 80 0 0 {name=l191 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l192 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 1800 350 0 0 {name=xc7}
C {devices/lab_pin.sym} 1920 280 0 0 {name=l193 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l194 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 280 0 0 {name=l195 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l196 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l197 sig_type=std_logic lab=LOP_M3}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l198 sig_type=std_logic lab=LON_M3}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l199 sig_type=std_logic lab=SELP7}
C {devices/lab_pin.sym} 1680 380 0 0 {name=l200 sig_type=std_logic lab=SELPB7}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l201 sig_type=std_logic lab=SELN7}
C {devices/lab_pin.sym} 1680 420 0 0 {name=l202 sig_type=std_logic lab=SELNB7}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l203 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 340 0 0 {name=l204 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 1800 590 0 0 {name=xc8}
C {devices/lab_pin.sym} 1920 520 0 0 {name=l205 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 540 0 0 {name=l206 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l207 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l208 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1680 560 0 0 {name=l209 sig_type=std_logic lab=LOP_M4}
C {devices/lab_pin.sym} 1680 580 0 0 {name=l210 sig_type=std_logic lab=LON_M4}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l211 sig_type=std_logic lab=SELP8}
C {devices/lab_pin.sym} 1680 620 0 0 {name=l212 sig_type=std_logic lab=SELPB8}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l213 sig_type=std_logic lab=SELN8}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l214 sig_type=std_logic lab=SELNB8}
C {devices/lab_pin.sym} 1920 560 0 0 {name=l215 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 580 0 0 {name=l216 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 1800 830 0 0 {name=xc9}
C {devices/lab_pin.sym} 1920 760 0 0 {name=l217 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 780 0 0 {name=l218 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l219 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 780 0 0 {name=l220 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l221 sig_type=std_logic lab=LOP_M5}
C {devices/lab_pin.sym} 1680 820 0 0 {name=l222 sig_type=std_logic lab=LON_M5}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l223 sig_type=std_logic lab=SELP9}
C {devices/lab_pin.sym} 1680 860 0 0 {name=l224 sig_type=std_logic lab=SELPB9}
C {devices/lab_pin.sym} 1680 880 0 0 {name=l225 sig_type=std_logic lab=SELN9}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l226 sig_type=std_logic lab=SELNB9}
C {devices/lab_pin.sym} 1920 800 0 0 {name=l227 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 820 0 0 {name=l228 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 1800 1070 0 0 {name=xc10}
C {devices/lab_pin.sym} 1920 1000 0 0 {name=l229 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 1020 0 0 {name=l230 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l231 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 1020 0 0 {name=l232 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l233 sig_type=std_logic lab=LOP_M6}
C {devices/lab_pin.sym} 1680 1060 0 0 {name=l234 sig_type=std_logic lab=LON_M6}
C {devices/lab_pin.sym} 1680 1080 0 0 {name=l235 sig_type=std_logic lab=SELP10}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l236 sig_type=std_logic lab=SELPB10}
C {devices/lab_pin.sym} 1680 1120 0 0 {name=l237 sig_type=std_logic lab=SELN10}
C {devices/lab_pin.sym} 1680 1140 0 0 {name=l238 sig_type=std_logic lab=SELNB10}
C {devices/lab_pin.sym} 1920 1040 0 0 {name=l239 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 1060 0 0 {name=l240 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 1800 1310 0 0 {name=xc11}
C {devices/lab_pin.sym} 1920 1240 0 0 {name=l241 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 1260 0 0 {name=l242 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1680 1240 0 0 {name=l243 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 1260 0 0 {name=l244 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 1680 1280 0 0 {name=l245 sig_type=std_logic lab=LOP_M7}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l246 sig_type=std_logic lab=LON_M7}
C {devices/lab_pin.sym} 1680 1320 0 0 {name=l247 sig_type=std_logic lab=SELP11}
C {devices/lab_pin.sym} 1680 1340 0 0 {name=l248 sig_type=std_logic lab=SELPB11}
C {devices/lab_pin.sym} 1680 1360 0 0 {name=l249 sig_type=std_logic lab=SELN11}
C {devices/lab_pin.sym} 1680 1380 0 0 {name=l250 sig_type=std_logic lab=SELNB11}
C {devices/lab_pin.sym} 1920 1280 0 0 {name=l251 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 1300 0 0 {name=l252 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 2400 110 0 0 {name=xc12}
C {devices/lab_pin.sym} 2520 40 0 0 {name=l253 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 60 0 0 {name=l254 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 40 0 0 {name=l255 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2280 60 0 0 {name=l256 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 2280 80 0 0 {name=l257 sig_type=std_logic lab=LOP_M8}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l258 sig_type=std_logic lab=LON_M8}
C {devices/lab_pin.sym} 2280 120 0 0 {name=l259 sig_type=std_logic lab=SELP12}
C {devices/lab_pin.sym} 2280 140 0 0 {name=l260 sig_type=std_logic lab=SELPB12}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l261 sig_type=std_logic lab=SELN12}
C {devices/lab_pin.sym} 2280 180 0 0 {name=l262 sig_type=std_logic lab=SELNB12}
C {devices/lab_pin.sym} 2520 80 0 0 {name=l263 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l264 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 2400 350 0 0 {name=xc13}
C {devices/lab_pin.sym} 2520 280 0 0 {name=l265 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 300 0 0 {name=l266 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 280 0 0 {name=l267 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l268 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l269 sig_type=std_logic lab=LOP_M9}
C {devices/lab_pin.sym} 2280 340 0 0 {name=l270 sig_type=std_logic lab=LON_M9}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l271 sig_type=std_logic lab=SELP13}
C {devices/lab_pin.sym} 2280 380 0 0 {name=l272 sig_type=std_logic lab=SELPB13}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l273 sig_type=std_logic lab=SELN13}
C {devices/lab_pin.sym} 2280 420 0 0 {name=l274 sig_type=std_logic lab=SELNB13}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l275 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2520 340 0 0 {name=l276 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 2400 590 0 0 {name=xc14}
C {devices/lab_pin.sym} 2520 520 0 0 {name=l277 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 540 0 0 {name=l278 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 520 0 0 {name=l279 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2280 540 0 0 {name=l280 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 2280 560 0 0 {name=l281 sig_type=std_logic lab=LOP_M10}
C {devices/lab_pin.sym} 2280 580 0 0 {name=l282 sig_type=std_logic lab=LON_M10}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l283 sig_type=std_logic lab=SELP14}
C {devices/lab_pin.sym} 2280 620 0 0 {name=l284 sig_type=std_logic lab=SELPB14}
C {devices/lab_pin.sym} 2280 640 0 0 {name=l285 sig_type=std_logic lab=SELN14}
C {devices/lab_pin.sym} 2280 660 0 0 {name=l286 sig_type=std_logic lab=SELNB14}
C {devices/lab_pin.sym} 2520 560 0 0 {name=l287 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2520 580 0 0 {name=l288 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 2400 830 0 0 {name=xc15}
C {devices/lab_pin.sym} 2520 760 0 0 {name=l289 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 780 0 0 {name=l290 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 760 0 0 {name=l291 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2280 780 0 0 {name=l292 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l293 sig_type=std_logic lab=LOP_M11}
C {devices/lab_pin.sym} 2280 820 0 0 {name=l294 sig_type=std_logic lab=LON_M11}
C {devices/lab_pin.sym} 2280 840 0 0 {name=l295 sig_type=std_logic lab=SELP15}
C {devices/lab_pin.sym} 2280 860 0 0 {name=l296 sig_type=std_logic lab=SELPB15}
C {devices/lab_pin.sym} 2280 880 0 0 {name=l297 sig_type=std_logic lab=SELN15}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l298 sig_type=std_logic lab=SELNB15}
C {devices/lab_pin.sym} 2520 800 0 0 {name=l299 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2520 820 0 0 {name=l300 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 2400 1070 0 0 {name=xc16}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l301 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 1020 0 0 {name=l302 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l303 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2280 1020 0 0 {name=l304 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 2280 1040 0 0 {name=l305 sig_type=std_logic lab=LOP_M12}
C {devices/lab_pin.sym} 2280 1060 0 0 {name=l306 sig_type=std_logic lab=LON_M12}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l307 sig_type=std_logic lab=SELP16}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l308 sig_type=std_logic lab=SELPB16}
C {devices/lab_pin.sym} 2280 1120 0 0 {name=l309 sig_type=std_logic lab=SELN16}
C {devices/lab_pin.sym} 2280 1140 0 0 {name=l310 sig_type=std_logic lab=SELNB16}
C {devices/lab_pin.sym} 2520 1040 0 0 {name=l311 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2520 1060 0 0 {name=l312 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 2400 1310 0 0 {name=xc17}
C {devices/lab_pin.sym} 2520 1240 0 0 {name=l313 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 1260 0 0 {name=l314 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2280 1240 0 0 {name=l315 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2280 1260 0 0 {name=l316 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 2280 1280 0 0 {name=l317 sig_type=std_logic lab=LOP_M13}
C {devices/lab_pin.sym} 2280 1300 0 0 {name=l318 sig_type=std_logic lab=LON_M13}
C {devices/lab_pin.sym} 2280 1320 0 0 {name=l319 sig_type=std_logic lab=SELP17}
C {devices/lab_pin.sym} 2280 1340 0 0 {name=l320 sig_type=std_logic lab=SELPB17}
C {devices/lab_pin.sym} 2280 1360 0 0 {name=l321 sig_type=std_logic lab=SELN17}
C {devices/lab_pin.sym} 2280 1380 0 0 {name=l322 sig_type=std_logic lab=SELNB17}
C {devices/lab_pin.sym} 2520 1280 0 0 {name=l323 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2520 1300 0 0 {name=l324 sig_type=std_logic lab=OUTN}
C {rfdac_cell_w16.sym} 3000 110 0 0 {name=xc18}
C {devices/lab_pin.sym} 3120 40 0 0 {name=l325 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 60 0 0 {name=l326 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 40 0 0 {name=l327 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2880 60 0 0 {name=l328 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 2880 80 0 0 {name=l329 sig_type=std_logic lab=LOP_M14}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l330 sig_type=std_logic lab=LON_M14}
C {devices/lab_pin.sym} 2880 120 0 0 {name=l331 sig_type=std_logic lab=SELP18}
C {devices/lab_pin.sym} 2880 140 0 0 {name=l332 sig_type=std_logic lab=SELPB18}
C {devices/lab_pin.sym} 2880 160 0 0 {name=l333 sig_type=std_logic lab=SELN18}
C {devices/lab_pin.sym} 2880 180 0 0 {name=l334 sig_type=std_logic lab=SELNB18}
C {devices/lab_pin.sym} 3120 80 0 0 {name=l335 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 3120 100 0 0 {name=l336 sig_type=std_logic lab=OUTN}
C {lo_drv_msb.sym} 3000 310 0 0 {name=xlo0}
C {devices/lab_pin.sym} 3120 280 0 0 {name=l337 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 300 0 0 {name=l338 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 280 0 0 {name=l339 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l340 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2880 320 0 0 {name=l341 sig_type=std_logic lab=LOEN0}
C {devices/lab_pin.sym} 3120 320 0 0 {name=l342 sig_type=std_logic lab=LOP_M0}
C {devices/lab_pin.sym} 3120 340 0 0 {name=l343 sig_type=std_logic lab=LON_M0}
C {lo_drv_msb.sym} 3000 470 0 0 {name=xlo1}
C {devices/lab_pin.sym} 3120 440 0 0 {name=l344 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 460 0 0 {name=l345 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 440 0 0 {name=l346 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2880 460 0 0 {name=l347 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2880 480 0 0 {name=l348 sig_type=std_logic lab=LOEN1}
C {devices/lab_pin.sym} 3120 480 0 0 {name=l349 sig_type=std_logic lab=LOP_M1}
C {devices/lab_pin.sym} 3120 500 0 0 {name=l350 sig_type=std_logic lab=LON_M1}
C {lo_drv_msb.sym} 3000 630 0 0 {name=xlo2}
C {devices/lab_pin.sym} 3120 600 0 0 {name=l351 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 620 0 0 {name=l352 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l353 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2880 620 0 0 {name=l354 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2880 640 0 0 {name=l355 sig_type=std_logic lab=LOEN2}
C {devices/lab_pin.sym} 3120 640 0 0 {name=l356 sig_type=std_logic lab=LOP_M2}
C {devices/lab_pin.sym} 3120 660 0 0 {name=l357 sig_type=std_logic lab=LON_M2}
C {lo_drv_msb.sym} 3000 790 0 0 {name=xlo3}
C {devices/lab_pin.sym} 3120 760 0 0 {name=l358 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 780 0 0 {name=l359 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 760 0 0 {name=l360 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2880 780 0 0 {name=l361 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l362 sig_type=std_logic lab=LOEN3}
C {devices/lab_pin.sym} 3120 800 0 0 {name=l363 sig_type=std_logic lab=LOP_M3}
C {devices/lab_pin.sym} 3120 820 0 0 {name=l364 sig_type=std_logic lab=LON_M3}
C {lo_drv_msb.sym} 3000 950 0 0 {name=xlo4}
C {devices/lab_pin.sym} 3120 920 0 0 {name=l365 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 940 0 0 {name=l366 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 920 0 0 {name=l367 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2880 940 0 0 {name=l368 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2880 960 0 0 {name=l369 sig_type=std_logic lab=LOEN4}
C {devices/lab_pin.sym} 3120 960 0 0 {name=l370 sig_type=std_logic lab=LOP_M4}
C {devices/lab_pin.sym} 3120 980 0 0 {name=l371 sig_type=std_logic lab=LON_M4}
C {lo_drv_msb.sym} 3000 1110 0 0 {name=xlo5}
C {devices/lab_pin.sym} 3120 1080 0 0 {name=l372 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 1100 0 0 {name=l373 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 1080 0 0 {name=l374 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2880 1100 0 0 {name=l375 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2880 1120 0 0 {name=l376 sig_type=std_logic lab=LOEN5}
C {devices/lab_pin.sym} 3120 1120 0 0 {name=l377 sig_type=std_logic lab=LOP_M5}
C {devices/lab_pin.sym} 3120 1140 0 0 {name=l378 sig_type=std_logic lab=LON_M5}
C {lo_drv_msb.sym} 3000 1270 0 0 {name=xlo6}
C {devices/lab_pin.sym} 3120 1240 0 0 {name=l379 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 1260 0 0 {name=l380 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 1240 0 0 {name=l381 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2880 1260 0 0 {name=l382 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2880 1280 0 0 {name=l383 sig_type=std_logic lab=LOEN6}
C {devices/lab_pin.sym} 3120 1280 0 0 {name=l384 sig_type=std_logic lab=LOP_M6}
C {devices/lab_pin.sym} 3120 1300 0 0 {name=l385 sig_type=std_logic lab=LON_M6}
C {lo_drv_msb.sym} 3000 1430 0 0 {name=xlo7}
C {devices/lab_pin.sym} 3120 1400 0 0 {name=l386 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3120 1420 0 0 {name=l387 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l388 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 2880 1420 0 0 {name=l389 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 2880 1440 0 0 {name=l390 sig_type=std_logic lab=LOEN7}
C {devices/lab_pin.sym} 3120 1440 0 0 {name=l391 sig_type=std_logic lab=LOP_M7}
C {devices/lab_pin.sym} 3120 1460 0 0 {name=l392 sig_type=std_logic lab=LON_M7}
C {lo_drv_msb.sym} 3600 70 0 0 {name=xlo8}
C {devices/lab_pin.sym} 3720 40 0 0 {name=l393 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3720 60 0 0 {name=l394 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3480 40 0 0 {name=l395 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 3480 60 0 0 {name=l396 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 3480 80 0 0 {name=l397 sig_type=std_logic lab=LOEN8}
C {devices/lab_pin.sym} 3720 80 0 0 {name=l398 sig_type=std_logic lab=LOP_M8}
C {devices/lab_pin.sym} 3720 100 0 0 {name=l399 sig_type=std_logic lab=LON_M8}
C {lo_drv_msb.sym} 3600 230 0 0 {name=xlo9}
C {devices/lab_pin.sym} 3720 200 0 0 {name=l400 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3720 220 0 0 {name=l401 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l402 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 3480 220 0 0 {name=l403 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 3480 240 0 0 {name=l404 sig_type=std_logic lab=LOEN9}
C {devices/lab_pin.sym} 3720 240 0 0 {name=l405 sig_type=std_logic lab=LOP_M9}
C {devices/lab_pin.sym} 3720 260 0 0 {name=l406 sig_type=std_logic lab=LON_M9}
C {lo_drv_msb.sym} 3600 390 0 0 {name=xlo10}
C {devices/lab_pin.sym} 3720 360 0 0 {name=l407 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3720 380 0 0 {name=l408 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3480 360 0 0 {name=l409 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 3480 380 0 0 {name=l410 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 3480 400 0 0 {name=l411 sig_type=std_logic lab=LOEN10}
C {devices/lab_pin.sym} 3720 400 0 0 {name=l412 sig_type=std_logic lab=LOP_M10}
C {devices/lab_pin.sym} 3720 420 0 0 {name=l413 sig_type=std_logic lab=LON_M10}
C {lo_drv_msb.sym} 3600 550 0 0 {name=xlo11}
C {devices/lab_pin.sym} 3720 520 0 0 {name=l414 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3720 540 0 0 {name=l415 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3480 520 0 0 {name=l416 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 3480 540 0 0 {name=l417 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 3480 560 0 0 {name=l418 sig_type=std_logic lab=LOEN11}
C {devices/lab_pin.sym} 3720 560 0 0 {name=l419 sig_type=std_logic lab=LOP_M11}
C {devices/lab_pin.sym} 3720 580 0 0 {name=l420 sig_type=std_logic lab=LON_M11}
C {lo_drv_msb.sym} 3600 710 0 0 {name=xlo12}
C {devices/lab_pin.sym} 3720 680 0 0 {name=l421 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3720 700 0 0 {name=l422 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3480 680 0 0 {name=l423 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 3480 700 0 0 {name=l424 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 3480 720 0 0 {name=l425 sig_type=std_logic lab=LOEN12}
C {devices/lab_pin.sym} 3720 720 0 0 {name=l426 sig_type=std_logic lab=LOP_M12}
C {devices/lab_pin.sym} 3720 740 0 0 {name=l427 sig_type=std_logic lab=LON_M12}
C {lo_drv_msb.sym} 3600 870 0 0 {name=xlo13}
C {devices/lab_pin.sym} 3720 840 0 0 {name=l428 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3720 860 0 0 {name=l429 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3480 840 0 0 {name=l430 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 3480 860 0 0 {name=l431 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 3480 880 0 0 {name=l432 sig_type=std_logic lab=LOEN13}
C {devices/lab_pin.sym} 3720 880 0 0 {name=l433 sig_type=std_logic lab=LOP_M13}
C {devices/lab_pin.sym} 3720 900 0 0 {name=l434 sig_type=std_logic lab=LON_M13}
C {lo_drv_msb.sym} 3600 1030 0 0 {name=xlo14}
C {devices/lab_pin.sym} 3720 1000 0 0 {name=l435 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3720 1020 0 0 {name=l436 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3480 1000 0 0 {name=l437 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 3480 1020 0 0 {name=l438 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 3480 1040 0 0 {name=l439 sig_type=std_logic lab=LOEN14}
C {devices/lab_pin.sym} 3720 1040 0 0 {name=l440 sig_type=std_logic lab=LOP_M14}
C {devices/lab_pin.sym} 3720 1060 0 0 {name=l441 sig_type=std_logic lab=LON_M14}
C {lo_drv_lsb.sym} 3600 1190 0 0 {name=xlol}
C {devices/lab_pin.sym} 3720 1160 0 0 {name=l442 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3720 1180 0 0 {name=l443 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3480 1160 0 0 {name=l444 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} 3480 1180 0 0 {name=l445 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l446 sig_type=std_logic lab=LOEN15}
C {devices/lab_pin.sym} 3720 1200 0 0 {name=l447 sig_type=std_logic lab=LOP_L}
C {devices/lab_pin.sym} 3720 1220 0 0 {name=l448 sig_type=std_logic lab=LON_L}
