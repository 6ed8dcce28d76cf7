#!/usr/bin/env python3
"""Convert bench: trim search, then the whole ADC converts 16 DC levels with its logic in Icarus."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from onez import cosim as logic, levels as ordering, measure, sim, stagebench  # noqa: E402

LEVELS = [round(0.26 + 0.032 * step, 4) for step in range(16)]
PROCESSES = 4
CONVERSION_NS = 500.0
FIRST_EDGE_NS = 155.0
MAX_STEP_PS = 100
ADC = ("xadc vdd 0 clk rst_n vin vrefp vcm vcmx vrefn vthp vthn vzc vpre_hi vpre_lo ibias t3 t2 t1 t0 "
       + " ".join(f"dout{bit}" for bit in range(9, -1, -1)) + " valid sync onez_adc")


def next_channel(levels, bit):
    """PWL of one bit of the next channel's index. Index k is set 20 ns before the h0 of conversion
    k - 1, after the sync falls of reset and of conversion k - 2, so that sync's fall at the end of
    conversion k - 1's sample moves vin to level k."""
    points = ["0 0"]
    for index in range(1, len(levels)):
        moved = FIRST_EDGE_NS + CONVERSION_NS * (index - 1) - 20
        before = ((index - 1) >> bit) & 1
        after = (index >> bit) & 1
        points += [f"{moved}n {before}", f"{moved + 1}n {after}"]
    return points


def body(vdd, levels, code, cosim):
    if len(levels) > 4:
        raise ValueError("the bench multiplexer selects one of four levels")
    with open(stagebench.FIXTURE) as handle:
        fixture = handle.read()
    lines = [f".param code={code} thp_shift=0 thn_shift=0", fixture, cosim]

    # the channel multiplexer: a register clocked by sync's fall moves vin to the next channel,
    # through the 5 kohm source with a 2 ns edge
    lines += ["async [sync] [dsync] onez_mux_in",
              ".model onez_mux_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10",
              "async_n dsync dsync_n onez_mux_inv",
              ".model onez_mux_inv d_inverter rise_delay=1e-10 fall_delay=1e-10"]
    for bit in range(2):
        lines.append(f"vnext{bit} next{bit} 0 pwl(" + " ".join(next_channel(levels, bit)) + ")")
        lines.append(f"anext{bit} [next{bit}] [dnext{bit}] onez_mux_sel")
        lines.append(f"aq{bit} dnext{bit} dsync_n null null dq{bit} null onez_mux_ff")
        lines.append(f"adac{bit} [dq{bit}] [q{bit}] onez_mux_out")
    lines += [".model onez_mux_sel adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-10 fall_delay=1e-10",
              ".model onez_mux_ff d_dff clk_delay=1e-10 set_delay=1e-10 reset_delay=1e-10 ic=0 "
              "rise_delay=1e-10 fall_delay=1e-10",
              ".model onez_mux_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=2n t_fall=2n"]
    terms = []
    for index, level in enumerate(levels):
        factors = [f"v(q{bit})" if (index >> bit) & 1 else f"(1-v(q{bit}))" for bit in range(2)]
        terms.append(f"{level}*" + "*".join(factors))
    lines.append("bmux vin_s 0 v = " + " + ".join(terms))
    lines.append("csync sync 0 10f")
    # the reset must span a rising edge, because the registers see it only at an edge in simulation
    lines.append(f"vrst rst_s 0 pwl(0 0 80n 0 80.1n {vdd})")
    lines.append("xrst rst_n rst_s vdd_s 0 sg13g2_buf_1")
    lines.append(ADC)
    lines.append(stagebench.NODESET.format("xadc.xcore"))

    stop = FIRST_EDGE_NS + CONVERSION_NS * len(levels) + 75
    bits = " ".join(f"v(dout{bit})" for bit in range(10))
    lines += [stagebench.OPTIONS, ".control", "set num_threads=1",
              f"save v(valid) v(vin) v(sync) {bits}", f"tran {MAX_STEP_PS}p {stop}n 0 {MAX_STEP_PS}p"]
    half = vdd / 2
    for index in range(len(levels)):
        lines.append(f"meas tran valid{index} when v(valid)={half} rise={index + 1}")
        lines.append(f"let read{index} = valid{index} + 20e-9")
        words = []
        for bit in range(10):
            lines.append(f"meas tran b{index}_{bit} find v(dout{bit}) at=read{index}")
            words.append(f"b{bit}=$&b{index}_{bit}")
        lines.append(f"echo code index={index} " + " ".join(words))
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main():
    try:
        site = sim.corner()
        files = logic.files()
        cosim = logic.subcircuit()

        # trim from the stage offsets at the end codes, interpolated
        code, _ = stagebench.trim_estimate(site, max_step_ps=MAX_STEP_PS)

        # four processes of four back-to-back conversions, each level after a far h9 state
        chains = ordering.farthest_order(LEVELS, PROCESSES)
        for chain in chains:
            for previous, level in zip([None] + chain, chain):
                if previous is None:
                    print(f"order {level:.4f} V after reset")
                else:
                    output, reference = ordering.h9_state(previous)
                    print(f"order {level:.4f} V after {previous:.4f} V, whose h9 leaves outa at {output:.4f} V "
                          f"and c1 at {reference:.2f} V (mean step {ordering.history_step(previous, level):.3f} V)")
        jobs = []
        for index, chunk in enumerate(chains):
            folder = os.path.join(site["folder"], f"convert{index}")
            text = sim.deck(site, f"onez convert {index}", body(site["vdd"], chunk, code, cosim))
            jobs.append((folder, text, chunk))
        logs = sim.run_all([(folder, text) for folder, text, _ in jobs], timeout=3 * 3600, files=files)

        levels, codes = [], []
        for (_, _, chunk), log in zip(jobs, logs):
            rows = sim.values(log, "code")
            if len(rows) != len(chunk):
                raise sim.SimulationError(f"{len(rows)} codes for {len(chunk)} conversions")
            for level, row in zip(chunk, rows):
                value = sum((1 if row[f"b{bit}"] > site["vdd"] / 2 else 0) << bit for bit in range(10))
                levels.append(level)
                codes.append(value)
                print(f"level {level:.4f} V code {value} ideal {measure.ideal_code(level)}")

        figures = {
            "trim_code": code,
            "inl_lsb": measure.endpoint_inl_lsb(levels, codes),
            "end_error_lsb": measure.end_error_lsb(levels, codes),
        }
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))

    sim.report(figures)


if __name__ == "__main__":
    main()
