"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ["spice/onez_sadc.sp", "spice/onez_stage.sp", "spice/onez_core.sp", "spice/onez_adc.sp"]
# ONEZ_PROCESSES lowers it where several benches share the cores
MAX_PROCESSES = int(os.environ.get("ONEZ_PROCESSES", "4"))


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff hands to a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
    }


def spiceinit():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    models = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit}/libs.tech/ngspice/osdi/{model}.osdi" for model in models]
    return "\n".join(lines) + "\n"


def subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def instances(text):
    names = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 2:
            last = [word for word in words[1:] if "=" not in word]
            if last:
                names.add(last[-1].lower())
    return names


def kit_cells(names):
    """Definitions of the kit standard cells in names."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    with open(path) as handle:
        text = handle.read()
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*", text, re.M | re.S | re.I):
        if match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(0)
    missing = names - set(found)
    if missing:
        raise SimulationError("kit cells not found: " + ", ".join(sorted(missing)))
    return "\n".join(found[name] for name in sorted(found))


def deck(site, title, body, extra_files=()):
    """A whole deck: corner header, the cells under test, the levels above them and the bench body."""
    parts = []
    for path in [site["header"], site["netlist"]]:
        with open(path) as handle:
            parts.append(handle.read())
    for path in LEVELS + list(extra_files):
        full = path if os.path.isabs(path) else os.path.join(ROOT, path)
        with open(full) as handle:
            parts.append(handle.read())
    text = "\n".join(parts) + "\n" + body
    needed = {name for name in instances(text) if name.startswith("sg13g2_")} - subcircuits(text)
    if needed:
        text = text.replace(body, kit_cells(needed) + "\n" + body)
    return title + "\n" + text + "\n.end\n"


# ngspice's d_cosim prints the first when the co-simulator has other port counts than the instance,
# and Icarus the second when it cannot open its file; the logic then never runs (and ngspice has
# been seen to sleep with the co-simulator unopened and no count printed), so the run stops at once
COSIM_FAILURE = re.compile(r"mismatched XSPICE/co-simulator (input|output) counts: \d+/\d+"
                            r"|: Unable to open input file")


def run(folder, text, timeout, files=()):
    """Run one deck in folder, with (source, name) files copied beside it first."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    for source, name in files:
        shutil.copyfile(source, os.path.join(folder, name))
    # line-buffered, so that a co-simulator failure is seen when it is printed
    process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", "run.sp"], cwd=folder,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, expire)
    timer.start()
    lines, cosim_failure = [], []
    try:
        for line in process.stdout:
            lines.append(line)
            if COSIM_FAILURE.search(line):
                cosim_failure.append(line.strip())
                process.kill()
                break
        lines.append(process.stdout.read())
        process.wait()
    finally:
        timer.cancel()
        process.stdout.close()
    log = "".join(lines)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if cosim_failure:
        raise SimulationError(f"{folder}: the co-simulated logic did not load or has other port counts than "
                              f"its instance ({cosim_failure[0]}), so it never ran; the run was stopped")
    if expired.is_set():
        raise SimulationError(f"{folder}: ngspice ran past {timeout} s")
    failures = [line for line in log.splitlines()
                if re.search(r"\berror\b|timestep too small", line, re.I)]
    if process.returncode != 0 or failures:
        raise SimulationError(f"{folder}: ngspice failed: " + "; ".join(failures[:5] or [f"exit {process.returncode}"]))
    return log


def run_all(jobs, timeout, files=()):
    """Run (folder, deck) pairs, at most MAX_PROCESSES ngspice processes at a time; every one must pass."""
    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        futures = [pool.submit(run, folder, text, timeout, files) for folder, text in jobs]
        return [future.result() for future in futures]


def values(log, prefix):
    """Lines 'prefix key=value key=value ...' echoed by a deck, as a list of dicts."""
    rows = []
    for line in log.splitlines():
        if not line.startswith(prefix + " "):
            continue
        row = {}
        for field in line[len(prefix) + 1:].split():
            key, _, value = field.partition("=")
            try:
                row[key] = float(value)
            except ValueError as error:
                raise SimulationError(f"unparsed value in: {line}") from error
        rows.append(row)
    return rows


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def report(figures):
    """Figures as 'name = value' lines, the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
