# CACE datasheet of the channel (issue 9)

    tclsh cace/gen.tcl          # cace/channel.yaml (format 5.2) + bench copies in build/cace/templates + CI form
    make datasheet              # CACE when build/venv/bin/cace exists (make setup installs it), else the runner
    tclsh tests/test_cace.tcl   # CACE against the runner at tt (gain, peaking, supply current); failing runs planted

- `channel.yaml` is written by `gen.tcl` from spec/channel_spec.tsv (limits) and spec/corners.tsv (corner sets);
  `test_cace` fails when the committed file is not what gen.tcl writes. CACE takes conditions as a product, our
  corners are (corner, temperature, supply) triples, so each parameter appears once per corner: gain, peaking,
  walk, ENC and the threshold Monte Carlo at the CI corners, supply current and DNL at ci+skew, plus `drc_magic`,
  `drc_klayout` and `lvs` (CACE's own tools on build/layout_channel; CACE runs them only with `-s layout`).
- The templates are copies of xschem/benches/tb_*.sch (and views/tb_threshold.sch), generated, never edited:
  runner placeholders become CACE conditions, `.lib/.temp/.include CACE{DUT_path}/.param vdd` go before the
  `.control`, op_checked.ngs is sourced from the project, and after the bench's own RESULT line of the figure the
  raw numbers are appended to `CACE{simpath}/CACE{filename}_CACE{N}.data`. `scripts/*.py` reduce them the way
  sim/derive*.tcl and sim/dac_linearity.tcl do, in base SI units (CACE scales the limits by the unit, not the result).
- The threshold Monte Carlo (`threshold_mc_*`, corners `*_mm`, 10 iterations collated): rest level minus trip
  level of v(ap)-v(an) per mismatch draw (`setseed` then `reset`, so a draw depends on its iteration only), mean
  and standard deviation in mV.
- `cace.tcl` runs CACE (`-s schematic`) without `--nofail` and keeps its exit code in the run folder: CACE's verdict
  (0 every parameter passed, 1 an error, 2 a parameter out of its limits, 3 unknown, 4 cancelled). `cace::verdict`
  names a non-zero one with the parameters that did not pass; `make datasheet` and tests/test_cace.tcl count it as a
  failure. It reads summary.md back (3 decimals as CACE prints).

Measured (2026-12-16, this machine, 8 cores shared by three workers, `-j 2`):

| what | time |
|---|---|
| CI form (gain, peaking, supply current at tt) | 56 .. 81 s |
| full datasheet, benches from the schematic | 1343 s |
| physical checks from the layout (Magic DRC, KLayout DRC, netgen LVS) | 23 s |
| one threshold Monte Carlo corner (10 draws) | about 95 s |

CACE against the runner's build/results, full run RUN_2026-12-16_12-15-21: gain (min/max over 0 and 2 uA),
peaking error (min/max over the codes), time walk, ENC (min/max over the spec cases), supply current and DAC DNL
are the same to CACE's three printed decimals at tt, ss and ff (and sf, fs for supply and DNL).
