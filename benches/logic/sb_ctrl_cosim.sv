// sb_ctrl between ngspice's bridges, run event-driven inside the analog benches.
`timescale 1ns / 1ps

module sb_ctrl_cosim (
    input  logic [3:0] in,   // supply, por_b, en_b, clk_b
    output logic [2:0] out   // ready, run, bias_on
);

  logic powered = 1'b0;
  logic clk;
  logic en;
  logic por;
  logic bias_on;
  logic run;
  logic ready;

  // INPUTS
  // The kit inverters in front invert each input. Below the supply threshold the logic has no
  // defined input at all, so every input is unknown there and the registers keep whatever they
  // hold. A bridge that reads between its thresholds gives the inactive level of por and of the
  // clock, so the wrapper never hands out a reset or an edge that the circuit does not make. An en
  // between the thresholds reads low.
  initial #0.001 powered = 1'b1;

  wire supply_good = powered && in[3] === 1'b1;

  assign clk = supply_good ? in[0] === 1'b0 : 1'bx;
  assign en  = supply_good ? in[1] === 1'b0 : 1'bx;
  assign por = supply_good ? in[2] === 1'b0 : 1'bx;

  sb_ctrl control (
      .clk(clk),
      .en(en),
      .por(por),
      .bias_on(bias_on),
      .run(run),
      .ready(ready)
  );

  assign out = {ready, run, bias_on};

  // RUNNING STATE
  // Benches that start near lock give +running: the counter saturated, the synchroniser through,
  // run and ready high, as the circuit leaves them after 150 periods.
  initial begin
    if ($test$plusargs("running")) begin
      #0.002;
      force control.en_first = 1'b1;
      force control.en_second = 1'b1;
      force control.count = 8'd150;
      force control.run = 1'b1;
      force control.ready = 1'b1;
      #0.001;
      release control.en_first;
      release control.en_second;
      release control.count;
      release control.run;
      release control.ready;
    end
  end

endmodule
