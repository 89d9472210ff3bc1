`timescale 1ns / 1ps

module sakmix_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       range_hi,
  output logic [3:0] phase,
  output logic       adc_en
);

  // second clock cycle of a slot, high range only
  logic half;
  logic slot_end;
  logic one_hot;

  assign slot_end = !range_hi || half;

  always_comb begin
    case (phase)
      4'b0001, 4'b0010, 4'b0100, 4'b1000: one_hot = 1'b1;
      default: one_hot = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= 4'b0000;
      half   <= 1'b0;
      adc_en <= 1'b0;
    end else if (!one_hot) begin
      // first cycle after reset, or a phase upset out of one-hot
      phase  <= 4'b0001;
      half   <= 1'b0;
      adc_en <= !range_hi;
    end else begin
      if (slot_end)
        phase <= {phase[2:0], phase[3]};
      half   <= range_hi && !half;
      // adc_en is high in the last cycle of each slot. The retime block
      // registers it one cycle later and gates the next clock high phase
      // with it, which starts exactly at the end of a read slot.
      adc_en <= !range_hi || !half;
    end
  end

endmodule
