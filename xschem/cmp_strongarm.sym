v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -32.5 -117.5 -27.5 {name=CLK dir=in}
L 4 -120 -30 -100 -30 {}
T {CLK} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=INP dir=in}
L 4 -120 -10 -100 -10 {}
T {INP} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=INN dir=in}
L 4 -120 10 -100 10 {}
T {INN} -95 4 0 0 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=VDDA dir=inout}
L 4 120 -30 100 -30 {}
T {VDDA} 95 -36 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VSSA dir=inout}
L 4 120 -10 100 -10 {}
T {VSSA} 95 -16 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=Q dir=out}
L 4 120 10 100 10 {}
T {Q} 95 4 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=QB dir=out}
L 4 120 30 100 30 {}
T {QB} 95 24 0 1 0.15 0.15 {}
