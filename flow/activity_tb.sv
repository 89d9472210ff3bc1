`timescale 1ns / 1ps

// high range at 600 MHz, dumped over steady rotation only
module sakmix_seq_activity;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       range_hi = 1'b1;
  logic [3:0] phase;
  logic       adc_en;

  sakmix_seq dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .range_hi (range_hi),
    .phase    (phase),
    .adc_en   (adc_en)
  );

  always #0.8333 clk = !clk;

  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (12) @(negedge clk);
    $dumpfile(`ACTIVITY_VCD);
    $dumpvars(0, dut);
    repeat (64) @(negedge clk);
    $dumpoff;
    $finish;
  end

endmodule
