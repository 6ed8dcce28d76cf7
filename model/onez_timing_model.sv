`timescale 1ns / 1ps

module onez_timing_model (
    input  logic clk,
    input  logic p0,
    input  logic p9,
    output wire  rsta,
    output wire  stba,
    output wire  xfa,
    output wire  rstb,
    output wire  stbb,
    output wire  xfb,
    output wire  ext,
    output wire  sync,
    output wire  sta,
    output wire  stb
);

  // delays of onez_tgen at tt (ns)
  localparam real LATE_NS = 4.2;
  localparam real OPEN_NS = 0.6;
  localparam real STROBE_NS = 0.5;
  localparam real PULSE_NS = 1.0;
  localparam real RELEASE_NS = 2.3;
  localparam real OVERLAP_NS = 0.5;
  localparam real WINDOW_NS = 11.1;
  localparam real TRANSFER_NS = 24.0;
  localparam real TRANSFER_H9_NS = 20.7;
  localparam real TRIP_NS = 0.3;
  localparam real DECIDE_NS = 1.8;

  logic late = 1'b0;
  wire cx, ck, a, s, f, b, p, g, settled, settled9, l9, l9d, l9dd;

  // h1 after an early h9 starts late
  always @(posedge clk) late <= p9;
  assign #(LATE_NS) cx = clk;
  assign ck = clk || (cx && late);

  // summing node, strobe, sampling switches, transfer window
  assign #(OPEN_NS) a = ck;
  assign #(STROBE_NS) s = a;
  assign #(PULSE_NS) f = s;
  assign #(RELEASE_NS) b = s;
  assign #(OVERLAP_NS) p = b;
  assign #(WINDOW_NS) g = ck;

  // the detector trips a fixed time after the edge
  assign #(TRANSFER_NS) settled = ck;
  assign #(TRANSFER_H9_NS) settled9 = ck;

  // early end of h9: b decides on outa, then its switches open, then a tracks vin
  assign #(TRIP_NS, 0) l9 = p9 && (clk || !settled9);
  assign #(DECIDE_NS, 0) l9d = l9;
  assign #(OVERLAP_NS, 0) l9dd = l9d;

  // mdac a works while clk is low
  assign rsta = (a && p) || l9dd;
  assign stba = !s && f;
  assign xfa = !g && (p9 ? settled9 : settled);

  // mdac b works while clk is high, except in h0
  assign rstb = !(a || p);
  assign stbb = (s && !f && !l9) || (l9 && !l9d);
  assign xfb = g && !settled && !p0;

  // b's ext switch drives vin onto outb from the early h9 until a's sampling switches open in h1
  assign ext = (b && p && p0) || l9dd;
  assign sync = ext;

  // detector stores: a in h0, b after the tenth decision until the edge
  assign sta = clk && p9;
  assign stb = l9d && !ck;

endmodule
