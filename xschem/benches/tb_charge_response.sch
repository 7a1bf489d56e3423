v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge response: 5 pF detector, 0 and 2 uA leakage leaving the input, charges of 1, 1.5, 2 fC drawn out of the input as
0.5 ns current pulses (the detector's signal) at 20, 120, 220 ns from the settled operating point; the charge is integrated from
the pulse source's current (VQ), not assumed. CAL is held at its DC level: a step through the 52 fF injection capacitor would
also charge the CAL net's wiring, which the extracted view has and the schematic has not (27 % more charge from VCAL at tt).
Gain = least-squares slope of the peak of v(ap)-v(an) against charge, per feedback setting (sim/derive.tcl); nominal setting
Rf = 50 kOhm, filter code 2 (6.6 ns, mid-range; the spec row holds gain at nominal; 25 kOhm reported as gain_rf25k;
the peak per code is in the peaking_codes bench). Resting level v(ap)-v(an) of each case's operating point (rest_level): its
shift from 0 to 2 uA over the gain is the leakage_shift row (sim/derive.tcl).} 0 -140 0 0 0.25 0.25 {}
C {channel.sym} 0 100 0 0 {name=xch }
C {devices/lab_pin.sym} 0 60 0 0 {name=l2001 lab=vdd}
C {devices/lab_pin.sym} 0 320 0 0 {name=l2002 lab=GND}
C {devices/lab_pin.sym} -120 100 0 0 {name=l2003 lab=in}
C {devices/lab_pin.sym} -120 120 0 0 {name=l2004 lab=cal}
C {devices/lab_pin.sym} -120 140 0 0 {name=l2005 lab=iref}
C {devices/lab_pin.sym} -120 160 0 0 {name=l2006 lab=rf25}
C {devices/lab_pin.sym} -120 180 0 0 {name=l2007 lab=s0}
C {devices/lab_pin.sym} -120 200 0 0 {name=l2008 lab=s1}
C {devices/lab_pin.sym} -120 220 0 0 {name=l2009 lab=s2}
C {devices/lab_pin.sym} -120 240 0 0 {name=l2010 lab=ap}
C {devices/lab_pin.sym} -120 260 0 0 {name=l2011 lab=an}
C {devices/lab_pin.sym} 120 100 0 0 {name=l2012 lab=dout}
C {devices/vsource.sym} 200 100 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 200 70 0 0 {name=l2013 lab=vdd}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2014 lab=GND}
C {devices/isource.sym} 400 100 0 0 {name=IREF value=10u}
C {devices/lab_pin.sym} 400 70 0 0 {name=l2015 lab=vdd}
C {devices/lab_pin.sym} 400 130 0 0 {name=l2016 lab=iref}
C {devices/capa.sym} 600 100 0 0 {name=CDET value=5p m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l2017 lab=in}
C {devices/lab_pin.sym} 600 130 0 0 {name=l2018 lab=GND}
C {devices/isource.sym} 800 100 0 0 {name=ILEAK value=\{ileak\}}
C {devices/lab_pin.sym} 800 70 0 0 {name=l2019 lab=in}
C {devices/lab_pin.sym} 800 130 0 0 {name=l2020 lab=GND}
C {devices/vsource.sym} 1000 100 0 0 {name=VCAL value=\{vcal0\}}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l2021 lab=cal}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l2022 lab=GND}
C {devices/vsource.sym} 1200 100 0 0 {name=VRF value=\{rf25v*vdd\}}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l2023 lab=rf25}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l2024 lab=GND}
C {devices/vsource.sym} 1400 100 0 0 {name=VS0 value=\{b0*vdd\}}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l2025 lab=s0}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l2026 lab=GND}
C {devices/vsource.sym} 0 260 0 0 {name=VS1 value=\{b1*vdd\}}
C {devices/lab_pin.sym} 0 230 0 0 {name=l2027 lab=s1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l2028 lab=GND}
C {devices/vsource.sym} 200 260 0 0 {name=VS2 value=\{b2*vdd\}}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2029 lab=s2}
C {devices/lab_pin.sym} 200 290 0 0 {name=l2030 lab=GND}
C {devices/isource.sym} 400 260 0 0 {name=ITHP value=\{ithp\}}
C {devices/lab_pin.sym} 400 230 0 0 {name=l2031 lab=ap}
C {devices/lab_pin.sym} 400 290 0 0 {name=l2032 lab=GND}
C {devices/isource.sym} 600 260 0 0 {name=ITHN value=\{ithn\}}
C {devices/lab_pin.sym} 600 230 0 0 {name=l2033 lab=an}
C {devices/lab_pin.sym} 600 290 0 0 {name=l2034 lab=GND}
C {devices/capa.sym} 800 260 0 0 {name=CLOAD value=20f m=1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l2035 lab=dout}
C {devices/lab_pin.sym} 800 290 0 0 {name=l2036 lab=GND}
C {devices/isource.sym} 1600 100 0 0 {name=IINJ value="pwl(0 0 20n 0 20.05n \{ip1\} 20.45n \{ip1\} 20.5n 0 120n 0 120.05n \{ip2\} 120.45n \{ip2\} 120.5n 0 220n 0 220.05n \{ip3\} 220.45n \{ip3\} 220.5n 0)"}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l2040 lab=in}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l2041 lab=qsense}
C {devices/vsource.sym} 1800 100 0 0 {name=VQ value=0}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l2042 lab=qsense}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l2043 lab=GND}
C {devices/code_shown.sym} 0 470 0 0 {name=ctl only_toplevel=false value=".param vdd=1.8 ileak=0 rf25v=0 b0=0 b1=1 b2=0 vcal0=0.9 ithp=0 ithn=0
.param ip1='1e-15/0.45e-9' ip2='1.5e-15/0.45e-9' ip3='2e-15/0.45e-9'
.csparam cinj_nom=52e-15
.option method=gear
.control
* Every operating point by a short transient from zero (no Newton from scratch, no gmin or source stepping): Newton
* can otherwise reach a non-physical solution with the feedback string's middle node at tens of volts, where the
* kit's xhigh_po voltage coefficient makes a resistor negative. Supplies are not ramped (that leaves current
* sources scaled). Each operating point is checked: op_vin (the input node, pushed out of range when the booster
* outputs or the preamp output are off their physical range) is reported and the runner refuses a run outside 0.3..1 V.
optran 0 0 0 5n 12u 0
* The leakage is a DC current: the operating point includes the settled leakage-compensation loop, so each
* transient starts settled and the charges come at 20, 120 and 220 ns. op_vin is reported per case so the runner
* refuses a run whose operating point is not physical.
op
set vddv = $&v(vdd)
foreach lk 0 2
  foreach rf 0 1
    let lka = $lk * 1e-6
    alter ILEAK dc = $&lka
    let vrf = $rf * $vddv
    alter VRF dc = $&vrf
    source op_checked.ngs
    let vinc = v(in) + 100 * (1 - opok)
    echo RESULT op_vin:leak$lk:rf$rf $&vinc V
    let rest = (v(ap) - v(an)) * 1e3
    echo RESULT rest_level:leak$lk:rf$rf $&rest mV
    tran 0.1n 320n 0 0.2n
    let d = v(ap) - v(an)
    foreach k 0 1 2
      let t0 = 20e-9 + $k * 100e-9
      let tb = t0 - 2e-9
      let te = t0 + 95e-9
      let ti = t0 + 90e-9
      meas tran d0 find d at=$&tb
      meas tran dmax max d from=$&t0 to=$&te
      meas tran qinj integ i(vq) from=$&tb to=$&ti
      let amp = (dmax - d0) * 1e3
      let qq = abs(qinj) * 1e15
      echo RESULT inj_amp:leak$lk:rf$rf:q$k $&amp mV
      echo RESULT inj_q:leak$lk:rf$rf:q$k $&qq fC
    end
  end
end
.endc
"}
