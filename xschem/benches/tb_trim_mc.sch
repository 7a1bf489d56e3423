v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bench trim_mc: the channel with its three threshold DACs (dac8 x 3), driven by sim/trim.tcl through one kept-loaded ngspice per corner.
xg  = global DAC (coarse threshold, shared by the tile; here one instance): sinks Ig = code_g x 0.5 uA from AP.
xta = per-channel trim DAC A: sinks from AP (raises the threshold); xtb = per-channel trim DAC B: sinks from AN (lowers it).
Signed trim k = code_A - code_B, with one of the two codes always 0 (sign-magnitude): k in -255..+255, LSB 0.2 uA.
IBIAS (LSB = IBIAS/8) from bench sources: global 4 uA (ibdac), trim A and B 1.6 uA (ibtrim), as characterised by
tb_dac_linearity; DUMP to VDD, D0..D7 from bench voltage sources (0 or VDD).
A current into AP or AN develops across the booster's res_xhigh_po load (about 5 kOhm at tt) and moves v(ap)-v(an),
the discriminator's input: pulse amplitude needed to fire = Vtrip - v(ap)-v(an) at rest.
Bench-only probes: IPRB (current into AP, ramped by the search to find the discriminator trip point Vtrip),
VCAL (1 fC injection to measure the gain at AP-AN), ILEAK (detector leakage out of IN: sim/trim.tcl trims each draw at
0 and 2 uA by alter). No ideal element inside the channel or the DACs.} -400 -700 0 0 0.3 0.3 {}
C {channel.sym} 0 100 0 0 {name=xch}
C {devices/lab_pin.sym} -120 100 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -120 120 0 0 {name=l2 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} -120 140 0 0 {name=l3 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -120 160 0 0 {name=l4 sig_type=std_logic lab=rf25}
C {devices/lab_pin.sym} -120 180 0 0 {name=l5 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -120 200 0 0 {name=l6 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -120 220 0 0 {name=l7 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -120 240 0 0 {name=l8 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -120 260 0 0 {name=l9 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 120 100 0 1 {name=l10 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 0 60 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 320 0 0 {name=l12 sig_type=std_logic lab=GND}
C {dac8.sym} 600 100 0 0 {name=xg}
C {devices/lab_pin.sym} 500 0 0 0 {name=l13 sig_type=std_logic lab=ibg}
C {devices/lab_pin.sym} 500 20 0 0 {name=l14 sig_type=std_logic lab=dg0}
C {devices/lab_pin.sym} 500 40 0 0 {name=l15 sig_type=std_logic lab=dg1}
C {devices/lab_pin.sym} 500 60 0 0 {name=l16 sig_type=std_logic lab=dg2}
C {devices/lab_pin.sym} 500 80 0 0 {name=l17 sig_type=std_logic lab=dg3}
C {devices/lab_pin.sym} 500 100 0 0 {name=l18 sig_type=std_logic lab=dg4}
C {devices/lab_pin.sym} 500 120 0 0 {name=l19 sig_type=std_logic lab=dg5}
C {devices/lab_pin.sym} 500 140 0 0 {name=l20 sig_type=std_logic lab=dg6}
C {devices/lab_pin.sym} 500 160 0 0 {name=l21 sig_type=std_logic lab=dg7}
C {devices/lab_pin.sym} 700 60 0 1 {name=l22 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 700 140 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 240 0 0 {name=l25 sig_type=std_logic lab=GND}
C {dac8.sym} 1000 100 0 0 {name=xta}
C {devices/lab_pin.sym} 900 0 0 0 {name=l26 sig_type=std_logic lab=iba}
C {devices/lab_pin.sym} 900 20 0 0 {name=l27 sig_type=std_logic lab=da0}
C {devices/lab_pin.sym} 900 40 0 0 {name=l28 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} 900 60 0 0 {name=l29 sig_type=std_logic lab=da2}
C {devices/lab_pin.sym} 900 80 0 0 {name=l30 sig_type=std_logic lab=da3}
C {devices/lab_pin.sym} 900 100 0 0 {name=l31 sig_type=std_logic lab=da4}
C {devices/lab_pin.sym} 900 120 0 0 {name=l32 sig_type=std_logic lab=da5}
C {devices/lab_pin.sym} 900 140 0 0 {name=l33 sig_type=std_logic lab=da6}
C {devices/lab_pin.sym} 900 160 0 0 {name=l34 sig_type=std_logic lab=da7}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l35 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1100 140 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -40 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l38 sig_type=std_logic lab=GND}
C {dac8.sym} 1400 100 0 0 {name=xtb}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l39 sig_type=std_logic lab=ibb}
C {devices/lab_pin.sym} 1300 20 0 0 {name=l40 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l41 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l42 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l43 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l44 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 1300 120 0 0 {name=l45 sig_type=std_logic lab=db5}
C {devices/lab_pin.sym} 1300 140 0 0 {name=l46 sig_type=std_logic lab=db6}
C {devices/lab_pin.sym} 1300 160 0 0 {name=l47 sig_type=std_logic lab=db7}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l48 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1500 140 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -40 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 240 0 0 {name=l51 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 500 0 0 {name=VDD value="\{vdd\}"}
C {devices/lab_pin.sym} 0 470 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 530 0 0 {name=l53 sig_type=std_logic lab=GND}
C {devices/isource.sym} 100 500 0 0 {name=IREF value="10u"}
C {devices/lab_pin.sym} 100 470 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 530 0 0 {name=l55 sig_type=std_logic lab=iref}
C {devices/isource.sym} 200 500 0 0 {name=IBG value="\{ibdac\}"}
C {devices/lab_pin.sym} 200 470 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 530 0 0 {name=l57 sig_type=std_logic lab=ibg}
C {devices/isource.sym} 300 500 0 0 {name=IBA value="\{ibtrim\}"}
C {devices/lab_pin.sym} 300 470 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 530 0 0 {name=l59 sig_type=std_logic lab=iba}
C {devices/isource.sym} 400 500 0 0 {name=IBB value="\{ibtrim\}"}
C {devices/lab_pin.sym} 400 470 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 530 0 0 {name=l61 sig_type=std_logic lab=ibb}
C {devices/vsource.sym} 500 500 0 0 {name=VCAL value="pulse(\{vcal0\} \{vcal0\} 20n 0.5n 0.5n 300n 1)"}
C {devices/lab_pin.sym} 500 470 0 0 {name=l62 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 500 530 0 0 {name=l63 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 600 500 0 0 {name=VRF value="0"}
C {devices/lab_pin.sym} 600 470 0 0 {name=l64 sig_type=std_logic lab=rf25}
C {devices/lab_pin.sym} 600 530 0 0 {name=l65 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 700 500 0 0 {name=VS0 value="0"}
C {devices/lab_pin.sym} 700 470 0 0 {name=l66 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 700 530 0 0 {name=l67 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 800 500 0 0 {name=VS1 value="\{vdd\}"}
C {devices/lab_pin.sym} 800 470 0 0 {name=l68 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 800 530 0 0 {name=l69 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 900 500 0 0 {name=VS2 value="0"}
C {devices/lab_pin.sym} 900 470 0 0 {name=l70 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 900 530 0 0 {name=l71 sig_type=std_logic lab=GND}
C {devices/isource.sym} 1000 500 0 0 {name=IPRB value="pwl(0 0 1 0)"}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l72 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l73 sig_type=std_logic lab=ap}
C {devices/isource.sym} 1100 500 0 0 {name=ILEAK value="0"}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l74 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l75 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1300 500 0 0 {name=CDET value=5p m=1}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l76 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l77 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1400 500 0 0 {name=CLOAD value=20f m=1}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l78 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l79 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 700 0 0 {name=VG0 value="0"}
C {devices/lab_pin.sym} 0 670 0 0 {name=l80 sig_type=std_logic lab=dg0}
C {devices/lab_pin.sym} 0 730 0 0 {name=l81 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 100 700 0 0 {name=VG1 value="0"}
C {devices/lab_pin.sym} 100 670 0 0 {name=l82 sig_type=std_logic lab=dg1}
C {devices/lab_pin.sym} 100 730 0 0 {name=l83 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 200 700 0 0 {name=VG2 value="0"}
C {devices/lab_pin.sym} 200 670 0 0 {name=l84 sig_type=std_logic lab=dg2}
C {devices/lab_pin.sym} 200 730 0 0 {name=l85 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 300 700 0 0 {name=VG3 value="0"}
C {devices/lab_pin.sym} 300 670 0 0 {name=l86 sig_type=std_logic lab=dg3}
C {devices/lab_pin.sym} 300 730 0 0 {name=l87 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 400 700 0 0 {name=VG4 value="0"}
C {devices/lab_pin.sym} 400 670 0 0 {name=l88 sig_type=std_logic lab=dg4}
C {devices/lab_pin.sym} 400 730 0 0 {name=l89 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 500 700 0 0 {name=VG5 value="0"}
C {devices/lab_pin.sym} 500 670 0 0 {name=l90 sig_type=std_logic lab=dg5}
C {devices/lab_pin.sym} 500 730 0 0 {name=l91 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 600 700 0 0 {name=VG6 value="0"}
C {devices/lab_pin.sym} 600 670 0 0 {name=l92 sig_type=std_logic lab=dg6}
C {devices/lab_pin.sym} 600 730 0 0 {name=l93 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 700 700 0 0 {name=VG7 value="0"}
C {devices/lab_pin.sym} 700 670 0 0 {name=l94 sig_type=std_logic lab=dg7}
C {devices/lab_pin.sym} 700 730 0 0 {name=l95 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 850 0 0 {name=VA0 value="0"}
C {devices/lab_pin.sym} 0 820 0 0 {name=l96 sig_type=std_logic lab=da0}
C {devices/lab_pin.sym} 0 880 0 0 {name=l97 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 100 850 0 0 {name=VA1 value="0"}
C {devices/lab_pin.sym} 100 820 0 0 {name=l98 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} 100 880 0 0 {name=l99 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 200 850 0 0 {name=VA2 value="0"}
C {devices/lab_pin.sym} 200 820 0 0 {name=l100 sig_type=std_logic lab=da2}
C {devices/lab_pin.sym} 200 880 0 0 {name=l101 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 300 850 0 0 {name=VA3 value="0"}
C {devices/lab_pin.sym} 300 820 0 0 {name=l102 sig_type=std_logic lab=da3}
C {devices/lab_pin.sym} 300 880 0 0 {name=l103 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 400 850 0 0 {name=VA4 value="0"}
C {devices/lab_pin.sym} 400 820 0 0 {name=l104 sig_type=std_logic lab=da4}
C {devices/lab_pin.sym} 400 880 0 0 {name=l105 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 500 850 0 0 {name=VA5 value="0"}
C {devices/lab_pin.sym} 500 820 0 0 {name=l106 sig_type=std_logic lab=da5}
C {devices/lab_pin.sym} 500 880 0 0 {name=l107 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 600 850 0 0 {name=VA6 value="0"}
C {devices/lab_pin.sym} 600 820 0 0 {name=l108 sig_type=std_logic lab=da6}
C {devices/lab_pin.sym} 600 880 0 0 {name=l109 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 700 850 0 0 {name=VA7 value="0"}
C {devices/lab_pin.sym} 700 820 0 0 {name=l110 sig_type=std_logic lab=da7}
C {devices/lab_pin.sym} 700 880 0 0 {name=l111 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 1000 0 0 {name=VB0 value="0"}
C {devices/lab_pin.sym} 0 970 0 0 {name=l112 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l113 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 100 1000 0 0 {name=VB1 value="0"}
C {devices/lab_pin.sym} 100 970 0 0 {name=l114 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 100 1030 0 0 {name=l115 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 200 1000 0 0 {name=VB2 value="0"}
C {devices/lab_pin.sym} 200 970 0 0 {name=l116 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l117 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 300 1000 0 0 {name=VB3 value="0"}
C {devices/lab_pin.sym} 300 970 0 0 {name=l118 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l119 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 400 1000 0 0 {name=VB4 value="0"}
C {devices/lab_pin.sym} 400 970 0 0 {name=l120 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l121 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 500 1000 0 0 {name=VB5 value="0"}
C {devices/lab_pin.sym} 500 970 0 0 {name=l122 sig_type=std_logic lab=db5}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l123 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 600 1000 0 0 {name=VB6 value="0"}
C {devices/lab_pin.sym} 600 970 0 0 {name=l124 sig_type=std_logic lab=db6}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l125 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 700 1000 0 0 {name=VB7 value="0"}
C {devices/lab_pin.sym} 700 970 0 0 {name=l126 sig_type=std_logic lab=db7}
C {devices/lab_pin.sym} 700 1030 0 0 {name=l127 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -400 1300 0 0 {name=ctl only_toplevel=false value=".param vdd=1.8 ibdac=4u ibtrim=1.6u vcal0=0.9
.csparam cinj_nom=52e-15
.option method=gear klu
* Newton's direct iteration converges in about 175 iterations on this deck; with the default limit (100) every
* op falls to gmin stepping (about 1800 iterations, 4 times the time, same solution)
.option itl1=400
.control
* Start-up check only: the trim itself is run by sim/trim.tcl on this deck kept loaded in one ngspice (pipe), which
* alters the code sources, the probe IPRB and VCAL. Operating point by a transient from zero, checked (op_vin).
optran 0 0 0 5n 12u 0
op
set vddv = $&v(vdd)
let opok = (v(ap) gt 0.3) * (v(ap) lt $vddv) * (v(an) gt 0.3) * (v(an) lt $vddv) * (v(xch.pout) gt 0.2) * (v(xch.pout) lt 1.2)
let vinc = v(in) + 100 * (1 - opok)
echo RESULT op_vin $&vinc V
.endc
"}
