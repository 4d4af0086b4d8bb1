#!/usr/bin/env python3
# ==============================================================================
# cache_bench.py   cold and warm extract of one pad, pool efficiency
# ==============================================================================
# Not a test: it takes several minutes. Run from the project root:
#   python3 bench/cache_bench.py [--pad sg13g2_IOPadOut16mA] [--jobs 2]

import argparse
import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

WARM_TARGET = 0.02
EFFICIENCY_TARGET = 0.9


def extract(pad, corners, out, workers, cache):
    env = dict(os.environ, BIDIRPADWATCH_CACHE=str(cache))
    begin = time.perf_counter()
    subprocess.run(["bidirpadwatch", "extract", "--pad", pad, "--corners", corners, "--out", str(out),
                    "--jobs", str(workers)], env=env, check=True, stdout=subprocess.DEVNULL)
    wall = time.perf_counter() - begin
    return wall, json.loads((out / "manifest.json").read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pad", default="sg13g2_IOPadOut16mA")
    parser.add_argument("--corners", default="typ,slow,fast")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="bidirpadwatch-bench.") as folder:
        folder = Path(folder)
        cold_wall, cold = extract(args.pad, args.corners, folder / "cold", args.jobs, folder / "cache")
        warm_wall, warm = extract(args.pad, args.corners, folder / "warm", args.jobs, folder / "cache")

    efficiency = cold["ngspice_cpu_seconds"] / (cold_wall * args.jobs)
    ratio = warm_wall / cold_wall
    rows = [
        ("pad, corners, workers", f"{args.pad}, {args.corners}, {args.jobs}"),
        ("cold wall time", f"{cold_wall:.1f} s"),
        ("warm wall time", f"{warm_wall:.2f} s ({ratio:.2%} of cold, target below {WARM_TARGET:.0%})"),
        ("jobs run cold", f"{cold['ran']} of {cold['ran'] + cold['cache']['jobs_served']}"),
        ("jobs run warm", f"{warm['ran']} of {warm['ran'] + warm['cache']['jobs_served']}"),
        ("ngspice CPU seconds cold", f"{cold['ngspice_cpu_seconds']:.1f} s"),
        ("pool efficiency", f"{efficiency:.3f} (target at least {EFFICIENCY_TARGET})"),
    ]
    for name, value in rows:
        print(f"{name:<26} {value}")
    met = ratio < WARM_TARGET and efficiency >= EFFICIENCY_TARGET and warm["ran"] == 0
    print("targets:", "met" if met else "NOT met")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
