v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switchable RC filter: binary-weighted accumulation-mode PMOS capacitors (gate on the booster output, n-well and
source/drain on a node that an NMOS switch grounds) on both booster outputs, code bits S0..S2. With the switch open the
n-well is held only by a long keeper (0.42/10 um, a few hundred kOhm), so an unused capacitor leaves little on the signal
node and no node floats. The keeper is not 0.42/20: that size has no DC solution in the kit's ss model at -40 C. With the booster loads
they set the filter pole: C0 (always on) sets code 0 at about 5 ns, the binary steps reach 9 ns at code 7.} 0 -140 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=AP}
C {devices/iopin.sym} -200 120 0 0 {name=p3 lab=AN}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=S0}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=S1}
C {devices/ipin.sym} -200 240 0 0 {name=p6 lab=S2}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=C0P L=3.4 W=8.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l118 lab=AP}
C {devices/lab_pin.sym} 20 70 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=C0N L=3.4 W=8.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 180 100 0 0 {name=l122 lab=AN}
C {devices/lab_pin.sym} 220 70 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=C1P L=3.6 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l125 lab=c1p}
C {devices/lab_pin.sym} 380 100 0 0 {name=l126 lab=AP}
C {devices/lab_pin.sym} 420 70 0 0 {name=l127 lab=c1p}
C {devices/lab_pin.sym} 420 100 0 0 {name=l128 lab=c1p}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=C1N L=3.6 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l129 lab=c1n}
C {devices/lab_pin.sym} 580 100 0 0 {name=l130 lab=AN}
C {devices/lab_pin.sym} 620 70 0 0 {name=l131 lab=c1n}
C {devices/lab_pin.sym} 620 100 0 0 {name=l132 lab=c1n}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=K1P L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l133 lab=c1p}
C {devices/lab_pin.sym} 780 100 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 820 130 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=S1P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l137 lab=c1p}
C {devices/lab_pin.sym} 980 100 0 0 {name=l138 lab=S0}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=K1N L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l141 lab=c1n}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=S1N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l145 lab=c1n}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l146 lab=S0}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=C2P L=3.6 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l149 lab=c2p}
C {devices/lab_pin.sym} -20 260 0 0 {name=l150 lab=AP}
C {devices/lab_pin.sym} 20 230 0 0 {name=l151 lab=c2p}
C {devices/lab_pin.sym} 20 260 0 0 {name=l152 lab=c2p}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=C2N L=3.6 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l153 lab=c2n}
C {devices/lab_pin.sym} 180 260 0 0 {name=l154 lab=AN}
C {devices/lab_pin.sym} 220 230 0 0 {name=l155 lab=c2n}
C {devices/lab_pin.sym} 220 260 0 0 {name=l156 lab=c2n}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=K2P L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l157 lab=c2p}
C {devices/lab_pin.sym} 380 260 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 420 290 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 420 260 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=S2P L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l161 lab=c2p}
C {devices/lab_pin.sym} 580 260 0 0 {name=l162 lab=S1}
C {devices/lab_pin.sym} 620 290 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 620 260 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=K2N L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l165 lab=c2n}
C {devices/lab_pin.sym} 780 260 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 820 290 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 820 260 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=S2N L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l169 lab=c2n}
C {devices/lab_pin.sym} 980 260 0 0 {name=l170 lab=S1}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=C3P L=3.6 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l173 lab=c3p}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l174 lab=AP}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l175 lab=c3p}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l176 lab=c3p}
C {sky130_fd_pr/pfet_01v8.sym} 1400 260 0 0 {name=C3N L=3.6 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l177 lab=c3n}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l178 lab=AN}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l179 lab=c3n}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l180 lab=c3n}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=K3P L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l181 lab=c3p}
C {devices/lab_pin.sym} -20 420 0 0 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 20 450 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 20 420 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=S3P L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 0 {name=l185 lab=c3p}
C {devices/lab_pin.sym} 180 420 0 0 {name=l186 lab=S2}
C {devices/lab_pin.sym} 220 450 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 220 420 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=K3N L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 0 {name=l189 lab=c3n}
C {devices/lab_pin.sym} 380 420 0 0 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 420 450 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 420 420 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=S3N L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 390 0 0 {name=l193 lab=c3n}
C {devices/lab_pin.sym} 580 420 0 0 {name=l194 lab=S2}
C {devices/lab_pin.sym} 620 450 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 620 420 0 0 {name=l196 lab=VSS}
