`timescale 1ns / 1ps

module sakmix_seq_tb;

  logic       lo = 1'b0;
  real        lo_half_ns = 0.2083;
  logic [1:0] divide = 2'b00;
  logic       clk;
  logic       rst_n;
  logic       range_hi;
  logic [3:0] phase;
  logic       adc_en;

  integer failures = 0;
  integer unknown_outputs = 0;

  sakmix_seq dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .range_hi (range_hi),
    .phase    (phase),
    .adc_en   (adc_en)
  );

  // the sequencer runs on a divide-by-4 of the LO, as on chip
  always #(lo_half_ns) lo = !lo;
  always @(posedge lo) divide <= divide + 2'd1;
  assign clk = divide[1];

  // the real-number model on the sequencer's phase outputs, with its default parameters
  real        rf = 0.0;
  real        out_p, out_n;
  logic       strobe;
  logic [1:0] read_index;
  int         read_cycles;

  sakmix_model model (
    .lo          (lo),
    .phase       (phase),
    .rf          (rf),
    .out_p       (out_p),
    .out_n       (out_n),
    .strobe      (strobe),
    .read_index  (read_index),
    .read_cycles (read_cycles)
  );

  // every read after reset must take the next capacitor in order, after N LO cycles on it
  logic       model_checking = 1'b0;
  integer     model_reads = 0;
  integer     expected_cycles = 0;
  logic [1:0] expected_read = 2'd0;

  always @(posedge strobe) begin
    if (model_checking) begin
      if (read_index !== expected_read) fail("model read a capacitor out of rotation order");
      if (read_cycles != expected_cycles) fail("model capacitor held other than N LO cycles");
      expected_read = expected_read + 2'd1;
      model_reads = model_reads + 1;
    end
  end

  task automatic fail(input string what);
    failures = failures + 1;
    $display("miss at %0t: %s (phase %b, adc_en %b)", $realtime, what, phase, adc_en);
  endtask

  // Icarus 13 gives $isunknown of a concatenation as 1, so a reduction
  // xor is used to find x and z bits
  task automatic check_reset(input integer cycles);
    repeat (cycles) begin
      @(negedge clk);
      if (^{phase, adc_en} === 1'bx) unknown_outputs = unknown_outputs + 1;
      else if (phase !== 4'b0000 || adc_en !== 1'b0) fail("outputs not idle in reset");
    end
  endtask

  // the first rising edge after reset starts capacitor 0, which then holds
  // for slot_cycles edges; adc_en is high on the last cycle of every slot
  task automatic check_rotation(input integer slot_cycles, input integer slots);
    integer cycle;
    integer slot;
    logic [3:0] expected_phase;
    logic expected_enable;
    @(posedge rst_n);
    for (cycle = 0; cycle < slot_cycles * slots; cycle = cycle + 1) begin
      @(negedge clk);
      slot = cycle / slot_cycles;
      expected_phase = 4'b0001 << (slot % 4);
      expected_enable = (cycle % slot_cycles) == slot_cycles - 1;
      if (^{phase, adc_en} === 1'bx) unknown_outputs = unknown_outputs + 1;
      if (phase !== expected_phase) fail("rotation order or slot length");
      if (adc_en !== expected_enable) fail("adc_en out of step with the slots");
    end
  endtask

  task automatic run_range(input logic high, input integer slot_cycles, input integer lo_cycles);
    @(negedge clk);
    rst_n = 1'b0;
    range_hi = high;
    lo_half_ns = high ? 0.2083 : 0.4167;
    check_reset(4);
    fork
      check_rotation(slot_cycles, 20);
      begin
        @(negedge clk);
        rst_n = 1'b1;
        expected_read = 2'd0;
        expected_cycles = lo_cycles;
        model_reads = 0;
        model_checking = 1'b1;
      end
    join
    model_checking = 1'b0;
    // the first read ends slot 0 and the last slot's read is still under way
    if (model_reads < 19) fail("model made too few reads");
  endtask

  initial begin
    // the model's 1 fs precision would otherwise set the unit of %t
    $timeformat(-9, 3, " ns", 0);
    range_hi = 1'b1;
    #0.1 rst_n = 1'b0;
    run_range(1'b1, 2, 8);
    run_range(1'b0, 1, 4);
    run_range(1'b1, 2, 8);
    $display("failures = %0d", failures);
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
