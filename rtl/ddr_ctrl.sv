// Digital LDO controller

module ddr_ctrl #(
  parameter int G_MAX = 64,     // Q0.10 below 1024, a sixteenth of the code per quarter
  parameter int P_KNEE = 6,     // beat period in cycles where g starts to fall
  parameter int FALL = 2,       // g falls as 1/P^FALL beyond the knee, FALL 1 or 2
  parameter int KP = 5120,      // proportional gain in Q.8 unit-cycles, 20 unit-cycles
  parameter int P_BY_CODE = 1,  // 1 scales p by min(code, P_CAP) / 2^P_SHIFT
  parameter int P_CAP = 4,      // p falls below a code of 4 units, where one unit is a large share
  parameter int P_SHIFT = 2,
  parameter int CODE_FLOOR = 1, // least code in the step and p products
  parameter int KP_KNEE = 6,    // beat period beyond which p falls as 1/P^2, 0 for 1/P throughout
  parameter int DOUBLE_DECAY = 1, // 1 decays p at the width of a change of both bits
  parameter int DOWN_BOUND = 1, // 1 lets a down kick take at most half of the code
  parameter int G_FIRST = 0     // Q0.10 gain of the first change after rest, 0 for no step
) (
  input  logic       clk,
  input  logic       pd,
  input  logic       a,
  input  logic       b,
  input  logic [6:0] preset,
  output logic [6:0] seg,
  output logic [3:0] bin,
  output logic       dither
);

  localparam int GAP_MAX = 63;
  localparam int PERIOD_MAX = 64;

  // Gain table, one 10-bit entry per gap
  // The quarter width is given in tenths of a beat, so P = 10 * gap / tenths.
  function automatic logic [64*10-1:0] gain_table(input int tenths);
    logic [64*10-1:0] table_bits;
    longint numerator, denominator;
    logic [9:0] gain;
    table_bits = '0;
    for (int gap = 0; gap < 64; gap++) begin
      if (10 * gap <= P_KNEE * tenths) begin
        gain = 10'(G_MAX);
      end else if (10 * gap > PERIOD_MAX * tenths) begin
        gain = '0;
      end else begin
        numerator = FALL == 1 ? longint'(G_MAX) * P_KNEE * tenths
                              : longint'(G_MAX) * P_KNEE * P_KNEE * tenths * tenths;
        denominator = FALL == 1 ? 10 * longint'(gap) : 100 * longint'(gap) * gap;
        gain = 10'((2 * numerator + denominator) / (2 * denominator));
      end
      table_bits[gap*10 +: 10] = gain;
    end
    return table_bits;
  endfunction

  localparam logic [64*10-1:0] GAIN_NARROW = gain_table(2);
  localparam logic [64*10-1:0] GAIN_WIDE = gain_table(3);
  localparam logic [64*10-1:0] GAIN_DOUBLE = gain_table(5);

  // Longest gap with P <= 64
  localparam logic [5:0] LIMIT_NARROW = 6'(PERIOD_MAX * 2 / 10);
  localparam logic [5:0] LIMIT_WIDE = 6'(PERIOD_MAX * 3 / 10);
  localparam logic [5:0] LIMIT_DOUBLE = 6'(PERIOD_MAX * 5 / 10);

  // Proportional tables by gap, rounded to nearest
  // Beyond KP_KNEE the term falls as 1/P^2. A term linear in the error down to the deadband makes
  // the loop oscillate at 5 mA at 1.98 V and -40 C, where a unit carries the most current, while
  // the droop needs the whole kick at short periods.
  // The decay tables are indexed by the gap register and hold the term for the running gap,
  // which is one more. Their entries are 0 wherever the timeout is set, so p needs no
  // timeout gate.
  // After a change of both bits the term decays at the width of that change, and is cleared at
  // the narrow state's timeout. Decayed at the width of the state entered, it fell to a quarter of
  // the kick or less in the idle cycle that a droop's sampled beat puts between two such changes.
  localparam int PROPORTIONAL_MAX = (KP * 5 + 5) / 10;
  localparam int PROPORTIONAL_BITS = PROPORTIONAL_MAX > 32767 ? 15
                                   : PROPORTIONAL_MAX < 2 ? 1 : $clog2(PROPORTIONAL_MAX + 1);

  function automatic logic [64*PROPORTIONAL_BITS-1:0] proportional_table(input int tenths,
                                                                           input int shift,
                                                                           input int limit_tenths);
    logic [64*PROPORTIONAL_BITS-1:0] table_bits;
    int count;
    longint value;
    table_bits = '0;
    for (int gap = 0; gap < 64; gap++) begin
      count = gap + shift < 1 ? 1 : gap + shift;
      if (10 * count > PERIOD_MAX * limit_tenths) begin
        value = 0;
      end else begin
        if (KP_KNEE > 0 && 10 * count > KP_KNEE * tenths)
          value = (2 * longint'(KP) * KP_KNEE * tenths * tenths + 100 * count * count)
                  / (200 * count * count);
        else
          value = (2 * longint'(KP) * tenths + 10 * count) / (20 * count);
        if (value > (1 << PROPORTIONAL_BITS) - 1) value = (1 << PROPORTIONAL_BITS) - 1;
      end
      table_bits[gap*PROPORTIONAL_BITS +: PROPORTIONAL_BITS] = PROPORTIONAL_BITS'(value);
    end
    return table_bits;
  endfunction

  localparam logic [64*PROPORTIONAL_BITS-1:0] FRESH_NARROW = proportional_table(2, 0, 2);
  localparam logic [64*PROPORTIONAL_BITS-1:0] FRESH_WIDE = proportional_table(3, 0, 3);
  localparam logic [64*PROPORTIONAL_BITS-1:0] FRESH_DOUBLE = proportional_table(5, 0, 5);
  localparam logic [64*PROPORTIONAL_BITS-1:0] DECAY_NARROW = proportional_table(2, 1, 2);
  localparam logic [64*PROPORTIONAL_BITS-1:0] DECAY_WIDE = proportional_table(3, 1, 3);
  localparam logic [64*PROPORTIONAL_BITS-1:0] DECAY_DOUBLE = proportional_table(5, 1, 2);

  // p scaled by the code grows by up to 7 - P_SHIFT bits
  localparam int SCALED_BITS = P_BY_CODE == 0 ? PROPORTIONAL_BITS
                             : PROPORTIONAL_BITS + 7 - P_SHIFT > 15 ? 15
                             : PROPORTIONAL_BITS + 7 - P_SHIFT;

  function automatic logic [SCALED_BITS-1:0] scaled(input logic [PROPORTIONAL_BITS-1:0] value,
                                                     input logic [6:0] scale);
    logic [PROPORTIONAL_BITS+6:0] product;
    logic [6:0] capped;
    if (P_BY_CODE == 0) return SCALED_BITS'(value);
    capped = scale > 7'(P_CAP) ? 7'(P_CAP) : scale;
    product = {7'b0, value} * {{PROPORTIONAL_BITS{1'b0}}, capped};
    if ((product >> P_SHIFT) > (1 << SCALED_BITS) - 1) return '1;
    return SCALED_BITS'(product >> P_SHIFT);
  endfunction

  // Step of the first change after rest
  localparam logic [16:0] FIRST_GAIN = 17'(G_FIRST);

  logic [1:0]  wake;
  logic        running;
  logic [1:0]  last_state;
  logic        doubled;
  logic [5:0]  gap;
  logic        timeout;
  logic        rising;
  logic        soft_start;
  logic [14:0] accumulator;
  logic [7:0]  residue;
  logic [SCALED_BITS-1:0] proportional;
  logic        proportional_up;
  logic [SCALED_BITS-1:0] fresh_ahead_single, fresh_ahead_double, decay_ahead;
  logic [14:0] first_ahead;
  logic [7:0]  fraction;

  logic [1:0]  position, last_position, delta;
  logic        change, single, double, up, reversal, narrow, hold;
  logic [5:0]  gap_next, gap_two;
  logic        timeout_next;
  logic [5:0]  limit;
  logic [6:0]  code, multiplicand;
  logic        after_change;
  logic [9:0]  gain_ahead_single, gain_ahead_double;
  logic [9:0]  gain_next_single, gain_next_double;
  logic [16:0] product_single, product_double;
  logic [14:0] step_ahead_single, step_ahead_double;
  logic [16:0] fresh_single, fresh_double;
  logic [15:0] step_single, step_double;
  logic        move;
  logic [14:0] up_single, down_single, up_double, down_double;
  logic [14:0] accumulator_next;
  logic [5:0]  gap_held;
  logic [PROPORTIONAL_BITS-1:0] held_single, held_decay;
  logic [16:0] product_first;
  logic [15:0] step_first;
  logic [SCALED_BITS-1:0] proportional_fresh, proportional_decay, proportional_next;
  logic        proportional_up_next;
  logic        decay_smaller;
  logic [15:0] proportional_step;
  logic [14:0] applied_next;
  logic [6:0]  code_next;
  logic [8:0]  modulator;

  function automatic logic [14:0] add_clamped(input logic [14:0] value, input logic [15:0] step);
    logic [16:0] sum = {2'b00, value} + {1'b0, step};
    return |sum[16:15] ? 15'h7fff : sum[14:0];
  endfunction

  function automatic logic [14:0] subtract_clamped(input logic [14:0] value, input logic [15:0] step);
    logic [16:0] difference = {2'b00, value} - {1'b0, step};
    return difference[16] ? 15'h0000 : difference[14:0];
  endfunction

  // Release pd on clk
  always_ff @(posedge clk or posedge pd) begin
    if (pd) wake <= 2'b00;
    else    wake <= {wake[0], 1'b1};
  end

  assign running = wake[1];

  // Decode quarter position: 10, 11, 01, 00 -> 0, 1, 2, 3
  assign position = {~a, ~(a ^ b)};
  assign last_position = {~last_state[1], ~(last_state[1] ^ last_state[0])};
  assign delta = position - last_position;

  assign change = delta != 2'd0;
  assign single = delta[0];
  assign double = delta == 2'd2;
  assign up = delta == 2'd3;
  assign reversal = single && (up != rising);

  // Count cycles in the present state
  // The count holds once the timeout is set, since the next change then takes no step whatever the
  // gap, and a held count keeps the look-up logic still at rest.
  assign gap_next = change ? 6'd1 : (timeout || gap == 6'(GAP_MAX) ? gap : gap + 6'd1);
  assign timeout_next = !change && (timeout ||
                        gap_next > (a ^ b ? LIMIT_NARROW : LIMIT_WIDE));

  // Check the deadband for the quarter just left
  assign narrow = last_state[1] ^ last_state[0];
  assign limit = double ? LIMIT_DOUBLE : narrow ? LIMIT_NARROW : LIMIT_WIDE;
  assign hold = timeout || gap > limit;

  // Scale step by the code, floored
  assign code = accumulator[14:8];
  assign multiplicand = code < 7'(CODE_FLOOR) ? 7'(CODE_FLOOR) : code;

  // Compute the step ahead of the change
  // The gain is looked up two edges ahead and the product one edge ahead, each assuming no
  // change in between. Where a change intervened, the gap is 1 or 2 and the gain is a
  // constant, so the law stays exact and no multiplier sits in front of the adders.
  assign gap_two = gap >= 6'(GAP_MAX - 1) ? 6'(GAP_MAX) : gap + 6'd2;
  assign after_change = gap <= 6'd1;

  assign gain_next_single = !after_change ? gain_ahead_single
                          : narrow ? GAIN_NARROW[2*10 +: 10] : GAIN_WIDE[2*10 +: 10];
  assign gain_next_double = after_change ? GAIN_DOUBLE[2*10 +: 10] : gain_ahead_double;
  assign product_single = 17'(multiplicand) * 17'(gain_next_single);
  assign product_double = 17'(multiplicand) * 17'(gain_next_double);

  assign fresh_single = 17'(multiplicand) * 17'(narrow ? GAIN_NARROW[1*10 +: 10]
                                                       : GAIN_WIDE[1*10 +: 10]);
  assign fresh_double = 17'(multiplicand) * 17'(GAIN_DOUBLE[1*10 +: 10]);

  // The first change after rest can only follow a cycle without a move, so first_ahead is exact.
  assign product_first = 17'(multiplicand) * FIRST_GAIN;
  assign step_first = {1'b0, first_ahead};

  assign step_single = soft_start ? 16'h0100
                     : timeout ? step_first
                     : {1'b0, after_change ? fresh_single[16:2] : step_ahead_single};
  assign step_double = soft_start ? 16'h0200
                     : timeout ? {step_first[14:0], 1'b0}
                     : {after_change ? fresh_double[16:2] : step_ahead_double, 1'b0};

  // Add every candidate step with saturation
  assign up_single = add_clamped(accumulator, step_single);
  assign down_single = subtract_clamped(accumulator, step_single);
  assign up_double = add_clamped(accumulator, step_double);
  assign down_double = subtract_clamped(accumulator, step_double);

  // Pick the step from the change
  assign move = running && change && !reversal && (G_FIRST > 0 && timeout || !hold);
  assign accumulator_next = !move ? accumulator
                          : double ? (rising ? up_double : down_double)
                          : (up ? up_single : down_single);

  // Look up p for the next edge, both with and without a change now
  // The scale is this cycle's code, so p lags a step by one cycle and no multiplier sits in
  // front of the adders.
  assign gap_held = gap == 6'(GAP_MAX) ? gap : gap + 6'd1;
  assign held_single = narrow ? FRESH_NARROW[gap_held*PROPORTIONAL_BITS +: PROPORTIONAL_BITS]
                     : FRESH_WIDE[gap_held*PROPORTIONAL_BITS +: PROPORTIONAL_BITS];
  assign held_decay = doubled ? DECAY_DOUBLE[gap_held*PROPORTIONAL_BITS +: PROPORTIONAL_BITS]
                    : narrow ? DECAY_NARROW[gap_held*PROPORTIONAL_BITS +: PROPORTIONAL_BITS]
                    : DECAY_WIDE[gap_held*PROPORTIONAL_BITS +: PROPORTIONAL_BITS];

  // Latch p at a step, then let it decay
  assign proportional_fresh = double ? fresh_ahead_double : fresh_ahead_single;
  assign proportional_decay = decay_ahead;

  assign proportional_next = soft_start ? '0
                           : change ? (move && !timeout ? proportional_fresh : '0)
                           : (decay_smaller ? proportional_decay : proportional);
  assign proportional_up_next = move ? (double ? rising : up) : proportional_up;

  // Apply p outside the accumulator
  // A down kick takes at most half of the code. At a light load and high VIN the rest code is a
  // few units, each a large share of the load, and a whole kick switched the array off, so VOUT
  // fell at the load's full rate through the loop's latency and the next up kick was the largest
  // that the table gives: a cycle of several hundred mV at 1 mA. An up kick stays whole, since a
  // load step needs several times the rest code.
  // The bound is half of the registered code, and each candidate p is compared with it from
  // registers, so the compares run beside the accumulator's adders and only the select that picks
  // p sits before the applied code's adder. A step down on the same edge takes at most an eighth
  // of the code, so the applied code keeps at least three eighths of the registered one.
  logic [15:0] half_code;
  logic [15:0] fresh_single_down, fresh_double_down, decayed_down;
  logic [15:0] kick_single, kick_double, decayed_step;

  function automatic logic [15:0] bounded(input logic [SCALED_BITS-1:0] value,
                                          input logic [15:0] bound);
    return DOWN_BOUND != 0 && 16'(value) > bound ? bound : 16'(value);
  endfunction

  assign half_code = {2'b00, accumulator[14:1]};
  assign decay_smaller = proportional_decay < proportional;
  assign fresh_single_down = bounded(fresh_ahead_single, half_code);
  assign fresh_double_down = bounded(fresh_ahead_double, half_code);
  assign decayed_down = decay_smaller ? bounded(proportional_decay, half_code)
                                      : bounded(proportional, half_code);

  assign kick_single = up ? 16'(fresh_ahead_single) : fresh_single_down;
  assign kick_double = rising ? 16'(fresh_ahead_double) : fresh_double_down;
  assign decayed_step = proportional_up ? 16'(decay_smaller ? proportional_decay : proportional)
                                        : decayed_down;

  // The same choice as proportional_next, of the bounded terms
  assign proportional_step = soft_start ? '0
                           : change ? (move && !timeout ? (double ? kick_double : kick_single) : '0)
                           : decayed_step;
  assign applied_next = proportional_up_next ? add_clamped(accumulator_next, proportional_step)
                                             : subtract_clamped(accumulator_next, proportional_step);

  assign code_next = applied_next[14:8];
  assign modulator = {1'b0, residue} + {1'b0, fraction};

  // Gate the step registers' clock at rest
  // With the timeout set, p at zero, soft start over and no change, the code, p and the enables
  // would load what they hold, and the look-ahead registers are not read before the cycle of the
  // next change, which runs the clock and loads them from the gap counter as before. The wake
  // flip-flops, the sampled state, the gap counter, the timeout and the sigma-delta stay on clk.
  logic clock_enable, step_clk;
  assign clock_enable = !running || change || !timeout || soft_start || proportional != '0;

`ifdef SYNTHESIS
  // The flow's map gives the kit's integrated clock gate
  OPENROAD_CLKGATE step_gate (.CK(clk), .E(clock_enable), .GCK(step_clk));
`else
  logic enable_held;
  always_latch if (!clk) enable_held = clock_enable;
  assign step_clk = clk & enable_held;
`endif

  // Track state from the first edge
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      last_state <= 2'b00;
      doubled <= 1'b0;
      gap <= 6'd0;
      timeout <= 1'b0;
    end else begin
      last_state <= {a, b};
      if (change) doubled <= DOUBLE_DECAY != 0 && double;
      gap <= gap_next;
      timeout <= timeout_next;
    end
  end

  // Look up the step and p of the next edge
  always_ff @(posedge step_clk or posedge pd) begin
    if (pd) begin
      gain_ahead_single <= '0;
      gain_ahead_double <= '0;
      step_ahead_single <= '0;
      step_ahead_double <= '0;
      fresh_ahead_single <= '0;
      fresh_ahead_double <= '0;
      decay_ahead <= '0;
      first_ahead <= '0;
    end else begin
      gain_ahead_single <= narrow ? GAIN_NARROW[gap_two*10 +: 10] : GAIN_WIDE[gap_two*10 +: 10];
      gain_ahead_double <= GAIN_DOUBLE[gap_two*10 +: 10];
      step_ahead_single <= product_single[16:2];
      step_ahead_double <= product_double[16:2];
      fresh_ahead_single <= !change ? scaled(held_single, multiplicand)
                          : a ^ b ? scaled(FRESH_NARROW[1*PROPORTIONAL_BITS +: PROPORTIONAL_BITS], multiplicand)
                          : scaled(FRESH_WIDE[1*PROPORTIONAL_BITS +: PROPORTIONAL_BITS], multiplicand);
      fresh_ahead_double <= change ? scaled(FRESH_DOUBLE[1*PROPORTIONAL_BITS +: PROPORTIONAL_BITS], multiplicand)
                          : scaled(FRESH_DOUBLE[gap_held*PROPORTIONAL_BITS +: PROPORTIONAL_BITS], multiplicand);
      decay_ahead <= !change ? scaled(held_decay, multiplicand)
                   : DOUBLE_DECAY != 0 && double ? scaled(DECAY_DOUBLE[1*PROPORTIONAL_BITS +: PROPORTIONAL_BITS], multiplicand)
                   : a ^ b ? scaled(DECAY_NARROW[1*PROPORTIONAL_BITS +: PROPORTIONAL_BITS], multiplicand)
                   : scaled(DECAY_WIDE[1*PROPORTIONAL_BITS +: PROPORTIONAL_BITS], multiplicand);
      first_ahead <= product_first[16:2];
    end
  end

  // Step the code once awake
  always_ff @(posedge step_clk or posedge pd) begin
    if (pd) begin
      accumulator <= '0;
      rising <= 1'b1;
      soft_start <= 1'b1;
      proportional <= '0;
      proportional_up <= 1'b1;
      fraction <= '0;
      seg <= '0;
      bin <= '0;
    end else if (!running) begin
      accumulator <= {preset, 8'h00};
      rising <= 1'b1;
      soft_start <= 1'b1;
      proportional <= '0;
      proportional_up <= 1'b1;
      fraction <= '0;
      seg <= '0;
      bin <= '0;
    end else begin
      accumulator <= accumulator_next;
      if (single) rising <= up;
      if (reversal || timeout) soft_start <= 1'b0;
      proportional <= proportional_next;
      proportional_up <= proportional_up_next;
      fraction <= applied_next[7:0];
      for (int i = 0; i < 7; i++) seg[i] <= code_next >= 7'(16 * (i + 1));
      bin <= code_next[3:0];
    end
  end

  // Dither the fraction on every edge
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      residue <= '0;
      dither <= 1'b0;
    end else begin
      residue <= running ? modulator[7:0] : '0;
      dither <= running && modulator[8];
    end
  end

endmodule
