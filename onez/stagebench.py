"""Closed-loop runs of both MDACs in the whole analog core."""

import os

from onez import measure, sim

FIXTURE = os.path.join(sim.ROOT, "benches", "core_fixture.sp")
HALF_NS = 50.0
# a transfers what it tracked at dc from the first falling edge at 5 ns as an early h9, which b's
# store follows, and the first h0 follows. That first transfer is no conversion state, so its
# residue is never judged.
FIRST_H0_NS = 55.0
# vin moves this long after the falling edge that starts h1, once a's sample is fixed
VIN_MOVE_NS = 10.0
# p0 and p9 follow their clock edge by a flip-flop's delay, as the logic drives them
PIN_DELAY_NS = 0.3
# window after a clock edge in which the summing-node switch of the sampling mdac opens
SAMPLE_WINDOW_NS = 10.0
# at tt, 10 ps moved two residues by at most 0.04 mV against 100 ps in one comparison, and the
# output error at 0.5 V and code 5 by 0.39 mV in another, a shift of the offset (README)
MAX_STEP_PS = 100
# the clock and p0 are high at dc, so no transfer window is open there, but b's summing node and
# c1 bottom plate float
NODESET = ("* help the operating point past floating capacitor nodes\n"
           ".nodeset v({0}.vxa)=0.5 v({0}.vxb)=0.5 v({0}.outa)=0.5 v({0}.outb)=0.5 "
           "v({0}.xa.xmdac.n1)=0.5 v({0}.xb.xmdac.n1)=0.5\n"
           "* the detector's holds start at zero correction, as after power-up; the stores of the\n"
           "* first early h9 and h0 move them from there\n"
           ".ic v({0}.xzcd.ha)=0.5 v({0}.xzcd.hb)=0.5")
# rshunt (10 gohm from every node) lets the operating point converge at ss_cold, where it ran into
# nan without it; on a 1 pF node it is a 10 ms time constant
OPTIONS = ".option method=trap reltol=1e-4 rshunt=1e10"
CORE = ("xcore clk p0 p9 vin vrefp vcm vcmx vrefn vthp vthn vzc vpre_hi vpre_lo ibias t3 t2 t1 t0 "
        "hia loa hib lob sync vdd 0 onez_core")

# half-periods of each kind of unit, which starts with an h0
# full: a samples vin in h0, a in h1, b in h2, a in h3
# single: a samples vin in h0, a in h1
# lever: as single, with p9 high from the falling edge of h1 to the next one, so that h1 acts as h9
HALVES = {"full": 4, "single": 2, "lever": 2}
SAMPLES = {"full": ("a1", "b2", "a3"), "single": ("a1",), "lever": ()}


def ns(value):
    return f"{round(value, 3):g}n"


def schedule(units, first_h0=FIRST_H0_NS):
    """Start of each unit's h0 in ns, and the stop time of the run."""
    starts = []
    time = first_h0
    for kind, _ in units:
        if kind not in HALVES:
            raise ValueError(f"unknown unit {kind!r}")
        starts.append(time)
        time += HALVES[kind] * HALF_NS
    return starts, time + SAMPLE_WINDOW_NS


