# Threshold trim (issue 5): how the DACs set the threshold, and the 30-run trim Monte Carlo

Files: xschem/benches/tb_trim_mc.sch (bench), sim/trim.tcl (search and Monte Carlo driver), sim/derive_trim.tcl
(figures, table, histograms), sim/benches_trim.tsv (registry line), tests/test_trim.tcl, tests/cases/trim_spec.tsv.
Run: `OMP_NUM_THREADS=1 tclsh sim/trim.tcl -set ci -runs 30` (or `-corner ss -temp -40 -vdd 1.71`), then
`make check`. Results go to build/results/trim_mc.schematic.tsv in the runner's columns, the table to
build/trim/trim_table.md, histograms to build/plots/trim_hist_<corner>_<temp>_<vdd>.png.

## Where the DAC currents act

The discriminator compares v(ap) and v(an), the booster outputs. Each booster output hangs on a res_xhigh_po
load to VDD, so a current sunk from AP or AN moves that node down by I x R. Measured probe slope (current into AP
-> v(ap)-v(an)): about 4.7 kOhm at tt/27 C (2.34 mV per 0.5 uA step of the global DAC, nominal channel).
Threshold of a run, in charge at the discriminator:

    Q = (Vtrip - D) / G

D = v(ap)-v(an) at rest, Vtrip = v(ap)-v(an) at which DOUT flips (offset of the discriminator itself), G = peak of
v(ap)-v(an) per fC for a 1 fC injection through the 52 fF CAL capacitor. Sinking current from AP lowers D and
raises Q; sinking from AN raises D and lowers Q.

Three dac8 cells (unchanged cell, each unit its own instance). The global DAC runs at IBIAS 4 uA (LSB 0.5 uA), the
two trim DACs at 1.6 uA (LSB 0.2 uA), the biases at which tb_dac_linearity characterises them (dac_dnl row):

| DAC | output | role | step | range |
|---|---|---|---|---|
| global (xg, one per tile) | AP | coarse threshold, same code for every channel of the tile | 0.5 uA, about 2.3 mV, 0.045 fC | 0..127.5 uA |
| trim A (xta, per channel) | AP | raises this channel's threshold | 0.2 uA, about 0.9 mV, 0.018 fC | 0..+255 LSB (51 uA) |
| trim B (xtb, per channel) | AN | lowers this channel's threshold | same | 0..-255 LSB |

Why two per-channel DACs: dac8 only sinks. A single sink DAC can only move the threshold one way; to trim both
ways it would have to idle at mid-scale, i.e. sink 25 uA permanently from one booster output. With one DAC on each
side in sign-magnitude (signed code k = codeA - codeB, the other code always 0) the trim is bipolar, needs no
standing current, is monotonic through zero (the step across 0 is one unit of one DAC) and only ever pulls the
higher booster output towards the lower one.

Why these LSBs: the residual after a search that picks the closer of two neighbouring codes is uniform within
+-LSB/2, i.e. LSB/sqrt(12) rms = 0.005 fC at 0.018 fC per LSB, a tenth of the 0.05 fC limit. The range must cover
+-4 sigma of the untrimmed threshold. Since the leakage amplifier's resize (doc/channel_status.md, item 9) sigma is
about 38 mV at the discriminator (tt_mm op, 15 draws), about 0.7 fC, i.e. +-2.8 fC; 255 LSB at 0.018 fC is
+-4.6 fC linear (hand analysis: sigma 0.575 fC, LSB 0.018 fC). Before the resize sigma was 2.1 to 2.3 fC and the
booster sat 186 mV off at rest; the trim DACs then ran at 4 uA and still reached only 3.4 to 3.6 sigma, because
the global DAC's standing 50 uA and the trim pulled the lower booster output to 0.6 V (results of that state in
git history, doc/trim.md before 2026-12-16 13:50).

## Method (sim/trim.tcl)

- One ngspice per corner part (`-split 2`: runs 0-14 and 15-29 in two workers; the second makes and skips the
  first 15 draws) loaded once on the *_mm deck (`runner::session_open`). `setseed 1`, then per run one `reset`
  (the next mismatch draw) and nothing but `alter` until the next run.
