v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Leading-edge discriminator (OUT high when INP-INN > 0; threshold subtracted upstream). No ideal element inside.
Bias: IBIAS (20 uA) into NMOS diode MB0; MB1 -> PMOS diode MBP gives pb for the PMOS current sources.
Stage 1 (M1A/B, tail M1T 40 uA): linear NMOS pair = the channel's last real pole. Loads: PMOS sources M1PA/B (30 uA)
plus NMOS diodes M1DA/B (10 uA) to a shared node x1 held by the wide diode M1X. Differential gain gm1/gm_d ~3.4
(2.7 ff .. 4.9 ss), pole gm_d/C ~240 MHz at tt (160 ss .. 295 ff); M1D's long L sets the pole. Output CM is two
NMOS Vgs (~1.4 V), which keeps the pair saturated for input CM 1.0..1.55 V (PMOS diode loads would not fit).
Stage 2 (M2A/B, tail M2T 80 uA): main comparator gain. PMOS diode loads M2DA/B with cross-coupled M2CA/B at
1.2x: positive feedback raises gain and speed; kept below latching (hysteresis < 0.4 mV) because a larger ratio
lengthened the 10 mV delay (walk).
Stage 3 (M3A/B, NMOS mirror M3NA/NB): differential to single ended; the PMOS gates copy the stage-2 load Vsg.
MI1 (skewed low threshold, L 0.3 to limit crowbar current at balance), MI2: inverter buffers to rail-to-rail OUT.} -200 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -300 -60 0 0 {name=p_INN lab=INN}
C {devices/ipin.sym} -300 -20 0 0 {name=p_IBIAS lab=IBIAS}
C {devices/opin.sym} -300 20 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} -300 60 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 100 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MB1 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MBP L=0.5 W=30 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M1T L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M1A L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M1B L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1PA L=0.5 W=45 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M1PB L=0.5 W=45 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 280 230 0 1 {name=l31 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M1DA L=1.6 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M1DB L=1.6 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M1X L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l41 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M2T L=1 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l45 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2A L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=o2a}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M2B L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 1 {name=l53 sig_type=std_logic lab=o2b}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 280 430 0 1 {name=l55 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 280 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M2DA L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=o2a}
C {devices/lab_pin.sym} 540 430 0 1 {name=l59 sig_type=std_logic lab=o2a}
C {devices/lab_pin.sym} 540 400 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=M2DB L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=o2b}
C {devices/lab_pin.sym} 800 430 0 1 {name=l63 sig_type=std_logic lab=o2b}
C {devices/lab_pin.sym} 800 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M2CA L=0.15 W=9.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=o2b}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l67 sig_type=std_logic lab=o2a}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=M2CB L=0.15 W=9.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=o2a}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l71 sig_type=std_logic lab=o2b}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M3A L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=o2a}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=o3a}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M3B L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 600 0 0 {name=l78 sig_type=std_logic lab=o2b}
C {devices/lab_pin.sym} 280 630 0 1 {name=l79 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 280 600 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M3NA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 1 {name=l81 sig_type=std_logic lab=o3a}
C {devices/lab_pin.sym} 500 600 0 0 {name=l82 sig_type=std_logic lab=o3a}
C {devices/lab_pin.sym} 540 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M3NB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l85 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=o3a}
C {devices/lab_pin.sym} 800 630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MI1N L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l89 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l90 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MI1P L=0.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l94 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l95 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MI2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MI2P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 800 0 0 {name=l102 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 280 830 0 1 {name=l103 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 800 0 1 {name=l104 sig_type=std_logic lab=VDD}
