// Real-number model of the sandbar-biquad filter and its duty-cycle tuning loop.
`timescale 1ps / 1ps
module sb_filter_model #(
    parameter int StepsPerPeriod = 250
) (
    input  logic       step,       // model time step, StepsPerPeriod to a clock period
    input  logic       clk,        // 8 MHz clock, rising on a step
    input  logic       run,        // loop released
    input  logic [3:0] code,       // trim code
    input  real        vin,        // differential source voltage, behind r_source on each leg
    output real        vout,       // band-pass output, outp - outn
    output real        lowpass,    // low-pass output, lp_p - lp_n
    output real        vctrl,      // master integrator output into the comparator
    output real        duty,       // phi's high time over the last whole period
    output logic       phi
);

  // PARAMETERS
  // Every value comes from the block benches through a file of name-value lines, and a name that
  // is missing or unknown stops the run.
  real values[string];
  string names[$] = '{
      "fclk", "g_in_p", "g_in_n", "g_q_p", "g_q_n", "g_2_p", "g_2_n", "g_3_p", "g_3_n",
      "g_ba_p", "g_ba_n", "g_bb_p", "g_bb_n", "t_edge", "lin_unit", "lin_four", "curve_unit",
      "curve_four", "far_level",
      "c_a_p", "c_a_n", "c_b_p", "c_b_n", "r_lead", "r_source", "in_cm",
      "a0", "gbw", "curve2", "curve3", "offset", "out_cm",
      "g_master", "gbw_master", "offset_master", "level_hi", "level_lo", "c_int", "t_ref",
      "p2_hold", "p2_delay", "master_cm",
      "ramp_slope", "comp_delay", "blanking",
      "cref_0", "cref_1", "cref_2", "cref_3", "cref_4", "cref_5", "cref_6", "cref_7",
      "cref_8", "cref_9", "cref_10", "cref_11", "cref_12", "cref_13", "cref_14", "cref_15"
  };

  real period, dt, wt;
  real cref[16];

  function automatic real value_of(input string name);
    if (!values.exists(name)) $fatal(1, "model parameter %s is missing", name);
    return values[name];
  endfunction

  task automatic read_parameters();
    string path, name, line;
    real number;
    int fd, count;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params= file");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%s %f", name, number);
      if (count != 2) $fatal(1, "%s: '%s' is not a name and a number", path, line);
      if (values.exists(name)) $fatal(1, "%s: %s is given twice", path, name);
      values[name] = number;
    end
    $fclose(fd);
    foreach (values[key]) begin
      bit known = 1'b0;
      foreach (names[i]) if (names[i] == key) known = 1'b1;
      if (!known) $fatal(1, "%s: unknown model parameter %s", path, key);
    end
    foreach (names[i]) void'(value_of(names[i]));
  endtask

  // OP-AMP TRANSFER CURVE
  // Input difference that holds the output difference v at DC: the open-loop gain and its curvature.
  function automatic real held_input(input real v);
    return v / values["a0"] + values["curve2"] * v * v + values["curve3"] * v * v * v;
  endfunction

  // A unit's conductance follows the voltage at its far end, as fitted over five far-end levels.
  function automatic real conductance(input real g, input real linearity, input real curvature, input real far_end);
    real x;
    x = far_end - values["far_level"];
    return g * (1.0 + linearity * x + curvature * x * x);
  endfunction

  // STATES
  // Each integrating capacitor holds v_C = v(z) - v(vg), with z between it and its series resistor.
  real cap_a_p, cap_a_n, cap_b_p, cap_b_n;
  real out_a, out_b;        // op-amp output differences
  real cap_m_p, cap_m_n;    // master integrator, no series resistor
  real out_m;               // mo_p - vctrl
  real half_a, half_b;      // Cref halves: ca from lev_hi onto vgm_n, cb from lev_lo onto vgm_p
  real p2_close, p2_open;   // p2 holds the halves on the virtual grounds between these times
  real wm;
  real ground_a_p, ground_a_n;  // last virtual grounds of integrator A, the input legs' dump level
  real now;
  real rise_time, fall_time, last_rise, last_fall;
  logic crossed, clk_before;

  initial begin
    read_parameters();
    period = 1.0 / values["fclk"];
    dt = period / StepsPerPeriod;
    wt = 2.0 * 3.141592653589793 * values["gbw"];
    wm = 2.0 * 3.141592653589793 * values["gbw_master"];
    for (int k = 0; k < 16; k++) cref[k] = value_of($sformatf("cref_%0d", k));
    now = 0.0;
    ground_a_p = 0.25;
    ground_a_n = 0.25;
    out_a = 0.0;
    out_b = 0.0;
    cap_a_p = values["out_cm"] - 0.25;
    cap_a_n = values["out_cm"] - 0.25;
    cap_b_p = values["out_cm"] - 0.25;
    cap_b_n = values["out_cm"] - 0.25;
    preset_master();
    rise_time = -1.0;
    fall_time = -1.0;
    last_rise = -1.0;
    last_fall = -1.0;
    crossed = 1'b1;
    clk_before = 1'b0;
    phi = 1'b0;
    duty = 0.0;
  end

  task automatic preset_master();
    real ground;
    ground = (values["level_hi"] + values["level_lo"]) / 2.0;
    // run low shorts mo_p to vctrl, so both sit at the master's common mode
    out_m = 0.0;
    cap_m_p = values["master_cm"] - ground;
    cap_m_n = values["master_cm"] - ground;
    half_a = ground;
    half_b = ground;
    p2_close = -1.0;
    p2_open = -1.0;
  endtask

  // Share of this step in which the phi switches conduct: phi high, less the time its edges take.
  function automatic real on_share(input real start);
    real from, to;
    if (rise_time < 0.0) return 0.0;
    from = rise_time + values["t_edge"];
    to = (fall_time > rise_time) ? fall_time : start + dt;
    if (to > start + dt) to = start + dt;
    if (from < start) from = start;
    return (to > from) ? (to - from) / dt : 0.0;
  endfunction

  // Time in this step during which p2 holds the Cref halves on the virtual grounds.
  function automatic real p2_time(input real start);
    real from, to;
    if (p2_close < 0.0) return 0.0;
    from = (p2_close > start) ? p2_close : start;
    to = (p2_open > p2_close && p2_open < start + dt) ? p2_open : start + dt;
    return (to > from) ? to - from : 0.0;
  endfunction

  // STEP
  always @(posedge step) begin
    real share, rz, rs, out_cm;
    real outp, outn, lp_p, lp_n, src_p, src_n, in_p, in_n;
    real gin_p, gin_n, gq_p, gq_n, g2_p, g2_n, g3_p, g3_n, gba_p, gba_n, gbb_p, gbb_n;
    real vga_p, vga_n, vgb_p, vgb_n, sum_g, sum_i;
    real step_a_p, step_a_n, step_b_p, step_b_n;
    real vctrl_now, mo_p, vgm_p, vgm_n, gm, ramp_end, cross_time;
    real transfer, into_n, into_p;

    // CLOCK EDGE: SET
    if (clk && !clk_before) begin
      if (last_rise >= 0.0 && last_fall > last_rise) duty = (last_fall - last_rise) / period;
      if (run) begin
        rise_time = now;
        fall_time = -1.0;
        crossed = 1'b0;
        last_rise = now;
        phi = 1'b1;
        if (p2_close >= 0.0) p2_open = now + values["p2_hold"];
      end
    end
    clk_before = clk;

    rz = values["r_lead"];
    rs = values["r_source"];
    out_cm = values["out_cm"];
    share = on_share(now);

    outp = out_cm + out_a / 2.0;
    outn = out_cm - out_a / 2.0;
    lp_p = out_cm + out_b / 2.0;
    lp_n = out_cm - out_b / 2.0;

    // INPUT LEGS
    // The input branch draws from its source in both phases (through phi or phib), so its
    // far end sits on a fixed divider of the source resistor and the branch.
    src_p = values["in_cm"] + vin / 2.0;
    src_n = values["in_cm"] - vin / 2.0;
    in_p = (src_p + rs * values["g_in_p"] * ground_a_p) / (1.0 + rs * values["g_in_p"]);
    in_n = (src_n + rs * values["g_in_n"] * ground_a_n) / (1.0 + rs * values["g_in_n"]);

    // BRANCH CONDUCTANCES WHILE PHI CONDUCTS
    gin_p = share * conductance(values["g_in_p"], values["lin_four"], values["curve_four"], in_p);
    gin_n = share * conductance(values["g_in_n"], values["lin_four"], values["curve_four"], in_n);
    gq_p = share * conductance(values["g_q_p"], values["lin_four"], values["curve_four"], outp);
    gq_n = share * conductance(values["g_q_n"], values["lin_four"], values["curve_four"], outn);
    g2_p = share * conductance(values["g_2_p"], values["lin_unit"], values["curve_unit"], lp_p);
    g2_n = share * conductance(values["g_2_n"], values["lin_unit"], values["curve_unit"], lp_n);
    g3_p = share * conductance(values["g_3_p"], values["lin_unit"], values["curve_unit"], outp);
    g3_n = share * conductance(values["g_3_n"], values["lin_unit"], values["curve_unit"], outn);
    gba_p = share * values["g_ba_p"];
    gba_n = share * values["g_ba_n"];
    gbb_p = share * values["g_bb_p"];
    gbb_n = share * values["g_bb_n"];

    // INTEGRATOR A
    // vga_p takes the input, the crossed damping branch and the crossed low-pass feedback, and its
    // capacitor returns to outn through its series resistor.
    sum_g = gin_p + gq_n + g2_n + gba_p + 1.0 / rz;
    sum_i = gin_p * in_p + gq_n * outn + g2_n * lp_n + (outn - cap_a_p) / rz;
    vga_p = sum_i / sum_g;
    sum_g = gin_n + gq_p + g2_p + gba_n + 1.0 / rz;
    sum_i = gin_n * in_n + gq_p * outp + g2_p * lp_p + (outp - cap_a_n) / rz;
    vga_n = sum_i / sum_g;
    ground_a_p = vga_p;
    ground_a_n = vga_n;
    step_a_p = (outn - vga_p - cap_a_p) / (rz * values["c_a_p"]);
    step_a_n = (outp - vga_n - cap_a_n) / (rz * values["c_a_n"]);

    // INTEGRATOR B
    sum_g = g3_p + gbb_p + 1.0 / rz;
    sum_i = g3_p * outp + (lp_n - cap_b_p) / rz;
    vgb_p = sum_i / sum_g;
    sum_g = g3_n + gbb_n + 1.0 / rz;
    sum_i = g3_n * outn + (lp_p - cap_b_n) / rz;
    vgb_n = sum_i / sum_g;
    step_b_p = (lp_n - vgb_p - cap_b_p) / (rz * values["c_b_p"]);
    step_b_n = (lp_p - vgb_n - cap_b_n) / (rz * values["c_b_n"]);

    cap_a_p += dt * step_a_p;
    cap_a_n += dt * step_a_n;
    cap_b_p += dt * step_b_p;
    cap_b_n += dt * step_b_n;
    out_a += dt * wt * (vga_p - vga_n + values["offset"] - held_input(out_a));
    out_b += dt * wt * (vgb_p - vgb_n + values["offset"] - held_input(out_b));

    // MASTER
    // U1 runs from the high level into vgm_p and U2 from the low level into vgm_n, while each
    // reference half lands on the other side, so the charges oppose at lock.
    vctrl_now = values["master_cm"] - out_m / 2.0;
    if (!run) begin
      preset_master();
      phi = 1'b0;
      rise_time = -1.0;
      crossed = 1'b1;
    end else begin
      mo_p = values["master_cm"] + out_m / 2.0;
      vgm_p = vctrl_now - cap_m_p;
      vgm_n = mo_p - cap_m_n;
      gm = share * values["g_master"] / 2.0;
      // Each half carries C_half (level - ground) with the ground it sees when p2 opens, so the
      // R branch's move of the grounds during p2's hold counts.
      transfer = 1.0 - $exp(-p2_time(now) / values["t_ref"]);
      into_n = cref[code] / 2.0 * (half_a - vgm_n) * transfer;
      into_p = cref[code] / 2.0 * (half_b - vgm_p) * transfer;
      half_a -= into_n / (cref[code] / 2.0);
      half_b -= into_p / (cref[code] / 2.0);
      if (p2_open >= p2_close && p2_open < now + dt) p2_close = -1.0;
      cap_m_p -= (gm * (values["level_hi"] - vgm_p) * dt + into_p) / values["c_int"];
      cap_m_n -= (gm * (values["level_lo"] - vgm_n) * dt + into_n) / values["c_int"];
      out_m += dt * wm * (vgm_p - vgm_n + values["offset_master"] - held_input(out_m));
      vctrl_now = values["master_cm"] - out_m / 2.0;

      // COMPARATOR AND LATCH
      // The ramp starts at set; reset follows the crossing by the comparator's delay and is
      // blanked for a window after set.
      if (phi && !crossed) begin
        ramp_end = values["ramp_slope"] * (now + dt - rise_time);
        if (ramp_end >= vctrl_now) begin
          cross_time = rise_time + vctrl_now / values["ramp_slope"];
          fall_time = cross_time + values["comp_delay"];
          if (fall_time < rise_time + values["blanking"]) fall_time = rise_time + values["blanking"];
          crossed = 1'b1;
        end
      end
      if (phi && crossed && fall_time > 0.0 && now + dt >= fall_time) begin
        phi = 1'b0;
        last_fall = fall_time;
        // p1 has charged the halves to the levels by the time p2 closes
        half_a = values["level_hi"];
        half_b = values["level_lo"];
        p2_close = fall_time + values["p2_delay"];
        p2_open = -1.0;
      end
    end

    now += dt;
    vout = out_a;
    lowpass = out_b;
    vctrl = vctrl_now;
  end

endmodule
