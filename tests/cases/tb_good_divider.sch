v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Runner self-test: a divider that must give v(b) = 0.5 V at every corner, with the placeholders filled; the
bench's own default supply (9 V) must give way to the corner's.} 0 -100 0 0 0.3 0.3 {}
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
.param vdd=9
VS s 0 \{vdd\}
RS s 0 1k
.control
op
let vb = v(b)
echo RESULT vb $&vb V
echo RESULT seed __SEED__ n
echo RESULT temp __TEMP__ C
let vs = v(s)
echo RESULT supply $&vs V
.endc
"}
