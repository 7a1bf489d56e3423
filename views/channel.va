// Beam-Trim channel: behavioural Verilog-A model (issue 9, hand-over views).
//
// Pins mirror xschem/channel.sym: IN CAL IREF RF25 S0 S1 S2 AP AN DOUT VDD VSS.
// Compile: openvaf views/channel.va -o build/views/channel.osdi   (or: tclsh views/build_va.tcl)
// Use in ngspice:  pre_osdi channel.osdi  (in .control),  .model chmod beamtrim_channel,
//                  N1 in cal iref rf25 s0 s1 s2 ap an dout vdd vss chmod
//
// Signal chain (all internal nodes are real state variables, so any input current works):
//   isig  = (vin0 - V(IN)) / rin                     current leaving the input (the detector/CAL side)
//   p     : tau_b dp/dt + p = (tau_b/cnorm) (isig + i_par)    preamp: integrates charge, 1 fC -> 1 mV,
//                                                   baseline restored with tau_b (leakage loop)
//   y     : tau dy/dt + y = tau d(p + v_ser)/dt     CR differentiator (v_ser: series noise, white + 1/f)
//   z1..3 : tau dzk/dt + zk = z(k-1)                three RC integrators
//   disc_in = K z3,  K = G cnorm / (a3 (1 - 1.575 tau/tau_b)),  a3 = 27 e^-3 / 6 (peak of x^3 e^-x / 3!)
//   tau = tp(code) / 3 (peak of CR-RC^3 at 3 tau), G = gain or gain*g25_ratio when RF25 is high.
// Threshold: AP and AN are the booster outputs; each is a Thevenin source vcm +- (vrest + disc_in)/2 behind
//   rth_ap = kth_ap (mV/uA == kOhm) and rth_an. A current sunk from AP lowers V(AP) by kth_ap*I and raises
//   the threshold referred to disc_in; a current sunk from AN lowers it. V(AP,AN) = disc_in - kth_ap*Iap + kth_an*Ian.
// Discriminator: u = V(AP,AN) - voff; c1: dc1/dt = u+/walk_k (1 - c1/2) - (u-/walk_k + 1/t_rst) c1
//   (integrate-and-fire: a step overdrive V fires after 2 ln2 walk_k/V: the overdrive-dependent delay);
//   c2: tau_d dc2/dt + c2 = tanh(10 (c1 - 1)) (fixed delay); DOUT driven through rout to VDD/2 (1 + tanh(gd c2)).
// Noise (.noise only; OSDI noise does not appear in .tran): series white and 1/f on p, parallel white at the
//   input, sized so that the ENC at tp_enc is enc_e (e- rms) split by frac_1f and frac_par.
// Gain per code (gain x gr<code>), peaking time per code, Rf 25 kOhm ratio, threshold coefficients, rest level,
// trip level, walk, supply and noise are measured on the transistor-level channel and written between the
// BEGIN/END markers by views/va_params.tcl; the other parameters are structural (not fitted).

`include "constants.vams"
`include "disciplines.vams"

