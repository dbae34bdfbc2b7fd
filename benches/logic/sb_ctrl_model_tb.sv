// Self-checking bench of the start-up sequencer with its run driving the filter model's loop.
`timescale 1ps / 1ps
module sb_ctrl_model_tb;

  localparam longint StepsPerPeriod = 250;
  localparam int StepPs = 500;  // 125 ns clock period
  localparam int PeriodPs = int'(StepsPerPeriod) * StepPs;
  localparam int RunPeriods = 8;
  localparam int ReadyPeriods = 150;
  localparam int Code = 8;  // mid code
  localparam int ReleaseOffsetPs = 37_600;  // en and por move between clock edges and step edges
  localparam int DropOffsetPs = 50_100;
  localparam real LockWindowPs = 40e6;  // duty cycle recorded this long after en
  localparam real LockLimitPs = 20e6;
  localparam real LockBand = 0.01;
  localparam real DutyMin = 0.30;
  localparam real DutyMax = 0.85;
  localparam longint StepLimit = 400_000;  // twice the scenario's steps

  logic step;
  logic clk;
  logic en;
  logic por;
  logic bias_on, run, ready;
  logic phi;
  real duty;

  sb_ctrl dut (
      .clk(clk),
      .en(en),
      .por(por),
      .bias_on(bias_on),
      .run(run),
      .ready(ready)
  );

  sb_filter_model #(
      .StepsPerPeriod(int'(StepsPerPeriod))
  ) model (
      .step(step),
      .clk(clk),
      .run(run),
      .code(4'(Code)),
      .vin(0.0),
      .vout(),
      .lowpass(),
      .vctrl(),
      .duty(duty),
      .phi(phi)
  );

  // STEP AND CLOCK
  // The clock rises as a step falls, so the model sees each edge at the next step.
  longint steps;
  initial begin
    step = 1'b0;
    clk = 1'b0;
    en = 1'b0;
    por = 1'b1;
    steps = 0;
  end

  always begin
    #(StepPs / 2) step = 1'b1;
    #(StepPs / 2) step = 1'b0;
    steps++;
    if (steps % StepsPerPeriod == 0) clk = 1'b1;
    if (steps % StepsPerPeriod == StepsPerPeriod / 2) clk = 1'b0;
    if (steps >= StepLimit) $fatal(1, "the bench ran past %0d model steps", StepLimit);
  end

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s (bias_on=%b run=%b ready=%b count=%0d phi=%b)", $realtime / 1e3,
               message, bias_on, run, ready, dut.count, phi);
    end
  endtask

  task automatic check_cleared(input string cause);
    check({bias_on, run, ready} == 3'b000, {cause, " leaves an output high"});
    check(dut.count == 8'd0, {cause, " leaves the count standing"});
  endtask

  // OUTPUT RISES
  // The outputs are sampled at every model step, 250 times a period, so run and ready are timed from
  // bias_on even where they move between clock edges.
  realtime bias_rise_ps;
  logic bias_before, run_before, ready_before;
  initial begin
    bias_rise_ps = 0.0;
    {bias_before, run_before, ready_before} = 3'b000;
  end

  task automatic check_rise(input string name, input string earlier_name, input logic earlier,
                            input int periods);
    real periods_seen = ($realtime - bias_rise_ps) / PeriodPs;
    check(earlier, {name, " rose with ", earlier_name, " low"});
    check(periods_seen > periods - 0.25 && periods_seen < periods + 0.25,
          $sformatf("%s rose %0.2f periods after bias_on, expected %0d", name, periods_seen, periods));
  endtask

  always @(negedge step) begin
    if (bias_on && !bias_before) bias_rise_ps = $realtime;
    if (run && !run_before) check_rise("run", "bias_on", bias_on, RunPeriods);
    if (ready && !ready_before) check_rise("ready", "run", run, ReadyPeriods);
    {bias_before, run_before, ready_before} = {bias_on, run, ready};
  end

  // CLOCK GATE AFTER READY
  always @(posedge dut.gated_clk) begin
    if (ready) check(1'b0, "gated clock edge with ready high");
  end

  // DUTY CYCLE RECORD
  bit recording = 1'b0;
  real duty_times[$];
  real duty_values[$];
  always @(posedge clk) begin
    if (recording) begin
      duty_times.push_back($realtime);
      duty_values.push_back(duty);
    end
  end

  // SEQUENCE
  // Watches the edges after en rises or por falls: bias_on on the second, then run and ready
  // counted from that edge. Returns after the given number of further edges.
  task automatic watch_sequence(input string label, input int edges);
    int run_edge = -1;
    int ready_edge = -1;
    @(posedge clk);
    #1 check(!bias_on, {label, ": bias_on on the first edge"});
    @(posedge clk);
    #1 check(bias_on, {label, ": no bias_on on the second edge"});
    check(!run && !ready, {label, ": run or ready with bias_on"});
    for (int edge_number = 1; edge_number <= edges; edge_number++) begin
      @(posedge clk);
      #1;
      if (run && run_edge < 0) run_edge = edge_number;
      if (ready && ready_edge < 0) ready_edge = edge_number;
      check(bias_on, {label, ": bias_on fell"});
      if (run_edge >= 0) check(run, {label, ": run fell"});
      if (ready_edge >= 0) check(ready, {label, ": ready fell"});
      if (ready_edge >= 0) check(dut.count == 8'(ReadyPeriods), {label, ": count moved after ready"});
    end
    if (edges >= RunPeriods)
      check(run_edge == RunPeriods, $sformatf("%s: run after %0d periods, expected %0d", label,
                                              run_edge, RunPeriods));
    else check(run_edge < 0, {label, ": run early"});
    if (edges >= ReadyPeriods)
      check(ready_edge == ReadyPeriods, $sformatf("%s: ready after %0d periods, expected %0d",
                                                  label, ready_edge, ReadyPeriods));
    else check(ready_edge < 0, {label, ": ready early"});
  endtask

  task automatic raise_en();
    @(posedge clk);
    #(ReleaseOffsetPs) en = 1'b1;
  endtask

  // Drops en (or raises por) between edges and checks the clear before the next edge.
  task automatic clear_between_edges(input string cause, ref logic signal, input logic level);
    @(posedge clk);
    #(DropOffsetPs) signal = level;
    #1000 check_cleared(cause);
    repeat (3) @(posedge clk);
    #1 check_cleared({cause, " held"});
  endtask

  // LOCK
  // The settling time runs from en to the first record after the last one outside the band.
  real lock_ps = -1.0;
  real final_duty = 0.0;

  task automatic check_lock(input real en_time);
    final_duty = duty_values[$];
    lock_ps = duty_times[0] - en_time;
    for (int i = 0; i < duty_values.size() - 1; i++) begin
      real error = duty_values[i] - final_duty;
      if (error < 0.0) error = -error;
      if (error > LockBand * final_duty) lock_ps = duty_times[i+1] - en_time;
    end
    check(duty_times[$] - en_time >= LockWindowPs - PeriodPs, "lock record too short");
    check(lock_ps <= LockLimitPs, $sformatf("duty within 1%% only %0.2f us after en", lock_ps / 1e6));
    check(final_duty >= DutyMin && final_duty <= DutyMax,
          $sformatf("locked duty %0.5f outside %0.2f to %0.2f", final_duty, DutyMin, DutyMax));
  endtask

  // SCENARIO
  real en_time;

  initial begin
    // POWER-ON RESET, EN LOW
    repeat (3) @(posedge clk);
    #1 check_cleared("por at start");
    #(ReleaseOffsetPs) por = 1'b0;
    repeat (3) @(posedge clk);
    #1 check_cleared("en low after por");

    // FIRST ENABLE AND LOCK
    raise_en();
    en_time = $realtime;
    recording = 1'b1;
    watch_sequence("first enable", ReadyPeriods + 10);
    while ($realtime < en_time + LockWindowPs) begin
      @(posedge clk);
      #1 check(bias_on && run && ready && dut.count == 8'(ReadyPeriods), "outputs after saturation");
    end
    recording = 1'b0;
    check_lock(en_time);

    // EN LOW FROM READY
    clear_between_edges("en low after ready", en, 1'b0);

    // EN LOW MID-COUNT, THEN A NEW EN
    raise_en();
    watch_sequence("second enable", 60);
    clear_between_edges("en low mid-count", en, 1'b0);
    raise_en();
    watch_sequence("enable after en low mid-count", ReadyPeriods + 10);

    // POR PULSE MID-COUNT
    clear_between_edges("en low before the por pulse", en, 1'b0);
    raise_en();
    watch_sequence("enable before the por pulse", 60);
    clear_between_edges("por mid-count", por, 1'b1);
    @(posedge clk);
    #(ReleaseOffsetPs) por = 1'b0;
    watch_sequence("release after the por pulse", ReadyPeriods + 10);

    $display("MODEL BENCH SUMMARY checks %0d failures %0d duty %0.5f lock_us %0.3f", checks, failures,
             final_duty, lock_ps / 1e6);
    $finish;
  end

endmodule
