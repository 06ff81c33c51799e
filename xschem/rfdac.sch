v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF-DAC top: rfdac_core (VDDA/VSSA) + rfdac_digital (sky130_fd_sc_hd registers and the Yosys decoder, VDDD/VSSD). The two supply domains are separate nets.} -400 -200 0 0 0.3 0.3 {}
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
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=CALEN}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=CALSEL3}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=CALSEL2}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=CALSEL1}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=CALSEL0}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=VDDA}
C {devices/iopin.sym} -400 720 0 0 {name=p19 lab=VSSA}
C {devices/iopin.sym} -400 760 0 0 {name=p20 lab=VDDD}
C {devices/iopin.sym} -400 800 0 0 {name=p21 lab=VSSD}
C {devices/iopin.sym} -400 840 0 0 {name=p22 lab=IREF}
C {devices/iopin.sym} -400 880 0 0 {name=p23 lab=OUTP}
C {devices/iopin.sym} -400 920 0 0 {name=p24 lab=OUTN}
C {devices/iopin.sym} -400 960 0 0 {name=p25 lab=VCASC}
C {devices/iopin.sym} -400 1000 0 0 {name=p26 lab=SENSE}
C {devices/iopin.sym} -400 1040 0 0 {name=p27 lab=VT0}
C {devices/iopin.sym} -400 1080 0 0 {name=p28 lab=VT1}
C {devices/iopin.sym} -400 1120 0 0 {name=p29 lab=VT2}
C {devices/iopin.sym} -400 1160 0 0 {name=p30 lab=VT3}
C {devices/iopin.sym} -400 1200 0 0 {name=p31 lab=VT4}
C {devices/iopin.sym} -400 1240 0 0 {name=p32 lab=VT5}
C {devices/iopin.sym} -400 1280 0 0 {name=p33 lab=VT6}
C {devices/iopin.sym} -400 1320 0 0 {name=p34 lab=VT7}
C {devices/iopin.sym} -400 1360 0 0 {name=p35 lab=VT8}
C {devices/iopin.sym} -400 1400 0 0 {name=p36 lab=VT9}
C {devices/iopin.sym} -400 1440 0 0 {name=p37 lab=VT10}
C {devices/iopin.sym} -400 1480 0 0 {name=p38 lab=VT11}
C {devices/iopin.sym} -400 1520 0 0 {name=p39 lab=VT12}
C {devices/iopin.sym} -400 1560 0 0 {name=p40 lab=VT13}
C {devices/iopin.sym} -400 1600 0 0 {name=p41 lab=VT14}
C {rfdac_core.sym} 0 1270 0 0 {name=xcore}
C {devices/lab_pin.sym} -120 40 0 0 {name=l1 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} -120 60 0 0 {name=l2 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} -120 80 0 0 {name=l3 sig_type=std_logic lab=SELP0}
C {devices/lab_pin.sym} -120 100 0 0 {name=l4 sig_type=std_logic lab=SELP1}
C {devices/lab_pin.sym} -120 120 0 0 {name=l5 sig_type=std_logic lab=SELP2}
C {devices/lab_pin.sym} -120 140 0 0 {name=l6 sig_type=std_logic lab=SELP3}
C {devices/lab_pin.sym} -120 160 0 0 {name=l7 sig_type=std_logic lab=SELP4}
C {devices/lab_pin.sym} -120 180 0 0 {name=l8 sig_type=std_logic lab=SELP5}
C {devices/lab_pin.sym} -120 200 0 0 {name=l9 sig_type=std_logic lab=SELP6}
C {devices/lab_pin.sym} -120 220 0 0 {name=l10 sig_type=std_logic lab=SELP7}
C {devices/lab_pin.sym} -120 240 0 0 {name=l11 sig_type=std_logic lab=SELP8}
C {devices/lab_pin.sym} -120 260 0 0 {name=l12 sig_type=std_logic lab=SELP9}
C {devices/lab_pin.sym} -120 280 0 0 {name=l13 sig_type=std_logic lab=SELP10}
C {devices/lab_pin.sym} -120 300 0 0 {name=l14 sig_type=std_logic lab=SELP11}
C {devices/lab_pin.sym} -120 320 0 0 {name=l15 sig_type=std_logic lab=SELP12}
C {devices/lab_pin.sym} -120 340 0 0 {name=l16 sig_type=std_logic lab=SELP13}
C {devices/lab_pin.sym} -120 360 0 0 {name=l17 sig_type=std_logic lab=SELP14}
C {devices/lab_pin.sym} -120 380 0 0 {name=l18 sig_type=std_logic lab=SELP15}
C {devices/lab_pin.sym} -120 400 0 0 {name=l19 sig_type=std_logic lab=SELP16}
C {devices/lab_pin.sym} -120 420 0 0 {name=l20 sig_type=std_logic lab=SELP17}
C {devices/lab_pin.sym} -120 440 0 0 {name=l21 sig_type=std_logic lab=SELP18}
C {devices/lab_pin.sym} -120 460 0 0 {name=l22 sig_type=std_logic lab=SELPB0}
C {devices/lab_pin.sym} -120 480 0 0 {name=l23 sig_type=std_logic lab=SELPB1}
C {devices/lab_pin.sym} -120 500 0 0 {name=l24 sig_type=std_logic lab=SELPB2}
C {devices/lab_pin.sym} -120 520 0 0 {name=l25 sig_type=std_logic lab=SELPB3}
C {devices/lab_pin.sym} -120 540 0 0 {name=l26 sig_type=std_logic lab=SELPB4}
C {devices/lab_pin.sym} -120 560 0 0 {name=l27 sig_type=std_logic lab=SELPB5}
C {devices/lab_pin.sym} -120 580 0 0 {name=l28 sig_type=std_logic lab=SELPB6}
C {devices/lab_pin.sym} -120 600 0 0 {name=l29 sig_type=std_logic lab=SELPB7}
C {devices/lab_pin.sym} -120 620 0 0 {name=l30 sig_type=std_logic lab=SELPB8}
C {devices/lab_pin.sym} -120 640 0 0 {name=l31 sig_type=std_logic lab=SELPB9}
C {devices/lab_pin.sym} -120 660 0 0 {name=l32 sig_type=std_logic lab=SELPB10}
C {devices/lab_pin.sym} -120 680 0 0 {name=l33 sig_type=std_logic lab=SELPB11}
C {devices/lab_pin.sym} -120 700 0 0 {name=l34 sig_type=std_logic lab=SELPB12}
C {devices/lab_pin.sym} -120 720 0 0 {name=l35 sig_type=std_logic lab=SELPB13}
C {devices/lab_pin.sym} -120 740 0 0 {name=l36 sig_type=std_logic lab=SELPB14}
C {devices/lab_pin.sym} -120 760 0 0 {name=l37 sig_type=std_logic lab=SELPB15}
C {devices/lab_pin.sym} -120 780 0 0 {name=l38 sig_type=std_logic lab=SELPB16}
C {devices/lab_pin.sym} -120 800 0 0 {name=l39 sig_type=std_logic lab=SELPB17}
C {devices/lab_pin.sym} -120 820 0 0 {name=l40 sig_type=std_logic lab=SELPB18}
C {devices/lab_pin.sym} -120 840 0 0 {name=l41 sig_type=std_logic lab=SELN0}
C {devices/lab_pin.sym} -120 860 0 0 {name=l42 sig_type=std_logic lab=SELN1}
C {devices/lab_pin.sym} -120 880 0 0 {name=l43 sig_type=std_logic lab=SELN2}
C {devices/lab_pin.sym} -120 900 0 0 {name=l44 sig_type=std_logic lab=SELN3}
C {devices/lab_pin.sym} -120 920 0 0 {name=l45 sig_type=std_logic lab=SELN4}
C {devices/lab_pin.sym} -120 940 0 0 {name=l46 sig_type=std_logic lab=SELN5}
C {devices/lab_pin.sym} -120 960 0 0 {name=l47 sig_type=std_logic lab=SELN6}
C {devices/lab_pin.sym} -120 980 0 0 {name=l48 sig_type=std_logic lab=SELN7}
C {devices/lab_pin.sym} -120 1000 0 0 {name=l49 sig_type=std_logic lab=SELN8}
C {devices/lab_pin.sym} -120 1020 0 0 {name=l50 sig_type=std_logic lab=SELN9}
C {devices/lab_pin.sym} -120 1040 0 0 {name=l51 sig_type=std_logic lab=SELN10}
C {devices/lab_pin.sym} -120 1060 0 0 {name=l52 sig_type=std_logic lab=SELN11}
C {devices/lab_pin.sym} -120 1080 0 0 {name=l53 sig_type=std_logic lab=SELN12}
C {devices/lab_pin.sym} -120 1100 0 0 {name=l54 sig_type=std_logic lab=SELN13}
C {devices/lab_pin.sym} -120 1120 0 0 {name=l55 sig_type=std_logic lab=SELN14}
C {devices/lab_pin.sym} -120 1140 0 0 {name=l56 sig_type=std_logic lab=SELN15}
C {devices/lab_pin.sym} -120 1160 0 0 {name=l57 sig_type=std_logic lab=SELN16}
C {devices/lab_pin.sym} -120 1180 0 0 {name=l58 sig_type=std_logic lab=SELN17}
C {devices/lab_pin.sym} -120 1200 0 0 {name=l59 sig_type=std_logic lab=SELN18}
C {devices/lab_pin.sym} -120 1220 0 0 {name=l60 sig_type=std_logic lab=SELNB0}
C {devices/lab_pin.sym} -120 1240 0 0 {name=l61 sig_type=std_logic lab=SELNB1}
C {devices/lab_pin.sym} -120 1260 0 0 {name=l62 sig_type=std_logic lab=SELNB2}
C {devices/lab_pin.sym} -120 1280 0 0 {name=l63 sig_type=std_logic lab=SELNB3}
C {devices/lab_pin.sym} -120 1300 0 0 {name=l64 sig_type=std_logic lab=SELNB4}
C {devices/lab_pin.sym} -120 1320 0 0 {name=l65 sig_type=std_logic lab=SELNB5}
C {devices/lab_pin.sym} -120 1340 0 0 {name=l66 sig_type=std_logic lab=SELNB6}
C {devices/lab_pin.sym} -120 1360 0 0 {name=l67 sig_type=std_logic lab=SELNB7}
C {devices/lab_pin.sym} -120 1380 0 0 {name=l68 sig_type=std_logic lab=SELNB8}
C {devices/lab_pin.sym} -120 1400 0 0 {name=l69 sig_type=std_logic lab=SELNB9}
C {devices/lab_pin.sym} -120 1420 0 0 {name=l70 sig_type=std_logic lab=SELNB10}
C {devices/lab_pin.sym} -120 1440 0 0 {name=l71 sig_type=std_logic lab=SELNB11}
C {devices/lab_pin.sym} -120 1460 0 0 {name=l72 sig_type=std_logic lab=SELNB12}
C {devices/lab_pin.sym} -120 1480 0 0 {name=l73 sig_type=std_logic lab=SELNB13}
C {devices/lab_pin.sym} -120 1500 0 0 {name=l74 sig_type=std_logic lab=SELNB14}
C {devices/lab_pin.sym} -120 1520 0 0 {name=l75 sig_type=std_logic lab=SELNB15}
C {devices/lab_pin.sym} -120 1540 0 0 {name=l76 sig_type=std_logic lab=SELNB16}
C {devices/lab_pin.sym} -120 1560 0 0 {name=l77 sig_type=std_logic lab=SELNB17}
C {devices/lab_pin.sym} -120 1580 0 0 {name=l78 sig_type=std_logic lab=SELNB18}
C {devices/lab_pin.sym} -120 1600 0 0 {name=l79 sig_type=std_logic lab=LOEN0}
C {devices/lab_pin.sym} -120 1620 0 0 {name=l80 sig_type=std_logic lab=LOEN1}
C {devices/lab_pin.sym} -120 1640 0 0 {name=l81 sig_type=std_logic lab=LOEN2}
C {devices/lab_pin.sym} -120 1660 0 0 {name=l82 sig_type=std_logic lab=LOEN3}
C {devices/lab_pin.sym} -120 1680 0 0 {name=l83 sig_type=std_logic lab=LOEN4}
C {devices/lab_pin.sym} -120 1700 0 0 {name=l84 sig_type=std_logic lab=LOEN5}
C {devices/lab_pin.sym} -120 1720 0 0 {name=l85 sig_type=std_logic lab=LOEN6}
C {devices/lab_pin.sym} -120 1740 0 0 {name=l86 sig_type=std_logic lab=LOEN7}
C {devices/lab_pin.sym} -120 1760 0 0 {name=l87 sig_type=std_logic lab=LOEN8}
C {devices/lab_pin.sym} -120 1780 0 0 {name=l88 sig_type=std_logic lab=LOEN9}
C {devices/lab_pin.sym} -120 1800 0 0 {name=l89 sig_type=std_logic lab=LOEN10}
C {devices/lab_pin.sym} -120 1820 0 0 {name=l90 sig_type=std_logic lab=LOEN11}
C {devices/lab_pin.sym} -120 1840 0 0 {name=l91 sig_type=std_logic lab=LOEN12}
C {devices/lab_pin.sym} -120 1860 0 0 {name=l92 sig_type=std_logic lab=LOEN13}
C {devices/lab_pin.sym} -120 1880 0 0 {name=l93 sig_type=std_logic lab=LOEN14}
C {devices/lab_pin.sym} -120 1900 0 0 {name=l94 sig_type=std_logic lab=LOEN15}
C {devices/lab_pin.sym} -120 1920 0 0 {name=l95 sig_type=std_logic lab=CAL0}
C {devices/lab_pin.sym} -120 1940 0 0 {name=l96 sig_type=std_logic lab=CAL1}
C {devices/lab_pin.sym} -120 1960 0 0 {name=l97 sig_type=std_logic lab=CAL2}
C {devices/lab_pin.sym} -120 1980 0 0 {name=l98 sig_type=std_logic lab=CAL3}
C {devices/lab_pin.sym} -120 2000 0 0 {name=l99 sig_type=std_logic lab=CAL4}
C {devices/lab_pin.sym} -120 2020 0 0 {name=l100 sig_type=std_logic lab=CAL5}
C {devices/lab_pin.sym} -120 2040 0 0 {name=l101 sig_type=std_logic lab=CAL6}
C {devices/lab_pin.sym} -120 2060 0 0 {name=l102 sig_type=std_logic lab=CAL7}
C {devices/lab_pin.sym} -120 2080 0 0 {name=l103 sig_type=std_logic lab=CAL8}
C {devices/lab_pin.sym} -120 2100 0 0 {name=l104 sig_type=std_logic lab=CAL9}
C {devices/lab_pin.sym} -120 2120 0 0 {name=l105 sig_type=std_logic lab=CAL10}
C {devices/lab_pin.sym} -120 2140 0 0 {name=l106 sig_type=std_logic lab=CAL11}
C {devices/lab_pin.sym} -120 2160 0 0 {name=l107 sig_type=std_logic lab=CAL12}
C {devices/lab_pin.sym} -120 2180 0 0 {name=l108 sig_type=std_logic lab=CAL13}
C {devices/lab_pin.sym} -120 2200 0 0 {name=l109 sig_type=std_logic lab=CAL14}
C {devices/lab_pin.sym} -120 2220 0 0 {name=l110 sig_type=std_logic lab=CALB0}
C {devices/lab_pin.sym} -120 2240 0 0 {name=l111 sig_type=std_logic lab=CALB1}
C {devices/lab_pin.sym} -120 2260 0 0 {name=l112 sig_type=std_logic lab=CALB2}
C {devices/lab_pin.sym} -120 2280 0 0 {name=l113 sig_type=std_logic lab=CALB3}
C {devices/lab_pin.sym} -120 2300 0 0 {name=l114 sig_type=std_logic lab=CALB4}
C {devices/lab_pin.sym} -120 2320 0 0 {name=l115 sig_type=std_logic lab=CALB5}
C {devices/lab_pin.sym} -120 2340 0 0 {name=l116 sig_type=std_logic lab=CALB6}
C {devices/lab_pin.sym} -120 2360 0 0 {name=l117 sig_type=std_logic lab=CALB7}
C {devices/lab_pin.sym} -120 2380 0 0 {name=l118 sig_type=std_logic lab=CALB8}
C {devices/lab_pin.sym} -120 2400 0 0 {name=l119 sig_type=std_logic lab=CALB9}
C {devices/lab_pin.sym} -120 2420 0 0 {name=l120 sig_type=std_logic lab=CALB10}
C {devices/lab_pin.sym} -120 2440 0 0 {name=l121 sig_type=std_logic lab=CALB11}
C {devices/lab_pin.sym} -120 2460 0 0 {name=l122 sig_type=std_logic lab=CALB12}
C {devices/lab_pin.sym} -120 2480 0 0 {name=l123 sig_type=std_logic lab=CALB13}
C {devices/lab_pin.sym} -120 2500 0 0 {name=l124 sig_type=std_logic lab=CALB14}
C {devices/lab_pin.sym} 120 40 0 0 {name=l125 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 60 0 0 {name=l126 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 120 80 0 0 {name=l127 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 100 0 0 {name=l128 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 120 120 0 0 {name=l129 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 120 140 0 0 {name=l130 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 120 160 0 0 {name=l131 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 120 180 0 0 {name=l132 sig_type=std_logic lab=VT0}
C {devices/lab_pin.sym} 120 200 0 0 {name=l133 sig_type=std_logic lab=VT1}
C {devices/lab_pin.sym} 120 220 0 0 {name=l134 sig_type=std_logic lab=VT2}
C {devices/lab_pin.sym} 120 240 0 0 {name=l135 sig_type=std_logic lab=VT3}
C {devices/lab_pin.sym} 120 260 0 0 {name=l136 sig_type=std_logic lab=VT4}
C {devices/lab_pin.sym} 120 280 0 0 {name=l137 sig_type=std_logic lab=VT5}
C {devices/lab_pin.sym} 120 300 0 0 {name=l138 sig_type=std_logic lab=VT6}
C {devices/lab_pin.sym} 120 320 0 0 {name=l139 sig_type=std_logic lab=VT7}
C {devices/lab_pin.sym} 120 340 0 0 {name=l140 sig_type=std_logic lab=VT8}
C {devices/lab_pin.sym} 120 360 0 0 {name=l141 sig_type=std_logic lab=VT9}
C {devices/lab_pin.sym} 120 380 0 0 {name=l142 sig_type=std_logic lab=VT10}
C {devices/lab_pin.sym} 120 400 0 0 {name=l143 sig_type=std_logic lab=VT11}
C {devices/lab_pin.sym} 120 420 0 0 {name=l144 sig_type=std_logic lab=VT12}
C {devices/lab_pin.sym} 120 440 0 0 {name=l145 sig_type=std_logic lab=VT13}
C {devices/lab_pin.sym} 120 460 0 0 {name=l146 sig_type=std_logic lab=VT14}
C {rfdac_digital.sym} 800 1270 0 0 {name=xdig}
C {devices/lab_pin.sym} 920 40 0 0 {name=l147 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 920 60 0 0 {name=l148 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 680 40 0 0 {name=l149 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 680 60 0 0 {name=l150 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 680 80 0 0 {name=l151 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 680 100 0 0 {name=l152 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 680 120 0 0 {name=l153 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 680 140 0 0 {name=l154 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 680 160 0 0 {name=l155 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 680 180 0 0 {name=l156 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 680 200 0 0 {name=l157 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 680 220 0 0 {name=l158 sig_type=std_logic lab=SIGN}
C {devices/lab_pin.sym} 680 240 0 0 {name=l159 sig_type=std_logic lab=CALEN}
C {devices/lab_pin.sym} 680 260 0 0 {name=l160 sig_type=std_logic lab=CALSEL0}
C {devices/lab_pin.sym} 680 280 0 0 {name=l161 sig_type=std_logic lab=CALSEL1}
C {devices/lab_pin.sym} 680 300 0 0 {name=l162 sig_type=std_logic lab=CALSEL2}
C {devices/lab_pin.sym} 680 320 0 0 {name=l163 sig_type=std_logic lab=CALSEL3}
C {devices/lab_pin.sym} 920 80 0 0 {name=l164 sig_type=std_logic lab=SELP0}
C {devices/lab_pin.sym} 920 100 0 0 {name=l165 sig_type=std_logic lab=SELP1}
C {devices/lab_pin.sym} 920 120 0 0 {name=l166 sig_type=std_logic lab=SELP2}
C {devices/lab_pin.sym} 920 140 0 0 {name=l167 sig_type=std_logic lab=SELP3}
C {devices/lab_pin.sym} 920 160 0 0 {name=l168 sig_type=std_logic lab=SELP4}
C {devices/lab_pin.sym} 920 180 0 0 {name=l169 sig_type=std_logic lab=SELP5}
C {devices/lab_pin.sym} 920 200 0 0 {name=l170 sig_type=std_logic lab=SELP6}
C {devices/lab_pin.sym} 920 220 0 0 {name=l171 sig_type=std_logic lab=SELP7}
C {devices/lab_pin.sym} 920 240 0 0 {name=l172 sig_type=std_logic lab=SELP8}
C {devices/lab_pin.sym} 920 260 0 0 {name=l173 sig_type=std_logic lab=SELP9}
C {devices/lab_pin.sym} 920 280 0 0 {name=l174 sig_type=std_logic lab=SELP10}
C {devices/lab_pin.sym} 920 300 0 0 {name=l175 sig_type=std_logic lab=SELP11}
C {devices/lab_pin.sym} 920 320 0 0 {name=l176 sig_type=std_logic lab=SELP12}
C {devices/lab_pin.sym} 920 340 0 0 {name=l177 sig_type=std_logic lab=SELP13}
C {devices/lab_pin.sym} 920 360 0 0 {name=l178 sig_type=std_logic lab=SELP14}
C {devices/lab_pin.sym} 920 380 0 0 {name=l179 sig_type=std_logic lab=SELP15}
C {devices/lab_pin.sym} 920 400 0 0 {name=l180 sig_type=std_logic lab=SELP16}
C {devices/lab_pin.sym} 920 420 0 0 {name=l181 sig_type=std_logic lab=SELP17}
C {devices/lab_pin.sym} 920 440 0 0 {name=l182 sig_type=std_logic lab=SELP18}
C {devices/lab_pin.sym} 920 460 0 0 {name=l183 sig_type=std_logic lab=SELPB0}
C {devices/lab_pin.sym} 920 480 0 0 {name=l184 sig_type=std_logic lab=SELPB1}
C {devices/lab_pin.sym} 920 500 0 0 {name=l185 sig_type=std_logic lab=SELPB2}
C {devices/lab_pin.sym} 920 520 0 0 {name=l186 sig_type=std_logic lab=SELPB3}
C {devices/lab_pin.sym} 920 540 0 0 {name=l187 sig_type=std_logic lab=SELPB4}
C {devices/lab_pin.sym} 920 560 0 0 {name=l188 sig_type=std_logic lab=SELPB5}
C {devices/lab_pin.sym} 920 580 0 0 {name=l189 sig_type=std_logic lab=SELPB6}
C {devices/lab_pin.sym} 920 600 0 0 {name=l190 sig_type=std_logic lab=SELPB7}
C {devices/lab_pin.sym} 920 620 0 0 {name=l191 sig_type=std_logic lab=SELPB8}
C {devices/lab_pin.sym} 920 640 0 0 {name=l192 sig_type=std_logic lab=SELPB9}
C {devices/lab_pin.sym} 920 660 0 0 {name=l193 sig_type=std_logic lab=SELPB10}
C {devices/lab_pin.sym} 920 680 0 0 {name=l194 sig_type=std_logic lab=SELPB11}
C {devices/lab_pin.sym} 920 700 0 0 {name=l195 sig_type=std_logic lab=SELPB12}
C {devices/lab_pin.sym} 920 720 0 0 {name=l196 sig_type=std_logic lab=SELPB13}
C {devices/lab_pin.sym} 920 740 0 0 {name=l197 sig_type=std_logic lab=SELPB14}
C {devices/lab_pin.sym} 920 760 0 0 {name=l198 sig_type=std_logic lab=SELPB15}
C {devices/lab_pin.sym} 920 780 0 0 {name=l199 sig_type=std_logic lab=SELPB16}
C {devices/lab_pin.sym} 920 800 0 0 {name=l200 sig_type=std_logic lab=SELPB17}
C {devices/lab_pin.sym} 920 820 0 0 {name=l201 sig_type=std_logic lab=SELPB18}
C {devices/lab_pin.sym} 920 840 0 0 {name=l202 sig_type=std_logic lab=SELN0}
C {devices/lab_pin.sym} 920 860 0 0 {name=l203 sig_type=std_logic lab=SELN1}
C {devices/lab_pin.sym} 920 880 0 0 {name=l204 sig_type=std_logic lab=SELN2}
C {devices/lab_pin.sym} 920 900 0 0 {name=l205 sig_type=std_logic lab=SELN3}
C {devices/lab_pin.sym} 920 920 0 0 {name=l206 sig_type=std_logic lab=SELN4}
C {devices/lab_pin.sym} 920 940 0 0 {name=l207 sig_type=std_logic lab=SELN5}
C {devices/lab_pin.sym} 920 960 0 0 {name=l208 sig_type=std_logic lab=SELN6}
C {devices/lab_pin.sym} 920 980 0 0 {name=l209 sig_type=std_logic lab=SELN7}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l210 sig_type=std_logic lab=SELN8}
C {devices/lab_pin.sym} 920 1020 0 0 {name=l211 sig_type=std_logic lab=SELN9}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l212 sig_type=std_logic lab=SELN10}
C {devices/lab_pin.sym} 920 1060 0 0 {name=l213 sig_type=std_logic lab=SELN11}
C {devices/lab_pin.sym} 920 1080 0 0 {name=l214 sig_type=std_logic lab=SELN12}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l215 sig_type=std_logic lab=SELN13}
C {devices/lab_pin.sym} 920 1120 0 0 {name=l216 sig_type=std_logic lab=SELN14}
C {devices/lab_pin.sym} 920 1140 0 0 {name=l217 sig_type=std_logic lab=SELN15}
C {devices/lab_pin.sym} 920 1160 0 0 {name=l218 sig_type=std_logic lab=SELN16}
C {devices/lab_pin.sym} 920 1180 0 0 {name=l219 sig_type=std_logic lab=SELN17}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l220 sig_type=std_logic lab=SELN18}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l221 sig_type=std_logic lab=SELNB0}
C {devices/lab_pin.sym} 920 1240 0 0 {name=l222 sig_type=std_logic lab=SELNB1}
C {devices/lab_pin.sym} 920 1260 0 0 {name=l223 sig_type=std_logic lab=SELNB2}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l224 sig_type=std_logic lab=SELNB3}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l225 sig_type=std_logic lab=SELNB4}
C {devices/lab_pin.sym} 920 1320 0 0 {name=l226 sig_type=std_logic lab=SELNB5}
C {devices/lab_pin.sym} 920 1340 0 0 {name=l227 sig_type=std_logic lab=SELNB6}
C {devices/lab_pin.sym} 920 1360 0 0 {name=l228 sig_type=std_logic lab=SELNB7}
C {devices/lab_pin.sym} 920 1380 0 0 {name=l229 sig_type=std_logic lab=SELNB8}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l230 sig_type=std_logic lab=SELNB9}
C {devices/lab_pin.sym} 920 1420 0 0 {name=l231 sig_type=std_logic lab=SELNB10}
C {devices/lab_pin.sym} 920 1440 0 0 {name=l232 sig_type=std_logic lab=SELNB11}
C {devices/lab_pin.sym} 920 1460 0 0 {name=l233 sig_type=std_logic lab=SELNB12}
C {devices/lab_pin.sym} 920 1480 0 0 {name=l234 sig_type=std_logic lab=SELNB13}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l235 sig_type=std_logic lab=SELNB14}
C {devices/lab_pin.sym} 920 1520 0 0 {name=l236 sig_type=std_logic lab=SELNB15}
C {devices/lab_pin.sym} 920 1540 0 0 {name=l237 sig_type=std_logic lab=SELNB16}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l238 sig_type=std_logic lab=SELNB17}
C {devices/lab_pin.sym} 920 1580 0 0 {name=l239 sig_type=std_logic lab=SELNB18}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l240 sig_type=std_logic lab=LOEN0}
C {devices/lab_pin.sym} 920 1620 0 0 {name=l241 sig_type=std_logic lab=LOEN1}
C {devices/lab_pin.sym} 920 1640 0 0 {name=l242 sig_type=std_logic lab=LOEN2}
C {devices/lab_pin.sym} 920 1660 0 0 {name=l243 sig_type=std_logic lab=LOEN3}
C {devices/lab_pin.sym} 920 1680 0 0 {name=l244 sig_type=std_logic lab=LOEN4}
C {devices/lab_pin.sym} 920 1700 0 0 {name=l245 sig_type=std_logic lab=LOEN5}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l246 sig_type=std_logic lab=LOEN6}
C {devices/lab_pin.sym} 920 1740 0 0 {name=l247 sig_type=std_logic lab=LOEN7}
C {devices/lab_pin.sym} 920 1760 0 0 {name=l248 sig_type=std_logic lab=LOEN8}
C {devices/lab_pin.sym} 920 1780 0 0 {name=l249 sig_type=std_logic lab=LOEN9}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l250 sig_type=std_logic lab=LOEN10}
C {devices/lab_pin.sym} 920 1820 0 0 {name=l251 sig_type=std_logic lab=LOEN11}
C {devices/lab_pin.sym} 920 1840 0 0 {name=l252 sig_type=std_logic lab=LOEN12}
C {devices/lab_pin.sym} 920 1860 0 0 {name=l253 sig_type=std_logic lab=LOEN13}
C {devices/lab_pin.sym} 920 1880 0 0 {name=l254 sig_type=std_logic lab=LOEN14}
C {devices/lab_pin.sym} 920 1900 0 0 {name=l255 sig_type=std_logic lab=LOEN15}
C {devices/lab_pin.sym} 920 1920 0 0 {name=l256 sig_type=std_logic lab=CAL0}
C {devices/lab_pin.sym} 920 1940 0 0 {name=l257 sig_type=std_logic lab=CAL1}
C {devices/lab_pin.sym} 920 1960 0 0 {name=l258 sig_type=std_logic lab=CAL2}
C {devices/lab_pin.sym} 920 1980 0 0 {name=l259 sig_type=std_logic lab=CAL3}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l260 sig_type=std_logic lab=CAL4}
C {devices/lab_pin.sym} 920 2020 0 0 {name=l261 sig_type=std_logic lab=CAL5}
C {devices/lab_pin.sym} 920 2040 0 0 {name=l262 sig_type=std_logic lab=CAL6}
C {devices/lab_pin.sym} 920 2060 0 0 {name=l263 sig_type=std_logic lab=CAL7}
C {devices/lab_pin.sym} 920 2080 0 0 {name=l264 sig_type=std_logic lab=CAL8}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l265 sig_type=std_logic lab=CAL9}
C {devices/lab_pin.sym} 920 2120 0 0 {name=l266 sig_type=std_logic lab=CAL10}
C {devices/lab_pin.sym} 920 2140 0 0 {name=l267 sig_type=std_logic lab=CAL11}
C {devices/lab_pin.sym} 920 2160 0 0 {name=l268 sig_type=std_logic lab=CAL12}
C {devices/lab_pin.sym} 920 2180 0 0 {name=l269 sig_type=std_logic lab=CAL13}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l270 sig_type=std_logic lab=CAL14}
C {devices/lab_pin.sym} 920 2220 0 0 {name=l271 sig_type=std_logic lab=CALB0}
C {devices/lab_pin.sym} 920 2240 0 0 {name=l272 sig_type=std_logic lab=CALB1}
C {devices/lab_pin.sym} 920 2260 0 0 {name=l273 sig_type=std_logic lab=CALB2}
C {devices/lab_pin.sym} 920 2280 0 0 {name=l274 sig_type=std_logic lab=CALB3}
C {devices/lab_pin.sym} 920 2300 0 0 {name=l275 sig_type=std_logic lab=CALB4}
C {devices/lab_pin.sym} 920 2320 0 0 {name=l276 sig_type=std_logic lab=CALB5}
C {devices/lab_pin.sym} 920 2340 0 0 {name=l277 sig_type=std_logic lab=CALB6}
C {devices/lab_pin.sym} 920 2360 0 0 {name=l278 sig_type=std_logic lab=CALB7}
C {devices/lab_pin.sym} 920 2380 0 0 {name=l279 sig_type=std_logic lab=CALB8}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l280 sig_type=std_logic lab=CALB9}
C {devices/lab_pin.sym} 920 2420 0 0 {name=l281 sig_type=std_logic lab=CALB10}
C {devices/lab_pin.sym} 920 2440 0 0 {name=l282 sig_type=std_logic lab=CALB11}
C {devices/lab_pin.sym} 920 2460 0 0 {name=l283 sig_type=std_logic lab=CALB12}
C {devices/lab_pin.sym} 920 2480 0 0 {name=l284 sig_type=std_logic lab=CALB13}
C {devices/lab_pin.sym} 920 2500 0 0 {name=l285 sig_type=std_logic lab=CALB14}
