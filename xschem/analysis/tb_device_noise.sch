v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Single-device noise for the hand analysis: input-referred gate voltage noise of nfet_01v8 and pfet_01v8
at |VGS| = vgsn / vgsp, |VDS| about vds. Drain loads are noiseless resistors (bench only) so the spectrum is the
device's own: the white floor gives gamma = Sv gm / 4kT, the 1/f part gives Af = Sv f.} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN L=\{ldev\} W=\{wdev\} nf=\{nfing\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p1 lab=dn}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=gn}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=GND}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=GND}
C {devices/res.sym} 20 -100 0 0 {name=RLN value="\{rl\} noisy=0" m=1}
C {devices/lab_pin.sym} 20 -70 0 0 {name=p5 lab=dn}
C {devices/lab_pin.sym} 20 -130 0 0 {name=p6 lab=vdn}
C {devices/vsource.sym} -120 40 0 0 {name=VDN value=\{vdsup\}}
C {devices/lab_pin.sym} -120 10 0 0 {name=p7 lab=vdn}
C {devices/lab_pin.sym} -120 70 0 0 {name=p8 lab=GND}
C {devices/vsource.sym} -200 40 0 0 {name=VGN value="\{vgsn\} ac 1"}
C {devices/lab_pin.sym} -200 10 0 0 {name=p9 lab=gn}
C {devices/lab_pin.sym} -200 70 0 0 {name=p10 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP L=\{ldev\} W=\{wdev\} nf=\{nfing\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=p11 lab=dp}
C {devices/lab_pin.sym} 280 0 0 0 {name=p12 lab=gp}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p13 lab=vsp}
C {devices/lab_pin.sym} 320 0 0 0 {name=p14 lab=vsp}
C {devices/res.sym} 320 100 0 0 {name=RLP value="\{rl\} noisy=0" m=1}
C {devices/lab_pin.sym} 320 70 0 0 {name=p15 lab=dp}
C {devices/lab_pin.sym} 320 130 0 0 {name=p16 lab=vdp}
C {devices/vsource.sym} 450 40 0 0 {name=VSP value=1.8}
C {devices/lab_pin.sym} 450 10 0 0 {name=p17 lab=vsp}
C {devices/lab_pin.sym} 450 70 0 0 {name=p18 lab=GND}
C {devices/vsource.sym} 530 40 0 0 {name=VDP value=\{1.8-vdsup\}}
C {devices/lab_pin.sym} 530 10 0 0 {name=p19 lab=vdp}
C {devices/lab_pin.sym} 530 70 0 0 {name=p20 lab=GND}
C {devices/vsource.sym} 610 40 0 0 {name=VGP value="\{1.8-vgsp\} ac 1"}
C {devices/lab_pin.sym} 610 10 0 0 {name=p21 lab=gp}
C {devices/lab_pin.sym} 610 70 0 0 {name=p22 lab=GND}
C {devices/code_shown.sym} 0 200 0 0 {name=noise only_toplevel=false value="
.param ldev=0.15 wdev=20 nfing=4 vgsn=0.55 vgsp=0.75 rl=1 vdsup=0.9
.control
op
let gmn = @m.xmn.msky130_fd_pr__nfet_01v8[gm]
let gmp = @m.xmp.msky130_fd_pr__pfet_01v8[gm]
let idn = -i(VDN)
let idp = i(VDP)
echo RESULT nfet_gm $&gmn S
echo RESULT nfet_id $&idn A
echo RESULT pfet_gm $&gmp S
echo RESULT pfet_id $&idp A
noise v(dn) VGN dec 10 1k 1G
setplot noise1
let k = 0
while k < 7
  let idx = 10*k
  let sv = inoise_spectrum[$&idx]^2
  let fr = real(frequency[$&idx])
  echo RESULT nfet_sv:$&k $&sv V^2/Hz
  echo RESULT nfet_sv_f:$&k $&fr Hz
  let k = k + 1
end
noise v(dp) VGP dec 10 1k 1G
setplot noise3
let k = 0
while k < 7
  let idx = 10*k
  let sv = inoise_spectrum[$&idx]^2
  let fr = real(frequency[$&idx])
  echo RESULT pfet_sv:$&k $&sv V^2/Hz
  echo RESULT pfet_sv_f:$&k $&fr Hz
  let k = k + 1
end
.endc
"}
