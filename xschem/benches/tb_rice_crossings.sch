v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rice: zero-crossing rate of the transient noise at the discriminator input (sources sized from .noise per code),
codes 0, 2, 4, 7 at 2 uA / 50 kOhm; peaking time per code from a 1 fC injection. The peaking time predicted from the
rate for a CR-RC^3 shaper with the fitted noise mix is computed in sim/noise.tcl (derive_noise.tcl).} 0 -160 0 0 0.25 0.25 {}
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
C {devices/capa.sym} 600 100 0 0 {name=CDET value=5p m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 600 130 0 0 {name=l18 lab=cb}
C {devices/isource.sym} 800 100 0 0 {name=ILEAK value=\{ileak\}}
C {devices/lab_pin.sym} 800 70 0 0 {name=l19 lab=in}
C {devices/lab_pin.sym} 800 130 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 1000 100 0 0 {name=VCAL value="dc \{vcal0\} ac 1 pulse(\{vcal0\} \{vcal0\} 20n 0.5n 0.5n 300n 1)"}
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
C {devices/code_shown.sym} 0 470 0 0 {name=ctl only_toplevel=false value=".param vdd=1.8 ileak=0 rf25v=0 b0=0 b1=0 b2=1 vcal0=0.9 ithp=0 ithn=0
* Equivalent noise sources (bench only): a voltage in series with the detector capacitance (BSER, between
* CDET and VSER) and a current into the input (BPAR). Each is unit-variance Gaussian TRRANDOM held for TS = 0.5e-9 s
* (one-sided PSD 2 TS; zero up to TS so the RC nodes start from rest), white part plus a 1/f part made of 7 Lorentzians (RC low-passes at 1 MHz..1 GHz, half a
* decade apart, weights sqrt(c/(2 TS fk)), c = 2 ln(sqrt 10)/pi: their sum is 1/f within +-0.4 dB there). Their
* magnitudes are DC levels (KEW KEF KIW KIF) set by alter from the fit; 16 TRRANDOM sources (an even number:
* ngspice draws Gaussians in pairs, an odd count per run would shift the next run's sequence after setseed).
VSER cb2 0 dc 0 ac 1
VNS0 ns0 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNS0 ns0 ms0 1k
CNS0 ms0 0 1.59155e-10
VNP0 np0 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNP0 np0 mp0 1k
CNP0 mp0 0 1.59155e-10
VNS1 ns1 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNS1 ns1 ms1 1k
CNS1 ms1 0 5.03292e-11
VNP1 np1 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNP1 np1 mp1 1k
CNP1 mp1 0 5.03292e-11
VNS2 ns2 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNS2 ns2 ms2 1k
CNS2 ms2 0 1.59155e-11
VNP2 np2 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNP2 np2 mp2 1k
CNP2 mp2 0 1.59155e-11
VNS3 ns3 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNS3 ns3 ms3 1k
CNS3 ms3 0 5.03292e-12
VNP3 np3 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNP3 np3 mp3 1k
CNP3 mp3 0 5.03292e-12
VNS4 ns4 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNS4 ns4 ms4 1k
CNS4 ms4 0 1.59155e-12
VNP4 np4 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNP4 np4 mp4 1k
CNP4 mp4 0 1.59155e-12
VNS5 ns5 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNS5 ns5 ms5 1k
CNS5 ms5 0 5.03292e-13
VNP5 np5 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNP5 np5 mp5 1k
CNP5 mp5 0 5.03292e-13
VNS6 ns6 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNS6 ns6 ms6 1k
CNS6 ms6 0 1.59155e-13
VNP6 np6 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNP6 np6 mp6 1k
CNP6 mp6 0 1.59155e-13
VNSW nsw0 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNSW nsw0 nsw 1k
CNSW nsw 0 7.95775e-14
VNPW npw0 0 dc 0 trrandom(2 0.5e-9 0.5e-9 1 0)
RNPW npw0 npw 1k
CNPW npw 0 7.95775e-14
VKEW kew 0 dc 0
VKEF kef 0 dc 0
VKIW kiw 0 dc 0
VKIF kif 0 dc 0
BSER cb cb2 V = v(kew)*31622.8*v(nsw) + v(kef)*(27.0728*v(ms0)+15.2241*v(ms1)+8.56117*v(ms2)+4.8143*v(ms3)+2.70728*v(ms4)+1.52241*v(ms5)+0.856117*v(ms6))
BPAR in 0 I = v(kiw)*31622.8*v(npw) + v(kif)*(27.0728*v(mp0)+15.2241*v(mp1)+8.56117*v(mp2)+4.8143*v(mp3)+2.70728*v(mp4)+1.52241*v(mp5)+0.856117*v(mp6))
* Rice counting node: v(ap)-v(an) through a first-order 2 MHz high-pass (bench E/C/R), so slow baseline wander
* (below the shaper band) does not suppress mean crossings; sim/noise.tcl applies the same high-pass in the prediction.
EHP hpi 0 ap an 1
CHP hpi hpo 1p
RHP hpo 0 79577.5
* .noise only (noiseless in .tran): leakage shot noise (see tb_enc_noise). The resistor bodies are noisy in
* .noise through the project's model library (sim/models.tcl), feedback resistor included.
RSH shn 0 1k
VSH shn 0 dc 0
FSH in 0 VSH 0
.option method=gear
.control
shell rm -f analysis.log
* Analyses write their chatter to analysis.log (>>&), see tb_enc_noise; failures show as op_vin out of range.
optran 0 0 0 5n 12u 0
op >>& analysis.log
set vddv = $&v(vdd)
set vc0 = $&v(cal)
set qe = 1.602176634e-19
set kb = 1.380649e-23
let tkv = __TEMP__ + 273.15
set tk = $&tkv
set scale = 1
alter VKEW dc = 0
alter VKEF dc = 0
alter VKIW dc = 0
alter VKIF dc = 0
* Rice: per code, the peaking time from a 1 fC injection (noise sources off, CAL step at 20.05 ns, off the
* 0.5 ns sample grid; every tran ends off that grid too: coinciding breakpoints stop the step control), then the .noise fit and a noise record with no injection; upward zero crossings of v(ap)-v(an)
* after the bench's 2 MHz high-pass (v(hpo)), counted on the uniform 0.5 ns grid (linearize). The Rice inversion is in sim/noise.tcl.
* record: counted from 0.5 us for as long as the code's expected crossings need (sized below from .noise); ends
* off the 0.5 ns grid. Each code draws its own noise (seed __SEED__ * 8 + code): the spec row, the third-smallest of
* the four codes' errors, then fails by chance only when two independent counts stray.
foreach c 0 2 4 7
let ilk = 2 * 1e-6
alter ILEAK dc = $&ilk
let gsh = sqrt($qe * ilk * 1e3 / (2 * $kb * $tk))
alter FSH gain = $&gsh
let rfv = 0
let vrf = rfv * $vddv
alter VRF dc = $&vrf
let cc = $c
let v0 = (cc - 2 * floor(cc / 2)) * $vddv
let v1 = (floor(cc / 2) - 2 * floor(cc / 4)) * $vddv
let v2 = floor(cc / 4) * $vddv
alter VS0 dc = $&v0
alter VS1 dc = $&v1
alter VS2 dc = $&v2
source op_checked.ngs
let vinc = v(in) + 100 * (1 - opok)
set vins = $&vinc
alter VKEW dc = 0
alter VKEF dc = 0
alter VKIW dc = 0
alter VKIF dc = 0
let vc1 = $vc0 - 1e-15 / 52e-15
alter @VCAL[pulse] = [ $vc0 $&vc1 20.05n 0.5n 0.5n 300n 1 ]
tran 0.05n 150.05n 0 0.1n >>& analysis.log
let tranok1 = time[length(time) - 1] gt 149.9e-9
set tranok1s = $&tranok1
let d = v(ap) - v(an)
let dd = deriv(d)
meas tran d0 find d at=18n
meas tran dmax max d from=20n to=150n
let amp = dmax - d0
let thr = d0 + 0.5 * amp
meas tran t50 when d=$&thr rise=1 from=20n
meas tran tmax when dd=0 fall=1 from=$&t50
let tp = (tmax - 20.3e-9) * 1e9
set tps = $&tp
alter @VCAL[pulse] = [ $vc0 $vc0 1 1n 1n 1n 2 ]
noise v(ap,an) VSER dec 20 1k 10G >>& analysis.log
let vtot = onoise_total
set vtots = $&vtot
setplot previous
let fr = real(frequency)
let nn = length(fr)
set nns = $&nn
let sv = inoise_spectrum^2
let so = onoise_spectrum^2
let wc = 2 * pi * fr * 5e-12
let wt = so * fr
let c1 = 1 / sv
let c2 = 1 / (fr * sv)
let c3 = 1 / (wc^2 * sv)
let c4 = 1 / (wc^2 * fr * sv)
let n1 = sqrt(mean(wt * c1^2))
let n2 = sqrt(mean(wt * c2^2))
let n3 = sqrt(mean(wt * c3^2))
let n4 = sqrt(mean(wt * c4^2))
let d1 = c1 / n1
let d2 = c2 / n2
let d3 = c3 / n3
let d4 = c4 / n4
let a11 = mean(wt*d1*d1)
let a12 = mean(wt*d1*d2)
let a13 = mean(wt*d1*d3)
let a14 = mean(wt*d1*d4)
let a22 = mean(wt*d2*d2)
let a23 = mean(wt*d2*d3)
let a24 = mean(wt*d2*d4)
let a33 = mean(wt*d3*d3)
let a34 = mean(wt*d3*d4)
let a44 = mean(wt*d4*d4)
let b1 = mean(wt*d1)
let b2 = mean(wt*d2)
let b3 = mean(wt*d3)
let b4 = mean(wt*d4)
* Gaussian elimination (symmetric 4x4)
let m = a12 / a11
let a22 = a22 - m * a12
let a23 = a23 - m * a13
let a24 = a24 - m * a14
let b2 = b2 - m * b1
let m = a13 / a11
let a33 = a33 - m * a13
let a34 = a34 - m * a14
let b3 = b3 - m * b1
let m = a14 / a11
let a44 = a44 - m * a14
let b4 = b4 - m * b1
let m = a23 / a22
let a33 = a33 - m * a23
let a34 = a34 - m * a24
let b3 = b3 - m * b2
let m = a24 / a22
let a44 = a44 - m * a24
let b4 = b4 - m * b2
let m = a34 / a33
let a44 = a44 - m * a34
let b4 = b4 - m * b3
let x4 = b4 / a44
let x3 = (b3 - a34 * x4) / a33
let x2 = (b2 - a23 * x3 - a24 * x4) / a22
let x1 = (b1 - a12 * x2 - a13 * x3 - a14 * x4) / a11
let pew = x1 / n1
let pef = x2 / n2
let piw = x3 / n3
let pif = x4 / n4
let pew = pew * (pew gt 0)
let pef = pef * (pef gt 0)
let piw = piw * (piw gt 0)
let pif = pif * (pif gt 0)
* fit quality: output variance the fitted sources give against .noise, over the whole sweep
let model = pew * c1 + pef * c2 + piw * c3 + pif * c4
let df = fr[1,nn-1] - fr[0,nn-2]
let vno = mean(df * (so[1,nn-1] + so[0,nn-2]) / 2) * (nn - 1)
let smo = so * model
let vmo = mean(df * (smo[1,nn-1] + smo[0,nn-2]) / 2) * (nn - 1)
let fiterr = (sqrt(vmo / vno) - 1) * 100
* band the transient record resolves: from 1 MHz up
let hi = fr[1,nn-1] ge 1e6
let vnob = sqrt(mean(df * (so[1,nn-1] + so[0,nn-2]) / 2 * hi) * (nn - 1))
let vmob = sqrt(mean(df * (smo[1,nn-1] + smo[0,nn-2]) / 2 * hi) * (nn - 1))
* record sized by its statistics: the expected rate of upward crossings at the counting node, from the spectrum the
* sources inject (smo, the fitted mix through the channel, times their band: samples held TS = 0.5 ns, sinc^2, and
* the white parts' RC) through the same 2 MHz high-pass (Rice: nu0^2 = int f^2 S df / int S df), sets the counting
* time for NT crossings. (The whole .noise spectrum would not do: its noise from the stages after the shaper, which
* the sources do not inject, puts nu0 at 113 MHz at every code, tt; without the band the count fell 2 to 14 % short.) The count's relative error is 1/sqrt(N) (Poisson; the spread over 7 seeds at tt, 3 us records, was
* 4.7 / 8.9 / 11 / 8.5 % at codes 0 / 2 / 4 / 7 against 6.3 / 7.6 / 8.1 / 8.7 %), so NT = 401 holds it to 5 %: the
* 15 % limit is 3 sigma (doc/hand_analysis.md). The full form is the same record at every corner of the full set
* (45 corners: a record four times as long would be 30 core-hours).
let fhp = 1 / (2 * pi * @rhp[resistance] * @chp[capacitance])
let xs = pi * fr * 0.5e-9
let fsw = 1 / (2 * pi * @rnsw[resistance] * @cnsw[capacitance])
let sh = smo * (sin(xs) / xs)^2 / (1 + (fr / fsw)^2) * (fr / fhp)^2 / (1 + (fr / fhp)^2)
let fsh = fr^2 * sh
let m0 = mean(df * (sh[1,nn-1] + sh[0,nn-2]) / 2) * (nn - 1)
let m2 = mean(df * (fsh[1,nn-1] + fsh[0,nn-2]) / 2) * (nn - 1)
let nu0 = sqrt(m2 / m0)
let nt = 401
let trec = 0.5e-6 + 0.5e-9 * ceil(nt / nu0 / 0.5e-9) + 0.05e-9
set trecs = $&trec
let tcnt = trec - 0.5e-6
set tcnts = $&tcnt
let nexp = nu0 * tcnt
set nexps = $&nexp
set vnobs = $&vnob
set vmobs = $&vmob
set fiterrs = $&fiterr
set pews = $&pew
set pefs = $&pef
set piws = $&piw
set pifs = $&pif
let kew = sqrt(pew) * $scale
let kef = sqrt(pef) * $scale
let kiw = sqrt(piw) * $scale
let kif = sqrt(pif) * $scale
alter VKEW dc = $&kew
alter VKEF dc = $&kef
alter VKIW dc = $&kiw
alter VKIF dc = $&kif
let sd = __SEED__ * 8 + $c
setseed $&sd
* only the counting node is kept through the long record (memory), everything again after it
save hpo
tran 0.5n $trecs 0 0.5n >>& analysis.log
save all
let tranok = time[length(time) - 1] gt ($trecs - 1e-12)
set tranoks = $&tranok
linearize v(hpo)
let x = v(hpo)
let nx = length(x)
let win = time ge 0.5e-6
let xm = x
let up = (xm[0,nx-2] lt 0) * (xm[1,nx-1] ge 0) * win[1,nx-1]
let ncr = mean(up) * (nx - 1)
let rate = ncr / ($trecs - 0.5e-6)
let vin2 = $vins + 100 * (1 - $tranoks) + 100 * (1 - $tranok1s) + 100 * ($nns lt 141)
echo RESULT op_vin:code$c $&vin2 V
echo RESULT rice_tp_meas:code$c $tps ns
echo RESULT rice_rate:code$c $&rate Hz
echo RESULT rice_ncross:code$c $&ncr 1
echo RESULT rice_nexp:code$c $nexps 1
echo RESULT rice_record:code$c $tcnts s
echo RESULT rice_src_ew:code$c $pews V^2/Hz
echo RESULT rice_src_ef:code$c $pefs V^2
echo RESULT rice_src_iw:code$c $piws A^2/Hz
echo RESULT rice_src_if:code$c $pifs A^2
echo RESULT rice_fit_err:code$c $fiterrs %
end
.endc
"}
