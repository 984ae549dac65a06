// ============================================================================
// begal_rnm_ac_tb.sv : model gain against frequency at one VC, in hold
// ============================================================================
// +freq_file=F lists the frequencies (Hz), rising, one a line; +out_file=F
// gets "freq gain_db"; +vc=V (default 1.62). The sine keeps its phase
// across frequencies, each point settles 5 ns and is demodulated over whole
// periods spanning at least 20 ns. The first point settles 2 us for the
// load's coupling.

`timescale 1ps / 1fs

module begal_rnm_ac_tb;

    localparam real STEP_PS   = 10.0;
    localparam real AMPLITUDE = 1e-3;
    localparam real SETTLE_PS = 5000.0;
    localparam real WINDOW_PS = 20000.0;
    localparam real PI        = 3.14159265358979;

    real  vin, vc, vout;
    logic pd_n, int_rst, acq;

    begal_rnm #(.STEP_PS(STEP_PS)) dut (
        .vin(vin), .vc(vc), .pd_n(pd_n), .int_rst(int_rst), .acq(acq),
        .agc_mode(1'b0), .agc_start(1'b0), .vout(vout)
    );

    string freq_path, out_path;
    int    freq_file, out_file, count;
    real   point, freq, phase, in_phase, quadrature, periods, gain_db;
    real   points [$];

    // one step of the source, phase kept across frequency changes
    task automatic tick();
        #(STEP_PS);
        phase += 2.0 * PI * freq * STEP_PS * 1e-12;
        if (phase > 2.0 * PI) phase -= 2.0 * PI;
        vin = AMPLITUDE * $sin(phase);
    endtask

    initial begin
        vin = 0.0; pd_n = 1'b1; int_rst = 1'b0; acq = 1'b0; phase = 0.0;
        if (!$value$plusargs("freq_file=%s", freq_path)) $fatal(1, "no +freq_file");
        if (!$value$plusargs("out_file=%s", out_path)) $fatal(1, "no +out_file");
        if (!$value$plusargs("vc=%f", vc)) vc = 1.62;
        freq_file = $fopen(freq_path, "r");
        if (freq_file == 0) $fatal(1, "cannot open %s", freq_path);
        while ($fscanf(freq_file, "%f", point) == 1) points.push_back(point);
        $fclose(freq_file);
        if (points.size() == 0) $fatal(1, "%s: no frequencies", freq_path);
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "cannot open %s", out_path);

        freq = points[0];
        repeat (200_000) tick();

        foreach (points[i]) begin
            freq = points[i];
            repeat (int'(SETTLE_PS / STEP_PS)) tick();
            periods = $ceil(WINDOW_PS * 1e-12 * freq);
            count = int'($floor(periods / freq / (STEP_PS * 1e-12) + 0.5));
            in_phase = 0.0;
            quadrature = 0.0;
            repeat (count) begin
                tick();
                in_phase += vout * $sin(phase);
                quadrature += vout * $cos(phase);
            end
            gain_db = 20.0 * $log10(2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / count / AMPLITUDE);
            $fdisplay(out_file, "%.6e %.6f", freq, gain_db);
        end
        $fclose(out_file);
        $finish;
    end

endmodule
