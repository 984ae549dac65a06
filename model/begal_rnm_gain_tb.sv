// ============================================================================
// begal_rnm_gain_tb.sv : model gain at 20 MHz against VC, in hold
// ============================================================================
// +vc_file=F lists the VC points, one a line; +out_file=F gets "vc gain_db".
// The input is a 1 mV sine at 20 MHz; each point settles +settle=N periods
// (default 1) and is demodulated over the next. One period is enough for
// small VC steps; after a large one the load's 100 pF coupling needs about
// 20 periods.

`timescale 1ps / 1fs

module begal_rnm_gain_tb;

    localparam real STEP_PS   = 10.0;
    localparam real FREQ      = 20e6;
    localparam real AMPLITUDE = 1e-3;
    localparam int  PERIOD    = 5000;      // steps in one period
    localparam real PI        = 3.14159265358979;

    real  vin, vc, vout;
    logic pd_n, int_rst, acq;

    begal_rnm #(.STEP_PS(STEP_PS)) dut (
        .vin(vin), .vc(vc), .pd_n(pd_n), .int_rst(int_rst), .acq(acq),
        .agc_mode(1'b0), .agc_start(1'b0), .vout(vout)
    );

    always begin
        #(STEP_PS);
        vin = AMPLITUDE * $sin(2.0 * PI * FREQ * $realtime * 1e-12);
    end

    string vc_path, out_path;
    int    vc_file, out_file, settle;
    real   point, phase, in_phase, quadrature, gain_db;
    real   points [$];

    initial begin
        vin = 0.0; pd_n = 1'b1; int_rst = 1'b0; acq = 1'b0;
        if (!$value$plusargs("vc_file=%s", vc_path)) $fatal(1, "no +vc_file");
        if (!$value$plusargs("out_file=%s", out_path)) $fatal(1, "no +out_file");
        if (!$value$plusargs("settle=%d", settle)) settle = 1;
        vc_file = $fopen(vc_path, "r");
        if (vc_file == 0) $fatal(1, "cannot open %s", vc_path);
        while ($fscanf(vc_file, "%f", point) == 1) points.push_back(point);
        $fclose(vc_file);
        if (points.size() == 0) $fatal(1, "%s: no VC points", vc_path);
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "cannot open %s", out_path);

        // bias up and the load's coupling settled
        vc = points[0];
        #(2_000_000);

        foreach (points[i]) begin
            vc = points[i];
            #(settle * PERIOD * STEP_PS);
            in_phase = 0.0;
            quadrature = 0.0;
            repeat (PERIOD) begin
                #(STEP_PS);
                phase = 2.0 * PI * FREQ * $realtime * 1e-12;
                in_phase += vout * $sin(phase);
                quadrature += vout * $cos(phase);
            end
            gain_db = 20.0 * $log10(2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / PERIOD / AMPLITUDE);
            $fdisplay(out_file, "%.6f %.6f", vc, gain_db);
        end
        $fclose(out_file);
        $finish;
    end

endmodule
