// Stimulus of the chip-level model: DC slots, a coherent tone per antenna, or a slow ramp.

`timescale 1ns / 1ps

module ortolan_slot_model_tb;

  localparam real HALF_PERIOD = 208.333;    // 2.4 MHz at the 1 ps resolution
  localparam real PERIOD = 2.0 * HALF_PERIOD;
  localparam real FRAME = 96.0 * PERIOD;    // four dwells of two conversions
  localparam real VCM = 0.6;
  localparam real LSB = 1.6 / 1024.0;
  localparam real PI = 3.14159265358979;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        vinp, vinn;
  logic [9:0] code;
  logic [1:0] tag;
  logic [3:0] ant_en;
  logic       valid;

  ortolan_slot_model dut (
      .vinp     (vinp),
      .vinn     (vinn),
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (1'b1),
      .ant_count(2'b00),
      .code     (code),
      .tag      (tag),
      .ant_en   (ant_en),
      .valid    (valid)
  );

  // SETTINGS
  string mode, out_path;
  int    kept_wanted, out_fd, kept;
  int    slot_codes[4];
  real   amplitude, cycles, record, ramp_from, ramp_to, ramp_time;
  real   source_step;                       // mixer update while tracking, ns
  bit    started = 1'b0;

  // CLOCK AND RESET
  // As in the transistor four-slot deck: clk rises at 100 ns, rst_n is released at 800 ns.
  initial begin
    #100.0;
    forever begin
      clk = 1'b1;
      #(HALF_PERIOD);
      clk = 1'b0;
      #(HALF_PERIOD);
    end
  end

  initial #800.0 rst_n = 1'b1;

  // MIXER
  function automatic int enabled_antenna();
    case (ant_en)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  function automatic real slot_voltage(input int antenna, input real t);
    real frequency;
    if (mode == "slots") return antenna < 0 ? 0.0 : (slot_codes[antenna] - 511.5) * LSB;
    if (mode == "sine") begin
      if (antenna < 0) return 0.0;
      frequency = cycles / (record * FRAME);
      return amplitude * $sin(2.0 * PI * frequency * t + PI * antenna / 2.0 + 0.3);
    end
    return ramp_from + (ramp_to - ramp_from) * (t < ramp_time ? t / ramp_time : 1.0);
  endfunction

  // The gates conduct only while the core tracks, so the mixer is stepped then and otherwise
  // waits for the next tracking window or a change of antenna.
  always begin
    real difference;
    wait (started);
    difference = slot_voltage(enabled_antenna(), $realtime);
    vinp = VCM + difference / 2.0;
    vinn = VCM - difference / 2.0;
    if (dut.track_core === 1'b1) #(source_step);
    else @(dut.track_core or ant_en);
  end

  // KEPT CODES
  initial begin
    wait (started);
    forever begin
      @(negedge clk);
      if ($isunknown(valid)) $fatal(1, "valid unknown at %.3f ns", $realtime);
      if (valid) begin
        $fdisplay(out_fd, "%0d %0d %.3f", tag, code, $realtime);
        kept++;
        if (kept >= kept_wanted) begin
          $fclose(out_fd);
          $finish;
        end
      end
    end
  end

  initial begin
    real dbfs;
    vinp = VCM;
    vinn = VCM;
    if (!$value$plusargs("mode=%s", mode)) mode = "slots";
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("kept=%d", kept_wanted)) kept_wanted = 4;
    slot_codes = '{961, 67, 602, 381};
    if (!$value$plusargs("dbfs=%f", dbfs)) dbfs = -1.0;
    if (!$value$plusargs("source_step=%f", source_step)) source_step = 5.0;
    if (!$value$plusargs("cycles=%f", cycles)) cycles = 1639.0;
    if (!$value$plusargs("record=%f", record)) record = 4096.0;
    if (!$value$plusargs("ramp_from=%f", ramp_from)) ramp_from = -0.82;
    if (!$value$plusargs("ramp_to=%f", ramp_to)) ramp_to = 0.82;
    ramp_time = kept_wanted * FRAME / 4.0;
    amplitude = 0.8 * 10.0 ** (dbfs / 20.0);
    if (mode != "slots" && mode != "sine" && mode != "ramp") $fatal(1, "unknown +mode=%s", mode);
    out_fd = $fopen(out_path, "w");
    if (out_fd == 0) $fatal(1, "cannot write %s", out_path);
    kept = 0;
    started = 1'b1;
  end

endmodule
