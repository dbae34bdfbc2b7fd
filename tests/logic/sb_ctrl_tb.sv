`timescale 1ns / 1ps

module sb_ctrl_tb;

  localparam real Period = 125.0;

  logic clk = 1'b0;
  logic en;
  logic por;
  logic bias_on;
  logic run;
  logic ready;

  int failures = 0;
  int edges;
  int run_edge;
  int ready_edge;

  sb_ctrl dut (
      .clk(clk),
      .en(en),
      .por(por),
      .bias_on(bias_on),
      .run(run),
      .ready(ready)
  );

  always #(Period / 2) clk = ~clk;

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t: %s (bias_on=%b run=%b ready=%b)", $time, message, bias_on, run,
               ready);
    end
  endtask

  task automatic check_known();
    check((^{bias_on, run, ready}) !== 1'bx, "output unknown");
  endtask

  task automatic check_cleared(input string cause);
    check({bias_on, run, ready} === 3'b000, {cause, " does not clear the outputs"});
  endtask

  // Counts rising edges from the one that sets bias_on until run and ready rise.
  task automatic sequence_from_en(input string label);
    edges = 0;
    run_edge = -1;
    ready_edge = -1;
    #(Period * 0.3) en = 1'b1;
    @(posedge clk);
    #1 check(!bias_on, {label, ": bias_on before the second edge"});
    @(posedge clk);
    #1 check(bias_on, {label, ": bias_on missing after the second edge"});
    check(!run && !ready, {label, ": run or ready with bias_on"});
    repeat (200) begin
      @(posedge clk);
      edges++;
      #1 check_known();
      if (run && run_edge < 0) run_edge = edges;
      if (ready && ready_edge < 0) ready_edge = edges;
      if (run_edge >= 0) check(run, {label, ": run fell"});
      if (ready_edge >= 0) check(ready, {label, ": ready fell"});
      check(bias_on, {label, ": bias_on fell"});
    end
    check(run_edge == 8, $sformatf("%s: run at period %0d, expected 8", label, run_edge));
    check(ready_edge == 150, $sformatf("%s: ready at period %0d, expected 150", label,
                                       ready_edge));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // EN HIGH FROM TIME ZERO, POR PULSE
    en  = 1'b1;
    por = 1'b1;
    #(Period * 2.2) check_known();
    check_cleared("por");
    por = 1'b0;
    @(posedge clk);
    @(posedge clk);
    #1 check(bias_on, "bias_on after por with en high");
    repeat (160) @(posedge clk);
    #1 check(run && ready, "sequence after por with en high");

    // EN CLEARS WITHOUT A CLOCK EDGE
    @(negedge clk);
    #(Period * 0.1) en = 1'b0;
    #1 check_cleared("en low");
    repeat (3) @(posedge clk);
    #1 check_cleared("en held low");

    // NORMAL SEQUENCE AND SATURATION
    sequence_from_en("first enable");
    repeat (300) begin
      @(posedge clk);
      #1 check(run && ready && bias_on, "outputs after saturation");
    end
    check(dut.count == 8'd150, "counter does not hold at 150");

    // POR CLEARS WITHOUT A CLOCK EDGE
    @(negedge clk);
    #(Period * 0.2) por = 1'b1;
    #1 check_cleared("por");
    repeat (3) @(posedge clk);
    #1 check_cleared("por held high");
    check(dut.count == 8'd0, "counter not cleared by por");
    #(Period * 0.4) por = 1'b0;

    // RESTART AFTER EN TOGGLES
    en = 1'b0;
    repeat (2) @(posedge clk);
    sequence_from_en("second enable");

    // SHORT EN PULSE
    @(negedge clk);
    en = 1'b0;
    #(Period * 0.3) en = 1'b1;
    #(Period * 0.1) en = 1'b0;
    repeat (4) @(posedge clk);
    #1 check_cleared("short en pulse");

    if (failures != 0) $fatal(1, "FAIL sb_ctrl_tb: %0d failures", failures);
    $display("PASS sb_ctrl_tb");
    $finish;
  end

endmodule
