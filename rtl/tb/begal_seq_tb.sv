// ============================================================================
// begal_seq_tb.sv : self-checking testbench of the wake-up sequencer
// ============================================================================
// The model's output is the harness load behind the 100 pF coupling, which
// holds no DC, so the offset is read at the pins (model.v_pin), where the
// offset row measures it.

`timescale 1ns/1ps

module begal_seq_tb;

  localparam real PERIOD        = 8.0;   // 125 MHz
  localparam int  SETTLE_CLOCKS = 16;
  localparam int  INPUT_EDGES   = 3;     // two synchroniser flops, then the output flops
  localparam int  SEED          = 20261223;

  typedef enum logic [2:0] {OFF, SETTLE, ACQ, HOLD, BAD} phase_t;

  // ==========================================================================
  // DUT and clock
  // ==========================================================================
  logic       clk = 1'b0;
  logic       clk_run = 1'b0;
  logic       rst_n, en, reacq;
  logic [7:0] acq_cycles;
  logic       pd_n, int_rst, acq, ready;
  logic       agc_en = 1'b0;
  logic       agc_mode, agc_start;

  begal_seq dut (
      .CLK       (clk),
      .RST_N     (rst_n),
      .EN        (en),
      .REACQ     (reacq),
      .AGC_EN    (agc_en),
      .ACQ_CYCLES(acq_cycles),
      .PD_N      (pd_n),
      .INT_RST   (int_rst),
      .ACQ       (acq),
      .READY     (ready),
      .AGC_MODE  (agc_mode),
      .AGC_START (agc_start)
  );

  // stopped clock keeps its level, so edges stay on the 4 ns grid
  initial forever begin
    #(PERIOD / 2);
    if (clk_run) clk = ~clk;
  end

  // ==========================================================================
  // System: a second sequencer driving the model
  // ==========================================================================
  localparam real VC_MAX       = 1.62;     // benches/begal_params.sp
  localparam real VOS_IN       = 10e-3;    // input offset, EMF, as in the wakeup bench
  localparam real OFFSET_LIMIT = 15e-3;    // residual offset row
  localparam real WAKE_NS      = 600.0;    // enable to usable
  localparam real GAIN_DB      = 16.0;     // least top of the dB-linear window
  localparam real TONE_HZ      = 20e6;
  localparam real TONE_V       = 2e-3;
  localparam real PI           = 3.14159265358979;

  logic       sys_rst_n = 1'b1;
  logic       sys_en    = 1'b0;
  logic       sys_reacq = 1'b0;
  logic [7:0] sys_cycles = 8'd30;
  logic       sys_pd_n, sys_int_rst, sys_acq, sys_ready;
  real        sys_vin = 0.0;
  real        sys_vc  = 0.0;
  real        sys_vout;

  begal_seq sys_seq (
      .CLK       (clk),
      .RST_N     (sys_rst_n),
      .EN        (sys_en),
      .REACQ     (sys_reacq),
      .AGC_EN    (1'b0),
      .ACQ_CYCLES(sys_cycles),
      .PD_N      (sys_pd_n),
      .INT_RST   (sys_int_rst),
      .ACQ       (sys_acq),
      .READY     (sys_ready),
      .AGC_MODE  (),
      .AGC_START ()
  );

  begal_rnm model (
      .vin    (sys_vin),
      .vc     (sys_vc),
      .pd_n   (sys_pd_n),
      .int_rst(sys_int_rst),
      .acq    (sys_acq),
      .vout   (sys_vout)
  );

  // ==========================================================================
  // Figures
  // ==========================================================================
  int failures       = 0;
  int reset_unknowns = 0;

  function automatic void fail(string message);
    failures++;
    $display("FAIL %0.3f ns: %s", $realtime, message);
  endfunction

  function automatic phase_t phase_of(logic p, logic r, logic a, logic y);
    case ({p, r, a, y})
      4'b0100: return OFF;
      4'b1100: return SETTLE;
      4'b1010: return ACQ;
      4'b1001: return HOLD;
      default: return BAD;
    endcase
  endfunction

  function automatic string phase_name(phase_t phase);
    case (phase)
      OFF:     return "OFF";
      SETTLE:  return "SETTLE";
      ACQ:     return "ACQ";
      HOLD:    return "HOLD";
      default: return "illegal";
    endcase
  endfunction

  // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits
  function automatic bit outputs_unknown();
    return (^{pd_n, int_rst, acq, ready, agc_mode, agc_start}) === 1'bx;
  endfunction

  function automatic phase_t phase_now();
    return phase_of(pd_n, int_rst, acq, ready);
  endfunction

  function automatic int acq_length(logic [7:0] cycles);
    return (cycles == 8'd0) ? 1 : int'(cycles);
  endfunction

  // ==========================================================================
  // Causes: clock edges since each input event
  // ==========================================================================
  int  since_en_rise    = 1000;
  int  since_en_fall    = 1000;
  int  since_reacq_rise = 1000;
  int  since_release    = 1000;
  int  since_agc_change = 1000;
  bit  reset_hit        = 1'b0;
  logic agc_last        = 1'b0;   // AGC_EN now
  logic agc_before      = 1'b0;   // AGC_EN before its last change

  always @(en) begin
    if (en === 1'b1) since_en_rise = 0;
    if (en === 1'b0) since_en_fall = 0;
  end

  always @(reacq) if (reacq === 1'b1) since_reacq_rise = 0;

  always @(agc_en) begin
    agc_before       = agc_last;
    agc_last         = agc_en;
    since_agc_change = 0;
  end

  always @(rst_n) begin
    if (rst_n === 1'b1) since_release = 0;
    else reset_hit = 1'b1;
  end

  always @(posedge clk) begin
    if (since_en_rise < 1000) since_en_rise++;
    if (since_en_fall < 1000) since_en_fall++;
    if (since_reacq_rise < 1000) since_reacq_rise++;
    if (since_release < 1000) since_release++;
    if (since_agc_change < 1000) since_agc_change++;
  end

  // AGC_EN as the sequencer sees it once synchronised
  function automatic logic agc_seen();
    return (since_agc_change >= INPUT_EDGES) ? agc_en : agc_before;
  endfunction

  // ==========================================================================
  // Monitor
  // ==========================================================================
  // Outputs decoded at every falling edge; each change of phase is checked
  // against its cause and each finished run against its length. A restart
  // of ACQ by AGC_EN begins a new run.
  bit     monitor_on = 1'b0;
  phase_t previous   = OFF;
  logic   previous_mode = 1'b0;
  int     run        = 0;
  int     run_limit_told = 0;
  int     agc_starts = 0;

  always @(negedge clk) if (monitor_on) begin
    phase_t now;

    if (outputs_unknown()) begin
      reset_unknowns++;
      $display("FAIL %0.3f ns: unknown output PD_N=%b INT_RST=%b ACQ=%b READY=%b",
               $realtime, pd_n, int_rst, acq, ready);
    end else begin
      now = phase_now();

      if (now == BAD)
        fail($sformatf("illegal outputs PD_N=%b INT_RST=%b ACQ=%b READY=%b",
                       pd_n, int_rst, acq, ready));
      else if (rst_n === 1'b0 && now != OFF)
        fail($sformatf("%s while RST_N is low", phase_name(now)));

      if (now != BAD && previous != BAD) check_agc(previous, now);
      if (agc_start === 1'b1) agc_starts++;

      if (now != previous || (now == ACQ && agc_start === 1'b1)) begin
        if (now != previous) check_change(previous, now);
        run = 1;
        run_limit_told = 0;
      end else begin
        run++;
      end

      // a run that outlasts its length is told once
      if (!run_limit_told && now == SETTLE && run > SETTLE_CLOCKS) begin
        fail($sformatf("SETTLE longer than %0d clocks", SETTLE_CLOCKS));
        run_limit_told = 1;
      end
      if (!run_limit_told && now == ACQ && run > acq_length(acq_cycles)) begin
        fail($sformatf("ACQ longer than %0d clocks (ACQ_CYCLES %0d)",
                       acq_length(acq_cycles), acq_cycles));
        run_limit_told = 1;
      end

      previous      = now;
      previous_mode = agc_mode;
      reset_hit     = (rst_n !== 1'b1);
    end
  end

  function automatic void check_change(phase_t from, phase_t to);
    string change = $sformatf("%s -> %s", phase_name(from), phase_name(to));
    case (to)
      OFF:
        if (!reset_hit && since_en_fall != INPUT_EDGES)
          fail($sformatf("%s without RST_N, or %0d clocks after EN fell", change, INPUT_EDGES));
      SETTLE: begin
        if (from != OFF) fail($sformatf("illegal change %s", change));
        else if (since_en_rise != INPUT_EDGES && since_release != INPUT_EDGES)
          fail($sformatf("%s not %0d clocks after EN rose or RST_N was released",
                         change, INPUT_EDGES));
      end
      ACQ:
        if (from == SETTLE) begin
          if (run != SETTLE_CLOCKS)
            fail($sformatf("SETTLE lasted %0d clocks, expected %0d", run, SETTLE_CLOCKS));
        end else if (from == HOLD) begin
          if (since_reacq_rise != INPUT_EDGES && since_agc_change != INPUT_EDGES)
            fail($sformatf("%s not %0d clocks after a REACQ rise or an AGC_EN change",
                           change, INPUT_EDGES));
        end else begin
          fail($sformatf("illegal change %s", change));
        end
      HOLD:
        if (from != ACQ) fail($sformatf("illegal change %s", change));
        else if (run != acq_length(acq_cycles))
          fail($sformatf("ACQ lasted %0d clocks, expected %0d (ACQ_CYCLES %0d)",
                         run, acq_length(acq_cycles), acq_cycles));
      default: ;
    endcase
  endfunction

  // AGC_MODE takes the synchronised AGC_EN in SETTLE and on the first clock of
  // an ACQ only; a change seen in ACQ restarts it, one seen in HOLD starts it.
  function automatic void check_agc(phase_t from, phase_t to);
    bit changed = (since_agc_change == INPUT_EDGES) && (agc_en !== agc_before);
    bit entry   = (to == ACQ) && (from != ACQ || changed);

    if (agc_start !== entry)
      fail(entry ? $sformatf("AGC_START %b on the first clock of ACQ", agc_start)
                 : $sformatf("AGC_START %b in %s, not the first clock of ACQ",
                             agc_start, phase_name(to)));

    if (to == OFF) begin
      if (agc_mode !== 1'b0) fail($sformatf("AGC_MODE %b in OFF", agc_mode));
    end else if (agc_mode !== agc_seen()) begin
      fail($sformatf("AGC_MODE %b in %s, synchronised AGC_EN %b",
                     agc_mode, phase_name(to), agc_seen()));
    end

    if (agc_mode !== previous_mode && (to == HOLD || (to == ACQ && !entry)))
      fail($sformatf("AGC_MODE changed %b -> %b in %s", previous_mode, agc_mode,
                     to == HOLD ? "HOLD" : "ACQ after its first clock"));
    if (from == HOLD && to == HOLD && changed)
      fail("AGC_EN change in HOLD did not start ACQ");
  endfunction

  // ==========================================================================
  // Stimulus helpers
  // ==========================================================================
  // a time after the next rising edge, never on a clock edge; called at a
  // falling edge with this_cycle set, a time before the next rising edge
  task automatic off_grid(bit this_cycle = 1'b0);
    int picoseconds;
    if (this_cycle) begin
      #($urandom_range(10, 3990) * 1ps);
    end else begin
      @(posedge clk);
      picoseconds = $urandom_range(10, 7990);
      if (picoseconds == 4000) picoseconds = 4010;
      #(picoseconds * 1ps);
    end
  endtask

  task automatic clocks(int count);
    repeat (count) @(negedge clk);
  endtask

  // rising edges until the outputs show the phase, sampled at the falling edge
  task automatic edges_until(phase_t target, int limit, output int edges);
    edges = 0;
    while (edges < limit) begin
      @(posedge clk);
      edges++;
      @(negedge clk);
      if (phase_now() == target) return;
    end
    edges = -1;
  endtask

  task automatic expect_edges(phase_t target, int expected, string what);
    int edges;
    edges_until(target, 600, edges);
    if (edges < 0) fail($sformatf("%s: %s not reached", what, phase_name(target)));
    else if (edges != expected)
      fail($sformatf("%s: %s after %0d clocks, expected %0d", what, phase_name(target), edges, expected));
  endtask

  task automatic reach(phase_t target, int limit, string what);
    int edges;
    edges_until(target, limit, edges);
    if (edges < 0) fail($sformatf("%s: %s not reached in %0d clocks", what, phase_name(target), limit));
  endtask

  task automatic expect_phase(phase_t target, string what);
    phase_t now = phase_now();
    if (now != target)
      fail($sformatf("%s: outputs show %s, expected %s", what, phase_name(now), phase_name(target)));
  endtask

  // EN up off the grid; PD_N after the synchroniser, then the whole sequence
  task automatic wake(logic [7:0] cycles, string what);
    acq_cycles = cycles;
    off_grid();
    en = 1'b1;
    expect_edges(SETTLE, INPUT_EDGES, {what, ", EN rise"});
    expect_edges(ACQ, SETTLE_CLOCKS, {what, ", SETTLE"});
    expect_edges(HOLD, acq_length(cycles), {what, ", ACQ"});
    if (ready !== 1'b1) fail({what, ": READY low in HOLD"});
  endtask

  task automatic sleep(string what, bit this_cycle = 1'b0);
    off_grid(this_cycle);
    en = 1'b0;
    if (phase_now() != OFF) expect_edges(OFF, INPUT_EDGES, {what, ", EN fall"});
    clocks(8);
    expect_phase(OFF, {what, ", EN low"});
  endtask

  task automatic reacquire(string what);
    off_grid();
    reacq = 1'b1;
    expect_edges(ACQ, INPUT_EDGES, {what, ", REACQ rise"});
    if (ready !== 1'b0) fail({what, ": READY high in ACQ"});
    expect_edges(HOLD, acq_length(acq_cycles), {what, ", ACQ"});
    off_grid();
    reacq = 1'b0;
  endtask

  // wake and stop at the falling edge of the phase's clock number into + 1
  task automatic wake_into(phase_t target, int into, logic [7:0] cycles);
    int edges;
    acq_cycles = cycles;
    off_grid();
    en = 1'b1;
    if (target != OFF) begin
      edges_until(target, 600, edges);
      if (edges < 0) fail($sformatf("%s not reached", phase_name(target)));
    end else begin
      @(negedge clk);
    end
    clocks(into);
  endtask

  // ==========================================================================
  // Sequences
  // ==========================================================================
  // one reset_unknowns count and a line for any unknown output just after RST_N
  task automatic expect_known_after_reset(input string when);
    if (outputs_unknown()) begin
      reset_unknowns++;
      $display("FAIL %0.3f ns: unknown output right after RST_N%s", $realtime, when);
    end
  endtask

  task automatic reset_test();
    // inputs unknown, clock stopped: the reset alone must set every output
    en         = 1'bx;
    reacq      = 1'bx;
    agc_en     = 1'bx;
    acq_cycles = 8'bx;
    rst_n      = 1'b1;
    #3.3 rst_n = 1'b0;
    #0.05;
    expect_known_after_reset(", clock stopped");

    // clock running, inputs still unknown, reset held
    clk_run    = 1'b1;
    monitor_on = 1'b1;
    clocks(6);

    // release off the grid with EN low
    en         = 1'b0;
    reacq      = 1'b0;
    agc_en     = 1'b0;
    acq_cycles = 8'd30;
    off_grid();
    rst_n = 1'b1;
    clocks(6);
    expect_phase(OFF, "release with EN low");

    // unknown inputs again while in reset from HOLD
    wake(8'd30, "before reset with unknown inputs");
    off_grid();
    rst_n = 1'b0;
    #0.05;
    expect_known_after_reset(" from HOLD");
    en         = 1'bx;
    reacq      = 1'bx;
    agc_en     = 1'bx;
    acq_cycles = 8'bx;
    clocks(6);
    en         = 1'b1;
    reacq      = 1'b0;
    agc_en     = 1'b1;
    acq_cycles = 8'd30;
    off_grid();
    rst_n = 1'b1;
    expect_edges(SETTLE, INPUT_EDGES, "release with EN high");
    expect_edges(HOLD, SETTLE_CLOCKS + 30, "release with EN high, to HOLD");
    if (agc_mode !== 1'b1) fail("release with EN and AGC_EN high: AGC_MODE low in HOLD");
    sleep("after the reset test");
    off_grid();
    agc_en = 1'b0;
    clocks(4);
  endtask

  task automatic lengths_test();
    logic [7:0] counts[4] = '{8'd0, 8'd1, 8'd30, 8'd255};
    foreach (counts[i]) begin
      wake(counts[i], $sformatf("ACQ_CYCLES %0d", counts[i]));
      clocks(20);
      expect_phase(HOLD, $sformatf("ACQ_CYCLES %0d, HOLD kept", counts[i]));
      sleep($sformatf("ACQ_CYCLES %0d", counts[i]));
    end
  endtask

  task automatic reacquire_test();
    phase_t phases[2] = '{SETTLE, ACQ};

    // REACQ in HOLD
    wake(8'd30, "REACQ");
    reacquire("REACQ in HOLD");
    clocks(10);
    reacquire("second REACQ in HOLD");

    // a REACQ held high starts one acquisition only
    off_grid();
    reacq = 1'b1;
    expect_edges(ACQ, INPUT_EDGES, "REACQ held high");
    expect_edges(HOLD, 30, "REACQ held high, ACQ");
    clocks(60);
    expect_phase(HOLD, "REACQ held high, HOLD kept");
    off_grid();
    reacq = 1'b0;
    clocks(10);
    expect_phase(HOLD, "REACQ fall in HOLD");
    sleep("REACQ");

    // the shortest and the longest acquisition again
    wake(8'd0, "REACQ, ACQ_CYCLES 0");
    reacquire("REACQ in HOLD, ACQ_CYCLES 0");
    sleep("REACQ, ACQ_CYCLES 0");
    wake(8'd255, "REACQ, ACQ_CYCLES 255");
    reacquire("REACQ in HOLD, ACQ_CYCLES 255");
    sleep("REACQ, ACQ_CYCLES 255");

    // edges outside HOLD are ignored: the monitor checks every length
    off_grid();
    reacq = 1'b1;
    clocks(4);
    off_grid();
    reacq = 1'b0;
    clocks(4);
    expect_phase(OFF, "REACQ pulse with EN low");
    wake(8'd30, "wake after a REACQ pulse in OFF");
    sleep("REACQ pulse in OFF");
    foreach (phases[i]) begin
      wake_into(phases[i], 3, 8'd30);
      off_grid(1'b1);
      reacq = 1'b1;
      clocks(4);
      off_grid(1'b1);
      reacq = 1'b0;
      reach(HOLD, 80, $sformatf("REACQ pulse in %s", phase_name(phases[i])));
      clocks(10);
      expect_phase(HOLD, $sformatf("REACQ pulse in %s, HOLD kept", phase_name(phases[i])));
      sleep($sformatf("REACQ pulse in %s", phase_name(phases[i])));
    end
  endtask

  // EN dropped in each phase: first clock, middle, last clock
  task automatic enable_test();
    phase_t phases[4] = '{OFF, SETTLE, ACQ, HOLD};
    int     intos[3];

    foreach (phases[i]) begin
      case (phases[i])
        OFF:     intos = '{0, 1, 2};            // EN seen by 0, 1 or 2 flops
        SETTLE:  intos = '{0, 7, SETTLE_CLOCKS - 1};
        ACQ:     intos = '{0, 15, 29};
        default: intos = '{0, 10, 40};
      endcase
      foreach (intos[k]) begin
        wake_into(phases[i], intos[k], 8'd30);
        sleep($sformatf("EN drop in %s after %0d clocks", phase_name(phases[i]), intos[k]), 1'b1);
        wake(8'd30, $sformatf("wake after EN drop in %s", phase_name(phases[i])));
        sleep("after the EN drop test");
      end
    end

    // a glitch of EN shorter than a clock, then the full sequence
    off_grid();
    en = 1'b1;
    #1.5 en = 1'b0;
    clocks(8);
    expect_phase(OFF, "EN glitch");
    wake(8'd30, "wake after an EN glitch");
    sleep("after the EN glitch");
  endtask

  // RST_N asserted in each phase and anywhere in the cycle, held for
  // a fraction of a clock or several
  task automatic reset_anytime_test();
    phase_t phases[4] = '{OFF, SETTLE, ACQ, HOLD};
    int     intos[3];
    int     holds[3] = '{300, 2500, 21000};  // ps

    foreach (phases[i]) begin
      case (phases[i])
        OFF:     intos = '{0, 1, 2};
        SETTLE:  intos = '{0, 7, SETTLE_CLOCKS - 1};
        ACQ:     intos = '{0, 15, 29};
        default: intos = '{0, 10, 40};
      endcase
      foreach (intos[k]) begin
        string what = $sformatf("RST_N in %s after %0d clocks", phase_name(phases[i]), intos[k]);
        wake_into(phases[i], intos[k], 8'd30);
        off_grid(1'b1);
        rst_n = 1'b0;
        #0.05;
        if (outputs_unknown()) begin
          reset_unknowns++;
          $display("FAIL %0.3f ns: %s: unknown output", $realtime, what);
        end else begin
          expect_phase(OFF, {what, ", at once"});
        end
        #(holds[k] * 1ps);
        rst_n = 1'b1;
        expect_edges(SETTLE, INPUT_EDGES, {what, ", release with EN high"});
        expect_edges(ACQ, SETTLE_CLOCKS, {what, ", SETTLE after release"});
        expect_edges(HOLD, 30, {what, ", ACQ after release"});
        sleep(what);
      end
    end

    // reset right beside each clock edge
    wake_into(HOLD, 3, 8'd30);
    @(posedge clk);
    #(PERIOD - 0.02);
    rst_n = 1'b0;
    #0.01;
    expect_phase(OFF, "RST_N 20 ps before a rising edge");
    #1.0 rst_n = 1'b1;
    reach(HOLD, 80, "after RST_N 20 ps before a rising edge");
    @(posedge clk);
    #0.02 rst_n = 1'b0;
    #0.01;
    expect_phase(OFF, "RST_N 20 ps after a rising edge");
    @(posedge clk);
    #0.5 rst_n = 1'b1;
    reach(HOLD, 80, "after RST_N 20 ps after a rising edge");
    sleep("after the reset edge test");
  endtask

  // ==========================================================================
  // AGC_EN in every phase
  // ==========================================================================
  // rising edges until AGC_START shows, sampled at the falling edge
  task automatic edges_until_start(int limit, output int edges);
    edges = 0;
    while (edges < limit) begin
      @(posedge clk);
      edges++;
      @(negedge clk);
      if (agc_start === 1'b1) return;
    end
    edges = -1;
  endtask

  task automatic expect_start(string what, int expected = INPUT_EDGES);
    int edges;
    edges_until_start(10, edges);
    if (edges != expected)
      fail($sformatf("%s: AGC_START after %0d clocks, expected %0d", what, edges, expected));
    if (phase_now() != ACQ) fail({what, ": AGC_START outside ACQ"});
    if (ready !== 1'b0) fail({what, ": READY high on the first clock of ACQ"});
    if (agc_mode !== agc_en) fail({what, ": AGC_MODE not the new AGC_EN on the first clock of ACQ"});
  endtask

  task automatic agc_toggle(bit this_cycle = 1'b0);
    off_grid(this_cycle);
    agc_en = ~agc_en;
  endtask

  // AGC_EN set with EN low, a few clocks before the case starts
  task automatic agc_from(logic level);
    off_grid();
    agc_en = level;
    clocks(INPUT_EDGES + 1);
  endtask

  task automatic expect_starts(int first, int expected, string what);
    clocks(2);
    if (agc_starts - first != expected)
      fail($sformatf("%s: %0d AGC_START pulses, expected %0d", what, agc_starts - first, expected));
    if (phase_now() != HOLD) fail({what, ": not in HOLD at the end"});
    if (agc_mode !== agc_en) fail({what, ": AGC_MODE not AGC_EN in HOLD"});
  endtask

  // Counts in SETTLE: a change seen by clock 16 of SETTLE is taken there, one
  // seen later restarts ACQ. In ACQ (into, ACQ_CYCLES): restarts, the last
  // clock of ACQ, the first of HOLD, and the one-clock ACQ.
  task automatic agc_test();
    int         settle_intos[6]  = '{0, 7, 12, 13, 14, 15};
    int         settle_starts[6] = '{1, 1, 1, 1, 2, 2};
    int         acq_intos[7]     = '{0, 15, 26, 27, 28, 0, 0};
    logic [7:0] acq_counts[7]    = '{8'd30, 8'd30, 8'd30, 8'd30, 8'd30, 8'd1, 8'd0};
    int         hold_intos[3]    = '{0, 10, 40};
    int         first;
    string      what;

    for (int to_level = 1; to_level >= 0; to_level--) begin
      // OFF, EN low: nothing moves; the next wake takes the new level
      agc_from(~to_level[0]);
      what  = $sformatf("AGC_EN to %0d in OFF", to_level);
      first = agc_starts;
      agc_toggle();
      clocks(8);
      expect_phase(OFF, what);
      if (agc_mode !== 1'b0) fail({what, ": AGC_MODE high in OFF"});
      wake(8'd30, what);
      expect_starts(first, 1, what);
      sleep(what);

      // OFF, while EN passes the synchroniser
      for (int into = 0; into < INPUT_EDGES; into++) begin
        agc_from(~to_level[0]);
        what  = $sformatf("AGC_EN to %0d %0d clocks after EN rose", to_level, into);
        first = agc_starts;
        wake_into(OFF, into, 8'd30);
        agc_toggle(1'b1);
        reach(HOLD, 120, what);
        expect_starts(first, 1, what);
        sleep(what);
      end

      // SETTLE
      foreach (settle_intos[i]) begin
        agc_from(~to_level[0]);
        what  = $sformatf("AGC_EN to %0d in SETTLE after %0d clocks", to_level, settle_intos[i]);
        first = agc_starts;
        wake_into(SETTLE, settle_intos[i], 8'd30);
        agc_toggle(1'b1);
        reach(HOLD, 120, what);
        expect_starts(first, settle_starts[i], what);
        sleep(what);
      end

      // ACQ: restarted, ACQ_CYCLES clocks from the new first clock
      foreach (acq_intos[i]) begin
        agc_from(~to_level[0]);
        what  = $sformatf("AGC_EN to %0d in ACQ after %0d clocks, ACQ_CYCLES %0d",
                          to_level, acq_intos[i], acq_counts[i]);
        first = agc_starts;
        wake_into(ACQ, acq_intos[i], acq_counts[i]);
        agc_toggle(1'b1);
        expect_start(what);
        expect_edges(HOLD, acq_length(acq_counts[i]), {what, ", restarted ACQ"});
        expect_starts(first, 2, what);
        sleep(what);
      end

      // HOLD: ACQ after the synchroniser, READY low, AGC_MODE kept till then
      foreach (hold_intos[i]) begin
        agc_from(~to_level[0]);
        what  = $sformatf("AGC_EN to %0d in HOLD after %0d clocks", to_level, hold_intos[i]);
        first = agc_starts;
        wake_into(HOLD, hold_intos[i], 8'd30);
        agc_toggle(1'b1);
        for (int clock = 1; clock < INPUT_EDGES; clock++) begin
          @(negedge clk);
          if (phase_now() != HOLD || agc_mode !== ~to_level[0])
            fail($sformatf("%s: %s, AGC_MODE %b, %0d clocks after the change",
                           what, phase_name(phase_now()), agc_mode, clock));
        end
        expect_start(what, 1);
        expect_edges(HOLD, 30, {what, ", ACQ"});
        expect_starts(first, 2, what);

        // then REACQ: one more ACQ, the mode kept
        reacquire({what, ", then REACQ"});
        expect_starts(first, 3, {what, ", then REACQ"});
        sleep(what);
      end
    end

    // REACQ and an AGC_EN change in the same clock: one ACQ
    agc_from(1'b0);
    what  = "REACQ with an AGC_EN change in HOLD";
    first = agc_starts;
    wake_into(HOLD, 5, 8'd30);
    off_grid();
    reacq  = 1'b1;
    agc_en = 1'b1;
    expect_start(what);
    expect_edges(HOLD, 30, {what, ", ACQ"});
    expect_starts(first, 2, what);
    off_grid();
    reacq = 1'b0;
    sleep(what);

    // two changes in one ACQ: three first clocks, the mode back where it was
    agc_from(1'b0);
    what  = "AGC_EN changed twice in ACQ";
    first = agc_starts;
    wake_into(ACQ, 5, 8'd30);
    agc_toggle(1'b1);
    expect_start({what, ", first change"});
    clocks(6);
    agc_toggle(1'b1);
    expect_start({what, ", second change"});
    expect_edges(HOLD, 30, {what, ", ACQ"});
    expect_starts(first, 3, what);
    if (agc_mode !== 1'b0) fail({what, ": AGC_MODE high at the end"});
    sleep(what);
    agc_from(1'b0);
  endtask

  // ==========================================================================
  // System sequences
  // ==========================================================================
  // input offset plus an optional tone for a time; the largest |vout| and
  // vout's swing over the last part of it
  task automatic drive(real duration, real tail, real tone, output real peak, output real swing);
    real start = $realtime;
    real low   = 1e9;
    real high  = -1e9;
    peak = 0.0;
    while ($realtime < start + duration) begin
      sys_vin = VOS_IN + tone * $sin(2.0 * PI * TONE_HZ * $realtime * 1e-9);
      #0.05;
      if ($realtime >= start + duration - tail) begin
        if (sys_vout > high) high = sys_vout;
        if (sys_vout < low) low = sys_vout;
        if ((sys_vout < 0.0 ? -sys_vout : sys_vout) > peak) peak = sys_vout < 0.0 ? -sys_vout : sys_vout;
      end
    end
    swing = high - low;
  endtask

  task automatic system_test();
    real t_enable, t_ready, peak, pin_peak, swing, on_swing, gain_db;

    // powered down: the offset and a tone pass nothing
    sys_rst_n = 1'b0;
    clocks(2);
    off_grid();
    sys_rst_n = 1'b1;
    sys_vc = VC_MAX;
    drive(300.0, 300.0, TONE_V, peak, swing);
    if (sys_pd_n !== 1'b0) fail("system: PD_N high before EN");
    if (peak > 1e-3) fail($sformatf("system: %.2f mV at the output in power-down", peak * 1e3));
    sys_vin = VOS_IN;

    // wake: READY within the wake-up row, offset at the pins settled at READY
    off_grid();
    sys_en   = 1'b1;
    t_enable = $realtime;
    fork
      wait (sys_ready === 1'b1);
      drive(1000.0, 1000.0, 0.0, peak, swing);
    join_any
    disable fork;
    t_ready = $realtime;
    if (sys_ready !== 1'b1) begin
      fail("system: READY not high 1000 ns after EN");
      return;
    end
    if (t_ready - t_enable > WAKE_NS)
      fail($sformatf("system: READY %.1f ns after EN, limit %.0f ns", t_ready - t_enable, WAKE_NS));
    $display("system: READY %.1f ns after EN, pins %.3f mV, load %.3f mV",
             t_ready - t_enable, model.v_pin * 1e3, sys_vout * 1e3);
    if ((model.v_pin < 0.0 ? -model.v_pin : model.v_pin) > OFFSET_LIMIT)
      fail($sformatf("system: offset at the pins %.2f mV at READY, limit %.0f mV",
                     model.v_pin * 1e3, OFFSET_LIMIT * 1e3));

    // in HOLD: from the wake-up row's time on, the pins stay inside the
    // limit and the load's coupling has recovered; before it, the model's
    // release kick (the transistors' glitch as ACQ falls) may pass the limit
    pin_peak = 0.0;
    fork
      drive(1000.0, 1000.0 - (t_enable + WAKE_NS - t_ready), 0.0, peak, swing);
      while ($realtime < t_ready + 1000.0) begin
        #0.5;
        if ($realtime >= t_enable + WAKE_NS
            && (model.v_pin < 0.0 ? -model.v_pin : model.v_pin) > pin_peak)
          pin_peak = model.v_pin < 0.0 ? -model.v_pin : model.v_pin;
      end
    join
    $display("system: largest offset in HOLD after %.0f ns from EN, pins %.3f mV, load %.3f mV",
             WAKE_NS, pin_peak * 1e3, peak * 1e3);
    if (pin_peak > OFFSET_LIMIT)
      fail($sformatf("system: offset at the pins %.2f mV in HOLD, limit %.0f mV",
                     pin_peak * 1e3, OFFSET_LIMIT * 1e3));
    if (peak > OFFSET_LIMIT)
      fail($sformatf("system: load offset %.2f mV later than %.0f ns after EN, limit %.0f mV",
                     peak * 1e3, WAKE_NS, OFFSET_LIMIT * 1e3));

    // awake: a tone passes with at least the window's top gain
    drive(600.0, 300.0, TONE_V, peak, on_swing);
    gain_db = 20.0 * $log10(on_swing / (2.0 * TONE_V));
    $display("system: gain at VC_MAX, 20 MHz, %.2f dB", gain_db);
    if (gain_db < GAIN_DB)
      fail($sformatf("system: gain %.2f dB at VC_MAX, expected at least %.0f dB", gain_db, GAIN_DB));

    // EN low: the tone is gone
    off_grid();
    sys_en = 1'b0;
    drive(600.0, 200.0, TONE_V, peak, swing);
    if (sys_pd_n !== 1'b0) fail("system: PD_N high 600 ns after EN fell");
    if (swing > 0.01 * on_swing)
      fail($sformatf("system: %.2f mV swing 600 ns after EN fell, %.2f mV awake", swing * 1e3, on_swing * 1e3));
    sys_vin = 0.0;
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================
  int seed = SEED;

  initial begin
    void'($urandom(seed));
    reset_test();
    lengths_test();
    reacquire_test();
    enable_test();
    reset_anytime_test();
    agc_test();
    system_test();
    clocks(4);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

  // a sequence that hangs counts as a failure
  initial begin
    #5ms;
    fail("watchdog: the sequences did not finish in 5 ms");
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
