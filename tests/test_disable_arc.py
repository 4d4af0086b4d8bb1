# ==============================================================================
# test_disable_arc.py   disable delay and transition against a second run
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bidirpadwatch import jobs, netlist, spice
from bidirpadwatch.corners import CORNERS
from bidirpadwatch.kit import Kit
from bidirpadwatch.liberty import characterize as lib
from bidirpadwatch.liberty.header import read_header
from bidirpadwatch.measure import crossing
from bidirpadwatch.pads import PADS
from test_second_simulation import place

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PAD = PADS["sg13g2_IOPadTriOut16mA"]
CORNER = CORNERS["typ"]
SLEW = 0.33                     # library time units, a kit index point
WORKERS = 2

# Disable edges of README section 6: transition, driver on, c2p level, by delay
EDGES = {"delay_rise": ("slew_rise", "pulldown", 0.0),
         "delay_fall": ("slew_fall", "pullup",   1.0)}

# Second-run settings: a later edge and a coarser step than extraction uses
RAMP_START     = 1e-9           # s
STOP           = 6e-9           # s
STEP           = 2e-12          # s
MAX_STEP       = 4e-12          # s

# Limits
SHARE          = 0.02
FLOOR          = 2e-12          # s
# The two decks' figures differ by 0.05 ps at most at slew 0.33, and their
# centre errors between 0.33 and 0.64 by 0.035 ps (this module's printed
# figures, commit 471e3b6); a one-sided centre moves the error by 19 ps.
CENTRE_ERROR   = 0.3e-12        # s
FAULT_TIMEOUT  = 900            # s


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def header():
    return read_header(Kit().io_liberty(CORNER))


@pytest.fixture(scope="module")
def figures(tmp_path_factory, header):
    """figures(*slews): slew -> (product, second run), each by quantity; a slew runs once."""
    folder = tmp_path_factory.mktemp("disable")
    kit = Kit()
    net = netlist.build(kit, [PAD.name], folder / "netlists", variants=("full",))[PAD.name, "full"]
    runner = jobs.Runner(folder / "product", kit.spiceinit, workers=WORKERS)
    known = {}

    def second(slew, delay):
        _, state, level = EDGES[delay]
        edge = delay.split("_")[1]
        vdd, iovdd = header.voltage["vdd"], header.voltage["iovdd"]
        span = (header.thresholds["slew_upper_threshold_pct_fall"]
                - header.thresholds["slew_lower_threshold_pct_fall"]) / 100
        ramp = slew * header.time * header.derate / span
        values = {"pad": PAD.name, "ports": " ".join(PAD.ports), "c2p": level * vdd,
                  "vdd": vdd, "iovdd": iovdd,
                  "hold": header.thresholds[f"output_threshold_pct_{edge}"] / 100 * iovdd,
                  "ramp_start": RAMP_START, "ramp_end": RAMP_START + ramp,
                  "step": STEP, "stop": STOP, "max_step": MAX_STEP}
        run = place(folder / "second", f"{state}.s{slew:g}", "disable_wave.sp", values, net,
                    corner=CORNER)
        spice.run_deck(run)
        return second_figures(spice.read_table(run / "deck.sp", run / "wave.txt", 100), header)

    def simulate(*slews):
        wanted = [slew for slew in slews if slew not in known]
        found = {slew: lib.disable_jobs(PAD, CORNER, header, net, slew) for slew in wanted}
        results = runner.run([job for edges in found.values() for job in edges.values()])
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            waves = {(slew, delay): pool.submit(second, slew, delay)
                     for slew in wanted for delay in EDGES}
            for slew in wanted:
                reference = {}
                for delay, (transition, _, _) in EDGES.items():
                    reference[delay], reference[transition] = waves[slew, delay].result()
                known[slew] = (lib.disable_result(results, found[slew], header), reference)
        return {slew: known[slew] for slew in slews}

    return simulate


def second_figures(wave, header):
    """Delay from c2p_en's threshold to 10% of the driver's current, and the 90% to 10% fall."""
    time, enable, current = wave["time"], wave["v(c2p_en)"], wave["ipad"]
    vdd = header.voltage["vdd"]
    start = crossing(time, enable, header.thresholds["input_threshold_pct_fall"] / 100 * vdd, False)
    share = current / current[time < RAMP_START][-1]
    ninety = crossing(time, share, 0.9, False, after=start)
    ten = crossing(time, share, 0.1, False, after=start)
    return (ten - start) / header.time, (ten - ninety) / header.time


def run_on_faulty_copy(folder, fault, test):
    """pytest on one test of this module in a copy of the project with a fault patch applied."""
    copy = folder / "copy"
    skip = shutil.ignore_patterns("__pycache__", ".pytest_cache")
    for part in ("bidirpadwatch", "tests"):
        shutil.copytree(ROOT / part, copy / part, ignore=skip)
    shutil.copy(ROOT / "pyproject.toml", copy)
    subprocess.run(["patch", "-p1", "--forward", "-i", str(FAULTS / fault)], cwd=copy,
                   check=True, capture_output=True, text=True)

    # the copy leads the path, ahead of any installed bidirpadwatch
    path = [str(copy)] + ([os.environ["PYTHONPATH"]] if os.environ.get("PYTHONPATH") else [])
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(path))
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           f"tests/{Path(__file__).name}::{test}"],
                          cwd=copy, env=env, capture_output=True, text=True, timeout=FAULT_TIMEOUT)
    print(done.stdout[-4000:], done.stderr[-2000:])
    return done.stdout


