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
L 4 100 -20 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IN dir=inout}
T {IN} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=RF25 dir=in}
T {RF25} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=NB dir=in}
T {NB} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PB dir=in}
T {PB} -95 54 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
T {OUT} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=VREF dir=out}
T {VREF} 95 14 0 1 0.2 0.2 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} 5 -18 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VSS} 5 86 0 0 0.2 0.2 {}
T {@symname} -40 40 0 0 0.25 0.25 {}
T {@name} -40 60 0 0 0.2 0.2 {}
