`timescale 1ps / 1fs

module sakmix_model_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real SECOND_PER_UNIT = 1.0e-12;
  localparam int MAX_TONES = 8;

  logic       lo;
  real        rf = 0.0;
  logic [3:0] phase;
  real        out_p, out_n;
  logic       strobe;
  logic [1:0] read_index;
  int         read_cycles;

  // run settings from the bench file
  real lo_hz = 0.0;
  int  ratio = 0;
  int  use_sequencer = -1;
  int  substeps = 0;
  int  samples = 0;
  real delay = 0.0;
  int  tones = 0;
  real amplitude [0:MAX_TONES-1];
  real frequency [0:MAX_TONES-1];
  real tone_phase [0:MAX_TONES-1];

  string bench_path, model_path, samples_path;
  int    output_file;
  int    taken = 0;

  sakmix_model dut (
    .lo          (lo),
    .phase       (phase),
    .rf          (rf),
    .out_p       (out_p),
    .out_n       (out_n),
    .strobe      (strobe),
    .read_index  (read_index),
    .read_cycles (read_cycles)
  );

  // sequencer on a divide-by-4 of the LO
  logic [1:0] divide = 2'b00;
  logic       rst_n = 1'b0;
  logic       range_hi = 1'b1;
  logic [3:0] sequencer_phase;

  always @(posedge lo) divide <= divide + 2'd1;

  sakmix_seq sequencer (
    .clk      (divide[1]),
    .rst_n    (rst_n),
    .range_hi (range_hi),
    .phase    (sequencer_phase),
    .adc_en   ()
  );

  initial begin
    repeat (4) @(negedge divide[1]);
    rst_n <= 1'b1;
  end

  // plain counter, any N
  int         lo_count = 0;
  logic [3:0] counter_phase = 4'b0001;

  always @(posedge lo) begin
    if (lo_count == ratio - 1) begin
      lo_count <= 0;
      counter_phase <= {counter_phase[2:0], counter_phase[3]};
    end else begin
      lo_count <= lo_count + 1;
    end
  end

  assign phase = use_sequencer == 1 ? sequencer_phase : counter_phase;

  task automatic read_bench(input string path);
    // a string key fails as a case expression in Icarus 13, so the key is a vector
    reg [8*32:1] key;
    int fd, got;
    real first, second, third;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sakmix_model_tb: cannot open %0s", path);
    while ($fscanf(fd, "%s", key) == 1) begin
      case (key)
        "lo_hz": got = $fscanf(fd, "%g", lo_hz);
        "n": got = $fscanf(fd, "%d", ratio);
        "sequencer": got = $fscanf(fd, "%d", use_sequencer);
        "substeps": got = $fscanf(fd, "%d", substeps);
        "samples": got = $fscanf(fd, "%d", samples);
        "delay": got = $fscanf(fd, "%g", delay);
        "tone": begin
          got = $fscanf(fd, "%g %g %g", first, second, third) - 2;
          if (tones == MAX_TONES) $fatal(1, "sakmix_model_tb: more than %0d tones", MAX_TONES);
          amplitude[tones] = first;
          frequency[tones] = second;
          tone_phase[tones] = third;
          tones++;
        end
        default: $fatal(1, "sakmix_model_tb: unknown key %0s in %0s", key, path);
      endcase
      if (got != 1) $fatal(1, "sakmix_model_tb: short or unreadable line for %0s in %0s", key, path);
    end
    $fclose(fd);
    if (lo_hz <= 0.0 || ratio < 1 || substeps < 1 || samples < 1 || use_sequencer < 0)
      $fatal(1, "sakmix_model_tb: %0s lacks lo_hz, n, sequencer, substeps or samples", path);
    if (use_sequencer == 1 && ratio != 8 && ratio != 4)
      $fatal(1, "sakmix_model_tb: the sequencer gives N = 8 or 4, not %0d", ratio);
  endtask

  // RF and LO on one grid. Each substep holds the mean of the port voltage
  // over it, so the charge of the linear current is exact for any substep count.
  initial begin
    real step, middle, value, angle;
    real mean [0:MAX_TONES-1];
    longint limit;
    if (!$value$plusargs("bench=%s", bench_path)) $fatal(1, "sakmix_model_tb: no +bench=FILE");
    if (!$value$plusargs("model=%s", model_path)) $fatal(1, "sakmix_model_tb: no +model=FILE");
    if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "sakmix_model_tb: no +samples=FILE");
    read_bench(bench_path);
    dut.configure(model_path);
    range_hi = ratio == 8;
    output_file = $fopen(samples_path, "w");
    if (output_file == 0) $fatal(1, "sakmix_model_tb: cannot write %0s", samples_path);
    $fdisplay(output_file, "time index cycles out_p out_n");

    step = 1.0 / (2.0 * lo_hz * substeps);
    for (int tone = 0; tone < tones; tone++) begin
      angle = PI * frequency[tone] * step;
      mean[tone] = angle == 0.0 ? amplitude[tone] : amplitude[tone] * $sin(angle) / angle;
    end
    limit = longint'(samples + 24) * ratio * 2 * substeps;
    for (longint k = 0; k < limit; k++) begin
      #(k * step / SECOND_PER_UNIT - $realtime);
      middle = (k + 0.5) * step - delay;
      value = 0.0;
      for (int tone = 0; tone < tones; tone++)
        value += mean[tone] * $cos(2.0 * PI * frequency[tone] * middle + tone_phase[tone]);
      rf = value;
      if (k % substeps == 0) lo = (k / substeps) % 2 == 0;
    end
    $fdisplay(output_file, "error: %0d of %0d samples before the run limit", taken, samples);
    $fclose(output_file);
    $finish;
  end

  always @(posedge strobe) begin
    $fdisplay(output_file, "%.9e %0d %0d %.15e %.15e", $realtime * SECOND_PER_UNIT, read_index, read_cycles, out_p, out_n);
    taken++;
    if (taken == samples) begin
      $fdisplay(output_file, "outside_fit = %0d", dut.outside_fit);
      $fdisplay(output_file, "substeps = %0d", dut.substeps);
      $fdisplay(output_file, "phase_errors = %0d", dut.phase_errors);
      $fdisplay(output_file, "end");
      $fclose(output_file);
      $finish;
    end
  end

endmodule
