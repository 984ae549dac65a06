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
    // Parameter set (typical corner, model bench run of the committed circuit)
    // ------------------------------------------------------------------------
    // gain stage i: Kwon and Ryu's eq. (6) for the pair's Vds, gm1 = beta Vds
    // limited at beta Vov, cascode divider gm3/(gm3 + gds1) with
    // gds1 = beta (A - VC), tail current (and B) falling as VC falls
    real s1_k    = 51.0;     // beta1 R_L, 1/V, with the input network
    real s1_a    = 1.665;    // A = VG1 + Vdsat3 - VTH1 + VTH3
    real s1_b    = 0.0040;   // B = 2 I / beta1 at VC_MAX, V^2
    real s1_g3   = 0.060;    // gm3 / beta1, V
    real s1_ve   = 2.0;      // tail's I / (dI/dVC), V
    real s1_vov  = 0.20;     // pair's overdrive in saturation, V
    real s2_k    = 52.0;
    real s2_a    = 1.655;
    real s2_b    = 0.0040;
    real s2_g3   = 0.060;
    real s2_ve   = 2.0;
    real s2_vov  = 0.20;

    // fixed gains at 20 MHz
    real ls_gain  = 0.890;   // level shifter into stage 2
    real pa_gain  = 3.40;    // post_amp into the buffer
    real buf_gain = 0.760;   // buffer into the load, band centre

    // poles, Hz; the load's coupling high-pass
    real s1_pole  = 2.0e9;   // source, R_IN and stage 1 into the level shifter
    real ls_pole  = 5.0e9;
    real s2_pole  = 2.0e9;
    real pa_pole  = 1.5e9;
    real buf_pole = 5.0e9;
    real load_hp  = 1.45e6;  // 100 pF into 1 k plus the followers' 1/gm

    // offset loop
    real gm1_range = 0.022;  // V at the gates, full steering
    real gm1_gain  = 0.080;  // V at the gates per V of ctl - ref
    real gm2_range = 0.072;  // V at stage 2's outputs, full steering
    real gm2_gain  = 0.246;
    real ctl_max   = 1.2;    // integrator output swing about ref, V
    real tau_acq   = 105e-9; // R_acq C
    real tau_hold  = 6.0e-6; // R_hold C
    real vos_in    = 0.0;    // input-referred offset, V (+begal_vos_in=)
    real vos_ota   = 0.0;    // OTA input offset, the residual at the pins (+begal_vos_ota=)

    // power-up
    real tau_bias  = 20e-9;  // bias lines after PD_N rises

    real vc_min    = 1.17;   // control window, for reference only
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
        else if (name == "s1_g3")     begin s1_g3     = value; set_param = 3; end
        else if (name == "s1_ve")     begin s1_ve     = value; set_param = 4; end
        else if (name == "s1_vov")    begin s1_vov    = value; set_param = 5; end
        else if (name == "s2_k")      begin s2_k      = value; set_param = 6; end
        else if (name == "s2_a")      begin s2_a      = value; set_param = 7; end
        else if (name == "s2_b")      begin s2_b      = value; set_param = 8; end
        else if (name == "s2_g3")     begin s2_g3     = value; set_param = 9; end
        else if (name == "s2_ve")     begin s2_ve     = value; set_param = 10; end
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
    function automatic real stage_gain(input real v, input real k, input real a, input real b0,
                                       input real g3, input real ve, input real vov);
        real b, vds, gm, gds;
        b   = b0 * (1.0 + (v - vc_max) / ve);
        if (b < 1e-9) b = 1e-9;
        vds = triode_vds(v - a, b);
        gm  = vds / $sqrt(1.0 + (vds / vov) ** 2);         // beta Vds, up to beta Vov
        gds = (a > v) ? a - v : 0.0;                       // beta (A - VC) in triode
        stage_gain = k * gm * g3 / (g3 + gds);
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
    real gain1, gain2;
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
    end

    // stage gains move only with VC
    always @(vc) begin
        gain1 = stage_gain(vc, s1_k, s1_a, s1_b, s1_g3, s1_ve, s1_vov);
        gain2 = stage_gain(vc, s2_k, s2_a, s2_b, s2_g3, s2_ve, s2_vov);
    end

    always begin
        #(STEP_PS);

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
