# Planted faults (issue 8): `make faults`

Every sign-off check has to show that it can fail. `make faults` (`tclsh verify/faults.tcl -j 2`) plants one fault
at a time in a copy of the design, runs the check that must catch it inside that copy, and passes only when the
check **fails for the expected reason**. It also runs every one of those checks on an unfaulted copy in the same
job, so a check that always fails is caught too.

## How it works

1. Copy the design sources (`xschem sim spec layout verify analysis views tests/cases Makefile`, never `build/`)
   to `build/faults/<fault>/` (and `build/faults/clean/` for the unfaulted design).
2. Apply the fault's `pre` edits; build the DAC layout inside the copy when a layout check needs it
   (`BT_LAYOUT_DIR=<copy>/build/layout`, so `build/layout` is never touched); apply the `post` edits.
   The product has no switch for a fault: every fault is an edit of the copy's files, and the copy's own
   layout generator draws it under the real cell name (dac8).
3. Run each check in the copy. A fault is **caught** when the check fails (exit 1 with a finding, not a crash)
   and its finding matches the fault file's `expect` regexp. On the clean copy every check must **pass**.
   The checks write their figures (e.g. `drc_errors`, `lvs_match`) into the copy's `build/results`, never into
   the design's.
4. Print the table (fault, check, expected finding, observed finding, caught) and write it to
   `build/faults/faults.tsv`; each copy's `faults.log` says what was planted.

Exit 1 when a fault is MISSED, a clean check FAILs, or anything is an ERROR (an edit that did not apply, a layout
that did not build, a check that crashed). Nothing is pending (issue 16): every check runs, and a check whose
bench or flow is missing crashes, which is an ERROR. A fault file that still says a check `waits` is refused.

Running a check and judging what it printed are apart in `verify/faults.tcl`: `observe_bench`,
`observe_spec_row`, `observe_drc` and `observe_script` turn a check's output into {status, observed finding},
and `classify` gives caught / MISSED / ERROR (clean: pass / FAIL / ERROR). `tests/test_gates.tcl` calls them on
synthetic output (tests/cases/gates.tsv, kind `fault`): for each check of each fault file a case just past the
limit (caught) and one just inside (not caught).

Faults are data, one Tcl-dict file per fault: `tests/cases/fault_<name>.dict` (the keys are described at the head
of `verify/faults.tcl`). Every fault file, and every diff a fault or a test plants, starts with three lines:

    # Deliberate test bug: planted in a copy of the design by <runner or test>, never in the product.
    # Breaks: <what it breaks>
    # Caught by: <the check that must catch it, and its finding>

`faults::load_case` refuses a fault file without them (naming the file and the line), then strips the `#`
lines and reads the dict; `faults::apply_patch` refuses a diff without them.

Edit kinds: `subst` (regexp substitution in a file of the copy), `scale` (one instance's numeric property in a
schematic times a factor), `append` (lines added to a file), `patch` (a unified diff from `tests/cases/plant_*.patch`
applied to the copy with `patch -p1`; every hunk must apply exactly, no offset or fuzz), `mag_short` / `mag_open`
(edit the generated `.mag`: bridge the two closest routed vertical segments of a layer / delete the longest one).
The layout faults drawn by a generator are diffs of the copy's generator: `plant_dac8_spacing.patch`,
`plant_dac8_open.patch` (layout/dac8.tcl) and `plant_guard_ring_left.patch` (`bt::pring` in layout/lib.tcl).

