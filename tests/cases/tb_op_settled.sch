v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating point check of tests/test_op_settled.tcl: the channel at the nominal setting of tb_supply_op (Rf 50 kOhm,
code 2, no leakage); the op the benches take after sim/op_checked.ngs (its accepted transient op) against a 200 us
transient op at a 5 ns step, and the benches' old unchecked 12 us transient op beside them.} 0 -120 0 0 0.25 0.25 {}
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
* the channel benches' own start: a 12 us transient op
optran 0 0 0 5n 12u 0
source op_checked.ngs
let vinc = v(in) + 100 * (1 - opok)
set opoks = $&opok
echo RESULT op_vin $&vinc V
echo RESULT chk_len $opc_len s
* the op the bench's following analyses take: the accepted transient op op_checked leaves in force
op >>& analysis.log
let isup = -i(vdd) * 1e3
echo RESULT chk_isup $&isup mA
echo RESULT chk_ea2 $&v(xch.xpre.ea2) V
echo RESULT chk_ap $&v(ap) V
echo RESULT chk_an $&v(an) V
echo RESULT chk_pout $&v(xch.pout) V
echo RESULT chk_dout $&v(dout) V
* the references only beside an accepted op: the runner refuses a run whose op_vin is out of range whatever else it gives
if $opoks eq 1
 * the long-settled reference: a 200 us transient op
 optran 0 0 0 5n 200u 0
 op >>& analysis.log
 let isup = -i(vdd) * 1e3
 echo RESULT ref_isup $&isup mA
 echo RESULT ref_ea2 $&v(xch.xpre.ea2) V
 echo RESULT ref_ap $&v(ap) V
 echo RESULT ref_an $&v(an) V
 echo RESULT ref_pout $&v(xch.pout) V
 echo RESULT ref_dout $&v(dout) V
 * the unchecked 12 us transient op the benches took before the check
 optran 0 0 0 5n 12u 0
 op >>& analysis.log
 let isup = -i(vdd) * 1e3
 echo RESULT raw_isup $&isup mA
 echo RESULT raw_ea2 $&v(xch.xpre.ea2) V
 echo RESULT raw_ap $&v(ap) V
 echo RESULT raw_an $&v(an) V
 echo RESULT raw_pout $&v(xch.pout) V
 echo RESULT raw_dout $&v(dout) V
end
.endc
"}
