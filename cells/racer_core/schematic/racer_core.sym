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
B 5 117.5 -102.5 122.5 -97.5 {name=VX dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDAC dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=VFB dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=PR dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=PS dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VREFP dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VCM dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VREFN dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=S1P dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=S1M dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=S1N dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=S2P dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=S2M dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=S2N dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=S3 dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 7 100 -100 120 -100 {}
T {VX} 95 -106 0 1 0.2 0.2 {}
L 7 -120 -100 -100 -100 {}
T {VDAC} -95 -106 0 0 0.2 0.2 {}
L 7 100 -80 120 -80 {}
T {VFB} 95 -86 0 1 0.2 0.2 {}
L 7 100 -60 120 -60 {}
T {PR} 95 -66 0 1 0.2 0.2 {}
L 7 100 -40 120 -40 {}
T {PS} 95 -46 0 1 0.2 0.2 {}
L 7 -120 -80 -100 -80 {}
T {VREFP} -95 -86 0 0 0.2 0.2 {}
L 7 -120 -60 -100 -60 {}
T {VCM} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
T {VREFN} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
T {S1P} -95 -26 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
T {S1M} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
T {S1N} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
T {S2P} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
T {S2M} -95 54 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
T {S2N} -95 74 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
T {S3} -95 94 0 0 0.2 0.2 {}
L 7 0 -140 0 -120 {}
T {VDD} 5 -116 0 0 0.2 0.2 {}
L 7 0 140 0 120 {}
T {VSS} 5 104 0 0 0.2 0.2 {}
T {@symname} -60 80 0 0 0.3 0.3 {}
T {@name} 105 -145 0 0 0.2 0.2 {}
