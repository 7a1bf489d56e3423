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
3. Run each check in the copy. A fault is **caught** when the check fails (exit 1 with a finding, not a crash)
   and its finding matches the fault file's `expect` regexp. On the clean copy every check must **pass**.
4. Print the table (fault, check, expected finding, observed finding, caught) and write it to
   `build/faults/faults.tsv`; each copy's `faults.log` says what was planted.

Exit 1 when a fault is MISSED, a clean check FAILs, or anything is an ERROR (an edit that did not apply, a layout
that did not build, a check that crashed). A check whose bench or flow does not exist yet is **pending** (`waits`
in the fault file): it is reported, and counted neither caught nor passed. Once the bench is in `sim/benches.tsv`
(or the file exists) the check runs, with no change to the fault file.

Faults are data, one Tcl-dict file per fault: `tests/cases/fault_<name>.dict` (the keys are described at the head
of `verify/faults.tcl`). Edit kinds: `subst` (regexp substitution in a file of the copy), `scale` (one
instance's numeric property in a schematic times a factor), `append` (lines added to a file), `env` (e.g.
`BT_FAULT` for `layout/dac8.tcl`), `mag_short` / `mag_open` (edit the generated `.mag`: bridge the two closest
routed vertical segments of a layer / delete the longest one). Check kinds: `spec_row` (run the bench at one
corner with `sim/run.tcl` in the copy, then `sim/check.tcl` on the copy's results, and read the named row at
that corner), `drc` (`verify/drc.tcl`: KLayout full deck and Magic drc(full), rule names read from their
reports), `lvs` (`verify/lvs.tcl`, plus netgen's final verdict and unmatched pins), `guard_ring`
(`verify/guard_ring.tcl`), and `script` (any check script; used by the suite's own tests).

## The faults

| fault file | fault | check | expected finding |
|---|---|---|---|
| input_width | preamp input device M1 width x 0.25 (schematic) | spec `enc` at tt | enc FAIL — **pending: waits for bench enc_noise** |
| msb_open | MSB unit MS14[0] drain contact not drawn (`BT_FAULT=open`) | LVS | net count mismatch |
| | | spec `trim_range_sigma` at tt, extracted view | FAIL — **pending: waits for bench trim_mc and verify/pex.tcl** |
| rf_short | metal1 bridge (res_generic_m1) from preamp OUT to IN, across RF1+RF2 | spec `gain` at tt (charge_response) | gain FAIL |
| dac_spacing | one array row's IBIAS rail 0.1 um up (`BT_FAULT=spacing`) | DRC | KLayout m1.2 and Magic met1.2 errors |
| guard_ring | left side of the array's guard ring left out (`BT_FAULT=ring_left`) | guard ring | left side named |
| dac_sch_size | DAC bias diode MBN W x 2 in the schematic after the layout was drawn | LVS | property errors |
| layout_short | metal4 bridge between the two closest connectors of `dac8.mag` | LVS | net count mismatch |
| layout_open | longest metal4 connector segment of `dac8.mag` deleted | LVS | pin matching fails / net count |
| bias_mirror | bias mirror MR2 (IREF to the PB line) W x 4 | spec `supply_current` at tt (supply_op) | supply_current FAIL |

The unfaulted copy runs: LVS, DRC and the guard-ring check of dac8; charge_response and supply_op at tt.

## Measured (2026-12-16, this machine, `tclsh verify/faults.tcl -j 2`, about 45 to 80 s wall time)

| fault | observed |
|---|---|
| clean | gain tt 61.4 mV/fC PASS; supply_current tt 2.84 mA PASS; LVS match; DRC klayout 0, magic 0; guard ring closed |
| rf_short | gain tt 3.9 mV/fC FAIL (limit 50..70); op points stay physical (op_vin 0.635 V), so this is a row failure, not a crash |
| bias_mirror | supply_current tt 11.25 mA FAIL (limit 4) |
| dac_spacing | klayout 33 items [m1.2, m1.4, m1.5]; magic 26 [met1.2, met1.4] |
| guard_ring | tap left side has a gap at y 137.98..139.51 um |
| dac_sch_size | property errors (netgen still prints "Circuits match uniquely.") |
| layout_short | nets 118 (layout) vs 119; devices 213 vs 214; top level failed pin matching |
| layout_open | the cut segment carried the IBIAS pin down to the cell edge: top level failed pin matching, layout pin IBIAS unmatched |
| msb_open | nets 120 vs 119, devices 215 vs 214 |
| input_width, msb_open (extracted half) | pending |

Result: 8 caught, 0 missed; clean checks 5 passed, 0 failed; 4 pending; exit 0.

## Tests of the suite itself

`tests/test_faults.tcl` (under a second, no EDA tool) runs the suite on a tiny stand-in design
(`tests/cases/faults_tiny/`) and shows that each failure mode is reported: caught; MISSED (check cannot see the
fault); MISSED (wrong finding); ERROR (check crashed); ERROR (edit did not apply); clean FAIL (a check that always
fails); pending. It also tests the `.mag` short/open edits, `scale`, and fault-file validation.

## Notes

- A `subst`/`scale` edit must match exactly once (or `count` times): when the design changes under a fault
  file, the suite says ERROR instead of silently planting nothing.
- The `spec_row` check of the extracted view (msb_open) assumes `sim/run.tcl -view extracted` will run trim_mc
  on the extracted netlist; adjust the check in `fault_msb_open.dict` if issue 7 does it differently.
- `verify/lvs.tcl` now also reads netgen's `Final result: Top level cell failed pin matching` line.
- ENC fault, measured after the noise changes (enc_noise in sim/benches.tsv, 2026-12-16): the clean row passes at
  tt (790.6 e-). With M1 at W/4 the runner refuses the enc_noise run: its operating point leaves the checked
  range (op_vin:leak2:rf1:code4 = 100.7 V, the flag value the bench adds when a node is off its range). The suite
  counts that refusal as the row's FAIL, "no figure can be trusted", and not as a crash. The fault file's
  expected finding allows either this or an ENC over 1000 e-.
