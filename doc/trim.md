# Threshold trim (issue 5): how the DACs set the threshold, and the 30-run trim Monte Carlo

Files: xschem/benches/tb_trim_mc.sch (bench), sim/trim.tcl (search and Monte Carlo driver), sim/derive_trim.tcl
(figures, table, histograms), sim/benches_trim.tsv (registry line), tests/test_trim.tcl, tests/cases/trim_spec.tsv.
Run: `tclsh sim/trim.tcl -set ci -runs 30` (or `-corner ss -temp -40 -vdd 1.71`; `-leak 0` for 0 uA only), then
`make check`. Results go to build/results/trim_mc.schematic.tsv in the runner's columns, the table to
build/trim/trim_table.md, histograms to build/plots/trim_hist_<corner>_<temp>_<vdd>.png.

## Where the DAC currents act

The discriminator compares v(ap) and v(an), the booster outputs. Each booster output hangs on a res_xhigh_po
load to VDD, so a current sunk from AP or AN moves that node down by I x R. Measured probe slope (current into AP
-> v(ap)-v(an)): about 4.7 kOhm at tt/27 C (2.34 mV per 0.5 uA step of the global DAC, nominal channel; measured at
5c3a919).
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
about 38 mV at the discriminator (tt_mm op, 15 draws; measured at 54228d3), about 0.7 fC, i.e. +-2.8 fC; 255 LSB at
0.018 fC is +-4.6 fC linear (hand analysis: sigma 0.575 fC, LSB 0.018 fC). Before the resize sigma was 2.1 to 2.3 fC
and the booster sat 186 mV off at rest; the trim DACs then ran at 4 uA and still reached only 3.4 to 3.6 sigma,
because the global DAC's standing 50 uA and the trim pulled the lower booster output to 0.6 V (results of that state
in git history, doc/trim.md at 5c3a919).

## Method (sim/trim.tcl)

- One ngspice per corner part (`-split 2`: runs 0-14 and 15-29 in two workers; the second makes and skips the
  first 15 draws) loaded once on the *_mm deck (`runner::session_open`). `setseed 1`, then per run one `reset`
  (the next mismatch draw) and nothing but `alter` until the next run.
- The run's state: ngspice's Newton op (`.option itl1=400` in the bench: direct iteration converges in about 175
  iterations, the default limit of 100 sent every op to gmin stepping, 1800 iterations), checked physical; where it
  is not (at ff/85 C/1.89 V the direct iteration can end with the preamp output at VDD), gmin stepping (itl1 50);
  failing that too (ff_mm draw 0: AN at 2 mV), a 40 us transient from zero (uic, 5 ns steps) in which the search
  then goes on (a second transient would take its op by Newton again and can land on the same state). 40 us, not
  12: at ff/85 C the leakage loop's hold node settles with a 3.6 us time constant (below). Every op the flow takes
  is checked not to be ngspice's transient op (`no_optran`, below). Then one transient with 20 ns maximum steps,
  paused and resumed (`stop when time > t`, `resume`) around every `alter`. After a code change v(ap)-v(an) settles
  with a tail of about 230 ns; a code is held until one 50 ns change is below 30 uV, or until the geometric estimate
  of the rest of the tail (from the last two changes) is below 0.4 mV and is added. The settled state of every run
  is checked (op_vin); trim_start_newton records which start the run had (1: an op, 0: the transient from zero).
