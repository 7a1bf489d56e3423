v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beam-Trim channel: bias, preamplifier, booster, switchable RC filter, leading-edge discriminator, and the
per-channel 52 fF calibration capacitor (cap_mim_m3_1) from CAL to the input. Threshold: currents sunk from the booster
outputs AP/AN (the DACs connect there).} 0 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=IN}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=CAL}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=IREF}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=RF25}
C {devices/ipin.sym} -200 240 0 0 {name=p6 lab=S0}
C {devices/ipin.sym} -200 280 0 0 {name=p7 lab=S1}
C {devices/ipin.sym} -200 320 0 0 {name=p8 lab=S2}
C {devices/iopin.sym} -200 360 0 0 {name=p9 lab=AP}
C {devices/iopin.sym} -200 400 0 0 {name=p10 lab=AN}
C {devices/opin.sym} -200 440 0 0 {name=p11 lab=DOUT}
C {bias.sym} 0 100 0 0 {name=xbias }
C {devices/lab_pin.sym} 0 60 0 0 {name=l1001 lab=VDD}
C {devices/lab_pin.sym} 0 200 0 0 {name=l1002 lab=VSS}
C {devices/lab_pin.sym} -120 100 0 0 {name=l1003 lab=IREF}
C {devices/lab_pin.sym} 120 100 0 0 {name=l1004 lab=nb}
C {devices/lab_pin.sym} 120 120 0 0 {name=l1005 lab=pb}
C {devices/lab_pin.sym} 120 140 0 0 {name=l1006 lab=idisc}
C {preamp.sym} 200 100 0 0 {name=xpre }
C {devices/lab_pin.sym} 200 60 0 0 {name=l1007 lab=VDD}
C {devices/lab_pin.sym} 200 220 0 0 {name=l1008 lab=VSS}
C {devices/lab_pin.sym} 80 100 0 0 {name=l1009 lab=IN}
C {devices/lab_pin.sym} 80 120 0 0 {name=l1010 lab=RF25}
C {devices/lab_pin.sym} 80 140 0 0 {name=l1011 lab=nb}
C {devices/lab_pin.sym} 80 160 0 0 {name=l1012 lab=pb}
C {devices/lab_pin.sym} 320 100 0 0 {name=l1013 lab=pout}
C {devices/lab_pin.sym} 320 120 0 0 {name=l1014 lab=vref}
C {booster.sym} 400 100 0 0 {name=xbst }
C {devices/lab_pin.sym} 400 60 0 0 {name=l1015 lab=VDD}
C {devices/lab_pin.sym} 400 200 0 0 {name=l1016 lab=VSS}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1017 lab=pout}
C {devices/lab_pin.sym} 280 120 0 0 {name=l1018 lab=vref}
C {devices/lab_pin.sym} 280 140 0 0 {name=l1019 lab=pb}
C {devices/lab_pin.sym} 520 100 0 0 {name=l1020 lab=AP}
C {devices/lab_pin.sym} 520 120 0 0 {name=l1021 lab=AN}
C {filter.sym} 600 100 0 0 {name=xflt }
C {devices/lab_pin.sym} 600 60 0 0 {name=l1022 lab=VDD}
C {devices/lab_pin.sym} 600 240 0 0 {name=l1023 lab=VSS}
C {devices/lab_pin.sym} 480 100 0 0 {name=l1024 lab=AP}
C {devices/lab_pin.sym} 480 120 0 0 {name=l1025 lab=AN}
C {devices/lab_pin.sym} 480 140 0 0 {name=l1026 lab=S0}
C {devices/lab_pin.sym} 480 160 0 0 {name=l1027 lab=S1}
C {devices/lab_pin.sym} 480 180 0 0 {name=l1028 lab=S2}
C {discriminator.sym} 800 100 0 0 {name=xdisc }
C {devices/lab_pin.sym} 800 20 0 0 {name=l1029 lab=VDD}
C {devices/lab_pin.sym} 800 180 0 0 {name=l1030 lab=VSS}
C {devices/lab_pin.sym} 700 70 0 0 {name=l1031 lab=AP}
C {devices/lab_pin.sym} 700 100 0 0 {name=l1032 lab=AN}
C {devices/lab_pin.sym} 700 130 0 0 {name=l1033 lab=idisc}
C {devices/lab_pin.sym} 900 100 0 0 {name=l1034 lab=DOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=CINJ model=cap_mim_m3_1 W=5.1 L=5.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l1035 lab=CAL}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l1036 lab=IN}
