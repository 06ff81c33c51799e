v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
T {@symname} 0 -140 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 125 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VB dir=in}
L 4 -120 -100 -100 -100 {}
T {VB} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VCASC dir=in}
L 4 -120 -80 -100 -80 {}
T {VCASC} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=LOP dir=in}
L 4 -120 -60 -100 -60 {}
T {LOP} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=LON dir=in}
L 4 -120 -40 -100 -40 {}
T {LON} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SELP dir=in}
L 4 -120 -20 -100 -20 {}
T {SELP} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=SELPB dir=in}
L 4 -120 0 -100 0 {}
T {SELPB} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SELN dir=in}
L 4 -120 20 -100 20 {}
T {SELN} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=SELNB dir=in}
L 4 -120 40 -100 40 {}
T {SELNB} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VT dir=in}
L 4 -120 60 -100 60 {}
T {VT} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=CAL dir=in}
L 4 -120 80 -100 80 {}
T {CAL} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=CALB dir=in}
L 4 -120 100 -100 100 {}
T {CALB} -95 94 0 0 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=VDDA dir=inout}
L 4 120 -100 100 -100 {}
T {VDDA} 95 -106 0 1 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=VSSA dir=inout}
L 4 120 -80 100 -80 {}
T {VSSA} 95 -86 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTP dir=inout}
L 4 120 -60 100 -60 {}
T {OUTP} 95 -66 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTN dir=inout}
L 4 120 -40 100 -40 {}
T {OUTN} 95 -46 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=SENSE dir=inout}
L 4 120 -20 100 -20 {}
T {SENSE} 95 -26 0 1 0.15 0.15 {}
