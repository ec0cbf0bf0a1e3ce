// Controller testbench

`timescale 1ns / 1ps

module ddr_ctrl_tb;

  localparam real HALF_PERIOD = 3.0;
  localparam real LSB = 256.0;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       pd = 1'b0;
  logic       a = 1'b0;
  logic       b = 1'b0;
  logic [6:0] preset = '0;
  logic [6:0] seg;
  logic [3:0] bin;
  logic       dither;

  // Override KP with the CTRL_KP macro, or run the first cut's law with CTRL_FIRST_CUT
`ifdef CTRL_FIRST_CUT
  ddr_ctrl #(.G_MAX(64), .KP(2048), .P_BY_CODE(0), .CODE_FLOOR(4), .KP_KNEE(0),
             .DOUBLE_DECAY(0), .DOWN_BOUND(0)) dut (
`elsif CTRL_KP
  ddr_ctrl #(.KP(`CTRL_KP)) dut (
`else
  ddr_ctrl dut (
`endif
    .clk(clk), .pd(pd), .a(a), .b(b), .preset(preset),
    .seg(seg), .bin(bin), .dither(dither)
  );

  int beat_list[7] = '{5, 6, 8, 12, 20, 40, 60};
  int spacings[2] = '{1, 2};
  int count_before;
  int checks = 0;
  int failures = 0;

  // Clock, stopped only while low
  always begin
    #(HALF_PERIOD);
    if (clock_on || clk) clk = ~clk;
  end

  // OUT phase in cycles, sampled at the 72 degree taps
  real phase = 0.0;
  real rate = 0.0;

  function automatic logic square(input real x);
    return (x - $floor(x)) < 0.5;
  endfunction

  int quarters_seen = 0;

  always @(posedge clk) begin
    if ({square(phase), square(phase - 0.2)} != {a, b}) quarters_seen++;
    a <= square(phase);
    b <= square(phase - 0.2);
    phase <= phase + rate;
  end

  // Reference model
  function automatic int quarter(input logic [1:0] state);
    case (state)
      2'b10:   return 0;
      2'b11:   return 1;
      2'b01:   return 2;
      default: return 3;
    endcase
  endfunction

  function automatic real share(input int index);
    return (index % 2 == 0) ? 0.2 : 0.3;
  endfunction

  function automatic int tenths_of(input int index);
    return (index % 2 == 0) ? 2 : 3;
  endfunction

  // Proportional term in LSB for a quarter held count cycles
  function automatic int proportional(input int tenths, input int count);
    real value, period;
    period = count / (tenths / 10.0);
    if (period > 64.0) return 0;
    if (dut.KP_KNEE > 0 && period > dut.KP_KNEE)
      value = $floor(dut.KP * dut.KP_KNEE / (period * period) + 0.5);
    else
      value = $floor(dut.KP / period + 0.5);
    return value > 32767.0 ? 32767 : int'(value);
  endfunction

  // p while a state holds, at the width of the last change when it was of both bits
  function automatic int decayed(input int index, input int count, input bit doubled);
    if (!doubled) return proportional(tenths_of(index), count);
    if (count / 0.2 > 64.0) return 0;
    return proportional(5, count);
  endfunction

  function automatic real law(input real period);
    real ratio;
    if (period > 64.0) return 0.0;
    if (period <= dut.P_KNEE) return dut.G_MAX / 1024.0;
    ratio = dut.P_KNEE / period;
    if (dut.FALL == 1) return dut.G_MAX / 1024.0 * ratio;
    return dut.G_MAX / 1024.0 * ratio * ratio;
  endfunction

  // p scaled by the code of the edge before
  function automatic int scaled(input int value, input int scale);
    int product;
    if (dut.P_BY_CODE == 0) return value;
    product = (value * (scale > dut.P_CAP ? dut.P_CAP : scale)) >> dut.P_SHIFT;
    return product > 32767 ? 32767 : product;
  endfunction

  function automatic int floored(input real accumulator);
    int code = int'($floor(accumulator / LSB));
    return code < dut.CODE_FLOOR ? dut.CODE_FLOOR : code;
  endfunction

  int         model_edges;
  logic [1:0] model_last;
  int         model_gap;
  bit         model_timeout;
  bit         model_rising;
  bit         model_soft;
  real        expected;
  real        tolerance;
  int         moves;
  int         reversals;
  int         doubles;
  int         model_p;
  bit         model_p_up;
  bit         model_doubled;
  int         model_residue;
  bit         model_dither;
  int         kicks_up;
  int         kicks_down;
  int         cleared_by_reversal;
  int         cleared_by_timeout;
  int         model_scale;
  int         first_steps;

  always @(posedge clk or posedge pd) begin
    int present_index, last_index, turn, factor, code, tenths, gap_left, held, sum, scale;
    bit direction, live, valid, turned, resting;
    real width, period, step, start;

    if (pd) begin
      model_edges = 0;
      model_last = 2'b00;
      model_gap = 0;
      model_timeout = 0;
      model_rising = 1;
      model_soft = 1;
      model_p = 0;
      model_p_up = 1;
      model_doubled = 0;
      model_residue = 0;
      model_dither = 0;
      model_scale = dut.CODE_FLOOR;
      expected = 0.0;
      tolerance = 0.0;
    end else begin
      model_edges++;
      live = model_edges >= 3;
      start = dut.accumulator;
      present_index = quarter({a, b});
      last_index = quarter(model_last);
      turn = (present_index - last_index + 4) % 4;
      step = 0.0;
      tolerance = 0.0;
      valid = 0;
      turned = 0;
      gap_left = model_gap;
      held = model_p;
      resting = model_timeout;
      scale = model_scale;
      model_scale = floored(start);

      if (turn != 0 && live) begin
        if (turn == 2) begin
          width = 0.5;
          tenths = 5;
          factor = 2;
          direction = model_rising;
        end else begin
          width = share(last_index);
          tenths = tenths_of(last_index);
          factor = 1;
          direction = turn == 3;
        end
        period = model_gap / width;
        code = floored(start);

        if (turn != 2 && direction != model_rising) begin
          reversals++;
          turned = 1;
          model_soft = 0;
        end else if (model_timeout && dut.G_FIRST > 0) begin
          // First change after rest, no p
          if (model_soft) begin
            step = factor * LSB;
          end else begin
            step = factor * code * dut.G_FIRST / 1024.0 * LSB;
            tolerance = factor * 1.0 + 0.01;
          end
          if (turn == 2) doubles++;
          if (step > 0.0) moves++;
          first_steps++;
        end else if (!model_timeout && period <= 64.0) begin
          valid = 1;
          if (model_soft) begin
            step = factor * LSB;
          end else begin
            step = factor * code * law(period) * LSB;
            tolerance = factor * (code * 0.125 + 1.0) + 0.01;
          end
          if (turn == 2) doubles++;
          if (step > 0.0) moves++;
        end
        if (turn != 2) model_rising = direction;
      end

      if (!live) expected = preset * LSB;
      else if (direction && turn != 0) expected = start + step;
      else expected = start - step;
      if (expected < 0.0) expected = 0.0;
      if (expected > 32767.0) expected = 32767.0;

      // Count the gap without a ceiling
      if (turn != 0) begin
        model_gap = 1;
        model_timeout = 0;
        model_doubled = dut.DOUBLE_DECAY != 0 && turn == 2;
      end else begin
        model_gap++;
        if (model_gap > 64.0 * share(present_index)) model_timeout = 1;
      end

      // Latch p at a valid step, decay it while the state holds
      if (!live || model_soft) begin
        model_p = 0;
      end else if (turn != 0) begin
        model_p = valid ? scaled(proportional(tenths, gap_left), scale) : 0;
        if (valid) model_p_up = direction;
        if (valid && model_p > 0 && direction) kicks_up++;
        if (valid && model_p > 0 && !direction) kicks_down++;
        if (turned && held > 0) cleared_by_reversal++;
      end else begin
        if (scaled(decayed(present_index, model_gap, model_doubled), scale) < model_p)
          model_p = scaled(decayed(present_index, model_gap, model_doubled), scale);
        if (model_timeout) model_p = 0;
        if (model_timeout && held > 0) cleared_by_timeout++;
      end

      // Soft start ends one edge after the first timeout
      if (live && resting) model_soft = 0;

      // First-order modulator on the applied fraction before the edge
      if (!live) begin
        model_residue = 0;
        model_dither = 0;
      end else begin
        sum = model_residue + dut.fraction;
        model_dither = sum >= 256;
        model_residue = sum % 256;
      end
      model_last = {a, b};
    end
  end

  // Count the edges on which the step registers' clock is gated
  int gated_edges = 0;
  always @(posedge clk) if (!pd && !dut.clock_enable) gated_edges++;

  // Compare at the falling edge
  int trend = 2;
  int previous = 0;
  bit comparing = 0;

  task automatic check(input bit good, input string message);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL %t: %s", $time, message);
    end
  endtask

  function automatic logic [10:0] outputs_for(input int code);
    logic [6:0] thermometer;
    for (int i = 0; i < 7; i++) thermometer[i] = code >= 16 * (i + 1);
    return {thermometer, 4'(code % 16)};
  endfunction

  // Saturation of the applied code, by end and by which operand is larger; at the bottom, with
  // DOWN_BOUND set, whether the bound of half the registered accumulator took the down kick or not
  localparam int NEAR = 1024;

  int top_clamp_code_larger;
  int top_clamp_p_larger;
  int top_exact;
  int top_inward;
  int bottom_clamp;
  int bottom_exact;
  int bottom_inward;

  // The accumulator held before the last edge, whose half bounds that edge's down kick
  int held_value = 0;

  // A down kick takes at most half of the held accumulator where DOWN_BOUND is set
  function automatic int applied_for(input int value);
    int taken = dut.DOWN_BOUND != 0 && model_p > held_value / 2 ? held_value / 2 : model_p;
    int applied = model_p_up ? value + model_p : value - taken;
    if (applied < 0) return 0;
    if (applied > 32767) return 32767;
    return applied;
  endfunction

  task automatic classify(input int value);
    if (model_p == 0) return;
    if (model_p_up) begin
      if (value + model_p > 32767 && value > model_p) top_clamp_code_larger++;
      if (value + model_p > 32767 && value < model_p) top_clamp_p_larger++;
      if (value + model_p <= 32767 && value + model_p > 32767 - NEAR) top_exact++;
      if (value < NEAR) bottom_inward++;
    end else begin
      if (dut.DOWN_BOUND != 0 ? model_p > held_value / 2 : value < model_p) bottom_clamp++;
      if (dut.DOWN_BOUND != 0 ? model_p <= held_value / 2
                              : value > model_p && value - model_p < NEAR) bottom_exact++;
      if (value > 32767 - NEAR) top_inward++;
    end
  endtask

  always @(negedge clk) begin
    int value, code, applied;
    real error;
    if (comparing && !pd) begin
      value = dut.accumulator;
      applied = applied_for(value);
      code = applied / 256;
      error = value - expected;
      if (error < 0.0) error = -error;
      check(error <= tolerance,
            $sformatf("accumulator %0d, model %0.2f, tolerance %0.2f", value, expected, tolerance));
      if (model_edges >= 3) begin
        check({seg, bin} == outputs_for(code) && dut.fraction == applied % 256,
              $sformatf("enables %b %b fraction %0d for applied %0d (accumulator %0d, p %0d %s)",
                        seg, bin, dut.fraction, applied, value, model_p, model_p_up ? "up" : "down"));
        check(dither == model_dither, $sformatf("dither %b, model %b", dither, model_dither));
        classify(value);
      end else begin
        check({seg, bin, dither} == '0, $sformatf("enables %b %b %b before wake", seg, bin, dither));
      end
      if (trend == 0) check(value == previous, $sformatf("code moved from %0d to %0d in a hold", previous, value));
      if (trend == 1) check(value >= previous, $sformatf("code fell from %0d to %0d", previous, value));
      if (trend == -1) check(value <= previous, $sformatf("code rose from %0d to %0d", previous, value));
      previous = value;
    end
    held_value = dut.accumulator;
  end

  // Scenario steps
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
    #1;
  endtask

  // Changes already sampled land up to two edges later
  task automatic drift(input string name, input real beat, input int count, input int direction,
                       input int settle = 2);
    int moves_before = moves;
    rate = beat == 0.0 ? 0.0 : 1.0 / beat;
    trend = 2;
    cycles(settle);
    trend = direction;
    cycles(count - settle);
    $display("case %s: %0d steps in %0d cycles, code %0.3f, p %0d", name, moves - moves_before, count,
             dut.accumulator / LSB, dut.proportional);
  endtask

  // Move the phase within its state
  function automatic real state_end(input real x);
    real fraction = x - $floor(x);
    if (fraction < 0.2) return 0.2;
    if (fraction < 0.5) return 0.5;
    if (fraction < 0.7) return 0.7;
    return 1.0;
  endfunction

  function automatic real state_start(input real x);
    real fraction = x - $floor(x);
    if (fraction < 0.2) return 0.0;
    if (fraction < 0.5) return 0.2;
    if (fraction < 0.7) return 0.5;
    return 0.7;
  endfunction

  task automatic center();
    rate = 0.0;
    phase = $floor(phase) + (state_start(phase) + state_end(phase)) / 2.0;
  endtask

  task automatic near_end();
    rate = 0.0;
    phase = $floor(phase) + state_end(phase) - 0.04;
  endtask

  // Shift the phase by under a quarter in the drift direction
  task automatic align(input real target, input int direction);
    real offset = phase - 0.25 * $floor(phase / 0.25);
    real shift = target - offset;
    if (direction < 0 && shift > 0.0) shift -= 0.25;
    if (direction > 0 && shift < 0.0) shift += 0.25;
    phase = phase + shift;
  endtask

  // Cross into the next state in the drift direction, 0.04 past its boundary
  // Up in code is a falling phase, down in code a rising one.
  task automatic step_over(input int direction, input int states = 1);
    repeat (states) begin
      if (direction > 0) phase = $floor(phase) + state_start(phase) - 0.04;
      else phase = $floor(phase) + state_end(phase) + 0.04;
    end
  endtask

  // Two changes one or two cycles apart in one direction, the second of one or two quarters
  task automatic pair(input string name, input int spacing, input int direction, input int second = 1);
    int moves_before, doubles_before;
    drift({name, "_setup"}, direction > 0 ? -20 : 20, 30, direction);
    center();
    trend = 2;
    cycles(6);
    trend = direction;
    moves_before = moves;
    doubles_before = doubles;
    step_over(direction);
    cycles(spacing);
    step_over(direction, second);
    cycles(4);
    check(moves - moves_before == 2, $sformatf("%0d steps for two changes %0d cycles apart", moves - moves_before, spacing));
    if (second == 2) check(doubles == doubles_before + 1, "no double change in the pair");
    $display("case %s: %0d steps for changes %0d cycles apart, code %0.3f, p %0d", name, moves - moves_before,
             spacing, dut.accumulator / LSB, dut.proportional);
  endtask

  task automatic wake(input int code, input real start);
    comparing = 0;
    if (clock_on) begin
      @(negedge clk);
      clock_on = 0;
    end
    #1 pd = 1;
    phase = start;
    rate = 0.0;
    a = square(phase);
    b = square(phase - 0.2);
    #10;
    check({seg, bin, dither} == '0, "enables not cleared by pd");
    preset = 7'(code);
    #10 pd = 0;
    #10;
    check({seg, bin, dither} == '0, "enables set after pd release with no clock");
    previous = code * 256;
    trend = 2;
    comparing = 1;
    clock_on = 1;
    cycles(3);
    check(dut.accumulator == code * 256, $sformatf("preset %0d not loaded", code));
  endtask

  // Compare the dither count with the applied fraction summed over the window
  task automatic duty(input string name, input int settle = 4);
    int ones = 0;
    int total = 0;
    int first_p;
    center();
    trend = 2;
    cycles(settle);
    trend = 0;
    first_p = dut.proportional;
    repeat (256) begin
      total += dut.fraction;
      @(negedge clk);
      ones += dither;
    end
    #1;
    check(256 * ones - total < 256 && total - 256 * ones < 256,
          $sformatf("dither duty %0d/256 for mean fraction %0.2f/256", ones, total / 256.0));
    $display("case %s: dither %0d of 256 for mean fraction %0.2f, p %0d at the start", name, ones,
             total / 256.0, first_p);
  endtask

  // Expect p kicks only where the law gives p at that beat period in either quarter
  task automatic expect_kicks(input string name, input int count, input int beat);
    logic kicked;
    kicked = proportional(2, (2 * beat + 5) / 10) > 0 || proportional(3, (3 * beat + 5) / 10) > 0;
    check(kicked ? count > 0 : count == 0, $sformatf("%0d p kicks in %s", count, name));
  endtask

  initial begin
    int start_code, changes, kicks_before, cleared_before;
    logic [1:0] seen;

    $timeformat(-9, 1, " ns", 0);
    $display("controller bench, G_MAX %0d, P_KNEE %0d, KP %0d, KP_KNEE %0d, p by code %0d (cap %0d, shift %0d), floor %0d",
             dut.G_MAX, dut.P_KNEE, dut.KP, dut.KP_KNEE, dut.P_BY_CODE, dut.P_CAP, dut.P_SHIFT, dut.CODE_FLOOR);

    // Wake and soft start
    wake(40, 0.1);
    rate = -1.0 / 20;
    trend = 1;
    start_code = dut.accumulator;
    changes = 0;
    seen = {a, b};
    for (int cycle = 0; cycle < 104; cycle++) begin
      @(negedge clk);
      if ({a, b} != seen) changes++;
      seen = {a, b};
      if (cycle == 100) rate = 0.0;
    end
    #1;
    check(dut.accumulator == start_code + 256 * changes,
          $sformatf("soft start gave %0d for %0d quarters", dut.accumulator - start_code, changes));
    $display("case wake: %0d quarters, code %0.3f", changes, dut.accumulator / LSB);
    check(dut.soft_start && kicks_up + kicks_down == 0, "soft start ended or kicked during the ramp");

    // First reversal ends soft start
    drift("reversal_soft_end", 20, 60, -1);
    check(!dut.soft_start, "soft start still on after the first reversal");

    // Loaded wake that settles in the deadband from below, so no reversal comes
    wake(40, 0.1);
    drift("loaded_wake_ramp", -20, 60, 1);
    check(dut.soft_start, "soft start ended during the loaded wake ramp");
    drift("loaded_wake_rest", -100, 300, 0, 40);
    check(!dut.soft_start, "soft start still on after the first timeout");
    start_code = dut.accumulator;
    count_before = kicks_up;
    changes = quarters_seen;
    drift("loaded_wake_step", -8, 40, 1);
    changes = quarters_seen - changes;
    expect_kicks("loaded_wake_step", kicks_up - count_before, 8);
    check(dut.accumulator - start_code > 256 * changes,
          $sformatf("load step after a loaded wake gave %0.3f units for %0d quarters",
                    (dut.accumulator - start_code) / LSB, changes));

    // Step law at several beat periods
    foreach (beat_list[i]) begin
      count_before = kicks_down;
      drift($sformatf("law_down_%0d", beat_list[i]), beat_list[i], 2 * beat_list[i], -1);
      expect_kicks($sformatf("law_down_%0d", beat_list[i]), kicks_down - count_before, beat_list[i]);
      count_before = kicks_up;
      drift($sformatf("law_up_%0d", beat_list[i]), -beat_list[i], 2 * beat_list[i], 1);
      expect_kicks($sformatf("law_up_%0d", beat_list[i]), kicks_up - count_before, beat_list[i]);
    end

    // Decay of p while the gap grows
    drift("decay_setup", 8, 24, -1);
    center();
    trend = 2;
    cycles(2);
    begin
      int first_p, last_p, falls;
      first_p = dut.proportional;
      last_p = first_p;
      falls = 0;
      count_before = cleared_by_timeout;
      repeat (24) begin
        @(negedge clk);
        check(dut.proportional <= last_p, $sformatf("p rose from %0d to %0d", last_p, dut.proportional));
        if (dut.proportional < last_p) falls++;
        last_p = dut.proportional;
      end
      #1;
      // The last gaps before the timeout are 12 cycles narrow and 19 wide
      if (dut.KP > 0) begin
        check(first_p > 0 && falls > 1, $sformatf("p %0d fell %0d times", first_p, falls));
        check(last_p == 0, "p not cleared at the timeout");
        if (proportional(2, 12) > 0 && proportional(3, 19) > 0)
          check(cleared_by_timeout > count_before, "p not cleared by the timeout");
      end
      $display("case decay: p %0d fell %0d times to %0d", first_p, falls, last_p);
    end

    // Kick across a boundary and back
    drift("settle_up", -20, 30, 1);
    cleared_before = cleared_by_reversal;
    near_end();
    trend = 2;
    cycles(3);
    trend = 0;
    count_before = reversals;
    phase = phase + 0.08;
    cycles(4);
    phase = phase - 0.08;
    cycles(4);
    check(reversals == count_before + 2, "kick did not give two reversals");
    check(dut.proportional == 0, "p not cleared by a reversal");
    $display("case kick: %0d reversals, code %0.3f", reversals - count_before, dut.accumulator / LSB);
    if (dut.KP > 0) check(cleared_by_reversal > cleared_before, "no reversal cleared a nonzero p");

    // Quarter and 162 degree phase steps
    drift("fast_setup_down", 20, 40, -1);
    align(0.22, 1);
    count_before = doubles;
    drift("quarter_down_double", 4, 12, -1);
    check(doubles > count_before, "no double change at 90 degrees, VOUT high");
    drift("after_quarter_down", 20, 30, -1);
    drift("fast_setup_up", -20, 40, 1);
    align(0.22, -1);
    count_before = doubles;
    drift("quarter_up_double", -4, 12, 1);
    check(doubles > count_before, "no double change at 90 degrees, VOUT low");
    drift("after_quarter_up", -20, 30, 1);
    align(0.1, -1);
    drift("quarter_up_single", -4, 12, 1);
    drift("phase_162_up", -1.0 / 0.45, 16, 1);
    drift("turn_down", 20, 40, -1);
    drift("phase_162_down", 1.0 / 0.45, 16, -1);

    // Changes one and two cycles apart
    foreach (spacings[i]) begin
      pair($sformatf("pair_up_%0d", spacings[i]), spacings[i], 1);
      pair($sformatf("pair_down_%0d", spacings[i]), spacings[i], -1);
      pair($sformatf("pair_up_double_%0d", spacings[i]), spacings[i], 1, 2);
      pair($sformatf("pair_down_double_%0d", spacings[i]), spacings[i], -1, 2);
    end

    // Saturate at zero
    wake(60, 0.1);
    kicks_before = kicks_up + kicks_down;
    drift("soft_up", -10, 20, 1);
    align(0.22, -1);
    count_before = doubles;
    drift("soft_quarter_double", -4, 8, 1);
    check(doubles > count_before, "no double change in soft start");
    drift("soft_162", -1.0 / 0.45, 8, 1);
    check(dut.soft_start, "soft start ended without a reversal");
    check(kicks_up + kicks_down == kicks_before, "p kick in soft start");
    drift("to_zero", 4, 1500, -1);
    check(dut.accumulator == 0, "code not at zero");
    align(0.22, 1);
    drift("push_zero_double", 4, 40, -1);
    check(dut.accumulator == 0, "code left zero");
    drift("leave_zero", -8, 40, 1);

    // Saturate at the top
    drift("to_top", -5, 1500, 1);
    check(dut.accumulator == 15'h7fff, "code not at the top");
    align(0.22, -1);
    drift("push_top_double", -4, 40, 1);
    check(dut.accumulator == 15'h7fff, "code left the top");
    drift("creep_down_top", 20, 60, -1);
    drift("creep_up_top", -20, 120, 1);
    drift("leave_top", 8, 16, -1);

    // Applied code at both ends
    $display("case saturation: top clamp %0d, %0d with p larger, exact %0d, inward %0d",
             top_clamp_code_larger, top_clamp_p_larger, top_exact, top_inward);
    $display("case saturation: bottom clamp %0d, exact %0d, inward %0d",
             bottom_clamp, bottom_exact, bottom_inward);
    if (dut.KP > 0) begin
      check(top_clamp_code_larger > 0 && top_exact > 0 && top_inward > 0, "top end not covered");
      check(bottom_clamp > 0 && bottom_exact > 0 && bottom_inward > 0, "bottom end not covered");
      if (proportional(5, 1) > 16384) check(top_clamp_p_larger > 0, "top clamp with p larger not covered");
    end

    // Long gap in the last direction
    drift("gap_setup", 20, 40, -1);
    center();
    trend = 2;
    cycles(3);
    trend = 0;
    start_code = dut.accumulator;
    cycles(260);
    phase = phase + 0.3;
    cycles(4);
    check(dut.accumulator == start_code, "step after a gap of 260 cycles");
    center();
    cycles(260);
    phase = phase + 0.45;
    cycles(4);
    check(dut.accumulator == start_code, "double step after a gap of 260 cycles");
    drift("after_gap", 20, 30, -1);
    check(gated_edges > 400, $sformatf("step clock gated on %0d edges up to the long gaps", gated_edges));
    $display("case gap_260: code %0.3f, step clock gated on %0d edges so far", dut.accumulator / LSB,
             gated_edges);

    // Deadband and its edge
    drift("deadband_80", 80, 400, 0, 40);
    drift("deadband_70_up", -70, 400, 0, 40);
    drift("deadband_edge_64", 64, 400, -1);
    drift("deadband_edge_60", -60, 300, 1);

    // Dither duty
    duty("duty_a");
    drift("duty_kick", 8, 12, -1);
    duty("duty_decay", 2);
    drift("duty_move", 12, 20, -1);
    duty("duty_b");
    drift("duty_move_up", -7, 9, 1);
    duty("duty_c");

    // Power down while clocked
    rate = -1.0 / 10;
    trend = 2;
    cycles(10);
    comparing = 0;
    #1.3 pd = 1;
    #0.2;
    check({seg, bin, dither} == '0, "enables not cleared at once by pd");
    @(negedge clk);
    clock_on = 0;
    #20;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
