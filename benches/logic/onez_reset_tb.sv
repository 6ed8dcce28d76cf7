`timescale 1ns / 1ps

module onez_reset_tb;

  localparam real PERIOD = 100.0;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic hia = 1'bx, loa = 1'bx, hib = 1'bx, lob = 1'bx;
  logic p0, p9, valid;
  logic [9:0] dout;

  onez_seq dut (.*);

  wire [12:0] outputs = {p0, p9, valid, dout};
  logic [12:0] unknown = '0;
  bit watching = 0;
  int codes = 0;
  int seed = 3;

  // every bit that is ever x or z while watched
  always @(outputs or watching)
    if (watching)
      for (int i = 0; i < 13; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;

  always @(posedge valid) if (watching && rst_n === 1'b1) codes++;

  // random decisions, each as a thermometer pair in which hi implies lo
  task automatic decide();
    int decision = $dist_uniform(seed, -1, 1);
    hia = decision > 0;
    loa = decision >= 0;
    decision = $dist_uniform(seed, -1, 1);
    hib = decision > 0;
    lob = decision >= 0;
  endtask

  initial begin
    #20;
    rst_n = 1'b0;
    #0.001;
    watching = 1;

    // clock and decisions unknown or floating through reset
    repeat (6) begin
      clk = 1'b1;
      {hia, loa, hib, lob} = 4'bx0z1;
      #(PERIOD / 4) clk = 1'bx;
      {hia, loa, hib, lob} = 4'bzx1x;
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4) clk = 1'bz;
      {hia, loa, hib, lob} = 4'bxxxx;
      #(PERIOD / 4);
    end

    // known inputs, then release between edges, then three conversions
    clk = 1'b0;
    decide();
    fork
      forever #(PERIOD / 2) clk = !clk;
      forever begin
        #(PERIOD / 2);
        #2 decide();
      end
      begin
        #(2 * PERIOD + 30) rst_n = 1'b1;
        #(16 * PERIOD);
        watching = 0;
      end
    join_any
    disable fork;

    if (codes == 0) $fatal(1, "no conversion finished after reset was released");
    $display("codes after release: %0d", codes);
    if (unknown[12:10]) $display("unknown after reset: p0 %b, p9 %b, valid %b", unknown[12], unknown[11], unknown[10]);
    if (unknown[9:0]) $display("unknown after reset: dout bits %b", unknown[9:0]);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
