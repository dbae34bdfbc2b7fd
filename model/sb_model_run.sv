// Runs the filter model with a tone and writes its input and output once a clock period.
`timescale 1ps / 1ps
module sb_model_run;

  localparam longint StepsPerPeriod = 250;
  localparam int StepPs = 500;  // 125 ns clock period

  logic step;
  logic clk;
  logic run;
  logic [3:0] code;
  real vin;
  real vout, vctrl, duty;

  sb_filter_model #(
      .StepsPerPeriod(int'(StepsPerPeriod))
  ) model (
      .step(step),
      .clk(clk),
      .run(run),
      .code(code),
      .vin(vin),
      .vout(vout),
      .lowpass(),
      .vctrl(vctrl),
      .duty(duty),
      .phi()
  );

  // RUN SETTINGS
  int code_value;
  real frequency, amplitude, settle, window, seconds;
  string samples_path;
  int samples;
  longint steps, total_steps, first_sample;

  initial begin
    if (!$value$plusargs("code=%d", code_value)) $fatal(1, "no +code=");
    if (code_value < 0 || code_value > 15) $fatal(1, "code %0d is outside 0 to 15", code_value);
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "no +frequency=");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude=");
    if (!$value$plusargs("settle=%f", settle)) $fatal(1, "no +settle=");
    if (!$value$plusargs("window=%f", window)) $fatal(1, "no +window=");
    if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "no +samples=");
    code = 4'(code_value);
    step = 1'b0;
    clk = 1'b0;
    run = 1'b1;
    vin = 0.0;
    samples = $fopen(samples_path, "w");
    if (samples == 0) $fatal(1, "cannot write %s", samples_path);
    seconds = StepPs * 1e-12;
    first_sample = longint'(settle / seconds);
    total_steps = longint'((settle + window) / seconds);
    steps = 0;
  end

  // STEP AND CLOCK
  always begin
    #(StepPs / 2) step = 1'b1;
    #(StepPs / 2) step = 1'b0;
    steps++;
    if (steps % StepsPerPeriod == 0) begin
      clk = 1'b1;
      if (steps >= first_sample) $fwrite(samples, "%.12e %.9e %.9e\n", steps * seconds, vin, vout);
    end
    if (steps % StepsPerPeriod == StepsPerPeriod / 2) clk = 1'b0;
    vin = amplitude * $sin(2.0 * 3.141592653589793 * frequency * steps * seconds);
    if (steps >= total_steps) begin
      $fclose(samples);
      $display("model_duty %.9f", duty);
      $display("model_vctrl %.9f", vctrl);
      $finish;
    end
  end

endmodule
