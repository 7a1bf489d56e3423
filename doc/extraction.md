# Extraction and the extracted view (issue 7)

## Commands

    make layout                  # the layouts the extraction reads (build/layout/dac8.mag, build/layout_channel/channel.mag)
    tclsh verify/pex.tcl         # channel and dac8 -> build/pex/ (or: tclsh verify/pex.tcl channel)
    tclsh sim/run.tcl -bench charge_response -view extracted        # any bench of sim/benches.tsv
    make pex                     # extraction, then the channel benches in the extracted view (below)
    make check                   # schematic and extracted side by side
    tclsh tests/test_pex.tcl     # 21 tests, planted faults, about 20 s

## The two netlists, and the one used for sign-off

`verify/pex.tcl` writes, for each of channel and dac8:

| file | what | how |
|---|---|---|
| build/pex/CELL.c.spice | C only, hierarchical, **sign-off** | `extract all` on the generated cell, `ext2spice hierarchy on`, `cthresh 0`, `merge none`, junction areas distributed (`-d`); then regrouped (below) |
| build/pex/CELL.rc.spice | R+C, flat | `flatten`, `extract all`, `ext2sim`, `extresist tolerance 10`, `ext2spice extresist on`; capacitances reconciled (below) |

The two kinds run in separate Magic processes (the xhigh_po bug in the toolchain facts). Side files: CELL.c.devices.tsv
(every schematic device: schematic and extracted model, W, L, nf), CELL.KIND.audit.tsv (fingers and summed W per
model and L against the schematic), build/pex/CELL/ (Magic logs, raw netlists, the netgen run).

**Sign-off uses the C-only netlist (`c`).** Reasons, each measured at 80f239b:

1. The benches run unchanged only on a netlist that keeps the schematic's instance and net names: they probe inside
   the channel (`v(xch.pout)` in sim/op_checked.ngs, `@m.xch.xpre.xm1.msky130_fd_pr__nfet_01v8[...]` in the ENC and
   supply benches, `v(xta.vcas)` in the DAC bench). `extresist` works on a flat cell only, so the R+C netlist has
   Magic's names (`X0`, `xpre.OUT.t3`) and every bench that probes inside fails in it.
2. Run time. In the R+C netlist every finger is its own device on its own R-network node (734 devices, 5 225 R in
   the channel against 89 instances in the schematic). Fingers can no longer be merged into their device, because
   their terminals sit on different nodes. One charge_response case at tt ran 15 min without finishing its first
   transient and was stopped there. The C-only netlist runs the same bench at tt in 3 to 4 min (schematic 35 s).
3. Magic's `extresist` counts capacitance twice (RTimothyEdwards/magic#550): it moves every coupling capacitance
   of a resistance-extracted net to the substrate and also keeps the coupling capacitor. The raw R+C netlist of the
   channel holds 7.1 pF against 4.9 pF in the C-only one (dac8: 14.0 against 9.3 pF). pex.tcl corrects this
   (`pex::reconcile`: for each pair of nets, the R+C capacitors get the C-only total, spread in the proportions
   `extresist` gave them). Even after that, the R+C netlist's capacitance is only as good as the C-only one.
4. What the R+C netlist would add is wire resistance. The routing is met3 tracks and met4 connectors (doc/layout_blocks.md).
   The largest resistances are in the VSS and VDD meshes. The signal nets carry µA, so their IR drops are µV to
   mV. This is not measured, because no bench runs in the R+C netlist. It stays open: it needs either a
   bench that does not probe inside, or names carried into the flat netlist.

R+C stays available for comparison: `BEAMTRIM_PEX_KIND=rc tclsh sim/run.tcl ...` (own work folders,
`extracted-rc_*`). Only a bench that probes nothing inside the channel can run in it.

### How the C-only netlist is built (pex::hier)