def summary(output):
    return output.strip().splitlines()[-1]


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

def within(product, second, header):
    return abs(product - second) <= max(SHARE * abs(second), FLOOR / header.time)


def worst_errors(grid, centres):
    """Largest miss of the line between neighbouring grid values at their centre, by quantity."""
    return {name: max(abs((left[name] + right[name]) / 2 - centre[name])
                      for left, right, centre in zip(grid, grid[1:], centres))
            for name in lib.QUANTITIES}


def error_agrees(reported, second, header):
    return abs(reported - second) <= CENTRE_ERROR / header.time


def picoseconds(value, header):
    return value * header.time * 1e12


# ------------------------------------------------------------------------------
# Second run
# ------------------------------------------------------------------------------

@pytest.mark.spice
@pytest.mark.parametrize("delay", list(EDGES))
def test_disable_figures_match_second_run(figures, header, delay):
    transition = EDGES[delay][0]
    product, second = figures(SLEW)[SLEW]
    for name in (delay, transition):
        print(f"{PAD.name} typ slew {SLEW:g}: {lib.TABLES[name]} {product[name]:.5f} "
              f"against {second[name]:.5f}")
        assert within(product[name], second[name], header), \
            f"{lib.TABLES[name]}: product {product[name]:.5f}, second run {second[name]:.5f}"


@pytest.mark.spice
def test_reported_centre_error_matches_second_run(figures, header):
    slews, _ = header.index(PAD.name, related="c2p_en", timing_type="three_state_disable")
    grid = slews[slews.index(SLEW):][:2]
    centre = lib._mid(grid, 0)
    found = figures(*grid, centre)

    arcs = lib.Arcs(list(grid), [None], points={(slew, None): found[slew][0] for slew in grid},
                    centres={(centre, None): found[centre][0]})
    _, reported = lib.centre_misses(arcs, header, "disable")
    second = worst_errors([found[slew][1] for slew in grid], [found[centre][1]])

    for name in lib.QUANTITIES:
        error, limit, _ = reported[name]
        print(f"{lib.TABLES[name]} slew {grid[0]:g} to {grid[1]:g}: reported "
              f"{picoseconds(error, header):.3f} ps ({error / (limit / lib.SHARE):.2%} of the bound), "
              f"second run {picoseconds(second[name], header):.3f} ps")
    for name in lib.QUANTITIES:
        assert error_agrees(reported[name][0], second[name], header), \
            (f"{lib.TABLES[name]}: reported centre error {picoseconds(reported[name][0], header):.2f} ps, "
             f"second run {picoseconds(second[name], header):.2f} ps")


# ------------------------------------------------------------------------------
# Limits and worst
# ------------------------------------------------------------------------------

def test_centre_error_limit(header):
    limit = CENTRE_ERROR / header.time
    assert error_agrees(1.5e-3 + 0.99 * limit, 1.5e-3, header)
    assert not error_agrees(1.5e-3 + 1.01 * limit, 1.5e-3, header)
    assert not error_agrees(1.5e-3, 1.5e-3 + 1.01 * limit, header)


@pytest.mark.parametrize("misses", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_worst_is_the_larger_miss(header, misses):
    slews = [0.1, 0.2, 0.4]
    flat = {name: 1.0 for name in lib.QUANTITIES}
    centres = [{name: 1.0 + miss for name in lib.QUANTITIES} for miss in misses]
    larger = max(misses)
    assert worst_errors([flat] * 3, centres) == pytest.approx({name: larger for name in lib.QUANTITIES})

    arcs = lib.Arcs(slews, [None], points={(slew, None): flat for slew in slews},
                    centres={(lib._mid(slews, i), None): centre for i, centre in enumerate(centres)})
    _, reported = lib.centre_misses(arcs, header, "disable")
    for name in lib.QUANTITIES:
        assert reported[name][0] == pytest.approx(larger)
        assert reported[name][2] == (lib._mid(slews, misses.index(larger)), None)


# ------------------------------------------------------------------------------
# Planted faults on a copy
# ------------------------------------------------------------------------------

@pytest.mark.spice
def test_exchanged_edges_fail_the_comparison(tmp_path):
    output = run_on_faulty_copy(tmp_path, "disable_edges_exchanged.patch",
                                "test_disable_figures_match_second_run")
    assert re.match(r"2 failed in ", summary(output)), summary(output)
    assert "cell_rise: product" in output and "cell_fall: product" in output


@pytest.mark.spice
def test_one_sided_centre_fails_the_comparison(tmp_path):
    output = run_on_faulty_copy(tmp_path, "disable_centre_one_side.patch",
                                "test_reported_centre_error_matches_second_run")
    assert re.match(r"1 failed in ", summary(output)), summary(output)
    assert "reported centre error" in output
