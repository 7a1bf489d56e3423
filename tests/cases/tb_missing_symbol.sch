v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Planted fault: an instance of a symbol that does not exist. The runner must stop with an xschem netlist error.} 0 -100 0 0 0.3 0.3 {}
C {beamtrim/no_such_block.sym} 0 0 0 0 {name=x1}
C {devices/vsource.sym} 200 0 0 0 {name=V1 value=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p1 lab=a}
C {devices/lab_pin.sym} 200 30 0 0 {name=p2 lab=GND}
C {devices/code_shown.sym} 0 100 0 0 {name=ctl only_toplevel=false value="
.control
op
let va = v(a)
echo RESULT va $&va V
.endc
"}
