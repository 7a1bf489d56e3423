# Verilog-A model of the channel (issue 9, hand-over views)

`views/channel.va` is a behavioural model of the whole channel with the pins of `xschem/channel.sym`:
IN CAL IREF RF25 S0 S1 S2 AP AN DOUT VDD VSS (module `beamtrim_channel`). It is compiled by OpenVAF into an
OSDI library that ngspice 45 loads at run time. Its measured parameters (between the `BEGIN/END measured
parameters` markers) are written by `views/va_params.tcl` from the transistor-level channel's results at
tt/27/1.80, each line citing its bench and quantity; the other parameters are structural. The model is held
against the transistor level by `tests/test_va_model.tcl` (below).

## Compile and run

    tclsh views/build_va.tcl            # openvaf -> build/views/channel.osdi, then an ngspice op loads it
    tclsh views/build_va.tcl -force     # recompile even when the .osdi is newer than the source
    tclsh views/va_params.tcl           # measured parameters from the transistor-level results (below)
    tclsh tests/test_va_model.tcl       # compile, sources, model vs transistor, planted faults, own bench

ngspice loads an OSDI library with the `osdi` command; inside a netlist it must be `pre_osdi` in a `.control`
block so the device type exists before the netlist is parsed (a relative path resolves against the netlist).
Instances start with `N`, the `.model` type is the module name:

    .control
    pre_osdi /abs/path/build/views/channel.osdi
    .endc
    .model chmod beamtrim_channel gain=60e-3
    N1 in cal iref rf25 s0 s1 s2 ap an dout vdd vss chmod

The bench `xschem/benches/tb_va_model.sch` instantiates the ordinary `channel.sym` with the instance attributes
`schematic=channel_va` and `spice_sym_def=".subckt channel_va ... N1 ... chmod .ends"` (xschem 3.4.7 honours an
instance `spice_sym_def` only together with `schematic=`; without it the transistor-level subcircuit is used). A
second code block writes the `pre_osdi` line with `tcleval(...)` so the path is absolute and the netlist works
wherever it is written. It runs through the project runner unchanged (the runner's `.lib`, spinit `.spiceinit`
and `.param` overrides are harmless): the test writes a one-row registry in build/tests/va_model/ and calls
`tclsh sim/run.tcl -registry build/tests/va_model/benches_va.tsv -bench va_model -corner tt -temp 27 -vdd 1.80`.
Internal nodes are vectors named `n.xch.n1#disc_in` etc. The same code block also writes, at netlist time, one
`.param vamodel_<p>=<default>` per parameter of channel.va and the `.model chmod beamtrim_channel <p>={vamodel_<p>}`
line (views/va_model_lines.tcl), so no bench holds a copy of a model figure and any parameter can be overridden
with the runner's `-param vamodel_gain=62e-3,...`.

## Equations

Input and calibration: `I(CAL,IN) = cinj d/dt V(CAL,IN)` (cinj measured, about 48 fF against the drawn 52 fF), IN is a virtual ground `vin0` behind `rin`;
the signal is the current leaving the input, `isig = (vin0 - V(IN))/rin` (a negative step on CAL or a leakage
sink give a positive pulse; leakage is removed by the baseline restorer).

Shaper, every stage an internal node with a `ddt` pole (1-ohm normalised KCL equations), so any input current works:

| node | equation | role |
|---|---|---|
| p | tau_b dp/dt + p = (tau_b/cnorm)(isig + i_par) | preamp: 1 fC -> 1 mV, baseline restored with tau_b = 1 us |
| y | tau dy/dt + y = tau d(p + v_ser)/dt | CR differentiator |
| z1, z2, z3 | tau dzk/dt + zk = z(k-1) | RC^3 |
| disc_in | disc_in = K z3 | gain |

tau = tp(code)/3 (a CR-RC^3 peaks at 3 tau), tp(code) from the table tp0..tp7 (S2 S1 S0 binary), times
`tp25_scale` when RF25 is high. K = G cnorm / (a3 (1 - 1.575 tau/tau_b)), a3 = 27 e^-3/6 = 0.2240 (peak of
x^3 e^-x/3!); 1.575 tau/tau_b = (1 - 13 e^-3)/a3 tau/tau_b is the first-order loss of peak to the baseline
restorer (0.3 % at 9 ns). G = gain x gr(code), times g25_ratio when RF25 is high. Logic inputs are decoded with a 50 mV wide
tanh around VDD/2 so a code step inside a transient stays smooth.

