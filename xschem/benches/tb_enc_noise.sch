v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENC: .noise of the whole channel, output v(ap)-v(an) at the discriminator input, 5 pF detector, 0 and 2 uA leakage
with its shot noise (RSH copied by FSH), integrated 1 kHz..10 GHz, divided by the peak per electron of a 1 fC injection
(current pulse out of the input, charge from its current) measured in the same setting (filter code, feedback, leakage). Breakdown by device group from the per-device noise.} 0 -160 0 0 0.25 0.25 {}
C {channel.sym} 0 100 0 0 {name=xch }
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
C {devices/capa.sym} 600 100 0 0 {name=CDET value='cdet' m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 600 130 0 0 {name=l18 lab=GND}
C {devices/isource.sym} 800 100 0 0 {name=ILEAK value=\{ileak\}}
C {devices/lab_pin.sym} 800 70 0 0 {name=l19 lab=in}
C {devices/lab_pin.sym} 800 130 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 1000 100 0 0 {name=VCAL value="dc \{vcal0\} ac 1"}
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
C {devices/isource.sym} 1600 100 0 0 {name=IINJ value="pwl(0 0 20n 0 20.05n 2.2222222u 20.45n 2.2222222u 20.5n 0)"}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l2040 lab=in}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l2041 lab=qsense}
C {devices/vsource.sym} 1800 100 0 0 {name=VQ value=0}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l2042 lab=qsense}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l2043 lab=GND}
C {devices/code_shown.sym} 0 470 0 0 {name=ctl only_toplevel=false value=".param vdd=1.8 cdet=5p ileak=0 rf25v=0 b0=0 b1=0 b2=1 vcal0=0.9 ithp=0 ithn=0
* Leakage shot noise 2qI: the bench's current source ILEAK is noiseless, so the thermal noise current of RSH
* (1 kOhm, no DC current: it sits across the 0 V source VSH) is copied into the input by FSH with gain
* g = sqrt(q I RSH / (2 k T)): g^2 4kT/RSH = 2 q I. Bench-only elements (drive and load), not channel.
RSH shn 0 1k
VSH shn 0 dc 0
FSH in 0 VSH 0
* The kit's res_xhigh_po body is noiseless as ngspice reads it; the project's model library (sim/models.tcl) gives it
* back its thermal noise: the feedback resistor's body noise is reported as its own group (rf_body).
.option method=gear
.control
* Every operating point by a short transient from zero, then op, each checked (op_vin; see tb_time_walk).
* Analyses write their own chatter to analysis.log (>>&): with ngspice's stdout block-buffered and its notes on
* stderr, a note can land inside a RESULT line once the output passes the pipe buffer (seen here). An analysis that
* fails therefore shows in the figures instead: op_vin is pushed out of range when the op is off, the transient
* stops short of its end or the noise sweep is short, and the runner refuses the run.
optran 0 0 0 5n 12u 0
source op_checked.ngs
set vddv = $&v(vdd)
set vc0 = $&v(cal)
let vinc = v(in) + 100 * (1 - opok)
echo RESULT op_vin $&vinc V
* vectors live in the plot they are made in: figures that cross analyses are kept as variables
set qe = 1.602176634e-19
set kb = 1.380649e-23
let tkv = __TEMP__ + 273.15
set tk = $&tkv
* 1 fC drawn out of the input by IINJ (0.5 ns), measured from its current (VQ), not assumed; CAL stays at DC because
* a CAL step also charges the CAL net's wiring, which only the extracted view has (the gain, and ENC, came out 20 % off)
* cases: leakage 2 / 0 uA, feedback 50 / 25 kOhm (rf 0 / 1), filter codes. Short form (CI): codes 4 and 5, which
* bracket 8 ns, at 2 uA for both feedback settings (the enc row). Full form (__FULL__ = 1): codes 4 and 5 in every
* leakage/feedback case and all 8 codes at 2 uA and 50 kOhm (ENC against peaking time).
foreach lk 2 0
 foreach rf 0 1
  foreach c 0 1 2 3 4 5 6 7
   let cc = $c
   let lkv = $lk
   let rfv = $rf
   let doit = ((cc eq 4) + (cc eq 5)) * ((lkv eq 2) + __FULL__) + __FULL__ * (lkv eq 2) * (rfv eq 0)
   if doit > 0
    let ilk = lkv * 1e-6
    alter ILEAK dc = $&ilk
    let gsh = sqrt($qe * ilk * 1e3 / (2 * $kb * $tk))
    alter FSH gain = $&gsh
    let vrf = rfv * $vddv
    alter VRF dc = $&vrf
    let v0 = (cc - 2 * floor(cc / 2)) * $vddv
    let v1 = (floor(cc / 2) - 2 * floor(cc / 4)) * $vddv
    let v2 = floor(cc / 4) * $vddv
    alter VS0 dc = $&v0
    alter VS1 dc = $&v1
    alter VS2 dc = $&v2
    set tag = leak$lk:rf$rf:code$c
    source op_checked.ngs
    * the tran and noise below take their own op from the step op_checked left set; the tran's start is checked
    * against this op (d0 against dab)
    let vinc = v(in) + 100 * (1 - opok)
    set vins = $&vinc
    * state marker (see doc/noise.md: the channel settles in one of two DC states): v(ap)-v(an) and the
    * leakage-compensation error amplifier's output at this op
    let dab = v(ap) - v(an)
    set dabs = $&dab
    let ea2 = v(xch.xpre.ea2)
    set ea2s = $&ea2
    tran 0.05n 150n 0 0.1n >>& analysis.log
    let tranok = time[length(time) - 1] gt 149.9e-9
    set tranoks = $&tranok
    let d = v(ap) - v(an)
    let dd = deriv(d)
    meas tran d0 find d at=18n
    meas tran dmax max d from=20n to=150n
    meas tran qinj integ i(vq) from=18n to=140n
    set d0s = $&d0
    let amp = dmax - d0
    let thr = d0 + 0.5 * amp
    meas tran t50 when d=$&thr rise=1 from=20n
    meas tran tmax when dd=0 fall=1 from=$&t50
    let tp = (tmax - 20.25e-9) * 1e9
    let gpev = amp * $qe / abs(qinj)
    set gpe = $&gpev
    let gmv = amp / abs(qinj) * 1e-15 * 1e3
    echo RESULT tp_meas:$tag $&tp ns
    echo RESULT gain_noise:$tag $&gmv mV/fC
    noise v(ap,an) VCAL dec 20 1k 10G 1 >>& analysis.log
    let vtot = onoise_total
    let enc = vtot / $gpe
    echo RESULT onoise_rms:$tag $&vtot V
    echo RESULT enc_case:$tag $&enc e-

    let g_input_thermal = onoise_total.m.xch.xpre.xm1.msky130_fd_pr__nfet_01v8^2 - onoise_total.m.xch.xpre.xm1.msky130_fd_pr__nfet_01v8.1overf^2
    let g_input_flicker = onoise_total.m.xch.xpre.xm1.msky130_fd_pr__nfet_01v8.1overf^2
    let g_feedback_r = onoise_total_r.xch.xpre.xrf1.x0.rend1^2 + onoise_total_r.xch.xpre.xrf1.x0.rend2^2 + onoise_total_r.xch.xpre.xrf2.x0.rend1^2 + onoise_total_r.xch.xpre.xrf2.x0.rend2^2 + onoise_total.m.xch.xpre.xmsw.msky130_fd_pr__nfet_01v8^2
    let g_leak_shot = onoise_total_rsh^2
    let g_rf_body = onoise_total_r.xch.xpre.xrf1.x0.rbody^2 + onoise_total_r.xch.xpre.xrf2.x0.rbody^2
    let g_load = onoise_total.m.xch.xpre.xm4.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xpre.xm5.msky130_fd_pr__pfet_01v8^2
    let g_comp = onoise_total.m.xch.xpre.xmlc.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xpre.xmea1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xpre.xmea2.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xpre.xmea3.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xpre.xmea4.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xpre.xcslow.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xpre.xmsk.msky130_fd_pr__nfet_01v8^2
    let g_booster = onoise_total.m.xch.xbst.xmb1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xbst.xmb2.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xbst.xmpb1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xbst.xmpb2.msky130_fd_pr__pfet_01v8^2 + onoise_total_r.xch.xbst.xrl1.x0.rend1^2 + onoise_total_r.xch.xbst.xrl1.x0.rend2^2 + onoise_total_r.xch.xbst.xrl2.x0.rend1^2 + onoise_total_r.xch.xbst.xrl2.x0.rend2^2 + onoise_total_r.xch.xbst.xrl1.x0.rbody^2 + onoise_total_r.xch.xbst.xrl2.x0.rbody^2
    let g_bias = onoise_total.m.xch.xbias.xmr.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xbias.xmr2.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xbias.xmpd.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xbias.xmdisc.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xbias.xmnb.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xbias.xmnbd.msky130_fd_pr__nfet_01v8^2
    let g_preamp_other = onoise_total.m.xch.xpre.xm2.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xpre.xm3.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xpre.xm3l.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xpre.xmbl.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xpre.xmpc.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xpre.xmpb2.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xpre.xmpb2n.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xpre.xm6.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xpre.xm7.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xpre.xmrep.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xpre.xmrepb.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xch.xpre.xmrc.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xch.xpre.xcf.msky130_fd_pr__pfet_01v8^2
    let gsum = 0
    let e_input_thermal = sqrt(abs(g_input_thermal)) / $gpe
    echo RESULT enc_part:input_thermal:$tag $&e_input_thermal e-
    let gsum = gsum + g_input_thermal
    let e_input_flicker = sqrt(abs(g_input_flicker)) / $gpe
    echo RESULT enc_part:input_flicker:$tag $&e_input_flicker e-
    let gsum = gsum + g_input_flicker
    let e_feedback_r = sqrt(abs(g_feedback_r)) / $gpe
    echo RESULT enc_part:feedback_r:$tag $&e_feedback_r e-
    let gsum = gsum + g_feedback_r
    let e_leak_shot = sqrt(abs(g_leak_shot)) / $gpe
    echo RESULT enc_part:leak_shot:$tag $&e_leak_shot e-
    let gsum = gsum + g_leak_shot
    let e_rf_body = sqrt(abs(g_rf_body)) / $gpe
    echo RESULT enc_part:rf_body:$tag $&e_rf_body e-
    let gsum = gsum + g_rf_body
    let e_load = sqrt(abs(g_load)) / $gpe
    echo RESULT enc_part:load:$tag $&e_load e-
    let gsum = gsum + g_load
    let e_comp = sqrt(abs(g_comp)) / $gpe
    echo RESULT enc_part:comp:$tag $&e_comp e-
    let gsum = gsum + g_comp
    let e_booster = sqrt(abs(g_booster)) / $gpe
    echo RESULT enc_part:booster:$tag $&e_booster e-
    let gsum = gsum + g_booster
    let e_bias = sqrt(abs(g_bias)) / $gpe
    echo RESULT enc_part:bias:$tag $&e_bias e-
    let gsum = gsum + g_bias
    let e_preamp_other = sqrt(abs(g_preamp_other)) / $gpe
    echo RESULT enc_part:preamp_other:$tag $&e_preamp_other e-
    let gsum = gsum + g_preamp_other
    let e_rest = sqrt(abs(vtot^2 - gsum)) / $gpe
    echo RESULT enc_part:rest:$tag $&e_rest e-
    set vtots = $&vtot
    setplot previous
    let fr = real(frequency)
    let s2 = onoise_spectrum^2
    let nn = length(fr)
    let dtr = abs($d0s - $dabs)
    let vin2 = $vins + 100 * (1 - $tranoks) + 100 * (nn lt 141) + 100 * (dtr gt 1e-3)
    echo RESULT op_vin:$tag $&vin2 V
    echo RESULT op_state_dab:$tag $dabs V
    echo RESULT op_state_ea2:$tag $ea2s V
    let df = fr[1,nn-1] - fr[0,nn-2]
    let sm = (s2[1,nn-1] + s2[0,nn-2]) / 2
    let lo = fr[1,nn-1] le 1e6
    let vall = sqrt(mean(df * sm) * (nn - 1))
    let vlf = sqrt(mean(df * sm * lo) * (nn - 1))
    let elf = vlf / $gpe
    let eint = vall / $gpe
    echo RESULT enc_below_1mhz:$tag $&elf e-
    echo RESULT enc_trapz:$tag $&eint e-
    let spec = ($lk eq 2) * ($rf eq 0) * ($c eq 4)
    if spec > 0
     let g_input_thermal = onoise.m.xch.xpre.xm1.msky130_fd_pr__nfet_01v8^2 - onoise.m.xch.xpre.xm1.msky130_fd_pr__nfet_01v8.1overf^2
     let g_input_flicker = onoise.m.xch.xpre.xm1.msky130_fd_pr__nfet_01v8.1overf^2
     let g_feedback_r = onoise_r.xch.xpre.xrf1.x0.rend1^2 + onoise_r.xch.xpre.xrf1.x0.rend2^2 + onoise_r.xch.xpre.xrf2.x0.rend1^2 + onoise_r.xch.xpre.xrf2.x0.rend2^2 + onoise.m.xch.xpre.xmsw.msky130_fd_pr__nfet_01v8^2
     let g_leak_shot = onoise_rsh^2
     let g_rf_body = onoise_r.xch.xpre.xrf1.x0.rbody^2 + onoise_r.xch.xpre.xrf2.x0.rbody^2
     let g_load = onoise.m.xch.xpre.xm4.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xpre.xm5.msky130_fd_pr__pfet_01v8^2
     let g_comp = onoise.m.xch.xpre.xmlc.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xpre.xmea1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xpre.xmea2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xpre.xmea3.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xpre.xmea4.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xpre.xcslow.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xpre.xmsk.msky130_fd_pr__nfet_01v8^2
     let g_booster = onoise.m.xch.xbst.xmb1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xbst.xmb2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xbst.xmpb1.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xbst.xmpb2.msky130_fd_pr__pfet_01v8^2 + onoise_r.xch.xbst.xrl1.x0.rend1^2 + onoise_r.xch.xbst.xrl1.x0.rend2^2 + onoise_r.xch.xbst.xrl2.x0.rend1^2 + onoise_r.xch.xbst.xrl2.x0.rend2^2 + onoise_r.xch.xbst.xrl1.x0.rbody^2 + onoise_r.xch.xbst.xrl2.x0.rbody^2
     let g_bias = onoise.m.xch.xbias.xmr.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xbias.xmr2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xbias.xmpd.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xbias.xmdisc.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xbias.xmnb.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xbias.xmnbd.msky130_fd_pr__nfet_01v8^2
     let g_preamp_other = onoise.m.xch.xpre.xm2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xpre.xm3.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xpre.xm3l.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xpre.xmbl.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xpre.xmpc.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xpre.xmpb2.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xpre.xmpb2n.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xpre.xm6.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xpre.xm7.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xpre.xmrep.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xpre.xmrepb.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xpre.xmrc.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xpre.xcf.msky130_fd_pr__pfet_01v8^2
     let k = 0
     while k < nn
      let fk = fr[k]
      let sk = s2[k]
      echo RESULT nspec_f:$&k $&fk Hz
      echo RESULT nspec:total:$&k $&sk V^2/Hz
      let sg = g_input_thermal[k]
      echo RESULT nspec:input_thermal:$&k $&sg V^2/Hz
      let sg = g_input_flicker[k]
      echo RESULT nspec:input_flicker:$&k $&sg V^2/Hz
      let sg = g_feedback_r[k]
      echo RESULT nspec:feedback_r:$&k $&sg V^2/Hz
      let sg = g_leak_shot[k]
      echo RESULT nspec:leak_shot:$&k $&sg V^2/Hz
      let sg = g_rf_body[k]
      echo RESULT nspec:rf_body:$&k $&sg V^2/Hz
      let sg = g_load[k]
      echo RESULT nspec:load:$&k $&sg V^2/Hz
      let sg = g_comp[k]
      echo RESULT nspec:comp:$&k $&sg V^2/Hz
      let sg = g_booster[k]
      echo RESULT nspec:booster:$&k $&sg V^2/Hz
      let sg = g_bias[k]
      echo RESULT nspec:bias:$&k $&sg V^2/Hz
      let sg = g_preamp_other[k]
      echo RESULT nspec:preamp_other:$&k $&sg V^2/Hz
      let k = k + 2
     end
    end
   end
  end
 end
end
.endc
"}
