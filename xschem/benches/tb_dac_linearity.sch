v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bench dac_linearity (CI corners, no mismatch) and dac_linearity_mc (30 fixed-seed runs at the *_mm corners). Three dac8 cells as in
one tile: xta, xtb = the two per-channel trim DACs (IBIAS 1.6 uA, LSB 0.2 uA), xg = the global DAC (IBIAS 4 uA, LSB 0.5 uA).
Ideal bench sources drive them: IBIAS currents from VDD into the pins; OUT of each held at vout = 1.3 V by VOTA / VOTB / VOG,
whose currents are the DAC currents; DUMP tied to VDD; D0..D7 from VD0..VD7 (0 or VDD), shared by the three DACs.
.control: setseed __SEED__; per run a reset (a new mismatch draw at *_mm corners), then alter of VD0..VD7 + op per code:
run 0 sweeps all 256 codes, runs 1.. only the 20 element codes (0; 1 2 4 8; 16 32 .. 240), from which sim/dac_linearity.tcl
composes the 256 currents (the run-0 sweep checks that composition: dac_superpos). RESULT dac_iout:<dac>_<code> per code and run.
With one run (dac_linearity) it also sweeps each OUT 0.9..1.8 V at code 255 (compliance: dac_compl:<dac> = max |I - I(1.3 V)|). Run 0 reports the unit
drain voltage (as14) and vcas at code 255. DNL / INL / monotonicity / LSB: sim/dac_linearity.tcl.} -400 -800 0 0 0.3 0.3 {}
C {dac8.sym} 0 0 0 0 {name=xta}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l0 sig_type=std_logic lab=ibta}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l1 sig_type=std_logic lab=dig0}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l2 sig_type=std_logic lab=dig1}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l3 sig_type=std_logic lab=dig2}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l4 sig_type=std_logic lab=dig3}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=dig4}
C {devices/lab_pin.sym} -100 20 0 0 {name=l6 sig_type=std_logic lab=dig5}
C {devices/lab_pin.sym} -100 40 0 0 {name=l7 sig_type=std_logic lab=dig6}
C {devices/lab_pin.sym} -100 60 0 0 {name=l8 sig_type=std_logic lab=dig7}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l9 sig_type=std_logic lab=ota}
C {devices/lab_pin.sym} 100 40 0 1 {name=l10 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l11 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 0 140 0 0 {name=l12 sig_type=std_logic lab=GND}
C {dac8.sym} 400 0 0 0 {name=xtb}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l13 sig_type=std_logic lab=ibtb}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l14 sig_type=std_logic lab=dig0}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l15 sig_type=std_logic lab=dig1}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l16 sig_type=std_logic lab=dig2}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l17 sig_type=std_logic lab=dig3}
C {devices/lab_pin.sym} 300 0 0 0 {name=l18 sig_type=std_logic lab=dig4}
C {devices/lab_pin.sym} 300 20 0 0 {name=l19 sig_type=std_logic lab=dig5}
C {devices/lab_pin.sym} 300 40 0 0 {name=l20 sig_type=std_logic lab=dig6}
C {devices/lab_pin.sym} 300 60 0 0 {name=l21 sig_type=std_logic lab=dig7}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l22 sig_type=std_logic lab=otb}
C {devices/lab_pin.sym} 500 40 0 1 {name=l23 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l24 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 400 140 0 0 {name=l25 sig_type=std_logic lab=GND}
C {dac8.sym} 800 0 0 0 {name=xg}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l26 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l27 sig_type=std_logic lab=dig0}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l28 sig_type=std_logic lab=dig1}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l29 sig_type=std_logic lab=dig2}
C {devices/lab_pin.sym} 700 -20 0 0 {name=l30 sig_type=std_logic lab=dig3}
C {devices/lab_pin.sym} 700 0 0 0 {name=l31 sig_type=std_logic lab=dig4}
C {devices/lab_pin.sym} 700 20 0 0 {name=l32 sig_type=std_logic lab=dig5}
C {devices/lab_pin.sym} 700 40 0 0 {name=l33 sig_type=std_logic lab=dig6}
C {devices/lab_pin.sym} 700 60 0 0 {name=l34 sig_type=std_logic lab=dig7}
C {devices/lab_pin.sym} 900 -40 0 1 {name=l35 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 900 40 0 1 {name=l36 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 800 -140 0 0 {name=l37 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 800 140 0 0 {name=l38 sig_type=std_logic lab=GND}
C {devices/vsource.sym} -400 300 0 0 {name=VDDS value="\{vdd\}"}
C {devices/lab_pin.sym} -400 270 0 0 {name=l39 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -400 330 0 0 {name=l40 sig_type=std_logic lab=GND}
C {devices/isource.sym} -320 300 0 0 {name=IBTA value="\{ibt\}"}
C {devices/lab_pin.sym} -320 270 0 0 {name=l41 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -320 330 0 0 {name=l42 sig_type=std_logic lab=ibta}
C {devices/isource.sym} -240 300 0 0 {name=IBTB value="\{ibt\}"}
C {devices/lab_pin.sym} -240 270 0 0 {name=l43 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -240 330 0 0 {name=l44 sig_type=std_logic lab=ibtb}
C {devices/isource.sym} -160 300 0 0 {name=IBG value="\{ibg\}"}
C {devices/lab_pin.sym} -160 270 0 0 {name=l45 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -160 330 0 0 {name=l46 sig_type=std_logic lab=ibg}
C {devices/vsource.sym} -80 300 0 0 {name=VOTA value="\{vout\}"}
C {devices/lab_pin.sym} -80 270 0 0 {name=l47 sig_type=std_logic lab=ota}
C {devices/lab_pin.sym} -80 330 0 0 {name=l48 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 300 0 0 {name=VOTB value="\{vout\}"}
C {devices/lab_pin.sym} 0 270 0 0 {name=l49 sig_type=std_logic lab=otb}
C {devices/lab_pin.sym} 0 330 0 0 {name=l50 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 80 300 0 0 {name=VOG value="\{vout\}"}
C {devices/lab_pin.sym} 80 270 0 0 {name=l51 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 80 330 0 0 {name=l52 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 160 300 0 0 {name=VD0 value="0"}
C {devices/lab_pin.sym} 160 270 0 0 {name=l53 sig_type=std_logic lab=dig0}
C {devices/lab_pin.sym} 160 330 0 0 {name=l54 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 240 300 0 0 {name=VD1 value="0"}
C {devices/lab_pin.sym} 240 270 0 0 {name=l55 sig_type=std_logic lab=dig1}
C {devices/lab_pin.sym} 240 330 0 0 {name=l56 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 320 300 0 0 {name=VD2 value="0"}
C {devices/lab_pin.sym} 320 270 0 0 {name=l57 sig_type=std_logic lab=dig2}
C {devices/lab_pin.sym} 320 330 0 0 {name=l58 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 400 300 0 0 {name=VD3 value="0"}
C {devices/lab_pin.sym} 400 270 0 0 {name=l59 sig_type=std_logic lab=dig3}
C {devices/lab_pin.sym} 400 330 0 0 {name=l60 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 480 300 0 0 {name=VD4 value="0"}
C {devices/lab_pin.sym} 480 270 0 0 {name=l61 sig_type=std_logic lab=dig4}
C {devices/lab_pin.sym} 480 330 0 0 {name=l62 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 560 300 0 0 {name=VD5 value="0"}
C {devices/lab_pin.sym} 560 270 0 0 {name=l63 sig_type=std_logic lab=dig5}
C {devices/lab_pin.sym} 560 330 0 0 {name=l64 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 640 300 0 0 {name=VD6 value="0"}
C {devices/lab_pin.sym} 640 270 0 0 {name=l65 sig_type=std_logic lab=dig6}
C {devices/lab_pin.sym} 640 330 0 0 {name=l66 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 720 300 0 0 {name=VD7 value="0"}
C {devices/lab_pin.sym} 720 270 0 0 {name=l67 sig_type=std_logic lab=dig7}
C {devices/lab_pin.sym} 720 330 0 0 {name=l68 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -400 450 0 0 {name=ctl only_toplevel=false value="
.param ibt=1.6u ibg=4u vout=1.3
* KLU: about half the time per op of the default solver here; reltol 1e-5: currents to ~1e-5 of full scale
.option klu reltol=1e-5
.control
setseed __SEED__
let nruns = __RUNS__
let vdig = __VDD__
* element codes: 0, the binary LSBs 1 2 4 8, the thermometer steps 16..240
let elem = vector(20)
let elem[0] = 0
let elem[1] = 1
let elem[2] = 2
let elem[3] = 4
let elem[4] = 8
let k = 5
while k < 20
  let elem[k] = 16*(k-4)
  let k = k + 1
end
let run = 0
while run < nruns
  reset
  if run = 0
    let ncodes = 256
  else
    let ncodes = 20
  end
  let n = 0
  while n < ncodes
    if run = 0
      let code = n
    else
      let code = elem[n]
    end
    let lv0 = vdig*(code - 2*floor(code/2))
    let lv1 = vdig*(floor(code/2) - 2*floor(code/4))
    let lv2 = vdig*(floor(code/4) - 2*floor(code/8))
    let lv3 = vdig*(floor(code/8) - 2*floor(code/16))
    let lv4 = vdig*(floor(code/16) - 2*floor(code/32))
    let lv5 = vdig*(floor(code/32) - 2*floor(code/64))
    let lv6 = vdig*(floor(code/64) - 2*floor(code/128))
    let lv7 = vdig*(floor(code/128) - 2*floor(code/256))
    alter VD0 dc = $&lv0
    alter VD1 dc = $&lv1
    alter VD2 dc = $&lv2
    alter VD3 dc = $&lv3
    alter VD4 dc = $&lv4
    alter VD5 dc = $&lv5
    alter VD6 dc = $&lv6
    alter VD7 dc = $&lv7
    op
    let ita = -i(VOTA)
    let itb = -i(VOTB)
    let ig = -i(VOG)
    echo RESULT dac_iout:ta_$&code $&ita A $&run
    echo RESULT dac_iout:tb_$&code $&itb A $&run
    echo RESULT dac_iout:g_$&code $&ig A $&run
    if code = 255
      let va = v(xta.as14)
      let vc = v(xta.vcas)
      echo RESULT dac_vunit:ta $&va V $&run
      echo RESULT dac_vcas:ta $&vc V $&run
      let va = v(xg.as14)
      let vc = v(xg.vcas)
      echo RESULT dac_vunit:g $&va V $&run
      echo RESULT dac_vcas:g $&vc V $&run
    end
    destroy all
    let n = n + 1
  end
  if nruns = 1
* compliance at full scale (full-sweep bench only): OUT of one DAC swept 0.9..1.8 V (step 50 mV; index 8 is 1.3 V)
    dc VOTA 0.9 1.8 0.05
    let d = abs(i(VOTA) - i(VOTA)[8])
    let m = vecmax(d)
    echo RESULT dac_compl:ta $&m A $&run
    destroy all
    dc VOTB 0.9 1.8 0.05
    let d = abs(i(VOTB) - i(VOTB)[8])
    let m = vecmax(d)
    echo RESULT dac_compl:tb $&m A $&run
    destroy all
    dc VOG 0.9 1.8 0.05
    let d = abs(i(VOG) - i(VOG)[8])
    let m = vecmax(d)
    echo RESULT dac_compl:g $&m A $&run
    destroy all
  end
  let run = run + 1
end
.endc
"}
