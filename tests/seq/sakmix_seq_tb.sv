`timescale 1ns / 1ps

module sakmix_seq_tb;

  logic       clk = 1'b0;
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

  always #0.8333 clk = !clk;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("miss at %0t ns: %s (phase %b, adc_en %b)", $time, what, phase, adc_en);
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

  task automatic run_range(input logic high, input integer slot_cycles);
    @(negedge clk);
    rst_n = 1'b0;
    range_hi = high;
    check_reset(4);
    fork
      check_rotation(slot_cycles, 20);
      begin
        @(negedge clk);
        rst_n = 1'b1;
      end
    join
  endtask

  initial begin
    range_hi = 1'b1;
    #0.1 rst_n = 1'b0;
    run_range(1'b1, 2);
    run_range(1'b0, 1);
    run_range(1'b1, 2);
    $display("failures = %0d", failures);
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
