v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -1250 100 -1250 {}
L 4 -100 1250 100 1250 {}
L 4 -100 -1250 -100 1250 {}
L 4 100 -1250 100 1250 {}
T {@symname} 0 -1270 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 1255 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -1232.5 -117.5 -1227.5 {name=CLK dir=in}
L 4 -120 -1230 -100 -1230 {}
T {CLK} -95 -1236 0 0 0.15 0.15 {}
B 5 -122.5 -1212.5 -117.5 -1207.5 {name=D0 dir=in}
L 4 -120 -1210 -100 -1210 {}
T {D0} -95 -1216 0 0 0.15 0.15 {}
B 5 -122.5 -1192.5 -117.5 -1187.5 {name=D1 dir=in}
L 4 -120 -1190 -100 -1190 {}
T {D1} -95 -1196 0 0 0.15 0.15 {}
B 5 -122.5 -1172.5 -117.5 -1167.5 {name=D2 dir=in}
L 4 -120 -1170 -100 -1170 {}
T {D2} -95 -1176 0 0 0.15 0.15 {}
B 5 -122.5 -1152.5 -117.5 -1147.5 {name=D3 dir=in}
L 4 -120 -1150 -100 -1150 {}
T {D3} -95 -1156 0 0 0.15 0.15 {}
B 5 -122.5 -1132.5 -117.5 -1127.5 {name=D4 dir=in}
L 4 -120 -1130 -100 -1130 {}
T {D4} -95 -1136 0 0 0.15 0.15 {}
B 5 -122.5 -1112.5 -117.5 -1107.5 {name=D5 dir=in}
L 4 -120 -1110 -100 -1110 {}
T {D5} -95 -1116 0 0 0.15 0.15 {}
B 5 -122.5 -1092.5 -117.5 -1087.5 {name=D6 dir=in}
L 4 -120 -1090 -100 -1090 {}
T {D6} -95 -1096 0 0 0.15 0.15 {}
B 5 -122.5 -1072.5 -117.5 -1067.5 {name=D7 dir=in}
L 4 -120 -1070 -100 -1070 {}
T {D7} -95 -1076 0 0 0.15 0.15 {}
B 5 -122.5 -1052.5 -117.5 -1047.5 {name=SIGN dir=in}
L 4 -120 -1050 -100 -1050 {}
T {SIGN} -95 -1056 0 0 0.15 0.15 {}
B 5 -122.5 -1032.5 -117.5 -1027.5 {name=CALEN dir=in}
L 4 -120 -1030 -100 -1030 {}
T {CALEN} -95 -1036 0 0 0.15 0.15 {}
B 5 -122.5 -1012.5 -117.5 -1007.5 {name=CALSEL0 dir=in}
L 4 -120 -1010 -100 -1010 {}
T {CALSEL0} -95 -1016 0 0 0.15 0.15 {}
B 5 -122.5 -992.5 -117.5 -987.5 {name=CALSEL1 dir=in}
L 4 -120 -990 -100 -990 {}
T {CALSEL1} -95 -996 0 0 0.15 0.15 {}
B 5 -122.5 -972.5 -117.5 -967.5 {name=CALSEL2 dir=in}
L 4 -120 -970 -100 -970 {}
T {CALSEL2} -95 -976 0 0 0.15 0.15 {}
B 5 -122.5 -952.5 -117.5 -947.5 {name=CALSEL3 dir=in}
L 4 -120 -950 -100 -950 {}
T {CALSEL3} -95 -956 0 0 0.15 0.15 {}
B 5 117.5 -1232.5 122.5 -1227.5 {name=VDDD dir=inout}
L 4 120 -1230 100 -1230 {}
T {VDDD} 95 -1236 0 1 0.15 0.15 {}
B 5 117.5 -1212.5 122.5 -1207.5 {name=VSSD dir=inout}
L 4 120 -1210 100 -1210 {}
T {VSSD} 95 -1216 0 1 0.15 0.15 {}
B 5 117.5 -1192.5 122.5 -1187.5 {name=SELP0 dir=out}
L 4 120 -1190 100 -1190 {}
T {SELP0} 95 -1196 0 1 0.15 0.15 {}
B 5 117.5 -1172.5 122.5 -1167.5 {name=SELP1 dir=out}
L 4 120 -1170 100 -1170 {}
T {SELP1} 95 -1176 0 1 0.15 0.15 {}
B 5 117.5 -1152.5 122.5 -1147.5 {name=SELP2 dir=out}
L 4 120 -1150 100 -1150 {}
T {SELP2} 95 -1156 0 1 0.15 0.15 {}
B 5 117.5 -1132.5 122.5 -1127.5 {name=SELP3 dir=out}
L 4 120 -1130 100 -1130 {}
T {SELP3} 95 -1136 0 1 0.15 0.15 {}
B 5 117.5 -1112.5 122.5 -1107.5 {name=SELP4 dir=out}
L 4 120 -1110 100 -1110 {}
T {SELP4} 95 -1116 0 1 0.15 0.15 {}
B 5 117.5 -1092.5 122.5 -1087.5 {name=SELP5 dir=out}
L 4 120 -1090 100 -1090 {}
T {SELP5} 95 -1096 0 1 0.15 0.15 {}
B 5 117.5 -1072.5 122.5 -1067.5 {name=SELP6 dir=out}
L 4 120 -1070 100 -1070 {}
T {SELP6} 95 -1076 0 1 0.15 0.15 {}
B 5 117.5 -1052.5 122.5 -1047.5 {name=SELP7 dir=out}
L 4 120 -1050 100 -1050 {}
T {SELP7} 95 -1056 0 1 0.15 0.15 {}
B 5 117.5 -1032.5 122.5 -1027.5 {name=SELP8 dir=out}
L 4 120 -1030 100 -1030 {}
T {SELP8} 95 -1036 0 1 0.15 0.15 {}
B 5 117.5 -1012.5 122.5 -1007.5 {name=SELP9 dir=out}
L 4 120 -1010 100 -1010 {}
T {SELP9} 95 -1016 0 1 0.15 0.15 {}
B 5 117.5 -992.5 122.5 -987.5 {name=SELP10 dir=out}
L 4 120 -990 100 -990 {}
T {SELP10} 95 -996 0 1 0.15 0.15 {}
B 5 117.5 -972.5 122.5 -967.5 {name=SELP11 dir=out}
L 4 120 -970 100 -970 {}
T {SELP11} 95 -976 0 1 0.15 0.15 {}
B 5 117.5 -952.5 122.5 -947.5 {name=SELP12 dir=out}
L 4 120 -950 100 -950 {}
T {SELP12} 95 -956 0 1 0.15 0.15 {}
B 5 117.5 -932.5 122.5 -927.5 {name=SELP13 dir=out}
L 4 120 -930 100 -930 {}
T {SELP13} 95 -936 0 1 0.15 0.15 {}
B 5 117.5 -912.5 122.5 -907.5 {name=SELP14 dir=out}
L 4 120 -910 100 -910 {}
T {SELP14} 95 -916 0 1 0.15 0.15 {}
B 5 117.5 -892.5 122.5 -887.5 {name=SELP15 dir=out}
L 4 120 -890 100 -890 {}
T {SELP15} 95 -896 0 1 0.15 0.15 {}
B 5 117.5 -872.5 122.5 -867.5 {name=SELP16 dir=out}
L 4 120 -870 100 -870 {}
T {SELP16} 95 -876 0 1 0.15 0.15 {}
B 5 117.5 -852.5 122.5 -847.5 {name=SELP17 dir=out}
L 4 120 -850 100 -850 {}
T {SELP17} 95 -856 0 1 0.15 0.15 {}
B 5 117.5 -832.5 122.5 -827.5 {name=SELP18 dir=out}
L 4 120 -830 100 -830 {}
T {SELP18} 95 -836 0 1 0.15 0.15 {}
B 5 117.5 -812.5 122.5 -807.5 {name=SELPB0 dir=out}
L 4 120 -810 100 -810 {}
T {SELPB0} 95 -816 0 1 0.15 0.15 {}
B 5 117.5 -792.5 122.5 -787.5 {name=SELPB1 dir=out}
L 4 120 -790 100 -790 {}
T {SELPB1} 95 -796 0 1 0.15 0.15 {}
B 5 117.5 -772.5 122.5 -767.5 {name=SELPB2 dir=out}
L 4 120 -770 100 -770 {}
T {SELPB2} 95 -776 0 1 0.15 0.15 {}
B 5 117.5 -752.5 122.5 -747.5 {name=SELPB3 dir=out}
L 4 120 -750 100 -750 {}
T {SELPB3} 95 -756 0 1 0.15 0.15 {}
B 5 117.5 -732.5 122.5 -727.5 {name=SELPB4 dir=out}
L 4 120 -730 100 -730 {}
T {SELPB4} 95 -736 0 1 0.15 0.15 {}
B 5 117.5 -712.5 122.5 -707.5 {name=SELPB5 dir=out}
L 4 120 -710 100 -710 {}
T {SELPB5} 95 -716 0 1 0.15 0.15 {}
B 5 117.5 -692.5 122.5 -687.5 {name=SELPB6 dir=out}
L 4 120 -690 100 -690 {}
T {SELPB6} 95 -696 0 1 0.15 0.15 {}
B 5 117.5 -672.5 122.5 -667.5 {name=SELPB7 dir=out}
L 4 120 -670 100 -670 {}
T {SELPB7} 95 -676 0 1 0.15 0.15 {}
B 5 117.5 -652.5 122.5 -647.5 {name=SELPB8 dir=out}
L 4 120 -650 100 -650 {}
T {SELPB8} 95 -656 0 1 0.15 0.15 {}
B 5 117.5 -632.5 122.5 -627.5 {name=SELPB9 dir=out}
L 4 120 -630 100 -630 {}
T {SELPB9} 95 -636 0 1 0.15 0.15 {}
B 5 117.5 -612.5 122.5 -607.5 {name=SELPB10 dir=out}
L 4 120 -610 100 -610 {}
T {SELPB10} 95 -616 0 1 0.15 0.15 {}
B 5 117.5 -592.5 122.5 -587.5 {name=SELPB11 dir=out}
L 4 120 -590 100 -590 {}
T {SELPB11} 95 -596 0 1 0.15 0.15 {}
B 5 117.5 -572.5 122.5 -567.5 {name=SELPB12 dir=out}
L 4 120 -570 100 -570 {}
T {SELPB12} 95 -576 0 1 0.15 0.15 {}
B 5 117.5 -552.5 122.5 -547.5 {name=SELPB13 dir=out}
L 4 120 -550 100 -550 {}
T {SELPB13} 95 -556 0 1 0.15 0.15 {}
B 5 117.5 -532.5 122.5 -527.5 {name=SELPB14 dir=out}
L 4 120 -530 100 -530 {}
T {SELPB14} 95 -536 0 1 0.15 0.15 {}
B 5 117.5 -512.5 122.5 -507.5 {name=SELPB15 dir=out}
L 4 120 -510 100 -510 {}
T {SELPB15} 95 -516 0 1 0.15 0.15 {}
B 5 117.5 -492.5 122.5 -487.5 {name=SELPB16 dir=out}
L 4 120 -490 100 -490 {}
T {SELPB16} 95 -496 0 1 0.15 0.15 {}
B 5 117.5 -472.5 122.5 -467.5 {name=SELPB17 dir=out}
L 4 120 -470 100 -470 {}
T {SELPB17} 95 -476 0 1 0.15 0.15 {}
B 5 117.5 -452.5 122.5 -447.5 {name=SELPB18 dir=out}
L 4 120 -450 100 -450 {}
T {SELPB18} 95 -456 0 1 0.15 0.15 {}
B 5 117.5 -432.5 122.5 -427.5 {name=SELN0 dir=out}
L 4 120 -430 100 -430 {}
T {SELN0} 95 -436 0 1 0.15 0.15 {}
B 5 117.5 -412.5 122.5 -407.5 {name=SELN1 dir=out}
L 4 120 -410 100 -410 {}
T {SELN1} 95 -416 0 1 0.15 0.15 {}
B 5 117.5 -392.5 122.5 -387.5 {name=SELN2 dir=out}
L 4 120 -390 100 -390 {}
T {SELN2} 95 -396 0 1 0.15 0.15 {}
B 5 117.5 -372.5 122.5 -367.5 {name=SELN3 dir=out}
L 4 120 -370 100 -370 {}
T {SELN3} 95 -376 0 1 0.15 0.15 {}
B 5 117.5 -352.5 122.5 -347.5 {name=SELN4 dir=out}
L 4 120 -350 100 -350 {}
T {SELN4} 95 -356 0 1 0.15 0.15 {}
B 5 117.5 -332.5 122.5 -327.5 {name=SELN5 dir=out}
L 4 120 -330 100 -330 {}
T {SELN5} 95 -336 0 1 0.15 0.15 {}
B 5 117.5 -312.5 122.5 -307.5 {name=SELN6 dir=out}
L 4 120 -310 100 -310 {}
T {SELN6} 95 -316 0 1 0.15 0.15 {}
B 5 117.5 -292.5 122.5 -287.5 {name=SELN7 dir=out}
L 4 120 -290 100 -290 {}
T {SELN7} 95 -296 0 1 0.15 0.15 {}
B 5 117.5 -272.5 122.5 -267.5 {name=SELN8 dir=out}
L 4 120 -270 100 -270 {}
T {SELN8} 95 -276 0 1 0.15 0.15 {}
B 5 117.5 -252.5 122.5 -247.5 {name=SELN9 dir=out}
L 4 120 -250 100 -250 {}
T {SELN9} 95 -256 0 1 0.15 0.15 {}
B 5 117.5 -232.5 122.5 -227.5 {name=SELN10 dir=out}
L 4 120 -230 100 -230 {}
T {SELN10} 95 -236 0 1 0.15 0.15 {}
B 5 117.5 -212.5 122.5 -207.5 {name=SELN11 dir=out}
L 4 120 -210 100 -210 {}
T {SELN11} 95 -216 0 1 0.15 0.15 {}
B 5 117.5 -192.5 122.5 -187.5 {name=SELN12 dir=out}
L 4 120 -190 100 -190 {}
T {SELN12} 95 -196 0 1 0.15 0.15 {}
B 5 117.5 -172.5 122.5 -167.5 {name=SELN13 dir=out}
L 4 120 -170 100 -170 {}
T {SELN13} 95 -176 0 1 0.15 0.15 {}
B 5 117.5 -152.5 122.5 -147.5 {name=SELN14 dir=out}
L 4 120 -150 100 -150 {}
T {SELN14} 95 -156 0 1 0.15 0.15 {}
B 5 117.5 -132.5 122.5 -127.5 {name=SELN15 dir=out}
L 4 120 -130 100 -130 {}
T {SELN15} 95 -136 0 1 0.15 0.15 {}
B 5 117.5 -112.5 122.5 -107.5 {name=SELN16 dir=out}
L 4 120 -110 100 -110 {}
T {SELN16} 95 -116 0 1 0.15 0.15 {}
B 5 117.5 -92.5 122.5 -87.5 {name=SELN17 dir=out}
L 4 120 -90 100 -90 {}
T {SELN17} 95 -96 0 1 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=SELN18 dir=out}
L 4 120 -70 100 -70 {}
T {SELN18} 95 -76 0 1 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=SELNB0 dir=out}
L 4 120 -50 100 -50 {}
T {SELNB0} 95 -56 0 1 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=SELNB1 dir=out}
L 4 120 -30 100 -30 {}
T {SELNB1} 95 -36 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=SELNB2 dir=out}
L 4 120 -10 100 -10 {}
T {SELNB2} 95 -16 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=SELNB3 dir=out}
L 4 120 10 100 10 {}
T {SELNB3} 95 4 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=SELNB4 dir=out}
L 4 120 30 100 30 {}
T {SELNB4} 95 24 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=SELNB5 dir=out}
L 4 120 50 100 50 {}
T {SELNB5} 95 44 0 1 0.15 0.15 {}
B 5 117.5 67.5 122.5 72.5 {name=SELNB6 dir=out}
L 4 120 70 100 70 {}
T {SELNB6} 95 64 0 1 0.15 0.15 {}
B 5 117.5 87.5 122.5 92.5 {name=SELNB7 dir=out}
L 4 120 90 100 90 {}
T {SELNB7} 95 84 0 1 0.15 0.15 {}
B 5 117.5 107.5 122.5 112.5 {name=SELNB8 dir=out}
L 4 120 110 100 110 {}
T {SELNB8} 95 104 0 1 0.15 0.15 {}
B 5 117.5 127.5 122.5 132.5 {name=SELNB9 dir=out}
L 4 120 130 100 130 {}
T {SELNB9} 95 124 0 1 0.15 0.15 {}
B 5 117.5 147.5 122.5 152.5 {name=SELNB10 dir=out}
L 4 120 150 100 150 {}
T {SELNB10} 95 144 0 1 0.15 0.15 {}
B 5 117.5 167.5 122.5 172.5 {name=SELNB11 dir=out}
L 4 120 170 100 170 {}
T {SELNB11} 95 164 0 1 0.15 0.15 {}
B 5 117.5 187.5 122.5 192.5 {name=SELNB12 dir=out}
L 4 120 190 100 190 {}
T {SELNB12} 95 184 0 1 0.15 0.15 {}
B 5 117.5 207.5 122.5 212.5 {name=SELNB13 dir=out}
L 4 120 210 100 210 {}
T {SELNB13} 95 204 0 1 0.15 0.15 {}
B 5 117.5 227.5 122.5 232.5 {name=SELNB14 dir=out}
L 4 120 230 100 230 {}
T {SELNB14} 95 224 0 1 0.15 0.15 {}
B 5 117.5 247.5 122.5 252.5 {name=SELNB15 dir=out}
L 4 120 250 100 250 {}
T {SELNB15} 95 244 0 1 0.15 0.15 {}
B 5 117.5 267.5 122.5 272.5 {name=SELNB16 dir=out}
L 4 120 270 100 270 {}
T {SELNB16} 95 264 0 1 0.15 0.15 {}
B 5 117.5 287.5 122.5 292.5 {name=SELNB17 dir=out}
L 4 120 290 100 290 {}
T {SELNB17} 95 284 0 1 0.15 0.15 {}
B 5 117.5 307.5 122.5 312.5 {name=SELNB18 dir=out}
L 4 120 310 100 310 {}
T {SELNB18} 95 304 0 1 0.15 0.15 {}
B 5 117.5 327.5 122.5 332.5 {name=LOEN0 dir=out}
L 4 120 330 100 330 {}
T {LOEN0} 95 324 0 1 0.15 0.15 {}
B 5 117.5 347.5 122.5 352.5 {name=LOEN1 dir=out}
L 4 120 350 100 350 {}
T {LOEN1} 95 344 0 1 0.15 0.15 {}
B 5 117.5 367.5 122.5 372.5 {name=LOEN2 dir=out}
L 4 120 370 100 370 {}
T {LOEN2} 95 364 0 1 0.15 0.15 {}
B 5 117.5 387.5 122.5 392.5 {name=LOEN3 dir=out}
L 4 120 390 100 390 {}
T {LOEN3} 95 384 0 1 0.15 0.15 {}
B 5 117.5 407.5 122.5 412.5 {name=LOEN4 dir=out}
L 4 120 410 100 410 {}
T {LOEN4} 95 404 0 1 0.15 0.15 {}
B 5 117.5 427.5 122.5 432.5 {name=LOEN5 dir=out}
L 4 120 430 100 430 {}
T {LOEN5} 95 424 0 1 0.15 0.15 {}
B 5 117.5 447.5 122.5 452.5 {name=LOEN6 dir=out}
L 4 120 450 100 450 {}
T {LOEN6} 95 444 0 1 0.15 0.15 {}
B 5 117.5 467.5 122.5 472.5 {name=LOEN7 dir=out}
L 4 120 470 100 470 {}
T {LOEN7} 95 464 0 1 0.15 0.15 {}
B 5 117.5 487.5 122.5 492.5 {name=LOEN8 dir=out}
L 4 120 490 100 490 {}
T {LOEN8} 95 484 0 1 0.15 0.15 {}
B 5 117.5 507.5 122.5 512.5 {name=LOEN9 dir=out}
L 4 120 510 100 510 {}
T {LOEN9} 95 504 0 1 0.15 0.15 {}
B 5 117.5 527.5 122.5 532.5 {name=LOEN10 dir=out}
L 4 120 530 100 530 {}
T {LOEN10} 95 524 0 1 0.15 0.15 {}
B 5 117.5 547.5 122.5 552.5 {name=LOEN11 dir=out}
L 4 120 550 100 550 {}
T {LOEN11} 95 544 0 1 0.15 0.15 {}
B 5 117.5 567.5 122.5 572.5 {name=LOEN12 dir=out}
L 4 120 570 100 570 {}
T {LOEN12} 95 564 0 1 0.15 0.15 {}
B 5 117.5 587.5 122.5 592.5 {name=LOEN13 dir=out}
L 4 120 590 100 590 {}
T {LOEN13} 95 584 0 1 0.15 0.15 {}
B 5 117.5 607.5 122.5 612.5 {name=LOEN14 dir=out}
L 4 120 610 100 610 {}
T {LOEN14} 95 604 0 1 0.15 0.15 {}
B 5 117.5 627.5 122.5 632.5 {name=LOEN15 dir=out}
L 4 120 630 100 630 {}
T {LOEN15} 95 624 0 1 0.15 0.15 {}
B 5 117.5 647.5 122.5 652.5 {name=CAL0 dir=out}
L 4 120 650 100 650 {}
T {CAL0} 95 644 0 1 0.15 0.15 {}
B 5 117.5 667.5 122.5 672.5 {name=CAL1 dir=out}
L 4 120 670 100 670 {}
T {CAL1} 95 664 0 1 0.15 0.15 {}
B 5 117.5 687.5 122.5 692.5 {name=CAL2 dir=out}
L 4 120 690 100 690 {}
T {CAL2} 95 684 0 1 0.15 0.15 {}
B 5 117.5 707.5 122.5 712.5 {name=CAL3 dir=out}
L 4 120 710 100 710 {}
T {CAL3} 95 704 0 1 0.15 0.15 {}
B 5 117.5 727.5 122.5 732.5 {name=CAL4 dir=out}
L 4 120 730 100 730 {}
T {CAL4} 95 724 0 1 0.15 0.15 {}
B 5 117.5 747.5 122.5 752.5 {name=CAL5 dir=out}
L 4 120 750 100 750 {}
T {CAL5} 95 744 0 1 0.15 0.15 {}
B 5 117.5 767.5 122.5 772.5 {name=CAL6 dir=out}
L 4 120 770 100 770 {}
T {CAL6} 95 764 0 1 0.15 0.15 {}
B 5 117.5 787.5 122.5 792.5 {name=CAL7 dir=out}
L 4 120 790 100 790 {}
T {CAL7} 95 784 0 1 0.15 0.15 {}
B 5 117.5 807.5 122.5 812.5 {name=CAL8 dir=out}
L 4 120 810 100 810 {}
T {CAL8} 95 804 0 1 0.15 0.15 {}
B 5 117.5 827.5 122.5 832.5 {name=CAL9 dir=out}
L 4 120 830 100 830 {}
T {CAL9} 95 824 0 1 0.15 0.15 {}
B 5 117.5 847.5 122.5 852.5 {name=CAL10 dir=out}
L 4 120 850 100 850 {}
T {CAL10} 95 844 0 1 0.15 0.15 {}
B 5 117.5 867.5 122.5 872.5 {name=CAL11 dir=out}
L 4 120 870 100 870 {}
T {CAL11} 95 864 0 1 0.15 0.15 {}
B 5 117.5 887.5 122.5 892.5 {name=CAL12 dir=out}
L 4 120 890 100 890 {}
T {CAL12} 95 884 0 1 0.15 0.15 {}
B 5 117.5 907.5 122.5 912.5 {name=CAL13 dir=out}
L 4 120 910 100 910 {}
T {CAL13} 95 904 0 1 0.15 0.15 {}
B 5 117.5 927.5 122.5 932.5 {name=CAL14 dir=out}
L 4 120 930 100 930 {}
T {CAL14} 95 924 0 1 0.15 0.15 {}
B 5 117.5 947.5 122.5 952.5 {name=CALB0 dir=out}
L 4 120 950 100 950 {}
T {CALB0} 95 944 0 1 0.15 0.15 {}
B 5 117.5 967.5 122.5 972.5 {name=CALB1 dir=out}
L 4 120 970 100 970 {}
T {CALB1} 95 964 0 1 0.15 0.15 {}
B 5 117.5 987.5 122.5 992.5 {name=CALB2 dir=out}
L 4 120 990 100 990 {}
T {CALB2} 95 984 0 1 0.15 0.15 {}
B 5 117.5 1007.5 122.5 1012.5 {name=CALB3 dir=out}
L 4 120 1010 100 1010 {}
T {CALB3} 95 1004 0 1 0.15 0.15 {}
B 5 117.5 1027.5 122.5 1032.5 {name=CALB4 dir=out}
L 4 120 1030 100 1030 {}
T {CALB4} 95 1024 0 1 0.15 0.15 {}
B 5 117.5 1047.5 122.5 1052.5 {name=CALB5 dir=out}
L 4 120 1050 100 1050 {}
T {CALB5} 95 1044 0 1 0.15 0.15 {}
B 5 117.5 1067.5 122.5 1072.5 {name=CALB6 dir=out}
L 4 120 1070 100 1070 {}
T {CALB6} 95 1064 0 1 0.15 0.15 {}
B 5 117.5 1087.5 122.5 1092.5 {name=CALB7 dir=out}
L 4 120 1090 100 1090 {}
T {CALB7} 95 1084 0 1 0.15 0.15 {}
B 5 117.5 1107.5 122.5 1112.5 {name=CALB8 dir=out}
L 4 120 1110 100 1110 {}
T {CALB8} 95 1104 0 1 0.15 0.15 {}
B 5 117.5 1127.5 122.5 1132.5 {name=CALB9 dir=out}
L 4 120 1130 100 1130 {}
T {CALB9} 95 1124 0 1 0.15 0.15 {}
B 5 117.5 1147.5 122.5 1152.5 {name=CALB10 dir=out}
L 4 120 1150 100 1150 {}
T {CALB10} 95 1144 0 1 0.15 0.15 {}
B 5 117.5 1167.5 122.5 1172.5 {name=CALB11 dir=out}
L 4 120 1170 100 1170 {}
T {CALB11} 95 1164 0 1 0.15 0.15 {}
B 5 117.5 1187.5 122.5 1192.5 {name=CALB12 dir=out}
L 4 120 1190 100 1190 {}
T {CALB12} 95 1184 0 1 0.15 0.15 {}
B 5 117.5 1207.5 122.5 1212.5 {name=CALB13 dir=out}
L 4 120 1210 100 1210 {}
T {CALB13} 95 1204 0 1 0.15 0.15 {}
B 5 117.5 1227.5 122.5 1232.5 {name=CALB14 dir=out}
L 4 120 1230 100 1230 {}
T {CALB14} 95 1224 0 1 0.15 0.15 {}
