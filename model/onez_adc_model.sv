`timescale 1ns / 1ps

module onez_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    output logic [9:0] dout,
    output logic       valid,
    output logic       sync
);

  logic p0, p9, hia, loa, hib, lob;
  wire rsta, stba, xfa, rstb, stbb, xfb, ext, sta, stb;
  real outa, outb, sample_a, sample_b;

  onez_timing_model timing (
      .clk, .p0, .p9, .rsta, .stba, .xfa, .rstb, .stbb, .xfb, .ext, .sync, .sta, .stb
  );

  // a samples outb, or vin while b's ext switch is closed
  onez_mdac_model #(.NAME("a")) mdac_a (
      .vin(ext ? vin : outb), .rst(rsta), .store(sta), .xf(xfa), .hi(hia), .lo(loa), .sample(sample_a), .vout(outa)
  );
  onez_sadc_model #(.NAME("a")) sadc_a (.vin(sample_a), .strobe(stba), .hi(hia), .lo(loa));

  // b's comparators read outa directly for the tenth decision, while p9 is high
  onez_mdac_model #(.NAME("b")) mdac_b (
      .vin(outa), .rst(rstb), .store(stb), .xf(xfb), .hi(hib), .lo(lob), .sample(sample_b), .vout(outb)
  );
  onez_sadc_model #(.NAME("b")) sadc_b (.vin(p9 ? outa : sample_b), .strobe(stbb), .hi(hib), .lo(lob));

  onez_seq sequencer (
      .clk, .rst_n, .hia, .loa, .hib, .lob, .p0, .p9, .dout, .valid
  );

endmodule
