v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -530 100 -530 {}
L 4 -100 530 100 530 {}
L 4 -100 -530 -100 530 {}
L 4 100 -530 100 530 {}
T {@symname} 0 -550 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 535 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -512.5 -117.5 -507.5 {name=D0 dir=in}
L 4 -120 -510 -100 -510 {}
T {D0} -95 -516 0 0 0.15 0.15 {}
B 5 -122.5 -492.5 -117.5 -487.5 {name=D1 dir=in}
L 4 -120 -490 -100 -490 {}
T {D1} -95 -496 0 0 0.15 0.15 {}
B 5 -122.5 -472.5 -117.5 -467.5 {name=D2 dir=in}
L 4 -120 -470 -100 -470 {}
T {D2} -95 -476 0 0 0.15 0.15 {}
B 5 -122.5 -452.5 -117.5 -447.5 {name=D3 dir=in}
L 4 -120 -450 -100 -450 {}
T {D3} -95 -456 0 0 0.15 0.15 {}
B 5 -122.5 -432.5 -117.5 -427.5 {name=D4 dir=in}
L 4 -120 -430 -100 -430 {}
T {D4} -95 -436 0 0 0.15 0.15 {}
B 5 -122.5 -412.5 -117.5 -407.5 {name=D5 dir=in}
L 4 -120 -410 -100 -410 {}
T {D5} -95 -416 0 0 0.15 0.15 {}
B 5 -122.5 -392.5 -117.5 -387.5 {name=D6 dir=in}
L 4 -120 -390 -100 -390 {}
T {D6} -95 -396 0 0 0.15 0.15 {}
B 5 -122.5 -372.5 -117.5 -367.5 {name=D7 dir=in}
L 4 -120 -370 -100 -370 {}
T {D7} -95 -376 0 0 0.15 0.15 {}
B 5 -122.5 -352.5 -117.5 -347.5 {name=CALEN dir=in}
L 4 -120 -350 -100 -350 {}
T {CALEN} -95 -356 0 0 0.15 0.15 {}
B 5 -122.5 -332.5 -117.5 -327.5 {name=CALSEL0 dir=in}
L 4 -120 -330 -100 -330 {}
T {CALSEL0} -95 -336 0 0 0.15 0.15 {}
B 5 -122.5 -312.5 -117.5 -307.5 {name=CALSEL1 dir=in}
L 4 -120 -310 -100 -310 {}
T {CALSEL1} -95 -316 0 0 0.15 0.15 {}
B 5 -122.5 -292.5 -117.5 -287.5 {name=CALSEL2 dir=in}
L 4 -120 -290 -100 -290 {}
T {CALSEL2} -95 -296 0 0 0.15 0.15 {}
B 5 -122.5 -272.5 -117.5 -267.5 {name=CALSEL3 dir=in}
L 4 -120 -270 -100 -270 {}
T {CALSEL3} -95 -276 0 0 0.15 0.15 {}
B 5 117.5 -512.5 122.5 -507.5 {name=EN0 dir=out}
L 4 120 -510 100 -510 {}
T {EN0} 95 -516 0 1 0.15 0.15 {}
B 5 117.5 -492.5 122.5 -487.5 {name=EN1 dir=out}
L 4 120 -490 100 -490 {}
T {EN1} 95 -496 0 1 0.15 0.15 {}
B 5 117.5 -472.5 122.5 -467.5 {name=EN2 dir=out}
L 4 120 -470 100 -470 {}
T {EN2} 95 -476 0 1 0.15 0.15 {}
B 5 117.5 -452.5 122.5 -447.5 {name=EN3 dir=out}
L 4 120 -450 100 -450 {}
T {EN3} 95 -456 0 1 0.15 0.15 {}
B 5 117.5 -432.5 122.5 -427.5 {name=EN4 dir=out}
L 4 120 -430 100 -430 {}
T {EN4} 95 -436 0 1 0.15 0.15 {}
B 5 117.5 -412.5 122.5 -407.5 {name=EN5 dir=out}
L 4 120 -410 100 -410 {}
T {EN5} 95 -416 0 1 0.15 0.15 {}
B 5 117.5 -392.5 122.5 -387.5 {name=EN6 dir=out}
L 4 120 -390 100 -390 {}
T {EN6} 95 -396 0 1 0.15 0.15 {}
B 5 117.5 -372.5 122.5 -367.5 {name=EN7 dir=out}
L 4 120 -370 100 -370 {}
T {EN7} 95 -376 0 1 0.15 0.15 {}
B 5 117.5 -352.5 122.5 -347.5 {name=EN8 dir=out}
L 4 120 -350 100 -350 {}
T {EN8} 95 -356 0 1 0.15 0.15 {}
B 5 117.5 -332.5 122.5 -327.5 {name=EN9 dir=out}
L 4 120 -330 100 -330 {}
T {EN9} 95 -336 0 1 0.15 0.15 {}
B 5 117.5 -312.5 122.5 -307.5 {name=EN10 dir=out}
L 4 120 -310 100 -310 {}
T {EN10} 95 -316 0 1 0.15 0.15 {}
B 5 117.5 -292.5 122.5 -287.5 {name=EN11 dir=out}
L 4 120 -290 100 -290 {}
T {EN11} 95 -296 0 1 0.15 0.15 {}
B 5 117.5 -272.5 122.5 -267.5 {name=EN12 dir=out}
L 4 120 -270 100 -270 {}
T {EN12} 95 -276 0 1 0.15 0.15 {}
B 5 117.5 -252.5 122.5 -247.5 {name=EN13 dir=out}
L 4 120 -250 100 -250 {}
T {EN13} 95 -256 0 1 0.15 0.15 {}
B 5 117.5 -232.5 122.5 -227.5 {name=EN14 dir=out}
L 4 120 -230 100 -230 {}
T {EN14} 95 -236 0 1 0.15 0.15 {}
B 5 117.5 -212.5 122.5 -207.5 {name=EN15 dir=out}
L 4 120 -210 100 -210 {}
T {EN15} 95 -216 0 1 0.15 0.15 {}
B 5 117.5 -192.5 122.5 -187.5 {name=EN16 dir=out}
L 4 120 -190 100 -190 {}
T {EN16} 95 -196 0 1 0.15 0.15 {}
B 5 117.5 -172.5 122.5 -167.5 {name=EN17 dir=out}
L 4 120 -170 100 -170 {}
T {EN17} 95 -176 0 1 0.15 0.15 {}
B 5 117.5 -152.5 122.5 -147.5 {name=EN18 dir=out}
L 4 120 -150 100 -150 {}
T {EN18} 95 -156 0 1 0.15 0.15 {}
B 5 117.5 -132.5 122.5 -127.5 {name=LSB_ANY dir=out}
L 4 120 -130 100 -130 {}
T {LSB_ANY} 95 -136 0 1 0.15 0.15 {}
B 5 117.5 -112.5 122.5 -107.5 {name=CAL0 dir=out}
L 4 120 -110 100 -110 {}
T {CAL0} 95 -116 0 1 0.15 0.15 {}
B 5 117.5 -92.5 122.5 -87.5 {name=CAL1 dir=out}
L 4 120 -90 100 -90 {}
T {CAL1} 95 -96 0 1 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=CAL2 dir=out}
L 4 120 -70 100 -70 {}
T {CAL2} 95 -76 0 1 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=CAL3 dir=out}
L 4 120 -50 100 -50 {}
T {CAL3} 95 -56 0 1 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=CAL4 dir=out}
L 4 120 -30 100 -30 {}
T {CAL4} 95 -36 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=CAL5 dir=out}
L 4 120 -10 100 -10 {}
T {CAL5} 95 -16 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=CAL6 dir=out}
L 4 120 10 100 10 {}
T {CAL6} 95 4 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=CAL7 dir=out}
L 4 120 30 100 30 {}
T {CAL7} 95 24 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=CAL8 dir=out}
L 4 120 50 100 50 {}
T {CAL8} 95 44 0 1 0.15 0.15 {}
B 5 117.5 67.5 122.5 72.5 {name=CAL9 dir=out}
L 4 120 70 100 70 {}
T {CAL9} 95 64 0 1 0.15 0.15 {}
B 5 117.5 87.5 122.5 92.5 {name=CAL10 dir=out}
L 4 120 90 100 90 {}
T {CAL10} 95 84 0 1 0.15 0.15 {}
B 5 117.5 107.5 122.5 112.5 {name=CAL11 dir=out}
L 4 120 110 100 110 {}
T {CAL11} 95 104 0 1 0.15 0.15 {}
B 5 117.5 127.5 122.5 132.5 {name=CAL12 dir=out}
L 4 120 130 100 130 {}
T {CAL12} 95 124 0 1 0.15 0.15 {}
B 5 117.5 147.5 122.5 152.5 {name=CAL13 dir=out}
L 4 120 150 100 150 {}
T {CAL13} 95 144 0 1 0.15 0.15 {}
B 5 117.5 167.5 122.5 172.5 {name=CAL14 dir=out}
L 4 120 170 100 170 {}
T {CAL14} 95 164 0 1 0.15 0.15 {}
B 5 117.5 187.5 122.5 192.5 {name=CALB0 dir=out}
L 4 120 190 100 190 {}
T {CALB0} 95 184 0 1 0.15 0.15 {}
B 5 117.5 207.5 122.5 212.5 {name=CALB1 dir=out}
L 4 120 210 100 210 {}
T {CALB1} 95 204 0 1 0.15 0.15 {}
B 5 117.5 227.5 122.5 232.5 {name=CALB2 dir=out}
L 4 120 230 100 230 {}
T {CALB2} 95 224 0 1 0.15 0.15 {}
B 5 117.5 247.5 122.5 252.5 {name=CALB3 dir=out}
L 4 120 250 100 250 {}
T {CALB3} 95 244 0 1 0.15 0.15 {}
B 5 117.5 267.5 122.5 272.5 {name=CALB4 dir=out}
L 4 120 270 100 270 {}
T {CALB4} 95 264 0 1 0.15 0.15 {}
B 5 117.5 287.5 122.5 292.5 {name=CALB5 dir=out}
L 4 120 290 100 290 {}
T {CALB5} 95 284 0 1 0.15 0.15 {}
B 5 117.5 307.5 122.5 312.5 {name=CALB6 dir=out}
L 4 120 310 100 310 {}
T {CALB6} 95 304 0 1 0.15 0.15 {}
B 5 117.5 327.5 122.5 332.5 {name=CALB7 dir=out}
L 4 120 330 100 330 {}
T {CALB7} 95 324 0 1 0.15 0.15 {}
B 5 117.5 347.5 122.5 352.5 {name=CALB8 dir=out}
L 4 120 350 100 350 {}
T {CALB8} 95 344 0 1 0.15 0.15 {}
B 5 117.5 367.5 122.5 372.5 {name=CALB9 dir=out}
L 4 120 370 100 370 {}
T {CALB9} 95 364 0 1 0.15 0.15 {}
B 5 117.5 387.5 122.5 392.5 {name=CALB10 dir=out}
L 4 120 390 100 390 {}
T {CALB10} 95 384 0 1 0.15 0.15 {}
B 5 117.5 407.5 122.5 412.5 {name=CALB11 dir=out}
L 4 120 410 100 410 {}
T {CALB11} 95 404 0 1 0.15 0.15 {}
B 5 117.5 427.5 122.5 432.5 {name=CALB12 dir=out}
L 4 120 430 100 430 {}
T {CALB12} 95 424 0 1 0.15 0.15 {}
B 5 117.5 447.5 122.5 452.5 {name=CALB13 dir=out}
L 4 120 450 100 450 {}
T {CALB13} 95 444 0 1 0.15 0.15 {}
B 5 117.5 467.5 122.5 472.5 {name=CALB14 dir=out}
L 4 120 470 100 470 {}
T {CALB14} 95 464 0 1 0.15 0.15 {}
B 5 117.5 487.5 122.5 492.5 {name=VDDD dir=inout}
L 4 120 490 100 490 {}
T {VDDD} 95 484 0 1 0.15 0.15 {}
B 5 117.5 507.5 122.5 512.5 {name=VSSD dir=inout}
L 4 120 510 100 510 {}
T {VSSD} 95 504 0 1 0.15 0.15 {}
