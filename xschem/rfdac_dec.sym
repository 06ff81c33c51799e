v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -230 100 -230 {}
L 4 -100 230 100 230 {}
L 4 -100 -230 -100 230 {}
L 4 100 -230 100 230 {}
T {@symname} 0 -250 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 235 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -212.5 -117.5 -207.5 {name=D0 dir=in}
L 4 -120 -210 -100 -210 {}
T {D0} -95 -216 0 0 0.15 0.15 {}
B 5 -122.5 -192.5 -117.5 -187.5 {name=D1 dir=in}
L 4 -120 -190 -100 -190 {}
T {D1} -95 -196 0 0 0.15 0.15 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=D2 dir=in}
L 4 -120 -170 -100 -170 {}
T {D2} -95 -176 0 0 0.15 0.15 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=D3 dir=in}
L 4 -120 -150 -100 -150 {}
T {D3} -95 -156 0 0 0.15 0.15 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=D4 dir=in}
L 4 -120 -130 -100 -130 {}
T {D4} -95 -136 0 0 0.15 0.15 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=D5 dir=in}
L 4 -120 -110 -100 -110 {}
T {D5} -95 -116 0 0 0.15 0.15 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=D6 dir=in}
L 4 -120 -90 -100 -90 {}
T {D6} -95 -96 0 0 0.15 0.15 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=D7 dir=in}
L 4 -120 -70 -100 -70 {}
T {D7} -95 -76 0 0 0.15 0.15 {}
B 5 117.5 -212.5 122.5 -207.5 {name=EN0 dir=out}
L 4 120 -210 100 -210 {}
T {EN0} 95 -216 0 1 0.15 0.15 {}
B 5 117.5 -192.5 122.5 -187.5 {name=EN1 dir=out}
L 4 120 -190 100 -190 {}
T {EN1} 95 -196 0 1 0.15 0.15 {}
B 5 117.5 -172.5 122.5 -167.5 {name=EN2 dir=out}
L 4 120 -170 100 -170 {}
T {EN2} 95 -176 0 1 0.15 0.15 {}
B 5 117.5 -152.5 122.5 -147.5 {name=EN3 dir=out}
L 4 120 -150 100 -150 {}
T {EN3} 95 -156 0 1 0.15 0.15 {}
B 5 117.5 -132.5 122.5 -127.5 {name=EN4 dir=out}
L 4 120 -130 100 -130 {}
T {EN4} 95 -136 0 1 0.15 0.15 {}
B 5 117.5 -112.5 122.5 -107.5 {name=EN5 dir=out}
L 4 120 -110 100 -110 {}
T {EN5} 95 -116 0 1 0.15 0.15 {}
B 5 117.5 -92.5 122.5 -87.5 {name=EN6 dir=out}
L 4 120 -90 100 -90 {}
T {EN6} 95 -96 0 1 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=EN7 dir=out}
L 4 120 -70 100 -70 {}
T {EN7} 95 -76 0 1 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=EN8 dir=out}
L 4 120 -50 100 -50 {}
T {EN8} 95 -56 0 1 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=EN9 dir=out}
L 4 120 -30 100 -30 {}
T {EN9} 95 -36 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=EN10 dir=out}
L 4 120 -10 100 -10 {}
T {EN10} 95 -16 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=EN11 dir=out}
L 4 120 10 100 10 {}
T {EN11} 95 4 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=EN12 dir=out}
L 4 120 30 100 30 {}
T {EN12} 95 24 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=EN13 dir=out}
L 4 120 50 100 50 {}
T {EN13} 95 44 0 1 0.15 0.15 {}
B 5 117.5 67.5 122.5 72.5 {name=EN14 dir=out}
L 4 120 70 100 70 {}
T {EN14} 95 64 0 1 0.15 0.15 {}
B 5 117.5 87.5 122.5 92.5 {name=EN15 dir=out}
L 4 120 90 100 90 {}
T {EN15} 95 84 0 1 0.15 0.15 {}
B 5 117.5 107.5 122.5 112.5 {name=EN16 dir=out}
L 4 120 110 100 110 {}
T {EN16} 95 104 0 1 0.15 0.15 {}
B 5 117.5 127.5 122.5 132.5 {name=EN17 dir=out}
L 4 120 130 100 130 {}
T {EN17} 95 124 0 1 0.15 0.15 {}
B 5 117.5 147.5 122.5 152.5 {name=EN18 dir=out}
L 4 120 150 100 150 {}
T {EN18} 95 144 0 1 0.15 0.15 {}
B 5 117.5 167.5 122.5 172.5 {name=LSB_ANY dir=out}
L 4 120 170 100 170 {}
T {LSB_ANY} 95 164 0 1 0.15 0.15 {}
B 5 117.5 187.5 122.5 192.5 {name=VDDD dir=inout}
L 4 120 190 100 190 {}
T {VDDD} 95 184 0 1 0.15 0.15 {}
B 5 117.5 207.5 122.5 212.5 {name=VSSD dir=inout}
L 4 120 210 100 210 {}
T {VSSD} 95 204 0 1 0.15 0.15 {}
