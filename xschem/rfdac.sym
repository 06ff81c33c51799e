v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 -100 130 100 130 {}
L 4 -100 -130 -100 130 {}
L 4 100 -130 100 130 {}
T {@symname} 0 -150 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 135 0 0 0.2 0.2 {hcenter=true}
T {pins: LOP LON CLK SIGN D7 D6 D5 D4 D3 D2 D1 D0 VDDA VSSA VDDD VSSD IREF OUTP OUTN} -100 155 0 0 0.15 0.15 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=LOP dir=in}
L 4 -120 -110 -100 -110 {}
T {LOP} -95 -116 0 0 0.15 0.15 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=LON dir=in}
L 4 -120 -90 -100 -90 {}
T {LON} -95 -96 0 0 0.15 0.15 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=CLK dir=in}
L 4 -120 -70 -100 -70 {}
T {CLK} -95 -76 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=SIGN dir=in}
L 4 -120 -50 -100 -50 {}
T {SIGN} -95 -56 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=D7 dir=in}
L 4 -120 -30 -100 -30 {}
T {D7} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=D6 dir=in}
L 4 -120 -10 -100 -10 {}
T {D6} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=D5 dir=in}
L 4 -120 10 -100 10 {}
T {D5} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=D4 dir=in}
L 4 -120 30 -100 30 {}
T {D4} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=D3 dir=in}
L 4 -120 50 -100 50 {}
T {D3} -95 44 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=D2 dir=in}
L 4 -120 70 -100 70 {}
T {D2} -95 64 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=D1 dir=in}
L 4 -120 90 -100 90 {}
T {D1} -95 84 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=D0 dir=in}
L 4 -120 110 -100 110 {}
T {D0} -95 104 0 0 0.15 0.15 {}
B 5 117.5 -112.5 122.5 -107.5 {name=VDDA dir=inout}
L 4 120 -110 100 -110 {}
T {VDDA} 95 -116 0 1 0.15 0.15 {}
B 5 117.5 -92.5 122.5 -87.5 {name=VSSA dir=inout}
L 4 120 -90 100 -90 {}
T {VSSA} 95 -96 0 1 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=VDDD dir=inout}
L 4 120 -70 100 -70 {}
T {VDDD} 95 -76 0 1 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=VSSD dir=inout}
L 4 120 -50 100 -50 {}
T {VSSD} 95 -56 0 1 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=IREF dir=inout}
L 4 120 -30 100 -30 {}
T {IREF} 95 -36 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=OUTP dir=inout}
L 4 120 -10 100 -10 {}
T {OUTP} 95 -16 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=OUTN dir=inout}
L 4 120 10 100 10 {}
T {OUTN} 95 4 0 1 0.15 0.15 {}