module beamtrim_channel(IN, CAL, IREF, RF25, S0, S1, S2, AP, AN, DOUT, VDD, VSS);
    inout IN, CAL, IREF, RF25, S0, S1, S2, AP, AN, DOUT, VDD, VSS;
    electrical IN, CAL, IREF, RF25, S0, S1, S2, AP, AN, DOUT, VDD, VSS;
    electrical p, y, z1, z2, z3, disc_in, nser, npar, c1, c2;

    // --- gain and shaping ---
    // BEGIN measured parameters: written by views/va_params.tcl from the transistor-level channel's results
    // (build/results/*.schematic.tsv, tt/27/1.80); each line cites its bench and quantity. Do not edit by hand.
    parameter real gain = 0.0530229 from [0:inf);  // charge_response gain:leak0 = 53.02 mV/fC (Rf 50 kOhm, code 2, 0 uA)
    parameter real gr0 = 1.33207 from [0:inf);  // peaking_codes peak_2fc:code0 / peak_2fc:code2 = 147.1 / 110.5 mV
    parameter real gr1 = 1.15456 from [0:inf);  // peaking_codes peak_2fc:code1 / peak_2fc:code2 = 127.5 / 110.5 mV
    parameter real gr2 = 1 from [0:inf);  // peaking_codes peak_2fc:code2 / peak_2fc:code2 = 110.5 / 110.5 mV
    parameter real gr3 = 0.902979 from [0:inf);  // peaking_codes peak_2fc:code3 / peak_2fc:code2 = 99.74 / 110.5 mV
    parameter real gr4 = 0.796561 from [0:inf);  // peaking_codes peak_2fc:code4 / peak_2fc:code2 = 87.99 / 110.5 mV
    parameter real gr5 = 0.736771 from [0:inf);  // peaking_codes peak_2fc:code5 / peak_2fc:code2 = 81.38 / 110.5 mV
    parameter real gr6 = 0.675669 from [0:inf);  // peaking_codes peak_2fc:code6 / peak_2fc:code2 = 74.63 / 110.5 mV
    parameter real gr7 = 0.633886 from [0:inf);  // peaking_codes peak_2fc:code7 / peak_2fc:code2 = 70.02 / 110.5 mV
    parameter real g25_ratio = 0.740629 from [0:inf);  // charge_response gain_rf25k:leak0 / gain:leak0 = 39.27 / 53.02
    parameter real tp0 = 4.96134e-09 from [0:inf);  // peaking_codes peaking_time:code0 = 4.961 ns
    parameter real tp1 = 5.84769e-09 from [0:inf);  // peaking_codes peaking_time:code1 = 5.848 ns
    parameter real tp2 = 6.53431e-09 from [0:inf);  // peaking_codes peaking_time:code2 = 6.534 ns
    parameter real tp3 = 7.1725e-09 from [0:inf);  // peaking_codes peaking_time:code3 = 7.173 ns
    parameter real tp4 = 7.5745e-09 from [0:inf);  // peaking_codes peaking_time:code4 = 7.574 ns
    parameter real tp5 = 8.09211e-09 from [0:inf);  // peaking_codes peaking_time:code5 = 8.092 ns
    parameter real tp6 = 8.49956e-09 from [0:inf);  // peaking_codes peaking_time:code6 = 8.5 ns
    parameter real tp7 = 8.95335e-09 from [0:inf);  // peaking_codes peaking_time:code7 = 8.953 ns
    parameter real cinj = 5.41635e-14 from [0:inf);  // 52 fF x peaking_codes peak_2fc:code2 / (2 fC x gain:leak0) = 52 fF x 110.5 / (2 x 53.02)
    parameter real kth_ap = 4.78052 from [0:inf);  // va_threshold thr_d:ap:k0..k255, least-squares slope -4.781 mV/uA
    parameter real kth_an = 4.65657 from [0:inf);  // va_threshold thr_d:an:k0..k255, least-squares slope 4.657 mV/uA
    parameter real vcm = 1.05485;  // va_threshold thr_vcm = 1.055 V
    parameter real vrest = 0.0367535;  // va_threshold thr_d:ap:k0 = 36.75 mV (v(ap)-v(an) at rest)
    parameter real voff = -0.00410621;  // va_threshold thr_vtrip = -0.1007 mV less 2 walk_k/t_rst (the model's static overdrive)
    parameter real walk_k = 6.00829e-12 from [0:inf);  // fitted: model time_walk 3.909 ns through tb_time_walk, transistor time_walk 3.910 ns
    parameter real idd = 0.00292085 from [0:inf);  // supply_op supply_current = 2.931 mA less the 10 uA IREF
    parameter real enc_e = 766.099 from [0:inf);  // enc_noise enc_vs_code:code0..7 at tp_meas (2 uA, Rf 50 kOhm): ENC^2 = a/tp + b + c tp fit, ENC at 8 ns
    parameter real frac_1f = 0 from [0:1];  // enc_noise enc_vs_code:code0..7 at tp_meas (2 uA, Rf 50 kOhm): ENC^2 = a/tp + b + c tp fit, b share
    parameter real frac_par = 0.728027 from [0:1];  // enc_noise enc_vs_code:code0..7 at tp_meas (2 uA, Rf 50 kOhm): ENC^2 = a/tp + b + c tp fit, c share
    // END measured parameters
    // peaking time scale with Rf 25 kOhm: not measured at transistor level (no bench reports it); 1 = unchanged
    parameter real tp25_scale = 1.0 from (0:inf);
    // baseline-restoring (leakage loop) time constant; "far above the 8 ns shaping" (doc/hand_analysis.md)
    parameter real tau_b = 1.0e-6 from (0:inf);
    // normalisation capacitance of the internal preamp node p (1 fC -> 1 mV); not a circuit figure
    parameter real cnorm = 1.0e-12 from (0:inf);
    // input: virtual-ground DC level and input resistance (placeholder: op_vin ~0.6 V in the benches)
    parameter real vin0 = 0.6;
    parameter real rin = 10.0 from (0:inf);
    // --- threshold ---
    // --- discriminator: integrate-and-fire on the overdrive (walk_k, fitted by views/va_params.tcl to the
    //     transistor-level time walk) + a fixed delay (not fitted) ---
    parameter real t_rst = 3.0e-9 from (0:inf);        // reset time constant of the integrator below threshold; at 1 ns the walk saturated at 3.33 ns, below the transistor channel's 3.59 (current-pulse gain, cinj 54 fF)
    parameter real tau_d = 0.5e-9 from (0:inf);        // second stage pole (fixed delay ~ tau_d ln2)
    parameter real gd = 20.0 from (0:inf);             // output stage steepness
    parameter real rout = 1.0e3 from (0:inf);          // DOUT output resistance
    // --- supply and references ---
    parameter real r_iref = 60.0e3 from (0:inf);       // IREF input: 10 uA -> 0.6 V (NMOS diode, placeholder)
    parameter real rlogic = 1.0e9 from (0:inf);        // leakage of logic inputs to VSS
    // --- noise ---
    // ENC reference peaking time (enc_e is the ENC there)
    parameter real tp_enc = 8.0e-9 from (0:inf);

    real upos, uneg, vdd, b0, b1, b2, r25, tp, gr, tau, g, a3, k, isig, u, vo, iout;
    real q, tref, encq, sv_w, kf, si_w, fs;

    analog begin
        vdd = V(VDD, VSS);
        // smooth logic decode (50 mV wide) keeps Newton happy when a code steps during a transient
        b0 = 0.5 + 0.5 * tanh((V(S0, VSS) - 0.5 * vdd) / 0.05);
        b1 = 0.5 + 0.5 * tanh((V(S1, VSS) - 0.5 * vdd) / 0.05);
        b2 = 0.5 + 0.5 * tanh((V(S2, VSS) - 0.5 * vdd) / 0.05);
        r25 = 0.5 + 0.5 * tanh((V(RF25, VSS) - 0.5 * vdd) / 0.05);
        tp = (1 - b2) * ((1 - b1) * ((1 - b0) * tp0 + b0 * tp1) + b1 * ((1 - b0) * tp2 + b0 * tp3))
           + b2 * ((1 - b1) * ((1 - b0) * tp4 + b0 * tp5) + b1 * ((1 - b0) * tp6 + b0 * tp7));
        gr = (1 - b2) * ((1 - b1) * ((1 - b0) * gr0 + b0 * gr1) + b1 * ((1 - b0) * gr2 + b0 * gr3))
           + b2 * ((1 - b1) * ((1 - b0) * gr4 + b0 * gr5) + b1 * ((1 - b0) * gr6 + b0 * gr7));
        tp = tp * (1 + r25 * (tp25_scale - 1));
        tau = tp / 3;
        g = gain * gr * 1e15 * (1 + r25 * (g25_ratio - 1));   // V/C
        a3 = 4.5 * exp(-3.0);
        // 1.575 tau/tau_b: first-order loss of the peak to the baseline restorer, (1 - 13 e^-3)/a3
        k = g * cnorm / (a3 * (1 - (1 - 13 * exp(-3.0)) / a3 * tau / tau_b));

        // input and calibration capacitor
        I(CAL, IN) <+ ddt(cinj * V(CAL, IN));
        I(IN, VSS) <+ (V(IN, VSS) - vin0) / rin;
        isig = (vin0 - V(IN, VSS)) / rin;

        // noise sizing (one-sided PSDs; ENC_Q^2 = Sv/(64 tau) (cnorm/a3)^2 white series,
        // Kf/6 (cnorm/a3)^2 1/f, Si tau 5/64 / a3^2 parallel)
        q = 1.602176634e-19;
        tref = tp_enc / 3;
        encq = enc_e * q;
        sv_w = 64 * tref * pow(a3 * encq / cnorm, 2) * (1 - frac_1f - frac_par);
        kf = 6 * pow(a3 * encq / cnorm, 2) * frac_1f;
        si_w = pow(a3 * encq, 2) / (5.0 / 64.0 * tref) * frac_par;
        I(nser) <+ V(nser);
        I(nser) <+ white_noise(sv_w, "series_white");
        I(nser) <+ flicker_noise(kf, 1.0, "series_1f");
        I(npar) <+ V(npar);
        I(npar) <+ white_noise(si_w, "parallel_white");

        // preamp + baseline restorer, CR, RC^3 (1-ohm normalised node equations)
        I(p) <+ V(p) + ddt(tau_b * V(p)) - tau_b / cnorm * (isig + V(npar));
        I(y) <+ V(y) + tau * ddt(V(y)) - tau * ddt(V(p) + V(nser));
        I(z1) <+ V(z1) + tau * ddt(V(z1)) - V(y);
        I(z2) <+ V(z2) + tau * ddt(V(z2)) - V(z1);
        I(z3) <+ V(z3) + tau * ddt(V(z3)) - V(z2);
        I(disc_in) <+ V(disc_in) - k * V(z3);

        // booster outputs with the threshold DAC inputs
        I(AP, VSS) <+ (V(AP, VSS) - (vcm + 0.5 * (vrest + V(disc_in)))) / (kth_ap * 1e3);
        I(AN, VSS) <+ (V(AN, VSS) - (vcm - 0.5 * (vrest + V(disc_in)))) / (kth_an * 1e3);

        // discriminator
        u = V(AP, AN) - voff;
        upos = 0.5 * (u + sqrt(u * u + 1e-8));
        uneg = 0.5 * (sqrt(u * u + 1e-8) - u);
        // c1 in [0, 2): charges with the overdrive, discharged below threshold; fires at c1 = 1
        I(c1) <+ ddt(V(c1)) - upos / walk_k * (1 - 0.5 * V(c1)) + (uneg / walk_k + 1 / t_rst) * V(c1);
        I(c2) <+ V(c2) + ddt(tau_d * V(c2)) - tanh(10 * (V(c1) - 1));
        vo = 0.5 * vdd * (1 + tanh(gd * V(c2)));
        iout = (vo - V(DOUT, VSS)) / rout;
        // pull-up current from VDD, pull-down into VSS
        I(VDD, DOUT) <+ 0.5 * (iout + sqrt(iout * iout + 1e-18));
        I(DOUT, VSS) <+ 0.5 * (sqrt(iout * iout + 1e-18) - iout);

        // supply, reference and logic inputs
        I(VDD, VSS) <+ idd;
        I(IREF, VSS) <+ V(IREF, VSS) / r_iref;
        I(RF25, VSS) <+ V(RF25, VSS) / rlogic;
        I(S0, VSS) <+ V(S0, VSS) / rlogic;
        I(S1, VSS) <+ V(S1, VSS) / rlogic;
        I(S2, VSS) <+ V(S2, VSS) / rlogic;
    end
endmodule
