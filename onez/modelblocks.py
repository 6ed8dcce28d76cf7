"""Block simulations at a bench's corner that give the behavioural model its parameters."""

import os
import subprocess

import numpy as np

from onez import levels, measure, modelfit, sim, stagebench

CODES = list(range(16))
FIT_CODES = (0, 8, 15)
MEMORY_CODE = 8
MEMORY_TARGET = 0.74
MEMORY_STARTS = (0.26, 0.74)
SWEEP = (0.2, 0.8, 0.025)
TONE_BINARY = os.path.join(sim.ROOT, "build", "onez_model_tone.vvp")
# C1 + C2 as drawn, for the kT/C of each sample
SAMPLING_F = 1.0e-12
BOLTZMANN = 1.380649e-23


def body_without_title(path):
    with open(os.path.join(sim.ROOT, path)) as handle:
        lines = handle.read().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def capacitor_shares(site):
    """C1 and C2 of onez_mdac over the whole summing-node capacitance, from steps on each bottom
    plate through the cell's own switches (the deck of the mdac_ratio row, read here again)."""
    body = body_without_title("benches/mdac_ratio.sp").replace(
        'echo "ratio_error_pct = $&ratio_error"', 'echo "caps share_c1=$&share_c1 share_c2=$&share_c2"')
    if "echo \"caps" not in body:
        raise sim.SimulationError("benches/mdac_ratio.sp no longer prints its ratio")
    folder = os.path.join(site["folder"], "caps")
    log = sim.run(folder, sim.deck(site, "onez model capacitors", body), 600)
    rows = sim.values(log, "caps")
    if len(rows) != 1:
        raise sim.SimulationError(f"{len(rows)} capacitor rows")
    return rows[0]["share_c1"], rows[0]["share_c2"]