- Binary search of k in -255..255: Q(-255), Q(255) first (the run's reach, and whether the target is inside it);
  then a bracket of +-4 codes around the code the ends predict by linear interpolation, doubled outwards until it
  holds the target, and halved until hi = lo + 1; final code = the closer of the two. Seven steps where the
  prediction holds (tests/test_trim.tcl also plants a bent trim whose prediction is 37 codes off). Back at k = 0 the
  settled D must equal the first one to 0.5 mV (same mismatch draw through the whole search; the guard is shown
  failing on a real session in tests/test_trim.tcl). Vtrip is measured before the search and again at the final
  code by a slow ramp (0.01 mV/ns, +-8 mV about the expected trip, widened if DOUT does not cross) of the bench
  probe current IPRB into AP: resolution 0.2 mV, 0.004 fC.
- A run that is not trimmed is never dropped from a row. Its error after trim above one trim LSB (untrimmable), a
  search that failed (`trim_failed`: no settled state, no trip found, a guard tripped), or no row of it at all
  (missing) each make a case of the gated rows whose value is a word: `trim_residual_rms:run<R>:leak<L>` is
  `untrimmable`, `failed` or `missing`, and `trim_range_sigma:run<R>:leak<L>` is `failed` or `missing` (its figure
  lacks that run's range and threshold). make check fails a row on a value that is not a number and names the run
  in its note ("not a number: trim_residual_rms:run29:leak0 'failed'"). `trim_untrimmable` counts them all. An
  rms inside 0.05 fC over 30 runs can hide one run 0.2 fC off; tests/test_trim.tcl plants that run, a failed run
  and a missing one.
- G is measured once per corner on the nominal channel (fine transient, 0.5 ns steps) from its op, which is checked
  equal to the search transient's settled state.
- Detector leakage (issue 17, item 5; `-leak`, default `0 2` uA): the bench's ILEAK (DC current out of the input
  node, as in tb_charge_response) is set by `alter`. Each mismatch draw is trimmed at 0 uA and then at 2 uA, the
  same draw (no reset between), each from its own op. The global code of a corner is found at 0 uA (the tile's code:
  the per-channel trim has to absorb a channel's leakage); G is measured at each leakage. Every figure carries its
  leakage in its name (`trim_q_untrim:leak2`, `trim_residual_rms:leak0`, ...); make check holds a row by the worse.
  Guard: in every draw the untrimmed resting v(ap)-v(an) at 2 uA must lie more than 10 mV (5 mV per uA) above the
  0 uA one (`trim_leak_shift:leak2`, V), else the job stops ("leakage 2 uA not applied"). Nominal channel, global
  code 0, Rf 50 kOhm (measured at 6355396): +37.3 mV at tt/27 C/1.80 V, +240.0 mV at ss/-40 C/1.71 V, +25.9 mV at
  ff/85 C/1.89 V (AN moves, AP does not). tests/test_trim.tcl (leak-applied) takes the resting level at 0 and 2 uA
  on the trim bench at tt (the session started without the bench's start-up check) and plants the alter left out:
  refused.

## Leakage: 0 and 2 uA (short form at tt, seed 1, 5 draws)

`taskset -c 6 tclsh sim/trim.tcl -corner tt -temp 27 -vdd 1.80 -runs 5 -jobs 1 -split 1` at 6355396 (one core, load
about 2). Global code 38 (at 0 uA), G 51.38 mV/fC at 0 uA and 51.61 mV/fC at 2 uA; global step 151 s (75 s of it the
session's start-up check), 506.7 s for the 5 draws at both leakages (101 s per draw).

| corner | leakage (uA) | runs | mean (fC) | sigma (fC) | trim range (fC) | range/sigma | residual rms (fC) | untrimmable | shift from 0 uA (mV) | ms/step | s/run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt/27/1.80 | 0 | 5 | 0.994 | 0.436 | -3.58 .. 5.45 | 10.22 | 0.0057 | 0 | - | 1697 | 58.7 |
| tt/27/1.80 | 2 | 5 | 0.273 | 0.419 | -3.56 .. 5.31 | 9.15 | 0.0084 | 0 | +37.1 | 1964 | 40.4 |

The 2 uA leakage lowers every draw's untrimmed threshold by 0.69 to 0.75 fC (resting level +36.0 to +38.4 mV per
draw) and the trim codes move up by 36 to 41 (-5 -> 33, 26 -> 62, -30 -> 11, 21 -> 62, -12 -> 28); all ten
searches end within 0.015 fC of the target. Range/sigma is high here because 5 draws give sigma 0.43 fC against
0.81 fC from 30. At 2 uA the range about the mean keeps 3.8 fC below it (mean 0.27, reach down to -3.56 fC): at tt
the leakage costs 0.7 fC of the 4.6 fC upward reach. At ss/-40 C the nominal shift (+240 mV, 4.6 fC at
51.84 mV/fC) is more than the room below the 0 uA mean (30 runs: mean 0.84 fC, range -3.49 .. 5.37 fC): the 2 uA
mean would lie near -3.8 fC, below the range. Measured, 3 draws (`-corner ss -temp -40 -vdd 1.71 -runs 3` at
3140cf4, 480 s; global code 34, G 51.84 / 54.90 mV/fC at 0 / 2 uA):

| corner | leakage (uA) | runs | mean (fC) | sigma (fC) | trim range (fC) | range/sigma | residual rms (fC) | untrimmable | shift from 0 uA (mV) | ms/step | s/run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss/-40/1.71 (cold slow) | 0 | 3 | 0.981 | 0.625 | -3.90 .. 5.61 | 7.42 | 0.0043 | 0 | - | 1647 | 77.3 |
| ss/-40/1.71 (cold slow) | 2 | 2 | -3.107 | 0.239 | -3.62 .. 4.78 | 2.17 | 0.0601 | 2 | +240.3 | 2135 | 73.6 |

At 2 uA: draw 0 untrimmed -2.938 fC, code 213, trimmed 0.915 fC (0.085 fC short: the trim's step shrinks near the
top of its range); draw 1 failed ("discriminator did not flip within +-0.256 V of the expected trip point", counted
untrimmable); draw 2 untrimmed -3.276 fC, code 235, trimmed 1.007 fC. So at ss/-40 C the 2 uA case fails both rows
on 3 draws (range/sigma 2.17 < 4, residual 0.060 > 0.05 fC): the per-channel trim cannot absorb 2 uA there.

## Results (schematic, seed 1, 30 runs per corner; after the leakage amplifier resize, 54228d3)

`tclsh sim/trim.tcl -set ci -runs 30 -jobs 3`, corners split in two workers each, then
`tclsh sim/trim.tcl -merge 1 -reuse 1 -set ci`. Threshold target 1.0 fC; global code 38 (tt), 34 (ss/-40 C).

| corner | runs | mean (fC) | sigma (fC) | trim range (fC) | range/sigma | residual rms (fC) | untrimmable | ms/step | s/run |
|---|---|---|---|---|---|---|---|---|---|
| ss/-40/1.71 (cold slow) | 30 | 0.840 | 0.850 | -3.49 .. 5.37 | 5.09 | 0.0053 | 0 | 3088 | 91.6 |
| tt/27/1.80 | 30 | 0.859 | 0.808 | -3.33 .. 5.21 | 5.19 | 0.0052 | 0 | 3051 | 93.0 |
| ff/85/1.89 | 30 | 0.851 | 0.691 | -2.61 .. 4.46 | 5.00 | 0.0160 | 1 | 2565 | 142.4 |
| sf/27/1.80 | 29 | 0.853 | 0.817 | -3.31 .. 5.19 | 5.09 | 0.0055 | 1 | 2613 | 81.1 |
| fs/27/1.80 | 30 | 0.861 | 0.809 | -3.35 .. 5.24 | 5.21 | 0.0091 | 1 | 2601 | 118.3 |

tt and ss/-40 C: measured at 58a49d3, after e0312aa and bd23d4f (`-split 3 -jobs 3` per corner, load about 18; the
runs of 569f3c2, before those fixes, gave 0.0059 fC residual and 5.19 / 5.08 range/sigma, same means and sigmas).
ff, sf, fs: measured at 17489f3, after e0312aa and bd23d4f (load 22 to 26). The part files of all five corners are
merged in one build/trim/parts (`tclsh sim/trim.tcl -merge 1 -reuse 1 -set ci+skew`:
build/results/trim_mc.schematic.tsv, build/trim/trim_table.md, histograms build/plots/trim_hist_*.png). `make check`
(schematic view) at 58a49d3 read trim_residual_rms and trim_range_sigma PASS at all five corners, the extracted rows
missing (FAIL). That check kept a run that was not trimmed out of the rows; since c2e5f2e such a run fails them
(Method): on these results trim_residual_rms fails at ff (run 11), fs (run 11) and sf (run 10, failed), and
trim_range_sigma at sf (run 10); tt and ss/-40 C pass both. The ff, sf and fs runs came from `tclsh sim/trim.tcl
-set skew -runs 30 -jobs 2` and ff workers started from the command line (`-worker 1 -first N -runs M`, parts 0-14,
15-22, 23-29). Runs that failed in the first pass were run again alone with the fixed script, and their failed rows
were dropped before `-merge 1 -reuse 1`: ff 0 and 9, fs 17, 22 and 25, all stopped by the source stepping tried in
between, which was then dropped. Global codes 46 (ff), 39 (sf), 37 (fs). Gain with the three DACs attached: 53.09
(ff), 51.36 (sf), 51.40 (fs) mV/fC. Runs that started from the 40 us transient (Newton and gmin stepping both
non-physical): ff 0, 9, 22, 23, 27; fs 17, 22, 25; sf none.

Over the trimmed runs alone, range/sigma is 5.0 or more at every corner and the residual rms 0.016 fC or less; with
the runs that were not trimmed counted (since c2e5f2e) the rows fail where the paragraph above says. The runs not
trimmed:
- ff run 11 and fs run 11 (draw 11): the trip point measured again at the final code (113, 115) was 3.95 mV (ff)
  and 2.17 mV (fs) below the untrimmed one. The residuals are -0.082 and -0.041 fC, above one LSB (0.015 / 0.018 fC).
  sf draw 11 (code 117) moved 0.03 mV, and ff run 17 (code 103, lowest booster output 0.79 V) did not move either.
- sf run 10: stopped by the same-draw guard (1.0 mV, see Left).

make check at 569f3c2: dac_dnl, trim_residual_rms and trim_range_sigma PASS at tt and at the cold slow corner
ss/-40 C/1.71 V (schematic view). The cold slow corner's range about the mean is -4.32 / +4.53 fC, 5.1 sigma each
way. Gain G at the discriminator with the three DACs attached: 51.39 mV/fC (tt), 51.84 mV/fC (ss/-40 C).

**ff/85 C/1.89 V: why the global-code step did not settle (a flow defect, fixed in e0312aa).** The bench's start-up
`.control` sets `optran 0 0 0 5n 12u 0`, and in a kept-loaded session that setting stays in force until a `reset`
(finding 4). The workers reset before every run, but the nominal session of the global-code step never did. So its
"gmin stepping" (itl1 50, the fallback after the Newton op ends with the preamp output at VDD) was no gmin stepping
at all: optran's gminsteps 0 skipped it and ngspice took a 12 us transient from zero instead ("Note: Transient op
started" in the session output; 122 s). At ff/85 C that state has not settled. Nominal channel, global code 0:
compared with a 60 us transient continued from it, node by node over all 5582 vectors, only the leakage-compensation
loop and what follows it had moved by more than 1 mV: the loop's hold node xch.xpre.ea2 (on CSLOW) by +26.2 mV, the
preamp output by +8.3 mV (0.4952 -> 0.5035 V), outc by +9.3 mV, AN by -105 mV (the booster amplifies pout - VREF),
and DOUT flipped. Over the last 10 us of the 60 us, AN moved 0.07 uV. After a `reset` the fallback really is gmin
stepping (6 s), and its op matches that 60 us state to 0.1 uV in AP, AN and pout. So the op was not the transient's
stable state, and the slow node is ea2. Fix (e0312aa): the global-code step resets its session before its first op.
Every op the flow takes (the gain op, the gain transient's op, each search transient's op) is refused if ngspice
took it by its transient op (`no_optran`: "Transient op started" in the output). The one exception is global_code's
explicit 20 us transient-op fallback. The fault is planted in tests/test_trim.tcl (optran-guard): on a real session,
with an optran set and the direct iteration cut to one step, the op is refused; after a reset the same op passes. On
the channel itself (ff nominal, a copy of trim.tcl without the reset, measured at 17489f3), global_code stops at its
first op: "gain op: the operating point was ngspice's transient op" (93 s). ff nominal after the fix: op AP/AN
0.998766 / 0.958698 V, and the search transient continues from it unchanged (to 1 uV). Global code 46, gain
53.09 mV/fC, 169 s.

**The runs' transient start at ff (fixed, bd23d4f).** ff_mm draw 0 (seed 1): Newton ends with pout 1.14 V and
gmin stepping with AN at 2 mV, so the run fell back to the transient from zero, then 12 us long. That transient did
not settle: 50 ns changes of 584 .. 545 uV, a ratio of 0.986. A 60 us transient from zero of that draw (5 ns steps,
423 s) gives v(ap)-v(an) = -883, -434, -179, -97.4, -71.0, -58.6, -57.81, -57.76, -57.76 mV at 4, 8, 12, 16, 20,
30, 40, 50, 60 us. Over the same times ea2 is 30.0, 10.2, 3.4, 0.22, 0.015 mV short of its end value at 12, 16, 20,
30, 40 us: a tail of 3.6 us. Source stepping found the same state (as `op`, to 2 uV, 5 s), but as the search
transient's op (gminsteps 0) it stopped with "singular matrix: check node ap" (ff run 0; fs runs 17, 22, 25 in the
first pass), which is an error to the runner, so it was dropped. The transient from zero now runs 40 us (0.05 mV
from the 60 us state). Runs that start this way took 199 to 622 s, against 36 to 147 s for the others (Time).

**Extracted view (C-only netlists from build/pex; measured at d3e22ca and 8e3cd94): the trim runs but does not
trim.** The nominal channel's global codes were found (tt: code 10, G 35.5 mV/fC; ss/-40 C: code 33, G 36.3 mV/fC,
against 51.4 / 51.8 in the schematic: routing capacitance on AP/AN, doc/extraction.md). At d3e22ca every mismatch
run stopped at its Newton op with a singular matrix at xch.pex_xdisc_li_2614_12331: a local-interconnect piece of
the discriminator whose only element in the extracted netlist is C137, -1.99 fF to VSS (a negative capacitance, left
by the extraction's correction of Magic's double-counted coupling). The driver itself runs the extracted view
(`-view extracted`).

With those capacitor-only nodes dropped by pex.tcl (a96ba97), the extracted trim runs but does not trim (8e3cd94,
4 parts per corner, stopped before the 30 runs were done): 7 runs finished, residuals 0.002 to 0.28 fC (tt run 7:
code -11, 1.281 fC; ss runs 0, 1, 7, 8, 22: 1.187, 1.217, 0.924, 0.862, 1.063 fC), all counted untrimmable, and tt
run 1 was stopped by the same-draw guard: v(ap)-v(an) at k = 0 was 5.4 mV at the start and -38.8 mV when the search
came back. The extracted channel drifts during the search, i.e. it has a node much slower than the settle criterion
sees, the same slow state that left its benches' 12 us transient op unsettled (doc/extraction.md, "Before the AP/AN
layout work", item 1). Per run 180 to 950 s with eight workers. The extracted trim rows are therefore FAIL
(build/results/trim_mc.extracted.tsv).

The first 30 tt runs (569f3c2, superseded by the tt row of 58a49d3 above): three runs of the first pass failed on
defects of the bench, since fixed: run 2 (the transient fallback's second transient took Newton's op again, AN at
VDD) and runs 11 and 17 (DOUT's first sample above VDD/2 fell one step after the ramp's end). Those three draws were
run again alone with the fixed script (`-first N -runs 1`, the same seed: the worker makes and skips the earlier
draws), their failed rows removed from the part files and the new parts merged. Untrimmed thresholds of the reruns:
1.556, -1.176, -0.607 fC; trimmed 0.998, 1.006, 1.001 fC.

Histograms before / after trim: build/plots/trim_hist_tt_27_1.80.png, build/plots/trim_hist_ss_-40_1.71.png.

## Findings for the channel (from the first trim runs, 5c3a919; 2 and 3 are fixed by the leakage amplifier resize, 54228d3)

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
   another state than the op). Open: not yet in the shared toolchain facts.

