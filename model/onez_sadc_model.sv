`timescale 1ns / 1ps

module onez_sadc_model #(
    parameter string NAME = "a"
) (
    input  real  vin,
    input  logic strobe,
    output logic hi,
    output logic lo
);

  import onez_model_params::*;

  real vthp, vthn, hi_offset, lo_offset;

  initial begin
    vthp = value("vthp");
    vthn = value("vthn");
    hi_offset = value({NAME, ".hi_offset"});
    lo_offset = value({NAME, ".lo_offset"});
    hi = 1'b0;
    lo = 1'b0;
  end

  // the latches hold the decision until the next strobe
  always @(posedge strobe) begin
    hi = vin > vthp + hi_offset;
    lo = vin > vthn + lo_offset;
  end

endmodule
