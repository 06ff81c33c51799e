v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -250 100 -250 {}
L 4 -100 250 100 250 {}
L 4 -100 -250 -100 250 {}
L 4 100 -250 100 250 {}
T {@symname} 0 -270 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 255 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -232.5 -117.5 -227.5 {name=CLKC dir=in}
L 4 -120 -230 -100 -230 {}
T {CLKC} -95 -236 0 0 0.15 0.15 {}
B 5 -122.5 -212.5 -117.5 -207.5 {name=SWAP dir=in}
L 4 -120 -210 -100 -210 {}
T {SWAP} -95 -216 0 0 0.15 0.15 {}
B 5 -122.5 -192.5 -117.5 -187.5 {name=CALEN dir=in}
L 4 -120 -190 -100 -190 {}
T {CALEN} -95 -196 0 0 0.15 0.15 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=SDI dir=in}
L 4 -120 -170 -100 -170 {}
T {SDI} -95 -176 0 0 0.15 0.15 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=SCK dir=in}
L 4 -120 -150 -100 -150 {}
T {SCK} -95 -156 0 0 0.15 0.15 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=RSTN dir=in}
L 4 -120 -130 -100 -130 {}
T {RSTN} -95 -136 0 0 0.15 0.15 {}
B 5 117.5 -232.5 122.5 -227.5 {name=VDDA dir=inout}
L 4 120 -230 100 -230 {}
T {VDDA} 95 -236 0 1 0.15 0.15 {}
B 5 117.5 -212.5 122.5 -207.5 {name=VSSA dir=inout}
L 4 120 -210 100 -210 {}
T {VSSA} 95 -216 0 1 0.15 0.15 {}
B 5 117.5 -192.5 122.5 -187.5 {name=VDDD dir=inout}
L 4 120 -190 100 -190 {}
T {VDDD} 95 -196 0 1 0.15 0.15 {}
B 5 117.5 -172.5 122.5 -167.5 {name=VSSD dir=inout}
L 4 120 -170 100 -170 {}
T {VSSD} 95 -176 0 1 0.15 0.15 {}
B 5 117.5 -152.5 122.5 -147.5 {name=VB dir=inout}
L 4 120 -150 100 -150 {}
T {VB} 95 -156 0 1 0.15 0.15 {}
B 5 117.5 -132.5 122.5 -127.5 {name=VCASC dir=inout}
L 4 120 -130 100 -130 {}
T {VCASC} 95 -136 0 1 0.15 0.15 {}
B 5 117.5 -112.5 122.5 -107.5 {name=SENSE dir=inout}
L 4 120 -110 100 -110 {}
T {SENSE} 95 -116 0 1 0.15 0.15 {}
B 5 117.5 -92.5 122.5 -87.5 {name=Q dir=out}
L 4 120 -90 100 -90 {}
T {Q} 95 -96 0 1 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=SDO dir=out}
L 4 120 -70 100 -70 {}
T {SDO} 95 -76 0 1 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=VT0 dir=out}
L 4 120 -50 100 -50 {}
T {VT0} 95 -56 0 1 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=VT1 dir=out}
L 4 120 -30 100 -30 {}
T {VT1} 95 -36 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VT2 dir=out}
L 4 120 -10 100 -10 {}
T {VT2} 95 -16 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=VT3 dir=out}
L 4 120 10 100 10 {}
T {VT3} 95 4 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=VT4 dir=out}
L 4 120 30 100 30 {}
T {VT4} 95 24 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=VT5 dir=out}
L 4 120 50 100 50 {}
T {VT5} 95 44 0 1 0.15 0.15 {}
B 5 117.5 67.5 122.5 72.5 {name=VT6 dir=out}
L 4 120 70 100 70 {}
T {VT6} 95 64 0 1 0.15 0.15 {}
B 5 117.5 87.5 122.5 92.5 {name=VT7 dir=out}
L 4 120 90 100 90 {}
T {VT7} 95 84 0 1 0.15 0.15 {}
B 5 117.5 107.5 122.5 112.5 {name=VT8 dir=out}
L 4 120 110 100 110 {}
T {VT8} 95 104 0 1 0.15 0.15 {}
B 5 117.5 127.5 122.5 132.5 {name=VT9 dir=out}
L 4 120 130 100 130 {}
T {VT9} 95 124 0 1 0.15 0.15 {}
B 5 117.5 147.5 122.5 152.5 {name=VT10 dir=out}
L 4 120 150 100 150 {}
T {VT10} 95 144 0 1 0.15 0.15 {}
B 5 117.5 167.5 122.5 172.5 {name=VT11 dir=out}
L 4 120 170 100 170 {}
T {VT11} 95 164 0 1 0.15 0.15 {}
B 5 117.5 187.5 122.5 192.5 {name=VT12 dir=out}
L 4 120 190 100 190 {}
T {VT12} 95 184 0 1 0.15 0.15 {}
B 5 117.5 207.5 122.5 212.5 {name=VT13 dir=out}
L 4 120 210 100 210 {}
T {VT13} 95 204 0 1 0.15 0.15 {}
B 5 117.5 227.5 122.5 232.5 {name=VT14 dir=out}
L 4 120 230 100 230 {}
T {VT14} 95 224 0 1 0.15 0.15 {}
