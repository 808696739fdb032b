// Behavioural model of the caddis-lna amplifier, fitted to block runs of the design.
`include "constants.vams"
`include "disciplines.vams"

module lna_model(VDD, VSS, RF_IN, RF_OUT, TEST, DET_EN, REP_EN, SW_DET, SW_REP, EN, GAIN);
    inout VDD, VSS, RF_IN, RF_OUT, TEST;
    input DET_EN, REP_EN, SW_DET, SW_REP, EN, GAIN;
    electrical VDD, VSS, RF_IN, RF_OUT, TEST, DET_EN, REP_EN, SW_DET, SW_REP, EN, GAIN;
    electrical n1, nb, lgm, g, s, lsm, ldm, vac, sac, dm, dml, tap, vrc, xb, e1, e2;

    // DEFAULTS
    // The typical fit, written in from the model bench's model_parameters.txt at tt
    // (signoff sim signoff/lna.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 1, 1.2 V,
    // 27 C, lna_core extracted, commit f4f2d55), both gain modes and the large-signal
    // laws; Lg, its loss, Ct in both modes, the detector's k_det and the wake-up time
    // constant written in again from the tt fit of the clean-clone sign-off run of 4a2fd48
    // (the protected input: Lg 9.7 nH, Cext 82 fF), where they moved by more than 0.5 %;
    // the bench passes every value again from the corner it judges.

    // INPUT NETWORK
    // RF_IN's wire load: the kit's bondpad PCell with its ring (45 to 50 fF by magic's
    // extraction figures) and 30 fF of wiring to CB and XESD1, as design/lna.sp's XCPIN
    parameter real c_pin = 80e-15;

    // INPUT PROTECTION
    // Each of the kit's 2 kV pairs (lna_esd) as its capacitance in series with its loss at
    // 2.44 GHz, from a block run of lna_esd at the bias it sees; both diodes return to AC
    // ground. Capacitance and loss only: the pairs' clamping is not modelled, and the
    // maximum RF input comes from the transistor records. Defaults: the tt block run
    // (model bench at commit ef0c81a, records/esd_pairs.csv)
    parameter real c_esd1 = 54.67e-15 from [0:inf);   // primary at RF_IN, PAD at 0 V
    parameter real r_esd1 = 3.382 from (0:inf);       // Q 353 at 2.44 GHz
    parameter real c_esd2 = 51.85e-15 from [0:inf);   // secondary at G, PAD at G's bias
    parameter real r_esd2 = 3.439 from (0:inf);       // Q 366
    parameter real c_b = 4.064e-12;          // CB, DC block
    parameter real r_b = 0.055 from (0:inf);     // CB series loss
    parameter real c_n1 = 20e-15;          // wiring between CB and Lg
    parameter real l_g = 9.7e-9 from (0:inf);    // Lg
    parameter real r_lg = 14.87 from (0:inf);    // Lg loss, Q = 10 at 2.44 GHz
    parameter real l_s = 450e-12 from (0:inf);   // Ls
    parameter real r_ls = 0.6899 from (0:inf);    // Ls loss

    // CORE: M1 UNDER THE CASCODE, FROM ITS PORT ADMITTANCES AT 2.44 GHZ
    // Each branch is a conductance g_ and a capacitance c_; a transcapacitance c_m
    // gives a transconductance its phase
    parameter real i_core = 0.003236;        // DC current of the core, fed by lna_bias
    parameter real gm = 0.03169;            // G-S to D
    parameter real c_m = -450.7e-15;
    parameter real gmb = 0.005736;           // body: i_D falls by gmb vsb
    parameter real c_mb = 41.73e-15;
    parameter real tau_nl = 1e-6 from (0:inf);   // the large-signal terms act above 160 kHz

    // LARGE SIGNAL: M1 UNDER THE CASCODE, FROM DC SWEEPS OF THE DEVICES AT THE CORNER
    // M1: i1 = i_s1 L^2 / (1 + th1 L) * f(vds1 / v_k), L = ln(1 + exp((vgs1 + sig1 vds1
    // - v_t1) / v_n1)), v_k = v_k0 + v_k1 v_n1 L: the channel's charge with velocity
    // saturation, DIBL as a gate shift, and a knee that moves out with the overdrive
    parameter real v_gs0 = 0.5786;           // M1's V(G, S) at the fit
    parameter real v_ds10 = 0.5635;          // M1's V(DM, S) at the fit
    parameter real i_s1 = 738e-6 from (0:inf);
    parameter real v_t1 = 0.4606;
    parameter real v_n1 = 0.07565 from (0:inf);
    parameter real th1 = 0 from [0:inf);       // at its bound in the tt fit
    parameter real sig1 = 0.05644 from [0:inf);
    parameter real v_k0 = 0.04226 from (0:inf);
    parameter real v_k1 = 0.2744 from [0:inf);
    parameter real m_k = 2.183 from [1:inf);
    // The laws' square and cube at the bias fall short of the core's (a DC sweep of the
    // core's gate, +-50 mV about the bias, as the cubic before the laws): the rest, d_g2
    // and d_g3, added to M1's current, acts within about +-w_nl of the bias, where the
    // two-tone test tones sit, and fades beyond it
    parameter real d_g2 = -0.007667;                 // A/V^2
    parameter real d_g3 = 0.05167;                 // A/V^3
    parameter real w_nl = 0.1 from (0:inf);
    // Cascode: the fingers on (60 in either mode) with their gates on CG, against DM:
    // i2 = i_s2 L^2 / (1 + th2 L), L = ln(1 + exp((v_p2 - V(DM)) / v_n2))
    parameter real v_dm0 = 0.5657;           // DM's DC voltage at the fit
    parameter real i_s2 = 753.7e-6 from (0:inf);
    parameter real v_p2 = 0.6975;
    parameter real v_n2 = 0.06747 from (0:inf);
    parameter real th2 = 0 from [0:inf);       // at its bound in the tt fit
    parameter real c_dm = 410e-15 from (0:inf);    // DM to AC ground: M1's drain, the cascode's source, wiring
    parameter real c_gd1 = 93.88e-15 from [0:inf);    // G to DM: M1's Cgd and wiring
    parameter real v_knee = 0.1192 from (0:inf);     // cascode knee: M2, then M1, leave saturation
    parameter real n_knee = 1.043 from [1:inf);      // sharpness of the knee
    parameter real c_t = 321.2e-15;          // Ct = Cgs + Cext + Miller Cgd
    parameter real g_gs = 240.8e-6;         // input loss across Ct
    parameter real c_gd = 10.39e-15;          // G to D through the cascode
    parameter real g_gd = -5.491e-6;
    parameter real v_d0 = 1.161;            // DC voltage of RF_OUT at the fit, for g_gd
    parameter real c_g = 103e-15;           // G to VSS: RG, the mirror, wiring
    parameter real g_g = 129.1e-6;
    parameter real c_s = 401.4e-15;          // S to VSS
    parameter real g_s = 845.4e-6;
    parameter real c_sg = -325.8e-15;        // source charge against the gate, beyond Ct
    parameter real g_sg = -954.5e-6;
    parameter real c_ds = 4.742e-15;          // D to S
    parameter real g_ds = 205.2e-6;
    parameter real v_ds0 = 1.159;           // DC D-S voltage at the fit, for g_ds
    parameter real c_out = 284e-15;        // D: M2, detector tap, wiring, Rdq's own
    parameter real g_out = 27.42e-6;

    // LOW GAIN: THE CORE WITH GAIN AT VSS, FROM ITS PORT ADMITTANCES AT 2.44 GHZ
    // M1 is unchanged, so the source side keeps gm, c_m, gmb and c_mb; M2S steers the
    // rest of M1's current to VDD. a_dc and a_sig are the shares that still reach D,
    // read from the block run with GAIN low: a_dc = I_D / I_S (DC), a_sig = Re(gm_D) / gm
    // (gm_D the G-S to D transconductance of that run). The D-side phase and body
    // terms and every branch of the core are fitted anew in that run.
    parameter real a_dc = 0.2488 from [0:1];      // DC share of I_core into D
    parameter real a_sig = 0.2579 from [0:1];     // signal share of M1's gm into D
    parameter real c_m_lo = -86.53e-15;       // D-side transconductance's phase
    parameter real gmb_lo = 0.001456;         // D-side body transconductance
    parameter real c_mb_lo = 14e-15;
    parameter real c_t_lo = 321.6e-15;
    parameter real g_gs_lo = 243.3e-6;
    parameter real c_gd_lo = 3.237e-15;        // G to D through M2A alone
    parameter real g_gd_lo = -9.933e-6;
    parameter real v_d0_lo = 1.19;          // RF_OUT nearer VDD: a quarter of I_core in the load
    parameter real c_g_lo = 110.1e-15;
    parameter real g_g_lo = 133.5e-6;
    parameter real c_s_lo = 403.6e-15;
    parameter real g_s_lo = 0.001015;
    parameter real c_sg_lo = -325.5e-15;
    parameter real g_sg_lo = -970.6e-6;
    parameter real c_ds_lo = 2.132e-15;
    parameter real g_ds_lo = 49.86e-6;
    parameter real v_ds0_lo = 1.188;
    parameter real c_out_lo = 272.8e-15;      // D with the top's wiring
    parameter real g_out_lo = 431.5e-6;       // M2A's r_o, its source held by M2S
    parameter real i_nd2_lo = 181.5e-24 from [0:inf);
    parameter real i_ng2_lo = 3.352e-24 from [0:inf);

    // POWER-DOWN: THE CORE'S BIAS AGAINST EN
    parameter real tau_wake = 172.9e-9 from (0:inf);    // 63 % of I_core after EN rises
    parameter real n_gm = 0.6706 from (0:inf);   // gm grows as I_core^n_gm about the bias

    // TANK
    parameter real l_d = 9e-9 from (0:inf);    // Ld
    parameter real r_ld = 13.8 from (0:inf);    // Ld loss, Q = 10 at 2.44 GHz
    parameter real r_dq = 99.17 from (0:inf);    // Rdq, de-Q rsil

    // NOISE: SHORT-CIRCUIT CURRENTS OF THE CORE (A^2/Hz)
    parameter real i_nd2 = 432.9e-24 from [0:inf);  // channel and cascode, D to S
    parameter real i_ng2 = 3.339e-24 from [0:inf);   // gate, RG and mirror, G to VSS

    // TEST MODE
    parameter real k_det = 6.815;            // VDET step against A_out^2 (1/V)
    parameter real v_off = 0.701;           // VDET with no tone
    parameter real r_out = 120.4e3 from (0:inf);     // detector output filter
    parameter real c_f = 120.8e-15 from (0:inf);     // from the step's time constant
    parameter real tau_tap = 6.4e-9 from (0:inf);    // tap high-pass, 25 MHz
    parameter real c_norm = 1e-12 from (0:inf);      // scale of the internal high-pass nodes
    parameter real r_sw = 1074 from (0:inf);     // mux transmission gate
    parameter real i_rep = 52.27e-6;         // bias replica, about I_core/60
    parameter real i_fol = 33.14e-6 from (0:inf);   // follower's bias, the most it sources
    parameter real v_ctl = 0.05 from (0:inf);    // width of the control switching

    // M1's channel current against V(G, S) and V(D, S)
    analog function real m1_current;
        input vg, vd, i_s, v_t, v_n, th, sig, v_k0, v_k1, m;
        real vg, vd, i_s, v_t, v_n, th, sig, v_k0, v_k1, m, l, vk, xk;
        begin
            l = ln(1 + exp((vg + sig * vd - v_t) / v_n));
            vk = v_k0 + v_k1 * v_n * l;
            xk = vd / vk;
            m1_current = i_s * l * l / (1 + th * l) * xk / pow(1 + pow(abs(xk), m), 1 / m);
        end
    endfunction

    // The cascode's current against its source voltage, gates and drains at their bias
    analog function real cascode_current;
        input vs, i_s, v_p, v_n, th;
        real vs, i_s, v_p, v_n, th, l;
        begin
            l = ln(1 + exp((v_p - vs) / v_n));
            cascode_current = i_s * l * l / (1 + th * l);
        end
    endfunction

    real vgs, vsb, vdd, en_on, x_b, x_p, k_gm, en_det, en_rep, sw_det, sw_rep, kt4;
    real x, x0, f0, knee, i_det, w_fol, i_nl, vgs1, vds1, i1, i1_0, g_1, g_d1, h, g_c2;
    real k_g, a_i, a_g, b_c_m, b_gmb, b_c_mb, b_c_t, b_g_gs, b_c_gd, b_g_gd, b_v_d0;
    real b_c_g, b_g_g, b_c_s, b_g_s, b_c_sg, b_g_sg, b_c_ds, b_g_ds, b_v_ds0;
    real b_c_out, b_g_out, b_i_nd2, b_i_ng2;

    analog begin
        kt4 = 4 * `P_K * $temperature;
        vdd = V(VDD, VSS);

        // INPUT NETWORK
        I(RF_IN, VSS) <+ ddt(c_pin * V(RF_IN, VSS));
        I(RF_IN, e1) <+ V(RF_IN, e1) / r_esd1 + white_noise(kt4 / r_esd1, "esd1");
        I(e1, VSS) <+ ddt(c_esd1 * V(e1, VSS));
        I(g, e2) <+ V(g, e2) / r_esd2 + white_noise(kt4 / r_esd2, "esd2");
        I(e2, VSS) <+ ddt(c_esd2 * V(e2, VSS));
        I(RF_IN, nb) <+ V(RF_IN, nb) / r_b + white_noise(kt4 / r_b, "cb");
        I(nb, n1) <+ ddt(c_b * V(nb, n1));
        I(n1, VSS) <+ ddt(c_n1 * V(n1, VSS));
        V(n1, lgm) <+ ddt(l_g * I(n1, lgm));
        I(lgm, g) <+ V(lgm, g) / r_lg + white_noise(kt4 / r_lg, "lg");
        V(s, lsm) <+ ddt(l_s * I(s, lsm));
        I(lsm, VSS) <+ V(lsm, VSS) / r_ls + white_noise(kt4 / r_ls, "ls");

        // BIAS
        // x_b = I_core(t) / I_core follows EN through a first-order lag of tau_wake, the
        // time the core's current takes to reach 63 % of its final value when lna_bias
        // restarts from zero. The block's current starts late (the loop, then RG into
        // CB + Ct) and ends fast, so the lag's 2 % point, 3.9 tau_wake, comes about twice
        // as late as the block's. The current, the output conductance (lambda I_D) and the
        // replica scale as x_b; gm and gmb with their phase terms c_m and c_mb, the square
        // and the cube, g_gd (G-D feedback that M1 drives through the cascode) and the
        // channel noise as x_b^n_gm, gm's law against I_D at the bias, d ln gm / d ln I_D
        // from the DC sweep of M1's gate (1/2 by the square law, 1 in weak inversion).
        // EN = 1 and settled: x_b = 1, the model as fitted. EN = 0: no current, no gain.
        en_on = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vdd) / v_ctl));
        I(xb, VSS) <+ ddt(c_norm * V(xb, VSS));
        I(xb, VSS) <+ c_norm * (V(xb, VSS) - en_on) / tau_wake;
        x_b = V(xb, VSS);
        // held above zero for the power law, within 1e-12 of x_b at and near 1
        x_p = 0.5 * (x_b + sqrt(x_b * x_b + 1e-12));
        k_gm = pow(x_p, n_gm);

        // GAIN
        // k_g = 1 in high gain, 0 in low gain. Each branch of the core is the blend
        // k_g p + (1 - k_g) p_lo of its two fits. M1's current leaves S whole; the
        // shares a_i (DC) and a_g (signal) of it reach D, and the rest comes from VDD
        // through M2S. High gain: a_i = a_g = 1 and no current is steered.
        k_g = 0.5 * (1 + tanh((V(GAIN, VSS) - 0.5 * vdd) / v_ctl));
        a_i = k_g + (1 - k_g) * a_dc;
        a_g = k_g + (1 - k_g) * a_sig;
        b_c_m = k_g * c_m + (1 - k_g) * c_m_lo;
        b_gmb = k_g * gmb + (1 - k_g) * gmb_lo;
        b_c_mb = k_g * c_mb + (1 - k_g) * c_mb_lo;
        b_c_t = k_g * c_t + (1 - k_g) * c_t_lo;
        b_g_gs = k_g * g_gs + (1 - k_g) * g_gs_lo;
        b_c_gd = k_g * c_gd + (1 - k_g) * c_gd_lo;
        b_g_gd = k_g * g_gd + (1 - k_g) * g_gd_lo;
        b_v_d0 = k_g * v_d0 + (1 - k_g) * v_d0_lo;
        b_c_g = k_g * c_g + (1 - k_g) * c_g_lo;
        b_g_g = k_g * g_g + (1 - k_g) * g_g_lo;
        b_c_s = k_g * c_s + (1 - k_g) * c_s_lo;
        b_g_s = k_g * g_s + (1 - k_g) * g_s_lo;
        b_c_sg = k_g * c_sg + (1 - k_g) * c_sg_lo;
        b_g_sg = k_g * g_sg + (1 - k_g) * g_sg_lo;
        b_c_ds = k_g * c_ds + (1 - k_g) * c_ds_lo;
        b_g_ds = k_g * g_ds + (1 - k_g) * g_ds_lo;
        b_v_ds0 = k_g * v_ds0 + (1 - k_g) * v_ds0_lo;
        b_c_out = k_g * c_out + (1 - k_g) * c_out_lo;
        b_g_out = k_g * g_out + (1 - k_g) * g_out_lo;
        b_i_nd2 = k_g * i_nd2 + (1 - k_g) * i_nd2_lo;
        b_i_ng2 = k_g * i_ng2 + (1 - k_g) * i_ng2_lo;

        // CORE
        // Linear about its operating point, with M1's square and cube on top; vgs and
        // vsb are deviations, since the gate's bias is inside the block. I_core across
        // r_ls leaves vgs a few mV off zero, which the square would turn into a gm
        // error of about 1 %, so the square and cube see vgs high-passed (vac).
        // Each charge term is ddt(C V) in a statement of its own: written as C ddt(V)
        // next to other terms, some of node s were lost in the compiled model.
        vgs = V(g, s);
        vsb = V(s, VSS);

        // KNEE
        // The drain current into D scales with f(x) = x / (1 + |x|^n)^(1/n),
        // x = V(D, S)/v_knee, from a DC sweep of the core's drain in high gain. Taken
        // relative to the bias point and less its slope there, since g_ds already carries
        // the small-signal output conductance.
        x = V(RF_OUT, s) / v_knee;
        x0 = b_v_ds0 / v_knee;
        f0 = x0 / pow(1 + pow(x0, n_knee), 1 / n_knee);
        knee = (x / pow(1 + pow(abs(x), n_knee), 1 / n_knee)
                - pow(1 + pow(x0, n_knee), -1 / n_knee - 1) * (x - x0)) / f0;

        // M1 AND DM
        // vac and sac are vgs and V(S) high-passed: the block's own bias sets M1's
        // operating point (v_gs0, v_ds10), which the linear branches' DC does not hold.
        // DM is M1's drain under the cascode, as a deviation from v_dm0: M1's current
        // i1 leaves it, the cascode's current i2 arrives, c_dm holds it. At the current's
        // peaks DM falls by the cascode's rising Vgs and M1's Vds nears its knee. M1's
        // current less its own first order about the bias, i_nl, adds to the linear
        // branches, which carry the small signal as fitted.
        I(vac, VSS) <+ ddt(c_norm * (V(vac, VSS) - vgs));
        I(vac, VSS) <+ c_norm * V(vac, VSS) / tau_nl;
        I(sac, VSS) <+ ddt(c_norm * (V(sac, VSS) - vsb));
        I(sac, VSS) <+ c_norm * V(sac, VSS) / tau_nl;
        vgs1 = v_gs0 + V(vac, VSS);
        vds1 = v_ds10 + V(dm, VSS) - V(sac, VSS);
        i1 = m1_current(vgs1, vds1, i_s1, v_t1, v_n1, th1, sig1, v_k0, v_k1, m_k);
        i1_0 = m1_current(v_gs0, v_ds10, i_s1, v_t1, v_n1, th1, sig1, v_k0, v_k1, m_k);
        h = 1e-4;
        g_1 = (m1_current(v_gs0 + h, v_ds10, i_s1, v_t1, v_n1, th1, sig1, v_k0, v_k1, m_k)
               - m1_current(v_gs0 - h, v_ds10, i_s1, v_t1, v_n1, th1, sig1, v_k0, v_k1, m_k))
              / (2 * h);
        g_d1 = (m1_current(v_gs0, v_ds10 + h, i_s1, v_t1, v_n1, th1, sig1, v_k0, v_k1, m_k)
                - m1_current(v_gs0, v_ds10 - h, i_s1, v_t1, v_n1, th1, sig1, v_k0, v_k1, m_k))
               / (2 * h);
        g_c2 = (cascode_current(v_dm0 - h, i_s2, v_p2, v_n2, th2)
                - cascode_current(v_dm0 + h, i_s2, v_p2, v_n2, th2)) / (2 * h);
        I(dm, VSS) <+ ddt(c_dm * V(dm, VSS));
        I(dm, VSS) <+ i1 - i1_0;
        I(dm, VSS) <+ -(cascode_current(v_dm0 + V(dm, VSS), i_s2, v_p2, v_n2, th2)
                        - cascode_current(v_dm0, i_s2, v_p2, v_n2, th2));
        // DML: DM's first-order response, the same node with the laws' slopes at the bias.
        // M1's Cgd carries DM's swing back to G; the fitted branches hold its first
        // order, so only DM's departure from it, V(DM) - V(DML), drives c_gd1 here. Its
        // current returns to VSS, as DM and DML only sense the core's current
        I(dml, VSS) <+ ddt(c_dm * V(dml, VSS));
        I(dml, VSS) <+ g_1 * V(vac, VSS) + g_d1 * (V(dml, VSS) - V(sac, VSS));
        I(dml, VSS) <+ g_c2 * V(dml, VSS);
        I(g, VSS) <+ ddt(c_gd1 * (V(dml, VSS) - V(dm, VSS)));
        i_nl = i1 - i1_0 - g_1 * V(vac, VSS) - g_d1 * (V(dm, VSS) - V(sac, VSS))
               + (d_g2 + d_g3 * V(vac, VSS)) * V(vac, VSS) * V(vac, VSS)
                 * exp(-V(vac, VSS) * V(vac, VSS) / (w_nl * w_nl));
        I(g, s) <+ b_g_gs * vgs;
        I(g, s) <+ ddt(b_c_t * vgs);
        I(g, RF_OUT) <+ k_gm * b_g_gd * (V(g, RF_OUT) + b_v_d0);
        I(g, RF_OUT) <+ ddt(b_c_gd * V(g, RF_OUT));
        I(g, VSS) <+ b_g_g * V(g, VSS);
        I(g, VSS) <+ ddt(b_c_g * V(g, VSS));
        I(s, VSS) <+ b_g_s * vsb;
        I(s, VSS) <+ ddt(b_c_s * vsb);
        I(s, VSS) <+ b_g_sg * V(g, VSS);
        I(s, VSS) <+ ddt(b_c_sg * V(g, VSS));
        // Into D: the shares of M1's current
        I(RF_OUT, s) <+ knee * (a_i * x_b * i_core + k_gm * (a_g * gm * vgs - b_gmb * vsb));
        I(RF_OUT, s) <+ knee * k_gm * a_g * i_nl;
        I(RF_OUT, s) <+ x_b * b_g_ds * (V(RF_OUT, s) - b_v_ds0);
        I(RF_OUT, s) <+ ddt(k_gm * b_c_m * vgs);
        I(RF_OUT, s) <+ -ddt(k_gm * b_c_mb * vsb);
        I(RF_OUT, s) <+ ddt(b_c_ds * V(RF_OUT, s));
        // Steered to VDD through M2S: the rest of M1's current, so S sees it whole
        I(VDD, s) <+ (1 - a_i) * x_b * i_core + k_gm * ((1 - a_g) * gm * vgs - (gmb - b_gmb) * vsb);
        I(VDD, s) <+ k_gm * (1 - a_g) * i_nl;
        I(VDD, s) <+ ddt(k_gm * (c_m - b_c_m) * vgs);
        I(VDD, s) <+ -ddt(k_gm * (c_mb - b_c_mb) * vsb);
        I(RF_OUT, VDD) <+ b_g_out * V(RF_OUT, VDD);
        I(RF_OUT, VDD) <+ ddt(b_c_out * V(RF_OUT, VDD));
        I(RF_OUT, s) <+ white_noise(k_gm * b_i_nd2, "channel");
        I(g, VSS) <+ white_noise(b_i_ng2, "gate");

        // TANK
        V(VDD, ldm) <+ ddt(l_d * I(VDD, ldm));
        I(ldm, RF_OUT) <+ V(ldm, RF_OUT) / r_ld + white_noise(kt4 / r_ld, "ld");
        I(VDD, RF_OUT) <+ V(VDD, RF_OUT) / r_dq + white_noise(kt4 / r_dq, "rdq");

        // CONTROLS
        en_det = 0.5 * (1 + tanh((V(DET_EN, VSS) - 0.5 * vdd) / v_ctl));
        en_rep = 0.5 * (1 + tanh((V(REP_EN, VSS) - 0.5 * vdd) / v_ctl));
        sw_det = 0.5 * (1 + tanh((V(SW_DET, VSS) - 0.5 * vdd) / v_ctl));
        sw_rep = 0.5 * (1 + tanh((V(SW_REP, VSS) - 0.5 * vdd) / v_ctl));

        // DETECTOR
        // The tap passes the output swing above 25 MHz; its square, filtered by
        // R_out C_f, gives dV = k_det A_out^2 on top of V_off
        I(tap, VSS) <+ ddt(c_norm * (V(tap, VSS) - V(RF_OUT, VDD)));
        I(tap, VSS) <+ c_norm * V(tap, VSS) / tau_tap;
        I(vrc, VSS) <+ (V(vrc, VSS) - en_det * (v_off + 2 * k_det * V(tap, VSS) * V(tap, VSS))) / r_out;
        I(vrc, VSS) <+ ddt(c_f * V(vrc, VSS));

        // TEST PIN
        // VDET through the detector switch; the replica sources its current into the pin
        // The follower sinks freely but sources at most its bias: a smooth minimum of
        // 0.1 i_fol width, less its value at zero current
        i_det = sw_det * V(vrc, TEST) / r_sw;
        w_fol = 0.1 * i_fol;
        I(TEST, VSS) <+ -0.5 * (i_det - sqrt((i_det - i_fol) * (i_det - i_fol) + w_fol * w_fol)
                                + sqrt(i_fol * i_fol + w_fol * w_fol));
        I(TEST, VSS) <+ -en_rep * sw_rep * x_b * i_rep + 1e-12 * V(TEST, VSS);
    end
endmodule
