v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel bias: the tile's bias block pushes IREF (10 uA) into the NMOS diode MR; NB is the NMOS gate line,
MR2/MPD make the PMOS gate line PB (40 uA diode); MNB/MNBD rebuild a 10 uA NMOS gate line NB apart from the\ninput pin. MDISC sources the discriminator's bias current.\nRPB/CPB and RNB/CNB (about 25 kOhm, 3.4 pF MOS capacitors 80/5 um plus the gates they drive) low-pass both gate lines near\n0.5-1.5 MHz, fast enough to settle inside the benches' 5 us transient op: unfiltered, the diodes' noise, multiplied by the mirror ratios (up to 667 for M6), was most of the ENC.} 0 -100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=IREF}
C {devices/opin.sym} -200 120 0 0 {name=p3 lab=NB}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=PB}
C {devices/opin.sym} -200 200 0 0 {name=p5 lab=IDISC}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l197 lab=IREF}
C {devices/lab_pin.sym} -20 100 0 0 {name=l198 lab=IREF}
C {devices/lab_pin.sym} 20 130 0 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MR2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l201 lab=pbd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l202 lab=IREF}
C {devices/lab_pin.sym} 220 130 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPD L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l205 lab=pbd}
C {devices/lab_pin.sym} 380 100 0 0 {name=l206 lab=pbd}
C {devices/lab_pin.sym} 420 70 0 0 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 420 100 0 0 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MDISC L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l209 lab=IDISC}
C {devices/lab_pin.sym} 580 100 0 0 {name=l210 lab=PB}
C {devices/lab_pin.sym} 620 70 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 620 100 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MNB L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l213 lab=nbd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l214 lab=PB}
C {devices/lab_pin.sym} 820 70 0 0 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 820 100 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNBD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l217 lab=nbd}
C {devices/lab_pin.sym} 980 100 0 0 {name=l218 lab=nbd}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 100 0 0 {name=RPB L=8 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l221 lab=pbd}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l222 lab=PB}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=CPB L=5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l224 lab=PB}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l227 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=CNB L=5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l228 lab=NB}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1800 100 0 0 {name=RNB L=8 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l232 lab=nbd}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l233 lab=NB}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l234 lab=VSS}
