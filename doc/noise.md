# Noise of the channel (issue 4): ENC, transient noise, S-curves, Rice

Benches (xschem/benches/, registry sim/benches.tsv, run through sim/run.tcl like every bench):

| bench | schematic | what it gives |
|---|---|---|
| enc_noise | tb_enc_noise.sch | `.noise` of the whole channel, output v(ap)-v(an) (discriminator input), 5 pF detector, 0 / 2 uA leakage, 50 / 25 kOhm, all 8 codes at 2 uA / 50 kOhm; gain per electron from a 1 fC injection in the same setting; ENC, breakdown by device group, spectra |
| trnoise_static | tb_trnoise_static.sch | equivalent noise sources sized from `.noise`, added to a `.tran`; static case (no injection): rms against `.noise`; waveform samples for the seed test |
| rice_crossings | tb_rice_crossings.sch | codes 0, 2, 4, 7: peaking time from a 1 fC injection, source fit, noise record, upward zero crossings |
| scurve_noise | tb_scurve.sch | injection trains of 1, 1.5, 2 fC with transient noise on (code 4, 2 uA, 50 kOhm); peak per injection |

Derived figures: sim/derive_noise.tcl (sourced by sim/derive.tcl); Rice inversion, erfc fit, PNGs: sim/noise.tcl
(`tclsh sim/noise.tcl plots` writes build/plots/noise_spectrum_<corner>.png, enc_vs_peaking.png, scurves.png).
Tests: tests/test_noise.tcl.

## Method

**ENC.** `noise v(ap,an) VCAL dec 20 1k 10G 1` after an op taken by `optran` and checked (op_vin). `onoise_total`
(integrated by ngspice over 1 kHz..10 GHz; a trapezoid of the spectrum gives the same within 0.3 %) divided by the
peak of v(ap)-v(an) per electron of a 1 fC step on CAL, the charge taken from the integral of the CAL source
current, in the same setting. Two things the kit and the bench do not give by themselves are added on the bench:

* leakage shot noise 2qI: the bench's ILEAK is an ideal, noiseless source. A 1 kOhm resistor across a 0 V source
  (no DC current) has its noise current copied into the input by a CCCS of gain sqrt(q I R / 2kT), so the copy is 2qI;