def stimulus(vdd, units, first_h0=FIRST_H0_NS):
    """PWL points of vin, p0 and p9."""
    starts, _ = schedule(units, first_h0)
    vin = [f"0 {units[0][1]}"]
    p0 = [f"0 {vdd}"]
    # p9 is high from dc until the first h1, as after reset: the half-period before the first h0
    # is an early h9 in which b stores its offset, and a stores in the first h0
    highs = [(0.0, starts[0] + HALF_NS)]
    for index, ((kind, level), start) in enumerate(zip(units, starts)):
        h1 = start + HALF_NS
        if index + 1 < len(units):
            moved = h1 + VIN_MOVE_NS
            vin += [f"{ns(moved)} {level}", f"{ns(moved + 1)} {units[index + 1][1]}"]
        if kind == "full":
            for edge, before, after in ((start + 2 * HALF_NS, vdd, 0), (start + 4 * HALF_NS, 0, vdd)):
                p0 += [f"{ns(edge + PIN_DELAY_NS)} {before}", f"{ns(edge + PIN_DELAY_NS + 0.1)} {after}"]
        if kind == "lever":
            highs.append((h1, h1 + 2 * HALF_NS))
    p9 = [f"0 {vdd}"]
    merged = [list(highs[0])]
    for rise, fall in highs[1:]:
        if rise <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], fall)
        else:
            merged.append([rise, fall])
    for index, (rise, fall) in enumerate(merged):
        if index > 0:
            p9 += [f"{ns(rise + PIN_DELAY_NS)} 0", f"{ns(rise + PIN_DELAY_NS + 0.1)} {vdd}"]
        p9 += [f"{ns(fall + PIN_DELAY_NS)} {vdd}", f"{ns(fall + PIN_DELAY_NS + 0.1)} 0"]
    return vin, p0, p9


def measures(vdd, units, first_h0=FIRST_H0_NS):
    """Control lines that echo one row per sample: residue_a1 (a after h0), residue_b2 (b after a)
    and residue_a3 (a after b). Each output is read when the next mdac's sample is fixed, each
    input when its own is."""
    starts, _ = schedule(units, first_h0)
    half = vdd / 2
    lines = []

    def edge(name, signal, direction, start):
        lines.append(f"meas tran {name} when v({signal})={half} {direction}=1 "
                     f"from={ns(start)} to={ns(start + SAMPLE_WINDOW_NS)}")

    def transfer(name, window, enable, start):
        lines.append(f"meas tran {name}_open when v(xcore.{window})={half} rise=1 from={ns(start)} to={ns(start + HALF_NS)}")
        lines.append(f"meas tran {name}_stop when v(xcore.{enable})={half} fall=1 from={ns(start)} to={ns(start + HALF_NS)}")
        lines.append(f"let {name}_ns = ({name}_stop - {name}_open) * 1e9")

    for index, ((kind, level), start) in enumerate(zip(units, starts)):
        h1, h2, h3, h4 = (start + step * HALF_NS for step in (1, 2, 3, 4))
        tag = f"u{index}"
        def residue(sample, mdac, instant, vin):
            name = f"{tag}_{sample}"
            lines.extend([
                f"meas tran {name}vout find v(xcore.out{mdac}) at={instant}",
                f"meas tran {name}vx find v(xcore.vx{mdac}) at={instant}",
                f"meas tran {name}hi find v(hi{mdac}) at={instant}",
                f"meas tran {name}lo find v(lo{mdac}) at={instant}",
                f"echo residue_{sample} unit={index} level={level} vin=$&{vin} vout=$&{name}vout "
                f"vx=$&{name}vx hi=$&{name}hi lo=$&{name}lo transfer=$&{name}_ns",
            ])

        if "a1" in SAMPLES[kind]:
            edge(f"{tag}_a1in", "xcore.rsta", "fall", h1)
            edge(f"{tag}_a1out", "xcore.rstb", "fall", h2)
            transfer(f"{tag}_a1", "xfa", "ena", h1)
            lines.append(f"meas tran {tag}_a1vin find v(vin) at={tag}_a1in")
            residue("a1", "a", f"{tag}_a1out", f"{tag}_a1vin")
        if "b2" in SAMPLES[kind]:
            edge(f"{tag}_b2out", "xcore.rsta", "fall", h3)
            transfer(f"{tag}_b2", "xfb", "enb", h2)
            residue("b2", "b", f"{tag}_b2out", f"{tag}_a1vout")
        if "a3" in SAMPLES[kind]:
            edge(f"{tag}_a3out", "xcore.rstb", "fall", h4)
            transfer(f"{tag}_a3", "xfa", "ena", h3)
            residue("a3", "a", f"{tag}_a3out", f"{tag}_b2vout")
    return lines


