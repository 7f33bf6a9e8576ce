`timescale 1ns/1ps

module seq_reset_tb;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic en;
  logic rst_n;
  logic bias_en, run, pre_n, ready;

  beafil_seq dut (.clk, .en, .rst_n, .bias_en, .run, .pre_n, .ready);

  always #1000 if (clock_on) clk = ~clk;

  logic [3:0] outputs;
  logic [3:0] unknown = '0;

  assign outputs = {bias_en, run, pre_n, ready};

  task automatic check_known();
    for (int i = 0; i < 4; i++)
      if ($isunknown(outputs[i]))
        unknown[i] = 1'b1;
  endtask

  initial begin
    // STATE BEFORE RESET
    en = 1'bx;
    rst_n = 1'bx;
    #500;
    if (outputs !== 4'bxxxx)
      $fatal(1, "some output was known before reset (%b)", outputs);

    // RESET ASSERTED WITHOUT A CLOCK EDGE
    rst_n = 1'b0;
    #10;
    check_known();

    // RESET HELD OVER CLOCK EDGES
    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #100;
    check_known();

    // RELEASE WITH EN LOW
    en = 1'b0;
    rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #100;
    check_known();

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