* the resistors' thermal noise comes from the project's model library (sim/models.tcl): the kit's res_xhigh_po body
  `rbody` is a behavioural resistor as ngspice reads it (its value is an expression of v(t1,t2) and of the substrate
  voltage), which is noiseless in `.noise` and loses its tc1/tc2. The library rewrites it as a linear resistor of its
  zero-bias value (thermal noise, the card's temperature law) plus a noiseless voltage-dependent part
  (tests/test_models.tcl: noise within 2 % of 4kT/R at -40, 27, 85 C). The feedback resistor's body is reported as
  `rf_body`, the booster loads' bodies are in the booster group and the filter's in `rest`. (Before the library,
  11d8637, the benches added 4kT/Rf at the input as a bench source and the booster and filter bodies were missing;
  every figure section below was measured before 11d8637.)

The spec row `enc` is given at codes 4 (7.8 ns) and 5 (8.3 ns), the two codes of spec/peaking_codes.tsv that
bracket 8 ns (4 is the nearest: 0.2 ns against 0.3 ns; a note with the customer's requirements said "code 5 or 6",
6 is 8.7 ns), for both feedback settings, at 2 uA; check.tcl holds the worst of the four.

**Equivalent transient sources.** ngspice's `.tran` carries no device noise. The noise is referred to two bench
sources: a voltage e(t) in series with the detector capacitance (between CDET and the 0 V source VSER, which is
the `.noise` input) and a current i(t) into the input. From `.noise` referred to VSER, Sv(f) = inoise^2, the bench
fits

    Sv(f) = ew + ef/f + (iw + if/f) / (2 pi f Cdet)^2,      Cdet = 5 pF,

by weighted least squares on the relative error, each point weighted by its share of the output variance
(onoise^2 * f on the log grid), normal equations solved in the control block, negative terms clamped to zero. The
fit reproduces the integrated output noise within -2.2 % (tt), -1.8 % (ss), -1.0 % (ff) (`trn_fit_err`). Sources: Gaussian
TRRANDOM, held for TS = 0.5 ns (one-sided PSD 2 TS sigma^2; sinc^2 of the hold is 0.97 at 200 MHz), white parts
through a 2 GHz RC (a staircase voltage in series with a capacitor is a current impulse: the step control fails),
1/f parts as 7 Lorentzians at 1 MHz..1 GHz, half a decade apart, weights sqrt(c / (2 TS fk)), c = 2 ln(sqrt 10)/pi
(sum = 1/f within +-0.4 dB in that band). Their magnitudes are DC levels of bench sources that scale behavioural
sources, set by `alter` from the fit: the same deck and corner that ran `.noise` sizes its own sources.

Tool facts of ngspice met by these benches (not yet in the shared toolchain facts):
* `setseed N` repeats TRRANDOM only if the previous run drew an even number of Gaussians (ngspice draws them in
  pairs and keeps the second): with one source, `tran 1n 20n` (21 draws) alternates between two sequences under
  the same seed, `tran 1n 21n` repeats. The benches have 16 sources (even). Two separate ngspice processes with the
  same seed always repeat; the seed test uses that.
* A TRRANDOM breakpoint that coincides with another source's breakpoint or with the transient's end gives
  "timestep too small" (1.25e-22 s): every edge and every tstop is kept off the sample grid.
* ngspice's stdout is block-buffered into the runner's pipe and its notes ("Transient op started") go to stderr
  unbuffered: once the output passes the buffer size a note lands inside a RESULT line (seen: `RESULT nsNote: ...`).
  The noise benches write their analyses' chatter to analysis.log (`op >>& analysis.log`) and show a failed analysis
  as op_vin out of range (op off, transient short of its end, noise sweep short). Open: the runner takes ngspice's
  stderr into the same pipe (`2>&1`); keeping it apart (`2>stderr.log`) or running ngspice under `stdbuf -oL`
  would keep the notes out of RESULT lines.

**Record-length statistics.** The variance estimate of a record of length T has relative variance
int_0^inf S^2 df / (T sigma^4) (one-sided S), so the rms has half that relative error; the bench computes it from
the `.noise` spectrum (`trn_stat_sigma`). The transient and `.noise` are compared at the same node, v(ap)-v(an)
through the bench's 2 MHz first-order high-pass (v(hpo); the `.noise` spectrum times the same factor), counted
from 0.5 us (the 1 MHz Lorentzian, tau = 0.16 us, has settled). Below 1 MHz the `.noise` output holds 164-207 e- of
the ENC (in quadrature; baseline wander of the DC-coupled chain, mostly the leakage-compensation loop's 1/f), which a
record of a few us holds only in part: comparing the raw record with `.noise` cut at 1 MHz (as the bench did
before db85e62) made the deviation depend on the record (7 seeds at tt, 4 us: mean +2.7 %, spread 4.8 % against
the 3.3 % the formula gives, one seed at 11.4 %, over the 10 % limit; 12 seeds at 1 us: mean -2.6 %, spread 4.5 %
against 6.7 %). At the high-passed node 13 seeds at tt (3.72 us) give mean +0.3 %, spread 3.0 % against the
formula's 3.33 %, largest 5.8 %.

**Record sizing (short and full forms).** A record is as long as its figure's statistics need: 3 sigma of its own
statistical error fits inside the spec limit (the hand analysis' split, doc/hand_analysis.md), and the bench computes
the length from its own `.noise` before the transient. trnoise_static: T = 0.25 int S^2 df / (sigma^4 eps^2) with
eps = 10 % / 3 (the seed tests run 1 us records in a copy of the design whose bench is planted with that length, and
the sizing gate calls them short). The full forms size their records the same way: what they add is the corners
(45), where four times the record would cost about 30 core-hours of Rice.
rice_crossings: each code's counting time is NT / nu0, nu0 the Rice rate of the spectrum the sources inject (the
fitted mix through the channel, times the sources' own band: samples held 0.5 ns, sinc^2, and the white parts' 2 GHz
RC, and the 2 MHz high-pass), NT = 401 crossings (1/sqrt(N) = 5 %, 15 % / 3). The count's error is
Poisson's 1/sqrt(N): the spread over 7 seeds at tt on the former 3 us records was 4.7 / 8.9 / 11 / 8.5 % at codes
0 / 2 / 4 / 7 against 6.3 / 7.6 / 8.1 / 8.7 %, and with those records one seed of 7 (13) put the spec row at 15.5 %.
Each code now draws its own noise (seed x 8 + code). The spec row holds every code (rice_peaking_error:codeN, the worst
decides); it read the third-smallest error of the four until issue 16, which let two codes fail unseen. tests/test_noise.tcl (noise-records-sized, noise-sizing-gate) holds
3 sigma <= limit at every CI corner with the limits read from spec/channel_spec.tsv. scurve_noise has no spec row of its own (datasheet
S-curves, gain from the medians): 28 counted injections per charge in the short form put a median to 1.25 sigma /
sqrt(28) = 0.24 sigma of the noise (about 1.1 mV at tt) and the gain from the three medians to about 3 %, the width to
13 % a charge (8 % over three); 58 in the full form.

**Rice formula, derivation.** For a stationary Gaussian process x(t) with one-sided PSD S(f), variance
sigma^2 = int S df, the expected rate of upward crossings of its mean is (Rice 1944)

    nu0 = (1/2pi) sqrt(-R''(0)/R(0)) = sqrt( int f^2 S(f) df / int S(f) df ),

because R(0) = int S df and -R''(0) = (2 pi)^2 int f^2 S df. Through a CR-RC^n shaper (n equal poles, tau = tp/n;
current at the input to output |G(w)|^2 = (K n! tau)^2 / (1 + (w tau)^2)^(n+1), analysis/enc_model.tcl) the
channel's input sources give

    S_out(f) ~ [ (w Cdet)^2 (ew + ef/f) + iw + if/f ] / (1 + (w tp/n)^2)^(n+1),   w = 2 pi f.

Series white noise alone: int u^4/(1+u^2)^(n+1) / int u^2/(1+u^2)^(n+1) = 3/(2n-3), so nu0 = n/(2 pi tp)
sqrt(3/(2n-3)), for n = 3 **tp = 3/(2 pi nu0) = 0.477/nu0**; parallel white alone nu0 = n/(2 pi tp) sqrt(1/(2n-1)).
With the channel's mix (1/f series and parallel noise lower the rate) the series-only inversion is off (+21 % at tt code 4;
test rice-mix-matters), so the prediction uses the fitted mix: nu0(tp) falls monotonically with tp and the measured rate
is inverted by bisection (noise::rice_tp). The counting node is v(ap)-v(an) through a first-order 2 MHz high-pass
(bench E/C/R): without it, slow baseline wander suppresses mean crossings (code 4 at tt: 26 MHz without, 33 MHz
with); the same factor (f/fhp)^2/(1+(f/fhp)^2) is in the prediction. Counting error: 1/sqrt(N) (Poisson; the
seed spread agrees, see Record sizing).

**S-curves.** 60 injections per charge (1, 1.5, 2 fC on 52 fF; the charge measured from the CAL current),
period 200 ns, sources on; the peak of v(ap)-v(an) 5..25 ns after each step, above the record's pre-injection
mean. A threshold scan is made from the peaks (25 thresholds over +-3 sigma, hit = peak above threshold), fitted
with 0.5 erfc((t - mu)/(sqrt 2 sigma)) by Gauss-Newton; median against charge gives the gain, width / gain the
noise in electrons. The discriminator's own noise and hysteresis are not in it (the peak is read at its input).

## Figures at the sized records (schematic, commit db85e62, seed 1)

Transient noise against `.noise` at the high-passed node (code 4, 2 uA, 50 kOhm; trnoise_static, record sized
for 3 sigma = 10 %):

| corner | record (us) | rms .tran (mV) | rms .noise (mV) | deviation | record sigma | trnoise_agreement |
|---|---|---|---|---|---|---|
| tt/27/1.80 | 3.72 | 4.499 | 4.609 | -2.4 % | 3.33 % | 2.4 % PASS |
| ss/-40/1.71 | 4.11 | 4.442 | 4.518 | -1.7 % | 3.33 % | 1.7 % PASS |
| ff/85/1.89 | 2.88 | 5.149 | 5.221 | -1.4 % | 3.33 % | 1.4 % PASS |

Rice (rice_crossings, each code counted for 401 expected crossings, its own seed; 2 uA, 50 kOhm):

| corner | code | record (us) | crossings | rate (MHz) | tp measured (ns) | tp from the rate (ns) | error | counting sigma |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 4.64 | 371 | 79.9 | 5.04 | 5.12 | 1.5 % | 5.2 % |
| tt | 2 | 6.50 | 413 | 63.6 | 6.65 | 6.17 | 7.3 % | 4.9 % |
| tt | 4 | 7.73 | 379 | 49.0 | 7.71 | 7.61 | 1.3 % | 5.1 % |
| tt | 7 | 9.42 | 398 | 42.2 | 9.10 | 8.54 | 6.1 % | 5.0 % |
| ss | 0 | 4.97 | 382 | 76.9 | 5.16 | 5.14 | 0.4 % | 5.1 % |
| ss | 2 | 7.05 | 406 | 57.6 | 6.80 | 6.50 | 4.5 % | 5.0 % |
| ss | 4 | 8.43 | 373 | 44.2 | 7.89 | 8.01 | 1.5 % | 5.2 % |
| ss | 7 | 10.30 | 359 | 34.8 | 9.32 | 9.66 | 3.7 % | 5.3 % |
| ff | 0 | 4.57 | 366 | 80.2 | 4.98 | 5.26 | 5.6 % | 5.2 % |
| ff | 2 | 6.05 | 396 | 65.5 | 6.31 | 6.22 | 1.3 % | 5.0 % |
| ff | 4 | 7.00 | 387 | 55.3 | 7.16 | 7.15 | 0.2 % | 5.1 % |
| ff | 7 | 8.24 | 381 | 46.2 | 8.24 | 8.25 | 0.1 % | 5.1 % |

Seed test (tests/test_noise.tcl, tt, 1 us records; measured at 79b8765): seed 5 twice gives identical samples (8 of
8, every digit), seed 6 other ones; deviation -13.5 % (seed 5) and -9.5 % (seed 6) against a 3-sigma tolerance of
19.3 % (sigma 6.4 % from the record length; 8 other seeds at 1 us spread 7.3 %, mean -4.5 %: a short record's rms is
skewed low); sources mis-sized 1.5x (planted in a copy of the bench): +29.6 %, outside 19.3 %: caught. A 1 us record
cannot hold the 10 % of the spec row at 3 sigma; the spec row is measured by `make sim` on the sized record.

rice_peaking_error, then read as the third-smallest of the four codes: 6.1 / 3.7 / 1.3 % (tt / ss / ff). The counts are 90 to 103 %
of the 401 expected (mean 96 %). One core per run (measured at 79b8765): trnoise_static 63 to 74 s a corner,
rice_crossings 598 to 606 s a corner (three at once on three cores; 254 to 277 s with the former 3 us records).

## Figures (schematic, channel of commit bbe01ab)

The channel changed at bbe01ab (bias gate lines low-passed, wider regulation amplifier, quieter leakage-compensation
loop). Every figure below is from the changed channel; the earlier channel's numbers are at the end of this section,
because they show what the bench found.

ENC, 2 uA, 5 pF, e- rms (enc_noise, 1 kHz..10 GHz; the enc row is the worst of codes 4 and 5 and both feedbacks).
This table is from `.ci/run` on a clean clone of 8f4684b, after the filter was re-centred (C0 8.5/4 um, units L
4.2 um); the rest of this section is from the channel of bbe01ab before that change (measured at 5478f06) unless
marked. ENC against code, 2 uA, 50 kOhm, codes 0..7, after the change: tt 756 740 740 748 758 769 783 798, ss 661
658 666 678 691 707 723 740, ff 879 845 829 822 820 821 826 832 e-.

| corner | code 4 50k | code 5 50k | code 4 25k | code 5 25k | 0 uA code 4 50k / 25k | gain code 4, 50k / 25k (mV/fC) | part below 1 MHz (e-) | enc row |
|---|---|---|---|---|---|---|---|---|
| tt 27 C 1.80 V | 758 | 769 | 782 | 794 | 653 / 725 | 39.9 / 28.5 | 214 | **794 PASS** |
| ss -40 C 1.71 V | 691 | 707 | 681 | 693 | 588 / 649 | 42.5 / 30.6 | 208 | **707 PASS** |
| ff 85 C 1.89 V | 820 | 821 | 872 | 868 | 729 / 813 | 37.8 / 27.3 | 170 | **872 PASS** |

With 2 uA the peaking times are shorter than the code table (which is at 0 uA): measured at 2 uA, 50 kOhm, codes
0..7: tt 4.62 5.48 6.16 6.77 7.19 7.67 8.07 8.48 ns, ss 4.92 5.90 6.65 7.33 7.77 8.31 8.73 9.19 ns, ff 4.49 5.20
5.76 6.26 6.61 6.99 7.31 7.64 ns. The code whose measured peaking is nearest 8 ns at 2 uA (tt 6, ss 5, ff 7) gives
769 / 685 / 819 e- (enc_vs_code rows): the same verdict. ENC against peaking time, codes 0..7 (2 uA, 50 kOhm):
tt 766 745 740 742 749 758 769 781, ss 654 647 652 661 672 685 700 714, ff 894 854 832 821 816 814 815 819 e-
(build/plots/enc_vs_peaking.png). ENC at 0 and 2 uA: the table (code 4: 626 against 749 e- at tt, 50 kOhm).

Breakdown, code 4, 2 uA, 50 kOhm (e- rms, quadrature parts of the total; `rest` = total minus the groups), beside the
hand analysis (doc/hand_analysis.md section 2, 50 kOhm):

| group (devices) | tt | ss | ff | hand tt / ss | difference (tt, ss) and why |
|---|---|---|---|---|---|
| input thermal (M1, all its non-1/f sources) | 336 | 255 | 419 | 337 / 269 | 0 %, -5 % |
| input flicker (M1 1/f) | 267 | 264 | 263 | 272 / 266 | -2 %, -1 % |
| leakage shot (2qI, bench) | 357 | 363 | 328 | 322 / 322 | +11 %, +13 %: the built shaping is not four equal poles |
| feedback Rf body (4kT/Rf, bench) + heads and switch (kit) | 257 + 22 | 230 + 20 | 258 + 21 | with shot: 397 / 381 | shot + Rf: 441 / 431 e-, +11 %, +13 % |
| load M4, M5 | 76 | 58 | 96 | 241 / 184 | **-69 %, -68 %**: the hand load carried the full 2.25 mA at V* 0.15 V; the built load is on the low-overdrive line pb2 and the bleed MBL takes part of the current, so its gm and noise are far lower |
| leakage compensation (MLC source, MEA1-4, CSLOW, MSK) | 277 | 264 | 244 | 142 / 128 | **+95 %, +106 %**: the hand counted only the source's own channel noise; the loop amplifier's noise reaches the input through the source |
| preamp other (M2, M3, M3L, MBL, MPC, MPB2, MPB2N, M6, M7, MREP, MREPB, MRC, CF) | 309 | 231 | 414 | not in the hand budget | the regulation amplifier and the bleed; the hand had no such term |
| bias (MR, MR2, MPD, MDISC, MNB, MNBD) | 38 | 32 | 41 | taken noiseless | was 1584-1751 e- before bbe01ab (below) |
| booster (MB1/2, MPB1/2; its xhigh_po loads are noiseless in the kit) | 65 | 63 | 62 | not separate | - |
| rest (filter, discriminator) | 16 | 12 | 19 | - | - |
| **total** | **749** | **672** | **816** | 650 / 582 | **+15 %, +15 %** |

Differences over 20 %: the load (smaller, explained), the compensation loop (larger, explained) and the preamp's
other devices (not in the hand budget); together they leave the total 15 % above the hand figure.

Before bbe01ab the same bench gave 1830-2077 e- at code 4 (tt 1912, ss 1830, ff 2077), dominated by the bias line:
the IREF diode MR and MR2 on NB (unfiltered) reached the output with 1584-1751 e-, in band (10-30 MHz), plus the
leakage-compensation loop at 476-523 e-. With that channel the noise also depended on the path the deck took to
the setting: at ss, code 4, a deck that went straight to code 4 integrated 4.6 mV at v(ap)-v(an) (MR 0.2 mV of it),
the enc_noise deck, which reaches code 4 after codes 0..3, 12.0 mV (MR about 10 mV), with the printed nodes nb, pb,
pout and in equal to five digits; both passed the op check. With the changed channel the enc_noise loop (ss 672 e-,
gain 44.2 mV/fC: 4.76 mV) and the straight trnoise_static deck (4.76 mV) agree, so no path dependence is seen any
more. The enc_noise bench now reports v(ap)-v(an) and the compensation amplifier's output at every op
(op_state_dab, op_state_ea2: 0.42 / 0.19 V tt) so a second state would show.

S-curves (tt, code 4, 2 uA, 50 kOhm, short form: 30 injections per charge of which the first two are skipped,
seed 1; on the re-centred filter, measured at 38fe3bd; build/plots/scurves.png):

| charge (measured) | noiseless train peak (mV) | median (mV) | width (mV) | width (e-, with the S-curve gain) | baseline window error (mV) |
|---|---|---|---|---|---|
| 1.062 fC | 42.3 | 44.3 | 4.38 | 693 | +10.1 |
| 1.591 fC | 64.1 | 62.5 | 3.85 | 608 | -16.7 |
| 2.118 fC | 86.3 | 86.0 | 4.56 | 722 | -2.5 |

Gain from the medians 39.5 mV/fC against 41.7 mV/fC from the noiseless train of the same setting: **-5.2 %**. The
medians sit within 2 mV of the noiseless peaks (the statistical error of a median of 28 peaks with a 4.4 mV width
is about 1 mV, and the record's 1/f wander adds to it). The widths against the deck's own `.noise` from 1 MHz
(736 e- with the S-curve gain): -6 / -17 / -2 %, with about 13 % statistical error each.

**What the 27 % gain error was.** The noisy peaks used to be taken above the noisy record's own average over
200..395 ns. With the 1/f part of the sources that 195 ns window is one sample of a slow wander: the bench now also
reports how far it lay from the true (noiseless) level, sc_baseline_window: +10.1, -16.7 and -2.5 mV for the
three records, i.e. the 1.5 fC median was lifted by 17 mV and the slope by the rest. The peaks are now taken above
the noiseless train's level just before its injection: the sources have zero mean, so that is the level a
discriminator threshold is set against, as on the chip. The S-curve agreement is reported (sc_gain_error,
sc_enc:q*), not a gated spec row.

**Not reproducible:** two runs of the same deck and seed (before and after f9286c4, which only removed two unused
variables) give identical records for 1.5 and 2 fC but a different 1 fC record: its baseline-window error was +10.1
then -12.6 mV, its median 44.3 then 43.5 mV, the gain error -5.2 then -3.5 %; even its noiseless train peak moved
(42.3011 to 42.3024 mV). The first train in the deck does not start from the same state each time. Open: not traced
(the seed tests in tests/test_noise.tcl use the static bench).
