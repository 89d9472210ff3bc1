`timescale 1ns / 1ps

// d_cosim sees one input and one output vector, most significant bit first
module sakmix_seq_cosim (
  input  logic [2:0] inputs,
  output logic [4:0] outputs
);

  sakmix_seq sequencer (
    .clk      (inputs[2]),
    .rst_n    (inputs[1]),
    .range_hi (inputs[0]),
    .phase    (outputs[3:0]),
    .adc_en   (outputs[4])
  );

endmodule
