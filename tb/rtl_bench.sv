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
  int ring_failures = 0, reset_failures = 0, unknown_failures = 0;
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

  // SAMPLES AND DECISIONS
  // Every falling edge of track at the core is a sample. The ten cmp values that the logic
  // registers after it make the code that this sample must give.
  int  sample_count = 0;
  real sample_value, sample_slope, sample_time;
  int  sample_antenna, sample_in_dwell, sample_frame;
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
      check(sample_in_dwell == 1, sequence_failures,
            $sformatf("kept code %0d comes from sample %0d of its dwell", code, sample_in_dwell));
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
  bit forcing = 1'b0;

  // DWELLS
  // Each dwell between two changes of the enables holds one blanking then one kept sample.
  bit  dwell_judged;

  // The forced load itself is no dwell boundary.
  always @(ant_en) begin
    if (forcing) begin
      dwell_judged = 1'b0;
    end else begin
      if (rst_n === 1'b1 && dwell_judged)
        check(dwell_samples == 2, sequence_failures, $sformatf("a dwell of %0d samples", dwell_samples));
      if (rst_n === 1'b1 && sample_count > 0)
        check(enabled_antenna(ant_en) >= 0, sequence_failures, $sformatf("enables %b", ant_en));
      dwell_judged = rst_n === 1'b1 && sample_count > 0 && !ring_forced;
      dwell_samples = 0;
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
    forcing = 1'b1;
    force dut.ctrl.ant_en = 4'b0110;
    #1.0;
    release dut.ctrl.ant_en;
    #1.0;
    forcing = 1'b0;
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
    dwell_judged = 1'b1;
    @(posedge valid);
    #1.0;
    check(tag == 2'd0 && sample_in_dwell == 1, reset_failures,
          $sformatf("first code after reset tagged %0d from sample %0d", tag, sample_in_dwell));
  end

  // RUN
  initial begin
    if (!$value$plusargs("static_lsb=%f", static_lsb)) $fatal(1, "no +static_lsb");
    if (!$value$plusargs("gain_error=%f", gain_error)) $fatal(1, "no +gain_error");
    if (!$value$plusargs("lag_ns=%f", lag_ns)) $fatal(1, "no +lag_ns");
    dwell_samples = 0;
    dwell_judged = 1'b0;
    blank_known = 1'b0;
    #800.0 rst_n = 1'b1;
    #(START + FRAMES * FRAME - 800.0);
    check(lsb_cases > 0, sequence_failures, "no case whose blanking and kept codes differ");
    check(kept_count >= 4 * (FRAMES - 1), sequence_failures, $sformatf("only %0d kept codes", kept_count));
    $display("kept_codes = %0d", kept_count);
    $display("lsb_cases = %0d", lsb_cases);
    $display("code_failures = %0d", code_failures);
    $display("decision_failures = %0d", decision_failures);
    $display("tag_failures = %0d", tag_failures);
    $display("sequence_failures = %0d", sequence_failures);
    $display("ring_failures = %0d", ring_failures);
    $display("reset_failures = %0d", reset_failures);
    $display("unknown_failures = %0d", unknown_failures);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
