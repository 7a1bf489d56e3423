# Channel schematic: status (issue 3, in work)

What exists, as xschem schematics with symbols (kit devices only, no ideal element inside the channel):

| block | file | what it is |
|---|---|---|
| bias | xschem/bias.sch | IREF (10 uA pin current) into an NMOS diode; NB and PB gate lines; discriminator bias current |
| preamp | xschem/preamp.sch | regulated telescopic cascode, NMOS input 1500/0.15 um nf 150 (hand analysis), bleed source into the cascode node, PMOS low-voltage cascode load, wide follower, Rf = 2 x 25 kOhm res_xhigh_po with an NMOS switch for 25 kOhm, accumulation-mode PMOS Cf, replica reference VREF, leakage-compensation loop |
| booster | xschem/booster.sch | pseudo-differential common-source pair at the replica's current density, res_xhigh_po loads, PMOS current sources carrying most of the pair current |
| filter | xschem/filter.sch | binary-weighted accumulation-mode PMOS capacitors switched by NMOS to ground, 3 bits, on both booster outputs |
| discriminator | xschem/discriminator.sch | linear NMOS input stage (one pole of the shaping), comparator gain stage, differential-to-single-ended, inverters |
| channel | xschem/channel.sch | the above plus the 52 fF cap_mim_m3_1 injection capacitor from CAL to IN |

Benches (xschem/benches/): tb_charge_response (gain slope from 1, 1.5, 2 fC, 0 and 2 uA leakage, both Rf),
tb_peaking_codes (8 codes), tb_time_walk (1 fC threshold, 1.2 to 11 fC), tb_supply_op (supply current and the
saturation margin of every device), tb_discriminator (block bench). Spec figures are derived from the benches'
raw RESULT lines in sim/derive.tcl.

## Why the channel benches are not in the sign-off registry yet

They are kept in sim/benches_wip.tsv because they do not yet run reliably at every CI corner. The DC operating
point of the channel, solved from scratch, can land in a non-physical state: the kit's res_xhigh_po body
resistance is r*(1.1228 - 0.1228*sqrt(1 + (1.304*|V|/leff)^2)), which turns negative at a few tens of volts
across a resistor, and Newton, with the input node held only by two nested high-gain loops (the transimpedance
loop and the slow leakage-compensation loop), reaches such solutions (input at +6 V, follower output at -0.6 V).
Tried so far: .nodeset on the loop nodes, more Newton iterations, gmin retries with a validity check, walking
changes in small steps from the last solution, a transient power-up (supply ramp or uic). Each fixed some
corners and not others. The runner refuses such a run (derive.tcl checks the input node's operating point), so a
bad state gives an error, never a figure. Next: remove the cause in the circuit rather than in the bench.

A lead found at the end of the session: with the error amplifier of the leakage loop loaded by diodes on both
sides (gain about gm_n/gm_p instead of gm*ro), every op of a 0 to 2 uA leakage sweep converged to the physical
state at tt, where the mirror-loaded amplifier jumped to +6 or +11 V on half of the steps. But the loop then
rejects the leakage only about threefold: the preamp output moves from VREF by 17 to 53 mV (tt), 19 to 51 mV
(ss), 8 to 44 mV (ff) as the leakage goes from 0 to 2 uA, too much for the DC-coupled booster. A bounded-gain amplifier
(the mirror load with a small PMOS diode, 0.42/4 or 0.42/16 um, in parallel at its output) still jumped on one or
two steps of the sweep at tt or ss and left a 4 to 27 mV shift, so loop gain alone is not the whole cause. Next:
look at the Newton path itself (which node leaves first; the follower and the Rf mid node are candidates) and
give the input node a bounded DC path that costs no noise, then re-run the sweep at every corner.

## Figures seen on the way (schematic, nominal Rf 50 kOhm, code 1, before the last filter resize)

These are from runs of intermediate sizings and are not sign-off figures; they show where the design stands.

| figure | tt/27/1.80 | ss/-40/1.71 | ff/85/1.89 |
|---|---|---|---|
| gain, 0 / 2 uA leakage (mV/fC) | 61.4 / 63.1 | 59.5 / 59.6 | 62.2 / 62.4 |
| time walk 1.2 to 11 fC at 1 fC threshold (ns) | 3.59 | 3.93 | 3.58 |
| supply current (mA), discriminator and bias included, DACs not | 2.79 | 2.76 | 2.83 |
| smallest saturation margin |Vds|-|Vdsat| (V) | | 0.011 (M5, PMOS cascode) | |

The peaking range did not yet span 5 to 9 ns at every corner with 10 %: with the Rf*Cf differentiator short
the peaking time saturates with filter capacitance; doubling Cf moved the range to 6.2 to 12.2 ns and the
filter was resized, but that sizing has not been measured at all corners.