## Time (8 shared cores at load 15 to 22; measured at 569f3c2 unless named)

The figures of this section were taken with ngspice's default of 2 threads a process (OMP_NUM_THREADS does not cap
it; the spiceinit's `set num_threads=1` does, since afc2939). With one thread a process, tt, 2 runs split over
2 workers on 2 cores (`taskset -c 3,4`, other cores busy; measured at 010f20e): global code 49 s, 958 to 1042 ms a
trim step, 20 to 27 s a run. At about 24 s a run the 90 runs of the CI corners would be about 36 core-minutes,
18 min on 2 cores before ff's transient starts; not measured at 30 runs.

Per trim step 3.6 to 3.7 s, per run 119 to 123 s (9 to 10 steps, two trip ramps, one Newton op), global code per
corner 660 to 1200 s; the 30-run trim at two corners took 51 min with three workers. At that load a core gives a
process about 0.4 of itself; unloaded, a run should take about 45 s, so 90 runs on two cores about 35 min.
At 5c3a919: 13 steps of 1.3 to 1.4 s and a 12 us transient per run (46 s unloaded), 23 min per corner on one core.
Not in `make test` yet for that reason.

ff, sf, fs (measured at 17489f3, load 22 to 26, at most three ngspice at a time on cores 2-7). Each ngspice got 0.81
to 0.84 of a core (ps cputime / elapsed, sampled twice). Wall times from the part files:

