v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 -100 200 100 200 {}
L 4 -100 -200 -100 200 {}
L 4 100 -200 100 200 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=D11 dir=in}
B 5 -122.5 -162.5 -117.5 -157.5 {name=D10 dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=D9 dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=D8 dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=D7 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=D6 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=D5 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=D4 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D3 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=D2 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=D1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=D0 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=MID dir=in}
B 5 117.5 -182.5 122.5 -177.5 {name=VREFP dir=inout}
B 5 117.5 -162.5 122.5 -157.5 {name=VCM dir=inout}
B 5 117.5 -142.5 122.5 -137.5 {name=VREFN dir=inout}
B 5 117.5 -122.5 122.5 -117.5 {name=U0 dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=U1 dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=U2 dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=U3 dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=U4 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=U5 dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=U6 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=U7 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=U8 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=U9 dir=out}
B 5 117.5 77.5 122.5 82.5 {name=U10 dir=out}
B 5 117.5 97.5 122.5 102.5 {name=U11 dir=out}
B 5 117.5 117.5 122.5 122.5 {name=U12 dir=out}
B 5 117.5 137.5 122.5 142.5 {name=U13 dir=out}
B 5 117.5 157.5 122.5 162.5 {name=U14 dir=out}
B 5 117.5 177.5 122.5 182.5 {name=U15 dir=out}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
L 7 -120 -180 -100 -180 {}
T {D11} -95 -186 0 0 0.2 0.2 {}
L 7 -120 -160 -100 -160 {}
T {D10} -95 -166 0 0 0.2 0.2 {}
L 7 -120 -140 -100 -140 {}
T {D9} -95 -146 0 0 0.2 0.2 {}
L 7 -120 -120 -100 -120 {}
T {D8} -95 -126 0 0 0.2 0.2 {}
L 7 -120 -100 -100 -100 {}
T {D7} -95 -106 0 0 0.2 0.2 {}
L 7 -120 -80 -100 -80 {}
T {D6} -95 -86 0 0 0.2 0.2 {}
L 7 -120 -60 -100 -60 {}
T {D5} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
T {D4} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
T {D3} -95 -26 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
T {D2} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
T {D1} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
T {D0} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
T {MID} -95 54 0 0 0.2 0.2 {}
L 7 100 -180 120 -180 {}
T {VREFP} 95 -186 0 1 0.2 0.2 {}
L 7 100 -160 120 -160 {}
T {VCM} 95 -166 0 1 0.2 0.2 {}
L 7 100 -140 120 -140 {}
T {VREFN} 95 -146 0 1 0.2 0.2 {}
L 7 100 -120 120 -120 {}
T {U0} 95 -126 0 1 0.2 0.2 {}
L 7 100 -100 120 -100 {}
T {U1} 95 -106 0 1 0.2 0.2 {}
L 7 100 -80 120 -80 {}
T {U2} 95 -86 0 1 0.2 0.2 {}
L 7 100 -60 120 -60 {}
T {U3} 95 -66 0 1 0.2 0.2 {}
L 7 100 -40 120 -40 {}
T {U4} 95 -46 0 1 0.2 0.2 {}
L 7 100 -20 120 -20 {}
T {U5} 95 -26 0 1 0.2 0.2 {}
L 7 100 0 120 0 {}
T {U6} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
T {U7} 95 14 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
T {U8} 95 34 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
T {U9} 95 54 0 1 0.2 0.2 {}
L 7 100 80 120 80 {}
T {U10} 95 74 0 1 0.2 0.2 {}
L 7 100 100 120 100 {}
T {U11} 95 94 0 1 0.2 0.2 {}
L 7 100 120 120 120 {}
T {U12} 95 114 0 1 0.2 0.2 {}
L 7 100 140 120 140 {}
T {U13} 95 134 0 1 0.2 0.2 {}
L 7 100 160 120 160 {}
T {U14} 95 154 0 1 0.2 0.2 {}
L 7 100 180 120 180 {}
T {U15} 95 174 0 1 0.2 0.2 {}
L 7 0 -220 0 -200 {}
T {VDD} 5 -196 0 0 0.2 0.2 {}
L 7 0 220 0 200 {}
T {VSS} 5 184 0 0 0.2 0.2 {}
T {@symname} -60 160 0 0 0.3 0.3 {}
T {@name} 105 -225 0 0 0.2 0.2 {}
