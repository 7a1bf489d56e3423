# Beam-Trim

The FBCM23 fast-timing detector channel (CERN, 65 nm) ported to SKY130 (sky130A) at 1.8 V, with its threshold
trim DACs: transimpedance preamp, booster, switchable RC filter, leading-edge discriminator, two per-channel and
one global 8-bit current-steering DAC.

**Status: not signed off.** spec/not_met.tsv lists every figure not yet met or not yet measured (row, view, corner,
last value, limit, customer's figure, reason); CI prints it and no release is made while it holds a line. What CI
(`make test`) measures as met, at each CI corner (tt/27 C/1.80 V, ss with high R/C at -40 C/1.71 V, ff with low R/C
at 85 C/1.89 V) in the views named: ENC and supply current (schematic and extracted), time walk, transient-noise
agreement, Rice peaking and DAC DNL (schematic), gain at tt and ss_hh and peaking error at tt (schematic), and
DRC and LVS of dac8 and every channel block; supply current and DAC DNL also at the sf and fs skew corners
(27 C, 1.80 V). Not met at the CI corners: feedback values (both views), leakage
shift, gain at ff_ll, peaking error at ss_hh and ff_ll; not measured by CI: the trim rows (make trim) and the other
extracted rows (make test at 4360216: 35 PASS, 55 not met). The list itself is the reference; this paragraph
follows it.

## Two commands on a fresh machine

    make            # installs what is missing, then the main job
    make test       # everything CI runs (.ci/run calls it); ends with "N passed, N failed"

`make` runs `make setup`, then the main job (`make channel`): every channel bench at the typical corner (tt, 27 C,
1.80 V, short form) and the datasheet doc/datasheet.md written from those figures by the runner.

`make setup` (sim/setup.tcl) first refuses any kit but sky130A under `$PDK_ROOT` (default /opt/pdk; `$PDK` default
sky130A) with one line naming the kit and where it looked; every script that sources sim/runner.tcl, layout/lib.tcl
(the layout generators in Magic and the verify scripts) or views/lef.tcl does the same (sim/kit.tcl).
Then each tool the flow calls that is not on PATH is installed from Debian's packages, as root (`apt-get update`
once, then `apt-get install`); a tool Debian 13 has no package for (magic, openvaf) is named in one line and setup
fails. CACE is pinned to 2.13.0 and installed into build/venv from PyPI (re-installed when build/venv has another
version). Setups run one at a time (flock on build/setup.lock, and on /run/lock/beamtrim-apt.lock around apt-get);
.ci/run runs `apt-get update` once before anything is installed. HOME may be an empty folder:
tests/test_environment.tcl runs setup, the runner, Magic, netgen, KLayout, tcllib and CACE with one.

| tool | on this machine | Debian 13 package | when missing, make setup |
|---|---|---|---|
| ngspice | 45 | ngspice 44.2 | installs ngspice |
| xschem | 3.4.7 | xschem 3.4.4 | installs xschem |
| magic | 8.3.629 | none | fails: Magic is installed from its own sources, outside make setup |
| netgen (LVS) | 1.5.321 | netgen-lvs 1.5.133 (command netgen-lvs) | installs netgen-lvs, links /usr/local/bin/netgen to it |
| klayout | 0.30.8 | klayout 0.30.0 | installs klayout |
| openvaf | OpenVAF-reloaded (prints no version) | none | fails: OpenVAF is installed from its own release, outside make setup |
| gnuplot | 6.0.2 (gnuplot-nox) | gnuplot-nox 6.0.2 | installs gnuplot-nox |
| tcllib (json, math::statistics) | 2.0 | tcllib 2.0 | installs tcllib |
| tclsh | 8.6.16 | tcl 8.6.16 | (.ci/run installs tcl) |
| python3, venv | 3.11.7 on PATH, /usr/bin/python3 3.13.5 | python3 3.13.5, python3-venv | installs python3, python3-venv |
| CACE | 2.13.0 in build/venv | (PyPI `cace`, pinned 2.13.0) | installs cace==2.13.0 |

Versions as the tools print them and `apt-cache policy` gives them (Debian 13.6). Debian's netgen-lvs 1.5.133 ran
an LVS with the kit's sky130A_setup.tcl here; the older Debian versions of the others were not run through the flow.

On 2 cores (a clean clone, `taskset -c 0,1`, HOME an empty folder), measured on 4360216 while another CI run held two
other cores of the machine: `.ci/run` 2230 s (490 passed, 0 failed), of which `make sim` is 1474 s (the Rice bench
971 s of it, scurve_noise 420 s, trnoise_static 232 s). make sim pools every (bench, corner) pair on the cores
(sim/signoff.tcl) and is CPU-bound. The longest tests: test_trim 133 s, test_op_settled 84 s, test_va_model 64 s,
test_noise 57 s, test_layout_blocks 52 s; make faults 65 s, make pex 60 s. The host's speed varies: the same work took
3500 s on ee5f327 and 3133 s on cefe542 on slower days. CI prints each step's time at its end.

