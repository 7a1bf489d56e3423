v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply current and operating point at the nominal setting (Rf 50 kOhm, code 2, no leakage): current from the 1.8 V
supply per channel (bias reference included), and the saturation margin |Vds| - |Vdsat| of every device that must be
in saturation (switches, MOS capacitors and the discriminator's logic inverters excluded).} 0 -120 0 0 0.25 0.25 {}
C {channel.sym} 0 100 0 0 {name=xch }
C {devices/lab_pin.sym} 0 60 0 0 {name=l2073 lab=vdd}
C {devices/lab_pin.sym} 0 320 0 0 {name=l2074 lab=GND}
C {devices/lab_pin.sym} -120 100 0 0 {name=l2075 lab=in}
C {devices/lab_pin.sym} -120 120 0 0 {name=l2076 lab=cal}
C {devices/lab_pin.sym} -120 140 0 0 {name=l2077 lab=iref}
C {devices/lab_pin.sym} -120 160 0 0 {name=l2078 lab=rf25}
C {devices/lab_pin.sym} -120 180 0 0 {name=l2079 lab=s0}
C {devices/lab_pin.sym} -120 200 0 0 {name=l2080 lab=s1}
C {devices/lab_pin.sym} -120 220 0 0 {name=l2081 lab=s2}
C {devices/lab_pin.sym} -120 240 0 0 {name=l2082 lab=ap}
C {devices/lab_pin.sym} -120 260 0 0 {name=l2083 lab=an}
C {devices/lab_pin.sym} 120 100 0 0 {name=l2084 lab=dout}
C {devices/vsource.sym} 200 100 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 200 70 0 0 {name=l2085 lab=vdd}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2086 lab=GND}
C {devices/isource.sym} 400 100 0 0 {name=IREF value=10u}
C {devices/lab_pin.sym} 400 70 0 0 {name=l2087 lab=vdd}
C {devices/lab_pin.sym} 400 130 0 0 {name=l2088 lab=iref}
C {devices/capa.sym} 600 100 0 0 {name=CDET value=5p m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l2089 lab=in}
C {devices/lab_pin.sym} 600 130 0 0 {name=l2090 lab=GND}
C {devices/isource.sym} 800 100 0 0 {name=ILEAK value=\{ileak\}}
C {devices/lab_pin.sym} 800 70 0 0 {name=l2091 lab=in}
C {devices/lab_pin.sym} 800 130 0 0 {name=l2092 lab=GND}
C {devices/vsource.sym} 1000 100 0 0 {name=VCAL value="pulse(\{vcal0\} \{vcal0-dv\} 20n 0.5n 0.5n 300n 1)"}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l2093 lab=cal}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l2094 lab=GND}
C {devices/vsource.sym} 1200 100 0 0 {name=VRF value=\{rf25v*vdd\}}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l2095 lab=rf25}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l2096 lab=GND}
C {devices/vsource.sym} 1400 100 0 0 {name=VS0 value=\{b0*vdd\}}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l2097 lab=s0}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l2098 lab=GND}
C {devices/vsource.sym} 0 260 0 0 {name=VS1 value=\{b1*vdd\}}
C {devices/lab_pin.sym} 0 230 0 0 {name=l2099 lab=s1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l2100 lab=GND}
C {devices/vsource.sym} 200 260 0 0 {name=VS2 value=\{b2*vdd\}}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2101 lab=s2}
C {devices/lab_pin.sym} 200 290 0 0 {name=l2102 lab=GND}
C {devices/isource.sym} 400 260 0 0 {name=ITHP value=\{ithp\}}
C {devices/lab_pin.sym} 400 230 0 0 {name=l2103 lab=ap}
C {devices/lab_pin.sym} 400 290 0 0 {name=l2104 lab=GND}
C {devices/isource.sym} 600 260 0 0 {name=ITHN value=\{ithn\}}
C {devices/lab_pin.sym} 600 230 0 0 {name=l2105 lab=an}
C {devices/lab_pin.sym} 600 290 0 0 {name=l2106 lab=GND}
C {devices/capa.sym} 800 260 0 0 {name=CLOAD value=20f m=1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l2107 lab=dout}
C {devices/lab_pin.sym} 800 290 0 0 {name=l2108 lab=GND}
C {devices/code_shown.sym} 0 470 0 0 {name=ctl only_toplevel=false value=".param vdd=1.8 ileak=0 rf25v=0 b0=0 b1=1 b2=0 vcal0=0.9 ithp=0 ithn=0 dv=0
.option method=gear
.control
* Every operating point by a short transient from zero (no Newton from scratch, no gmin or source stepping): Newton
* can otherwise reach a non-physical solution with the feedback string's middle node at tens of volts, where the
* kit's xhigh_po voltage coefficient makes a resistor negative. Supplies are not ramped (that leaves current
* sources scaled). Each operating point is checked: op_vin (the input node, pushed out of range when the booster
* outputs or the preamp output are off their physical range) is reported and the runner refuses a run outside 0.3..1 V.
optran 0 0 0 5n 12u 0
source op_checked.ngs
set vddv = $&v(vdd)
let vinc = v(in) + 100 * (1 - opok)
echo RESULT op_vin $&vinc V
let isup = -i(vdd) * 1e3
echo RESULT supply_current $&isup mA
let iin = @m.xch.xpre.xm1.msky130_fd_pr__nfet_01v8[id] * 1e3
echo RESULT input_current $&iin mA
let m = abs(@m.xch.xpre.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpre.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xm1 $&m V
let m = abs(@m.xch.xpre.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpre.xm2.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xm2 $&m V
let m = abs(@m.xch.xpre.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpre.xm3.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xm3 $&m V
let m = abs(@m.xch.xpre.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpre.xm6.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xm6 $&m V
let m = abs(@m.xch.xpre.xmpb2n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpre.xmpb2n.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xmpb2n $&m V
let m = abs(@m.xch.xpre.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpre.xm7.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xm7 $&m V
let m = abs(@m.xch.xpre.xmrc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpre.xmrc.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xmrc $&m V
let m = abs(@m.xch.xpre.xmrep.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpre.xmrep.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xmrep $&m V
let m = abs(@m.xch.xpre.xmea3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xpre.xmea3.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xmea3 $&m V
let m = abs(@m.xch.xpre.xmea4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xpre.xmea4.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xmea4 $&m V
let m = abs(@m.xch.xpre.xmsk.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpre.xmsk.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xmsk $&m V
let m = abs(@m.xch.xbst.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xbst.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xbst.xmb1 $&m V
let m = abs(@m.xch.xbst.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xbst.xmb2.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xbst.xmb2 $&m V
let m = abs(@m.xch.xbias.xmr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xbias.xmr.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xbias.xmr $&m V
let m = abs(@m.xch.xbias.xmr2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xbias.xmr2.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xbias.xmr2 $&m V
let m = abs(@m.xch.xbias.xmnbd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xbias.xmnbd.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xbias.xmnbd $&m V
let m = abs(@m.xch.xpre.xmbl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xpre.xmbl.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xmbl $&m V
let m = abs(@m.xch.xpre.xm3l.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xpre.xm3l.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xm3l $&m V
let m = abs(@m.xch.xpre.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xpre.xm4.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xm4 $&m V
let m = abs(@m.xch.xpre.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xpre.xm5.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xm5 $&m V
let m = abs(@m.xch.xpre.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xpre.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xmpc $&m V
let m = abs(@m.xch.xpre.xmrepb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xpre.xmrepb.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xmrepb $&m V
let m = abs(@m.xch.xpre.xmea1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpre.xmea1.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xmea1 $&m V
let m = abs(@m.xch.xpre.xmea2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpre.xmea2.msky130_fd_pr__nfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xmea2 $&m V
let m = abs(@m.xch.xpre.xmlc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xpre.xmlc.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xpre.xmlc $&m V
let m = abs(@m.xch.xbst.xmpb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xbst.xmpb1.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xbst.xmpb1 $&m V
let m = abs(@m.xch.xbst.xmpb2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xbst.xmpb2.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xbst.xmpb2 $&m V
let m = abs(@m.xch.xbias.xmpd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xbias.xmpd.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xbias.xmpd $&m V
let m = abs(@m.xch.xbias.xmdisc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xbias.xmdisc.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xbias.xmdisc $&m V
let m = abs(@m.xch.xbias.xmnb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xbias.xmnb.msky130_fd_pr__pfet_01v8[vdsat])
echo RESULT sat_margin:xbias.xmnb $&m V
.endc
"}
