// -----------------------------------------------------------------------------
// prbs_checker.sv
// Self-synchronising PRBS7 checker on 32-bit words
// -----------------------------------------------------------------------------

module prbs_checker #(
  parameter int LockWords  = 8,
  parameter int DropErrors = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  input  logic        clear,
  output logic        locked,
  output logic        word_error,
  output logic        lock_lost,
  output logic [15:0] error_count
);

  // x^7 + x^6 + 1 in time order: b[n] = b[n-6] ^ b[n-7], word[0] earliest

  logic [6:0]  last_q;
  logic [6:0]  state_q;
  logic        locked_q;
  logic [3:0]  clean_q;
  logic [15:0] count_q;
  logic        error_q;
  logic        lost_q;

  logic [32:0] received;
  logic [38:0] expected;
  logic [6:0]  unused_seed;
  logic [31:0] mismatch_sync;
  logic [31:0] mismatch_lock;
  logic [5:0]  errors;
  logic        drop;
  logic        clean;

  // self-synchronised prediction from the received bits
  assign received = {word[25:0], last_q};

  assign mismatch_sync = word ^ received[32:1] ^ received[31:0];

  // locked: the checker's own register runs free, so each bit error counts once
  assign expected[6:0] = state_q;

  for (genvar i = 0; i < 32; i++) begin : g_generator
    assign expected[i + 7] = expected[i + 1] ^ expected[i];
  end

  assign mismatch_lock = word ^ expected[38:7];
  assign unused_seed   = expected[6:0];

  assign errors = 6'($countones(mismatch_lock));
  assign drop   = locked_q && (errors > 6'(DropErrors));

  // an all-zero word predicts itself, so it never counts as clean
  assign clean = (mismatch_sync == '0) && (word != '0);

  // lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_q   <= '0;
      state_q  <= '0;
      locked_q <= 1'b0;
      clean_q  <= '0;
      error_q  <= 1'b0;
    end else begin
      last_q <= word[31:25];
      if (!locked_q) begin
        error_q <= 1'b0;
        if (!clean)                              clean_q <= '0;
        else if (clean_q != 4'(LockWords - 1))   clean_q <= clean_q + 4'd1;
        else begin
          locked_q <= 1'b1;
          state_q  <= word[31:25];
        end
      end else begin
        state_q <= expected[38:32];
        error_q <= (errors != '0);
        if (drop) begin
          locked_q <= 1'b0;
          clean_q  <= '0;
        end
      end
    end
  end

  // error count, saturating
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                count_q <= '0;
    else if (clear)            count_q <= '0;
    else if (locked_q) begin
      if ({1'b0, count_q} + 17'(errors) > 17'hFFFF) count_q <= 16'hFFFF;
      else                                          count_q <= count_q + 16'(errors);
    end
  end

  // lock lost since the last clear
  // A drop in the cycle of a clear still sets the flag, so no loss goes unseen.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)     lost_q <= 1'b0;
    else if (drop)  lost_q <= 1'b1;
    else if (clear) lost_q <= 1'b0;
  end

  assign locked      = locked_q;
  assign word_error  = error_q;
  assign lock_lost   = lost_q;
  assign error_count = count_q;

endmodule
