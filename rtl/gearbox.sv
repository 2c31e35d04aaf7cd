// -----------------------------------------------------------------------------
// gearbox.sv
// 8:32 gearbox and clk_500 divider
// -----------------------------------------------------------------------------

module gearbox (
  input  logic        clk_2g,
  input  logic        rst_2g_n,
  input  logic        rst_500_n,
  input  logic [7:0]  d,
  output logic        clk_500,
  output logic [31:0] word
);

  logic [7:0]  d_q;
  logic [1:0]  phase_q;
  logic [1:0]  phase_next;
  logic        clk_500_q;
  logic [23:0] shift_q;
  logic [31:0] shift_next;
  logic [31:0] hold_q;
  logic [31:0] word_q;

  // input register
  // d moves 8 to 25 ps after the falling edge of clk_2g, so it is taken on
  // the rising edge, half a period later.
  always_ff @(posedge clk_2g or negedge rst_2g_n) begin
    if (!rst_2g_n) d_q <= '0;
    else           d_q <= d;
  end

  // divider and byte shift
  // The newest byte enters at the top, so word[0] is the earliest bit.
  // hold_q loads on the edge on which clk_500 falls, two clk_2g periods
  // before clk_500 rises, so the clk_500 register never samples it moving.
  assign phase_next = phase_q + 2'd1;
  assign shift_next = {d_q, shift_q};

  always_ff @(posedge clk_2g or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      phase_q   <= '0;
      clk_500_q <= 1'b0;
      shift_q   <= '0;
      hold_q    <= '0;
    end else begin
      phase_q   <= phase_next;
      clk_500_q <= phase_next[1];
      shift_q   <= shift_next[31:8];
      if (phase_q == 2'd3) hold_q <= shift_next;
    end
  end

  assign clk_500 = clk_500_q;

  // word register
  always_ff @(posedge clk_500 or negedge rst_500_n) begin
    if (!rst_500_n) word_q <= '0;
    else            word_q <= hold_q;
  end

  assign word = word_q;

endmodule