| corner | global code (s) | s/run mean (min .. max) | runs from the 40 us transient (s each) | sum of runs (s) | ms/step |
|---|---|---|---|---|---|
| ff/85/1.89 | 169 | 142 (36 .. 622) | 5 (199, 348, 384, 505, 622) | 4273 | 2565 |
| sf/27/1.80 | 457 | 81 (33 .. 147) | 0 | 2351 (29 runs) | 2613 |
| fs/27/1.80 | 455 | 118 (29 .. 477) | 3 (245, 407, 477) | 3548 | 2601 |

A 30-run corner therefore costs about 2 000 (sf) to 3 650 (ff) core-seconds, global code included (at 0.82 of a
core). Counting tt and ss like sf, the three CI corners come to roughly 7 500 to 8 500 core-seconds: about 65 to 70
min on 2 cores. That is 3.3 to 3.5 times a 20 min budget. ff alone is about 30 min on 2 cores, because its Newton
and gmin ops fail in 5 of 30 draws and each such run costs the 40 us transient. Within 20 min on 2 cores (about
2 400 core-seconds), 8 runs per CI corner fit, or tt alone at about 20 runs. Neither holds the 30-run spec rows,
so the 30-run trim stays outside `make test` (as `make trim`).

## Left

- fs run 11 (draw 11): the discriminator's trip point at the final code (115) was 2.17 mV below the one measured
  untrimmed. The search uses the untrimmed Vtrip throughout, so the residual is -0.041 fC. In every other sf/fs run
  the two Vtrip agree to 0.41 mV or better, and sf draw 11 (code 117) agrees to 0.03 mV. Not traced. A search that
  measured Vtrip again near the final code and re-picked from the D(k) it already has would remove it.
