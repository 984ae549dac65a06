// ============================================================================
// begal_rnm_agc_tb.sv : model AGC bursts with the sequencer, as the agc bench
// ============================================================================
// The stimulus of benches/agc.sp: CLK 125 MHz, RST_N released at 10 ns, EN
// at 20.3 ns with AGC_EN high throughout, REACQ pulses of 30 ns at 840.3 and
// 1530.3 ns, VC pin at +vc=V. Two copies of the model share the sequencer,
// each fed a 1.244 Gb/s 1010 preamble with 50 ps edges whose envelope steps
// 32, 320, 32 mVppd (copy a) and 100, 1000, 100 mVppd (copy b) at the REACQ
// pulses. The 20 mV input offset is the model's own (+begal_vos_in=V).
// +acq_cycles=N (64), +stop_ns=T (2220); +out_a=F and +out_b=F get v_load,
// v_pins, v_acq and v_reacq each 20 ps in the wrdata form that
// measure/agc.py reads.

`timescale 1ps / 1fs

module begal_rnm_agc_tb;

    localparam real STEP_PS  = 10.0;
    localparam real WRITE_PS = 20.0;
    localparam real TBIT_PS  = 1e12 / 1.244e9;
    localparam real EDGE_PS  = 50.0;
    localparam real VDDL     = 1.2;
    localparam real T2_PS    = 840_300.0;
    localparam real T3_PS    = 1_530_300.0;

    real  vin_a, vin_b, vc, vout_a, vout_b, stop_ns;
    logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, reacq = 1'b0;
    logic pd_n, int_rst, acq, ready, agc_mode, agc_start;
    logic [7:0] acq_cycles;
    int   cycles, file_a, file_b;
    string path_a, path_b;

    begal_seq seq (
        .CLK(clk), .RST_N(rst_n), .EN(en), .REACQ(reacq), .AGC_EN(1'b1),
        .ACQ_CYCLES(acq_cycles), .PD_N(pd_n), .INT_RST(int_rst), .ACQ(acq),
        .READY(ready), .AGC_MODE(agc_mode), .AGC_START(agc_start)
    );

    begal_rnm #(.STEP_PS(STEP_PS)) dut_a (
        .vin(vin_a), .vc(vc), .pd_n(pd_n), .int_rst(int_rst), .acq(acq),
        .agc_mode(agc_mode), .agc_start(agc_start), .vout(vout_a)
    );

    begal_rnm #(.STEP_PS(STEP_PS)) dut_b (
        .vin(vin_b), .vc(vc), .pd_n(pd_n), .int_rst(int_rst), .acq(acq),
        .agc_mode(agc_mode), .agc_start(agc_start), .vout(vout_b)
    );

    // clock: rises at 50 ps of each 8 ns, as the deck's pulse
    initial begin
        #50;
        forever begin
            clk = 1'b1;
            #4000;
            clk = 1'b0;
            #4000;
        end
    end

    // 1010 preamble of +-1: up over the first 50 ps of each 2-bit period,
    // down over the 50 ps after one bit
    function automatic real preamble(input real t);
        real phase;
        phase = t - 2.0 * TBIT_PS * $floor(t / (2.0 * TBIT_PS));
        if (phase < EDGE_PS)             return -1.0 + 2.0 * phase / EDGE_PS;
        if (phase < TBIT_PS)             return 1.0;
        if (phase < TBIT_PS + EDGE_PS)   return 1.0 - 2.0 * (phase - TBIT_PS) / EDGE_PS;
        return -1.0;
    endfunction

    // burst envelope, peak-to-peak differential EMF, stepping over 50 ps
    function automatic real envelope(input real t, input real low, input real high);
        if (t < T2_PS)                   return low;
        if (t < T2_PS + EDGE_PS)         return low + (high - low) * (t - T2_PS) / EDGE_PS;
        if (t < T3_PS)                   return high;
        if (t < T3_PS + EDGE_PS)         return high + (low - high) * (t - T3_PS) / EDGE_PS;
        return low;
    endfunction

    initial begin
        if (!$value$plusargs("out_a=%s", path_a)) $fatal(1, "no +out_a");
        if (!$value$plusargs("out_b=%s", path_b)) $fatal(1, "no +out_b");
        if (!$value$plusargs("vc=%f", vc)) vc = 1.17;
        if (!$value$plusargs("acq_cycles=%d", cycles)) cycles = 64;
        if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 2220.0;
        acq_cycles = cycles[7:0];
        file_a = $fopen(path_a, "w");
        file_b = $fopen(path_b, "w");
        if (file_a == 0 || file_b == 0) $fatal(1, "cannot open %s or %s", path_a, path_b);
        vin_a = 0.0;
        vin_b = 0.0;
        #10_000 rst_n = 1'b1;
        #10_300 en = 1'b1;
    end

    // REACQ: 30 ns at each burst start
    initial begin
        #(T2_PS) reacq = 1'b1;
        #30_000  reacq = 1'b0;
        #(T3_PS - T2_PS - 30_000.0) reacq = 1'b1;
        #30_000  reacq = 1'b0;
    end

    always begin
        #(STEP_PS);
        vin_a = envelope($realtime, 0.032, 0.320) * preamble($realtime) / 2.0;
        vin_b = envelope($realtime, 0.100, 1.000) * preamble($realtime) / 2.0;
    end

    always begin
        #(WRITE_PS);
        $fdisplay(file_a, "%.5e %.6e %.5e %.6e %.5e %.3f %.5e %.3f", $realtime * 1e-12, vout_a,
                  $realtime * 1e-12, dut_a.v_pin, $realtime * 1e-12, acq ? VDDL : 0.0,
                  $realtime * 1e-12, reacq ? VDDL : 0.0);
        $fdisplay(file_b, "%.5e %.6e %.5e %.6e %.5e %.3f %.5e %.3f", $realtime * 1e-12, vout_b,
                  $realtime * 1e-12, dut_b.v_pin, $realtime * 1e-12, acq ? VDDL : 0.0,
                  $realtime * 1e-12, reacq ? VDDL : 0.0);
        if ($realtime >= stop_ns * 1e3) begin
            $fclose(file_a);
            $fclose(file_b);
            $finish;
        end
    end

    // vci of each copy at the end of each ACQ, as the deck measures it
    initial begin
        #676_000   $display("vc_a_1 = %.6f\nvc_b_1 = %.6f", dut_a.vci, dut_b.vci);
        #696_000   $display("vc_a_2 = %.6f\nvc_b_2 = %.6f", dut_a.vci, dut_b.vci);
        #688_000   $display("vc_a_3 = %.6f\nvc_b_3 = %.6f", dut_a.vci, dut_b.vci);
    end

endmodule
