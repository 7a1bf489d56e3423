v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bench of the leading-edge discriminator (bench name discriminator_block). Ideal sources drive it:
INP = vcm + vd/2, INN = vcm - vd/2; vd steps from -20 mV to +10, +50, +500 mV (20 ps edges), then VT ramps vd
slowly (10 mV/us) through -6..+6 mV up and down for the two trip points (offset = their mean, hysteresis = their difference).
IBIAS 20 uA from a separate 1.8 V source so both currents are counted; OUT loaded by 20 fF.
Quiescent point (op) at vcm 1.3 V, vd 0; stage-1 gain and pole by AC; transients at vcm 1.3, 1.0, 1.55 V.} -400 -500 0 0 0.3 0.3 {}
C {discriminator.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l_inp sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -100 0 0 0 {name=l_inn sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -100 30 0 0 {name=l_ibias sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 100 0 0 1 {name=l_out sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l_vd sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l_GND sig_type=std_logic lab=GND}
C {devices/vsource.sym} -400 300 0 0 {name=VDDS value="\{vdd\}"}
C {devices/lab_pin.sym} -400 270 0 0 {name=ls1 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -400 330 0 0 {name=ls2 sig_type=std_logic lab=GND}
C {devices/vsource.sym} -300 300 0 0 {name=VBS value="\{vdd\}"}
C {devices/lab_pin.sym} -300 270 0 0 {name=ls3 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} -300 330 0 0 {name=ls4 sig_type=std_logic lab=GND}
C {devices/isource.sym} -200 300 0 0 {name=IB value="20u"}
C {devices/lab_pin.sym} -200 270 0 0 {name=ls5 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} -200 330 0 0 {name=ls6 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} -100 300 0 0 {name=VCM value="\{vcm\}"}
C {devices/lab_pin.sym} -100 270 0 0 {name=ls7 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -100 330 0 0 {name=ls8 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 300 0 0 {name=VIP value="dc 0 ac 0.5 pwl(0 -0.01 20n -0.01 20.02n 0.005 45n 0.005 45.02n -0.01 70n -0.01 70.02n 0.025 95n 0.025 95.02n -0.01 120n -0.01 120.02n 0.25 145n 0.25 145.02n -0.01)"}
C {devices/lab_pin.sym} 0 270 0 0 {name=ls9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 330 0 0 {name=ls10 sig_type=std_logic lab=cmp}
C {devices/vsource.sym} 300 300 0 0 {name=VT value="pwl(0 0 165n 0 175n 14m 1375n 26m 1385n 40m 1400n 40m 1410n 26m 2610n 14m 2620n 0)"}
C {devices/lab_pin.sym} 300 270 0 0 {name=ls11 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 300 330 0 0 {name=ls12 sig_type=std_logic lab=cm}
C {devices/vsource.sym} 100 300 0 0 {name=VIN value="dc 0 ac -0.5 pwl(0 0.01 20n 0.01 20.02n -0.005 45n -0.005 45.02n 0.01 70n 0.01 70.02n -0.025 95n -0.025 95.02n 0.01 120n 0.01 120.02n -0.25 145n -0.25 145.02n 0.01)"}
C {devices/lab_pin.sym} 100 270 0 0 {name=ls13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 100 330 0 0 {name=ls14 sig_type=std_logic lab=cm}
C {devices/capa.sym} 200 300 0 0 {name=CL value="20f"}
C {devices/lab_pin.sym} 200 270 0 0 {name=ls15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 200 330 0 0 {name=ls16 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -400 450 0 0 {name=ctl only_toplevel=false value="
.param vcm=1.3
.option savecurrents=0
.control
let vddv = __VDD__
let vh = vddv/2
* ---------- quiescent point: CM 1.3 V, INP = INN ----------
op
let vdin = v(inp) - v(inn)
echo RESULT disc_q_vdiff $&vdin V
let idd = -i(vdds)
let ib = -i(vbs)
let ibal = idd + ib
echo RESULT disc_current:balanced $&ibal A
let minm = 10
let vds = abs(@m.x1.xmb0.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xmb0.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:mb0 $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xmb1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:mb1 $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm1t.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xm1t.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m1t $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm1a.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m1a $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm1b.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xm1b.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m1b $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm1da.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xm1da.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m1da $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm1db.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xm1db.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m1db $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm1x.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xm1x.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m1x $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm2t.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xm2t.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m2t $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm2a.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m2a $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm2b.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xm2b.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m2b $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm3na.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xm3na.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m3na $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm3nb.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.x1.xm3nb.msky130_fd_pr__nfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m3nb $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xmbp.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.x1.xmbp.msky130_fd_pr__pfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:mbp $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm1pa.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.x1.xm1pa.msky130_fd_pr__pfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m1pa $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm1pb.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.x1.xm1pb.msky130_fd_pr__pfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m1pb $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm2da.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.x1.xm2da.msky130_fd_pr__pfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m2da $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm2db.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.x1.xm2db.msky130_fd_pr__pfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m2db $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm2ca.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.x1.xm2ca.msky130_fd_pr__pfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m2ca $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm2cb.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.x1.xm2cb.msky130_fd_pr__pfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m2cb $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm3a.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.x1.xm3a.msky130_fd_pr__pfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m3a $&m V
if m < minm
  let minm = m
end
let vds = abs(@m.x1.xm3b.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.x1.xm3b.msky130_fd_pr__pfet_01v8[vdsat])
let m = vds - vdsat
echo RESULT disc_sat:m3b $&m V
if m < minm
  let minm = m
end
echo RESULT disc_min_sat_margin $&minm V
let vo1 = v(x1.o1a)
let vx1 = v(x1.x1)
echo RESULT disc_q_x1 $&vx1 V
let vs2 = v(x1.s2)
echo RESULT disc_q_s2 $&vs2 V
let vx1 = v(x1.x1)
let vs1 = v(x1.s1)
let vo2 = v(x1.o2a)
let vo3 = v(x1.o3)
echo RESULT disc_q_o1 $&vo1 V
echo RESULT disc_q_s1 $&vs1 V
echo RESULT disc_q_o2 $&vo2 V
echo RESULT disc_q_o3 $&vo3 V
* saturation check repeated at the ends of the input CM range (INP = INN)
alter vcm dc=1.0
op
let minm = 10
let m = abs(@m.x1.xmb0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmb0.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1t.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1t.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1b.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1da.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1da.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1db.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1db.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1x.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1x.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2t.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm2t.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm2b.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm3na.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm3na.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm3nb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm3nb.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmbp.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1pa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm1pa.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1pb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm1pb.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2da.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm2da.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2db.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm2db.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2ca.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm2ca.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2cb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm2cb.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm3a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm3a.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm3b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm3b.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
echo RESULT disc_minsat_cm1p0 $&minm V
* saturation check repeated at the ends of the input CM range (INP = INN)
alter vcm dc=1.55
op
let minm = 10
let m = abs(@m.x1.xmb0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmb0.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1t.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1t.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1b.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1da.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1da.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1db.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1db.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1x.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1x.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2t.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm2t.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm2b.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm3na.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm3na.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm3nb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm3nb.msky130_fd_pr__nfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmbp.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1pa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm1pa.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm1pb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm1pb.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2da.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm2da.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2db.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm2db.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2ca.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm2ca.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm2cb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm2cb.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm3a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm3a.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
let m = abs(@m.x1.xm3b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm3b.msky130_fd_pr__pfet_01v8[vdsat])
if m < minm
  let minm = m
end
echo RESULT disc_minsat_cm1p55 $&minm V
alter vcm dc=1.3
op
* ---------- stage-1 gain and pole (small signal, differential) ----------
ac dec 40 1e5 1e10
let a1 = abs(v(x1.o1a) - v(x1.o1b))
let a1dc = a1[0]
let a1m3 = a1dc/sqrt(2)
meas ac f1 when a1=a1m3 fall=1
echo RESULT disc_a1:balanced $&a1dc V/V
echo RESULT disc_pole1:balanced $&f1 Hz
* resting state before a pulse: vd = -20 mV, stage 2 decided
alter vip dc=-10m
alter vin dc=10m
ac dec 40 1e5 1e10
let a1 = abs(v(x1.o1a) - v(x1.o1b))
let a1dc = a1[0]
let a1m3 = a1dc/sqrt(2)
meas ac f1 when a1=a1m3 fall=1
echo RESULT disc_a1 $&a1dc V/V
echo RESULT disc_pole1 $&f1 Hz
op
let d1 = v(x1.o1a) - v(x1.o1b)
echo RESULT disc_rest_o1diff $&d1 V
* static supply current with OUT low (vd = -20 mV, waiting for a pulse) and OUT high (vd = +20 mV)
let ilo = -i(vdds) - i(vbs)
let ib = -i(vbs)
set ilov = $&ilo
set ibv = $&ib
alter vip dc=10m
alter vin dc=-10m
op
let ihi = -i(vdds) - i(vbs)
let ilo = $ilov
let ib = $ibv
let itot = ihi
if ilo > ihi
  let itot = ilo
end
echo RESULT disc_current $&itot A
echo RESULT disc_current:out_low $&ilo A
echo RESULT disc_current:out_high $&ihi A
echo RESULT disc_current:ibias_pin $&ib A
alter vip dc=0
alter vin dc=0
* ---------- transient at input CM 1.3 V: steps, then slow triangle ----------
alter vcm dc=1.3
tran 5p 160n
let vdd2 = vddv/2
meas tran tr1 when v(out)=$&vh rise=1
meas tran tr2 when v(out)=$&vh rise=2
meas tran tr3 when v(out)=$&vh rise=3
let d10 = tr1 - (20n + 20p*20/30)
let d50 = tr2 - (70n + 20p*20/70)
let d500 = tr3 - (120n + 20p*20/520)
let walk = d10 - d500
echo RESULT disc_delay:od10m $&d10 s
echo RESULT disc_delay:od50m $&d50 s
echo RESULT disc_delay:od500m $&d500 s
echo RESULT disc_walk $&walk s
meas tran vlo find v(out) at=19n
meas tran vhi find v(out) at=44n
meas tran vhi5 find v(out) at=144n
meas tran vlo5 find v(out) at=159n
let vlomax = max(vlo, vlo5)
let vhimin = min(vhi, vhi5)
echo RESULT disc_vout_lo $&vlomax V
echo RESULT disc_vout_hi $&vhimin V
tran 1n 2700n
meas tran tu when v(out)=$&vh rise=1 td=165n
meas tran td when v(out)=$&vh fall=1 td=1390n
meas tran vpu find v(inp) at=tu
meas tran vnu find v(inn) at=tu
meas tran vpd find v(inp) at=td
meas tran vnd find v(inn) at=td
let vup = vpu - vnu
let vdn = vpd - vnd
let offs = (vup + vdn)/2
let hyst = vup - vdn
echo RESULT disc_offset $&offs V
echo RESULT disc_hyst $&hyst V
echo RESULT disc_trip_up $&vup V
echo RESULT disc_trip_down $&vdn V
* ---------- transient at input CM 1.0 V: steps, then slow triangle ----------
alter vcm dc=1.0
tran 5p 160n
let vdd2 = vddv/2
meas tran tr1 when v(out)=$&vh rise=1
meas tran tr2 when v(out)=$&vh rise=2
meas tran tr3 when v(out)=$&vh rise=3
let d10 = tr1 - (20n + 20p*20/30)
let d50 = tr2 - (70n + 20p*20/70)
let d500 = tr3 - (120n + 20p*20/520)
let walk = d10 - d500
echo RESULT disc_delay:od10m_cm1p0 $&d10 s
echo RESULT disc_delay:od50m_cm1p0 $&d50 s
echo RESULT disc_delay:od500m_cm1p0 $&d500 s
echo RESULT disc_walk:cm1p0 $&walk s
meas tran vlo find v(out) at=19n
meas tran vhi find v(out) at=44n
meas tran vhi5 find v(out) at=144n
meas tran vlo5 find v(out) at=159n
let vlomax = max(vlo, vlo5)
let vhimin = min(vhi, vhi5)
echo RESULT disc_vout_lo:cm1p0 $&vlomax V
echo RESULT disc_vout_hi:cm1p0 $&vhimin V
tran 1n 2700n
meas tran tu when v(out)=$&vh rise=1 td=165n
meas tran td when v(out)=$&vh fall=1 td=1390n
meas tran vpu find v(inp) at=tu
meas tran vnu find v(inn) at=tu
meas tran vpd find v(inp) at=td
meas tran vnd find v(inn) at=td
let vup = vpu - vnu
let vdn = vpd - vnd
let offs = (vup + vdn)/2
let hyst = vup - vdn
echo RESULT disc_offset:cm1p0 $&offs V
echo RESULT disc_hyst:cm1p0 $&hyst V
echo RESULT disc_trip_up:cm1p0 $&vup V
echo RESULT disc_trip_down:cm1p0 $&vdn V
* ---------- transient at input CM 1.55 V: steps, then slow triangle ----------
alter vcm dc=1.55
tran 5p 160n
let vdd2 = vddv/2
meas tran tr1 when v(out)=$&vh rise=1
meas tran tr2 when v(out)=$&vh rise=2
meas tran tr3 when v(out)=$&vh rise=3
let d10 = tr1 - (20n + 20p*20/30)
let d50 = tr2 - (70n + 20p*20/70)
let d500 = tr3 - (120n + 20p*20/520)
let walk = d10 - d500
echo RESULT disc_delay:od10m_cm1p55 $&d10 s
echo RESULT disc_delay:od50m_cm1p55 $&d50 s
echo RESULT disc_delay:od500m_cm1p55 $&d500 s
echo RESULT disc_walk:cm1p55 $&walk s
meas tran vlo find v(out) at=19n
meas tran vhi find v(out) at=44n
meas tran vhi5 find v(out) at=144n
meas tran vlo5 find v(out) at=159n
let vlomax = max(vlo, vlo5)
let vhimin = min(vhi, vhi5)
echo RESULT disc_vout_lo:cm1p55 $&vlomax V
echo RESULT disc_vout_hi:cm1p55 $&vhimin V
tran 1n 2700n
meas tran tu when v(out)=$&vh rise=1 td=165n
meas tran td when v(out)=$&vh fall=1 td=1390n
meas tran vpu find v(inp) at=tu
meas tran vnu find v(inn) at=tu
meas tran vpd find v(inp) at=td
meas tran vnd find v(inn) at=td
let vup = vpu - vnu
let vdn = vpd - vnd
let offs = (vup + vdn)/2
let hyst = vup - vdn
echo RESULT disc_offset:cm1p55 $&offs V
echo RESULT disc_hyst:cm1p55 $&hyst V
echo RESULT disc_trip_up:cm1p55 $&vup V
echo RESULT disc_trip_down:cm1p55 $&vdn V
* ---------- DC at the ends of the input range: OUT must be low at -0.6 V, high at +1.0 V ----------
alter vcm dc=1.0
alter vip dc=-0.3
alter vin dc=0.3
op
let vo = v(out)
echo RESULT disc_vout_ext:cm1p0_vdm0p6 $&vo V
alter vcm dc=1.0
alter vip dc=0.5
alter vin dc=-0.5
op
let vo = v(out)
echo RESULT disc_vout_ext:cm1p0_vdp1p0 $&vo V
alter vcm dc=1.3
alter vip dc=-0.3
alter vin dc=0.3
op
let vo = v(out)
echo RESULT disc_vout_ext:cm1p3_vdm0p6 $&vo V
alter vcm dc=1.3
alter vip dc=0.5
alter vin dc=-0.5
op
let vo = v(out)
echo RESULT disc_vout_ext:cm1p3_vdp1p0 $&vo V
alter vcm dc=1.55
alter vip dc=-0.3
alter vin dc=0.3
op
let vo = v(out)
echo RESULT disc_vout_ext:cm1p55_vdm0p6 $&vo V
alter vcm dc=1.55
alter vip dc=0.5
alter vin dc=-0.5
op
let vo = v(out)
echo RESULT disc_vout_ext:cm1p55_vdp1p0 $&vo V
alter vip dc=0
alter vin dc=0
.endc
"}
