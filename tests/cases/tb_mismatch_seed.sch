v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Runner self-test: fixed-seed mismatch Monte Carlo. setseed, then reset + op per run redraws every mismatch
parameter; the same seed must give the same draws to the last digit, another seed other draws.} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN L=\{ldev\} W=\{wdev\} nf=\{nfing\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 lab=dn}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=gn}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=GND}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=GND}
C {devices/vsource.sym} -120 40 0 0 {name=VDN value=\{vds\}}
C {devices/lab_pin.sym} -120 10 0 0 {name=p5 lab=dn}
C {devices/lab_pin.sym} -120 70 0 0 {name=p6 lab=GND}
C {devices/vsource.sym} -200 40 0 0 {name=VGN value=0.5}
C {devices/lab_pin.sym} -200 10 0 0 {name=p7 lab=gn}
C {devices/lab_pin.sym} -200 70 0 0 {name=p8 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP L=\{ldev\} W=\{wdev\} nf=\{nfing\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=p9 lab=dp}
C {devices/lab_pin.sym} 280 0 0 0 {name=p10 lab=gp}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p11 lab=vsp}
C {devices/lab_pin.sym} 320 0 0 0 {name=p12 lab=vsp}
C {devices/vsource.sym} 450 40 0 0 {name=VSP value=1.8}
C {devices/lab_pin.sym} 450 10 0 0 {name=p13 lab=vsp}
C {devices/lab_pin.sym} 450 70 0 0 {name=p14 lab=GND}
C {devices/vsource.sym} 530 40 0 0 {name=VDP value=\{1.8-vds\}}
C {devices/lab_pin.sym} 530 10 0 0 {name=p15 lab=dp}
C {devices/lab_pin.sym} 530 70 0 0 {name=p16 lab=GND}
C {devices/vsource.sym} 610 40 0 0 {name=VGP value=1.3}
C {devices/lab_pin.sym} 610 10 0 0 {name=p17 lab=gp}
C {devices/lab_pin.sym} 610 70 0 0 {name=p18 lab=GND}
C {devices/code_shown.sym} 0 150 0 0 {name=mc only_toplevel=false value="
.param vds=0.9 ldev=0.15 wdev=1 nfing=1
.control
setseed __SEED__
let r = 0
while r < __RUNS__
  reset
  op
  let idn = -i(VDN)
  echo RESULT nfet_id $&idn A $&r
  let r = r + 1
end
.endc
"}
