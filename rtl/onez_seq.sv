`timescale 1ns / 1ps

module onez_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hia,
    input  logic       loa,
    input  logic       hib,
    input  logic       lob,
    output logic       p0,
    output logic       p9,
    output logic [9:0] dout,
    output logic       valid
);

  // decision of a 1.5-bit sub-ADC as -1, 0 or +1
  function automatic logic signed [1:0] decision(input logic hi, input logic lo);
    if (hi) return 2'sd1;
    else if (lo) return 2'sd0;
    else return -2'sd1;
  endfunction

  // phase counts the rising edges of a conversion; phase 0 starts h0
  logic [2:0] phase;
  logic [2:0] phase_next;
  logic signed [11:0] acc;
  logic signed [1:0] decision_b;
  logic have_first;
  logic signed [11:0] total;

  assign phase_next = (phase == 3'd4) ? 3'd0 : phase + 3'd1;

  // a decides after each falling edge, so its bits are settled at the next rising edge.
  // in reset p0 is high, so a tracks vin and b never transfers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 3'd4;
      p0 <= 1'b1;
      acc <= '0;
      have_first <= 1'b0;
    end else begin
      phase <= phase_next;
      p0 <= (phase_next == 3'd0);
      if (phase_next == 3'd1) begin
        acc <= 12'(decision(hia, loa));
        have_first <= 1'b1;
      end else begin
        acc <= (acc <<< 2) + (12'(decision_b) <<< 1) + 12'(decision(hia, loa));
      end
    end
  end

  // b decides after each rising edge, and takes the tenth decision late in h9 while p9 is high;
  // its latch holds that decision through h0, and the code closes at the falling edge that starts h1
  assign total = (acc <<< 1) + 12'(decision(hib, lob)) + 12'sd1024;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decision_b <= '0;
      p9 <= 1'b1;
      dout <= '0;
      valid <= 1'b0;
    end else begin
      decision_b <= decision(hib, lob);
      p9 <= (phase == 3'd4);
      valid <= (phase == 3'd0) && have_first;
      if ((phase == 3'd0) && have_first) dout <= total[10:1];
    end
  end

endmodule
