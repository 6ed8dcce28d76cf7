#!/usr/bin/env python3
"""Convert bench: trim search, then the whole ADC converts 16 DC levels with its logic in Icarus."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from onez import measure, sim, stagebench  # noqa: E402

LEVELS = [round(0.26 + 0.032 * step, 4) for step in range(16)]
PROCESSES = 4
CONVERSION_NS = 500.0
FIRST_EDGE_NS = 155.0
MAX_STEP_PS = 100
VVP = os.path.join(sim.ROOT, "build", "onez_seq.vvp")
COSIM = os.path.join(sim.ROOT, "benches", "onez_seq_cosim.sp")
ADC = ("xadc vdd 0 clk rst_n vin vrefp vcm vcmx vrefn vthp vthn vzc vpre_hi vpre_lo ibias t3 t2 t1 t0 "
       + " ".join(f"dout{bit}" for bit in range(9, -1, -1)) + " valid sync onez_adc")


def alternating(levels):
    """Levels from both ends inwards, so that each conversion starts from the far end."""
    order = []
    low, high = 0, len(levels) - 1
    while low <= high:
        order.append(levels[low])
        if high != low:
            order.append(levels[high])
        low, high = low + 1, high - 1
    return order


def body(vdd, levels, code, cosim):
    with open(stagebench.FIXTURE) as handle:
        fixture = handle.read()
    lines = [f".param code={code} thp_shift=0 thn_shift=0", fixture, cosim]

    # vin moves once a has sampled the previous level
    vin = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        moved = FIRST_EDGE_NS + CONVERSION_NS * (index - 1) + 60
        vin += [f"{moved}n {levels[index - 1]}", f"{moved + 1}n {levels[index]}"]
    lines.append("vvin vin_s 0 pwl(" + " ".join(vin) + ")")
    # the reset must span a rising edge, because the registers see it only at an edge in simulation
    lines.append(f"vrst rst_s 0 pwl(0 0 80n 0 80.1n {vdd})")
    lines.append("xrst rst_n rst_s vdd_s 0 sg13g2_buf_1")
    lines.append(ADC)
    lines.append(stagebench.NODESET.format("xadc.xcore"))

    stop = FIRST_EDGE_NS + CONVERSION_NS * len(levels) + 75
    bits = " ".join(f"v(dout{bit})" for bit in range(10))
    lines += [stagebench.OPTIONS, ".control", "set num_threads=1",
              f"save v(valid) v(vin) {bits}", f"tran {MAX_STEP_PS}p {stop}n 0 {MAX_STEP_PS}p"]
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
        if not os.path.exists(VVP):
            raise sim.SimulationError(f"{VVP} is missing; run make first")
        with open(COSIM) as handle:
            cosim = handle.read().replace("@VVP@", VVP)

        # trim from the stage offsets at the end codes, interpolated
        code, _ = stagebench.trim_estimate(site, max_step_ps=MAX_STEP_PS)

        # four processes of four back-to-back conversions
        order = alternating(LEVELS)
        per = len(order) // PROCESSES
        jobs = []
        for index in range(PROCESSES):
            chunk = order[index * per:(index + 1) * per]
            folder = os.path.join(site["folder"], f"convert{index}")
            text = sim.deck(site, f"onez convert {index}", body(site["vdd"], chunk, code, cosim))
            jobs.append((folder, text, chunk))
        logs = sim.run_all([(folder, text) for folder, text, _ in jobs], timeout=3 * 3600)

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
