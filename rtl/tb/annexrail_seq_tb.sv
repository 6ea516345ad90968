// Self-checking bench of annexrail_seq driving the rail model
`timescale 1ns / 1ps

module annexrail_seq_tb;

  // Conditions
  localparam real PERIOD      = 100.0;
  localparam real SUPPLY      = 1.8;
  localparam real REFERENCE   = 0.6;
  localparam real ACTIVE_LOAD = 1e-3;
  localparam real LOAD_SLEW   = 5e-6;  // amperes a nanosecond, a 200 ns ramp
  localparam real READY_LEVEL = 1.164;
  localparam real RAIL_LIMIT  = 1.26;

  // Output codes as {ea_en, pass_en, preset, thin_en, ready}
  // EA_TAIL is the cycle after PASS_EN falls, in which the amplifier still runs.
  localparam logic [4:0] STANDBY = 5'b00000;
  localparam logic [4:0] EA_TAIL = 5'b10000;
  localparam logic [4:0] PREP    = 5'b11100;
  localparam logic [4:0] WAKE    = 5'b11110;
  localparam logic [4:0] ACTIVE  = 5'b11001;
  localparam logic [4:0] DRAIN   = 5'b11000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       sleep;
  logic [3:0] wake_cycles;
  logic       ea_en;
  logic       pass_en;
  logic       preset;
  logic       thin_en;
  logic       ready;
  logic [4:0] controls;

  real vin = SUPPLY;
  real vref = REFERENCE;
  real iload = 0.0;
  real vout;
  real standby_load = 0.0;

  annexrail_seq dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .sleep      (sleep),
      .wake_cycles(wake_cycles),
      .ea_en      (ea_en),
      .pass_en    (pass_en),
      .preset     (preset),
      .thin_en    (thin_en),
      .ready      (ready)
  );

  annexrail_model rail_model (
      .vin    (vin),
      .vref   (vref),
      .iload  (iload),
      .ea_en  (ea_en),
      .pass_en(pass_en),
      .preset (preset),
      .thin_en(thin_en),
      .vout   (vout)
  );

  assign controls = {ea_en, pass_en, preset, thin_en, ready};

  always #(PERIOD / 2) clk = ~clk;

  // SRAM load
  // The SRAM ramps up only once READY is high and drops to its standby draw
  // as soon as READY falls.
  always #1 begin
    if (ready !== 1'b1) iload = standby_load;
    else if (iload + LOAD_SLEW < ACTIVE_LOAD) iload = iload + LOAD_SLEW;
    else iload = ACTIVE_LOAD;
  end

  // Sequence lengths of the plan
  // These are the bench's own figures, never read from the sequencer, so that a
  // sequencer built with other lengths fails here.
  localparam int N_MIN   = 6;
  localparam int N_DRAIN = 10;

  function automatic int wake_length();
    return (wake_cycles > N_MIN) ? int'(wake_cycles) : N_MIN;
  endfunction

  // Failure log
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %t: %0s", $realtime, what);
  endtask

  function automatic string code_name(input logic [4:0] code);
    case (code)
      STANDBY: return "STANDBY";
      EA_TAIL: return "EA_TAIL";
      PREP:    return "PREP";
      WAKE:    return "WAKE";
      ACTIVE:  return "ACTIVE";
      DRAIN:   return "DRAIN";
      default: return $sformatf("{ea_en pass_en preset thin_en ready} = %b", code);
    endcase
  endfunction

  // Per-cycle sampling
  // Outputs are sampled 1 ns after each rising edge. sample_edge holds the
  // time of the edge that the latest sample belongs to.
  event sampled;
  real  edge_time = 0.0;
  real  sample_edge = 0.0;
  logic checking = 1'b0;

  always @(posedge clk) begin
    edge_time = $realtime;
    #1;
    if (checking) begin
      check_invariants();
      check_protocol();
    end
    sample_edge = edge_time;
    ->sampled;
  end

  always @(controls) begin
    if (checking && $realtime != edge_time) fail($sformatf("outputs moved between clock edges to %0s", code_name(controls)));
  end

  // Invariants
  task automatic check_invariants();
    if ($isunknown(controls)) begin
      fail($sformatf("unknown output, {ea_en pass_en preset thin_en ready} = %b", controls));
    end else begin
      if (thin_en && !preset) fail("THIN_EN high without PRESET");
      if (preset && !pass_en) fail("PRESET high without PASS_EN");
      if (pass_en && !ea_en) fail("PASS_EN high without EA_EN");
      if (ready && !(pass_en && ea_en && !preset && !thin_en))
        fail($sformatf("READY high with %0s", code_name(controls)));
    end
  endtask

  // Protocol
  // Every cycle-to-cycle step must be one that the sequence allows, whatever
  // SLEEP did, and WAKE and DRAIN must run their full length before they hand
  // on to ACTIVE and EA_TAIL.
  logic [4:0] previous = STANDBY;
  int         run_length = 1;

  function automatic bit legal_step(input logic [4:0] from, input logic [4:0] to);
    case (from)
      STANDBY: return to === STANDBY || to === PREP;
      EA_TAIL: return to === STANDBY || to === PREP;
      PREP:    return to === WAKE || to === EA_TAIL;
      WAKE:    return to === WAKE || to === ACTIVE || to === EA_TAIL;
      ACTIVE:  return to === ACTIVE || to === DRAIN;
      DRAIN:   return to === DRAIN || to === ACTIVE || to === EA_TAIL;
      default: return 1'b1;
    endcase
  endfunction

  function automatic string legal_next(input logic [4:0] from);
    case (from)
      STANDBY: return "STANDBY or PREP";
      EA_TAIL: return "STANDBY or PREP";
      PREP:    return "WAKE or EA_TAIL";
      WAKE:    return "WAKE, ACTIVE or EA_TAIL";
      ACTIVE:  return "ACTIVE or DRAIN";
      DRAIN:   return "DRAIN, ACTIVE or EA_TAIL";
      default: return "any";
    endcase
  endfunction

  task automatic check_protocol();
    if (!legal_step(previous, controls))
      fail($sformatf("%0s followed by %0s, %0s expected", code_name(previous), code_name(controls),
                     legal_next(previous)));

    if (previous === WAKE && controls === ACTIVE && run_length != wake_length())
      fail($sformatf("READY after %0d WAKE cycles, %0d expected (WAKE_CYCLES %0d, N_MIN %0d)",
                     run_length, wake_length(), wake_cycles, N_MIN));
    if (previous === DRAIN && controls === EA_TAIL && run_length != N_DRAIN)
      fail($sformatf("PASS_EN fell after %0d DRAIN cycles, %0d expected", run_length, N_DRAIN));

    if (controls === previous) run_length++;
    else run_length = 1;

    if (controls === WAKE && run_length == wake_length() + 1)
      fail($sformatf("WAKE longer than %0d cycles (WAKE_CYCLES %0d)", wake_length(), wake_cycles));
    if (controls === DRAIN && run_length == N_DRAIN + 1)
      fail($sformatf("DRAIN longer than %0d cycles", N_DRAIN));

    previous = controls;
  endtask

  // Rail
  real  vout_peak = 0.0;
  real  ready_lowest = 10.0;
  logic above_limit = 1'b0;

  always @(vout) begin
    if (vout > vout_peak) vout_peak = vout;
    if (vout > RAIL_LIMIT && !above_limit) begin
      above_limit = 1'b1;
      fail($sformatf("VOUT rose above %.3f V", RAIL_LIMIT));
    end else if (vout <= RAIL_LIMIT) begin
      above_limit = 1'b0;
    end
  end

  always @(posedge ready) begin
    if (checking) begin
      if (vout < ready_lowest) ready_lowest = vout;
      if (vout < READY_LEVEL)
        fail($sformatf("VOUT %.4f V when READY rose, at least %.3f V expected", vout, READY_LEVEL));
    end
  end

  // Directed checks
  task automatic expect_now(input logic [4:0] code, input string what);
    if (controls !== code) fail($sformatf("%0s: %0s expected, %0s seen", what, code_name(code), code_name(controls)));
  endtask

  task automatic expect_next(input logic [4:0] code, input int cycles, input string what);
    repeat (cycles) begin
      @(sampled);
      expect_now(code, what);
    end
  endtask

  // SLEEP moves at offset ns from the rising edge after the latest sample
  // (negative is before it). The task returns at the sample of the first edge
  // that sees the new level, where the outputs have not reacted yet.
  task automatic move_sleep(input logic level, input real offset);
    real moved;

    #(sample_edge + PERIOD + offset - $realtime);
    sleep = level;
    moved = $realtime;
    @(sampled);
    while (sample_edge < moved) @(sampled);
  endtask

  // A pulse returns at the sample of the first edge after its end. A pulse
  // that held a rising edge has been seen by then, so that sample shows the
  // reaction already.
  task automatic pulse_sleep(input logic level, input real offset, input real width);
    real ended;

    #(sample_edge + PERIOD + offset - $realtime);
    sleep = level;
    #(width);
    sleep = !level;
    ended = $realtime;
    @(sampled);
    while (sample_edge < ended) @(sampled);
  endtask

  // Wake-up from STANDBY, ending on the first ACTIVE sample
  task automatic wake_up(input real offset, input string what);
    move_sleep(1'b0, offset);
    expect_now(STANDBY, {what, ", edge that sees SLEEP fall"});
    expect_next(PREP, 1, {what, ", second edge"});
    expect_next(WAKE, wake_length(), {what, ", WAKE"});
    expect_next(ACTIVE, 1, {what, ", end of WAKE"});
  endtask

  // Standby entry from ACTIVE, ending on the first STANDBY sample
  task automatic enter_standby(input real offset, input string what);
    move_sleep(1'b1, offset);
    expect_now(ACTIVE, {what, ", edge that sees SLEEP rise"});
    expect_next(DRAIN, N_DRAIN, {what, ", drain"});
    expect_next(EA_TAIL, 1, {what, ", PASS_EN fall"});
    expect_next(STANDBY, 1, {what, ", EA_EN fall"});
  endtask

  task automatic hold(input logic [4:0] code, input int cycles, input string what);
    expect_next(code, cycles, what);
  endtask

  // SLEEP rises again so that the sequencer sees it in wake-up cycle 'seen'
  // (1 is PREP, 2 on are WAKE). The pin leads the sequencer by one edge, so it
  // moves in the cycle before. With comes_back set, SLEEP falls once more so
  // that the request is seen in the EA_TAIL cycle.
  task automatic abort_wake(input int seen, input bit comes_back, input string what);
    move_sleep(1'b0, 30.0);
    expect_now(STANDBY, what);
    for (int cycle = 1; cycle < seen; cycle++) expect_next((cycle == 1) ? PREP : WAKE, 1, what);

    move_sleep(1'b1, -30.0);
    expect_now((seen == 1) ? PREP : WAKE, {what, ", cycle that sees SLEEP"});
    if (comes_back) begin
      move_sleep(1'b0, -30.0);
      expect_now(EA_TAIL, {what, ", PASS_EN, PRESET and THIN_EN fall"});
      expect_next(PREP, 1, {what, ", EA_EN kept"});
      expect_next(WAKE, wake_length(), {what, ", WAKE"});
      expect_next(ACTIVE, 1, {what, ", READY"});
    end else begin
      expect_next(EA_TAIL, 1, {what, ", PASS_EN, PRESET and THIN_EN fall"});
      expect_next(STANDBY, 1, {what, ", EA_EN fall"});
    end
  endtask

  task automatic abort_every_cycle(input logic [3:0] value);
    wake_cycles = value;
    for (int seen = 1; seen <= wake_length() + 1; seen++) begin
      abort_wake(seen, 1'b0, $sformatf("SLEEP seen in wake-up cycle %0d, WAKE_CYCLES %0d", seen, value));
      hold(STANDBY, 20, "STANDBY");
    end
  endtask

  // SLEEP falls again so that the sequencer sees it in drain cycle 'seen'.
  // One past the drain is the EA_TAIL cycle, from which a full wake-up follows
  // with EA_EN kept high. A positive offset places the pin after the edge,
  // which the sequencer then sees one cycle later.
  task automatic return_from_drain(input int seen, input real offset, input string what);
    int drain_samples;

    drain_samples = (offset < 0.0) ? seen - 1 : seen - 2;
    move_sleep(1'b1, 60.0);
    expect_now(ACTIVE, what);
    for (int cycle = 1; cycle <= drain_samples; cycle++) expect_next(DRAIN, 1, what);

    move_sleep(1'b0, offset);
    if (seen <= N_DRAIN) begin
      expect_now(DRAIN, {what, ", cycle that sees SLEEP"});
      expect_next(ACTIVE, 1, {what, ", READY back"});
    end else begin
      expect_now(EA_TAIL, {what, ", cycle that sees SLEEP"});
      expect_next(PREP, 1, {what, ", EA_EN kept"});
      expect_next(WAKE, wake_length(), {what, ", WAKE"});
      expect_next(ACTIVE, 1, {what, ", READY back"});
    end
  endtask

  // Watchdog
  initial begin
    #5ms;
    $fatal(1, "annexrail_seq_tb: no end after 5 ms");
  end

  // Sequence
  initial begin
    $timeformat(-9, 3, " ns", 0);

    // Reset, long enough for the rail to settle on the clamp
    rst_n       = 1'b0;
    sleep       = 1'b1;
    wake_cycles = 4'd0;
    #(30 * PERIOD);
    @(negedge clk) rst_n = 1'b1;
    checking = 1'b1;
    @(sampled);
    hold(STANDBY, 5, "after reset");

    // Every WAKE_CYCLES, at both ends of the standby load
    for (int value = 0; value < 16; value++) begin
      wake_cycles  = 4'(value);
      standby_load = (value % 2 == 1) ? 20e-6 : 0.0;
      wake_up(30.0, $sformatf("wake-up, WAKE_CYCLES %0d", value));
      hold(ACTIVE, 12, "ACTIVE");
      enter_standby(60.0, $sformatf("standby entry, WAKE_CYCLES %0d", value));
      hold(STANDBY, 20, "STANDBY");
    end

    // SLEEP in PREP and in every WAKE cycle, at the floor and above it
    abort_every_cycle(4'd0);
    abort_every_cycle(4'd9);

    // Wake request in each drain cycle and in the EA_TAIL cycle
    wake_cycles  = 4'd0;
    standby_load = 10e-6;
    wake_up(30.0, "wake-up before the drain returns");
    hold(ACTIVE, 12, "ACTIVE");
    for (int seen = 1; seen <= N_DRAIN + 1; seen++) begin
      return_from_drain(seen, -30.0, $sformatf("wake request seen in drain cycle %0d", seen));
      hold(ACTIVE, 12, "ACTIVE");
    end
    enter_standby(60.0, "standby entry after the drain returns");
    hold(STANDBY, 20, "STANDBY");

    // Wake request in the EA_TAIL cycle after SLEEP in PREP and in WAKE
    abort_wake(1, 1'b1, "SLEEP seen in PREP, then a wake request in EA_TAIL");
    hold(ACTIVE, 12, "ACTIVE");
    enter_standby(60.0, "standby entry");
    hold(STANDBY, 20, "STANDBY");
    abort_wake(4, 1'b1, "SLEEP seen in wake-up cycle 4, then a wake request in EA_TAIL");
    hold(ACTIVE, 12, "ACTIVE");
    enter_standby(60.0, "standby entry");
    hold(STANDBY, 20, "STANDBY");

    // Short SLEEP pulses in STANDBY
    pulse_sleep(1'b0, 20.0, 40.0);
    expect_now(STANDBY, "40 ns low pulse between edges");
    hold(STANDBY, 10, "40 ns low pulse between edges");

    pulse_sleep(1'b0, -20.0, 40.0);
    expect_now(PREP, "40 ns low pulse across an edge");
    expect_next(EA_TAIL, 1, "40 ns low pulse across an edge");
    hold(STANDBY, 10, "40 ns low pulse across an edge");

    pulse_sleep(1'b0, -0.005, 0.010);
    expect_now(PREP, "10 ps low pulse across an edge");
    expect_next(EA_TAIL, 1, "10 ps low pulse across an edge");
    hold(STANDBY, 20, "10 ps low pulse across an edge");

    // Short SLEEP pulses in ACTIVE
    wake_up(30.0, "wake-up before short pulses");
    hold(ACTIVE, 12, "ACTIVE");

    pulse_sleep(1'b1, 20.0, 40.0);
    expect_now(ACTIVE, "40 ns high pulse between edges");
    hold(ACTIVE, 10, "40 ns high pulse between edges");

    pulse_sleep(1'b1, -20.0, 40.0);
    expect_now(DRAIN, "40 ns high pulse across an edge");
    expect_next(ACTIVE, 1, "40 ns high pulse across an edge");
    hold(ACTIVE, 10, "40 ns high pulse across an edge");

    pulse_sleep(1'b1, -0.005, 0.010);
    expect_now(DRAIN, "10 ps high pulse across an edge");
    expect_next(ACTIVE, 1, "10 ps high pulse across an edge");
    hold(ACTIVE, 10, "10 ps high pulse across an edge");

    enter_standby(60.0, "standby entry after short pulses");
    hold(STANDBY, 20, "STANDBY");

    // SLEEP edges 3 ps from a rising edge
    wake_up(-0.003, "SLEEP falls 3 ps before an edge");
    hold(ACTIVE, 12, "ACTIVE");
    enter_standby(-0.003, "SLEEP rises 3 ps before an edge");
    hold(STANDBY, 20, "STANDBY");

    wake_up(0.003, "SLEEP falls 3 ps after an edge");
    hold(ACTIVE, 12, "ACTIVE");
    enter_standby(0.003, "SLEEP rises 3 ps after an edge");
    hold(STANDBY, 20, "STANDBY");

    wake_up(30.0, "wake-up before the last drain cycle");
    hold(ACTIVE, 12, "ACTIVE");
    return_from_drain(N_DRAIN, -0.003, "SLEEP falls 3 ps before the edge into the last drain cycle");
    hold(ACTIVE, 12, "ACTIVE");
    return_from_drain(N_DRAIN + 1, 0.003, "SLEEP falls 3 ps after the edge into the last drain cycle");
    hold(ACTIVE, 12, "ACTIVE");
    enter_standby(60.0, "final standby entry");
    hold(STANDBY, 20, "STANDBY");

    $display("VOUT peak %.4f V, lowest at READY %.4f V", vout_peak, ready_lowest);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
