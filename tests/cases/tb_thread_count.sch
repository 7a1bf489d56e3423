v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Runner self-test: one thread a ngspice run. After an op of a BSIM4 device ngspice's OpenMP pool stays up, so the
process's thread count (/proc, read by tests/cases/ngspice_threads.sh from the run folder build/sim/BENCH/TAG) is
the count the .spiceinit gave: 1 with the runner's `set num_threads=1`, 2 (ngspice's own default) without it.} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 lab=dn}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=dn}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=GND}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=GND}
C {devices/vsource.sym} -120 40 0 0 {name=VDN value=0.9}
C {devices/lab_pin.sym} -120 10 0 0 {name=p5 lab=dn}
C {devices/lab_pin.sym} -120 70 0 0 {name=p6 lab=GND}
C {devices/code_shown.sym} 0 150 0 0 {name=ctl only_toplevel=false value="
.control
op
shell sh ../../../../tests/cases/ngspice_threads.sh
.endc
"}
