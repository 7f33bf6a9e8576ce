`timescale 1ns/1ps

module seq_tb;

  localparam realtime PERIOD = 2000ns;  // 500 kHz
  localparam int RUN_DELAY     = 16;
  localparam int RELEASE_DELAY = 4;
  localparam int READY_DELAY   = 256;
  localparam int SYNC_DEPTH    = 2;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n = 1'b0;
  logic clock_on = 1'b1;
  logic bias_en, run, pre_n, ready;

  beafil_seq dut (.clk, .en, .rst_n, .bias_en, .run, .pre_n, .ready);

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  int failures = 0;

  task automatic fail(string message);
    failures++;
    $display("FAIL at %t: %s", $realtime, message);
  endtask

  // EDGE BOOKKEEPING
  int edge_index = 0;
  realtime edge_time = -1;
  realtime reset_time = -1;
  realtime en_fall_time = -1;

  always @(posedge clk) begin
    edge_index++;
    edge_time = $realtime;
  end

  always @(negedge rst_n) reset_time = $realtime;
  always @(negedge en) en_fall_time = $realtime;

  logic [3:0] outputs;
  string      names [4] = '{"ready", "pre_n", "run", "bias_en"};
  int         rise_edge [4];
  int         fall_edge [4];
  int         rise_count [4] = '{0, 0, 0, 0};

  assign outputs = {bias_en, run, pre_n, ready};

  for (genvar i = 0; i < 4; i++) begin : watch
    always @(posedge outputs[i]) begin
      rise_edge[i] = edge_index;
      rise_count[i]++;
    end
    always @(negedge outputs[i]) fall_edge[i] = edge_index;
  end

  // GLITCH AND ORDER CHECKS
  // An output may only move in the time step of a clk edge, of a reset
  // assertion or of a falling en, because every output comes straight from a
  // flop.
  logic presetting = 1'b0;

  always @(outputs)
    if ($realtime != edge_time && $realtime != reset_time
        && $realtime != en_fall_time && !presetting)
      fail($sformatf("outputs moved between edges (%b)", outputs));

  always @(negedge clk)
    if ($isunknown(outputs))
      fail($sformatf("unknown output (%b)", outputs));
    else if ((ready && !pre_n) || (pre_n && !run) || (run && !bias_en))
      fail($sformatf("outputs out of order (%b)", outputs));

  // HELPERS
  function automatic int total_rises();
    int sum = 0;
    for (int i = 0; i < 4; i++)
      sum += rise_count[i];
    return sum;
  endfunction

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic until_edge(int index);
    while (edge_index < index)
      @(posedge clk);
    #(PERIOD / 4);
  endtask

  // Returns the index of the first clk edge after the call.
  task automatic mid_cycle(output int next_edge);
    @(negedge clk);
    #(PERIOD / 5);
    next_edge = edge_index + 1;
  endtask

  task automatic expect_outputs(logic [3:0] want, string label);
    if (outputs !== want)
      fail($sformatf("%s: outputs %b, expected %b", label, outputs, want));
  endtask

  // Waits for a full sequence whose bias_en edge is start and checks
  // every rise against its count, with exactly one rise per output.
  task automatic expect_sequence(int start, string label);
    int counts [4];
    int want [4];
    for (int i = 0; i < 4; i++)
      counts[i] = rise_count[i];
    want[3] = start;
    want[2] = start + RUN_DELAY;
    want[1] = want[2] + RELEASE_DELAY;
    want[0] = want[1] + READY_DELAY;
    until_edge(want[0] + 4);
    for (int i = 0; i < 4; i++) begin
      if (rise_count[i] - counts[i] != 1)
        fail($sformatf("%s: %s rose %0d times", label, names[i],
                       rise_count[i] - counts[i]));
      else if (rise_edge[i] != want[i])
        fail($sformatf("%s: %s rose at edge %0d, expected %0d", label,
                       names[i], rise_edge[i] - start, want[i] - start));
    end
    expect_outputs(4'b1111, label);
  endtask

  // Drops en between edges and checks that every output that was high fell
  // within SETTLE without a clk edge, and that nothing rises for a while
  // afterwards.
  localparam realtime SETTLE = 5ns;

  task automatic expect_power_down(logic [3:0] was_high, string label);
    int rises;
    int edges;
    expect_outputs(was_high, {label, ", before en fall"});
    edges = edge_index;
    en = 1'b0;
    #(SETTLE);
    expect_outputs(4'b0000, {label, ", at once"});
    for (int i = 0; i < 4; i++)
      if (was_high[i] && fall_edge[i] < edges)
        fail($sformatf("%s: %s did not fall", label, names[i]));
      else if (was_high[i] && fall_edge[i] > edges)
        fail($sformatf("%s: %s fell %0d edges late", label, names[i],
                       fall_edge[i] - edges));
    if (edge_index != edges)
      fail($sformatf("%s: a clk edge came within %t", label, SETTLE));
    expect_quiet(label);
  endtask

  // Waits 300 periods, counted in time so that it also runs with the clock
  // stopped, and checks that every output stayed low.
  task automatic expect_quiet(string label);
    int rises;
    rises = total_rises();
    #(300 * PERIOD);
    if (total_rises() != rises)
      fail($sformatf("%s: an output rose while en was low", label));
    expect_outputs(4'b0000, label);
  endtask

  // Stops clk at level, then leaves it there for a few periods; the ticks
  // of the clock generator fall on half periods, so the wait ends off them.
  task automatic stop_clock(logic level);
    if (level)
      @(posedge clk);
    else
      @(negedge clk);
    clock_on = 1'b0;
    #(3 * PERIOD + PERIOD / 5);
    if (clk !== level)
      fail($sformatf("clock not stopped at %b", level));
  endtask

  // Returns the index of the first clk edge after the restart.
  task automatic start_clock(output int next_edge);
    clock_on = 1'b1;
    next_edge = edge_index + 1;
  endtask

  // Puts every flop of the sequencer into the ready state, as if it had
  // run for a long time.
  task automatic preset_running();
    presetting = 1'b1;
    force dut.reset_sync = 2'b11;
    force dut.en_sync = 2'b11;
    force dut.count = 9'(RUN_DELAY + RELEASE_DELAY + READY_DELAY);
    force dut.bias_en = 1'b1;
    force dut.run = 1'b1;
    force dut.pre_n = 1'b1;
    force dut.ready = 1'b1;
    #1;
    release dut.reset_sync;
    release dut.en_sync;
    release dut.count;
    release dut.bias_en;
    release dut.run;
    release dut.pre_n;
    release dut.ready;
    #1;
    presetting = 1'b0;
  endtask

  initial begin
    int start;
    int next_edge;

    $timeformat(-6, 1, " us", 0);

    // POWER-GOOD DROP FROM A PRESET RUNNING STATE
    // The flops start in the ready state, as after a vddd dip that the
    // power-good block caught only late. The drop is shorter than a clk
    // period, so no clk edge sees it.
    rst_n = 1'b1;
    en = 1'b1;
    preset_running();
    cycles(5);
    expect_outputs(4'b1111, "preset running state");
    mid_cycle(next_edge);
    rst_n = 1'b0;
    #1;
    expect_outputs(4'b0000, "at once after power-good drop");
    #(PERIOD / 5);
    rst_n = 1'b1;
    expect_sequence(next_edge + 2 * SYNC_DEPTH, "short power-good drop");
    rst_n = 1'b0;
    en = 1'b0;

    // POWER-UP WITH EN LOW
    cycles(3);
    expect_outputs(4'b0000, "in reset");
    mid_cycle(next_edge);
    rst_n = 1'b1;
    cycles(10);
    expect_outputs(4'b0000, "reset released, en low");

    // NORMAL SEQUENCE
    mid_cycle(next_edge);
    en = 1'b1;
    start = next_edge + SYNC_DEPTH;
    expect_sequence(start, "en rise");
    cycles(50);
    expect_outputs(4'b1111, "ready held");

    // EN FALLS AFTER READY
    mid_cycle(next_edge);
    expect_power_down(4'b1111, "en fall after ready");

    // EN FALLS WITH RUN HIGH AND PRECHARGE ON
    mid_cycle(next_edge);
    en = 1'b1;
    start = next_edge + SYNC_DEPTH;
    until_edge(start + RUN_DELAY + 1);
    expect_outputs(4'b1100, "precharge phase");
    mid_cycle(next_edge);
    expect_power_down(4'b1100, "en fall in precharge");

    // EN FALLS BEFORE RUN
    mid_cycle(next_edge);
    en = 1'b1;
    cycles(SYNC_DEPTH + 5);
    expect_outputs(4'b1000, "bias phase");
    mid_cycle(next_edge);
    expect_power_down(4'b1000, "en fall in bias phase");

    // EN FALLS BEFORE READY, THEN A FULL RESTART
    mid_cycle(next_edge);
    en = 1'b1;
    start = next_edge + SYNC_DEPTH;
    until_edge(start + RUN_DELAY + RELEASE_DELAY + 100);
    expect_outputs(4'b1110, "settling phase");
    mid_cycle(next_edge);
    expect_power_down(4'b1110, "en fall in settling");
    mid_cycle(next_edge);
    en = 1'b1;
    expect_sequence(next_edge + SYNC_DEPTH, "restart after en fall");

    // SHORT EN PULSE
    // A pulse that no clk edge sees must not start anything.
    mid_cycle(next_edge);
    en = 1'b0;
    cycles(10);
    expect_outputs(4'b0000, "en low again");
    begin
      int rises;
      rises = total_rises();
      mid_cycle(next_edge);
      en = 1'b1;
      #(PERIOD / 4);
      en = 1'b0;
      cycles(10);
      if (total_rises() != rises)
        fail("an en pulse between edges started the sequence");
    end

    // VDD-FIRST POWER-UP
    rst_n = 1'b0;
    #10;
    expect_outputs(4'b0000, "power-good low");
    en = 1'b1;
    cycles(5);
    expect_outputs(4'b0000, "en high in reset");
    mid_cycle(next_edge);
    rst_n = 1'b1;
    expect_sequence(next_edge + 2 * SYNC_DEPTH, "vdd-first power-up");

    // LONG POWER-GOOD DROP IN THE MIDDLE OF A SEQUENCE
    mid_cycle(next_edge);
    en = 1'b0;
    cycles(5);
    mid_cycle(next_edge);
    en = 1'b1;
    start = next_edge + SYNC_DEPTH;
    until_edge(start + RUN_DELAY + RELEASE_DELAY + 40);
    mid_cycle(next_edge);
    rst_n = 1'b0;
    #1;
    expect_outputs(4'b0000, "at once after a drop mid-sequence");
    cycles(20);
    expect_outputs(4'b0000, "power-good held low");
    mid_cycle(next_edge);
    rst_n = 1'b1;
    expect_sequence(next_edge + 2 * SYNC_DEPTH, "long power-good drop");

    // EN FALLS WITH THE CLOCK STOPPED HIGH
    // A stopped clock must not hold the filter powered, and en rising while
    // the clock is stopped starts nothing until the clock resumes.
    stop_clock(1'b1);
    expect_power_down(4'b1111, "clock stopped high");
    en = 1'b1;
    #(5 * PERIOD);
    expect_outputs(4'b0000, "en high, clock stopped high");
    start_clock(next_edge);
    expect_sequence(next_edge + SYNC_DEPTH, "clock resumed from high");

    // EN FALLS WITH THE CLOCK STOPPED LOW, IN PRECHARGE
    mid_cycle(next_edge);
    expect_power_down(4'b1111, "en fall before the precharge case");
    mid_cycle(next_edge);
    en = 1'b1;
    start = next_edge + SYNC_DEPTH;
    until_edge(start + RUN_DELAY + 1);
    stop_clock(1'b0);
    expect_power_down(4'b1100, "clock stopped low");
    start_clock(next_edge);
    expect_quiet("clock resumed from low, en low");
    mid_cycle(next_edge);
    en = 1'b1;
    expect_sequence(next_edge + SYNC_DEPTH, "en rise after the clock resumed");

    // EN LOW GLITCH
    // Any low en is a power-down request: a 1 ns glitch clears every output
    // and the sequence starts again from the synchroniser.
    mid_cycle(next_edge);
    en = 1'b0;
    #1;
    en = 1'b1;
    #1;
    expect_outputs(4'b0000, "at once after an en glitch");
    expect_sequence(next_edge + SYNC_DEPTH, "restart after an en glitch");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
