v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -570 100 -570 {}
L 4 -100 570 100 570 {}
L 4 -100 -570 -100 570 {}
L 4 100 -570 100 570 {}
T {@symname} 0 -590 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 575 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -552.5 -117.5 -547.5 {name=D0 dir=in}
L 4 -120 -550 -100 -550 {}
T {D0} -95 -556 0 0 0.15 0.15 {}
B 5 -122.5 -532.5 -117.5 -527.5 {name=D1 dir=in}
L 4 -120 -530 -100 -530 {}
T {D1} -95 -536 0 0 0.15 0.15 {}
B 5 -122.5 -512.5 -117.5 -507.5 {name=D2 dir=in}
L 4 -120 -510 -100 -510 {}
T {D2} -95 -516 0 0 0.15 0.15 {}
B 5 -122.5 -492.5 -117.5 -487.5 {name=D3 dir=in}
L 4 -120 -490 -100 -490 {}
T {D3} -95 -496 0 0 0.15 0.15 {}
B 5 -122.5 -472.5 -117.5 -467.5 {name=D4 dir=in}
L 4 -120 -470 -100 -470 {}
T {D4} -95 -476 0 0 0.15 0.15 {}
B 5 -122.5 -452.5 -117.5 -447.5 {name=D5 dir=in}
L 4 -120 -450 -100 -450 {}
T {D5} -95 -456 0 0 0.15 0.15 {}
B 5 -122.5 -432.5 -117.5 -427.5 {name=D6 dir=in}
L 4 -120 -430 -100 -430 {}
T {D6} -95 -436 0 0 0.15 0.15 {}
B 5 -122.5 -412.5 -117.5 -407.5 {name=D7 dir=in}
L 4 -120 -410 -100 -410 {}
T {D7} -95 -416 0 0 0.15 0.15 {}
B 5 -122.5 -392.5 -117.5 -387.5 {name=SIGN dir=in}
L 4 -120 -390 -100 -390 {}
T {SIGN} -95 -396 0 0 0.15 0.15 {}
B 5 117.5 -552.5 122.5 -547.5 {name=SELP0 dir=out}
L 4 120 -550 100 -550 {}
T {SELP0} 95 -556 0 1 0.15 0.15 {}
B 5 117.5 -532.5 122.5 -527.5 {name=SELP1 dir=out}
L 4 120 -530 100 -530 {}
T {SELP1} 95 -536 0 1 0.15 0.15 {}
B 5 117.5 -512.5 122.5 -507.5 {name=SELP2 dir=out}
L 4 120 -510 100 -510 {}
T {SELP2} 95 -516 0 1 0.15 0.15 {}
B 5 117.5 -492.5 122.5 -487.5 {name=SELP3 dir=out}
L 4 120 -490 100 -490 {}
T {SELP3} 95 -496 0 1 0.15 0.15 {}
B 5 117.5 -472.5 122.5 -467.5 {name=SELP4 dir=out}
L 4 120 -470 100 -470 {}
T {SELP4} 95 -476 0 1 0.15 0.15 {}
B 5 117.5 -452.5 122.5 -447.5 {name=SELP5 dir=out}
L 4 120 -450 100 -450 {}
T {SELP5} 95 -456 0 1 0.15 0.15 {}
B 5 117.5 -432.5 122.5 -427.5 {name=SELP6 dir=out}
L 4 120 -430 100 -430 {}
T {SELP6} 95 -436 0 1 0.15 0.15 {}
B 5 117.5 -412.5 122.5 -407.5 {name=SELP7 dir=out}
L 4 120 -410 100 -410 {}
T {SELP7} 95 -416 0 1 0.15 0.15 {}
B 5 117.5 -392.5 122.5 -387.5 {name=SELP8 dir=out}
L 4 120 -390 100 -390 {}
T {SELP8} 95 -396 0 1 0.15 0.15 {}
B 5 117.5 -372.5 122.5 -367.5 {name=SELP9 dir=out}
L 4 120 -370 100 -370 {}
T {SELP9} 95 -376 0 1 0.15 0.15 {}
B 5 117.5 -352.5 122.5 -347.5 {name=SELP10 dir=out}
L 4 120 -350 100 -350 {}
T {SELP10} 95 -356 0 1 0.15 0.15 {}
B 5 117.5 -332.5 122.5 -327.5 {name=SELP11 dir=out}
L 4 120 -330 100 -330 {}
T {SELP11} 95 -336 0 1 0.15 0.15 {}
B 5 117.5 -312.5 122.5 -307.5 {name=SELP12 dir=out}
L 4 120 -310 100 -310 {}
T {SELP12} 95 -316 0 1 0.15 0.15 {}
B 5 117.5 -292.5 122.5 -287.5 {name=SELP13 dir=out}
L 4 120 -290 100 -290 {}
T {SELP13} 95 -296 0 1 0.15 0.15 {}
B 5 117.5 -272.5 122.5 -267.5 {name=SELP14 dir=out}
L 4 120 -270 100 -270 {}
T {SELP14} 95 -276 0 1 0.15 0.15 {}
B 5 117.5 -252.5 122.5 -247.5 {name=SELP15 dir=out}
L 4 120 -250 100 -250 {}
T {SELP15} 95 -256 0 1 0.15 0.15 {}
B 5 117.5 -232.5 122.5 -227.5 {name=SELP16 dir=out}
L 4 120 -230 100 -230 {}
T {SELP16} 95 -236 0 1 0.15 0.15 {}
B 5 117.5 -212.5 122.5 -207.5 {name=SELP17 dir=out}
L 4 120 -210 100 -210 {}
T {SELP17} 95 -216 0 1 0.15 0.15 {}
B 5 117.5 -192.5 122.5 -187.5 {name=SELP18 dir=out}
L 4 120 -190 100 -190 {}
T {SELP18} 95 -196 0 1 0.15 0.15 {}
B 5 117.5 -172.5 122.5 -167.5 {name=SELN0 dir=out}
L 4 120 -170 100 -170 {}
T {SELN0} 95 -176 0 1 0.15 0.15 {}
B 5 117.5 -152.5 122.5 -147.5 {name=SELN1 dir=out}
L 4 120 -150 100 -150 {}
T {SELN1} 95 -156 0 1 0.15 0.15 {}
B 5 117.5 -132.5 122.5 -127.5 {name=SELN2 dir=out}
L 4 120 -130 100 -130 {}
T {SELN2} 95 -136 0 1 0.15 0.15 {}
B 5 117.5 -112.5 122.5 -107.5 {name=SELN3 dir=out}
L 4 120 -110 100 -110 {}
T {SELN3} 95 -116 0 1 0.15 0.15 {}
B 5 117.5 -92.5 122.5 -87.5 {name=SELN4 dir=out}
L 4 120 -90 100 -90 {}
T {SELN4} 95 -96 0 1 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=SELN5 dir=out}
L 4 120 -70 100 -70 {}
T {SELN5} 95 -76 0 1 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=SELN6 dir=out}
L 4 120 -50 100 -50 {}
T {SELN6} 95 -56 0 1 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=SELN7 dir=out}
L 4 120 -30 100 -30 {}
T {SELN7} 95 -36 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=SELN8 dir=out}
L 4 120 -10 100 -10 {}
T {SELN8} 95 -16 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=SELN9 dir=out}
L 4 120 10 100 10 {}
T {SELN9} 95 4 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=SELN10 dir=out}
L 4 120 30 100 30 {}
T {SELN10} 95 24 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=SELN11 dir=out}
L 4 120 50 100 50 {}
T {SELN11} 95 44 0 1 0.15 0.15 {}
B 5 117.5 67.5 122.5 72.5 {name=SELN12 dir=out}
L 4 120 70 100 70 {}
T {SELN12} 95 64 0 1 0.15 0.15 {}
B 5 117.5 87.5 122.5 92.5 {name=SELN13 dir=out}
L 4 120 90 100 90 {}
T {SELN13} 95 84 0 1 0.15 0.15 {}
B 5 117.5 107.5 122.5 112.5 {name=SELN14 dir=out}
L 4 120 110 100 110 {}
T {SELN14} 95 104 0 1 0.15 0.15 {}
B 5 117.5 127.5 122.5 132.5 {name=SELN15 dir=out}
L 4 120 130 100 130 {}
T {SELN15} 95 124 0 1 0.15 0.15 {}
B 5 117.5 147.5 122.5 152.5 {name=SELN16 dir=out}
L 4 120 150 100 150 {}
T {SELN16} 95 144 0 1 0.15 0.15 {}
B 5 117.5 167.5 122.5 172.5 {name=SELN17 dir=out}
L 4 120 170 100 170 {}
T {SELN17} 95 164 0 1 0.15 0.15 {}
B 5 117.5 187.5 122.5 192.5 {name=SELN18 dir=out}
L 4 120 190 100 190 {}
T {SELN18} 95 184 0 1 0.15 0.15 {}
B 5 117.5 207.5 122.5 212.5 {name=LOEN0 dir=out}
L 4 120 210 100 210 {}
T {LOEN0} 95 204 0 1 0.15 0.15 {}
B 5 117.5 227.5 122.5 232.5 {name=LOEN1 dir=out}
L 4 120 230 100 230 {}
T {LOEN1} 95 224 0 1 0.15 0.15 {}
B 5 117.5 247.5 122.5 252.5 {name=LOEN2 dir=out}
L 4 120 250 100 250 {}
T {LOEN2} 95 244 0 1 0.15 0.15 {}
B 5 117.5 267.5 122.5 272.5 {name=LOEN3 dir=out}
L 4 120 270 100 270 {}
T {LOEN3} 95 264 0 1 0.15 0.15 {}
B 5 117.5 287.5 122.5 292.5 {name=LOEN4 dir=out}
L 4 120 290 100 290 {}
T {LOEN4} 95 284 0 1 0.15 0.15 {}
B 5 117.5 307.5 122.5 312.5 {name=LOEN5 dir=out}
L 4 120 310 100 310 {}
T {LOEN5} 95 304 0 1 0.15 0.15 {}
B 5 117.5 327.5 122.5 332.5 {name=LOEN6 dir=out}
L 4 120 330 100 330 {}
T {LOEN6} 95 324 0 1 0.15 0.15 {}
B 5 117.5 347.5 122.5 352.5 {name=LOEN7 dir=out}
L 4 120 350 100 350 {}
T {LOEN7} 95 344 0 1 0.15 0.15 {}
B 5 117.5 367.5 122.5 372.5 {name=LOEN8 dir=out}
L 4 120 370 100 370 {}
T {LOEN8} 95 364 0 1 0.15 0.15 {}
B 5 117.5 387.5 122.5 392.5 {name=LOEN9 dir=out}
L 4 120 390 100 390 {}
T {LOEN9} 95 384 0 1 0.15 0.15 {}
B 5 117.5 407.5 122.5 412.5 {name=LOEN10 dir=out}
L 4 120 410 100 410 {}
T {LOEN10} 95 404 0 1 0.15 0.15 {}
B 5 117.5 427.5 122.5 432.5 {name=LOEN11 dir=out}
L 4 120 430 100 430 {}
T {LOEN11} 95 424 0 1 0.15 0.15 {}
B 5 117.5 447.5 122.5 452.5 {name=LOEN12 dir=out}
L 4 120 450 100 450 {}
T {LOEN12} 95 444 0 1 0.15 0.15 {}
B 5 117.5 467.5 122.5 472.5 {name=LOEN13 dir=out}
L 4 120 470 100 470 {}
T {LOEN13} 95 464 0 1 0.15 0.15 {}
B 5 117.5 487.5 122.5 492.5 {name=LOEN14 dir=out}
L 4 120 490 100 490 {}
T {LOEN14} 95 484 0 1 0.15 0.15 {}
B 5 117.5 507.5 122.5 512.5 {name=LOEN15 dir=out}
L 4 120 510 100 510 {}
T {LOEN15} 95 504 0 1 0.15 0.15 {}
B 5 117.5 527.5 122.5 532.5 {name=VDDD dir=inout}
L 4 120 530 100 530 {}
T {VDDD} 95 524 0 1 0.15 0.15 {}
B 5 117.5 547.5 122.5 552.5 {name=VSSD dir=inout}
L 4 120 550 100 550 {}
T {VSSD} 95 544 0 1 0.15 0.15 {}