def isrc_body(vdd):
    start, stop, step = SWEEP
    lines = ["vdd vdd 0 {vdd}", "iref ib 0 10u", "ven en 0 {vdd}", "venb enb 0 0"]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(4)]
    lines += ["xdut ib out en enb t0 t1 t2 t3 vdd 0 onez_isrc", "vsense out load 0", "vout load 0 0.5",
              ".control", "set num_threads=1"]
    for code in CODES:
        for bit in range(4):
            lines.append(f"alter vt{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        lines += [f"dc vout {start} {stop} {step}", f"wrdata isrc_{code}.txt i(vsense)"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def isrc_currents(site):
    """Output current of onez_isrc against the output level for every code, from a dc sweep with the
    enables on and a 10 uA reference: {code: [(level, current), ...]}."""
    folder = os.path.join(site["folder"], "isrc")
    sim.run(folder, sim.deck(site, "onez model current source", isrc_body(site["vdd"])), 600)
    start, stop, step = SWEEP
    expected = int(round((stop - start) / step)) + 1
    tables = {}
    for code in CODES:
        path = os.path.join(folder, f"isrc_{code}.txt")
        if not os.path.exists(path):
            raise sim.SimulationError(f"{path} is missing")
        data = np.loadtxt(path, ndmin=2)
        if data.shape != (expected, 2):
            raise sim.SimulationError(f"{path}: {data.shape} values, expected {expected} levels")
        currents = np.abs(data[:, 1])
        if np.any(currents < 1e-6):
            raise sim.SimulationError(f"code {code}: the current source is off somewhere in the sweep")
        tables[code] = [(float(level), float(current)) for level, current in zip(data[:, 0], currents)]
    return tables


NOISE_FIGURES = {("a", "own"): "own_noise_uv", ("a", "held"): "held_noise_uv",
                 ("b", "own"): "own_noise_b_uv", ("b", "held"): "held_noise_b_uv"}


def detector_noise(site):
    """Input-referred noise of the detector in V rms for each pair (the noise row's deck): its own
    noise at the trip point, and the part that a store samples and holds for a conversion."""
    folder = os.path.join(site["folder"], "noise")
    log = sim.run(folder, sim.deck(site, "onez model detector noise", body_without_title("benches/noise.sp")), 600)
    printed = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in NOISE_FIGURES.values():
            printed[name] = float(value) * 1e-6
    missing = sorted(set(NOISE_FIGURES.values()) - set(printed))
    if missing:
        raise sim.SimulationError("the noise deck printed no " + ", ".join(missing))
    return {key: printed[name] for key, name in NOISE_FIGURES.items()}


def closed_loop(site):
    """Output errors of both MDACs at mid input at the fit codes (b after a, a after b), and A's
    errors at MEMORY_TARGET after a far and a near previous output."""
    jobs = [([("full", 0.5)], code, 0.0, 0.0) for code in FIT_CODES]
    fit = stagebench.runs(site, "fit", jobs)
    memory_jobs = [([("lever", start), ("single", MEMORY_TARGET)], MEMORY_CODE, 0.0, 0.0) for start in MEMORY_STARTS]
    found = stagebench.runs(site, "memory", memory_jobs)

    samples = {"a": [], "b": []}
    for (_, code, _, _), rows in fit:
        for name, mdac in (("a3", "a"), ("b2", "b")):
            for row, error in zip(rows[name], stagebench.errors(rows[name])):
                samples[mdac].append((code, row["vout"], error))

    after = {}
    for (units, _, _, _), rows in found:
        start = units[0][1]
        singles = [row for row in rows["a1"] if int(row["unit"]) == 1]
        if len(singles) != 1:
            raise sim.SimulationError(f"memory run after {start} V: {len(singles)} samples")
        row = singles[0]
        after[start] = measure.residue_errors([(MEMORY_TARGET, row["vout"], row["decision"])])[0]
    return samples, after


def parameters(site, code=None):
    """The model's parameter values and tables at this corner, at its own trim code unless a code is
    given, and a summary for the log."""
    share_c1, share_c2 = capacitor_shares(site)
    currents = isrc_currents(site)
    noise_vx = detector_noise(site)
    samples, after = closed_loop(site)

    fits = {}
    for mdac, rows in samples.items():
        points = [(modelfit.interpolate(currents[code], vout), error) for code, vout, error in rows]
        fits[mdac] = modelfit.overshoot_fit(points)
    mid = {code: modelfit.interpolate(currents[code], 0.5) for code in CODES}
    if code is None:
        code = modelfit.trim_code(mid, list(fits.values()))
    elif code not in CODES:
        raise ValueError(f"code {code} outside 0 to 15")

    previous = {start: 2 * start - measure.REFERENCES[levels.decide(start)] for start in MEMORY_STARTS}
    far, near = MEMORY_STARTS
    share = modelfit.memory(after[far], after[near], previous[far], previous[near])

    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise sim.SimulationError("SIGNOFF_TEMP is unset")
    ratio = share_c1 / share_c2
    sampling = (1 + ratio) * (BOLTZMANN * (float(temperature) + 273.15) / SAMPLING_F) ** 0.5
    output_noise = {mdac: ((noise_vx[(mdac, "own")] / share_c2) ** 2 + sampling ** 2) ** 0.5 for mdac in ("a", "b")}
    held_noise = {mdac: noise_vx[(mdac, "held")] / share_c2 for mdac in ("a", "b")}

    values = {"vrefp": measure.REFERENCES[1], "vcm": measure.REFERENCES[0], "vrefn": measure.REFERENCES[-1],
              "vthp": levels.THRESHOLD_HIGH, "vthn": levels.THRESHOLD_LOW, "seed": 1}
    tables = {}
    for mdac, fit in fits.items():
        offset = fit[-1]
        values[f"{mdac}.ratio"] = ratio
        values[f"{mdac}.offset"] = offset
        values[f"{mdac}.noise"] = output_noise[mdac]
        values[f"{mdac}.held_noise"] = held_noise[mdac]
        values[f"{mdac}.memory"] = share if mdac == "a" else 0.0
        values[f"{mdac}.hi_offset"] = 0.0
        values[f"{mdac}.lo_offset"] = 0.0
        tables[f"{mdac}.overshoot"] = [(level, modelfit.evaluate(fit, current) - offset)
                                       for level, current in currents[code]]
    summary = {"trim_code": code, "ratio": ratio, "beta": share_c2,
               "noise_detector_mv": 1e3 * noise_vx[("a", "own")] / share_c2, "noise_sampling_mv": 1e3 * sampling,
               "noise_out_mv": 1e3 * output_noise["a"], "noise_held_mv": 1e3 * held_noise["a"],
               "noise_out_b_mv": 1e3 * output_noise["b"], "noise_held_b_mv": 1e3 * held_noise["b"], "memory": share,
               "offset_a_mv": 1e3 * fits["a"][-1], "offset_b_mv": 1e3 * fits["b"][-1],
               "overshoot_a_mv": 1e3 * (modelfit.evaluate(fits["a"], mid[code]) - fits["a"][-1]),
               "overshoot_b_mv": 1e3 * (modelfit.evaluate(fits["b"], mid[code]) - fits["b"][-1])}
    return values, tables, summary


def tone_codes(params, codes_path, samples, cycles, amplitude, timeout=1800):
    """Codes of the model for a coherent tone around vcm, from Icarus (build/onez_model_tone.vvp),
    with its log beside the codes."""
    if not os.path.exists(TONE_BINARY):
        raise sim.SimulationError(f"{TONE_BINARY} is missing; run make model first")
    params, codes_path = os.path.abspath(params), os.path.abspath(codes_path)
    run = subprocess.run(["vvp", "-n", TONE_BINARY, f"+params={params}", f"+codes={codes_path}",
                          f"+samples={samples}", f"+cycles={cycles}", f"+amplitude={amplitude}"],
                         capture_output=True, text=True, cwd=os.path.dirname(codes_path), timeout=timeout)
    log = run.stdout + run.stderr
    with open(os.path.splitext(codes_path)[0] + ".log", "w") as handle:
        handle.write(log)
    if run.returncode != 0 or "FATAL" in log:
        raise sim.SimulationError("the model failed: " + log.strip()[-500:])
    with open(codes_path) as handle:
        values = [int(line) for line in handle if line.strip()]
    if len(values) != samples:
        raise sim.SimulationError(f"{len(values)} codes, expected {samples}")
    return values