Packages: the gnuplot the flow uses is Debian's `gnuplot-nox` (pngcairo terminal), tcllib is Debian's `tcllib`,
CACE is PyPI's `cace`, pinned to 2.13.0. All are served here; none had to be replaced.

## Sign-off steps (stable make targets)

| target | what it does |
|---|---|
| hand | device data from the kit at tt/27 C and ss/-40 C, ENC budget for CR-RC3, input device choice, limits confirmed or revised once, cross-check against `.noise` |
| sim | short benches at the CI corners (tt/27/1.80; ss_hh/-40/1.71: ss MOS with res/cap high; ff_ll/85/1.89: ff MOS with res/cap low; sf, fs at 27 C for mismatch and headroom rows) |
| full | all corners: MOS {tt,ss,ff,sf,fs} x res/cap {tt,hh,ll,hl,lh} x {-40,27,85} x {1.71,1.80,1.89} (225), more Monte Carlo runs |
| check | every spec row per corner and view: value, the specification's limit, the customer's figure, margin, PASS/FAIL; missing = FAIL; also build/check.tsv |
| layout | Magic Tcl generators: dac8 into build/layout; bias, preamp, booster, filter, discriminator and the channel top into build/layout_channel (doc/layout_blocks.md); layout picture build/plots/channel_layout.png |
| drc | KLayout full deck (feol, beol, offgrid) and Magic drc(full) in separate processes, for dac8 and every channel block, then the guard-ring checks (DAC array, input device) |
| lvs | netgen against the xschem netlist; pass needs a unique match, no property errors, empty badnets/badelements/properties |
| views | the Verilog-A channel model compiled with OpenVAF into build/views and loaded in ngspice |
| faults | planted faults (tests/cases/fault_*.dict), each an edit of its own copy of the design under build/faults (a schematic substitution or scaling, a unified diff of the copy's sources, or an edit of the copy's generated .mag; never a switch in the product) and caught by its check for the named reason; the same checks pass on an unfaulted copy (doc/faults.md). Each fault and plant file starts with its deliberate-test-bug lines |
| trim | threshold trim Monte Carlo: 30 mismatch draws at each CI corner, each trimmed at 0 and 2 uA detector leakage (figures `trim_*:leak0`, `:leak2`; make check holds the worse), binary search of the trim code per run in one kept-loaded ngspice per corner part (doc/trim.md); `trim-full` adds sf and fs. Not yet in `make test` (step 8): about 18 min of two cores with one thread a run at one leakage, estimated from 2 runs, so about twice that with both (doc/trim.md, Time) |
| pex | Magic extraction of the channel and dac8 into build/pex (C-only for sign-off, R+C for reference), then the benches of `PEX_BENCHES` in the extracted view (`-view extracted`; the default list is the one make test runs, the same everywhere; the others' extracted rows are in spec/not_met.tsv as not measured) (doc/extraction.md) |
| views | also the LEF written by Magic from the layout (views/channel.lef) |
| datasheet | writes doc/datasheet.md. `DATASHEET_CACE=auto` (default): CACE's whole datasheet (cace/channel.yaml, format 5.2) when CACE is installed, else the runner's figures, said on stdout and in the document; `full` (CACE's whole datasheet), `ci` (its short form at tt, what make test runs) and both an error without CACE; `off` (the runner's figures). Exits non-zero when a bench fails, CACE exits non-zero (an error or a figure outside its limit, so the whole datasheet fails while spec/not_met.tsv holds a line), a plot is not written, or make check cannot run; the document is still written |
| test | make sim and the other sign-off steps (layout drc lvs pex faults views), then the tcltest files in tests/ (they find what they need built; test_va_model and test_cace reuse make sim's figures at tt), the datasheet, and make check held against spec/not_met.tsv; ends with the not-met list, a table of every step's time (and the load average) and `N passed, N failed` |
| bench-runner | benchmark: time per `op` with a fresh ngspice against one kept loaded on a pipe |

In `make test` every spec row is a test per corner and view, and nothing is set aside: a step that exits non-zero,
a test file that crashes, a test that did not run, a figure that is not a number, and a spec line with no
measurement are each a failure. The one exception is **spec/not_met.tsv**: the figures not yet met, one line per
(row, view, corner) with the last measured value (or `-`), limit, the customer's figure, where it was measured (make target,
commit) and the engineering reason. CI prints it whole under "not met" and counts it ("not met: N"). A FAIL it lists is
not a failure; a FAIL it does not list is; a line it lists that make test measures PASS is a failure too ("MET:
remove it"), so the list holds no met figure. A line leaves the list only when CI measures it passing. No release
while it holds a line. Lines for corners outside the spec's sets (the full set's known failures) are checked by
`make full` then `tclsh sim/check.tcl -corners full`.

## Layout of the repository

- spec/channel_spec.tsv: the specification table (every row of the customer's requirements with their figures, the specification's limits and reasons,
  bench, views, corner sets); spec/corners.tsv: the corner sets, as data (MOS, res/cap, temperature, supply).
- sim/models.tcl: the model library every deck loads (build/models), written from the kit's own files: MOS and
  res/cap corners combined (section ss_hh = ss MOS with the kit's hh res/cap lines), and res_xhigh_po's
  temperature coefficient and thermal noise, which ngspice drops, restored (doc/corners.md; tests/test_models.tcl).
- analysis/: hand analysis in Tcl (enc_model.tcl: CR-RC^n noise theory and the Rice formula).
- xschem/: schematics, symbols and benches; xschem/analysis/ holds the device-characterisation benches.
- sim/: the one runner (runner.tcl, run.tcl), make check (check.tcl), set-up, sign-off glue.
- tests/: tcltest files; tests/cases/ holds the inputs the project wrote (planted faults, bench registry for
  the runner's own tests); tests/fixtures/ holds files taken from elsewhere.
- doc/: hand analysis report, port record, later the datasheet. build/ (ignored) holds every generated file.

Channel benches still in work (issue 3) are registered in sim/benches_wip.tsv, outside the sign-off registry,
until they run reliably at every CI corner (doc/channel_status.md says why):
`tclsh sim/run.tcl -registry sim/benches_wip.tsv -bench charge_response`.

## The runner

    tclsh sim/run.tcl -bench NAME [-mode ci|full] [-set ci|skew|full] [-corner C -temp T -vdd V]
                      [-seed N] [-runs N] [-param k=v,...] [-view schematic|extracted] [-out FILE]

It netlists the xschem bench in batch with the kit's xschemrc, writes the kit's spinit plus `set num_threads=1` as
.spiceinit (ngspice here sets its own OpenMP thread count, 2, unless told: OMP_NUM_THREADS does not cap it, and two
2-thread runs on 2 cores ran a deck 80 times slower; every ngspice the project starts, CACE's included, gets this
file from `runner::spiceinit`), puts the corner's model section, temperature and supply in front of the netlist,
runs ngspice (parallel up to `nproc`, with progress), and collects the `echo RESULT quantity value unit [run]` lines of the bench into one results
format: `bench view corner temp vdd run seed quantity value unit` (build/results/BENCH.VIEW.tsv). Any ngspice
error line, non-convergence, NaN, a RESULT line it cannot read as one figure, or a promised figure that is missing
from any run (a figure promised per case, `q:a|b` in sim/benches.tsv, for each case) stops it with one line and
exit 1, and no figure is written; ngspice's exit code is not trusted. Nothing is stopped by the clock: work is bounded by counts
(ngspice's own iteration limits, transient lengths, search steps, Monte Carlo runs), and a bench that does not
finish is a defect to fix. Beside each deck it also puts sim/op_checked.ngs, the
checked operating point every channel bench sources (`source op_checked.ngs`): physical, and settled against a transient op
twice as long (doc/channel_status.md, item 7; tests/test_op_settled.tcl). `runner::session_open` keeps one ngspice loaded on a
pipe for the many small analyses of the trim search.

## Options and environment variables

Every switch the flow reads that no make target sets; each has a use of its own (tests/test_switches.tcl holds this
table to what the scripts read: a switch only tests set fails it, a planted bug is an edit of a copy). Options a
target passes (`-set`, `-corner`, `-view`, `-cace`, `-results` ...) and variables it sets (`BEAMTRIM_JOBS`,
`BT_LAYOUT_DIR`, `BEAMTRIM_BENCHES`) are in the targets above.

| switch | use |
|---|---|
| `BEAMTRIM_PEX_KIND` | `rc` runs the extracted view on the R+C netlists: reference runs beside the C-only sign-off ones (doc/extraction.md); default `c` |
| `sim/run.tcl -set -runs -seed -mode -param -out -registry` | one bench from the command line: a corner set, Monte Carlo runs and seed, the full form, a bench parameter, another results file, another bench registry (sim/benches_wip.tsv) |
| `sim/trim.tcl -registry -split -reuse -merge -plots -noplot` | the trim Monte Carlo: another registry, runs split over workers, reuse of the global-code cache, merging worker files, plots |
| `sim/check.tcl -corners -spec` | make check over the full corner set after make full; against another specification table |
| `sim/dac_linearity.tcl -bench -noplot` | the DAC linearity figures of one bench, without plots |
| `sim/datasheet.tcl -doc -jobs` | the datasheet written elsewhere, with another number of parallel decks |
| `cace/gen.tcl -check` | exit 1 when cace/channel.yaml differs from what the generator would write |
| `verify/faults.tcl -tsv` | the fault table written elsewhere |
| `verify/render.tcl -out -width` | the layout picture written elsewhere, at another width |
| `views/build_va.tcl -force` | recompile the Verilog-A model even when the .osdi is newer than its source |
| `views/lef.tcl -layout -out -copy` | the LEF of another layout folder, written elsewhere, without copying it to views/channel.lef |
| `views/va_params.tcl -fit -write` | refit the model's parameters to the transistor figures; write them into views/channel.va |