def body(vdd, units, code, thp_shift=0.0, thn_shift=0.0, max_step_ps=MAX_STEP_PS, first_h0=FIRST_H0_NS):
    """Deck body for a list of (kind, level) units run back to back."""
    if not units:
        raise ValueError("no units")
    with open(FIXTURE) as handle:
        fixture = handle.read()
    lines = [f".param code={code} thp_shift={thp_shift} thn_shift={thn_shift}", fixture]

    vin, p0, p9 = stimulus(vdd, units, first_h0)
    lines.append("vvin vin_s 0 pwl(" + " ".join(vin) + ")")
    lines.append("vp0 p0_s 0 pwl(" + " ".join(p0) + ")")
    lines.append("xp0 p0 p0_s vdd_s 0 sg13g2_buf_2")
    lines.append("vp9 p9_s 0 pwl(" + " ".join(p9) + ")")
    lines.append("xp9 p9 p9_s vdd_s 0 sg13g2_buf_2")
    lines.append(CORE)
    lines.append(NODESET.format("xcore"))

    _, stop = schedule(units, first_h0)
    lines += [OPTIONS, ".control", "set num_threads=1",
              "save v(xcore.outa) v(xcore.outb) v(xcore.vxa) v(xcore.vxb) v(hia) v(loa) v(hib) v(lob) "
              "v(xcore.xfa) v(xcore.xfb) v(xcore.ena) v(xcore.enb) v(xcore.rsta) v(xcore.rstb) v(vin)",
              f"tran {max_step_ps}p {ns(stop)} 0 {max_step_ps}p"]
    lines += measures(vdd, units, first_h0)
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def samples(log, units, vdd):
    """Rows of each kind from a run's log, checked against the units, with the decision of the
    mdac that formed each residue."""
    found = {}
    for name in ("a1", "b2", "a3"):
        rows = sim.values(log, f"residue_{name}")
        expected = [index for index, (kind, _) in enumerate(units) if name in SAMPLES[kind]]
        if [int(row.get("unit", -1)) for row in rows] != expected:
            raise sim.SimulationError(f"residue_{name}: {len(rows)} rows for units {expected}")
        for row in rows:
            row["kind"] = units[int(row["unit"])][0]
            row["decision"] = measure.decision(row["hi"], row["lo"], vdd)
        found[name] = rows
    return found


def runs(site, tag, jobs, timeout=3600, max_step_ps=MAX_STEP_PS, first_h0=FIRST_H0_NS):
    """jobs: list of (units, code, thp_shift, thn_shift); returns (job, samples) pairs."""
    decks = []
    for index, (units, code, thp, thn) in enumerate(jobs):
        folder = os.path.join(site["folder"], f"{tag}{index}")
        text = sim.deck(site, f"onez stage {tag}{index}",
                        body(site["vdd"], units, code, thp, thn, max_step_ps, first_h0))
        decks.append((folder, text))
    logs = sim.run_all(decks, timeout)
    return [(job, samples(log, job[0], site["vdd"])) for job, log in zip(jobs, logs)]


def errors(rows):
    return measure.residue_errors([(row["vin"], row["vout"], row["decision"]) for row in rows])


def trim_search(site, level=0.5, codes=(0, 8, 15), max_step_ps=MAX_STEP_PS):
    """Offset that the conversion sees (b after a and a after b) at one input for the given
    codes, run side by side, and the code nearest its zero crossing; one round of len(codes) runs."""
    offsets = {}
    jobs = [([("full", level)], code, 0.0, 0.0) for code in codes]
    for (_, code, _, _), found in runs(site, "trim", jobs, max_step_ps=max_step_ps):
        offsets[code] = measure.stage_offset_mv(errors(found["b2"] + found["a3"]))
    return measure.estimated_trim(offsets), offsets


def trim_estimate(site, level=0.5, max_step_ps=MAX_STEP_PS):
    """Offsets at the end codes only, and the code that their line crosses zero at."""
    return trim_search(site, level, (0, 15), max_step_ps)
