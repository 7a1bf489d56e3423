v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Device characterisation for the hand analysis: nfet_01v8 and pfet_01v8 swept in |VGS| at |VDS| = vds,
one op per point so the operating-point quantities (gm, gds, cgg+cgso+cgdo) are read from the models.
Width wdev total with nfing fingers, length ldev: the hand analysis scales per um of width.} 0 -300 0 0 0.3 0.3 {}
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
C {devices/code_shown.sym} 0 150 0 0 {name=sweep only_toplevel=false value="
.param vds=0.9 ldev=0.15 wdev=20 nfing=4
.control
let k = 0
while k < 56
  let vg = 0.15 + k*0.02
  let vgp = 1.8 - vg
  alter VGN dc = vg
  alter VGP dc = vgp
  op
  let idn = -i(VDN)
  let gmn = @m.xmn.msky130_fd_pr__nfet_01v8[gm]
  let gdsn = @m.xmn.msky130_fd_pr__nfet_01v8[gds]
  let cgn = @m.xmn.msky130_fd_pr__nfet_01v8[cgg] + @m.xmn.msky130_fd_pr__nfet_01v8[cgso] + @m.xmn.msky130_fd_pr__nfet_01v8[cgdo]
  let vthn = @m.xmn.msky130_fd_pr__nfet_01v8[vth]
  let idp = i(VDP)
  let gmp = @m.xmp.msky130_fd_pr__pfet_01v8[gm]
  let gdsp = @m.xmp.msky130_fd_pr__pfet_01v8[gds]
  let cgp = @m.xmp.msky130_fd_pr__pfet_01v8[cgg] + @m.xmp.msky130_fd_pr__pfet_01v8[cgso] + @m.xmp.msky130_fd_pr__pfet_01v8[cgdo]
  let vthp = @m.xmp.msky130_fd_pr__pfet_01v8[vth]
  echo RESULT nfet_vgs:$&k $&vg V
  echo RESULT nfet_id:$&k $&idn A
  echo RESULT nfet_gm:$&k $&gmn S
  echo RESULT nfet_gds:$&k $&gdsn S
  echo RESULT nfet_cgg:$&k $&cgn F
  echo RESULT nfet_vth:$&k $&vthn V
  echo RESULT pfet_vgs:$&k $&vg V
  echo RESULT pfet_id:$&k $&idp A
  echo RESULT pfet_gm:$&k $&gmp S
  echo RESULT pfet_gds:$&k $&gdsp S
  echo RESULT pfet_cgg:$&k $&cgp F
  echo RESULT pfet_vth:$&k $&vthp V
  let k = k + 1
end
.endc
"}
