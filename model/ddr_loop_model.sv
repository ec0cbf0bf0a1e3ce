// demi-droop loop model
`timescale 1ps/1ps

module ddr_loop_model #(
  parameter int G_MAX = 64,
  parameter int P_KNEE = 6,
  parameter int FALL = 2,
  parameter int KP = 2048,
  parameter int P_BY_CODE = 0,
  parameter int P_CAP = 127,
  parameter int P_SHIFT = 3,
  parameter int CODE_FLOOR = 4,
  parameter int G_FIRST = 0
);

  // Block figures at one corner, from the block benches
  real vdd = 1.80;             // V, supply ahead of the 1 ohm source
  real f0 = 168.0e6;           // Hz, REF ring at VREF
  real kvco = 408.0e6;         // Hz/V, OUT ring against VOUT
  real fmin_ratio = 0.62;      // f_OUT/f_REF floor of the clamp
  real fmax_ratio = 1.33;      // f_OUT/f_REF ceiling of the clamp
  real tau_sense = 12.0e-9;    // s, divider, converter and mirror lag from VOUT to f_OUT
  real r_unit = 2290.0;        // ohm, one switch unit at VOUT = VREF
  real iq = 230.0e-6;          // A, analog and driver quiescent current
  real duty = 0.5;             // high share of a tap's period
  real spacing = 0.2;          // tap2 behind tap0, share of a period

  // Fixed by the design and the benches
  real c_out = 200.0e-12;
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
  integer preset_code = 4;

  // Rest phase: an OUT phase kick in cycles, long enough before the edge for the loop to rest again
  real phase_kick = 0.0;
  real t_kick = 0.75e-6;
  logic kicked = 1'b0;

  // Loop state
  real vout, vsense, vin, i_load, i_array, f_out;
  real phase_ref = 0.0, phase_out = 0.0, time_s = 0.0;
  logic clk = 1'b0, pd = 1'b0, a = 1'b0, b = 1'b0;
  logic [6:0] seg;
  logic [3:0] bin;
  logic dither;
  real units, units_applied = 0.0;
  integer wave_vout = 0, wave_input = 0, wave_load = 0;
  string wave_name;

  ddr_ctrl #(.G_MAX(G_MAX), .P_KNEE(P_KNEE), .FALL(FALL), .KP(KP), .P_BY_CODE(P_BY_CODE),
             .P_CAP(P_CAP), .P_SHIFT(P_SHIFT), .CODE_FLOOR(CODE_FLOOR), .G_FIRST(G_FIRST)) control (
    .clk(clk), .pd(pd), .a(a), .b(b), .preset(preset_code[6:0]),
    .seg(seg), .bin(bin), .dither(dither)
  );

  // Square wave of a buffered ring tap, high for the first part of its cycle
  function automatic logic square(input real phase);
    return phase - $floor(phase) < duty;
  endfunction

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  function automatic real load_at(input real t);
    if (t < t_ramp_start) return 0.0;
    if (t < t_ramp_end) return i_start * (t - t_ramp_start) / (t_ramp_end - t_ramp_start);
    if (t < t_edge_start) return i_start;
    if (t < t_edge_start + t_edge) return i_start + (i_end - i_start) * (t - t_edge_start) / t_edge;
    return i_end;
  endfunction

  // Count units on, after the output bridges and gate drivers
  always @(seg, bin, dither) units = 16 * $countones(seg) + 8 * bin[3] + 4 * bin[2] + 2 * bin[1] + bin[0]
                                    + dither_share * dither;
  always @(units) units_applied <= #(t_output * 1.0e12) units;

  // Read a real plusarg when given
  task automatic take(input string name, inout real value);
    void'($value$plusargs({name, "=%f"}, value));
  endtask

  initial begin
    take("vdd", vdd);
    take("f0", f0);
    take("kvco", kvco);
    take("fmin_ratio", fmin_ratio);
    take("fmax_ratio", fmax_ratio);
    take("tau_sense", tau_sense);
    take("r_unit", r_unit);
    take("iq", iq);
    take("duty", duty);
    take("spacing", spacing);
    take("t_output", t_output);
    take("t_sample", t_sample);
    take("dither_share", dither_share);
    take("phase_kick", phase_kick);
    take("t_kick", t_kick);
    take("i_start", i_start);
    take("i_end", i_end);
    take("t_ramp_start", t_ramp_start);
    take("t_ramp_end", t_ramp_end);
    take("t_edge_start", t_edge_start);
    take("t_edge", t_edge);
    take("t_stop", t_stop);
    void'($value$plusargs("preset=%d", preset_code));

    // Open one PWL source for each waveform
    if ($value$plusargs("wave=%s", wave_name)) begin
      wave_vout = $fopen({wave_name, ".vout.spice"}, "w");
      wave_input = $fopen({wave_name, ".input.spice"}, "w");
      wave_load = $fopen({wave_name, ".load.spice"}, "w");
      $fdisplay(wave_vout, "* VOUT of the loop model\nvmodel_vout vout 0 pwl(");
      $fdisplay(wave_input, "* VIN current of the loop model, 1 V per A\nvmodel_input input 0 pwl(");
      $fdisplay(wave_load, "* load current of the loop model, 1 V per A\nvmodel_load load 0 pwl(");
    end

    // Start powered down with no load, so VOUT sits at VIN
    vin = vdd;
    vout = vdd;
    vsense = vdd;
    #1 pd = 1'b1;

    while (time_s < t_stop) begin
      #10;
      time_s = time_s + t_step;
      if (time_s >= t_release) pd = 1'b0;

      // Sense path and rings
      if (!pd) begin
        vsense = vsense + (vout - vsense) * (1.0 - $exp(-t_step / tau_sense));
        f_out = clamp(f0 + kvco * (vsense - vref), fmin_ratio * f0, fmax_ratio * f0);
        phase_out = phase_out + f_out * t_step;
        if (time_s >= t_kick && !kicked) begin
          phase_out = phase_out + phase_kick;
          kicked = 1'b1;
        end
        phase_ref = phase_ref + f0 * t_step;

        // Sample taps 0 and 2 on the REF edge, 72 degrees apart
        if (phase_ref >= 1.0) begin
          phase_ref = phase_ref - 1.0;
          clk = 1'b1;
          a <= #(t_sample * 1.0e12) square(phase_out);
          b <= #(t_sample * 1.0e12) square(phase_out - spacing);
        end
        if (phase_ref >= 0.5 && clk) clk = 1'b0;
      end

      // Array in triode, source resistance and output capacitor
      i_load = load_at(time_s);
      i_array = pd ? 0.0 : units_applied * (vin - vout) / r_unit;
      vin = vdd - r_source * (i_array + iq);
      vout = vout + (i_array - i_load) * t_step / c_out;
      if (vout < 0.0) vout = 0.0;

      // Write waveforms every nanosecond
      if (wave_vout != 0 && ($time % 1000) == 1) begin
        $fdisplay(wave_vout, "+ %.4e %.6f", time_s, vout);
        $fdisplay(wave_input, "+ %.4e %.6e", time_s, i_array + iq);
        $fdisplay(wave_load, "+ %.4e %.6e", time_s, i_load);
      end
    end
    if (wave_vout != 0) begin
      $fdisplay(wave_vout, "+ )");
      $fdisplay(wave_input, "+ )");
      $fdisplay(wave_load, "+ )");
      $fclose(wave_vout);
      $fclose(wave_input);
      $fclose(wave_load);
    end
    $finish;
  end

endmodule
