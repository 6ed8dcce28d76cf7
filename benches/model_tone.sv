`timescale 1ns / 1ps

module model_tone;

  localparam real PI = 3.14159265358979;
  localparam real CONVERSION_NS = 500.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vin = 0.5;
  logic [9:0] dout;
  logic valid;
  logic sync;

  integer samples;
  integer cycles;
  real amplitude;
  string codes_path;
  integer codes_file;
  integer taken = 0;
  integer skipped = 0;

  onez_adc_model adc (.clk(clk), .rst_n(rst_n), .vin(vin), .dout(dout), .valid(valid), .sync(sync));

  always #50 clk = ~clk;

  // the tone, refreshed every 5 ns: the samples fall 500 ns apart, so the refresh only shifts them all alike
  always #5 vin = 0.5 + amplitude * $sin(2.0 * PI * cycles * $realtime / (samples * CONVERSION_NS));

  initial begin
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes");
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "cannot write %s", codes_path);
    #180 rst_n = 1'b1;
  end

  // the first two codes follow reset and are dropped; dout is read after the edge that raised valid
  always @(posedge valid) begin
    #1;
    if (skipped < 2) skipped = skipped + 1;
    else begin
      $fdisplay(codes_file, "%0d", dout);
      taken = taken + 1;
      if (taken == samples) begin
        $fclose(codes_file);
        $finish;
      end
    end
  end

endmodule
