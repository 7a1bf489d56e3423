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

The test is tests/test_models.tcl, on one 0.69 x 7.9 um device:

| | restored | kit as ngspice reads it |
|---|---|---|
| R(-40) / R(25 C) | 1.1705; law 1.1720 | 0.9998 |
| R(85) / R(25 C) | 0.8620; law 0.8617 | 0.9995 |
| .noise / sqrt(4kTR) at -40 / 27 / 85 C | 1.000 at each | 0.078 (heads only) |

The law is tc1 = -2.47e-3/K and tc2 = 2.7e-6/K2 at 2000 ohm/sq. The test reads it from the kit's file itself.
With `BEAMTRIM_RES_RESTORE=off` the law fails at -40 and 85 C and the noise fails at every temperature.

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

## Figures at the new CI corners (schematic)

`make test` on 6 cores at 7364f4e (then the not-met list). Old = the previous CI corners (tt, ss/-40/1.71,
ff/85/1.89, res/cap typical, xhigh_po tc not applied, walk with CAL-step charges, ff op unsettled).

FIGURES
