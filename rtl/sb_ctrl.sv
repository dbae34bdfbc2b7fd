// Start-up sequencer that turns the bias on, then releases the loop and flags ready.
module sb_ctrl (
    input  logic clk,
    input  logic en,
    input  logic por,
    output logic bias_on,
    output logic run,
    output logic ready
);

  localparam int unsigned RunCount = 8;
  localparam int unsigned ReadyCount = 150;

  logic       reset_n;
  logic       en_first;
  logic       en_second;
  logic [7:0] count;
  logic       gated_clk;

  assign reset_n = en & ~por;
  assign bias_on = en_second;

  // CLOCK GATE
  // The kit's latch-based gate stops every flop once ready is up, so the logic is quiet beside the
  // filter; en low clears ready asynchronously and the clock resumes.
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(~ready)
  );

  // SYNCHRONISER
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      en_first  <= 1'b0;
      en_second <= 1'b0;
    end else begin
      en_first  <= en;
      en_second <= en_first;
    end
  end

  // SEQUENCE COUNTER
  // The counter stops at ready, so it never wraps back through the run decode.
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      count <= '0;
      run   <= 1'b0;
      ready <= 1'b0;
    end else if (en_second) begin
      if (count != 8'(ReadyCount)) count <= count + 8'd1;
      if (count == 8'(RunCount - 1)) run <= 1'b1;
      if (count == 8'(ReadyCount - 1)) ready <= 1'b1;
    end
  end

endmodule
