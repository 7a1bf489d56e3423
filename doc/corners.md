# Models and corners

## The model library (sim/models.tcl)

Every deck loads `.lib build/models/sky130_beamtrim.lib.spice <corner>`, a library written at run time from the
kit's own files (`$PDK_ROOT/sky130A/libs.tech/combined`); nothing in it is retyped. It differs from the kit's
`sky130.lib.spice` in two ways.

**Resistor bodies.** The body of res_xhigh_po has a value that depends on node voltages (its voltage and substrate
coefficients). ngspice turns such a resistor into a behavioural element, which does two things wrong:

- it drops the model card's tc1/tc2 (`.model resbody r tc1 = {-1.47e-3-5e-7*rs} tc2 = 2.7e-6 tnom = 25`);
- it is noiseless in `.noise`.

The library rewrites each such body `R = F(v)` as two parts:

- a linear resistor of its zero-bias value `F(0)`, on the same model card, so ngspice applies tc1/tc2 and 4kT/R
  noise;
- in parallel, a noiseless current `v*(1/(F(v)*T) - 1/(F(0)*T))`, where T is the card's temperature factor.

So DC and AC are the kit's expression times the card's temperature law, and the noise is that of the linear part.
res_iso_pw has its temperature law written into its expression; it gets the same rewrite for its noise. The channel
does not use it.

The test is tests/test_models.tcl, on one 0.69 x 7.9 um device (measured at 6c1a675):

| | restored | kit as ngspice reads it |
|---|---|---|
| R(-40) / R(25 C) | 1.1705; law 1.1720 | 0.9998 |
| R(85) / R(25 C) | 0.8620; law 0.8617 | 0.9995 |
| .noise / sqrt(4kTR) at -40 / 27 / 85 C | 1.000 at each | 0.078 (heads only) |

The law is tc1 = -2.47e-3/K and tc2 = 2.7e-6/K2 at 2000 ohm/sq. The test reads it from the kit's file itself.
In a copy of the design whose sim/models.tcl is planted to take the kit's resistor models unchanged
(tests/cases/plant_sim_res_unrestored.patch) the law fails at -40 and 85 C and the noise fails at every temperature.

**Corners that combine MOS and resistor/capacitor.** The kit's tt/ss/ff/sf/fs sections keep res/cap typical, and
its hh/ll/hl/lh sections keep MOS typical. Section `<mos>_<rc>` (for example `ss_hh`) is the kit's `<mos>` section
with its three resistor/capacitor lines taken from the kit's `<rc>` section:

- parameters_res_*;
- parameters_cap_*;
- rescap/res_*__cap_*.

The `_mm` twins are built the same way. rc names follow the kit: first letter resistor, second capacitor.
The sheet resistance of xhigh_po is 2000 ohm/sq, and 2000 +- 300 at high/low.

## Corner sets (spec/corners.tsv)

| set | corners | use |
|---|---|---|
| ci | tt/tt/27/1.80, ss/hh/-40/1.71, ff/ll/85/1.89 | make sim, make test |
| skew | sf, fs (res/cap typical) at 27 C, 1.80 V | supply and DAC rows: the MOS skew is what they probe |
| mc | tt at 27 C, 1.80 V | short Monte Carlo |
| full | MOS {tt,ss,ff,sf,fs} x res/cap {tt,hh,ll,hl,lh} x {-40,27,85} x {1.71,1.80,1.89}: 225 corners | make full |

The two CI extremes follow from the channel:

- every time constant is an xhigh_po resistor times a capacitor;
- the transimpedance is an xhigh_po resistor;
- xhigh_po has tc1 -2.47e-3/K and +-15 % process;
- the MIM and MOS capacitors barely move peaking (0.01 ns for the capacitor corner).

So the slow extreme is ss MOS, res/cap high, -40 C, 1.71 V, and the fast one ff MOS, res/cap low, 85 C, 1.89 V.

