# Channel schematic: status (issue 3)

What exists, as xschem schematics with symbols (kit devices only, no ideal element inside the channel):

| block | file | what it is |
|---|---|---|
| bias | xschem/bias.sch | IREF (10 uA pin current) into an NMOS diode; NB and PB gate lines; discriminator bias current |
| preamp | xschem/preamp.sch | regulated telescopic cascode, NMOS input 1500/0.15 um nf 150 (hand analysis), bleed source into the cascode node, PMOS low-voltage cascode load 400/1 + 400/0.5 on its own low-overdrive gate line (pb2), wide follower, Rf = 2 x 25 kOhm res_xhigh_po with an NMOS switch for 25 kOhm, accumulation-mode PMOS Cf, replica reference VREF, leakage-compensation loop |
| booster | xschem/booster.sch | pseudo-differential common-source pair at the replica's current density, res_xhigh_po loads, PMOS current sources carrying most of the pair current |
| filter | xschem/filter.sch | binary-weighted accumulation-mode PMOS capacitors switched by NMOS to ground, 3 bits, on both booster outputs |
| discriminator | xschem/discriminator.sch | linear NMOS input stage (one pole of the shaping), comparator gain stage, differential-to-single-ended, inverters |
| channel | xschem/channel.sch | the above plus the 52 fF cap_mim_m3_1 injection capacitor from CAL to IN |

Benches (xschem/benches/, in sim/benches.tsv, run by `make sim` at the CI corners): tb_charge_response (gain
slope from 1, 1.5, 2 fC, 0 and 2 uA leakage, both Rf), tb_peaking_codes (8 codes), tb_time_walk (1 fC
threshold, 1.2 to 11 fC), tb_supply_op (supply current and the saturation margin of every device),
tb_discriminator (block bench). Nominal setting: Rf 50 kOhm, filter code 2 (6.6 ns), no leakage unless stated.

## What blocked the operating point, and what fixed it

1. **A keeper size with no DC solution.** The filter's n-well keepers were nfet 0.42/20 um. That one device, alone
   with VGS 1.71 V and VDS 0.1 V, has no DC solution in the kit's ss model at -40 C (gmin, source stepping and
   transient op all fail; tt and ff solve). Every cold-slow-corner failure of the channel came from it. The
   keepers are now 0.42/10 um, which solves at every corner.
2. **The runner put the corner's supply before the bench's own `.param vdd=1.8`**, and ngspice keeps the last
   definition: every channel bench ran at 1.8 V at every corner. The corner's supply now goes last; the runner's
   self-test gives its divider bench a 9 V default and checks that the corner's supply wins.
3. **Newton from scratch still reaches a non-physical solution** on some steps: the feedback string's middle node
   at 50 to 70 V, where the kit's res_xhigh_po voltage coefficient makes both halves negative resistors. A junction
   clamp on that node did not stop it (the model let the clamp carry 1.2 mA and the state remained). The benches
   now take every operating point by ngspice's transient op (`optran 0 0 0 5n 12u 0`, 5 us until the noise changes: no Newton from scratch, no
   gmin or source stepping, supplies not ramped, since ramping left current sources scaled). A 10 ns optran step
   once left a booster output at -1.5 V at ff code 7; at 5 ns every case of every bench solved. Every op is
   checked: the bench folds the booster outputs and the preamp output into op_vin, and the runner refuses a run
   outside 0.3 to 1.0 V.
4. **Headroom at ss/-40 C/1.71 V.** The PB gate line runs at about 0.19 V overdrive at the cold slow corner (PMOS
   Vth 1.15 V), so the PMOS load M4 and cascode M5 (Vdsat 0.19 and 0.17 V) could not share the 0.33 V left above
   the cascode output, and M5 and the regulation load M3L were in triode (-0.069 and -0.053 V). M4 and M3L now sit
   on a local gate line pb2 (a PMOS diode 38/1 fed 19 uA from NB) at about 0.1 V overdrive, M4/M5 are 400 um
   wide, the bleed is 1000/1, and the cascode gate diode MPC is 3/0.5. Smallest saturation margin now: 0.057 V
   (ss, M4), 0.067 V (tt), 0.072 V (ff).