- sf run 10 (draw 10): the same-draw guard stopped it (v(ap)-v(an) at k = 0 was -45.43 mV at the start and
  -44.44 mV back after the search, 1.0 mV apart). Something in that draw drifts or settles slowly at sf; not traced.
- The extracted view: `tclsh sim/trim.tcl -set ci -view extracted` (runner::prepare with view extracted; own global
  codes, parts and table) runs but does not trim (Results, Extracted view); no complete 30-run set.
- Per-run gain: G is per corner; a per-run gain transient costs a second operating point per run.
- CI: about 65 to 70 min of two cores for 90 runs at the CI corners with 2 threads a process, about 18 min with
  one (Time, estimated from 2 runs); the channel with three dac8 cells is 1730 devices, 1635 of them in the
  DACs, and device evaluation is most of each time point. Not in `make test` yet.
- G with the three DACs attached (51.4 mV/fC at tt, the peak per charge of one 1 fC injection) is the same as the
  channel's own peak per charge without DACs (51.07 mV at 1.000 fC, charge_response q0 with the current-pulse
  charge, measured at f8605d9): the DACs do not load the channel measurably. The gap to the 59.5 mV/fC once reported
  was the charge measure of the old charge bench (doc/channel_status.md item 10); the gain row's 53.1 mV/fC is the
  1-2 fC slope.