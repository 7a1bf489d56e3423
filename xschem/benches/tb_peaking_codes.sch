v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peaking time of each of the 8 filter codes (S2 S1 S0), Rf = 50 kOhm, 2 fC, 5 pF, no leakage:
time from the middle of the injection step to the maximum of v(ap)-v(an) (first zero of its derivative after
the half-rise point). The code table lives in spec/peaking_codes.tsv; the error against it is derived in Tcl.} 0 -120 0 0 0.25 0.25 {}
C {channel.sym} 0 100 0 0 {name=xch }
C {devices/lab_pin.sym} 0 60 0 0 {name=l2037 lab=vdd}
C {devices/lab_pin.sym} 0 320 0 0 {name=l2038 lab=GND}
C {devices/lab_pin.sym} -120 100 0 0 {name=l2039 lab=in}
C {devices/lab_pin.sym} -120 120 0 0 {name=l2040 lab=cal}
C {devices/lab_pin.sym} -120 140 0 0 {name=l2041 lab=iref}
C {devices/lab_pin.sym} -120 160 0 0 {name=l2042 lab=rf25}
C {devices/lab_pin.sym} -120 180 0 0 {name=l2043 lab=s0}
C {devices/lab_pin.sym} -120 200 0 0 {name=l2044 lab=s1}
C {devices/lab_pin.sym} -120 220 0 0 {name=l2045 lab=s2}
C {devices/lab_pin.sym} -120 240 0 0 {name=l2046 lab=ap}
C {devices/lab_pin.sym} -120 260 0 0 {name=l2047 lab=an}
C {devices/lab_pin.sym} 120 100 0 0 {name=l2048 lab=dout}
C {devices/vsource.sym} 200 100 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 200 70 0 0 {name=l2049 lab=vdd}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2050 lab=GND}
C {devices/isource.sym} 400 100 0 0 {name=IREF value=10u}
C {devices/lab_pin.sym} 400 70 0 0 {name=l2051 lab=vdd}
C {devices/lab_pin.sym} 400 130 0 0 {name=l2052 lab=iref}
C {devices/capa.sym} 600 100 0 0 {name=CDET value=5p m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l2053 lab=in}
C {devices/lab_pin.sym} 600 130 0 0 {name=l2054 lab=GND}
C {devices/isource.sym} 800 100 0 0 {name=ILEAK value=\{ileak\}}
C {devices/lab_pin.sym} 800 70 0 0 {name=l2055 lab=in}
C {devices/lab_pin.sym} 800 130 0 0 {name=l2056 lab=GND}
C {devices/vsource.sym} 1000 100 0 0 {name=VCAL value="pwl(0 \{vcal0\} 20n \{vcal0\} 20.5n \{vcal0-dv\})"}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l2057 lab=cal}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l2058 lab=GND}
C {devices/vsource.sym} 1200 100 0 0 {name=VRF value=\{rf25v*vdd\}}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l2059 lab=rf25}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l2060 lab=GND}
C {devices/vsource.sym} 1400 100 0 0 {name=VS0 value=\{b0*vdd\}}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l2061 lab=s0}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l2062 lab=GND}
C {devices/vsource.sym} 0 260 0 0 {name=VS1 value=\{b1*vdd\}}
C {devices/lab_pin.sym} 0 230 0 0 {name=l2063 lab=s1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l2064 lab=GND}
C {devices/vsource.sym} 200 260 0 0 {name=VS2 value=\{b2*vdd\}}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2065 lab=s2}
C {devices/lab_pin.sym} 200 290 0 0 {name=l2066 lab=GND}
C {devices/isource.sym} 400 260 0 0 {name=ITHP value=\{ithp\}}
C {devices/lab_pin.sym} 400 230 0 0 {name=l2067 lab=ap}
C {devices/lab_pin.sym} 400 290 0 0 {name=l2068 lab=GND}
C {devices/isource.sym} 600 260 0 0 {name=ITHN value=\{ithn\}}
C {devices/lab_pin.sym} 600 230 0 0 {name=l2069 lab=an}
C {devices/lab_pin.sym} 600 290 0 0 {name=l2070 lab=GND}
C {devices/capa.sym} 800 260 0 0 {name=CLOAD value=20f m=1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l2071 lab=dout}
C {devices/lab_pin.sym} 800 290 0 0 {name=l2072 lab=GND}
C {devices/code_shown.sym} 0 470 0 0 {name=ctl only_toplevel=false value=".param vdd=1.8 ileak=0 rf25v=0 b0=1 b1=0 b2=0 dv='2e-15/52e-15' vcal0=0.9 ithp=0 ithn=0
.csparam cinj_nom=52e-15
.option method=gear
.control
* Every operating point by a short transient from zero (no Newton from scratch, no gmin or source stepping): Newton
* can otherwise reach a non-physical solution with the feedback string's middle node at tens of volts, where the
* kit's xhigh_po voltage coefficient makes a resistor negative. Supplies are not ramped (that leaves current
* sources scaled). Each operating point is checked: op_vin (the input node, pushed out of range when the booster
* outputs or the preamp output are off their physical range) is reported and the runner refuses a run outside 0.3..1 V.
optran 0 0 0 5n 12u 0
* One short transient per code from the channel's operating point (switch levels set by alter), 2 fC at 20 ns.
source op_checked.ngs
set vddv = $&v(vdd)
let vinc = v(in) + 100 * (1 - opok)
echo RESULT op_vin $&vinc V
foreach c 0 1 2 3 4 5 6 7
  let cc = $c
  let v0 = (cc - 2 * floor(cc / 2)) * $vddv
  let v1 = (floor(cc / 2) - 2 * floor(cc / 4)) * $vddv
  let v2 = floor(cc / 4) * $vddv
  alter VS0 dc = $&v0
  alter VS1 dc = $&v1
  alter VS2 dc = $&v2
  source op_checked.ngs
  let vinc = v(in) + 100 * (1 - opok)
  echo RESULT op_vin:code$c $&vinc V
  tran 0.05n 150n 0 0.1n
  let d = v(ap) - v(an)
  let dd = deriv(d)
  meas tran d0 find d at=18n
  meas tran dmax max d from=20n to=150n
  let amp = dmax - d0
  let thr = d0 + 0.5 * amp
  meas tran t50 when d=$&thr rise=1 from=20n
  meas tran tmax when dd=0 fall=1 from=$&t50
  let tp = (tmax - 20e-9 - 0.25e-9) * 1e9
  let a = amp * 1e3
  echo RESULT peaking_time:code$c $&tp ns
  echo RESULT peak_2fc:code$c $&a mV
  * waveform kept in the run folder for the pulse-shape plot (sim/plot_channel.tcl), not a figure
  let dmv = (d - d0) * 1e3
  wrdata pulse_code$c dmv
end
.endc
"}
