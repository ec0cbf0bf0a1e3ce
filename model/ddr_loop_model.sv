// demi-droop loop model
`timescale 1ps/1ps

module ddr_loop_model #(
  parameter int G_MAX = 256,
  parameter int P_KNEE = 6,
  parameter int KP = 0
);

  // corner parameters, from block benches
  real vdd = 1.80;             // V, supply before the 1 ohm source
  real f0 = 150.0e6;           // Hz, REF ring at VREF
  real kvco = 300.0e6;         // Hz/V, OUT ring against VOUT
  real fmin_ratio = 0.55;      // f_OUT/f_REF floor
  real fmax_ratio = 1.45;      // f_OUT/f_REF ceiling
  real r_unit = 1500.0;        // ohm, one switch unit at the operating point
  real iq = 270.0e-6;          // A, analog and driver quiescent current
  real tau_sense = 15.0e-9;    // s, divider and converter lag from VOUT to f_OUT

  // fixed by the design
  real c_out = 200.0e-12;
  real r_source = 1.0;
  real vref = 1.40;
  real t_step = 10.0e-12;
  real t_clk_to_q = 300.0e-12;  // sampler and controller clock-to-output

  // scenario
  real i_start = 5.0e-3, i_end = 5.0e-3;
  real t_edge_start = 1.0e-6, t_edge = 0.5e-6;
  real t_stop = 6.0e-6;
  real t_release = 20.0e-9;
  real rest_phase = 0.0;        // OUT phase at the start, in cycles
  integer preset_code = 20;

  // state
  real vout = 0.0, vsense = 0.0, vin, i_load, i_array, f_out, phase_ref = 0.0, phase_out;
  real time_s = 0.0;
  integer trace = 0;
  string trace_name;
  logic clk = 1'b0, pd = 1'b0, a = 1'b0, b = 1'b0;
  logic [6:0] seg;
  logic [3:0] bin;
  logic dither;
  integer units, units_applied = 0;

  ddr_ctrl #(.G_MAX(G_MAX), .P_KNEE(P_KNEE), .KP(KP)) control (.clk(clk), .pd(pd), .a(a), .b(b), .preset(preset_code[6:0]), .seg(seg), .bin(bin), .dither(dither));

  function automatic logic square(input real phase);
    real fraction;
    fraction = phase - $floor(phase);
    return fraction < 0.5;
  endfunction

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // count units on, after the output bridges and gate drivers
  always_comb units = 16 * $countones(seg) + 8 * bin[3] + 4 * bin[2] + 2 * bin[1] + bin[0] + dither;
  always @(units) units_applied <= #(600) units;

  // load current against time
  function automatic real load_at(input real t);
    if (t < t_edge_start) return i_start;
    if (t > t_edge_start + t_edge) return i_end;
    return i_start + (i_end - i_start) * (t - t_edge_start) / t_edge;
  endfunction

  // integrate the loop
  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("f0=%f", f0));
    void'($value$plusargs("kvco=%f", kvco));
    void'($value$plusargs("r_unit=%f", r_unit));
    void'($value$plusargs("iq=%f", iq));
    void'($value$plusargs("tau_sense=%f", tau_sense));
    void'($value$plusargs("fmin_ratio=%f", fmin_ratio));
    void'($value$plusargs("fmax_ratio=%f", fmax_ratio));
    void'($value$plusargs("i_start=%f", i_start));
    void'($value$plusargs("i_end=%f", i_end));
    void'($value$plusargs("t_stop=%f", t_stop));
    void'($value$plusargs("t_edge_start=%f", t_edge_start));
    void'($value$plusargs("t_edge=%f", t_edge));
    void'($value$plusargs("vout_start=%f", vout));
    void'($value$plusargs("rest_phase=%f", rest_phase));
    void'($value$plusargs("preset=%d", preset_code));
    if ($value$plusargs("trace=%s", trace_name)) trace = $fopen(trace_name, "w");
    phase_out = rest_phase;
    vin = vdd;
    #1 pd = 1'b1;
    while (time_s < t_stop) begin
      #10;
      time_s = time_s + t_step;
      if (time_s >= t_release) pd = 1'b0;

      // rings and samplers
      if (!pd) begin
        vsense = vsense + (vout - vsense) * (1.0 - $exp(-t_step / tau_sense));
        f_out = clamp(f0 + kvco * (vsense - vref), fmin_ratio * f0, fmax_ratio * f0);
        phase_out = phase_out + f_out * t_step;
        phase_ref = phase_ref + f0 * t_step;
        if (phase_ref >= 1.0) begin
          phase_ref = phase_ref - 1.0;
          clk = 1'b1;
          a <= #(300) square(phase_out);
          b <= #(300) square(phase_out - 0.2);
        end
        if (phase_ref >= 0.5 && clk) clk = 1'b0;
      end

      // array, source and output capacitor
      i_load = load_at(time_s);
      i_array = pd ? 0.0 : units_applied * (vin - vout) / r_unit;
      vin = vdd - r_source * (i_array + iq);
      vout = vout + (i_array - i_load) * t_step / c_out;
      if (vout < 0.0) vout = 0.0;
      if (trace != 0 && ($time % 1000) == 1)
        $fdisplay(trace, "%.3f %.5f %0d %.6f", time_s * 1.0e9, vout, units_applied, i_load * 1.0e3);
    end
    $finish;
  end

endmodule
