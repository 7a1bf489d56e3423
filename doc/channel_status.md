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
tb_discriminator (block bench). Nominal setting: Rf 50 kOhm, filter code 2 (6.8 ns), no leakage unless stated.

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

## Figures (schematic, CI run on a clean clone after the 12 us transient op, 2026-12-16)

| figure | tt/27/1.80 | ss/-40/1.71 | ff/85/1.89 | limit |
|---|---|---|---|---|
| gain, Rf 50 kOhm code 2, worst of 0 / 2 uA leakage (mV/fC) | 58.7 | 62.9 | 53.0 | 50..70 |
| gain, Rf 25 kOhm, 0 / 2 uA (mV/fC) | 44.7 / 44.6 | 46.7 / 47.7 | 43.1 / 40.6 | reported |
| peaking time, codes 0..7 (ns) | 4.70 5.65 6.38 7.05 7.48 8.01 8.43 8.88 | 5.01 6.07 6.87 7.60 8.06 8.64 9.09 9.60 | 4.63 5.43 6.04 6.58 6.95 7.37 7.70 8.06 | table +-10 % |
| worst peaking error | 7.3 % | 6.6 % | **12.3 % (code 3) FAIL** | 10 % |
| time walk 1.2 to 11 fC, 1 fC threshold (ns) | 3.61 | 3.99 | 3.40 | 5 |
| supply current, bias included, DACs not (mA) | 2.95 | 2.85 | 3.03 | 4 |
| input device current (mA) | 2.18 | 2.13 | 2.22 | hand 2.25 |
| feedback resistance, 50 k / 25 k setting (kOhm) | 49.82 / 25.09 | 49.81 / 25.38 | 49.80 / 25.06 | 25..50 |
| linear range (5 % off the 1-2 fC slope): preamp / booster (fC) | 63.8 / 7.3 | 11.5 / 4.5 | > 84.8 / 9.6 | reported |
| saturation charge: preamp / booster (fC) | > 84.6 / 25.5 | 67.6 / 25.4 | > 84.8 / 25.5 | reported |
| smallest saturation margin (V, device) | 0.067 (M4) | 0.057 (M4) | 0.072 (M4) | > 0 |

The settled operating point shortened every peaking time. The ss-to-ff spread is about 18 %, so the code table
fits the +-10 % window only if the filter is centred within about 1 % between the two corners. The ff codes are now
10.5 to 12.3 % short. The table is not changed to pass: the filter has to be re-centred (or its spread reduced).

Skew corners sf and fs (27 C, 1.80 V) are in build/results/supply_op.schematic.tsv; `make check` prints them.
The peak at 2 fC falls from about 150 mV (code 0) to 68 mV (code 7) at tt, because the preamp's Rf*Cf decay is
fixed while the filter lengthens. The gain row is held at the nominal code 2. The booster's common-source pair
expands before it compresses, so its 5 % linear range ends at a few fC; the gain row is the 1-2 fC slope.
Plots (make sim): build/plots/channel_pulse_shapes.png, channel_time_walk.png, channel_linearity.png.

## Left

- The full corner set (`make full`): started twice and stopped by design changes; not run on this design.
- Peaking code table against ff (above).
- The ENC bench at ff, case leak2/rf0/code6: Newton from the previous case's state lands in a non-physical state
  (v(ap)-v(an) = 2.5 V); the runner refuses the bench, so the enc row has no figure in CI. Each case needs its own
  transient op.
- The threshold DACs are not connected in the channel benches yet (time walk uses a bench current sink on AP).