Threshold: AP and AN are Thevenin sources vcm +- (vrest + disc_in)/2 behind kth_ap, kth_an (mV/uA = kOhm). Sinking
I from AP lowers V(AP) and raises the threshold by kth_ap*I referred to disc_in; sinking from AN lowers it:
V(AP,AN) = vrest + disc_in - kth_ap I_AP + kth_an I_AN (vrest: the booster's rest level, measured). Benches that measure v(ap)-v(an) on the transistor channel
(tb_charge_response, tb_time_walk) see the same quantity here.

Discriminator: u = V(AP,AN) - voff. Integrate-and-fire stage c1 (0 at rest, fires at 1):
dc1/dt = u+/walk_k (1 - c1/2) - (u-/walk_k + 1/t_rst) c1, so a step overdrive V fires after 2 ln2 walk_k/V; this
is the overdrive-dependent delay on top of the shape's own walk. Then tau_d dc2/dt + c2 = tanh(10(c1 - 1)) (fixed
delay), DOUT = VDD/2 (1 + tanh(gd c2)) through rout (pull-up current from VDD, pull-down into VSS). A slow ramp
fires at u = 2 walk_k/t_rst (where the charging equals the reset), which voff takes off the measured trip level.

Supply: a constant idd from VDD to VSS. IREF: resistor r_iref (10 uA -> 0.6 V). Logic pins: 1 GOhm to VSS.

