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

## Results (schematic, seed 1; 17 of the 30 runs per corner done in this session, one of them failed)

Measured 2026-12-16 with `tclsh sim/trim.tcl -corner tt|ss ... -runs 30`, stopped after run 16 for time, then
`tclsh sim/trim.tcl -merge 1 -set ci`. Threshold target 1.0 fC; "untrimmable" counts the failed run (tt run 11:
no DOUT crossing in the trip ramp; ss run 11: no flip within +-0.32 V).

| corner | runs | mean (fC) | sigma (fC) | trim range (fC) | range/sigma | residual rms (fC) | untrimmable | ms/step | s/run |
|---|---|---|---|---|---|---|---|---|---|
| ss/-40/1.71 (cold slow) | 16 | 0.961 | 2.332 | -9.12 .. 8.86 | 3.39 | 0.0142 | 1 | 1333 | 45.9 |
| tt/27/1.80 | 16 | 1.002 | 2.065 | -8.39 .. 8.41 | 3.58 | 0.0115 | 1 | 1396 | 46.5 |

make check: trim_residual_rms PASS at tt (0.0115 fC) and ss/-40 C (0.0142 fC); trim_range_sigma FAIL at tt (3.59)
and ss/-40 C (3.39): the sigma of the untrimmed threshold is 2.1 / 2.3 fC, and the trim reaches only 7.4 to 7.9 fC
on the worst run although its linear range is +-11.5 fC, because the sinking side leaves its headroom (lowest
booster output in a trimmed run 0.60 V at tt, 0.92 V at ss; trim_vlow_trim). ff, sf, fs: not run (missing).

Cold slow corner (ss/-40 C/1.71 V) listed explicitly: see its row. Histograms before / after trim:
build/plots/trim_hist_tt_27_1.80.png, build/plots/trim_hist_ss_-40_1.71.png.

## Findings for the channel (not changed here: xschem/channel.sch and dac8.sch are not mine)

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

## Time (measured, machine shared with other workers)

Per trim step (alter, hold until settled, read): 1.33 s (ss) and 1.40 s (tt) mean; per run (12 us settle from
zero, 13 steps, two trip ramps): 46 s; a 30-run trim at one corner is therefore about 23 min on one core (the
model load, 17 s, is paid once per corner). Per-step and per-run times are rows trim_step_ms / trim_run_s.

## Left

- ff/85 C/1.89 V (the third CI corner) and the skew corners sf, fs: not run in this session (time); the driver
  runs them unchanged (`-set ci+skew`).
- Per-run gain: G is per corner; a per-run gain transient costs a second operating point per run.
- The extracted view (after layout) with the same driver (`-view extracted` once the extracted netlist exists).
- CI short form: 30 runs at 3 CI corners take about 3 x 30 x 50 s = 75 min of one core here; it does not fit a few
  minutes of CI. Options in the report.
