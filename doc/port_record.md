# Port record: FBCM23 front-end channel, CERN 65 nm -> SKY130 (sky130A, 1.8 V)

Left column: the figures of the source paper, "The optimization, design and performance of the FBCM23 ASIC for the
upgraded CMS beam monitoring system" (Kaplon, Wegrzyn, Shubin, Barendregt, CERN); each cell names the paper's section
(and figure) it comes from. The SKY130 hand-analysis
column holds the figures printed by `tclsh analysis/hand.tcl` in doc/hand_analysis.md (run of milestone 1); its
section is named in each row. Measured columns are filled in by later issues: schematic (issues 3 to 5) and
extracted layout (issue 7): C-only extraction of the layout after the AP/AN work, runs of 2026-12-16 evening (doc/extraction.md, "Figures now").

Conditions: hand ENC figures are at 8 ns peaking, CR-RC^3, 2 uA leakage, 5 pF detector capacitance (4 pF sensor
+ 1 pF contingency), tt 27 C unless stated. The paper's noise figures are at -20 C and, where stated, unloaded.

| figure | 65 nm (paper) | SKY130 hand analysis (doc/hand_analysis.md) | SKY130 measured (schematic) | SKY130 measured (extracted) | reason for the change |
|---|---|---|---|---|---|
| input device | NMOS 2000/0.2 um (section 2, Figure 7; section 1, Figure 2) | nfet_01v8 1500/0.15 um, nf 150 (10 um fingers) (summary, section 3) | nfet_01v8 1500/0.15 um, nf 150, as sized (xschem/preamp.sch) | nfet_01v8 1500/0.15 um, nf 150: 150 fingers of 10 um regrouped into one instance, W/L/nf checked against the schematic (build/pex/channel.c.devices.tsv) | ENC against width is flat from 1000 to 2000 um at 5 pF (690 / 693 e- at 1500 / 2000 um, section 3); the narrower device has less Cgg (1.70 pF) and a higher fT (3.92 GHz against 3.09 GHz at 2000 um), which the preamp GBP needs. L = 0.15 um is the kit minimum; L = 0.5 um gives 1.45 GHz fT and more ENC (section 3 table). |
| input device current | 2.1 mA (section 2) | 2.25 mA (1.5 uA/um, gm/ID 18.4, VDS 0.3 V) (summary, section 4) | 2.18 mA tt, 2.13 mA ss, 2.22 mA ff (input_current, supply_op bench) | 2.18 mA tt, 2.13 mA ss, 2.22 mA ff, 2.14 sf, 2.23 fs (supply_op, extracted) | The current allowed for the input branch within 4 mA is 2.89 mA (section 3); 2.25 mA is within 2 % of the lowest ENC and leaves current for the rest of the channel. |
| open-loop gain | 69 dB, simulated (section 2) | 55 dB (tt), 51-53 dB with Rf loading the output (section 4 GBP table) | pending (issue 3) | not measured (no open-loop bench in either view) | Estimate from extracted gds of the telescopic stack at VDS 0.3 V per device; 40 dB is needed for 1 % DC transimpedance accuracy (section 4). |
| GBP | 3.5 GHz, simulated (section 2) | 2.56 GHz usable (tt), set by the cascode-node pole (5.12 GHz / 2); gm1/(2 pi CL) = 13.48 GHz (section 4) | pending (issue 3) | not measured (no open-loop bench in either view) | Lower fT of sky130 devices and the 0.65 pF drain of the wide input device at the cascode node; needed for a CR-RC^3-like chain at 5 pF: 6.19 GHz (9 ns) to 20.04 GHz (5 ns) at 50 kOhm (section 4). |
| charge gain | ~60 mV/fC (section 2); 60.2 measured, 58.5 simulated, RC=3 (section 3, Figure 10) | target 60 mV/fC: preamp 6.90 / 3.45 mV/fC alone, booster+filter gain 14.28 / 28.57 at 50 / 25 kOhm (section 4 gain budget) | code 2 (6.7 ns), Rf 50 k, worst of 0 / 2 uA leakage: tt 53.1, ss 54.5, ff 53.6 mV/fC; Rf 25 k, 0 / 2 uA: tt 39.3 / 40.3, ss 40.4 / 43.3, ff 40.4 / 40.3 mV/fC (charge as a current pulse out of IN, doc/channel_status.md item 10; the earlier 59.5 / 63.4 / 54.6 came from a charge measure that read the third charge 6 % low); with the three DACs attached (trim bench) 51.4 (tt), 51.8 (ss/-40) mV/fC | 48.1 tt, 49.4 ss, 48.5 ff mV/fC (current-pulse charge, worst of 0 / 2 uA): FAIL, -9 % against the schematic; the preamp wiring slows the pulse (doc/extraction.md, Figures now, item 1) | Same target; the customer's window is 50-70 mV/fC. |
| peaking time range | 5-9 ns, RC 0..6 (section 2); about 5.3 ns at RC=3, unloaded, from the Rice formula (section 3, Figure 11) | shortest CR-RC^3-like peaking at 5 pF: 13.99 / 9.89 ns (tt, 50 / 25 kOhm); unloaded 7.47 ns (tt, 50 kOhm); at ss 14.1 / 9.97 ns at 5 pF, 7.6 / 5.37 ns unloaded (sections 4 and 6) | 5 pF, Rf 50 k, codes 0..7 (filter C0 8.5/3.4 um, units L 3.6 um; table 5.0 .. 9.0 ns, the middle of ss/-40/1.71 and ff/85/1.89): tt 4.97 .. 8.99 ns, ss 5.21 .. 9.61 ns, ff 5.06 .. 8.40 ns; worst error 2.3 / 6.8 / 6.6 % | codes 0..7 at tt 6.94 .. 10.31 ns, ss 7.17 .. 10.94, ff 7.10 .. 9.90 ns: +1.3 to +2 ns at every code, worst error 38.7 / 43.5 / 41.9 % (code 0): FAIL; preamp internal wiring first (doc/extraction.md) | The preamp pole pair tau0 = sqrt(Rf Cin / (2 pi GBP)) must be <= tp/3; with the usable sky130 GBP the 5-9 ns table holds unloaded at 25 kOhm only; the code table has to be defined per Rf and load. |
| ENC, unloaded, RC=3 | 300 e- measured, 320 e- simulated (about 5.3 ns) (section 3, Figure 11) | 250 e- (50 kOhm) / 310 e- (25 kOhm) at 5 ns, unloaded, ideal CR-RC^3 (section 2, unloaded table) | tt, no detector capacitance (enc_noise with `-param cdet=1e-18`), 0 uA: 25 kOhm code 5 (5.1 ns) 558 e-, code 4 (4.7 ns) 529 e-; 50 kOhm code 4 (7.1 ns) 458 e-, code 5 (7.8 ns) 478 e-. Parts at 25 kOhm code 5: Rf body 342, leakage-compensation loop 318, preamp other 240, booster 114, input thermal 111, input flicker 76 e- | not run in the extracted view | Parallel noise of Rf dominates unloaded, as the hand analysis says (342 e- of 558); the measured figure is 80 % above the hand one because the built chain adds the leakage-compensation loop (318 e-) and the other preamp devices (240 e-), which the hand budget leaves out and which the 5 pF case hides under the input device's series noise. |
| series noise at 5 pF | < 600 e- (2000 um, 2 mA, 8 ns, -20 C) (section 1, Figure 2) | 495 e- (white 337, 1/f 272, PMOS load 241) (section 2 breakdown) | input thermal 336, input flicker 267, load 76 e- (tt, code 4, 2 uA); rest of the preamp 309 e-, compensation loop 277 e-, not in the hand budget | not broken down in the extracted view | sky130 1/f noise is a large share (fitted exponent 0.84, Af*W*L about 5e-10 V^2 um^2, section 1); the PMOS load source is counted here. |
| leakage contribution | < 400 e- (below 3 uA, 4-8 ns) (section 1, Figure 1) | 322 e- (2 uA shot noise alone, 8 ns); with Rf 397 / 459 e- at 50 / 25 kOhm (section 2 breakdown) | shot 357 e-, with Rf 441 e- (tt, code 4); the kit xhigh_po body resistor has no thermal noise in ngspice, so the bench adds 4kT/Rf at the input | not broken down in the extracted view | Same physics, same shaping; Rf thermal noise and the leakage-compensation source (142 e-) are added in the channel total. |
| ENC at the requirements' condition | - | 690 e- (tt), 617 e- (ss), worst of 50/25 kOhm; 692 e- worst with the GBP-limited preamp pole pair (summary, section 2) | 772 e- tt, 680 e- ss, 852 e- ff (worst of codes 4/5 and Rf 50/25 kOhm, 2 uA, 5 pF; enc_noise bench, charge as a current pulse) | 788 e- tt, 697 e- ss, 859 e- ff (worst of codes 4/5 and both Rf): PASS, +1 to +2.5 % against the schematic | The limit, 1000 e- (the customer's figure), confirmed. Hand model checked against ngspice .noise of the chosen device with an ideal CR-RC^3: -1.2 % (tt), -1.3 % (ss) (section 7). |
| time walk, 1.2-11 fC at 1 fC | 4.5 ns (measured, RC=3) (section 3, Figure 12) | 3.90 ns at 8 ns (ideal CR-RC^3 pulse, no comparator delay); 2.44 ns at 5 ns, 4.39 ns at 9 ns (section 6) | 3.59 ns tt, 3.88 ns ss, 3.46 ns ff (code 2, 6.7 ns, comparator included; CAL-step charges 6 % above nominal, so about 0.3 ns short of the exact-charge figure 3.92 / 4.22 / 3.75 ns, doc/channel_status.md item 10) | 5.89 ns tt, 6.75 ns ss, 5.77 ns ff (CAL-step bench): FAIL; the slower extracted pulse (peaking row) | Pulse shape only; the comparator's overdrive-dependent delay comes on top (1.1 ns left to the 5 ns limit). |
| offset spread at the discriminator | ~100 mV pk-pk, two 8-bit DACs a channel and one global (section 2) | 207 mV (6 sigma), sigma 34.5 mV = 0.575 fC; +-4 sigma = 4.60 fC of DAC range, LSB 0.018 fC (section 6 offset table) | untrimmed threshold sigma 0.81 fC tt, 0.85 fC ss/-40 C (30-run mismatch Monte Carlo with the DACs, G 51.4 / 51.8 mV/fC: about 42 / 44 mV); trim range/sigma 5.2 / 5.1, residual 0.006 fC rms; ff not measured (doc/trim.md). Before the leakage amplifier resize: sigma 100 mV, 186 mV systematic | not measured: the extracted 30-run trim has not completed a corner (doc/trim.md) | Measured: the leakage-compensation amplifier (MEA1/2, first 4/0.15 um with no tail) set the offset, its input offset times booster gain 14; resized to 4/2 um with an 8/2 um mirror (doc/channel_status.md, item 9). The hand analysis had taken the booster pair as the source. |
| power | analog ~32 mA for 6 channels, ~40 % in the input transistors (section 2) | 3.364 mA per channel, 20.2 mA for 6 channels; input branch 67 % (section 5) | 2.95 mA tt, 2.85 mA ss, 3.03 mA ff, 2.89 sf, 3.01 fs per channel (DACs not included) | 2.93 mA tt, 2.84 mA ss, 3.05 mA ff, 2.87 sf, 2.99 fs (supply_op, extracted; DACs not included) | The customer's 4 mA per channel; the input branch keeps most of it because ENC needs gm, the rest of the chain is budgeted from its required GBW. |
| signal polarity and leakage | not stated; DC-coupled chain (section 2, Figure 8) | electron collection, positive-going preamp output; leakage supplied by a slow-loop PMOS source at the input (section 4) | pending (issue 3) | as the schematic (same leakage loop; feedback and op figures equal) | Output DC sits at VGS1 low in the stack: 521 mV of room above it, 239 mV below (ss); 2 uA x Rf would shift the DC-coupled output by 100 / 50 mV. |
| feedback resistance | Rf switchable, 50 or 25 kOhm (section 2) | 2 x 25 kOhm res_xhigh_po, 0.69 x 7.9 um each; NMOS switch 10/0.15 across one half | 50 k / 25 k setting: tt 49.82 / 25.09, ss 49.81 / 25.39, ff 49.80 / 25.06 kOhm | 50 k / 25 k setting: tt 49.82 / 25.08, ss 49.81 / 25.37, ff 49.80 / 25.05 kOhm | L was 8.0 um (50.45 / 25.41 kOhm, over the 50 kOhm limit); 7.9 um keeps both settings inside 25..50 kOhm. The kit's xhigh_po model in the combined library applies no visible temperature coefficient here (49.8 kOhm at -40 and 85 C), so the margin, 0.06 kOhm on the 25 k setting at ff, is against the switch resistance and the voltage coefficient, not temperature. |
| linear range (charge at 5 % off the small-charge slope / saturation) | not stated in the paper | - | preamp tt 63.8 / > 84.6 fC, ss 11.5 / 67.6 fC, ff > 84.8 / > 84.8 fC; booster tt 7.3 / 25.5 fC, ss 4.5 / 25.4 fC, ff 9.6 / 25.5 fC | not run in the extracted view | The booster's common-source pair expands before it compresses (peak 10 % over the 1-2 fC slope by 8 fC at tt): the gain row is a 1-2 fC slope, time walk runs to 11 fC in the expanding range; the output saturates near 1 V differential at 25 fC. |