| row | worst side at | why |
|---|---|---|
| gain (min) | ff_ll/85/1.89 | Rf lowest: res low and hot (tc1 < 0) |
| gain (max) | ss_hh/-40/1.71 | Rf highest |
| peaking_error | both | the shaper's RC: +33 % at ss_hh/-40, -25 % at ff_ll/85 |
| time_walk | ss_hh/-40/1.71 | slowest comparator and longest shaping |
| enc | ff_ll/85/1.89 | hot (4kT), lowest Rf (parallel noise 4kT/Rf), shortest shaping (series noise) |
| supply_current | ff_ll/85/1.89 | fast MOS at the highest supply |
| feedback_values | both | 50 k setting high at ss_hh/-40, 25 k setting low at ff_ll/85 |
| dac_dnl | tt Monte Carlo | mismatch, not process, sets DNL |
| leakage_shift | ss_hh/-40/1.71 | least loop gain in the leakage compensation |
| trim rows | ss_hh/-40/1.71 | least headroom; largest leakage shift to absorb |

## Figures at the CI corners (schematic)

`make test` at 6c1a675 (schematic view). Old = the CI corners before 6c1a675 (tt, ss/-40/1.71,
ff/85/1.89, res/cap typical, xhigh_po tc not applied, walk with CAL-step charges, ff op unsettled).

| row | limit | tt old -> new | slow: ss -> ss_hh/-40/1.71 | fast: ff -> ff_ll/85/1.89 |
|---|---|---|---|---|
| gain (mV/fC, worst case) | 50..70 | 53.09 -> 53.02 | 54.47 -> 62.33 | 53.57 -> **49.44** |
| peaking_error (%, worst code) | <= 10 | 2.26 -> 2.54 | 6.82 -> **32.3** | 6.64 -> **24.3** |
| time_walk (ns) | <= 5 | 3.59 -> 3.91 | 3.88 -> 4.76 | 3.46 -> 3.36 |
| enc (e-, worst case) | <= 1000 | 772 -> 774 | 680 -> 712 | 852 -> 889 |
| trnoise_agreement (%) | <= 10 | 2.37 -> 1.86 | 1.68 -> 2.80 | 1.38 -> 1.06 |
| rice_peaking_error (%, worst code; code 0 not reproducible, issue 19) | <= 15 | 6.10 -> 6.14 | 3.50 -> 8.23 | 1.32 -> 3.77 |
| supply_current (mA) | <= 4 | 2.930 -> 2.931 | 2.835 -> 2.816 | 3.050 -> 3.047 |
| feedback_values (kOhm, 50 k / 25 k setting) | 25..50 | 49.82 / 25.09 -> 49.58 / **24.97** | 49.81 / 25.39 -> **67.61** / 34.29 | 49.80 / 25.06 -> 36.89 / **18.61** |
| leakage_shift (fC, new row) | <= 0.5 | **3.12** | **7.59** | **1.81** |
| dac_dnl (LSB) | <= 0.5 | 0.161 -> 0.161 (30-run MC) | 0.002 | 0.003 |

sf and fs (27 C, 1.80 V, res/cap typical): supply 2.869 and 2.993 mA (before: 2.869, 2.993).

Bold = fails. The failures are listed in spec/not_met.tsv with their reasons. No limit and no design changed with
the corners (6c1a675); issue 20 re-designs the channel for these corners.

- **gain, peaking and feedback.** They follow the xhigh_po resistors. At ss_hh/-40 the resistors are 1.15 x 1.17 =
  1.35 of typical; at ff_ll/85 they are 0.85 x 0.86 = 0.73.
- **feedback at tt.** The 25 k setting reads 24.97 kOhm at 27 C: 0.5 % under its 25 C value through tc1.
- **supply at ff.** The old ff figure (3.050 mA) came from an unsettled operating point. Settled, the same corner
  gives 3.013 mA (sim/op_checked.ngs, tests/test_op_settled.tcl; measured at 30164ff).
- **walk.** The walk bench injects exact charges (tests/test_walk_charge.tcl). The old figures came from CAL steps of
  q/52 fF into the drawn 55.1 fF.
