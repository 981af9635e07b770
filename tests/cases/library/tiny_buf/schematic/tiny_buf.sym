v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 20 100 20 {}
L 4 -100 -20 -100 20 {}
L 4 100 -20 100 20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=A dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
L 7 -120 0 -100 0 {}
T {A} -95 -6 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
T {Y} 95 -6 0 1 0.2 0.2 {}
L 7 0 -40 0 -20 {}
T {VDD} 5 -16 0 0 0.2 0.2 {}
L 7 0 40 0 20 {}
T {VSS} 5 4 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 105 -45 0 0 0.2 0.2 {}
