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

    // poles; the load's coupling high-pass
    real s1_pole   = 1.264e9;    // Hz, source, R_IN and stage 1
    real ls_pole   = 1.788e9;
    real s2_pole   = 1.263e9;
    real pa_pole   = 2.132e9;
    real buf_pole  = 4.292e9;
    real load_hp   = 1.826e6;    // 100 pF into 1 k and the followers

    // offset loop
    real gm1_range = 0.0233;     // V at the gates, full steering
    real gm1_gain  = 0.07639;    // V at the gates per V of ctl - ref
    real gm2_range = 0.0779;     // V at stage 2's outputs, full steering
    real gm2_gain  = 0.2227;
    real ctl_max   = 1.567;      // integrator output about ref, V
    real tau_acq   = 108.5e-9;   // s, R_acq C
    real tau_hold  = 6.004e-6;   // s, R_hold C
    real vos_in    = 0.0;        // input-referred offset, V (+begal_vos_in=)
    real vos_ota   = 0.0;        // OTA offset, the residual at the pins (+begal_vos_ota=)

    // power-up, not fitted
    real tau_bias  = 20e-9;      // bias lines after PD_N rises

    // control window, for reference
    real vc_min    = 1.17;
    real vc_max    = 1.62;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    localparam int NAMES = 31;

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
        else if (name == "s1_pole")   begin s1_pole   = value; set_param = 15; end
        else if (name == "ls_pole")   begin ls_pole   = value; set_param = 16; end
        else if (name == "s2_pole")   begin s2_pole   = value; set_param = 17; end
        else if (name == "pa_pole")   begin pa_pole   = value; set_param = 18; end
        else if (name == "buf_pole")  begin buf_pole  = value; set_param = 19; end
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

    function automatic real lag(input real freq);
        lag = 1.0 - $exp(-2.0 * PI * freq * STEP_PS * 1e-12);
    endfunction

    function automatic real clip(input real x, input real limit);
        clip = (x > limit) ? limit : (x < -limit) ? -limit : x;
    endfunction

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------
    real a_s1, a_ls, a_s2, a_pa, a_buf, a_hp, a_bias;
    real v_s1, v_ls, v_s2, v_pa, v_pin, v_dc;
    real ctl, bias, gate, corr1, corr2;
    real gain1, gain2, vc_now;
    real dt;
    string path;

    initial begin
        if ($value$plusargs("begal_params=%s", path)) read_params(path);
        if (!$value$plusargs("begal_vos_in=%f", vos_in)) vos_in = 0.0;
        if (!$value$plusargs("begal_vos_ota=%f", vos_ota)) vos_ota = 0.0;
        dt     = STEP_PS * 1e-12;
        a_s1   = lag(s1_pole);
        a_ls   = lag(ls_pole);
        a_s2   = lag(s2_pole);
        a_pa   = lag(pa_pole);
        a_buf  = lag(buf_pole);
        a_hp   = lag(load_hp);
        a_bias = 1.0 - $exp(-dt / tau_bias);
        v_s1 = 0.0; v_ls = 0.0; v_s2 = 0.0; v_pa = 0.0; v_pin = 0.0; v_dc = 0.0;
        ctl  = 0.0; bias = 0.0; vout = 0.0;
        gain1 = 0.0; gain2 = 0.0; vc_now = 0.0 / 0.0;
    end

    always begin
        #(STEP_PS);

        // stage gains, recomputed only when VC moves
        if (vc != vc_now) begin
            vc_now = vc;
            gain1  = stage_gain(vc, s1_k, s1_a, s1_b, s1_lam, s1_vov, s1_d);
            gain2  = stage_gain(vc, s2_k, s2_a, s2_b, s2_lam, s2_vov, s2_d);
        end

        // bias lines
        bias += ((pd_n === 1'b1 ? 1.0 : 0.0) - bias) * a_bias;

        // offset loop: the integrator senses the pins, reset holds it on ref
        if (int_rst !== 1'b0)
            ctl = 0.0;
        else
            ctl = clip(ctl + (v_pin - vos_ota) * dt / (acq === 1'b1 ? tau_acq : tau_hold), ctl_max);
        corr1 = gm1_range * $tanh(gm1_gain * ctl / gm1_range);
        corr2 = gm2_range * $tanh(gm2_gain * ctl / gm2_range);

        // signal path, differential
        gate   = vin + vos_in - corr1;
        v_s1  += (bias * gain1 * gate - v_s1) * a_s1;
        v_ls  += (ls_gain * v_s1 - v_ls) * a_ls;
        v_s2  += (bias * (gain2 * v_ls - corr2) - v_s2) * a_s2;
        v_pa  += (bias * pa_gain * v_s2 - v_pa) * a_pa;
        v_pin += (bias * buf_gain * v_pa - v_pin) * a_buf;

        // load: 100 pF coupling into 1 k
        v_dc  += (v_pin - v_dc) * a_hp;
        vout   = v_pin - v_dc;
    end

endmodule