5. **Noise (ENC 1640 to 2110 e- at 8 ns, found by the ENC bench of issue 4).** Per-device `.noise` at tt, code 5,
   2 uA: the bias diode MR alone gave 8.7 mV of the 11.3 mV rms at the discriminator input. The gate lines carry the
   diodes' noise to mirrors up to 667 times wider (M6 400/0.15 on NB, the bleed MBL 1000/1 on PB). Fixes: each gate
   line is low-passed in the bias block (RPB/RNB res_xhigh_po 0.69 x 40 um, about 126 kOhm, and 80/5 um MOS
   capacitors CPB/CNB plus the gates they drive; corners near 100 to 300 kHz). The bias part fell from 1360 to 40 e-.
   Next came the regulation amplifier M3/M3L of the cascode. The loop forces its input noise onto the cascode node,
   and the short input device's gds turns that node's voltage into drain current. M3 and M3L are now 6 times
   wider at the same current density (120/0.15 and 192/1), so their noise voltage is 2.4 times lower. Last was the
   leakage-compensation loop: MEA1/2 noise reached the input through MLC. Its hold capacitor CSLOW is now 160/10 um
   (was 20/10), MLC is 4/16 (was 4/4, less gm) and the standing sink MSK is 1/20 (was 1/8). ENC at code 5, Rf 50 k,
   2 uA, measured by the issue-4 bench on this schematic: 758 e- tt, 685 e- ss, 814 e- ff.

6. **A 5 us transient op had not settled** (found by the trim bench of issue 5). ngspice takes the transient's end
   state as the operating point, and the gate-line filters (first 126 kOhm) and the larger leakage-loop hold
   capacitor are slow. At tt, code 2, AN was 128 mV off after 5 us; a 40 us transient op and a 40 us transient from
   zero agree. The gate-line resistors are now about 25 kOhm (L = 8 um), with corners near 0.5 to 1.5 MHz, and every
   bench's transient op runs 12 us: AN then agrees with the 40 us state to 4 uV. The figures below are after this fix.

7. **The transient op's spurious state, in every channel bench** (found at ff/85 C/1.89 V: ENC case
   leak2/rf0/code6, then peaking code 6 once the filter changed). With a 5 ns optran step the transient op of such a
   case ends with a booster load's res_xhigh_po body at -14.8 / +15.2 V inside (the kit's voltage coefficient makes
   the body resistance fall with |V|), AN at -1.5 V and 153 mA from VDD. It is deterministic for a given step and
   case, and not history: the case alone gives the same state. A 4, 2 or 1 ns step, or a plain transient from zero,
   gives the physical state (AN 0.595 V). Every channel bench now takes its operating point through
   sim/op_checked.ngs (the runner copies it beside each deck): op, the physical-range check (opok), and, for a case
   that fails it, the op again at 2 ns, 1 ns, 5 ns; the step that solved stays set, so the tran and noise that follow
   (each takes its own op) start from the same state. The ENC bench also checks that its tran starts at that op
   (v(ap)-v(an) at 18 ns against the op, 1 mV). Shown failing: with the step put back to 5 ns between the op and
   the tran (the old behaviour), the ENC bench at ff is refused (op_vin:leak2:rf0:code6 = 100.567 V); with
   op_checked alone it gives 822.9 e- for that case, beside 820.3 (code 5) and 828.2 (code 7). A supply ramp
   (optran's supramp) is no way out: after it the current sources stay scaled (IREF node 0.36 V against 0.68 V,
   supply 0.26 mA), as found before.
   **Settled, too (issue 17, item 3).** The op is also checked settled: sim/op_checked.ngs accepts the transient op
   of length L (12 us first), the one the bench's later analyses take, only when one of length 2 L differs from it
   by less than 0.25 mV on the leakage loop's hold node xch.xpre.ea2, AP, AN, xch.pout and DOUT and by less than
   0.5 uA of supply current; for a settling tail of time constant tau <= L / ln 2 the L op is then within 0.5 mV
   and 1 uA of the settled state. Otherwise L doubles, at most 4 rounds a step, and a case that never settles is
   refused (opok = 0). The accepted L stays set for the rest of the deck and every later op is checked again from
   there. The transient op runs at a 100 ns step (its step is also its largest time step, so its cost goes with
   L / step): at ff/85 C the ops at 12, 24, 48, 96 us agree to 6 digits at steps of 5, 20, 50, 100 and 200 ns, and
   a 48 us transient op took 9.3 s of one core at 5 ns, 0.9 s at 100 ns. A step that gives a non-physical state
   is left for 20, 5, 2, 1 ns. Seen: ss/-40 C settles at 12 us, tt/27 C at 24 us (AN 1.8 mV off at 12 us),
   ff/85 C/1.89 V at 48 us (at 12 us ea2 26 mV low, AN 105 mV high, DOUT in the other state, supply +36 uA; 24 us
   still 3.4 mV off on AN). tests/test_op_settled.tcl holds the op the benches take after the check against a
   200 us transient op at a 5 ns step at every CI corner. Not settled and not monitored: the discriminator's
   internal node xch.xdisc.o3a creeps by about 20 mV per doubling of the transient op (ss/-40 C, ENC case
   leak2/rf1/code4, saturated discriminator: 346 mV at 12 us, 265 mV at 384 us). Through it the ENC bench's output
   noise depends on the optran step by up to 0.12 % (that case at 12 us: 3.5058 mV rms at 2, 5 and 50 ns, 3.5100 at
   1 and 100 ns, 3.5077 at 20 ns); the other figures at ss (same L as before) are unchanged.