- One subckt per schematic cell (channel and its five blocks as `channel__bias` etc.; dac8), with the ports of the
  xschem netlist in the xschem symbol's order (checked against xschem/CELL.sym). Helper cells the generators add
  (preamp_m1, dac8_array, the kit's gencells) are moved up into the schematic cell that holds them.
- The generator draws each schematic device D as nf=1 fingers with use ids `D_fN`, or `D_N_` for `D[N]`. The dac8
  dummies `dummyN` map to `XMDUM[N]`. These fingers are checked to be parallel (same gate and body, drain and source
  in either order) and become **one kit instance D** with W = the sum of the fingers, nf = their number, and
  ad/as/pd/ps summed. D's W, L and nf must equal the schematic's, or pex.tcl stops (CELL.c.devices.tsv lists
  every device). A finger lost or moved to another net is caught (tests c-finger-lost, c-not-parallel).
- Nets get their schematic names from the terminals of the devices and subckt instances, so a short or an open
  between two schematic nets stops pex.tcl. Nets that only the parasitics see keep Magic's name with a
  `pex_` prefix. A block's nets that the cell above couples to become extra subckt pins, after the schematic's.
- netgen then compares this netlist (capacitors removed) with the xschem netlist: it must match uniquely with no
  property errors (test c-netgen plants a rewired gate).
- MIM: Magic's sky130A tech counts the MIM capacitor's plates again as wiring capacitance when the cell above routes
  its terminals (met4 over the capm/met3 stack). For XCINJ this adds 49.72 fF between CAL and IN at channel level,
  which is the MIM itself (26 µm² at about 2 fF/µm²). Without the fix the injected charge doubled (inj_q 2.28 fC
  against 1.06 fC at tt; measured at 80f239b). That capacitance is dropped, and the kit cell's own 2.7 fF fringe
  stays. pex.tcl prints the amount. The same amount comes off the flat R+C pair.

### Mismatch stays per instance

Every schematic device is one kit instance in the extracted netlist, as in the schematic: no device is merged into
another with `m=`, and the kit's `*_mm` corners draw each instance by itself. The fingers of one device become that
device (W summed, nf). This gives the draw the schematic device gets, with its sigma scaled by the whole area. Only
the dac8 dummies have no schematic counterpart beyond their name, and they stay one instance each. Checked:
test mm-independent takes two extracted instances of one size (XM3NA's line twice) and finds different currents
at tt_mm. Test mm-control finds equal currents at tt. No device line of either netlist carries nf, m or mult > 1 per
finger (R+C check, test rc-merged).

## The runner's extracted view

`-view extracted` (sim/run.tcl, and `view extracted` for `runner::prepare`) netlists the bench with xschem as
usual. It then replaces the `.subckt channel` and `.subckt dac8` definitions with `.include build/pex/CELL.c.spice`
(`runner::extracted_netlist`, written beside the bench netlist as NAME.extracted.spice). Nothing else changes:
corners, placeholders (`__VIEW__` = extracted), op_checked.ngs, the results format. Results go to
build/results/BENCH.extracted.tsv with view=extracted. There is no fallback to the schematic. Each of these stops
the run with a one-line reason and no figures: a missing netlist (`extracted view: no extracted netlist .../channel.c.spice
(make pex, or tclsh verify/pex.tcl)`), one older than its layout, one without the subckt, ports in another order
than the schematic's, and a bench that holds neither cell. Tests: missing-netlist, cli-missing (the command line
leaves no results file), stale, no-subckt, port-order, no-cell, kind.
`BEAMTRIM_PEX_KIND=rc` selects the R+C netlists. The netlists are always those of build/pex; the tests plant theirs
in the build/pex of a copy of the design and run the copy's runner.

### The extracted deck of a bench (runner::extracted_deck)

    set deck [runner::extracted_deck trim_mc corner ss_mm temp -40 vdd 1.71 seed 1 runs 30]

`runner::extracted_deck BENCH ?key value ...?` returns the path of the bench's deck in the extracted view, prepared
exactly as the runner runs it: the same keys as `runner::prepare`, and `view` is forced to extracted. If the whole
job dict is wanted (dir, deck, expected quantities), `runner::prepare trim_mc view extracted corner ... ` gives it;
sim/trim.tcl passes its `-view` to `runner::prepare trim_mc` (f72ae07). Checked at 80f239b: the trim_mc deck at
ss_mm/-40/1.71 includes both build/pex/channel.c.spice and build/pex/dac8.c.spice, and the instances xch, xg, xta,
xtb are unchanged.

## make pex and its cost

`make pex` runs verify/pex.tcl, then `sim/run.tcl -bench B -view extracted` for each bench at the registry's
CI corner set (ci; ci+skew for supply_op and dac_linearity), with BEAMTRIM_JOBS=2 unless set:

- default, the same in make test and everywhere else: supply_op feedback_resistance enc_noise
- `make pex PEX_BENCHES="..."` for any list (e.g. charge_response time_walk peaking_codes dac_linearity)

The extracted rows of the benches not in the default list are lines of spec/not_met.tsv (not measured by make test).

Measured at 80f239b (8 shared cores, BEAMTRIM_JOBS=2; work folder build/pexprobe, not committed):

| bench (registry CI set) | extracted | schematic | note |
|---|---|---|---|
| verify/pex.tcl (channel + dac8, both kinds, netgen) | 30 to 45 s | - | |
| supply_op (ci+skew, 5 corners) | 164 s | 37 s | |
| feedback_resistance (ci) | 158 s | 31 s | |
| enc_noise (ci) | 139 s | 97 s | |
| charge_response (ci) | 268 s | 74 s | |
| time_walk (ci) | 288 s, fails | 109 s | see Figures |
| peaking_codes (ci) | 509 s, fails | 97 s | see Figures |
| dac_linearity (ci+skew, 5 corners) | 913 s | 356 s | |
| all seven | about 41 min | about 13 min | |

The extracted view costs 1.4x (ENC, an AC analysis) to 5x (the transient benches: the 12 µs transient
operating point and the transients run on about 550 more capacitors and the wider fingers' junctions).

**The default list.** Extraction + supply_op + enc_noise, the list of 171ffdc with the ENC bench's short form
(codes 4/5 at 2 µA), took **323 s** (measured at 80f239b; exit 0); ded9ea9 added feedback_resistance and made the
list the same in make test and everywhere else. Left out: dac_linearity (15 min, moves less than 7 %),
charge_response, time_walk and peaking_codes (5 to 8.5 min each; at 80f239b they measured the unsettled operating
point in the extracted view, see "Before the AP/AN layout work"). enc_noise is in because ENC is the figure the
layout moves most and, being an AC analysis at a settled op, it measures the layout and not the op. An extracted
row that was not run reads FAIL (missing) in make check, as the README says for any missing figure; make test holds
those rows against spec/not_met.tsv.

## Figures now: after the AP/AN layout work and the charge benches (measured at 7a1727a)

What changed since 80f239b (see "Before the AP/AN layout work" below): (1) pex.tcl drops capacitors to nodes that
nothing but capacitors touch (one of them was -1.99 fF); with that, the benches' 12 µs transient op settles on the
extracted channel too: feedback_values:rf50k reads 49.82 kOhm at tt (the schematic's figure), and a diagnostic op at
12 µs against 100 µs (build/pex netlist, tt) differs by 2.6 mV on AN and 0.2 mV on the preamp output, no longer by
3 kOhm of apparent feedback resistance. (2) The AP/AN wiring was cut from 184 / 186 fF to 83 / 80 fF and every cell
pin now sits at its net's block (doc/layout_blocks.md; IN no longer runs across the channel beside idisc and DOUT).
(3) The charge benches (charge_response, enc_noise) take the charge as a current pulse out of IN measured from its
own current, not from VCAL, whose current also charged the CAL net's wiring (doc/channel_status.md item 10).

Extracted (C-only) against schematic, same runner, layout and schematic of 7a1727a. Extracted: `sim/run.tcl -bench
B -view extracted` at 7a1727a. Schematic: gain and ENC run at 7a1727a; peaking, time walk, supply, saturation margin
and feedback are the figures of doc/channel_status.md (same preamp, booster, filter and discriminator; those benches
were not run again at 7a1727a):

| row | corner | schematic | extracted | verdict (extracted) |
|---|---|---|---|---|
| gain (mV/fC, worst of 0 / 2 uA) | tt / ss / ff | 53.1 / 54.5 / 53.6 | 48.1 / 49.4 / 48.5 | **FAIL** (50..70), -9 % |
| enc (e- rms, worst of codes 4/5, both Rf) | tt / ss / ff | 772 / 680 / 852 | 788 / 697 / 859 | PASS, +1 to +2.5 % |
| peaking time code 0..7, tt (ns) | tt | 4.97 .. 8.99 | 6.94 7.62 8.25 8.75 9.15 9.58 9.96 10.31 | |
| peaking_error (worst code) | tt / ss / ff | 2.3 / 6.8 / 6.6 % | 38.7 / 43.5 / 41.9 % (code 0) | **FAIL** (10 %) |
| time_walk (ns, CAL-step bench) | tt / ss / ff | 3.59 / 3.88 / 3.46 | 5.89 / 6.75 / 5.77 | **FAIL** (5 ns) |
| supply_current (mA) | tt / ss / ff / sf / fs | 2.93 / 2.84 / 3.05 / 2.87 / 2.99 | 2.931 / 2.835 / 3.051 / 2.869 / 2.993 | PASS |
| smallest saturation margin (V) | tt / ss / ff / sf / fs | 0.067 / 0.057 / 0.072 / 0.069 / 0.065 | 0.066 / 0.056 / 0.071 / 0.068 / 0.064 | > 0 |
| feedback_values (kOhm, 50 k / 25 k) | tt / ss / ff | 49.82 / 25.09, 49.81 / 25.39, 49.80 / 25.06 | 49.82 / 25.08, 49.81 / 25.37, 49.80 / 25.05 | PASS |

What is left, and why (each measured):

1. **Peaking time +1.3 to +2 ns at every code, in every corner.** Not AP/AN any more: removing every capacitor on
   AP/AN from the extracted netlist left code 4 at 9.11 ns (9.06 with them, old layout). Removing one block's wiring
   capacitance at a time (new layout, tt, code 4): without the preamp's 8.43 ns, without the filter's or the
   booster's 9.04 ns, all in 9.26 ns, schematic 7.71 ns. The preamp's internal wiring (IN 110 fF to VSS, the cascode
   and follower nodes x, y, outc, pb2, ea2 with 180 to 630 fF each, doc/layout_blocks.md) slows the preamp pole
   pair; the filter's switched-capacitor nodes (c1p..c2n) gained 10 to 28 fF each in the new filter rows. Gain and
   time walk follow: the longer, lower pulse loses 9 % of its peak and walks 2 ns more. **Margin is gone in the
   extracted view; the fix is the preamp layout (layout/preamp.tcl: the 150-finger input row and its one-sided
   channel routing) or a faster preamp, and then the code table; not done.**
2. The time-walk bench still steps CAL (doc/channel_status.md item 10): in the extracted view its 1 fC threshold
   comes from the VCAL charge, 9 % above what reaches IN after the layout change (1.151 against 1.060 fC).
3. The extracted discriminator fired again and again after one pulse on the old layout (tt, 1.2 and 3 fC: DOUT
   rose at 31.6, 53.7 and 76.0 ns; the schematic fires once, 26.2 ns rise, 33.0 ns fall). The old layout had 1.27 fF
   from DOUT to IN (the IN pin's track ran the channel's length beside DOUT): 2.3 fC per DOUT edge. The new layout
   puts IN's pin at the preamp: re-checked on it (tt, 250 ns after the pulse), DOUT rises once and falls once for 1.2 fC
   (32.8 / 44.0 ns) and for 11 fC (26.9 / 60.6 ns). Open: no bench holds this (the time-walk bench reads the first
   crossing only); a retrigger check belongs in it.

## Before the AP/AN layout work (80f239b)

The side-by-side figures measured at 80f239b, on the layout before the AP/AN work, are in git history
(doc/extraction.md at 80f239b). The extracted figures moved by more than 10 % against the schematic there, for three
reasons, each handled since:

1. **The benches' operating point did not settle on the extracted channel** (gain, feedback_values, peaking, walk).
   Every channel bench takes its op from `optran 0 0 0 5n 12u 0`, whose end state ngspice keeps as the op. At tt,
   feedback_values:rf50k read 53.03 kOhm in the extracted view and 49.82 kOhm (the schematic's figure) with the
   optran stop at 60 µs; the negative gains at tt and ff and the failed measures of time_walk and peaking_codes
   had this cause. Since pex.tcl drops the capacitor-only nodes (a96ba97) the 12 µs op settles (Figures now, (1));
   the extracted trim still drifts during its search (doc/trim.md).
2. **charge_response took the charge as the current of VCAL**, which also charges the CAL net's wiring: inj_q read
   1.34 / 2.03 / 2.55 fC at tt for the steps that give 1.06 / 1.59 / 2.00 fC in the schematic. The charge benches
   take it as a current pulse out of IN, measured from its own current (Figures now, (3)).
3. **ENC +23 to +25 % and a longer peaking time**, put down at 80f239b to 185 fF of wiring on AP (AN alike). The
   AP/AN wiring is 83 / 80 fF since the AP/AN work (Figures now, (2)), and AP/AN capacitance is not what raised the
   extracted ENC: the bench's charge count did (doc/layout_blocks.md, "What moved the ENC").

## Left open

- The 30-run trim Monte Carlo on the extracted channel (trim.tcl passes `-view extracted` to `runner::prepare`,
  f72ae07): it runs but does not trim (doc/trim.md). A node held only by capacitors has no DC path (the benches'
  transient op hides it) and stopped every mismatch run at its Newton op (d86260f: C137 = -1.99 fF to VSS, the only
  element on a discriminator li piece); pex.tcl drops capacitors to nodes that no device, port or instance touches
  (a96ba97; 17 in the channel, listed in the netlist's header; tested in test_pex). pex.tcl does not check the
  sign of a capacitance: negative ones stay in the netlist (AP/AN to VSS at channel level, doc/layout_blocks.md).
- R+C: no bench runs in it (names). Wire resistance is not measured.
- peaking_error and time_walk in the extracted view: measured at 7a1727a (Figures now), FAIL; not run by make test.
- The diagnostic runs with a 60 µs optran (build/pexprobe/longop.tcl, not committed) are not part of the flow; only
  tt finished.
