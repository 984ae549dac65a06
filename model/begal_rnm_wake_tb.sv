// ============================================================================
// begal_rnm_wake_tb.sv : model wake-up with the sequencer, as the wakeup bench
// ============================================================================
// The stimulus of benches/wakeup.sp: CLK 125 MHz, RST_N released at 10 ns,
// EN at 20.3 ns, a 1.244 Gb/s 1010 preamble of 14 mVppd with 50 ps edges.
// The input offset is the model's own (+begal_vos_in=V), since acq_gain
// scales the signal and not the offset. +vc=V (1.62), +acq_cycles=N (30),
// +stop_ns=T (1300); +out_file=F gets v_load, v_pins and v_en each 10 ps, in
// the wrdata form that measure/wake.py reads.

`timescale 1ps / 1fs

module begal_rnm_wake_tb;

    localparam real STEP_PS = 10.0;
    localparam real TBIT_PS = 1e12 / 1.244e9;
    localparam real EDGE_PS = 50.0;
    localparam real SWING   = 7e-3;        // V, each side of the offset
    localparam real VDDL    = 1.2;

    real  vin, vc, vout, stop_ns;
    logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    logic pd_n, int_rst, acq, ready, agc_mode, agc_start;
    logic [7:0] acq_cycles;
    int   cycles, out_file;
    string out_path;

    begal_seq seq (
        .CLK(clk), .RST_N(rst_n), .EN(en), .REACQ(1'b0), .AGC_EN(1'b0),
        .ACQ_CYCLES(acq_cycles), .PD_N(pd_n), .INT_RST(int_rst), .ACQ(acq),
        .READY(ready), .AGC_MODE(agc_mode), .AGC_START(agc_start)
    );

    begal_rnm #(.STEP_PS(STEP_PS)) dut (
        .vin(vin), .vc(vc), .pd_n(pd_n), .int_rst(int_rst), .acq(acq),
        .agc_mode(agc_mode), .agc_start(agc_start), .vout(vout)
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

    // 1010 preamble: up over the first 50 ps of each 2-bit period, down over
    // the 50 ps after one bit
    function automatic real preamble(input real t);
        real phase;
        phase = t - 2.0 * TBIT_PS * $floor(t / (2.0 * TBIT_PS));
        if (phase < EDGE_PS)             return -SWING + 2.0 * SWING * phase / EDGE_PS;
        if (phase < TBIT_PS)             return SWING;
        if (phase < TBIT_PS + EDGE_PS)   return SWING - 2.0 * SWING * (phase - TBIT_PS) / EDGE_PS;
        return -SWING;
    endfunction

    initial begin
        if (!$value$plusargs("out_file=%s", out_path)) $fatal(1, "no +out_file");
        if (!$value$plusargs("vc=%f", vc)) vc = 1.62;
        if (!$value$plusargs("acq_cycles=%d", cycles)) cycles = 30;
        if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 1300.0;
        acq_cycles = cycles[7:0];
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "cannot open %s", out_path);
        vin = preamble(0.0);
        #10_000 rst_n = 1'b1;
        #10_300 en = 1'b1;
    end

    always begin
        #(STEP_PS);
        vin = preamble($realtime);
        // the model has no common mode at the load: v_cm is 0
        $fdisplay(out_file, "%.5e %.6e %.5e %.6e %.5e %.3f %.5e %.1f %.5e %.3f", $realtime * 1e-12, vout,
                  $realtime * 1e-12, dut.v_pin, $realtime * 1e-12, en ? VDDL : 0.0,
                  $realtime * 1e-12, 0.0, $realtime * 1e-12, acq ? VDDL : 0.0);
        if ($realtime >= stop_ns * 1e3) begin
            $fclose(out_file);
            $finish;
        end
    end

endmodule
