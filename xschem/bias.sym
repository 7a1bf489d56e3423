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
L 4 100 -20 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IREF dir=in}
T {IREF} -95 -6 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=NB dir=out}
T {NB} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=PB dir=out}
T {PB} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=IDISC dir=out}
T {IDISC} 95 34 0 1 0.2 0.2 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} 5 -18 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} 5 66 0 0 0.2 0.2 {}
T {@symname} -40 30 0 0 0.25 0.25 {}
T {@name} -40 50 0 0 0.2 0.2 {}
