// Power-up sequencer that starts the bias, the clock phases and the filter in turn.
`timescale 1ns/1ps

module beafil_seq (
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  output logic bias_en,
  output logic run,
  output logic pre_n,
  output logic ready
);

  localparam int RUN_DELAY     = 16;   // bias settling before the clock phases
  localparam int RELEASE_DELAY = 4;    // precharge overlap with the running phases
  localparam int READY_DELAY   = 256;  // filter settling after precharge release

  localparam logic [8:0] RUN_COUNT     = 9'(RUN_DELAY - 1);
  localparam logic [8:0] RELEASE_COUNT = 9'(RUN_DELAY + RELEASE_DELAY - 1);
  localparam logic [8:0] READY_COUNT   = 9'(RUN_DELAY + RELEASE_DELAY + READY_DELAY - 1);

  logic [1:0] reset_sync;
  logic       sync_rst_n;
  logic       en_clear_n;
  logic [1:0] en_sync;
  logic       en_on;
  logic [8:0] count;

  // RESET SYNCHRONISER
  // Every other flop is cleared through sync_rst_n, so a power-good drop
  // clears them at once and the release reaches them only on a clk edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign sync_rst_n = reset_sync[1];

  // ENABLE SYNCHRONISER
  // en is an asynchronous clear here, so a falling en powers down without a
  // clk edge, also with the clock stopped. Its rise is released like a reset:
  // en_on rises only after en has stayed high over two clk edges, so a short
  // high pulse starts nothing. A low glitch restarts the whole sequence.
  assign en_clear_n = en & sync_rst_n;

  always_ff @(posedge clk or negedge en_clear_n)
    if (!en_clear_n)
      en_sync <= 2'b00;
    else
      en_sync <= {en_sync[0], 1'b1};

  assign en_on = en_sync[1];

  // SEQUENCE
  // en_on clears these flops and leaves them just after a clk edge, which
  // gives them the whole period to recover.
  always_ff @(posedge clk or negedge en_on)
    if (!en_on) begin
      count   <= '0;
      bias_en <= 1'b0;
      run     <= 1'b0;
      pre_n   <= 1'b0;
      ready   <= 1'b0;
    end else begin
      bias_en <= 1'b1;
      if (bias_en && !ready)
        count <= count + 1'b1;
      if (count == RUN_COUNT)
        run <= 1'b1;
      if (count == RELEASE_COUNT)
        pre_n <= 1'b1;
      if (count == READY_COUNT)
        ready <= 1'b1;
    end

endmodule
