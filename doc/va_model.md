# Verilog-A model of the channel (issue 9, hand-over views)

`views/channel.va` is a behavioural model of the whole channel with the pins of `xschem/channel.sym`:
IN CAL IREF RF25 S0 S1 S2 AP AN DOUT VDD VSS (module `beamtrim_channel`). It is compiled by OpenVAF into an
OSDI library that ngspice 45 loads at run time. **Every parameter default is a placeholder** (source given in a
comment beside it); the lead fills them from the transistor-level channel. The model-vs-transistor comparison of
issue 9 is not part of this step.

## Compile and run

    tclsh views/build_va.tcl            # openvaf -> build/views/channel.osdi, then an ngspice op loads it
    tclsh views/build_va.tcl -force     # recompile even when the .osdi is newer than the source
    tclsh tests/test_va_model.tcl       # compile + bench + self-consistency checks + planted faults (~29 s)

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
Internal nodes are vectors named `n.xch.n1#disc_in` etc. Parameters the bench exposes as `.param vamodel_*`
(gain, kth_ap, kth_an, voff, walk_k, enc_e) can be overridden with the runner's `-param vamodel_gain=66e-3,...`.

## Equations

Input and calibration: `I(CAL,IN) = cinj d/dt V(CAL,IN)` (52 fF), IN is a virtual ground `vin0` behind `rin`;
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
restorer (0.3 % at 9 ns). G = gain, times g25_ratio when RF25 is high. Logic inputs are decoded with a 50 mV wide
tanh around VDD/2 so a code step inside a transient stays smooth.

Threshold: AP and AN are Thevenin sources vcm +- disc_in/2 behind kth_ap, kth_an (mV/uA = kOhm). Sinking I from AP
lowers V(AP) and raises the threshold by kth_ap*I referred to disc_in; sinking from AN lowers it:
V(AP,AN) = disc_in - kth_ap I_AP + kth_an I_AN. Benches that measure v(ap)-v(an) on the transistor channel
(tb_charge_response, tb_time_walk) see the same quantity here.

Discriminator: u = V(AP,AN) - voff. Integrate-and-fire stage c1 (0 at rest, fires at 1):
dc1/dt = u+/walk_k (1 - c1/2) - (u-/walk_k + 1/t_rst) c1, so a step overdrive V fires after 2 ln2 walk_k/V; this
is the overdrive-dependent delay on top of the shape's own walk. Then tau_d dc2/dt + c2 = tanh(10(c1 - 1)) (fixed
delay), DOUT = VDD/2 (1 + tanh(gd c2)) through rout (pull-up current from VDD, pull-down into VSS). walk_k also
raises the effective threshold for short pulses: at 2.5e-12 V s a 1.1 fC pulse does not fire a 1 fC threshold
(2.0e-12 fires it, walk 3.34 ns).

Supply: a constant idd from VDD to VSS. IREF: resistor r_iref (10 uA -> 0.6 V). Logic pins: 1 GOhm to VSS.

