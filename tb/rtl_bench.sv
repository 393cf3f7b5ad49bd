// Self-checking bench of sar_ctrl around the real-number model of the analog core.

`timescale 1ns / 1ps

module rtl_bench;

  localparam real HALF_PERIOD = 208.333;
  localparam real PERIOD = 2.0 * HALF_PERIOD;
  localparam real FRAME = 96.0 * PERIOD;
  localparam real VCM = 0.6;
  localparam real LSB = 1.6 / 1024.0;
  localparam real PI = 3.14159265358979;
  localparam real START = 2000.0;           // first frame of the schedule, ns

  // SCHEDULE, IN FRAMES FROM START
  localparam int DC_FRAMES    = 4;          // codes 961, 67, 602, 381
  localparam int LSB_FRAMES   = 3;          // blanking and kept samples one LSB apart
  localparam int OVER_FRAMES  = 3;          // +0.85 V, 0, -0.85 V, 0
  localparam int SINE_FRAMES  = 30;         // a 10 kHz tone per antenna at -1 dBFS
  localparam int RING_FRAMES  = 3;          // ring forced out of one-hot in the first
  localparam int RESET_FRAMES = 4;          // reset in mid-conversion in the first
  localparam int FRAMES = DC_FRAMES + LSB_FRAMES + OVER_FRAMES + SINE_FRAMES + RING_FRAMES + RESET_FRAMES;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  logic [1:0] ant_count = 2'b00;
  real        vinp, vinn;
  logic [9:0] code;
  logic [1:0] tag;
  logic [3:0] ant_en;
  logic       valid;

  ortolan_slot_model dut (
      .vinp  (vinp),
      .vinn  (vinn),
      .clk   (clk),
      .rst_n (rst_n),
      .en    (en),
      .ant_count(ant_count),
      .code  (code),
      .tag   (tag),
      .ant_en(ant_en),
      .valid (valid)
  );

  always #(HALF_PERIOD) clk = !clk;

  // CHECKS
  int checks = 0, failures = 0;
  int code_failures = 0, decision_failures = 0, tag_failures = 0, sequence_failures = 0;
  int ring_failures = 0, reset_failures = 0, unknown_failures = 0, mode_failures = 0, window_failures = 0;
  int lsb_cases = 0;

  task automatic check(input bit condition, inout int kind, input string what);
    checks++;
    if (!condition) begin
      failures++;
      kind++;
      if (failures <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // MODEL ERROR
  // Passed in from the model's parameters: a static part, a gain error growing with the input,
  // and the tracking lag of a moving input.
  real static_lsb, gain_error, lag_ns;

  // STIMULUS
  int  dwell_samples;                       // samples taken since the enables last changed
  int  dc_codes[4] = '{961, 67, 602, 381};
  int  lsb_codes[4] = '{700, 301, 512, 95};
  real over_volts[4] = '{0.85, 0.0, -0.85, 0.0};

  function automatic int frame_at(input real t);
    return t < START ? -1 : int'($floor((t - START) / FRAME));
  endfunction

  function automatic int enabled_antenna(input logic [3:0] enables);
    case (enables)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  function automatic real centre(input int k);
    return (k - 511.5) * LSB;
  endfunction

  function automatic bit in_sine(input int frame);
    return frame >= DC_FRAMES + LSB_FRAMES + OVER_FRAMES && frame < DC_FRAMES + LSB_FRAMES + OVER_FRAMES + SINE_FRAMES;
  endfunction

  function automatic real tone(input int antenna, input real t);
    return 0.8 * 10.0 ** (-1.0 / 20.0) * $sin(2.0 * PI * 10.0e-6 * t + PI * antenna / 2.0 + 0.3);
  endfunction

  function automatic real tone_slope(input int antenna, input real t);
    return 0.8 * 10.0 ** (-1.0 / 20.0) * 2.0 * PI * 10.0e-6 * $cos(2.0 * PI * 10.0e-6 * t + PI * antenna / 2.0 + 0.3);
  endfunction

  function automatic real differential(input int antenna, input real t);
    int frame = frame_at(t);
    if (antenna < 0) return 0.0;
    if (frame < DC_FRAMES) return centre(dc_codes[antenna]);
    if (frame < DC_FRAMES + LSB_FRAMES) return centre(lsb_codes[antenna] + (dwell_samples >= 1));
    if (frame < DC_FRAMES + LSB_FRAMES + OVER_FRAMES) return over_volts[antenna];
    if (in_sine(frame)) return tone(antenna, t);
    return centre(dc_codes[antenna]);
  endfunction

  always begin
    real value;
    value = differential(enabled_antenna(ant_en), $realtime);
    vinp = VCM + value / 2.0;
    vinn = VCM - value / 2.0;
    if (dut.track_core === 1'b1) #5.0;
    else @(dut.track_core or ant_en or dwell_samples);
  end

  // Kind of the conversion whose sample was taken last, from the reference sequence below,
  // and the time of the last change of the enables.
  bit      ref_sample_kept;
  realtime enable_time = 0.0;

  // A reset enables antenna 0 for as long as rst_n is held, so the first dwell after it has
  // no window of its own to judge.
  bit first_dwell_after_reset = 1'b1;

  always @(negedge rst_n) first_dwell_after_reset = 1'b1;
  always @(posedge valid) first_dwell_after_reset = 1'b0;

  // SAMPLES AND DECISIONS
  // Every falling edge of track at the core is a sample. The ten cmp values that the logic
  // registers after it make the code that this sample must give.
  int  sample_count = 0;
  real sample_value, sample_slope, sample_time;
  int  sample_antenna, sample_in_dwell, sample_frame, enabled_cycles;
  bit  sample_kept;
  int  decision_count;
  logic [9:0] decisions;
  logic [9:0] blank_code;
  bit  blank_known;

  always @(negedge dut.track_core) begin
    if (rst_n === 1'b1) begin
      sample_time = $realtime;
      sample_antenna = enabled_antenna(ant_en);
      sample_value = differential(sample_antenna, $realtime);
      sample_slope = in_sine(frame_at($realtime)) && sample_antenna >= 0 ? tone_slope(sample_antenna, $realtime) : 0.0;
      sample_in_dwell = dwell_samples;
      sample_frame = frame_at($realtime);
      sample_kept = ref_sample_kept;
      if (sample_antenna >= 0 && !first_dwell_after_reset) begin
        enabled_cycles = int'($floor(($realtime - enable_time) / PERIOD + 0.5));
        check(enabled_cycles >= (sample_kept ? 23 : 11), window_failures,
              $sformatf("antenna %0d enabled %0d cycles before its %s sample", sample_antenna, enabled_cycles,
                        sample_kept ? "kept" : "blanking"));
      end
      dwell_samples++;
      sample_count++;
      decision_count = 0;
    end
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1 && sample_count > 0 && decision_count < 10) begin
      decisions[9 - decision_count] = dut.cmp_logic;
      decision_count++;
      if (decision_count == 10 && sample_in_dwell == 0) begin
        blank_code = decisions;
        blank_known = 1'b1;
      end
    end
  end

  // KEPT CODES
  int kept_count = 0;

  always @(negedge clk) begin
    int ideal, error;
    real allowed;
    if (rst_n === 1'b1 && sample_count > 0) begin
      check((^{code, tag, ant_en, valid}) !== 1'bx, unknown_failures,
            $sformatf("unknown output: code %b tag %b enables %b valid %b", code, tag, ant_en, valid));
    end
    if (valid === 1'b1) begin
      kept_count++;
      check(sample_kept, sequence_failures,
            $sformatf("kept code %0d comes from a conversion that should be blanking", code));
      check(decision_count == 10 && code === decisions, decision_failures,
            $sformatf("code %0d is not its conversion's decisions %0d", code, decisions));
      if (sample_antenna >= 0) begin
        check(tag == sample_antenna, tag_failures,
              $sformatf("tag %0d for a sample of antenna %0d", tag, sample_antenna));
        ideal = int'($floor(sample_value / LSB + 512.0));
        ideal = ideal < 0 ? 0 : (ideal > 1023 ? 1023 : ideal);
        error = code > ideal ? code - ideal : ideal - code;
        allowed = static_lsb + gain_error * (sample_value < 0 ? -sample_value : sample_value) / LSB
                + (sample_slope < 0 ? -sample_slope : sample_slope) * lag_ns / LSB;
        check(error <= allowed, code_failures,
              $sformatf("antenna %0d code %0d against ideal %0d, %0.2f LSB allowed", sample_antenna, code, ideal, allowed));
      end
      if (sample_frame >= DC_FRAMES && sample_frame < DC_FRAMES + LSB_FRAMES && blank_known) begin
        lsb_cases += blank_code != code;
      end
    end
  end

  bit ring_forced = 1'b0;

  // DWELLS
  // Samples since the enables last changed, for the stimulus, and the time of that change.
  always @(ant_en) begin
    dwell_samples = 0;
    enable_time = $realtime;
  end

  // REFERENCE SEQUENCE
  // The expected track, valid and enables edge by edge, from the rules of the modes: ant_count
  // and en are read at the c3 edge of a kept conversion, en and the reset release through two
  // synchronizing stages each. Only the bench's own inputs feed it.
  bit   sync_reset[2], sync_en[2];
  int   ref_cycle = -1;                      // -1 stopped
  bit   ref_kept, ref_stop, ref_blank_next, ref_valid, ref_track = 1'b1;
  int   ref_count = 4, ref_antenna = 0;
  bit   ref_ring_unknown = 1'b0;             // the ring was forced, so its enables are not judged
  int   readings = 0, count_changes = 0, standby_entries = 0, standby_exits = 0, ref_kept_codes = 0;
  event reading_edge;

  function automatic int count_of(input logic [1:0] value);
    case (value)
      2'b01:   return 2;
      2'b10:   return 1;
      default: return 4;
    endcase
  endfunction

  always @(posedge clk or negedge rst_n) begin
    bit running, en_seen;
    int next_count;
    if (!rst_n) begin
      sync_reset = '{1'b0, 1'b0};
      sync_en    = '{1'b0, 1'b0};
      ref_cycle = -1;
      ref_kept = 1'b0;
      ref_valid = 1'b0;
      ref_track = 1'b1;
      ref_count = 4;
      ref_antenna = 0;
      ref_ring_unknown = 1'b0;
    end else begin
      running = sync_reset[1];
      en_seen = sync_en[1];
      sync_reset[1] = sync_reset[0];
      sync_reset[0] = 1'b1;
      sync_en[1] = sync_en[0];
      sync_en[0] = en;
      if (running) begin
        case (ref_cycle)
          -1: begin
            ref_valid = 1'b0;
            if (en_seen) begin
              ref_cycle = 0;
              ref_kept = 1'b0;
              if (standby_entries > standby_exits) standby_exits++;
            end
          end
          0: begin
            ref_valid = 1'b0;
            ref_cycle = 1;
          end
          1: begin
            ref_track = 1'b0;
            ref_sample_kept = ref_kept;
            ref_cycle = 2;
          end
          2: begin
            if (ref_kept) begin
              next_count = count_of(ant_count);
              readings++;
              count_changes += next_count != ref_count;
              ref_stop = !en_seen;
              ref_blank_next = next_count != ref_count || next_count != 1 || ref_antenna != 0 || ref_ring_unknown;
              if (!en_seen || next_count != ref_count || next_count == 1 || ref_ring_unknown) ref_antenna = 0;
              else if (next_count == 2) ref_antenna = ref_antenna == 0 ? 1 : 0;
              else ref_antenna = (ref_antenna + 1) % 4;
              ref_ring_unknown = 1'b0;
              ref_count = next_count;
              -> reading_edge;
            end
            ref_cycle = 3;
          end
          11: begin
            ref_valid = ref_kept;
            ref_track = 1'b1;
            ref_kept_codes += ref_kept;
            if (ref_kept && ref_stop) begin
              ref_cycle = -1;
              ref_kept = 1'b0;
              standby_entries++;
            end else begin
              ref_cycle = 0;
              ref_kept = ref_kept ? !ref_blank_next : 1'b1;
            end
          end
          default: ref_cycle++;
        endcase
      end
    end
  end

  // Outputs against the reference just after every rising edge. code and tag hold between
  // kept codes, through standby too.
  logic [9:0] held_code = '0;
  logic [1:0] held_tag = '0;

  always @(posedge clk) begin
    #1.0;
    if (rst_n !== 1'b1) begin
      held_code = '0;
      held_tag = '0;
    end
    check(dut.ctrl.track === ref_track && valid === ref_valid, mode_failures,
          $sformatf("track %b valid %b, %b %b expected in cycle %0d", dut.ctrl.track, valid, ref_track, ref_valid, ref_cycle));
    if (!ref_ring_unknown)
      check(ant_en === 4'(1 << ref_antenna), mode_failures,
            $sformatf("enables %b, antenna %0d expected", ant_en, ref_antenna));
    if (valid === 1'b1) begin
      held_code = code;
      held_tag = tag;
    end else begin
      check(code === held_code && tag === held_tag, mode_failures,
            $sformatf("code %0d tag %0d changed without valid", code, tag));
    end
  end

  // RING OUT OF ONE-HOT
  // The ring is loaded with two enables in mid-dwell. Its next rotation must reload antenna 0.
  localparam int RING_FRAME = DC_FRAMES + LSB_FRAMES + OVER_FRAMES + SINE_FRAMES;
  localparam int RESET_FRAME = RING_FRAME + RING_FRAMES;

  initial begin
    #(START + RING_FRAME * FRAME);
    @(negedge dut.track_core);
    #(3.0 * PERIOD);
    ring_forced = 1'b1;
    ref_ring_unknown = 1'b1;
    force dut.ctrl.ant_en = 4'b0110;
    #1.0;
    release dut.ctrl.ant_en;
    #1.0;
    @(ant_en);
    #1.0;
    check(ant_en == 4'b0001, ring_failures, $sformatf("ring reloaded %b, not 0001", ant_en));
    @(ant_en);
    #1.0;
    check(ant_en == 4'b0010, ring_failures, $sformatf("ring went on to %b, not 0010", ant_en));
    ring_forced = 1'b0;
  end

  // RESET IN MID-CONVERSION
  int kept_before_reset;

  initial begin
    #(START + RESET_FRAME * FRAME);
    @(negedge dut.track_core);
    #(4.0 * PERIOD + 50.0);
    kept_before_reset = kept_count;
    rst_n = 1'b0;
    #1.0;
    check(dut.track_core === 1'b1 && valid === 1'b0 && ant_en === 4'b0001, reset_failures,
          $sformatf("in reset track %b valid %b enables %b", dut.track_core, valid, ant_en));
    #(3.0 * PERIOD);
    check(kept_count == kept_before_reset, reset_failures, "a code came out during reset");
    rst_n = 1'b1;
    dwell_samples = 0;
    sample_count = 0;
    @(posedge valid);
    #1.0;
    check(tag == 2'd0 && sample_kept, reset_failures,
          $sformatf("first code after reset tagged %0d from a %s conversion", tag, sample_kept ? "kept" : "blanking"));
  end

  // MODE CHANGES
  // After the frames, ant_count and en change at every cycle of a dwell, counted from a
  // reading edge, always 100 ns after a rising edge. en is asynchronous, and its rise out of
  // standby moves through the cycle as well.
  logic [1:0] count_sequence[8] = '{2'b01, 2'b10, 2'b00, 2'b11, 2'b01, 2'b11, 2'b10, 2'b00};
  logic [1:0] standby_counts[3] = '{2'b00, 2'b01, 2'b10};
  int ring_checks = 0;

  task automatic after_edges(input int edges, input real delay);
    repeat (edges) @(posedge clk);
    #(delay);
  endtask

  task automatic mode_changes();
    int seed = 12;

    // count changed at each cycle of a dwell
    for (int offset = 0; offset < 24; offset++) begin
      @(reading_edge);
      after_edges(offset, 100.0);
      ant_count = count_sequence[offset % 8];
      repeat (3) @(reading_edge);
    end

    // count changed at every cycle for two dwells
    @(reading_edge);
    for (int cycle = 0; cycle < 48; cycle++) begin
      after_edges(cycle == 0 ? 0 : 1, 100.0);
      ant_count = 2'($urandom(seed));
      seed++;
    end
    #100.0 ant_count = 2'b00;
    repeat (3) @(reading_edge);

    // standby entered at each cycle of a dwell, in each count, and left at each cycle
    for (int offset = 0; offset < 24; offset++) begin
      #100.0 ant_count = standby_counts[offset % 3];
      repeat (2) @(reading_edge);
      after_edges(offset, 100.0);
      en = 1'b0;
      after_edges(30 + offset, 20.0 + 15.0 * offset);
      en = 1'b1;
      repeat (3) @(reading_edge);
    end

    // en low for one cycle at each cycle of a dwell
    #100.0 ant_count = 2'b00;
    for (int offset = 0; offset < 24; offset++) begin
      @(reading_edge);
      after_edges(offset, 100.0);
      en = 1'b0;
      after_edges(1, 0.0);
      en = 1'b1;
      repeat (2) @(reading_edge);
    end

    // reset during standby, released with en still low
    @(reading_edge);
    after_edges(2, 100.0);
    en = 1'b0;
    after_edges(40, 60.0);
    rst_n = 1'b0;
    after_edges(3, 30.0);
    rst_n = 1'b1;
    after_edges(30, 100.0);
    check(dut.ctrl.track === 1'b1 && valid === 1'b0 && ant_en === 4'b0001 && code === '0, reset_failures,
          $sformatf("after a reset in standby track %b valid %b enables %b code %0d", dut.ctrl.track, valid, ant_en, code));
    en = 1'b1;
    repeat (3) @(reading_edge);

    // ring out of one-hot with one antenna
    #100.0 ant_count = 2'b10;
    repeat (3) @(reading_edge);
    after_edges(5, 100.0);
    ref_ring_unknown = 1'b1;
    force dut.ctrl.ant_en = 4'b0110;
    #1.0;
    release dut.ctrl.ant_en;
    @(reading_edge);
    #2.0;
    ring_checks++;
    check(ant_en === 4'b0001, ring_failures, $sformatf("one-antenna ring reloaded %b, not 0001", ant_en));
    repeat (2) @(reading_edge);
    #100.0 ant_count = 2'b00;
    repeat (4) @(reading_edge);
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("static_lsb=%f", static_lsb)) $fatal(1, "no +static_lsb");
    if (!$value$plusargs("gain_error=%f", gain_error)) $fatal(1, "no +gain_error");
    if (!$value$plusargs("lag_ns=%f", lag_ns)) $fatal(1, "no +lag_ns");
    dwell_samples = 0;
    blank_known = 1'b0;
    #800.0 rst_n = 1'b1;
    #(START + FRAMES * FRAME - 800.0);
    check(lsb_cases > 0, sequence_failures, "no case whose blanking and kept codes differ");
    check(kept_count >= 4 * (FRAMES - 1), sequence_failures, $sformatf("only %0d kept codes", kept_count));
    mode_changes();
    check(kept_count == ref_kept_codes, sequence_failures,
          $sformatf("%0d kept codes against %0d kept conversions", kept_count, ref_kept_codes));
    check(count_changes >= 30 && standby_entries >= 25 && standby_exits == standby_entries && ring_checks == 1,
          sequence_failures, $sformatf("%0d count changes, %0d standby entries and %0d exits read",
                                       count_changes, standby_entries, standby_exits));
    $display("kept_codes = %0d", kept_count);
    $display("lsb_cases = %0d", lsb_cases);
    $display("code_failures = %0d", code_failures);
    $display("decision_failures = %0d", decision_failures);
    $display("tag_failures = %0d", tag_failures);
    $display("sequence_failures = %0d", sequence_failures);
    $display("ring_failures = %0d", ring_failures);
    $display("reset_failures = %0d", reset_failures);
    $display("unknown_failures = %0d", unknown_failures);
    $display("mode_failures = %0d", mode_failures);
    $display("window_failures = %0d", window_failures);
    $display("count_changes = %0d", count_changes);
    $display("standby_entries = %0d", standby_entries);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
