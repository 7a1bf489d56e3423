v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transient noise, static case: equivalent noise sources sized from .noise (fitted input-referred series voltage
and parallel current, white and 1/f) added to a .tran of the channel (2 uA, 50 kOhm, code 4, no injection, threshold far);
rms of v(ap)-v(an) through the bench's 2 MHz high-pass against .noise through the same high-pass, over a record as long
as its statistics need; same seed twice / another seed compared.} 0 -160 0 0 0.25 0.25 {}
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
alter VKEW dc = 0
alter VKEF dc = 0
alter VKIW dc = 0
alter VKIF dc = 0
* no injection: the CAL pulse is moved past the record (its edges would be breakpoints coinciding with the held samples)
alter @VCAL[pulse] = [ $vc0 $vc0 1 1n 1n 1n 2 ]
* static case: 2 uA, 50 kOhm, code 4 (7.8 ns), no injection, the discriminator threshold not involved
let ilk = 2 * 1e-6
alter ILEAK dc = $&ilk
let gsh = sqrt($qe * ilk * 1e3 / (2 * $kb * $tk))
alter FSH gain = $&gsh
let rfv = 0
let vrf = rfv * $vddv
alter VRF dc = $&vrf
let cc = 4
let v0 = (cc - 2 * floor(cc / 2)) * $vddv
let v1 = (floor(cc / 2) - 2 * floor(cc / 4)) * $vddv
let v2 = floor(cc / 4) * $vddv
alter VS0 dc = $&v0
alter VS1 dc = $&v1
alter VS2 dc = $&v2
source op_checked.ngs
let vinc = v(in) + 100 * (1 - opok)
set vins = $&vinc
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
* Compared at the counting node v(hpo): v(ap)-v(an) through the bench's 2 MHz first-order high-pass, and .noise
* through the same high-pass. A record of a few us holds the channel's baseline wander below 1 MHz only in part (the
* leakage loop's 1/f), so comparing the raw record with a band cut at 1 MHz biased it and widened its spread: 7 seeds
* at tt, 4 us, spread 4.8 % against the 3.3 % the spectrum predicts, one seed 11.4 % (over the 10 % limit).
let fhp = 1 / (2 * pi * @rhp[resistance] * @chp[capacitance])
let hp2 = (fr / fhp)^2 / (1 + (fr / fhp)^2)
let sh = so * hp2
let smh = smo * hp2
let vnob = sqrt(mean(df * (sh[1,nn-1] + sh[0,nn-2]) / 2) * (nn - 1))
let vmob = sqrt(mean(df * (smh[1,nn-1] + smh[0,nn-2]) / 2) * (nn - 1))
* record-length statistics: var(sigma^2 estimate)/sigma^4 = int S^2 df / (T sigma^4)  (one-sided S), so the rms has
* relative error 0.5 sqrt(int S^2 df / (T sigma^4)). The record is as long as a third of the 10 % limit needs (3 sigma
* = limit; doc/hand_analysis.md), in the full form too (its corners are what it adds).
let sh2 = sh^2
let is2 = mean(df * (sh2[1,nn-1] + sh2[0,nn-2]) / 2) * (nn - 1)
set is2s = $&is2
let eps = 0.1 / 3
let tneed = 0.25 * is2 / (vnob^4 * eps^2)
let trecv = 0.5e-9 * ceil(tneed / 0.5e-9)
set vnobs = $&vnob
set vmobs = $&vmob
set fiterrs = $&fiterr
set pews = $&pew
set pefs = $&pef
set piws = $&piw
set pifs = $&pif
let kew = sqrt(pew)
let kef = sqrt(pef)
let kiw = sqrt(piw)
let kif = sqrt(pif)
alter VKEW dc = $&kew
alter VKEF dc = $&kef
alter VKIW dc = $&kiw
alter VKIF dc = $&kif
setseed __SEED__
let tendv = 0.5e-6 + trecv + 0.05e-9
set tend = $&tendv
set trecs = $&trecv
* only the compared node is kept through the record (memory), everything again after it
save hpo
tran 0.5n $tend 0 0.5n >>& analysis.log
save all
let tranok = time[length(time) - 1] gt ($tend - 1e-12)
let d = v(hpo)
meas tran davg avg d from=0.5e-6 to=$tend
meas tran drms rms d from=0.5e-6 to=$tend
let sig = sqrt(drms^2 - davg^2)
let dev = (sig / $vnobs - 1) * 100
let adev = abs(dev)
let stat = 0.5 * sqrt($is2s / ($trecs * $vnobs^4)) * 100
let vin2 = $vins + 100 * (1 - tranok) + 100 * ($nns lt 141)
echo RESULT op_vin:static $&vin2 V
echo RESULT trnoise_agreement $&adev %
echo RESULT trn_deviation $&dev %
echo RESULT trn_stat_sigma $&stat %
echo RESULT trn_rms_tran $&sig V
echo RESULT trn_rms_noise_band $vnobs V
echo RESULT trn_rms_model_band $vmobs V
echo RESULT trn_rms_noise_all $vtots V
echo RESULT trn_fit_err $fiterrs %
echo RESULT trn_src_ew $pews V^2/Hz
echo RESULT trn_src_ef $pefs V^2
echo RESULT trn_src_iw $piws A^2/Hz
echo RESULT trn_src_if $pifs A^2
echo RESULT trn_record $trecs s
* fingerprint of the waveform for the seed test (tests/test_noise.tcl runs the bench twice with one seed, once with another)
let k = 0
while k < 8
 let tsk = 0.5e-6 + (k + 1) * $trecs / 9
 meas tran dk find d at=$&tsk
 echo RESULT trn_sample:$&k $&dk V
 let k = k + 1
end
.endc
"}
