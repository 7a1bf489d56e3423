v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Planted fault: every promised figure is printed, and one more RESULT line has lost its unit (not one figure). The runner must stop on it.} 0 -100 0 0 0.3 0.3 {}
C {devices/vsource.sym} 0 0 0 0 {name=V1 value=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p1 lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=p2 lab=GND}
C {devices/res.sym} 100 0 0 0 {name=R1 value=1k m=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=p3 lab=a}
C {devices/lab_pin.sym} 100 30 0 0 {name=p4 lab=b}
C {devices/res.sym} 200 0 0 0 {name=R2 value=1k m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p5 lab=b}
C {devices/lab_pin.sym} 200 30 0 0 {name=p6 lab=GND}
C {devices/code_shown.sym} 0 100 0 0 {name=ctl only_toplevel=false value="
.control
op
let vb = v(b)
let vhalf = vb / 2
echo RESULT vb $&vb V
echo RESULT vb_half $&vhalf
.endc
"}
