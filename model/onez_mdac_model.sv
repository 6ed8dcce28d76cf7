`timescale 1ns / 1ps

module onez_mdac_model #(
    parameter string NAME = "a"
) (
    input  real  vin,
    input  logic rst,
    input  logic store,
    input  logic xf,
    input  logic hi,
    input  logic lo,
    output real  sample,
    output real  vout
);

  import onez_model_params::*;

  real ratio, offset, memory, noise, held_noise, held;
  real vrefp, vcm, vrefn;
  real levels[$], overshoots[$];

  initial begin
    ratio = value({NAME, ".ratio"});
    offset = value({NAME, ".offset"});
    memory = value({NAME, ".memory"});
    noise = value({NAME, ".noise"});
    held_noise = value({NAME, ".held_noise"});
    held = 0.0;
    vrefp = value("vrefp");
    vcm = value("vcm");
    vrefn = value("vrefn");
    for (int i = 0; i < points({NAME, ".overshoot"}); i++) begin
      levels.push_back(table_level({NAME, ".overshoot"}, i));
      overshoots.push_back(table_value({NAME, ".overshoot"}, i));
    end
    sample = vcm;
    vout = vcm;
  end

  // linear in the table, held beyond its ends
  function automatic real overshoot(real level);
    int last = levels.size() - 1;
    if (level <= levels[0]) return overshoots[0];
    for (int i = 1; i <= last; i++)
      if (level <= levels[i])
        return overshoots[i-1] + (overshoots[i] - overshoots[i-1]) * (level - levels[i-1]) / (levels[i] - levels[i-1]);
    return overshoots[last];
  endfunction

  // the sample is fixed when the summing node opens
  always @(negedge rst) sample = vin + memory * (vout - vin);

  // the detector's noise at the end of a store stays in every residue until the next store
  always @(negedge store) held = held_noise * normal();

  // the residue is formed when the transfer ends. The overshoot depends on the output that it
  // ends at, so the equation is solved by fixed-point steps; the table's slope is far below 1.
  always @(negedge xf) begin
    real vr, linear;
    vr = hi ? vrefp : lo ? vcm : vrefn;
    linear = sample * (1 + ratio) - vr * ratio + offset + held + noise * normal();
    vout = linear;
    repeat (3) vout = linear + overshoot(vout);
  end

endmodule
