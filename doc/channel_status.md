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
   now take every operating point by ngspice's transient op (`optran 0 0 0 5n 5u 0`: no Newton from scratch, no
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

## Figures (schematic, `make sim`, measured 2026-12-16)

| figure | tt/27/1.80 | ss/-40/1.71 | ff/85/1.89 | limit |
|---|---|---|---|---|
| gain, Rf 50 kOhm code 2, 0 / 2 uA leakage (mV/fC) | 61.2 / 61.8 | 62.5 / 62.5 | 55.7 / 60.9 | 50..70 |
| gain, Rf 25 kOhm, 0 / 2 uA (mV/fC) | 45.5 / 46.2 | 46.6 / 47.4 | 46.1 / 45.8 | reported |
| peaking time, codes 0..7 (ns) | 5.18 6.13 6.83 7.46 7.83 8.31 8.67 9.06 | 5.26 6.28 7.01 7.66 8.04 8.53 8.89 9.29 | 5.38 6.21 6.82 7.34 7.67 8.05 8.34 8.65 | table +-10 % |
| worst peaking error (code) | 3.5 % (0) | 5.2 % (0) | 7.5 % (0) | 10 % |
| time walk 1.2 to 11 fC, 1 fC threshold (ns) | 3.71 | 3.92 | 3.72 | 5 |
| supply current, bias included, DACs not (mA) | 2.84 | 2.76 | 2.93 | 4 |
| smallest saturation margin (V, device) | 0.067 (M4) | 0.057 (M4) | 0.072 (M4) | > 0 |

Skew corners sf and fs (27 C, 1.80 V): supply 2.79 and 2.90 mA. The peak at 2 fC falls from 155 mV (code 0) to
68 mV (code 7) at tt because the preamp's Rf*Cf decay is fixed while the filter lengthens: the gain row is held at
the nominal code 2; the peak per code is in build/results/peaking_codes.schematic.tsv.

## Left

- feedback_values bench (resistance of the two settings), the linearity/saturation charge, the full corner set
  (`make full`) and the PNG of the 8 pulse shapes.
- The threshold DACs are not yet connected in the channel benches (time walk uses a bench current sink on AP).