8. **Filter re-centred on the corner spread.** The filter's R is the booster's res_xhigh_po load, whose body tc1 is
   about -2.5e-3/K: from -40 to 85 C it falls by about 30 %, so at code 7 the cold slow corner peaks 19 % later
   than the hot fast one, and tt sits nearer the hot end. The base capacitor C0 is now 8.5/4 um (was 6/4) and the
   switched units L = 4.2 um (was 4), and spec/peaking_codes.tsv holds the middle of the ss/-40/1.71 and
   ff/85/1.89 runs: 5.0 5.9 6.6 7.3 7.7 8.2 8.6 9.0 ns (the brief's 5 and 9 ns at the ends). The limit (10 %) is the
   brief's and is unchanged. DRC (KLayout and Magic) and LVS of the filter and the channel are clean after the change.

9. **The leakage-compensation amplifier set the threshold offset** (issue 5). MEA1/MEA2 (4/0.15 um, no tail,
   PMOS mirror 2/2 um) hold the preamp output at the replica's VREF, and the booster (gain about 14) amplifies what
   is left. Their gain at L = 0.15 um is low, so the output-voltage difference of the mirror (ea1 0.63 V, ea2 0.41 V
   at tt) left 13 mV between OUT and VREF: at rest AP sat 186 mV above AN (threshold -3.6 fC with no DAC current).
   Their 0.6 um2 gates gave the mismatch: over 20 draws at tt_mm v(ap)-v(an) tracked 14 x (OUT - VREF), sigma
   100 mV. Measured alternatives (ngspice op, tt_mm, 15 draws; sigma of v(ap)-v(an) / nominal offset):
   32/2 um pair with 8/2 mirror 27 mV / 20 mV, but its 64 um2 gate on the preamp output slowed every filter code by
   10 to 20 % (ss code 7 11.7 ns); 4/2 um pair with 8/2 mirror **38 mV / 35 mV**, code 7 at ss 10.1 ns; 2/2 um 55 mV.
   MEA1/MEA2 are now 4/2 um, MEA3/MEA4 8/2 um. The filter capacitors were shortened (C0 8.5/3.4 um, units
   L = 3.6 um) for the preamp output's added 40 fF, and spec/peaking_codes.tsv re-measured. A longer booster pair
   (400/0.3 um) was tried for the corner spread of the filter and dropped: its gate load slowed every code further.

10. **The charge of the charge benches was measured wrongly** (found on the extracted view, 2026-12-16 evening). The
   gain, time-walk and ENC benches stepped CAL through the 52 fF injection capacitor and took the charge as the
   integral of the CAL source's current. Two faults: (a) in the extracted view that current also charges the CAL
   net's wiring to VSS and to other nets (VCAL gave 1.35 fC where 1.06 fC went into IN at tt, +27 %), so gain and
   ENC came out about 20 % worse than the channel is; (b) in both views the least-squares slope took the third
   charge 6 % low (tt: 1.060 / 1.590 / 2.004 fC for amplitudes 54.2 / 82.1 / 110.7 mV), so the slope read 59.8
   mV/fC while the amplitude per charge is 51.1 to 52.1 mV/fC. The benches now draw the detector's charge out of IN
   as a 0.5 ns current pulse (IINJ, 1 / 1.5 / 2 fC) and measure it from the pulse's own current (VQ); CAL stays at
   its DC level. Same run at tt, old against new bench: amplitude at 1 fC 54.18 mV / 1.060 fC = 51.1 mV/fC against
   51.07 mV / 1.000 fC. **The gain row is now 53.1 / 54.5 / 53.6 mV/fC (tt / ss / ff, worst of 0 / 2 uA), not
   59.5 / 63.4 / 54.6**: still inside 50..70, with 3.1 mV/fC of margin at tt. ENC is unchanged (772 / 680 / 852
   e-), since its ratio at one charge was right in the schematic. The time-walk bench was changed the same way and
   read 3.92 / 4.22 / 3.75 ns (threshold exactly at the 1 fC peak, charges exact; the CAL-step bench gives
   3.59 / 3.88 / 3.46 because its charges are 6 % above nominal), but the Verilog-A model's comparator could then
   not be fitted to it (best 3.52 against 3.92 ns, test_va_model holds 0.25 ns), so tb_time_walk kept the CAL
   step until issue 17 (item 4): it now draws the charge out of IN as the gain bench does (IINJ, amplitude q / 0.45 ns,
   charge integrated from VQ for every pulse, reported as walk_q:q<Q>; sim/derive.tcl fails the run when one is more
   than 0.5 % off its nominal; tests/test_walk_charge.tcl), and reads 3.92 / 4.22 / 3.75 ns at tt / ss / ff (was
   3.59 / 3.88 / 3.46 with the CAL step's 6 % high charges). In the extracted view the CAL bench set its threshold
   from the VCAL charge, which the channel's CAL wiring made 9 % high (1.151 against 1.060 fC after the layout
   change): the extracted time_walk figures in spec/not_met.tsv (5.89 / 6.75 / 5.77 ns) are of that bench. The full-set gain figures below (45.6 mV/fC at ff/85/1.71 and so on) were
   taken with the old bench and are about 12 % high.

## Figures (schematic, after the leakage amplifier resize and the filter change; runner on this machine, 2026-12-16 13:46 to 14:35)

| figure | tt/27/1.80 | ss/-40/1.71 | ff/85/1.89 | limit |
|---|---|---|---|---|
| gain, Rf 50 kOhm code 2, worst of 0 / 2 uA leakage (mV/fC); current-pulse bench (item 10), 0 / 2 uA | 53.1 / 53.6 | 54.5 / 56.6 | 54.5 / 53.6 | 50..70 |
| gain, Rf 25 kOhm, 0 / 2 uA (mV/fC), item 10 | 39.3 / 40.3 | 40.4 / 43.3 | 40.4 / 40.3 | reported |
| peaking time, codes 0..7 (ns) | 4.97 5.86 6.55 7.20 7.60 8.12 8.53 8.99 | 5.21 6.19 6.95 7.66 8.09 8.66 9.11 9.61 | 5.06 5.84 6.43 6.96 7.30 7.72 8.05 8.40 | table +-10 % |
| worst peaking error | 2.3 % | 6.8 % (code 7) | 6.6 % (code 7) | 10 % |
| time walk 1.2 to 11 fC, 1 fC threshold (ns), CAL-step bench (item 10), before issue 17 | 3.59 | 3.88 | 3.46 | 5 |
| time walk, exact charges (current pulse, each charge measured within 0.5 %; issue 17 item 4) | 3.92 | 4.22 | 3.75 | 5 |
| resting level shift 0 -> 2 uA, Rf 50 k / 25 k (mV); over the gain at 2 uA (fC), leakage_shift row (issue 17 item 5) | +39 / +125; 0.73 / 3.09 | +240 / +406; 4.24 / 9.38 | +130 / +71; 2.43 / 1.77 (0 uA op unsettled in 12 us, issue 17 item 3; after a 200 us op +26 / +31 mV, 0.48 / 0.78 fC) | 0.5 fC |
| supply current, bias included, DACs not (mA) | 2.93 | 2.84 | 3.05 | 4 |
| input device current (mA) | 2.18 | 2.13 | 2.22 | hand 2.25 |
| feedback resistance, 50 k / 25 k setting (kOhm) | 49.82 / 25.09 | 49.81 / 25.39 | 49.80 / 25.06 | 25..50 |
| smallest saturation margin (V) | 0.067 | 0.057 | 0.072 | > 0 |
| ENC, 2 uA, worst of codes 4/5 and both Rf (e- rms), item 10 | 772 | 680 | 852 | 1000 |
| threshold sigma before trim, 30 mismatch runs, DACs attached (fC) | 0.81 | 0.85 | not measured | trim range/sigma >= 4 (5.19 / 5.08) |

Skew corners (27 C, 1.80 V): supply 2.87 mA (sf), 2.99 mA (fs); smallest saturation margin 0.069 V (sf), 0.065 V
(fs). Transient noise (re-run 14:40 to 15:08): trnoise_agreement 1.06 / 1.48 / 0.44 %, rice_peaking_error
4.4 / 5.5 / 7.5 % (limit 15 %); S-curves at tt: gain 40.9 against 43.3 mV/fC noiseless (-5.4 %). Not re-run on
this schematic in this session: linear range and the full corner set below, which is from the previous schematic.

**Peaking over the full corner set** ({tt,ss,ff,sf,fs} x {-40,27,85} x {1.71,1.80,1.89}, `run.tcl -bench
peaking_codes -mode full`, 45 corners): worst error per corner 0.9 to 9.1 % at 42 corners; **ff/-40 C fails at
code 0: 11.0 / 11.7 / 12.3 % (1.71 / 1.80 / 1.89 V, 4.45 / 4.42 / 4.39 ns against 5.0)**. Code 0 over all corners
spans 4.39 (ff/-40/1.89) to 5.46 ns (ss/85/1.71), +-10.9 % about its middle, so no table entry can hold it: code 0
is set by the MOS-speed part of the shaping (ff and cold fast, ss and hot slow), the long codes by the resistor's
temperature (cold slow), and the two extremes fall at different corners. Fixing it means making the short code
less MOS-dependent (more of its shaping in the filter's RC, with the preamp and booster faster to leave room);
not done. The row's corner set in the spec is the CI set, where it passes; the full set is reported here.

Skew corners sf and fs (27 C, 1.80 V) are in build/results/supply_op.schematic.tsv; `make check` prints them.
The peak at 2 fC falls from about 150 mV (code 0) to 68 mV (code 7) at tt, because the preamp's Rf*Cf decay is
fixed while the filter lengthens. The gain row is held at the nominal code 2. The booster's common-source pair
expands before it compresses, so its 5 % linear range ends at a few fC; the gain row is the 1-2 fC slope.
Plots (make sim): build/plots/channel_pulse_shapes.png, channel_time_walk.png, channel_linearity.png.

**The other charge-response rows over the full corner set** (same 45 corners, `run.tcl -bench B -mode full`,
2026-12-16, this design):

| row | worst corner | value | limit | verdict |
|---|---|---|---|---|
| gain (Rf 50 k, code 2, worst of 0 / 2 uA) | ff/85/1.71 | 45.6 mV/fC (also ff/27/1.71 46.4, ff/85/1.80 48.6, ff/27/1.80 49.7) | 50..70 | **FAIL at 4 ff corners**; highest 64.2 (ss/-40/1.89) |
| time walk | ss/85/1.71 | 4.27 ns | 5 | PASS, margin 0.73 ns |
| supply current | fs/85/1.89 | 3.09 mA | 4 | PASS, margin 0.91 mA |
| feedback resistance | 49.79 .. 49.82 / 25.02 .. 25.39 kOhm | | 25..50 | PASS at all 45 |
| smallest saturation margin | ff/-40/1.71 and fs/-40/1.71 | 0.053 V (M4 at every corner) | > 0 | PASS |
| peaking error | ff/-40/1.89 | 12.3 % (code 0) | 10 | **FAIL at ff/-40 (3 supplies)** |
| linear range (5 %), preamp / booster | ss/-40/1.71 / ss/85/1.89 | 10.6 / 4.0 fC; saturation charge at least 67.6 (preamp, fs/-40/1.71) / 25.4 fC (booster, ss/-40/1.71) | reported | - |

The gain falls at ff with the lower supplies (leakage 2 uA, booster and filter). Both full-set failures are at ff.

## Left

- Peaking code 0 at ff/-40 C (11.0 to 12.3 %, above): the short code's MOS-speed spread; needs a design change.
- Gain at ff with 1.71 / 1.80 V (45.6 to 49.7 mV/fC over the full set): more booster gain or less spread needed.
- The threshold DACs are not connected in the channel benches yet (time walk uses a bench current sink on AP).
- doc/datasheet.md still shows the gain of the old charge bench (59.5 mV/fC) and the layout before the AP/AN work:
  it was not regenerated after item 10 (the session's `make sim` did not finish its noise benches in time).
  `make sim` then `make datasheet` regenerates it.
