v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier: regulated telescopic cascode, NMOS input (hand analysis: 1500/0.15 um, 2.25 mA).
Bleed source MBL feeds most of the input current into the cascode node X, so the PMOS low-voltage cascode load
carries only ~0.3 mA and fits above the follower at ss/-40 C/1.71 V. M3 regulates X (gain boost of M2).
Follower M6 (wide, 60 uA: small VGS, fast enough for the booster gate) drives Rf = 2 x 25 kOhm in series; MSW\nshorts one half for 25 kOhm (RF25=1). No node of the feedback network floats in either setting.
CF: accumulation-mode PMOS capacitor from the cascode output to the input (no MIM in the signal path): damps the
transimpedance loop and sets the Rf*Cf differentiator of the CR-RC3-like chain.
Reference VREF: replica diode at 1/3 of the input density; the leakage loop holds OUT at VREF with up to ~5 uA
leaving the input: error amplifier MEA1/MEA2 (common-source pair at the replica's density, no tail: the inputs sit
at one VGS, too low for a tail source at ss/-40 C), PMOS mirror load, slow node on the MOS capacitor CSLOW, PMOS
source MLC into IN, standing sink MSK.} 0 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=IN}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=RF25}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=NB}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=PB}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=OUT}
C {devices/opin.sym} -200 280 0 0 {name=p7 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MBL L=1 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=1500 nf=150 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 180 100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 220 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M2 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l9 lab=outc}
C {devices/lab_pin.sym} 380 100 0 0 {name=l10 lab=g2}
C {devices/lab_pin.sym} 420 130 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 420 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M3 L=0.15 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l13 lab=g2}
C {devices/lab_pin.sym} 580 100 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 620 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M3L L=1 W=192 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l17 lab=g2}
C {devices/lab_pin.sym} 780 100 0 0 {name=l18 lab=pb2}
C {devices/lab_pin.sym} 820 70 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 820 100 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M4 L=1 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 980 100 0 0 {name=l22 lab=pb2}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M5 L=0.5 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l25 lab=outc}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l26 lab=pc}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l27 lab=y}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MPC L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l29 lab=pc}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l30 lab=pc}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MRC L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=pc}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M6 L=0.15 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 180 260 0 0 {name=l38 lab=outc}
C {devices/lab_pin.sym} 220 290 0 0 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 220 260 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=M7 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 380 260 0 0 {name=l42 lab=NB}
C {devices/lab_pin.sym} 420 290 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 260 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 260 0 0 {name=RF1 L=7.9 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 600 290 0 0 {name=l46 lab=rfm}
C {devices/lab_pin.sym} 580 260 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 260 0 0 {name=RF2 L=7.9 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l48 lab=rfm}
C {devices/lab_pin.sym} 800 290 0 0 {name=l49 lab=IN}
C {devices/lab_pin.sym} 780 260 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=MSW L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l51 lab=rfm}
C {devices/lab_pin.sym} 980 260 0 0 {name=l52 lab=RF25}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l53 lab=IN}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=CF L=1.4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l55 lab=IN}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l56 lab=outc}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l57 lab=IN}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l58 lab=IN}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MREP L=0.15 W=45 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l59 lab=VREF}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l60 lab=VREF}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MREPB L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l63 lab=VREF}
C {devices/lab_pin.sym} -20 420 0 0 {name=l64 lab=PB}
C {devices/lab_pin.sym} 20 390 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 20 420 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MEA1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 0 {name=l67 lab=ea1}
C {devices/lab_pin.sym} 180 420 0 0 {name=l68 lab=VREF}
C {devices/lab_pin.sym} 220 450 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 220 420 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MEA2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 0 {name=l71 lab=ea2}
C {devices/lab_pin.sym} 380 420 0 0 {name=l72 lab=OUT}
C {devices/lab_pin.sym} 420 450 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 420 420 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 420 0 0 {name=MEA3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 0 {name=l75 lab=ea1}
C {devices/lab_pin.sym} 580 420 0 0 {name=l76 lab=ea1}
C {devices/lab_pin.sym} 620 390 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 620 420 0 0 {name=l78 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 420 0 0 {name=MEA4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l79 lab=ea2}
C {devices/lab_pin.sym} 780 420 0 0 {name=l80 lab=ea1}
C {devices/lab_pin.sym} 820 390 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 820 420 0 0 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=CSLOW L=10 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 980 420 0 0 {name=l84 lab=ea2}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 420 0 0 {name=MLC L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l87 lab=IN}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l88 lab=ea2}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 420 0 0 {name=MSK L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l91 lab=IN}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l92 lab=NB}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MPB2N L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l95 lab=pb2}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l96 lab=NB}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPB2 L=1 W=38 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l99 lab=pb2}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l100 lab=pb2}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l102 lab=VDD}
T {MPB2N/MPB2: a separate gate line (pb2) at low overdrive for the PMOS load M4 and the regulation load M3L, so they
stay saturated at the cold slow corner at 1.71 V (the PB line runs at about 0.19 V overdrive there).} 1600 520 0 0 0.25 0.25 {}
