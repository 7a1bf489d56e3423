v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Booster: pseudo-differential common-source pair. MB1 takes the preamp output, MB2 the reference VREF;
both run at the replica's current density, so their current is mirrored from the replica whatever the corner.
Resistive loads (res_xhigh_po) to VDD; the signal appears inverted on OUTN. PMOS sources MPB1/2 (from the PB line)
carry most of the pair's current so the loads drop little and the outputs sit high: room for the threshold DACs, which
sink current from OUTP/OUTN and shift the level across the loads, and for the discriminator's NMOS input pair.} 0 -160 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=INN}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=PB}
C {devices/opin.sym} -200 200 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MB1 L=0.15 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l95 lab=OUTN}
C {devices/lab_pin.sym} -20 100 0 0 {name=l96 lab=INP}
C {devices/lab_pin.sym} 20 130 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MB2 L=0.15 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l99 lab=OUTP}
C {devices/lab_pin.sym} 180 100 0 0 {name=l100 lab=INN}
C {devices/lab_pin.sym} 220 130 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 100 0 0 {name=RL1 L=3.2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 400 130 0 0 {name=l104 lab=OUTP}
C {devices/lab_pin.sym} 380 100 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 100 0 0 {name=RL2 L=3.2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 600 130 0 0 {name=l107 lab=OUTN}
C {devices/lab_pin.sym} 580 100 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPB1 L=1 W=35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l109 lab=OUTP}
C {devices/lab_pin.sym} 780 100 0 0 {name=l110 lab=PB}
C {devices/lab_pin.sym} 820 70 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 820 100 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MPB2 L=1 W=35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l113 lab=OUTN}
C {devices/lab_pin.sym} 980 100 0 0 {name=l114 lab=PB}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l116 lab=VDD}
