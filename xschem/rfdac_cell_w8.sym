v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
T {@symname} 0 -110 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VB dir=in}
L 4 -120 -70 -100 -70 {}
T {VB} -95 -76 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VCASC dir=in}
L 4 -120 -50 -100 -50 {}
T {VCASC} -95 -56 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=LOP dir=in}
L 4 -120 -30 -100 -30 {}
T {LOP} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=LON dir=in}
L 4 -120 -10 -100 -10 {}
T {LON} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=SELP dir=in}
L 4 -120 10 -100 10 {}
T {SELP} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=SELPB dir=in}
L 4 -120 30 -100 30 {}
T {SELPB} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=SELN dir=in}
L 4 -120 50 -100 50 {}
T {SELN} -95 44 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=SELNB dir=in}
L 4 -120 70 -100 70 {}
T {SELNB} -95 64 0 0 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=VDDA dir=inout}
L 4 120 -70 100 -70 {}
T {VDDA} 95 -76 0 1 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=VSSA dir=inout}
L 4 120 -50 100 -50 {}
T {VSSA} 95 -56 0 1 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=OUTP dir=inout}
L 4 120 -30 100 -30 {}
T {OUTP} 95 -36 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=OUTN dir=inout}
L 4 120 -10 100 -10 {}
T {OUTN} 95 -16 0 1 0.15 0.15 {}
