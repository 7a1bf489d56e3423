v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Planted fault: two runs of a figure with two cases (vcase:lo, vcase:hi); the second run forgets vcase:hi. The runner must name it.} 0 -100 0 0 0.3 0.3 {}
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
let va = v(a)
let run = 0
repeat 2
echo RESULT vcase:lo $&vb V $&run
if run eq 0
echo RESULT vcase:hi $&va V $&run
end
let run = run + 1
end
.endc
"}
