v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold per DAC code (views/, issue 9: the Verilog-A model against the transistor-level channel).
Static: v(ap)-v(an) at rest with k LSB (0.5 uA, the trim DAC LSB) sunk from AP, then from AN; trip level: the
AP sink ramped slowly from 80 uA to 0 over 8 us and v(ap)-v(an) where DOUT crosses VDD/2. Code 2, Rf 50 kOhm.
Run for both views by tests/test_va_model.tcl (the model variant is written from this file).} 0 -120 0 0 0.25 0.25 {}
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
C {devices/isource.sym} 400 260 0 0 {name=ITHP value="dc \{ithp\} pwl(0 0 1 0)"}
C {devices/lab_pin.sym} 400 230 0 0 {name=l2103 lab=ap}
C {devices/lab_pin.sym} 400 290 0 0 {name=l2104 lab=GND}
C {devices/isource.sym} 600 260 0 0 {name=ITHN value="dc \{ithn\} pwl(0 0 1 0)"}
C {devices/lab_pin.sym} 600 230 0 0 {name=l2105 lab=an}
C {devices/lab_pin.sym} 600 290 0 0 {name=l2106 lab=GND}
C {devices/capa.sym} 800 260 0 0 {name=CLOAD value=20f m=1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l2107 lab=dout}
C {devices/lab_pin.sym} 800 290 0 0 {name=l2108 lab=GND}
C {devices/code_shown.sym} 0 470 0 0 {name=ctl only_toplevel=false value=".param vdd=1.8 ileak=0 rf25v=0 b0=0 b1=1 b2=0 dv=0 vcal0=0.9 ithp=0 ithn=0
.option method=gear
.control
optran 0 0 0 5n 12u 0
source op_checked.ngs
set vddv = $&v(vdd)
let vinc = v(in) + 100 * (1 - opok)
echo RESULT op_vin $&vinc V
let d00 = (v(ap) - v(an)) * 1e3
echo RESULT thr_d:ap:k0 $&d00 mV
let vcm0 = (v(ap) + v(an)) / 2
echo RESULT thr_vcm $&vcm0 V
* static: k LSB of 0.5 uA sunk from AP (raises the threshold), then from AN (lowers it)
foreach side ap an
  foreach k 16 64 128 255
    let ik = $k * 0.5e-6
    * the transient op takes each source's value at time 0: the level is set through the pwl
    if $side eq ap
      alter @ITHP[pwl] = [ 0 $&ik 1 $&ik ]
    else
      alter @ITHN[pwl] = [ 0 $&ik 1 $&ik ]
    end
    source op_checked.ngs
    let vinc = v(in) + 100 * (1 - opok)
    echo RESULT op_vin:$side:k$k $&vinc V
    let dk = (v(ap) - v(an)) * 1e3
    echo RESULT thr_d:$side:k$k $&dk mV
  end
  alter @ITHP[pwl] = [ 0 0 1 0 ]
  alter @ITHN[pwl] = [ 0 0 1 0 ]
end
* trip level (the discriminator fires at rest with no sink: the rest level is above it): AP sink 80 uA falling
* to 0 over 1..9 us, v(ap)-v(an) rising through the trip level, DOUT rising
alter @ITHP[pwl] = [ 0 80u 1u 80u 9u 0 ]
source op_checked.ngs
let vinc = v(in) + 100 * (1 - opok)
echo RESULT op_vin:ramp $&vinc V
tran 2n 9u 0 10n
let vh = $vddv / 2
let dd = (v(ap) - v(an)) * 1e3
meas tran dout0 find v(dout) at=1u
echo RESULT thr_dout_start $&dout0 V
meas tran ttrip when v(dout)=$&vh rise=1 from=1u
meas tran vtrip find dd at=$&ttrip
echo RESULT thr_vtrip $&vtrip mV
.endc
"}