Noise (.noise only; OSDI noise sources do not act in .tran): series white and 1/f voltage `v_ser` added to p,
parallel white current `i_par` added to isig, each through a 1-ohm internal node. One-sided PSDs, per unit
normalisation (1 fC <-> 1 mV on p):
ENC_Q^2 = S_v/(64 tau) (cnorm/a3)^2 (series white, int x^2/(1+x^2)^4 = pi/32), Kf/6 (cnorm/a3)^2 (1/f,
int x/(1+x^2)^4 = 1/6), S_i tau (5/64)/a3^2 (parallel, int 1/(1+x^2)^4 = 5 pi/32). The three are sized so that
at tp_enc the ENC is enc_e with shares 1 - frac_1f - frac_par, frac_1f, frac_par; at another code
ENC^2 = enc_e^2 [(1-f1-fp) tp_enc/tp + f1 + fp tp/tp_enc]. The ENC is input-referred and independent of Cdet and
of RF25 (a real channel's series term scales with Cdet, its parallel term with 1/Rf: not modelled).

## Parameters: where each figure comes from

    tclsh views/va_params.tcl            # derive, write the block in channel.va, recompile, fit walk_k
    tclsh views/va_params.tcl -write 0   # print the table only

It takes the transistor figures at tt/27/1.80 from build/results/B.schematic.tsv when that file is newer than
every channel schematic, the bench and sim/op_checked.ngs, else from build/views/tt/ (runs the runner at tt
when those are missing or stale). Nothing is typed in: a schematic change shows as a failing `params-measured`
test until the script is run and channel.va committed.

| parameter | from |
|---|---|
| gain | charge_response gain:leak0 (Rf 50 kOhm, code 2, no leakage; slope against the measured charge) |
| gr0..gr7 | peaking_codes peak_2fc:codeC / peak_2fc:code2 (gain per filter code relative to code 2) |
| g25_ratio | charge_response gain_rf25k:leak0 / gain:leak0 |
| tp0..tp7 | peaking_codes peaking_time:codeC |
| cinj | 52 fF x peak_2fc:code2 / (2 fC x gain): the charge the channel takes from a nominal 2 fC step |
| kth_ap, kth_an | views/tb_threshold.sch: least-squares slope of v(ap)-v(an) against 0..127.5 uA sunk from AP / AN (k = 0..255 LSB of 0.5 uA) |
| vrest, vcm | views/tb_threshold.sch: v(ap)-v(an) and the mean of AP, AN at rest |
| voff | views/tb_threshold.sch trip level (slow ramp through DOUT's switching) less the model's static overdrive 2 walk_k/t_rst |
| walk_k | fitted (secant on log walk_k, 1e-15..1e-10 V s): the model twin of tb_time_walk gives the transistor's time walk; when the pulse shape alone already walks more, the floor is kept and the residual reported |
| idd | supply_op supply_current less the 10 uA IREF |
| enc_e, frac_1f, frac_par | enc_noise enc_vs_code:code0..7 at the measured peaking times (2 uA, Rf 50 kOhm): least squares ENC^2 = a/tp + b + c tp (a term fitted negative is dropped), ENC at 8 ns and the shares of b (1/f) and c (parallel) |
| tp25_scale, tau_b, cnorm, vin0, rin, t_rst, tau_d, gd, rout, r_iref, rlogic, tp_enc | structural, not measured (no bench reports them) |

Values at 375e324 (tt/27/1.80, regenerated after the charge benches changed to a current pulse out of IN,
doc/channel_status.md item 10; channel.va holds the current figures, refitted at 0cc30cf, and this paragraph is not
regenerated): gain 53.09 mV/fC (59.50 at fa15da7, with the charge of the CAL step), gain per code 1.332 .. 0.634 of
code 2, Rf 25 k ratio 0.741, peaking 4.973 .. 8.990 ns, cinj 54.2 fF (52 fF x the peaking bench's 2 fC peak /
(2 fC x gain): the CAL steps of the peaking and walk benches put about 1.04 to 1.06 times their nominal charge into
IN), kth 4.792 / 4.674 mV/uA, rest level 34.9 mV, trip level -0.09 mV, supply 2.920 mA + IREF, ENC 759.4 e- at
8 ns with frac_1f 0 and frac_par 0.712 (the ENC bench's full form: its CI form has codes 4 and 5 only), t_rst 3 ns,
walk_k 4.43e-12 V s (model walk 3.590 against 3.586 ns).

Why t_rst is 3 ns: with the current-pulse gain and t_rst = 1 ns the comparator could not reach the transistor's
walk: a scan of walk_k from 1e-15 to 1e-10 V s gave 3.03 to at most 3.33 ns against 3.586 ns, because with
t_rst = 1 ns a larger walk_k delays the 11 fC pulse as much as the 1.2 fC one. With t_rst = 3 ns the scan gives
3.42 / 3.76 ns at walk_k 2e-12 / 8e-12 (measured at f8605d9).

## Model against transistor level (tests/test_va_model.tcl)

The same benches run on both views: tb_charge_response, tb_peaking_codes, tb_time_walk and views/tb_threshold.sch.
`vap::va_variant` writes each bench's model twin into build/views/va/: the channel instance netlisted as the OSDI
device (`schematic=channel_va` + `spice_sym_def`, as tb_va_model.sch), a code block with `pre_osdi` and one
`.param vamodel_<p>` per channel.va parameter (so a run overrides any with `-param`), and `source op_checked.ngs`
replaced by `op` (op_checked probes transistor nodes). The runner runs them as view schematic with the marker
`-param vamodel_twin=1` (own work folders); sim/derive.tcl reduces both. Tolerances and what was measured
(tests/test_va_model.tcl at tt/27/1.80; measured at f8605d9, the peak and peaking-time rows at fa15da7):

| figure | tolerance | transistor | model |
|---|---|---|---|
| gain, Rf 50 k / 25 k | 3 % | 53.09 / 39.34 mV/fC (current-pulse bench; 59.50 / 44.04 with the CAL-step charge at fa15da7) | 53.18 / 39.41 (+0.17 %) |
| peak for a nominal 2 fC, codes 0..7 | 3 % | 147.4 .. 70.17 mV | within 0.08 % |
| peaking time, codes 0..7 | 2 % | 4.973 .. 8.990 ns | +1.04 .. +0.32 % (rin Cdet and the 0.5 ns edge) |
| time walk 1.2..11 fC | 0.25 ns | 3.586 ns | 3.590 ns (t_rst 3 ns, walk_k 4.43e-12) |
| threshold per DAC code, Q(k) = (trip - v(ap)-v(an) at k) / gain, AP and AN, k 0..255 | max(0.1 fC, 3 %) | -11.88 .. 10.85 fC | within 0.037 fC |

The gain with 2 uA leakage is not modelled (the model's gain does not depend on the leakage; on the earlier preamp
of 26bd6a1 the transistor gave 61.41 against 58.89 mV/fC without leakage); the leakage only enters the model's
noise. The table of the last run is build/views/va_compare.tsv (the datasheet shows it).

Planted faults (tests/cases/va_fault_*.dict): the model twin with gain x1.06 fails gain, Rf 25 k gain and the peak
per code while peaking and walk pass; with kth_ap x1.1 and tp3 x1.1 it fails peaking code 3 and the AP threshold at
k 128, 255 while gain, the other codes and AN pass.

## Test (tests/test_va_model.tcl)

Compiles (forced) and loads; a model with a syntax error and a non-OSDI file are refused with one line;
`params-measured`: the measured block equals what views/va_params.tcl derives from the current transistor
results (relative 1e-4; the ENC parameters only when build/results/enc_noise is current, `params-enc`); the model
against the transistor level and the planted faults (above); the model's own bench tb_va_model.sch (internal node
disc_in, .noise): gain per code and Rf within 3 % of gain x gr and g25_ratio, peaking per code within 5 %,
threshold shift per uA within 3 % of kth_ap/kth_an, ENC per code within 3 % of the closed form, supply within
1 %, a 1 fC threshold (rest level plus the code-2 gain) not fired by 0.9 fC and fired by 1.2 fC (nominal
charges), delays falling with charge; and its netlist declares every channel.va parameter at its default.

Run time (8 cores shared by three workers, BEAMTRIM_JOBS=2; measured at fa15da7): 59 .. 63 s with the transistor
figures current (model twins 22 s, own bench 15 s, compile and the rest); 143 s without make sim's figures in
build/results (after tests/test_cace.tcl has run charge_response, peaking_codes and supply_op at tt into the shared
build/views/tt: this test adds time_walk and tb_threshold).