Check kinds: `spec_row` (run the bench at one corner with `sim/run.tcl` in the copy, then `sim/check.tcl` on the
copy's results, and read the named row at that corner), `drc` (`verify/drc.tcl`: KLayout full deck and Magic drc(full), rule names read from their
reports), `lvs` (`verify/lvs.tcl`, plus netgen's final verdict and unmatched pins), `guard_ring`
(`verify/guard_ring.tcl`), `pex` (`verify/pex.tcl dac8`: extraction of the DAC, netgen of the extracted netlist
against the schematic, device audit), and `script` (any check script; used by the suite's own tests). A layout
check's `cell` is dac8, the cell the copy builds.

## The faults

| fault file | fault | check | expected finding |
|---|---|---|---|
| input_width | preamp input device M1 width x 0.25 (schematic) | spec `enc` at tt (enc_noise) | enc FAIL, or the run refused (op not physical) |
| msb_open | MSB unit MS14[0] drain contact not drawn (`plant_dac8_open.patch`) | LVS | net count mismatch |
| | | extraction (`verify/pex.tcl dac8`) | refused: schematic net as14 is two layout nets (open) |
| rf_short | metal1 bridge (res_generic_m1) from preamp OUT to IN, across RF1+RF2 | spec `gain` at tt (charge_response) | gain FAIL |
| dac_spacing | one array row's IBIAS rail 0.1 um up (`plant_dac8_spacing.patch`) | DRC | KLayout m1.2 and Magic met1.2 errors |
| guard_ring | left side of the array's guard ring left out (`plant_guard_ring_left.patch`) | guard ring | left side named |
| dac_sch_size | DAC bias diode MBN W x 2 in the schematic after the layout was drawn | LVS | property errors |
| layout_short | metal4 bridge between the two closest connectors of `dac8.mag` | LVS | net count mismatch |
| layout_open | longest metal4 connector segment of `dac8.mag` deleted | LVS | pin matching fails / net count |
| bias_mirror | bias mirror MR2 (IREF to the PB line) W x 4 | spec `supply_current` at tt (supply_op) | supply_current FAIL |

The unfaulted copy runs: LVS, DRC, the guard-ring check and the extraction of dac8; charge_response, supply_op
and enc_noise at tt.

Why the extracted half of msb_open is the extraction itself and not an extracted-view figure: `verify/pex.tcl`
checks the extracted netlist against the schematic (net by net, then netgen) and writes no netlist when they
differ, so with the MSB drain open no extracted bench can run at all (no `build/pex/dac8.c.spice`), trim_mc's
extracted trim_range_sigma included. The extraction refusing the layout is the gate every extracted figure goes
through. An extracted-view figure would also be slow: dac_linearity at tt in the extracted view took 423 s on one
core of a loaded machine for the clean DAC (measured at 447b9aa).

## Measured (`taskset -c 6,7 make faults` at e7e86dd, 2 cores, load average 2 to 4 on 8 cores: 68 s)

| fault | observed |
|---|---|
| clean | supply_current tt 2.931 mA PASS; LVS match; DRC klayout 0, magic 0; guard ring closed; enc tt 774.4 e- rms PASS; pex dac8 ok; gain tt 53.02 mV/fC PASS |
| bias_mirror | supply_current tt 11.53 mA FAIL (limit 4) |
| dac_sch_size | non-empty properties in JSON; property errors (netgen still prints "Circuits match uniquely.") |
| dac_spacing | klayout 33 [791_m1.4, m1.2, m1.5]; magic 26 [met1.4, met1.2] |
| guard_ring | tap left side has a gap at y 137.980..139.510 um (region box 5.000 137.980 214.580 214.600 um) |
| input_width | enc tt: the runner refuses the run, operating point not physical (op_vin:leak2:rf1:code4 = 100.742 V) |
| layout_open | top level failed pin matching, layout pin IBIAS unmatched |
| layout_short | nets 118 (layout) vs 119; devices 213 vs 214; top level failed pin matching |
| msb_open | LVS: nets 120 vs 119, devices 215 vs 214; pex: schematic net as14 is layout nets li_9270_32845# and array/XMS14_0_/a_2000_n111# (open?) |
| rf_short | gain tt 0.132 mV/fC FAIL (limit 50..70) |

Result: 10 caught, 0 missed; clean checks 7 passed, 0 failed; 0 errors; exit 0. The units run two at a time, the
clean copy and the faults that run a bench first (the longest), the layout-only faults after them.

## Tests of the suite itself

`tests/test_faults.tcl` (under a second, no EDA tool) runs the suite on a tiny stand-in design
(`tests/cases/faults_tiny/`) and shows that each failure mode is reported: caught; MISSED (check cannot see the
fault); MISSED (wrong finding); ERROR (check crashed); ERROR (edit did not apply); clean FAIL (a check that always
fails); ERROR for a check whose bench is missing (on a copy of the real design; nothing is pending), and a fault
file with `waits` refused. It also tests the `.mag` short/open edits, `scale`, and fault-file validation: a fault
file without its three deliberate-test-bug lines is refused by `faults::load_case` and by the suite (exit 2, the
file named, nothing run), and every fault file of the project and of the tiny design and every
`tests/cases/plant_*.patch` starts with them.

## Notes

- A `subst`/`scale` edit must match exactly once (or `count` times): when the design changes under a fault
  file, the suite says ERROR instead of silently planting nothing.
- `verify/lvs.tcl` also reads netgen's `Final result: Top level cell failed pin matching` line.
- ENC fault, with the enc_noise bench of sim/benches.tsv (measured at 5478f06): the clean row passes at
  tt (790.6 e-). With M1 at W/4 the runner refuses the enc_noise run: its operating point leaves the checked
  range (op_vin:leak2:rf1:code4 = 100.7 V, the flag value the bench adds when a node is off its range). The suite
  counts that refusal as the row's FAIL, "no figure can be trusted", and not as a crash. The fault file's
  expected finding allows either this or an ENC over 1000 e-.
