#!/usr/bin/env python3
"""Repeat a signoff mismatch run with mismatch left in some cells only.

Takes one sample folder of `signoff sim ... --samples N` (its run.sp and cells.spice), writes
`mm_ok=0` on every kit device of every other subcircuit, and runs the seeds again. The kit draws
its mismatch whether or not mm_ok is set, so each seed keeps the draws of the cells that are left.

    python3 scripts/mismatch_only.py SAMPLE_FOLDER OUT_FOLDER onez_zcd,onez_zcd_thr --seeds 20 -j 3
"""

import argparse
import os
import re
import shutil
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor

DEVICE = re.compile(r"\s(sg13_lv_nmos|sg13_lv_pmos|rppd|rhigh|cap_cmim)(\s|$)")
FIGURE = re.compile(r"^(\w+_mv) = (\S+)", re.M)
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


def keep_only(text, cells):
    lines, current = [], None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif words and words[0].lower() == ".ends":
            current = None
        elif (words and current is not None and current not in cells and words[0].lower().startswith("x")
              and DEVICE.search(line)):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines)


def run(sample, out, cells_text, seed):
    folder = os.path.join(out, f"seed{seed}")
    os.makedirs(folder, exist_ok=True)
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        handle.writelines(f"osdi '{osdi}/{name}.osdi'\n" for name in OSDI)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells_text)
    with open(os.path.join(sample, "run.sp")) as handle:
        deck = re.sub(r"^\.option seed=\d+", f".option seed={seed}", handle.read(), flags=re.M)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True).stdout
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    return {name: float(value) for name, value in FIGURE.findall(log)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sample")
    parser.add_argument("out")
    parser.add_argument("cells", help="comma-separated subcircuits that keep their mismatch")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("-j", type=int, default=3)
    args = parser.parse_args()

    with open(os.path.join(args.sample, "cells.spice")) as handle:
        cells_text = keep_only(handle.read(), set(args.cells.split(",")))
    os.makedirs(args.out, exist_ok=True)
    shutil.copy(os.path.join(args.sample, "run.sp"), os.path.join(args.out, "sample_run.sp"))

    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(lambda seed: run(args.sample, args.out, cells_text, seed),
                                range(1, args.seeds + 1)))
    failed = [seed for seed, figures in enumerate(results, 1) if not figures]
    if failed:
        raise SystemExit(f"no figures from seeds {failed}")
    for name in results[0]:
        values = [figures[name] for figures in results]
        print(f"{name}: sigma {statistics.stdev(values):.2f} mean {statistics.mean(values):+.2f} "
              f"over {len(values)} seeds")


if __name__ == "__main__":
    main()
