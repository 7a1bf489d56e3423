v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=IBIAS dir=in}
T {IBIAS} -75 -107 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=D0 dir=in}
T {D0} -75 -87 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=D1 dir=in}
T {D1} -75 -67 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D2 dir=in}
T {D2} -75 -47 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D3 dir=in}
T {D3} -75 -27 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D4 dir=in}
T {D4} -75 -7 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=D5 dir=in}
T {D5} -75 13 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=D6 dir=in}
T {D6} -75 33 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=D7 dir=in}
T {D7} -75 53 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
T {OUT} 75 -47 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=DUMP dir=inout}
T {DUMP} 75 33 0 1 0.2 0.2 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
T {VDD} 5 -117 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VSS} 5 103 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.25 0.25 {}
T {@name} 20 -145 0 0 0.2 0.2 {}
T {sinks LSB x code from OUT;
IBIAS = 8 LSB in} -30 10 0 0 0.15 0.15 {}
