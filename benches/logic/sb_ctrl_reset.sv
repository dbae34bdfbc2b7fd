`timescale 1ns / 1ps

// The same hierarchical names exist in the RTL and in the mapped netlist, and the clock gate is the
// kit's cell in both, so one list of registers serves both views.
`define REGISTERS(block) \
  {block.en_first, block.bias_on, block.count, block.run, block.ready, \
   block.clock_gate.int_fwire_int_GATE}

module sb_ctrl_reset;

  localparam real Period = 125.0;
  localparam int FollowingEdges = 200;

  logic clk = 1'b0;
  string view;

  int checks = 0;
  int unknown = 0;
  int registers = 0;
  int known_at_start = 0;

  // INSTANCES
  // Each instance starts from its own unknown registers at time zero, so no register needs to be
  // put back to x between the cases.
  logic power_on_en;  // unknown while por holds
  logic power_on_por;
  logic enable_low_en;
  logic enable_low_por;
  logic pulse_en = 1'b1;  // high from time zero
  logic pulse_por = 1'b0;
  wire [2:0] power_on_out;
  wire [2:0] enable_low_out;
  wire [2:0] pulse_out;

  sb_ctrl power_on (
      .clk(clk),
      .en(power_on_en),
      .por(power_on_por),
      .bias_on(power_on_out[2]),
      .run(power_on_out[1]),
      .ready(power_on_out[0])
  );

  sb_ctrl enable_low (
      .clk(clk),
      .en(enable_low_en),
      .por(enable_low_por),
      .bias_on(enable_low_out[2]),
      .run(enable_low_out[1]),
      .ready(enable_low_out[0])
  );

  sb_ctrl pulse (
      .clk(clk),
      .en(pulse_en),
      .por(pulse_por),
      .bias_on(pulse_out[2]),
      .run(pulse_out[1]),
      .ready(pulse_out[0])
  );

  always #(Period / 2) clk = ~clk;

  // CHECKS
  task automatic check(input string label, input logic [2:0] outputs);
    int found = 0;
    checks++;
    for (int i = 0; i < 3; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    if (found != 0) begin
      unknown += found;
      $display("UNKNOWN at %0t: %s, outputs %b (bias_on run ready)", $time, label, outputs);
    end
  endtask

  task automatic check_start(input string label, input logic [12:0] state);
    int found = 0;
    registers += $bits(state);
    for (int i = 0; i < $bits(state); i++) if (state[i] === 1'b0 || state[i] === 1'b1) found++;
    if (found != 0) begin
      known_at_start += found;
      $display("KNOWN AT START %s: registers %b", label, state);
    end
  endtask

  task automatic check_all(input string label);
    check({"power_on ", label}, power_on_out);
    check({"enable_low ", label}, enable_low_out);
    check({"pulse ", label}, pulse_out);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("view=%s", view)) $fatal(1, "sb_ctrl_reset: no +view=NAME given");

    // REGISTERS AT START
    #1;
    check_start("power_on", `REGISTERS(power_on));
    check_start("enable_low", `REGISTERS(enable_low));
    check_start("pulse", `REGISTERS(pulse));

    // POR AND EN LOW FROM UNKNOWN REGISTERS
    #(Period * 0.15);
    power_on_por = 1'b1;
    enable_low_en = 1'b0;
    enable_low_por = 1'b0;
    #1;
    check("power_on por before a clock edge", power_on_out);
    check("enable_low en low before a clock edge", enable_low_out);
    repeat (3) begin
      @(posedge clk);
      #1;
      check("power_on por held", power_on_out);
      check("enable_low en held low", enable_low_out);
    end

    // POR PULSE WITH EN HIGH
    // The pulse falls before the next rising edge, so only the asynchronous clear can act.
    @(negedge clk);
    #(Period * 0.1);
    pulse_por = 1'b1;
    power_on_en = 1'b1;
    enable_low_en = 1'b1;
    #1;
    check("pulse during por", pulse_out);
    #(Period * 0.2);
    pulse_por = 1'b0;
    power_on_por = 1'b0;
    #1;
    check_all("after the release");

    // FOLLOWING CLOCK EDGES
    repeat (FollowingEdges) begin
      @(posedge clk);
      #1;
      check_all("after a clock edge");
    end

    // EN LOW WITH THE CLOCK GATED
    @(negedge clk);
    #(Period * 0.1);
    power_on_en = 1'b0;
    enable_low_en = 1'b0;
    pulse_en = 1'b0;
    #1;
    check_all("en low after ready");
    repeat (3) begin
      @(posedge clk);
      #1;
      check_all("en held low after ready");
    end

    $display("RESET SUMMARY %s checks %0d unknown %0d registers %0d known_at_start %0d", view,
             checks, unknown, registers, known_at_start);
    $finish;
  end

endmodule