Noise (.noise only; OSDI noise sources do not act in .tran): series white and 1/f voltage `v_ser` added to p,
parallel white current `i_par` added to isig, each through a 1-ohm internal node. One-sided PSDs, per unit
normalisation (1 fC <-> 1 mV on p):
ENC_Q^2 = S_v/(64 tau) (cnorm/a3)^2 (series white, int x^2/(1+x^2)^4 = pi/32), Kf/6 (cnorm/a3)^2 (1/f,
int x/(1+x^2)^4 = 1/6), S_i tau (5/64)/a3^2 (parallel, int 1/(1+x^2)^4 = 5 pi/32). The three are sized so that
at tp_enc the ENC is enc_e with shares 1 - frac_1f - frac_par, frac_1f, frac_par; at another code
ENC^2 = enc_e^2 [(1-f1-fp) tp_enc/tp + f1 + fp tp/tp_enc]. The ENC is input-referred and independent of Cdet and
of RF25 (a real channel's series term scales with Cdet, its parallel term with 1/Rf: not modelled).

## Parameters (defaults are placeholders)

| parameter | default | source of the figure |
|---|---|---|
| gain | 60e-3 V/fC | doc/channel_status.md 61.4 mV/fC tt (intermediate sizing), rounded; brief 50..70 |
| g25_ratio, tp25_scale | 0.5, 1.0 | ideal transimpedance halves with Rf 25 kOhm |
| tp0..tp7 | 5.0 .. 9.0 ns, equal steps | brief code table |
| tau_b | 1 us | leakage loop "far above the 8 ns shaping" (hand analysis) |
| vin0, rin | 0.6 V, 10 Ohm | op_vin of the benches; rin*5 pF = 50 ps |
| cinj | 52 fF | channel.sch calibration capacitor |
| kth_ap, kth_an, vcm | 9 mV/uA, 9 mV/uA, 0.9 V | booster load xhigh_po 3.2/0.69 um ~ 9.3 kOhm |
| voff | 0 | discriminator offset |
| walk_k, t_rst, tau_d, gd, rout | 2.5e-12 V s, 1 ns, 0.5 ns, 20, 1 kOhm | tuned to walk ~3.5 ns (3.59 ns tt transistor level) |
| idd | 2.8 mA | doc/channel_status.md 2.79 mA tt |
| enc_e, tp_enc, frac_1f, frac_par | 690 e-, 8 ns, 0.1, 0.35 | hand analysis 690 e- at 8 ns, parallel 459 of 690 |

## Bench output and figures seen (tt/27/1.80 through the runner, defaults)

RESULT lines: supply_current, thr_shift_ap, thr_shift_an (mV per uA sunk, referred to disc_in),
inj_amp/inj_q/peaking_time_q per rf, code and charge, gain:rfR:codeC (least-squares slope of the peak at
disc_in against the charge integrated from i(vcal)), peaking_time:rfR:codeC (2 fC, middle of the step to the
peak, the tb_peaking_codes convention), ith_1fc, disc_fired:q0.9/1.1/1.2, walk_delay:qQ (1.2..11 fC, middle of
the step to DOUT = VDD/2), time_walk, noise_rms:codeC and enc:codeC (.noise at v(ap,an), 1 kHz..10 GHz).

| figure | seen | model parameter |
|---|---|---|
| gain, Rf 50 kOhm, codes 0..7 | 60.03 .. 60.21 mV/fC | 60 |
| gain, Rf 25 kOhm | 30.01 .. 30.10 mV/fC | 30 |
| peaking time, codes 0..7 | 5.047, 5.616, 6.185, 6.754, 7.322, 7.891, 8.459, 9.027 ns | 5.000 .. 9.000 (+0.3..0.9 %: rin Cdet and the 0.5 ns edge) |
| threshold shift AP / AN | +9.00 / -9.00 mV/uA | 9 / 9 |
| 1 fC threshold current on AP | 6.67 uA | |
| fires at 0.9 / 1.1 / 1.2 fC (1 fC threshold) | 0 / 0 / 1 | |
| delay 1.2, 1.5, 2, 3, 5, 8, 11 fC | 5.22, 4.20, 3.49, 2.85, 2.31, 1.96, 1.77 ns | |
| time walk 1.2..11 fC | 3.45 ns | ~3.5 |
| ENC codes 0..7 | 756, 735, 719, 707, 696, 691, 687, 684 e- | closed form 755.5 .. 683 (within 0.3 %) |
| supply current | 2.81 mA (2.8 mA + 10 uA IREF) | 2.8 |

Walk with other discriminator settings (seen while tuning): walk_k 2e-12: 3.34 ns (1.1 fC fires);
3e-12: 3.58 ns; 5e-12: 4.44 ns. The pulse shape alone (an instantaneous comparator) gives about 2.8 ns at code 1.

## Test (tests/test_va_model.tcl)

Compiles (forced) and loads; a model with a syntax error and a non-OSDI file are refused with one line; the bench's
vamodel_* defaults equal the .va defaults (read from the source, so the checks follow the lead's figures); one
nominal run: gain per code and Rf within 3 %, peaking per code within 5 %, threshold shift per uA on AP and AN
within 3 %, ENC per code within 3 % of the closed form, supply within 1 %, 0.9 fC silent / 1.2 fC fires, delays
falling with charge and walk within 0.5 ns of 3.5 ns. Planted fault: a run with vamodel_gain=66e-3 and
vamodel_kth_ap=10 fails all 16 gain checks and the AP threshold check, while AN and peaking still pass.
Run time about 29 s (two bench runs of ~15 s each, of which 3 s is the kit load the runner adds).
