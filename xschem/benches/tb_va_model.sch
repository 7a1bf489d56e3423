v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Verilog-A model of the channel (views/channel.va, compiled by views/build_va.tcl into build/views/channel.osdi).
The channel symbol is netlisted as the subcircuit in the code block (spice_sym_def), an OSDI device N1.
5 pF detector; 1, 1.5, 2 fC as negative steps on CAL through the model's 52 fF (charge integrated from i(vcal)).
Per code (Rf 50 kOhm) and for Rf 25 kOhm at code 1: peak and peaking time at the internal node disc_in, gain =
least-squares slope; .noise ENC per code; threshold shift per uA sunk from AP and AN; discriminator fires at
0.9, 1.1, 1.2 fC with a 1 fC threshold; delay and walk for 1.2 to 11 fC at a 1 fC threshold (code 2, as tb_time_walk).} 0 -160 0 0 0.25 0.25 {}
C {channel.sym} 0 100 0 0 {name=xch
schematic=channel_va
spice_sym_def=".subckt channel_va IN CAL IREF RF25 S0 S1 S2 AP AN DOUT VDD VSS
N1 IN CAL IREF RF25 S0 S1 S2 AP AN DOUT VDD VSS chmod
.ends"}
C {devices/lab_pin.sym} 0 60 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 320 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -120 100 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} -120 120 0 0 {name=l4 lab=cal}
C {devices/lab_pin.sym} -120 140 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} -120 160 0 0 {name=l6 lab=rf25}
C {devices/lab_pin.sym} -120 180 0 0 {name=l7 lab=s0}
C {devices/lab_pin.sym} -120 200 0 0 {name=l8 lab=s1}
C {devices/lab_pin.sym} -120 220 0 0 {name=l9 lab=s2}
C {devices/lab_pin.sym} -120 240 0 0 {name=l10 lab=ap}
C {devices/lab_pin.sym} -120 260 0 0 {name=l11 lab=an}
C {devices/lab_pin.sym} 120 100 0 0 {name=l12 lab=dout}
C {devices/vsource.sym} 200 100 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 200 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 200 130 0 0 {name=l14 lab=GND}
C {devices/isource.sym} 400 100 0 0 {name=IREF value=10u}
C {devices/lab_pin.sym} 400 70 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 400 130 0 0 {name=l16 lab=iref}
C {devices/capa.sym} 600 100 0 0 {name=CDET value=5p m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 600 130 0 0 {name=l18 lab=GND}
C {devices/vsource.sym} 1000 100 0 0 {name=VCAL value="ac 1 pwl(0 \{vcal0\} 20n \{vcal0\} 20.5n \{vcal0-dv1\} 220n \{vcal0-dv1\} 220.5n \{vcal0-dv1-dv2\} 420n \{vcal0-dv1-dv2\} 420.5n \{vcal0-dv1-dv2-dv3\})"}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l21 lab=cal}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l22 lab=GND}
C {devices/vsource.sym} 1200 100 0 0 {name=VRF value=\{rf25v*vdd\}}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l23 lab=rf25}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l24 lab=GND}
C {devices/vsource.sym} 1400 100 0 0 {name=VS0 value=\{b0*vdd\}}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l25 lab=s0}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l26 lab=GND}
C {devices/vsource.sym} 0 260 0 0 {name=VS1 value=\{b1*vdd\}}
C {devices/lab_pin.sym} 0 230 0 0 {name=l27 lab=s1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l28 lab=GND}
C {devices/vsource.sym} 200 260 0 0 {name=VS2 value=\{b2*vdd\}}
C {devices/lab_pin.sym} 200 230 0 0 {name=l29 lab=s2}
C {devices/lab_pin.sym} 200 290 0 0 {name=l30 lab=GND}
C {devices/isource.sym} 400 260 0 0 {name=ITHP value=\{ithp\}}
C {devices/lab_pin.sym} 400 230 0 0 {name=l31 lab=ap}
C {devices/lab_pin.sym} 400 290 0 0 {name=l32 lab=GND}
C {devices/isource.sym} 600 260 0 0 {name=ITHN value=\{ithn\}}
C {devices/lab_pin.sym} 600 230 0 0 {name=l33 lab=an}
C {devices/lab_pin.sym} 600 290 0 0 {name=l34 lab=GND}
C {devices/capa.sym} 800 260 0 0 {name=CLOAD value=20f m=1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l35 lab=dout}
C {devices/lab_pin.sym} 800 290 0 0 {name=l36 lab=GND}
C {devices/code_shown.sym} 1000 300 0 0 {name=osdi only_toplevel=false value="tcleval(.control
pre_osdi [file normalize [file join [file dirname [xschem get schname]] .. .. build views channel.osdi]]
.endc
[source [file join [file dirname [xschem get schname]] .. .. views va_model_lines.tcl]][va_model_lines [file normalize [file join [file dirname [xschem get schname]] .. .. views channel.va]]]
)"}
C {devices/code_shown.sym} 0 470 0 0 {name=ctl only_toplevel=false value="* model: .param vamodel_<p> = the defaults of views/channel.va (written at netlist time by views/va_model_lines.tcl
* in the block above); tests override them with the runner's -param
.param vdd=1.8 rf25v=0 b0=1 b1=0 b2=0 vcal0=0.9 ithp=0 ithn=0
.param dv1='1e-15/52e-15' dv2='1.5e-15/52e-15' dv3='2e-15/52e-15'
* the walk and firing steps (CAL falls by q / cinj_nom): the model's own injection capacitor, so the charge is the nominal
* one (52 fF here gave 4 % more with the model's 54 fF; tb_time_walk injects exact charges as a current pulse)
.csparam cinj_nom=vamodel_cinj
.option method=gear
.control
op
let idd = -i(vdd) * 1e3
echo RESULT supply_current $&idd mA
set vddv = $&v(vdd)
let dz = v(ap) - v(an)
set dzs = $&dz
* threshold shift referred to disc_in: + for current sunk from AP, - for AN (mV per uA)
alter ITHP dc = 10e-6
op
let kap = ((v(ap) - v(an)) - $dzs) * -1e3 / 10
echo RESULT thr_shift_ap $&kap mV/uA
set kaps = $&kap
set glist = ( )
alter ITHP dc = 0
alter ITHN dc = 10e-6
op
let kan = ((v(ap) - v(an)) - $dzs) * -1e3 / 10
echo RESULT thr_shift_an $&kan mV/uA
alter ITHN dc = 0
foreach rf 0 1
  foreach c 0 1 2 3 4 5 6 7
    let bit0 = $c % 2
    let bit1 = floor($c / 2) % 2
    let bit2 = floor($c / 4)
    let v0 = bit0 * $vddv
    let v1 = bit1 * $vddv
    let v2 = bit2 * $vddv
    let vr = $rf * $vddv
    alter VS0 dc = $&v0
    alter VS1 dc = $&v1
    alter VS2 dc = $&v2
    alter VRF dc = $&vr
    tran 0.02n 600n
    let d = v(n.xch.n1#disc_in)
    let dd = deriv(d)
    set sq = 0
    set sa = 0
    set sqq = 0
    set sqa = 0
    foreach k 0 1 2
      let t0 = 20e-9 + $k * 200e-9
      let tb = t0 - 2e-9
      let te = t0 + 150e-9
      let ti = t0 + 10e-9
      meas tran d0 find d at=$&tb
      meas tran dmax max d from=$&t0 to=$&te
      meas tran qinj integ i(vcal) from=$&tb to=$&ti
      let amp = (dmax - d0) * 1e3
      let qq = abs(qinj) * 1e15
      let thr = d0 + 0.5 * (dmax - d0)
      meas tran t50 when d=$&thr rise=1 from=$&t0
      meas tran tmax when dd=0 fall=1 from=$&t50
      let tp = (tmax - t0 - 0.25e-9) * 1e9
      echo RESULT inj_amp:rf$rf:code$c:q$k $&amp mV
      echo RESULT inj_q:rf$rf:code$c:q$k $&qq fC
      echo RESULT peaking_time_q:rf$rf:code$c:q$k $&tp ns
      let a1 = $sq + qq
      let a2 = $sa + amp
      let a3 = $sqq + qq * qq
      let a4 = $sqa + qq * amp
      set sq = $&a1
      set sa = $&a2
      set sqq = $&a3
      set sqa = $&a4
      if $k eq 2
        echo RESULT peaking_time:rf$rf:code$c $&tp ns
      end
    end
    let g = (3 * $sqa - $sq * $sa) / (3 * $sqq - $sq * $sq)
    echo RESULT gain:rf$rf:code$c $&g mV/fC
    set gs = $&g
    if $rf eq 0
      set glist = ( $glist $gs )
      if $c eq 2
        set g1s = $gs
      end
    end
  end
end
* discriminator: code 2 and Rf 50 kOhm (as tb_time_walk), threshold = 1 fC of the measured gain: the AP sink
* brings v(ap)-v(an) from its rest level down to minus the 1 fC peak (the trip level is near 0, as tb_time_walk)
alter VS0 dc = 0
alter VS1 dc = $vddv
alter VS2 dc = 0
alter VRF dc = 0
let ith = ($dzs * 1e3 + $g1s) / $kaps * 1e-6
alter ITHP dc = $&ith
let ithu = ith * 1e6
echo RESULT ith_1fc $&ithu uA
let vhalf = $vddv / 2
set vh = $&vhalf
foreach q 0.9 1.1 1.2
  let vc1 = 0.9 - $q * 1e-15 / cinj_nom
  alter @VCAL[pwl] = [ 0 0.9 20n 0.9 20.5n $&vc1 ]
  tran 0.02n 90n
  meas tran vmx max v(dout) from=20n to=90n
  let fired = vmx gt $vh
  echo RESULT disc_fired:q$q $&fired bool
end
set dmin = 1e9
set dmax = -1e9
foreach q 1.2 1.5 2 3 5 8 11
  let vc1 = 0.9 - $q * 1e-15 / cinj_nom
  alter @VCAL[pwl] = [ 0 0.9 20n 0.9 20.5n $&vc1 ]
  tran 0.02n 90n
  meas tran tcross when v(dout)=$vh rise=1 from=20n
  let dl = (tcross - 20.25e-9) * 1e9
  echo RESULT walk_delay:q$q $&dl ns
  let lo = min(dl, $dmin)
  let hi = max(dl, $dmax)
  set dmin = $&lo
  set dmax = $&hi
end
let w = $dmax - $dmin
echo RESULT time_walk $&w ns
* ENC per code (Rf 50 kOhm): .noise at v(ap,an) (= disc_in with no DAC current), 1 kHz to 10 GHz, over the
* gain measured above. Noise runs last: after a noise analysis this ngspice no longer finds the OSDI internal
* node vectors (n.xch.n1#...) in later transients.
alter ITHP dc = 0
alter VRF dc = 0
foreach c 0 1 2 3 4 5 6 7
  let bit0 = $c % 2
  let bit1 = floor($c / 2) % 2
  let bit2 = floor($c / 4)
  let v0 = bit0 * $vddv
  let v1 = bit1 * $vddv
  let v2 = bit2 * $vddv
  alter VS0 dc = $&v0
  alter VS1 dc = $&v1
  alter VS2 dc = $&v2
  let i1 = $c + 1
  set idx = $&i1
  noise v(ap,an) VCAL dec 20 1k 10g
  let enc = onoise_total / ($glist[$idx] * 1e-3 * 1.602176634e-4)
  let nrms = onoise_total * 1e3
  echo RESULT noise_rms:code$c $&nrms mV
  echo RESULT enc:code$c $&enc e-
end
.endc
"}
