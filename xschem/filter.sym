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
L 4 100 -20 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=AP dir=inout}
T {AP} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=AN dir=inout}
T {AN} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=S0 dir=in}
T {S0} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=S1 dir=in}
T {S1} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=S2 dir=in}
T {S2} -95 74 0 0 0.2 0.2 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} 5 -18 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VSS} 5 106 0 0 0.2 0.2 {}
T {@symname} -40 50 0 0 0.25 0.25 {}
T {@name} -40 70 0 0 0.2 0.2 {}
