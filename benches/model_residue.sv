`timescale 1ns / 1ps

module model_residue;

  real vin_a = 0.5, vin_b = 0.5;
  logic rst_a = 1'b1, xf_a = 1'b1, rst_b = 1'b1, xf_b = 1'b1;
  logic hi = 1'b0, lo = 1'b0;
  real sample_a, vout_a, sample_b, vout_b;

  string rows_path;
  integer rows_file;
  integer fields;
  string mdac;
  real vin;
  integer decision;

  onez_mdac_model #(.NAME("a")) mdac_a (.vin(vin_a), .rst(rst_a), .store(1'b0), .xf(xf_a), .hi(hi), .lo(lo), .sample(sample_a), .vout(vout_a));
  onez_mdac_model #(.NAME("b")) mdac_b (.vin(vin_b), .rst(rst_b), .store(1'b0), .xf(xf_b), .hi(hi), .lo(lo), .sample(sample_b), .vout(vout_b));

  // each row is one transfer: the mdac, its sampled input and its decision (-1, 0 or 1)
  initial begin
    if (!$value$plusargs("rows=%s", rows_path)) $fatal(1, "no +rows");
    rows_file = $fopen(rows_path, "r");
    if (rows_file == 0) $fatal(1, "cannot read %s", rows_path);
    #10;
    while (!$feof(rows_file)) begin
      fields = $fscanf(rows_file, "%s %f %d\n", mdac, vin, decision);
      if (fields != 3) $fatal(1, "unparsed row in %s", rows_path);
      if (decision < -1 || decision > 1) $fatal(1, "bad decision %0d", decision);
      hi = decision == 1;
      lo = decision >= 0;
      if (mdac == "a") begin
        vin_a = vin;
        #1 rst_a = 1'b1; #1 rst_a = 1'b0;
        #1 xf_a = 1'b1; #1 xf_a = 1'b0;
        #1 $display("residue stage=0 vout=%.9f", vout_a);
      end else if (mdac == "b") begin
        vin_b = vin;
        #1 rst_b = 1'b1; #1 rst_b = 1'b0;
        #1 xf_b = 1'b1; #1 xf_b = 1'b0;
        #1 $display("residue stage=1 vout=%.9f", vout_b);
      end else $fatal(1, "unknown mdac %s", mdac);
    end
    $finish;
  end

endmodule
