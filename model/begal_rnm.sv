// ============================================================================
// begal_rnm.sv : BEGAL real-number model
// ============================================================================
// Parameter set: the typical corner's below. Another corner's set is read at
// time 0 from the file named by +begal_params=FILE (model/model_bench.py
// writes it as begal_rnm.params): one "name value" a line, '#' starts a
// comment, every name of the set exactly once. Offsets for a system
// simulation: +begal_vos_in=V, +begal_vos_ota=V. Volts, seconds, hertz;
// gains are V/V.

`timescale 1ps / 1fs

module begal_rnm #(
    parameter real STEP_PS = 10.0     // update step of every state
) (
    input  real  vin,
    input  real  vc,
    input  logic pd_n,
    input  logic int_rst,
    input  logic acq,
    input  logic agc_mode,
    input  logic agc_start,
    output real  vout
);

    // ------------------------------------------------------------------------
    // Parameter set: typical corner, `signoff sim signoff/begal.toml model`
    // ------------------------------------------------------------------------
    // gain stage i, fitted by measure/modelfit.py to the stage's VC sweep:
    //   B    = b (1 + lam (VC - VC_MAX))           tail current falls with VC
    //   Vds  = (VC - a) + sqrt((VC - a)^2 + B)     Kwon and Ryu, eq. (6)
    //   gm1  = beta Vds / sqrt(1 + (Vds/vov)^2)    triode, up to beta Vov
    //   gain = k (gm1/beta) / (1 + d (a - VC))     cascode divider gm3/(gm3 + gds1)
    real s1_k      = 8.093;      // beta1 R_L with the input network, 1/V
    real s1_a      = 1.463;      // A = VG1 + Vdsat3 - VTH1 + VTH3, V
    real s1_b      = 0.04849;    // B = 2 I / beta1 at VC_MAX, V^2
    real s1_lam    = 0.9463;     // (dI/dVC) / I of the tail, 1/V
    real s1_vov    = 0.3189;     // pair's overdrive in saturation, V
    real s1_d      = 0.0;        // beta1 / gm3, 1/V
    real s2_k      = 23.03;
    real s2_a      = 1.497;
    real s2_b      = 0.01744;
    real s2_lam    = 1.207;
    real s2_vov    = 0.4351;
    real s2_d      = 0.0;

    // fixed gains at 20 MHz, each into its next block
    real ls_gain   = 0.8488;     // level shifter
    real pa_gain   = 3.237;      // post_amp
    real buf_gain  = 0.7404;     // buffer, band centre

    // one second-order section a block, H(s) = (1 + s/wz) / (1 + s/(w0 Q) + s^2/w0^2);
    // Q < 0.5 is two real poles, fz = 0 no zero; the load's coupling high-pass
    real s1_f0     = 1.076e9;    // Hz, source, R_IN and stage 1
    real s1_q      = 0.6813;
    real s1_fz     = 1.686e9;
    real ls_f0     = 3.435e9;
    real ls_q      = 0.3778;
    real ls_fz     = 3.838e9;
    real s2_f0     = 3.777e9;
    real s2_q      = 0.3034;
    real s2_fz     = 0.0;
    real pa_f0     = 1.094e9;
    real pa_q      = 0.4877;
    real pa_fz     = 0.6008e9;
    real buf_f0    = 2.147e12;
    real buf_q     = 0.001;
    real buf_fz    = 2.859e9;
    real load_hp   = 1.826e6;    // 100 pF into 1 k and the followers

    // offset loop
    real gm1_range = 0.0233;     // V at the gates, full steering
    real gm1_gain  = 0.07639;    // V at the gates per V of ctl - ref
    real gm2_range = 0.0779;     // V at stage 2's outputs, full steering
    real gm2_gain  = 0.2227;
    real ctl_max   = 1.567;      // integrator output about ref, V
    real tau_acq   = 108.5e-9;   // s, R_acq C
    real tau_hold  = 6.004e-6;   // s, R_hold C
    real acq_gain  = 1.0;        // signal gain in ACQ over that in HOLD, at the preamble
    real vos_in    = 0.0;        // input-referred offset, V (+begal_vos_in=)
    real vos_ota   = 0.0;        // OTA offset, the residual at the pins (+begal_vos_ota=)

    // ctl's kick when ACQ falls: the acquisition switches' charge, NMOS then
    // PMOS after the shifter's skew, each taken back by the OTA,
    //   kick = rel_a1 alpha(t - rel_t1) + rel_a2 alpha(t - rel_t2),
    //   alpha(x) = (x / rel_tau) exp(1 - x / rel_tau), t from ACQ's fall
    real rel_a1    = -0.08538;   // V
    real rel_t1    = 0.6181e-9;  // s
    real rel_a2    = 0.06651;    // V
    real rel_t2    = 1.498e-9;   // s
    real rel_tau   = 0.2251e-9;  // s

    // power-up: every biased block's gain follows bias, 0 until bias_delay
    // after PD_N rises, then 1 - exp(-t/tau_bias)
    real tau_bias  = 20e-9;      // s
    real bias_delay = 0.0;       // s

    // control window, for reference
    real vc_min    = 1.17;
    real vc_max    = 1.62;

    // AGC detector on the pins: gates = det_gain v_pin through the couplings'
    // high-pass; the min-selector in weak inversion and its tail into rect,
    //   m      = -det_n ln cosh(gates / (2 det_n))
    //   rect'  = det_slew (1 - exp((rect - m) / det_n))
    //   err    = rect - det_ref, through det_lp           against the replica
    real det_gain  = 0.8985;     // pins to gates at f_pre
    real det_hp    = 5.459e6;    // Hz, couplings and gate bias
    real det_n     = 0.05555;    // V, n Ut of the min-selector
    real det_slew  = 1.629e8;    // V/s, tail current over rect's capacitance
    real det_ref   = -0.03353;   // V, replica's level; err = 0 at the target
    real det_lp    = 41.94e6;    // Hz, error filter

    // AGC integrator onto vci (the stages' VC) in ACQ and AGC mode
    //   i      = agc_ilim tanh(agc_gm (err - agc_eos) / agc_ilim)
    //   i     >= -agc_kpass (vci - agc_vpass)^2            PMOS pass device
    //   i     += max((st_v - vci) / st_r, -st_isink)       while AGC_START
    //   agc_c vci' = i;  HOLD: vci held;  manual mode: vci = vc
    real agc_gm    = 0.2551e-3;  // S
    real agc_ilim  = 34.23e-6;   // A
    real agc_eos   = 0.4123e-3;  // V
    real agc_kpass = 48.01e-6;   // A/V^2
    real agc_vpass = 0.5912;     // V
    real agc_c     = 1.859e-12;  // F, hold capacitor, switches and both stages' cascode gates
    real st_v      = 1.424;      // V, start value
    real st_r      = 1874.0;     // ohm
    real st_isink  = 41.63e-6;   // A, start follower's sink

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    localparam int NAMES = 63;

    // index of the name set, -1 if unknown
    function automatic int set_param(input string name, input real value);
        set_param = -1;
        if      (name == "s1_k")      begin s1_k      = value; set_param = 0; end
        else if (name == "s1_a")      begin s1_a      = value; set_param = 1; end
        else if (name == "s1_b")      begin s1_b      = value; set_param = 2; end
        else if (name == "s1_d")      begin s1_d      = value; set_param = 3; end
        else if (name == "s1_lam")    begin s1_lam    = value; set_param = 4; end
        else if (name == "s1_vov")    begin s1_vov    = value; set_param = 5; end
        else if (name == "s2_k")      begin s2_k      = value; set_param = 6; end
        else if (name == "s2_a")      begin s2_a      = value; set_param = 7; end
        else if (name == "s2_b")      begin s2_b      = value; set_param = 8; end
        else if (name == "s2_d")      begin s2_d      = value; set_param = 9; end
        else if (name == "s2_lam")    begin s2_lam    = value; set_param = 10; end
        else if (name == "s2_vov")    begin s2_vov    = value; set_param = 11; end
        else if (name == "ls_gain")   begin ls_gain   = value; set_param = 12; end
        else if (name == "pa_gain")   begin pa_gain   = value; set_param = 13; end
        else if (name == "buf_gain")  begin buf_gain  = value; set_param = 14; end
        else if (name == "s1_f0")     begin s1_f0     = value; set_param = 15; end
        else if (name == "ls_f0")     begin ls_f0     = value; set_param = 16; end
        else if (name == "s2_f0")     begin s2_f0     = value; set_param = 17; end
        else if (name == "pa_f0")     begin pa_f0     = value; set_param = 18; end
        else if (name == "buf_f0")    begin buf_f0    = value; set_param = 19; end
        else if (name == "load_hp")   begin load_hp   = value; set_param = 20; end
        else if (name == "gm1_range") begin gm1_range = value; set_param = 21; end
        else if (name == "gm1_gain")  begin gm1_gain  = value; set_param = 22; end
        else if (name == "gm2_range") begin gm2_range = value; set_param = 23; end
        else if (name == "gm2_gain")  begin gm2_gain  = value; set_param = 24; end
        else if (name == "ctl_max")   begin ctl_max   = value; set_param = 25; end
        else if (name == "tau_acq")   begin tau_acq   = value; set_param = 26; end
        else if (name == "tau_hold")  begin tau_hold  = value; set_param = 27; end
        else if (name == "tau_bias")  begin tau_bias  = value; set_param = 28; end
        else if (name == "vc_min")    begin vc_min    = value; set_param = 29; end
        else if (name == "vc_max")    begin vc_max    = value; set_param = 30; end
        else if (name == "s1_q")      begin s1_q      = value; set_param = 31; end
        else if (name == "ls_q")      begin ls_q      = value; set_param = 32; end
        else if (name == "s2_q")      begin s2_q      = value; set_param = 33; end
        else if (name == "pa_q")      begin pa_q      = value; set_param = 34; end
        else if (name == "buf_q")     begin buf_q     = value; set_param = 35; end
        else if (name == "s1_fz")     begin s1_fz     = value; set_param = 36; end
        else if (name == "ls_fz")     begin ls_fz     = value; set_param = 37; end
        else if (name == "s2_fz")     begin s2_fz     = value; set_param = 38; end
        else if (name == "pa_fz")     begin pa_fz     = value; set_param = 39; end
        else if (name == "buf_fz")    begin buf_fz    = value; set_param = 40; end
        else if (name == "acq_gain")  begin acq_gain  = value; set_param = 41; end
        else if (name == "bias_delay") begin bias_delay = value; set_param = 42; end
        else if (name == "det_gain")  begin det_gain  = value; set_param = 43; end
        else if (name == "det_hp")    begin det_hp    = value; set_param = 44; end
        else if (name == "det_n")     begin det_n     = value; set_param = 45; end
        else if (name == "det_slew")  begin det_slew  = value; set_param = 46; end
        else if (name == "det_ref")   begin det_ref   = value; set_param = 47; end
        else if (name == "det_lp")    begin det_lp    = value; set_param = 48; end
        else if (name == "agc_gm")    begin agc_gm    = value; set_param = 49; end
        else if (name == "agc_ilim")  begin agc_ilim  = value; set_param = 50; end
        else if (name == "agc_eos")   begin agc_eos   = value; set_param = 51; end
        else if (name == "agc_kpass") begin agc_kpass = value; set_param = 52; end
        else if (name == "agc_vpass") begin agc_vpass = value; set_param = 53; end
        else if (name == "agc_c")     begin agc_c     = value; set_param = 54; end
        else if (name == "st_v")      begin st_v      = value; set_param = 55; end
        else if (name == "st_r")      begin st_r      = value; set_param = 56; end
        else if (name == "st_isink")  begin st_isink  = value; set_param = 57; end
        else if (name == "rel_a1")    begin rel_a1    = value; set_param = 58; end
        else if (name == "rel_t1")    begin rel_t1    = value; set_param = 59; end
        else if (name == "rel_a2")    begin rel_a2    = value; set_param = 60; end
        else if (name == "rel_t2")    begin rel_t2    = value; set_param = 61; end
        else if (name == "rel_tau")   begin rel_tau   = value; set_param = 62; end
    endfunction

    task automatic read_params(input string path);
        int    file, fields, index, count;
        string line, name;
        real   value;
        bit    seen [NAMES];
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "begal_rnm: cannot open %s", path);
        foreach (seen[i]) seen[i] = 1'b0;
        while ($fgets(line, file) > 0) begin
            name = "";
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2) $fatal(1, "begal_rnm: %s: no value in: %s", path, line);
            index = set_param(name, value);
            if (index < 0) $fatal(1, "begal_rnm: %s: unknown name %s", path, name);
            if (seen[index]) $fatal(1, "begal_rnm: %s: %s given twice", path, name);
            seen[index] = 1'b1;
        end
        $fclose(file);
        count = 0;
        foreach (seen[i]) count += seen[i];
        if (count != NAMES) $fatal(1, "begal_rnm: %s: %0d names of the %0d", path, count, NAMES);
    endtask

    // ------------------------------------------------------------------------
    // Laws
    // ------------------------------------------------------------------------
    localparam real PI = 3.14159265358979;

    // eq. (6), positive root
    function automatic real triode_vds(input real x, input real b);
        triode_vds = x + $sqrt(x * x + b);
    endfunction

    // stage gain at VC; arguments are the stage's parameters
    function automatic real stage_gain(input real v, input real k, input real a, input real b,
                                       input real lam, input real vov, input real d);
        real tail_b, vds, gm, gds;
        tail_b = b * (1.0 + lam * (v - vc_max));
        if (tail_b < 1e-9) tail_b = 1e-9;
        vds = triode_vds(v - a, tail_b);
        gm  = vds / $sqrt(1.0 + (vds / vov) ** 2);
        gds = (a > v) ? a - v : 0.0;
        stage_gain = k * gm / (1.0 + d * gds);
    endfunction

    // a charge packet through the OTA, peak 1 at rel_tau after it arrives
    function automatic real alpha(input real x);
        alpha = (x > 0.0) ? x / rel_tau * $exp(1.0 - x / rel_tau) : 0.0;
    endfunction

    function automatic real lag(input real freq);
        lag = 1.0 - $exp(-2.0 * PI * freq * STEP_PS * 1e-12);
    endfunction

    // ------------------------------------------------------------------------
    // Sections: x1' = x2, x2' = w0^2 (u - x1) - (w0/Q) x2, y = x1 + tz x2,
    // stepped exactly for an input held over the step: x <- Phi x + Gamma u
    // ------------------------------------------------------------------------
    localparam int S1 = 0, LS = 1, S2 = 2, PA = 3, BUF = 4;

    real phi11 [5], phi12 [5], phi21 [5], phi22 [5], gamma1 [5], gamma2 [5];
    real tz [5], x1 [5], x2 [5];

    task automatic section_setup(input int i, input real f0, input real q, input real fz);
        real w0, alpha, root, h, e1, e2, l1, l2, m11, m12, m21, m22;
        w0    = 2.0 * PI * f0;
        alpha = w0 / (2.0 * q);
        h     = STEP_PS * 1e-12;
        // Phi = exp(A h) with A = [0 1; -w0^2 -2 alpha], by the eigenvalues
        if (alpha > w0 * (1.0 + 1e-6)) begin
            root = $sqrt(alpha * alpha - w0 * w0);
            l1   = -alpha + root;
            l2   = -alpha - root;
            e1   = $exp(l1 * h);
            e2   = $exp(l2 * h);
            m11  = (e1 * (0.0 - l2) - e2 * (0.0 - l1)) / (l1 - l2);
            m12  = (e1 - e2) / (l1 - l2);
            m21  = -w0 * w0 * m12;
            m22  = (e1 * (-2.0 * alpha - l2) - e2 * (-2.0 * alpha - l1)) / (l1 - l2);
        end else if (alpha < w0 * (1.0 - 1e-6)) begin
            root = $sqrt(w0 * w0 - alpha * alpha);
            e1   = $exp(-alpha * h);
            m12  = e1 * $sin(root * h) / root;
            m11  = e1 * $cos(root * h) + alpha * m12;
            m21  = -w0 * w0 * m12;
            m22  = e1 * $cos(root * h) - alpha * m12;
        end else begin
            e1   = $exp(-alpha * h);
            m12  = e1 * h;
            m11  = e1 + alpha * m12;
            m21  = -w0 * w0 * m12;
            m22  = e1 - alpha * m12;
        end
        phi11[i]  = m11;
        phi12[i]  = m12;
        phi21[i]  = m21;
        phi22[i]  = m22;
        // Gamma = A^-1 (Phi - I) B, B = [0 w0^2]
        gamma1[i] = -2.0 * alpha * m12 - (m22 - 1.0);
        gamma2[i] = w0 * w0 * m12;
        tz[i]     = (fz > 0.0) ? 1.0 / (2.0 * PI * fz) : 0.0;
        x1[i]     = 0.0;
        x2[i]     = 0.0;
    endtask

    task automatic section(input int i, input real u, output real y);
        real next1;
        next1 = phi11[i] * x1[i] + phi12[i] * x2[i] + gamma1[i] * u;
        x2[i] = phi21[i] * x1[i] + phi22[i] * x2[i] + gamma2[i] * u;
        x1[i] = next1;
        y     = x1[i] + tz[i] * x2[i];
    endtask

    function automatic real clip(input real x, input real limit);
        clip = (x > limit) ? limit : (x < -limit) ? -limit : x;
    endfunction

    // -n ln cosh(x / 2n), without overflow
    function automatic real soft_min(input real x, input real n);
        real y;
        y = (x < 0.0 ? -x : x) / (2.0 * n);
        soft_min = -n * (y + $ln(1.0 + $exp(-2.0 * y)) - $ln(2.0));
    endfunction

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------
    real a_hp, a_bias;
    real v_s1, v_ls, v_s2, v_pa, v_pin, v_dc;
    real ctl, bias, gate, corr1, corr2, pd_rise, acq_fall, kick;
    real gain1, gain2, vc_now;
    real dt;
    string path;

    // ------------------------------------------------------------------------
    // AGC: detector and integrator, one step
    // ------------------------------------------------------------------------
    real a_det_hp, a_det_lp, det_decay;
    real det_low, rect, det_err, vci, i_vci, i_pass;

    task automatic agc_step;
        real m, gates, w;

        // couplings: INT_RST holds the gates on their bias
        if (int_rst !== 1'b0)
            det_low = det_gain * v_pin;
        else
            det_low += (det_gain * v_pin - det_low) * a_det_hp;
        gates = det_gain * v_pin - det_low;

        // min-selector and its tail, stepped exactly for m held over the step
        m    = soft_min(gates, det_n);
        w    = $exp(-(rect - m) / det_n);
        rect = m - det_n * $ln(1.0 + (w - 1.0) * det_decay);
        det_err += (rect - det_ref - det_err) * a_det_lp;

        // integrator; the VC pin reaches vci only in manual mode
        if (agc_mode !== 1'b1) begin
            vci = vc;
        end else begin
            i_vci = 0.0;
            if (acq === 1'b1) begin
                i_vci  = agc_ilim * $tanh(agc_gm * (det_err - agc_eos) / agc_ilim);
                i_pass = (vci > agc_vpass) ? agc_kpass * (vci - agc_vpass) ** 2 : 0.0;
                if (i_vci < -i_pass) i_vci = -i_pass;
            end
            if (agc_start === 1'b1)
                i_vci += ((st_v - vci) / st_r < -st_isink) ? -st_isink : (st_v - vci) / st_r;
            vci += i_vci * dt / agc_c;
        end
    endtask

    initial begin
        if ($value$plusargs("begal_params=%s", path)) read_params(path);
        if (!$value$plusargs("begal_vos_in=%f", vos_in)) vos_in = 0.0;
        if (!$value$plusargs("begal_vos_ota=%f", vos_ota)) vos_ota = 0.0;
        dt     = STEP_PS * 1e-12;
        section_setup(S1, s1_f0, s1_q, s1_fz);
        section_setup(LS, ls_f0, ls_q, ls_fz);
        section_setup(S2, s2_f0, s2_q, s2_fz);
        section_setup(PA, pa_f0, pa_q, pa_fz);
        section_setup(BUF, buf_f0, buf_q, buf_fz);
        a_hp   = lag(load_hp);
        a_bias = 1.0 - $exp(-dt / tau_bias);
        a_det_hp  = lag(det_hp);
        a_det_lp  = lag(det_lp);
        det_decay = $exp(-det_slew * dt / det_n);
        det_low = 0.0; rect = 0.0; det_err = -det_ref; vci = vc; i_vci = 0.0; i_pass = 0.0;
        v_s1 = 0.0; v_ls = 0.0; v_s2 = 0.0; v_pa = 0.0; v_pin = 0.0; v_dc = 0.0;
        ctl  = 0.0; bias = 0.0; vout = 0.0; pd_rise = 0.0; acq_fall = -1.0; kick = 0.0;
        gain1 = 0.0; gain2 = 0.0; vc_now = 0.0 / 0.0;
    end

    always @(posedge pd_n) pd_rise = $realtime;
    always @(negedge acq) acq_fall = $realtime * 1e-12;

    always begin
        #(STEP_PS);

        // AGC, then the stage gains at vci, recomputed only when it moves
        agc_step();
        if (vci != vc_now) begin
            vc_now = vci;
            gain1  = stage_gain(vci, s1_k, s1_a, s1_b, s1_lam, s1_vov, s1_d);
            gain2  = stage_gain(vci, s2_k, s2_a, s2_b, s2_lam, s2_vov, s2_d);
        end

        // bias lines
        if (pd_n === 1'b1 && $realtime - pd_rise >= bias_delay * 1e12)
            bias += (1.0 - bias) * a_bias;
        else if (pd_n !== 1'b1)
            bias += (0.0 - bias) * a_bias;

        // offset loop: the integrator senses the pins, reset holds it on ref
        if (int_rst !== 1'b0)
            ctl = 0.0;
        else
            ctl = clip(ctl + (v_pin - vos_ota) * dt / (acq === 1'b1 ? tau_acq : tau_hold), ctl_max);
        kick  = (acq_fall < 0.0) ? 0.0 : rel_a1 * alpha($realtime * 1e-12 - acq_fall - rel_t1)
                                       + rel_a2 * alpha($realtime * 1e-12 - acq_fall - rel_t2);
        corr1 = gm1_range * $tanh(gm1_gain * (ctl + kick) / gm1_range);
        corr2 = gm2_range * $tanh(gm2_gain * (ctl + kick) / gm2_range);

        // signal path, differential; in ACQ the signal sees acq_gain
        gate = (acq === 1'b1 ? acq_gain : 1.0) * vin + vos_in - corr1;
        section(S1, bias * gain1 * gate, v_s1);
        section(LS, ls_gain * v_s1, v_ls);
        section(S2, bias * (gain2 * v_ls - corr2), v_s2);
        section(PA, bias * pa_gain * v_s2, v_pa);
        section(BUF, bias * buf_gain * v_pa, v_pin);

        // load: 100 pF coupling into 1 k
        v_dc  += (v_pin - v_dc) * a_hp;
        vout   = v_pin - v_dc;
    end

endmodule
