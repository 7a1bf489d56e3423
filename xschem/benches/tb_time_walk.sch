v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Time walk: threshold set to the 1 fC peak of this corner (a bench current sink on AP moves the baseline of
v(ap)-v(an) down by that peak; the DACs replace it in the trim benches), charges 1.2 to 11 fC, nominal setting.
The charge is injected and measured as in tb_charge_response: a 0.5 ns current pulse drawn out of IN (IINJ, amplitude
q / tinj, tinj = 0.45 ns its area per ampere), integrated from the pulse's own current (VQ) for every pulse (walk_q);
CAL stays at its DC level. sim/derive.tcl fails the run when a measured charge is more than 0.5 % off its nominal.
Delay from the middle of the injection pulse to DOUT crossing VDD/2; walk = latest - earliest.} 0 -160 0 0 0.25 0.25 {}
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
C {devices/vsource.sym} 1000 100 0 0 {name=VCAL value=\{vcal0\}}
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
C {devices/isource.sym} 1600 100 0 0 {name=IINJ value="pulse(0 0 20n 0.05n 0.05n 0.4n 1)"}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l2109 lab=in}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l2110 lab=qsense}
C {devices/vsource.sym} 1800 100 0 0 {name=VQ value=0}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l2111 lab=qsense}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l2112 lab=GND}
C {devices/code_shown.sym} 0 470 0 0 {name=ctl only_toplevel=false value=".param vdd=1.8 ileak=0 rf25v=0 b0=0 b1=1 b2=0 vcal0=0.9 ithp=0 ithn=0
* charge per ampere of the IINJ pulse (0.05 ns rise, 0.4 ns flat, 0.05 ns fall): amplitude = q / tinj
.param tinj=0.45e-9
.csparam tinj_c=tinj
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
* threshold: the peak per fC of a 1 fC pulse, over the charge measured
let ip = 1e-15 / tinj_c
alter @IINJ[pulse] = [ 0 $&ip 20n 0.05n 0.05n 0.4n 1 ]
tran 0.05n 90n
let d = v(ap) - v(an)
meas tran d0 find d at=19.5n
meas tran dmax max d from=20n to=90n
meas tran qinj integ i(vq) from=19n to=23n
let amp = dmax - d0
let qq = abs(qinj)
let qm = qq * 1e15
echo RESULT walk_q:q1 $&qm fC
let a1 = amp * 1e-15 / qq
set amp1 = $&a1
op
set vddc = $&v(vdd)
let dz = v(ap) - v(an)
set dzs = $&dz
alter ITHP dc = 20e-6
source op_checked.ngs
let vinc = v(in) + 100 * (1 - opok)
echo RESULT op_vin:thr $&vinc V
let reff = ($dzs - (v(ap) - v(an))) / 20e-6
let ith = ($dzs + $amp1) / reff
alter ITHP dc = $&ith
echo RESULT threshold_1fc $amp1 V
foreach q 1.2 1.5 2 3 5 8 11
  let ip = $q * 1e-15 / tinj_c
  alter @IINJ[pulse] = [ 0 $&ip 20n 0.05n 0.05n 0.4n 1 ]
  tran 0.05n 90n
  meas tran qinj integ i(vq) from=19n to=23n
  let qm = abs(qinj) * 1e15
  echo RESULT walk_q:q$q $&qm fC
  let vhalf = $vddc / 2
  meas tran tcross when v(dout)=$&vhalf rise=1 from=20n
  let dl = (tcross - 20.25e-9) * 1e9
  echo RESULT walk_delay:q$q $&dl ns
end
.endc
"}