- The run's state: ngspice's Newton op (`.option itl1=400` in the bench: direct iteration converges in about 175
  iterations, the default limit of 100 sent every op to gmin stepping, 1800 iterations), checked physical; where it
  is not (at ff/85 C/1.89 V the direct iteration ends with the preamp output at VDD), gmin stepping (itl1 50), which
  finds the physical state there; failing that, a 12 us transient from zero (uic, 5 ns steps) in which the search
  then goes on (a second transient would take its op by Newton again and can land on the same state). On this deck the Newton op and the transient's
  settled state agree to 14 uV in v(ap)-v(an). Then one transient with 20 ns maximum steps, paused and resumed
  (`stop when time > t`, `resume`) around every `alter`. After a code change v(ap)-v(an) settles with a tail of
  about 230 ns; a code is held until one 50 ns change is below 30 uV, or until the geometric estimate of the rest
  of the tail (from the last two changes) is below 0.4 mV and is added. The settled state of every run is checked
  (op_vin); trim_start_newton records which start the run had.
- Binary search of k in -255..255: Q(-255), Q(255) first (the run's reach, and whether the target is inside it);
  then a bracket of +-4 codes around the code the ends predict by linear interpolation, doubled outwards until it
  holds the target, and halved until hi = lo + 1; final code = the closer of the two. Seven steps where the
  prediction holds (tests/test_trim.tcl also plants a bent trim whose prediction is 37 codes off). Back at k = 0 the
  settled D must equal the first one to 0.5 mV (same mismatch draw through the whole search; the guard is shown
  failing on a real session in tests/test_trim.tcl). Vtrip is measured before the search and again at the final
  code by a slow ramp (0.01 mV/ns, +-8 mV about the expected trip, widened if DOUT does not cross) of the bench
  probe current IPRB into AP: resolution 0.2 mV, 0.004 fC.
- G is measured once per corner on the nominal channel (fine transient, 0.5 ns steps) from its op, which is checked
  equal to the search transient's settled state.

## Results (schematic, seed 1, 30 runs per corner; 2026-12-16, after the leakage amplifier resize)

`OMP_NUM_THREADS=1 tclsh sim/trim.tcl -set ci -runs 30 -jobs 3`, corners split in two workers each, then
`tclsh sim/trim.tcl -merge 1 -reuse 1 -set ci`. Threshold target 1.0 fC; global code 38 (tt), 34 (ss/-40 C).

| corner | runs | mean (fC) | sigma (fC) | trim range (fC) | range/sigma | residual rms (fC) | untrimmable | ms/step | s/run |
|---|---|---|---|---|---|---|---|---|---|
| ss/-40/1.71 (cold slow) | 30 | 0.840 | 0.850 | -3.48 .. 5.37 | 5.08 | 0.0059 | 0 | 3723 | 123.4 |
| tt/27/1.80 | 30 | 0.859 | 0.808 | -3.33 .. 5.21 | 5.19 | 0.0059 | 0 | 3642 | 118.9 |
| ff/85/1.89 | - | - | - | - | - | - | - | - | - |

make check: dac_dnl, trim_residual_rms and trim_range_sigma PASS at tt and at the cold slow corner ss/-40 C/1.71 V
(schematic view). The cold slow corner is no longer where the range fails: its range about the mean is
-4.32 / +4.53 fC, 5.1 sigma each way. Gain G at the discriminator with the three DACs attached: 51.39 mV/fC (tt),
51.84 mV/fC (ss/-40 C).

**ff/85 C/1.89 V: not measured.** The nominal channel's global-code step does not settle there: v(ap)-v(an) keeps
changing by more than 30 uV per 50 ns for 4 us after the start (state ap 0.9988 V, an 0.9911 V), in both workers.
Before that the direct Newton op at ff ends with the preamp output at VDD (now caught: gmin stepping finds the
physical state, pout 0.504 V). With the settle failure printing its trace (one worker, 14:40): after 4 us the
50 ns changes were 500, 493, 486, 479, 472, 466 uV, a ratio of 0.986 per 50 ns, i.e. a 3.5 us time constant, with
pout at 0.5010 V against 0.5035 V in the op and DOUT high. Either the leakage-compensation loop settles that slowly
at ff or the op is not a stable state of the transient; a 3.5 us tail at 30 uV needs about 20 us per code, which the
search cannot afford. Not traced further in this session.

**Extracted view (C-only netlists from build/pex, 15:00 to 15:20): no run completed.** The nominal channel's global
codes were found (tt: code 10, G 35.5 mV/fC; ss/-40 C: code 33, G 36.3 mV/fC, against 51.4 / 51.8 in the schematic:
routing capacitance on AP/AN, doc/extraction.md), but every mismatch run stopped at its Newton op with a singular
matrix at xch.pex_xdisc_li_2614_12331: a local-interconnect piece of the discriminator whose only element in the
extracted netlist is C137, -1.99 fF to VSS (a negative capacitance, left by the extraction's correction of Magic's
double-counted coupling). Fixing the extraction (issue 7) comes first; the driver itself runs the extracted view
(`-view extracted`).

With those capacitor-only nodes dropped by pex.tcl (15:30), the extracted trim runs but does not trim (15:35 to
16:00, 4 parts per corner, stopped for time): 7 runs finished, residuals 0.002 to 0.28 fC (tt run 7: code -11,
1.281 fC; ss runs 0, 1, 7, 8, 22: 1.187, 1.217, 0.924, 0.862, 1.063 fC), all counted untrimmable, and tt run 1 was
stopped by the same-draw guard: v(ap)-v(an) at k = 0 was 5.4 mV at the start and -38.8 mV when the search came
back. The extracted channel drifts during the search, i.e. it has a node much slower than the settle criterion
sees, the same slow state that leaves its benches' 12 us transient op unsettled (doc/extraction.md, item 1).
Per run 180 to 950 s with eight workers. The extracted trim rows are therefore FAIL (build/results/trim_mc.extracted.tsv).

How the 30 tt runs were made: three runs of the first pass failed on defects of the bench, since fixed: run 2 (the
transient fallback's second transient took Newton's op again, AN at VDD) and runs 11 and 17 (DOUT's first sample
above VDD/2 fell one step after the ramp's end). Those three draws were run again alone with the fixed script
(`-first N -runs 1`, the same seed: the worker makes and skips the earlier draws), their failed rows removed from the
part files and the new parts merged. Untrimmed thresholds of the reruns: 1.556, -1.176, -0.607 fC; trimmed 0.998,
1.006, 1.001 fC.

Histograms before / after trim: build/plots/trim_hist_tt_27_1.80.png, build/plots/trim_hist_ss_-40_1.71.png.

## Findings for the channel (from the first trim runs; 2 and 3 are fixed by the leakage amplifier resize)

1. **The 5 us transient op is not settled in this bench.** At tt nominal, `optran 0 0 0 5n 5u 0` + `op` gives
   v(ap)/v(an) = 1.084/1.011 V, preamp output 0.5797 V; the transient from zero stays, from 10 us to 80 us, at
   1.0716/0.8858 V with the preamp output at 0.5896 V, and Newton lands on the same state. A 20 us transient op
   matches it to 2 uV. Benches whose threshold is computed from a 5 us op (time_walk) may be off by up to ~2 fC.
2. **Systematic offset of the nominal channel:** at rest AP sits 186 mV above AN at tt (166 mV at ss/-40 C), i.e.
   the threshold is -3.6 fC with no DAC current: the channel fires at rest until the global DAC sinks about 50 uA
   from AP (code 102). That current pulls AP to about 0.83 V.
3. **Headroom:** with that global current, and the trim on top, the lower booster output sits at 0.6 to 0.9 V
   (row trim_vlow_trim per run: 0.60 V at worst at tt), below the dac8 OUT compliance stated in dac8.sch (0.9..1.8 V) and below the
   discriminator's input common-mode range (1.0..1.55 V). The discriminator still trips (every run measured a
   Vtrip), but these operating points are outside what both blocks were designed for. Reducing the booster's
   systematic offset (finding 2) would give most of that headroom back.
4. `reset` in ngspice clears an `optran` setting (ops after a reset go back to Newton with gmin stepping);
   `alter` between an `op` and a `tran` makes the tran solve its operating point again (it can then land on
   another state than the op). Worth a line in the shared toolchain notes.

## Time (measured, 8 shared cores at load 15 to 22)

Per trim step 3.6 to 3.7 s, per run 119 to 123 s (9 to 10 steps, two trip ramps, one Newton op), global code per
corner 660 to 1200 s; the 30-run trim at two corners took 51 min with three workers. At that load a core gives a
process about 0.4 of itself; unloaded, a run should take about 45 s, so 90 runs on two cores about 35 min.
Before: 13 steps of 1.3 to 1.4 s and a 12 us transient per run (46 s unloaded), 23 min per corner on one core.
Not in `make test` yet for that reason.

## Left

- ff/85 C/1.89 V: the nominal channel does not settle in the global-code step (above); sf, fs: not run.
- The extracted view: `tclsh sim/trim.tcl -set ci -view extracted` (runner::prepare with view extracted; own global
  codes, parts and table); started once, stopped for time before any run.
- Per-run gain: G is per corner; a per-run gain transient costs a second operating point per run.
- CI: about 35 min of two cores for 90 runs; the channel with three dac8 cells is 1730 devices, 1635 of them in the
  DACs, and device evaluation is most of each time point. Not in `make test` yet.
- The DACs load the channel: G with the three DACs attached is 51.4 mV/fC at tt against 59.5 mV/fC (charge_response,
  no DACs). Not traced (DAC output capacitance on AN, or the global DAC's current moving AP's operating point).
