// Real-number model of the converter's analog core, with the ports of sar_core.

`timescale 1ns / 1ps

module sar_core_model (
    input  real        vinp,     // open-circuit voltage of the mixer, the source resistance is modelled here
    input  real        vinn,
    input  logic       track,
    input  logic       cmp_clk,  // high holds the comparator in reset
    input  logic [8:0] dp,       // 1 pulls that bit's bottom plate of top_p to avss
    input  logic [8:0] dn,
    output logic       cmp       // 1 when top_p - top_n is above the comparator's offset
);

  localparam int BITS = 9;
  localparam int GATE_POINTS = 21;
  localparam int CM_POINTS = 4;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam int RON_P = 0, RON_N = 1, HELD_P = 2, HELD_N = 3;

  // PARAMETERS OF THE CORNER
  // Read from the file named by +params=, which the characterization writes.
  string corner;
  real   seed_read;
  real   temp_c, vdd, vref, r_source;
  real   gate_v[GATE_POINTS];
  real   gate[4][GATE_POINTS];              // Ron and held error of each side against input
  real   weight_p[BITS], weight_n[BITS], cross_p[BITS], cross_n[BITS];
  real   cfixed_p, cfixed_n, cpn;
  real   c_late_p, c_late_n;               // late node of each side, joined after the sampling instant
  real   tau_down, tau_up;
  real   offset_cm[CM_POINTS], offset_v[CM_POINTS];
  real   noise_v, cmp_delay, cmp_regen;

  // ERROR TERMS
  // +ideal_NAME switches one term off, so that each term's share of the error can be read.
  bit ideal_ron, ideal_held, ideal_ktc, ideal_weights, ideal_parasitics;
  bit ideal_settling, ideal_offset, ideal_noise, ideal_delay;

  // STATE
  real c_side_p, c_side_n, c_det;        // node capacitances of the two top plates, late nodes joined
  real c_samp_p, c_samp_n;               // what each plate holds at the sampling instant
  real switched_p, switched_n;           // sums of the bit weights
  real ron_mean_p, ron_mean_n;
  real anchor_p, anchor_n, anchor_time;  // top plates at anchor_time, before later bottom-plate moves
  real anchor_bot_p[BITS], anchor_bot_n[BITS];
  real bot_start_p[BITS], bot_target_p[BITS], bot_time_p[BITS], bot_tau_p[BITS];
  real bot_start_n[BITS], bot_target_n[BITS], bot_time_n[BITS], bot_tau_n[BITS];
  logic [8:0] dp_last, dn_last;
  longint unsigned random_state;
  real decision_delay;
  real source_p, source_n;               // mixer voltages since their last change
  real track_step;                       // integration step while the gates conduct, ns
  logic decision;

  // PARAMETER FILE
  localparam int KEYS = 27;
  string keys_seen[$];

  task automatic read_values(input int fd, input string key, input int count, output real values[]);
    real value;
    values = new[count];
    for (int i = 0; i < count; i++) begin
      if ($fscanf(fd, "%f", value) != 1) $fatal(1, "model parameters: %s has fewer than %0d values", key, count);
      values[i] = value;
    end
  endtask

  task automatic read_parameters(input string path);
    int fd;
    string key, rest;
    real values[];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
    while ($fscanf(fd, "%s", key) == 1) begin
      if (key.substr(0, 0) == "#") begin
        void'($fgets(rest, fd));
        continue;
      end
      foreach (keys_seen[i])
        if (keys_seen[i] == key) $fatal(1, "model parameters: %s twice in %s", key, path);
      keys_seen.push_back(key);

      // Bit 8 comes first in the file.
      if (key == "corner") void'($fscanf(fd, "%s", corner));
      else if (key == "seed") begin read_values(fd, key, 1, values); seed_read = values[0]; end
      else if (key == "temp_c") begin read_values(fd, key, 1, values); temp_c = values[0]; end
      else if (key == "vdd_v") begin read_values(fd, key, 1, values); vdd = values[0]; end
      else if (key == "vref_v") begin read_values(fd, key, 1, values); vref = values[0]; end
      else if (key == "r_source_ohm") begin read_values(fd, key, 1, values); r_source = values[0]; end
      else if (key == "gate_v") begin read_values(fd, key, GATE_POINTS, values); foreach (gate_v[i]) gate_v[i] = values[i]; end
      else if (key == "ron_p_ohm") begin read_values(fd, key, GATE_POINTS, values); foreach (gate_v[i]) gate[RON_P][i] = values[i]; end
      else if (key == "ron_n_ohm") begin read_values(fd, key, GATE_POINTS, values); foreach (gate_v[i]) gate[RON_N][i] = values[i]; end
      else if (key == "held_p_v") begin read_values(fd, key, GATE_POINTS, values); foreach (gate_v[i]) gate[HELD_P][i] = values[i]; end
      else if (key == "held_n_v") begin read_values(fd, key, GATE_POINTS, values); foreach (gate_v[i]) gate[HELD_N][i] = values[i]; end
      else if (key == "weight_p_f") begin read_values(fd, key, BITS, values); foreach (weight_p[k]) weight_p[k] = values[BITS-1-k]; end
      else if (key == "weight_n_f") begin read_values(fd, key, BITS, values); foreach (weight_n[k]) weight_n[k] = values[BITS-1-k]; end
      else if (key == "cross_p_f") begin read_values(fd, key, BITS, values); foreach (cross_p[k]) cross_p[k] = values[BITS-1-k]; end
      else if (key == "cross_n_f") begin read_values(fd, key, BITS, values); foreach (cross_n[k]) cross_n[k] = values[BITS-1-k]; end
      else if (key == "cfixed_p_f") begin read_values(fd, key, 1, values); cfixed_p = values[0]; end
      else if (key == "cfixed_n_f") begin read_values(fd, key, 1, values); cfixed_n = values[0]; end
      else if (key == "cpn_f") begin read_values(fd, key, 1, values); cpn = values[0]; end
      else if (key == "c_late_p_f") begin read_values(fd, key, 1, values); c_late_p = values[0]; end
      else if (key == "c_late_n_f") begin read_values(fd, key, 1, values); c_late_n = values[0]; end
      else if (key == "dac_tau_down_s") begin read_values(fd, key, 1, values); tau_down = values[0]; end
      else if (key == "dac_tau_up_s") begin read_values(fd, key, 1, values); tau_up = values[0]; end
      else if (key == "offset_cm_v") begin read_values(fd, key, CM_POINTS, values); foreach (offset_cm[i]) offset_cm[i] = values[i]; end
      else if (key == "offset_v") begin read_values(fd, key, CM_POINTS, values); foreach (offset_v[i]) offset_v[i] = values[i]; end
      else if (key == "noise_v") begin read_values(fd, key, 1, values); noise_v = values[0]; end
      else if (key == "cmp_delay_s") begin read_values(fd, key, 1, values); cmp_delay = values[0]; end
      else if (key == "cmp_regen_s") begin read_values(fd, key, 1, values); cmp_regen = values[0]; end
      else $fatal(1, "model parameters: unknown key %s in %s", key, path);
    end
    $fclose(fd);
    if (keys_seen.size() != KEYS) $fatal(1, "model parameters: %s holds %0d of the %0d keys", path, keys_seen.size(), KEYS);
  endtask

  // TABLES
  // Linear interpolation, held flat beyond the ends.
  function automatic real gate_table(input real x, input int table_index);
    real position;
    int i;
    position = (x - gate_v[0]) / (gate_v[1] - gate_v[0]);
    if (position <= 0.0) return gate[table_index][0];
    if (position >= GATE_POINTS - 1) return gate[table_index][GATE_POINTS-1];
    i = int'($floor(position));
    return gate[table_index][i] + (gate[table_index][i+1] - gate[table_index][i]) * (position - i);
  endfunction

  // The common-mode points fall from 0.6 V to 0.2 V.
  function automatic real offset_at(input real common);
    if (common >= offset_cm[0]) return offset_v[0];
    for (int i = 0; i < CM_POINTS - 1; i++)
      if (common >= offset_cm[i+1])
        return offset_v[i] + (offset_v[i+1] - offset_v[i]) * (common - offset_cm[i]) / (offset_cm[i+1] - offset_cm[i]);
    return offset_v[CM_POINTS-1];
  endfunction

  // SEEDED NOISE
  // xorshift64* and Box-Muller, the same in every simulator.
  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
  endfunction

  // BOTTOM PLATES
  function automatic real settled_fraction(input real elapsed, input real tau);
    if (tau <= 0.0 || elapsed > 40.0 * tau) return 0.0;
    return $exp(-elapsed / tau);
  endfunction

  function automatic real bottom_p(input int k, input real t);
    return bot_target_p[k] + (bot_start_p[k] - bot_target_p[k]) * settled_fraction(t - bot_time_p[k], bot_tau_p[k]);
  endfunction

  function automatic real bottom_n(input int k, input real t);
    return bot_target_n[k] + (bot_start_n[k] - bot_target_n[k]) * settled_fraction(t - bot_time_n[k], bot_tau_n[k]);
  endfunction

  // CHARGE SHARING
  // Moving bottom plates push charge into both floating top plates, which are coupled by cpn:
  //   c_side_p dVp - cpn dVn = q_p,  c_side_n dVn - cpn dVp = q_n
  real shift_p, shift_n, top_p_now, top_n_now;
  real now_bot_p[BITS], now_bot_n[BITS];
  bit  moving, settled;                  // a bottom plate has moved since the anchor was taken

  task automatic share(input real t);
    real q_p, q_n, move_p, move_n;
    if (!moving) begin
      shift_p = 0.0;
      shift_n = 0.0;
      return;
    end
    q_p = 0.0;
    q_n = 0.0;
    settled = 1'b1;
    for (int k = 0; k < BITS; k++) begin
      now_bot_p[k] = bottom_p(k, t);
      now_bot_n[k] = bottom_n(k, t);
      settled &= now_bot_p[k] == bot_target_p[k] && now_bot_n[k] == bot_target_n[k];
      move_p = now_bot_p[k] - anchor_bot_p[k];
      move_n = now_bot_n[k] - anchor_bot_n[k];
      q_p += weight_p[k] * move_p + cross_p[k] * move_n;
      q_n += weight_n[k] * move_n + cross_n[k] * move_p;
    end
    shift_p = (c_side_n * q_p + cpn * q_n) / c_det;
    shift_n = (c_side_p * q_n + cpn * q_p) / c_det;
  endtask

  // Once every bottom plate has reached its level inside the anchor, sharing has no more work.
  task automatic rebase(input real t);
    share(t);
    if (!moving) begin
      anchor_time = t;
      return;
    end
    moving = !settled;
    anchor_p += shift_p;
    anchor_n += shift_n;
    for (int k = 0; k < BITS; k++) begin
      anchor_bot_p[k] = now_bot_p[k];
      anchor_bot_n[k] = now_bot_n[k];
    end
    anchor_time = t;
  endtask

  task automatic tops_at(input real t);
    share(t);
    top_p_now = anchor_p + shift_p;
    top_n_now = anchor_n + shift_n;
  endtask

  // TRACKING
  // Each top plate charges through the 5 kohm source and its gate, whose Ron is read at the
  // plate's voltage: tau(v) = (r_source + Ron(v)) * c_side.
  task automatic follow(input real t);
    real elapsed, ron_now_p, ron_now_n;
    elapsed = (t - anchor_time) * 1e-9;
    ron_now_p = ideal_ron ? ron_mean_p : gate_table(anchor_p, RON_P);
    ron_now_n = ideal_ron ? ron_mean_n : gate_table(anchor_n, RON_N);
    rebase(t);
    anchor_p = source_p + (anchor_p - source_p) * $exp(-elapsed / ((r_source + ron_now_p) * c_samp_p));
    anchor_n = source_n + (anchor_n - source_n) * $exp(-elapsed / ((r_source + ron_now_n) * c_samp_n));
  endtask

  // SAMPLING
  // The gate leaves its held error, measured against input with its real load, and kT/C. The
  // held error is read after the late node has joined, so it holds the join's charge sharing,
  // (vdd - V) x c_late / c_side, as well.
  task automatic hold(input real t);
    real ktc_p, ktc_n;
    ktc_p = $sqrt(BOLTZMANN * (temp_c + 273.15) / c_samp_p);
    ktc_n = $sqrt(BOLTZMANN * (temp_c + 273.15) / c_samp_n);
    follow(t);
    if (!ideal_held) begin
      anchor_p += gate_table(anchor_p, HELD_P);
      anchor_n += gate_table(anchor_n, HELD_N);
    end
    if (!ideal_ktc) begin
      anchor_p += ktc_p * gaussian();
      anchor_n += ktc_n * gaussian();
    end
  endtask

  // COMPARATOR
  // It decides on the differential less its offset at the present common mode, plus its noise,
  // and takes longer the smaller that is. A decision later than the next reset is lost, and the
  // SR latch keeps the previous one.
  task automatic decide(input real t);
    real common, input_v, margin;
    tops_at(t);
    common = (top_p_now + top_n_now) / 2.0;
    input_v = top_p_now - top_n_now;
    if (!ideal_offset) input_v -= offset_at(common);
    if (!ideal_noise) input_v += noise_v * gaussian();
    margin = input_v == 0.0 ? 1e-15 : (input_v < 0.0 ? -input_v : input_v);
    decision = input_v > 0.0;
    decision_delay = ideal_delay ? 0.0 : (cmp_delay + (margin < 10e-3 ? cmp_regen * $ln(10e-3 / margin) : 0.0)) * 1e9;
  endtask

  // START
  initial begin
    string path;
    int seed;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "sar_core_model: no +params=FILE");
    read_parameters(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("track_step=%f", track_step)) track_step = 5.0;
    if (track_step <= 0.0) $fatal(1, "sar_core_model: +track_step must be positive");
    random_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);

    ideal_ron        = $test$plusargs("ideal_ron");
    ideal_held       = $test$plusargs("ideal_held");
    ideal_ktc        = $test$plusargs("ideal_ktc");
    ideal_weights    = $test$plusargs("ideal_weights");
    ideal_parasitics = $test$plusargs("ideal_parasitics");
    ideal_settling   = $test$plusargs("ideal_settling");
    ideal_offset     = $test$plusargs("ideal_offset");
    ideal_noise      = $test$plusargs("ideal_noise");
    ideal_delay      = $test$plusargs("ideal_delay");

    switched_p = 0.0;
    switched_n = 0.0;
    for (int k = 0; k < BITS; k++) begin
      switched_p += weight_p[k];
      switched_n += weight_n[k];
    end
    ron_mean_p = 0.0;
    ron_mean_n = 0.0;
    for (int i = 0; i < GATE_POINTS; i++) begin
      ron_mean_p += gate[RON_P][i] / GATE_POINTS;
      ron_mean_n += gate[RON_N][i] / GATE_POINTS;
    end

    // Ideal weights are binary with each side's switched total, and no coupling across the sides.
    if (ideal_weights) begin
      real unit_p, unit_n;
      unit_p = switched_p / 511.0;
      unit_n = switched_n / 511.0;
      for (int k = 0; k < BITS; k++) begin
        weight_p[k] = unit_p * (1 << k);
        weight_n[k] = unit_n * (1 << k);
        cross_p[k] = 0.0;
        cross_n[k] = 0.0;
      end
    end

    // An ideal top plate holds one unit beyond its switched ones, where the array once had its
    // terminating unit and the parasitic now stands in.
    if (ideal_parasitics) begin
      cfixed_p = switched_p / 511.0;
      cfixed_n = switched_n / 511.0;
      cpn = 0.0;
      c_late_p = 0.0;
      c_late_n = 0.0;
    end
    if (ideal_settling) begin
      tau_down = 0.0;
      tau_up = 0.0;
    end

    c_side_p = switched_p + cfixed_p + cpn;
    c_side_n = switched_n + cfixed_n + cpn;
    for (int k = 0; k < BITS; k++) begin
      c_side_p += cross_p[k];
      c_side_n += cross_n[k];
    end
    c_det = c_side_p * c_side_n - cpn * cpn;
    c_samp_p = c_side_p - c_late_p;
    c_samp_n = c_side_n - c_late_n;

    for (int k = 0; k < BITS; k++) begin
      bot_start_p[k] = vref;  bot_target_p[k] = vref;  bot_time_p[k] = 0.0;  bot_tau_p[k] = 0.0;
      bot_start_n[k] = vref;  bot_target_n[k] = vref;  bot_time_n[k] = 0.0;  bot_tau_n[k] = 0.0;
      anchor_bot_p[k] = vref;
      anchor_bot_n[k] = vref;
    end
    source_p = vinp;
    source_n = vinn;
    anchor_p = vinp;
    anchor_n = vinn;
    anchor_time = 0.0;
    dp_last = '0;
    dn_last = '0;
    cmp = 1'b0;
  end

  // DRIVERS
  // The driver of each bit pulls its bottom plate to avss or back to vref with its own time constant.
  always @(dp or dn) begin
    real now;
    now = $realtime;
    for (int k = 0; k < BITS; k++) begin
      if (dp[k] !== dp_last[k]) begin
        bot_start_p[k]  = bottom_p(k, now);
        bot_target_p[k] = dp[k] === 1'b1 ? 0.0 : vref;
        bot_tau_p[k]    = (dp[k] === 1'b1 ? tau_down : tau_up) * 1e9;
        bot_time_p[k]   = now;
      end
      if (dn[k] !== dn_last[k]) begin
        bot_start_n[k]  = bottom_n(k, now);
        bot_target_n[k] = dn[k] === 1'b1 ? 0.0 : vref;
        bot_tau_n[k]    = (dn[k] === 1'b1 ? tau_down : tau_up) * 1e9;
        bot_time_n[k]   = now;
      end
    end
    dp_last = dp;
    dn_last = dn;
    moving = 1'b1;
  end

  // GATES
  // A new input value first closes the interval that the old one held, so the result does not
  // depend on whether the mixer or the tracking step comes first at the same time.
  always @(vinp or vinn) begin
    if (track === 1'b1) follow($realtime);
    source_p = vinp;
    source_n = vinn;
  end

  always begin
    wait (track === 1'b1);
    rebase($realtime);
    while (track === 1'b1) begin
      #(track_step);
      if (track === 1'b1) follow($realtime);
    end
  end

  always @(negedge track) hold($realtime);

  // STROBE
  always begin
    @(negedge cmp_clk);
    decide($realtime);
    fork
      #(decision_delay) cmp = decision;
      @(posedge cmp_clk);
    join_any
    disable fork;
  end

endmodule
