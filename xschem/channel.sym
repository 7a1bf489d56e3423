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
L 4 100 -20 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IN dir=inout}
T {IN} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=CAL dir=in}
T {CAL} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IREF dir=in}
T {IREF} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=RF25 dir=in}
T {RF25} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=S0 dir=in}
T {S0} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=S1 dir=in}
T {S1} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=S2 dir=in}
T {S2} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=AP dir=inout}
T {AP} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=AN dir=inout}
T {AN} -95 154 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=DOUT dir=out}
T {DOUT} 95 -6 0 1 0.2 0.2 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} 5 -18 0 0 0.2 0.2 {}
L 4 0 200 0 220 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
T {VSS} 5 186 0 0 0.2 0.2 {}
T {@symname} -40 90 0 0 0.25 0.25 {}
T {@name} -40 110 0 0 0.2 0.2 {}
