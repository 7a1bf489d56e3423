v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge response: 5 pF detector, 0 and 2 uA leakage leaving the input, negative steps on CAL through the
52 fF injection capacitor (1, 1.5, 2 fC at 3.0, 3.1, 3.2 us, after the leakage loop has settled; the charge is integrated from the CAL source current, not assumed).
Gain = least-squares slope of the peak of v(ap)-v(an) against charge, per feedback setting (sim/derive.tcl); nominal setting
Rf = 50 kOhm, filter code 1 (the spec row holds gain at nominal; 25 kOhm reported as gain_rf25k).} 0 -140 0 0 0.25 0.25 {}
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
C {devices/isource.sym} 800 100 0 0 {name=ILEAK value="pwl(0 0 1u \{ileak\})"}
C {devices/lab_pin.sym} 800 70 0 0 {name=l2019 lab=in}
C {devices/lab_pin.sym} 800 130 0 0 {name=l2020 lab=GND}
C {devices/vsource.sym} 1000 100 0 0 {name=VCAL value="pwl(0 \{vcal0\} 3u \{vcal0\} 3.0005u \{vcal0-dv1\} 3.1u \{vcal0-dv1\} 3.1005u \{vcal0-dv1-dv2\} 3.2u \{vcal0-dv1-dv2\} 3.2005u \{vcal0-dv1-dv2-dv3\})"}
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
C {devices/code_shown.sym} 0 470 0 0 {name=ctl only_toplevel=false value=".param vdd=1.8 ileak=0 rf25v=0 b0=1 b1=0 b2=0 vcal0=0.9 ithp=0 ithn=0
.param dv1='1e-15/52e-15' dv2='1.5e-15/52e-15' dv3='2e-15/52e-15'
.csparam cinj_nom=52e-15
.option method=gear itl1=1000
* The op can otherwise settle in a non-physical state with the follower output below ground: an initial guess
* and enough Newton iterations before gmin stepping (which lands in that state) are given here.
.nodeset v(in)=0.6 v(xch.pout)=0.55 v(xch.xpre.outc)=1.0 v(xch.xpre.x)=0.5 v(xch.xpre.rfm)=0.58 v(xch.xpre.g2)=1.2
.control
* Operating point with a check: Newton from scratch can land in a non-physical state where the kit's xhigh_po
* voltage coefficient makes a resistor negative at tens of volts; then it is solved again with a larger gmin, and
* later analyses start from this solution. op_vin is reported so the runner refuses a run that is still wrong.
op
let ok = (v(in) gt 0.3) * (v(in) lt 1.0) * (v(ap) gt 0.5) * (v(an) gt 0.5)
if ok eq 0
  option gmin=1e-10
  op
  option gmin=1e-12
end
let ok = (v(in) gt 0.3) * (v(in) lt 1.0) * (v(ap) gt 0.5) * (v(an) gt 0.5)
if ok eq 0
  option gmin=1e-11
  op
  option gmin=1e-12
end
set vddv = $&v(vdd)
* The leakage is ramped in over 1 us in the transient and the slow compensation loop settles before the charges
* come (3.0, 3.1, 3.2 us); every transient starts from the checked operating point above (no reset).
foreach lk 0 2
  foreach rf 0 1
    let lka = $lk * 1e-6
    alter @ILEAK[pwl] = [ 0 0 1u $&lka ]
    foreach st 0.25 0.5 0.75 1
      let vrf = $rf * $vddv * $st
      alter VRF dc = $&vrf
      op
    end
    tran 0.1n 3.3u 0 0.2n
    let vin = v(in)
    meas tran vin0 find vin at=2.99u
    echo RESULT op_vin:leak$lk:rf$rf $&vin0 V
    let d = v(ap) - v(an)
    foreach k 0 1 2
      let t0 = 3e-6 + $k * 100e-9
      let tb = t0 - 5e-9
      let te = t0 + 95e-9
      let ti = t0 + 5e-9
      meas tran d0 find d at=$&tb
      meas tran dmax max d from=$&t0 to=$&te
      meas tran qinj integ i(vcal) from=$&tb to=$&ti
      let amp = (dmax - d0) * 1e3
      let qq = abs(qinj) * 1e15
      echo RESULT inj_amp:leak$lk:rf$rf:q$k $&amp mV
      echo RESULT inj_q:leak$lk:rf$rf:q$k $&qq fC
    end
  end
end
.endc
"}
