// demi-droop loop model
`timescale 1ps/1ps

// The controller defaults are those of rtl/ddr_ctrl.sv; the trials override them by name.
module ddr_loop_model #(
  parameter int G_MAX = 64,
  parameter int P_KNEE = 6,
  parameter int FALL = 2,
  parameter int KP = 5120,
  parameter int P_BY_CODE = 1,
  parameter int P_CAP = 4,
  parameter int P_SHIFT = 2,
  parameter int CODE_FLOOR = 1,
  parameter int KP_KNEE = 6,
  parameter int DOUBLE_DECAY = 1,
  parameter int DOWN_BOUND = 1
);

  // Block figures at one corner, from the block benches
  real vdd = 1.80;             // V, supply ahead of the 1 ohm source
  real f0 = 168.0e6;           // Hz, REF ring at VREF (ccorange f0_mhz)
  real rest_ratio = 1.0;       // f_OUT/f_REF with VOUT at VREF, the ring pair's offset (ccorange)
  real kvco = 408.0e6;         // Hz/V, OUT ring against VOUT (ccorange kvco_mhz_per_v)
  real fmin_ratio = 0.62;      // f_OUT/f_REF with VOUT at 0 V (ccorange)
  real fmax_ratio = 1.33;      // f_OUT/f_REF with VOUT at VIN (ccorange)
  real ratio_low = 0.75;       // f_OUT/f_REF with VOUT at v_ratio_low (senselag ratio_low)
  real v_ratio_low = 1.25;     // V (senselag vout_low_v)
  real ratio_high = 1.20;      // f_OUT/f_REF with VOUT at v_ratio_high (senselag ratio_high)
  real v_ratio_high = 1.55;    // V (senselag vout_high_v)
  real duty0 = 0.5;            // tap 0 high share of a period (ccorange tap0_duty_pct)
  real duty2 = 0.5;            // tap 2 high share of a period (ccorange tap2_duty_pct)
  real spacing = 0.2;          // tap 2 rise behind tap 0 rise, share of a period (ccorange tap_spacing)
  real tau_sense = 12.0e-9;    // s, divider, converter and mirror lag (senselag lag_small_tau_ns)
  real r_unit = 2290.0;        // ohm, one switch unit at VOUT = VREF (unitres unit_r_kohm)
  real r_unit_low = 2290.0;    // ohm, one switch unit at VOUT = v_low (unitres unit_r_low_kohm)
  real v_low = 1.15;           // V, VOUT of the second unitres point
  real c_out = 200.0e-12;      // F, output capacitor (unitres cout_pf)
  real iq = 230.0e-6;          // A, analog and driver quiescent current (ccorange iq_ua)

  // Fixed by the design and the benches
  real r_source = 1.0;
  real vref = 1.40;
  real t_step = 10.0e-12;
  real t_release = 20.0e-9;    // pd falls
  real t_output = 0.6e-9;      // output bridge and gate driver
  real t_sample = 0.3e-9;      // beat sampler clock to output
  real dither_share = 1.0;     // dither unit against a whole unit

  // Load: ramp from 0 to i_start, then the edge to i_end
  real i_start = 1.0e-3, i_end = 8.0e-3;
  real t_ramp_start = 0.1e-6, t_ramp_end = 0.4e-6;
  real t_edge_start = 1.0e-6, t_edge = 0.5e-6;
  real t_stop = 6.0e-6;
  real vout_start = -1.0;      // V, VOUT at the start, VIN when negative
  integer preset_code = 4;

  // Rest phase placement, as the load step bench does it
  integer phase_index = -1;    // 0 to 7: state 10, 11, 01, 00 by twos, entered up (even) or down
  real t_place = 0.4e-6;       // placing starts
  real t_step_earliest = 0.8e-6;
  real t_step_latest = 1.8e-6;
  real goal_share = 0.8;       // position in the target state at the step, from its low edge
  real t_run_after = 0.8e-6;   // run length after the step when placing

  // Loop state
  real vout, vsense, vin, i_load, i_array, f_out, headroom;
  real phase_ref = 0.0, phase_out = 0.0, time_s = 0.0;
  logic clk = 1'b0, pd = 1'b0, a = 1'b0, b = 1'b0;
  logic [6:0] seg;
  logic [3:0] bin;
  logic dither;
  real units, units_applied = 0.0;
  logic [1:0] beat_state = 2'b00;
  integer code, beat_written = -1, code_written = -1;
  real beat_written_at = -1.0, code_written_at = -1.0;
  integer wave_vout = 0, wave_input = 0, wave_load = 0, wave_beat = 0, wave_code = 0;
  string wave_name;

  // Placement state, read from the sampled beat as the bench reads it
  integer sampled = -1, gap = 0, target = 0, placing = 0, placed = 0, legs = 0;
  logic up_last = 1'b1, up_target = 1'b1, kicked = 1'b0;
  real edges [0:4];

  ddr_ctrl #(.G_MAX(G_MAX), .P_KNEE(P_KNEE), .FALL(FALL), .KP(KP), .P_BY_CODE(P_BY_CODE),
             .P_CAP(P_CAP), .P_SHIFT(P_SHIFT), .CODE_FLOOR(CODE_FLOOR),
             .KP_KNEE(KP_KNEE), .DOUBLE_DECAY(DOUBLE_DECAY),
             .DOWN_BOUND(DOWN_BOUND)) control (
    .clk(clk), .pd(pd), .a(a), .b(b), .preset(preset_code[6:0]),
    .seg(seg), .bin(bin), .dither(dither)
  );

  // Buffered ring tap, high for its duty share from its rising edge
  function automatic logic square(input real phase, input real duty);
    return phase - $floor(phase) < duty;
  endfunction

  // f_OUT/f_REF against the sensed VOUT, linear between the measured points
  // The clamp engages gradually, so its levels at 0 V and VIN are far from the ratios that a
  // droop or an overshoot of 150 mV reaches. KVCO holds within 20 mV of VREF, where ccorange
  // measures it.
  real ring_v [0:6];
  real ring_ratio [0:6];

  function automatic real ratio_at(input real v);
    if (v <= ring_v[0]) return ring_ratio[0];
    for (int k = 1; k < 7; k++) begin
      if (v < ring_v[k])
        return ring_ratio[k - 1] + (ring_ratio[k] - ring_ratio[k - 1])
                                   * (v - ring_v[k - 1]) / (ring_v[k] - ring_v[k - 1]);
    end
    return ring_ratio[6];
  endfunction

  function automatic real wrap(input real phase);
    return phase - $floor(phase);
  endfunction

  function automatic real load_at(input real t);
    if (t < t_ramp_start) return 0.0;
    if (t < t_ramp_end) return i_start * (t - t_ramp_start) / (t_ramp_end - t_ramp_start);
    if (t < t_edge_start) return i_start;
    if (t < t_edge_start + t_edge) return i_start + (i_end - i_start) * (t - t_edge_start) / t_edge;
    return i_end;
  endfunction

  // Unit current in triode: the conductance falls linearly with headroom (square law), through
  // the two unitres points, and the current stays at its peak beyond it (saturation).
  function automatic real unit_current(input real across);
    real across_rest, slope, across_peak;
    across_rest = vdd - vref;
    slope = (1.0 / r_unit_low - 1.0 / r_unit) / (vref - v_low);
    if (slope >= 0.0) return across / r_unit;
    across_peak = 0.5 * (across_rest + (1.0 / r_unit) / (-slope));
    if (across > across_peak) across = across_peak;
    return across * (1.0 / r_unit + slope * (across - across_rest));
  endfunction

  // Quarter of a tap phase: 10, 11, 01, 00 as 0 to 3
  function automatic integer quarter(input real phase);
    real p;
    p = wrap(phase);
    if (p < edges[1]) return 0;
    if (p < edges[2]) return 1;
    if (p < edges[3]) return 2;
    return 3;
  endfunction

  // REF cycles for the controller to time out in a quarter of this width, and two to sample
  function automatic integer rest_cycles(input integer k);
    return $rtoi($ceil(64.0 * (edges[k + 1] - edges[k]))) + 2;
  endfunction

  // Count units on, after the output bridges and gate drivers
  always @(seg, bin) code = 16 * $countones(seg) + bin;
  always @(code, dither) units = code + dither_share * dither;
  always @(units) units_applied <= #(t_output * 1.0e12) units;

  // Read a real plusarg when given
  task automatic take(input string name, inout real value);
    void'($value$plusargs({name, "=%f"}, value));
  endtask

  // Move the OUT phase to a share of quarter k, one turn at most, in the given direction
  task automatic kick_to(input integer k, input real share, input logic up);
    real aim, delta;
    aim = edges[k] + share * (edges[k + 1] - edges[k]);
    delta = wrap(aim - wrap(phase_out));
    if (up && delta > 0.0) delta = delta - 1.0;
    phase_out = phase_out + delta;
  endtask

  // One placing decision at a REF edge, with the quarter just sampled
  // A resting beat is moved one boundary at a time, each leg after the controller has timed
  // out, so no leg steps the code, and the step waits for the timeout in the target state. A
  // beat that turns faster than one turn in 128 cycles does not rest: it is let into the target
  // state, or kicked in from the state before it, and the step starts there.
  task automatic place(input integer now);
    integer before_target;
    logic resting, turning, in_place;
    real position;
    if (now != sampled) begin
      if (sampled >= 0 && ((now - sampled) & 3) != 2) up_last = ((now - sampled) & 3) == 3;
      sampled = now;
      gap = 0;
    end else begin
      gap = gap + 1;
    end
    if (time_s < t_place) return;

    turning = (f_out > f0 ? f_out - f0 : f0 - f_out) > f0 * 0.5 / 64.0;
    resting = gap >= rest_cycles(now);
    in_place = now == target && up_last == up_target;
    before_target = up_target ? (target + 1) & 3 : (target + 3) & 3;
    position = (wrap(phase_out) - edges[now]) / (edges[now + 1] - edges[now]);
    if (in_place) begin
      if (time_s < t_step_earliest) return;
      if (!turning && !resting) return;
      if (turning && !up_target && !kicked && position < goal_share) return;
      kick_to(target, goal_share, position > goal_share);
      placed = 1;
      start_step();
    end else if (resting || turning && now == before_target
                            && time_s >= t_step_earliest - 3.0 / f0) begin
      if (now == before_target) begin
        kick_to(target, goal_share, up_target);
        kicked = 1;
      end else if (((before_target - now) & 3) == 3) begin
        kick_to((now + 3) & 3, 0.5, 1'b1);
        kicked = 0;
      end else begin
        kick_to((now + 1) & 3, 0.5, 1'b0);
        kicked = 0;
      end
      legs = legs + 1;
    end
  endtask

  // Start the load edge now and report what the samplers will read
  task automatic start_step();
    placing = 2;
    t_edge_start = time_s + t_step;
    t_stop = t_edge_start + t_run_after;
    $display("model: step at %.1f ns, ab %b%b, last change %s, %0d cycles ago, position %.2f, %0d legs, placed %0d",
             t_edge_start * 1e9, square(phase_out, duty0), square(phase_out - spacing, duty2),
             up_last ? "up" : "down", gap,
             (wrap(phase_out) - edges[sampled]) / (edges[sampled + 1] - edges[sampled]), legs, placed);
    $display("step_at = %.6e", t_edge_start);
    $display("placed = %0d", placed);
  endtask

  initial begin
    take("vdd", vdd);
    take("f0", f0);
    take("rest_ratio", rest_ratio);
    take("kvco", kvco);
    take("fmin_ratio", fmin_ratio);
    take("fmax_ratio", fmax_ratio);
    take("ratio_low", ratio_low);
    take("v_ratio_low", v_ratio_low);
    take("ratio_high", ratio_high);
    take("v_ratio_high", v_ratio_high);
    take("duty0", duty0);
    take("duty2", duty2);
    take("spacing", spacing);
    take("tau_sense", tau_sense);
    take("r_unit", r_unit);
    r_unit_low = r_unit;
    take("r_unit_low", r_unit_low);
    take("v_low", v_low);
    take("c_out", c_out);
    take("iq", iq);
    take("t_output", t_output);
    take("t_sample", t_sample);
    take("dither_share", dither_share);
    take("i_start", i_start);
    take("i_end", i_end);
    take("t_ramp_start", t_ramp_start);
    take("t_ramp_end", t_ramp_end);
    take("t_edge_start", t_edge_start);
    take("t_edge", t_edge);
    take("t_stop", t_stop);
    take("vout_start", vout_start);
    take("t_place", t_place);
    take("t_step_earliest", t_step_earliest);
    take("t_step_latest", t_step_latest);
    take("t_run_after", t_run_after);
    void'($value$plusargs("preset=%d", preset_code));
    void'($value$plusargs("phase=%d", phase_index));

    // Quarter edges of the OUT cycle from tap 0 rise: tap 2 rise, tap 0 fall, tap 2 fall
    edges[0] = 0.0;
    edges[1] = spacing;
    edges[2] = duty0;
    edges[3] = spacing + duty2;
    edges[4] = 1.0;
    if (!(edges[1] > 0.0 && edges[2] > edges[1] && edges[3] > edges[2] && edges[3] < 1.0)) begin
      $display("model: tap edges out of order: spacing %f, duty %f and %f", spacing, duty0, duty2);
      $fatal(1);
    end

    // Place the ring points from 0 V to VIN, no ratio below the one before
    ring_v = '{0.0, v_ratio_low, vref - 0.02, vref, vref + 0.02, v_ratio_high, vdd};
    ring_ratio = '{fmin_ratio, ratio_low, rest_ratio - 0.02 * kvco / f0, rest_ratio,
                   rest_ratio + 0.02 * kvco / f0, ratio_high, fmax_ratio};
    for (int k = 1; k < 7; k++) begin
      if (!(ring_v[k] > ring_v[k - 1] && ring_ratio[k] >= ring_ratio[k - 1])) begin
        $display("model: ring points out of order at %.3f V: ratio %.4f after %.4f at %.3f V",
                 ring_v[k], ring_ratio[k], ring_ratio[k - 1], ring_v[k - 1]);
        $fatal(1);
      end
    end

    // Hold the step back until the beat is placed
    if (phase_index >= 0) begin
      if (phase_index > 7) begin
        $display("model: no rest phase %0d", phase_index);
        $fatal(1);
      end
      target = phase_index / 2;
      up_target = phase_index % 2 == 0;
      placing = 1;
      t_edge_start = 1.0;
      t_stop = t_step_latest + t_run_after;
    end

    // Open one PWL source for each waveform
    if ($value$plusargs("wave=%s", wave_name)) begin
      wave_vout = $fopen({wave_name, ".vout.spice"}, "w");
      wave_input = $fopen({wave_name, ".input.spice"}, "w");
      wave_load = $fopen({wave_name, ".load.spice"}, "w");
      wave_beat = $fopen({wave_name, ".beat.txt"}, "w");
      wave_code = $fopen({wave_name, ".code.txt"}, "w");
      $fdisplay(wave_vout, "* VOUT of the loop model\nvmodel_vout vout 0 pwl(");
      $fdisplay(wave_input, "* VIN current of the loop model, 1 V per A\nvmodel_input input 0 pwl(");
      $fdisplay(wave_load, "* load current of the loop model, 1 V per A\nvmodel_load load 0 pwl(");
      $fdisplay(wave_beat, "* beat state 2A + B of the loop model at each REF edge");
      $fdisplay(wave_code, "* code of the loop model at each change");
    end

    // Start powered down
    vin = vdd;
    vout = vout_start < 0.0 ? vdd : vout_start;
    vsense = vout;
    #1 pd = 1'b1;

    while (time_s < t_stop) begin
      #10;
      time_s = time_s + t_step;
      if (time_s >= t_release) pd = 1'b0;

      // Sense path and rings
      // First-order lag ahead of the measured ring law (senselag, ccorange)
      if (!pd) begin
        vsense = vsense + (vout - vsense) * (1.0 - $exp(-t_step / tau_sense));
        f_out = f0 * ratio_at(vsense);
        phase_out = phase_out + f_out * t_step;
        phase_ref = phase_ref + f0 * t_step;

        // Sample taps 0 and 2 on the REF edge (Kundu et al., beat-frequency quantizer, Section II-B)
        if (phase_ref >= 1.0) begin
          phase_ref = phase_ref - 1.0;
          clk = 1'b1;
          beat_state = {square(phase_out, duty0), square(phase_out - spacing, duty2)};
          a <= #(t_sample * 1.0e12) beat_state[1];
          b <= #(t_sample * 1.0e12) beat_state[0];
          if (placing == 1) place(quarter(phase_out));
          if (placing == 1 && time_s >= t_step_latest) start_step();
        end
        if (phase_ref >= 0.5 && clk) clk = 1'b0;
      end

      // Array in triode (unitres), 1 ohm source and output capacitor (unitres)
      i_load = load_at(time_s);
      headroom = vin - vout;
      i_array = pd ? 0.0 : units_applied * unit_current(headroom);
      vin = vdd - r_source * (i_array + iq);
      vout = vout + (i_array - i_load) * t_step / c_out;
      if (vout < 0.0) vout = 0.0;

      // Write waveforms every nanosecond, and the sampled beat and the code at each change
      if (wave_vout != 0 && ($time % 1000) == 1) begin
        $fdisplay(wave_vout, "+ %.4e %.6f", time_s, vout);
        $fdisplay(wave_input, "+ %.4e %.6e", time_s, i_array + iq);
        $fdisplay(wave_load, "+ %.4e %.6e", time_s, i_load);
      end
      if (wave_beat != 0 && beat_state != beat_written) begin
        beat_written = beat_state;
        beat_written_at = time_s;
        $fdisplay(wave_beat, "+ %.5e %0d", time_s, beat_written);
      end
      if (wave_code != 0 && code != code_written) begin
        code_written = code;
        code_written_at = time_s;
        $fdisplay(wave_code, "+ %.5e %0d", time_s, code_written);
      end
    end
    if (wave_vout != 0) begin
      $fdisplay(wave_vout, "+ )");
      $fdisplay(wave_input, "+ )");
      $fdisplay(wave_load, "+ )");
      if (time_s > beat_written_at) $fdisplay(wave_beat, "+ %.5e %0d", time_s, beat_written);
      if (time_s > code_written_at) $fdisplay(wave_code, "+ %.5e %0d", time_s, code_written);
      $fclose(wave_vout);
      $fclose(wave_input);
      $fclose(wave_load);
      $fclose(wave_beat);
      $fclose(wave_code);
    end
    $finish;
  end

endmodule
