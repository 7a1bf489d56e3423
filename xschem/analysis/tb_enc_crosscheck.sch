v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENC cross-check of the hand analysis: the chosen input device (real W, L, fingers, sky130 model) with the
detector capacitance cdet and a parasitic estimate cpar at its gate, biased at drain current idt (VGS servoed in
.control) and VDS vds. Parallel noise 2qI + 4kT/Rf comes from resistor RN = 1/(q ileak/2kT + 1/rf) shorted by
VRN; its noise current is copied into the gate by FN (noiseless, does not load the gate). Drain current is
sensed by VD and turned into a voltage by the ideal transimpedance HT; the ideal CR-RC^3 shaper (tau = tp/3)
is made of noiseless R, ideal C and unity VCVS buffers. ENC = rms of .noise at the shaper output (integ over
1 kHz..10 GHz) / peak per electron from a .tran with charge qinj injected at the gate.} 0 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=\{ldev\} W=\{wdev\} nf=\{nfing\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=dr}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=GND}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 100 40 0 0 {name=VD value=\{vds\}}
C {devices/lab_pin.sym} 100 10 0 0 {name=l5 lab=dr}
C {devices/lab_pin.sym} 100 70 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -300 40 0 0 {name=VG value="\{vgs\} ac 1"}
C {devices/lab_pin.sym} -300 10 0 0 {name=l7 lab=vg}
C {devices/lab_pin.sym} -300 70 0 0 {name=l8 lab=GND}
C {devices/res.sym} -220 -100 0 0 {name=RB value="1e9 noisy=0" m=1}
C {devices/lab_pin.sym} -220 -130 0 0 {name=l9 lab=vg}
C {devices/lab_pin.sym} -220 -70 0 0 {name=l10 lab=in}
C {devices/capa.sym} -120 40 0 0 {name=CDET value=\{cdet\} m=1}
C {devices/lab_pin.sym} -120 10 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} -120 70 0 0 {name=l12 lab=GND}
C {devices/capa.sym} -60 40 0 0 {name=CPAR value=\{cpar\} m=1}
C {devices/lab_pin.sym} -60 10 0 0 {name=l13 lab=in}
C {devices/lab_pin.sym} -60 70 0 0 {name=l14 lab=GND}
C {devices/isource.sym} -180 40 0 0 {name=IINJ value="pulse(0 \{qinj/100p\} 2n 10p 10p 90p 1)"}
C {devices/lab_pin.sym} -180 10 0 0 {name=l15 lab=in}
C {devices/lab_pin.sym} -180 70 0 0 {name=l16 lab=GND}
C {devices/res.sym} -400 40 0 0 {name=RN value=\{rnoise\} m=1}
C {devices/lab_pin.sym} -400 10 0 0 {name=l17 lab=rn}
C {devices/lab_pin.sym} -400 70 0 0 {name=l18 lab=GND}
C {devices/vsource.sym} -460 40 0 0 {name=VRN value=0}
C {devices/lab_pin.sym} -460 10 0 0 {name=l19 lab=rn}
C {devices/lab_pin.sym} -460 70 0 0 {name=l20 lab=GND}
C {devices/cccs.sym} -540 40 0 0 {name=FN vnam=VRN value=1}
C {devices/lab_pin.sym} -540 10 0 0 {name=l21 lab=in}
C {devices/lab_pin.sym} -540 70 0 0 {name=l22 lab=GND}
C {devices/ccvs.sym} 200 40 0 0 {name=HT vnam=VD value=\{rt\}}
C {devices/lab_pin.sym} 200 10 0 0 {name=l23 lab=s0}
C {devices/lab_pin.sym} 200 70 0 0 {name=l24 lab=GND}
C {devices/capa.sym} 300 -60 0 0 {name=C0 value=\{ctau\} m=1}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l25 lab=s0}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l26 lab=s1}
C {devices/res.sym} 360 40 0 0 {name=R0 value="\{rtau\} noisy=0" m=1}
C {devices/lab_pin.sym} 360 10 0 0 {name=l27 lab=s1}
C {devices/lab_pin.sym} 360 70 0 0 {name=l28 lab=GND}
C {devices/vcvs.sym} 460 40 0 0 {name=E1 value=1}
C {devices/lab_pin.sym} 460 10 0 0 {name=l29 lab=b1}
C {devices/lab_pin.sym} 460 70 0 0 {name=l30 lab=GND}
C {devices/lab_pin.sym} 420 20 0 0 {name=l31 lab=s1}
C {devices/lab_pin.sym} 420 60 0 0 {name=l32 lab=GND}
C {devices/res.sym} 560 -60 0 0 {name=R1 value="\{rtau\} noisy=0" m=1}
C {devices/lab_pin.sym} 560 -90 0 0 {name=l33 lab=b1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l34 lab=s2}
C {devices/capa.sym} 620 40 0 0 {name=C1 value=\{ctau\} m=1}
C {devices/lab_pin.sym} 620 10 0 0 {name=l35 lab=s2}
C {devices/lab_pin.sym} 620 70 0 0 {name=l36 lab=GND}
C {devices/vcvs.sym} 720 40 0 0 {name=E2 value=1}
C {devices/lab_pin.sym} 720 10 0 0 {name=l37 lab=b2}
C {devices/lab_pin.sym} 720 70 0 0 {name=l38 lab=GND}
C {devices/lab_pin.sym} 680 20 0 0 {name=l39 lab=s2}
C {devices/lab_pin.sym} 680 60 0 0 {name=l40 lab=GND}
C {devices/res.sym} 820 -60 0 0 {name=R2 value="\{rtau\} noisy=0" m=1}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l41 lab=b2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l42 lab=s3}
C {devices/capa.sym} 880 40 0 0 {name=C2 value=\{ctau\} m=1}
C {devices/lab_pin.sym} 880 10 0 0 {name=l43 lab=s3}
C {devices/lab_pin.sym} 880 70 0 0 {name=l44 lab=GND}
C {devices/vcvs.sym} 980 40 0 0 {name=E3 value=1}
C {devices/lab_pin.sym} 980 10 0 0 {name=l45 lab=b3}
C {devices/lab_pin.sym} 980 70 0 0 {name=l46 lab=GND}
C {devices/lab_pin.sym} 940 20 0 0 {name=l47 lab=s3}
C {devices/lab_pin.sym} 940 60 0 0 {name=l48 lab=GND}
C {devices/res.sym} 1080 -60 0 0 {name=R3 value="\{rtau\} noisy=0" m=1}
C {devices/lab_pin.sym} 1080 -90 0 0 {name=l49 lab=b3}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l50 lab=out}
C {devices/capa.sym} 1140 40 0 0 {name=C3 value=\{ctau\} m=1}
C {devices/lab_pin.sym} 1140 10 0 0 {name=l51 lab=out}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l52 lab=GND}
C {devices/code_shown.sym} 0 300 0 0 {name=xcheck only_toplevel=false value="
.param wdev=2000 nfing=200 ldev=0.15 idt=2m vgs=0.6 vds=0.6 cdet=5p cpar=0.3p ileak=2u rf=50k tp=8n rt=1k qinj=1f
.csparam vgs_c=\{vgs\}
.csparam idt_c=\{idt\}
.param rtau=1k ctau=\{tp/3/rtau\}
.param rnoise=\{1/(1.602176634e-19*ileak/(2*1.380649e-23*(__TEMP__+273.15)) + 1/rf)\}
.control
* servo VGS to the drain current idt (Newton on gm)
let vg = vgs_c
let k = 0
while k < 8
  alter VG dc = vg
  op
  let idd = -i(VD)
  let gmm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
  let vg = vg + (idt_c - idd)/gmm
  let k = k + 1
end
alter VG dc = vg
op
let idd = -i(VD)
let gmm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let cgt = @m.xm1.msky130_fd_pr__nfet_01v8[cgg] + @m.xm1.msky130_fd_pr__nfet_01v8[cgso] + @m.xm1.msky130_fd_pr__nfet_01v8[cgdo]
echo RESULT xc_id $&idd A
echo RESULT xc_vgs $&vg V
echo RESULT xc_gm $&gmm S
echo RESULT xc_cgg $&cgt F
noise v(out) VG dec 50 1k 10G 1
let vtot = onoise_total
echo RESULT xc_vrms_ngtotal $&vtot V
let vdev = onoise_total.m.xm1.msky130_fd_pr__nfet_01v8
echo RESULT xc_vrms_dev $&vdev V
let vid = onoise_total.m.xm1.msky130_fd_pr__nfet_01v8.id
echo RESULT xc_vrms_id $&vid V
let vfl = onoise_total.m.xm1.msky130_fd_pr__nfet_01v8.1overf
echo RESULT xc_vrms_1overf $&vfl V
let vpar = onoise_total_rn
echo RESULT xc_vrms_par $&vpar V
setplot previous
let on2 = onoise_spectrum^2
let tot = integ(on2)
let vrms = sqrt(tot[length(tot)-1])
echo RESULT xc_vrms $&vrms V
tran 10p 30n
let vmax = vecmax(v(out))
let vmin = vecmin(v(out))
echo RESULT xc_vpk_max $&vmax V
echo RESULT xc_vpk_min $&vmin V
.endc
"}
