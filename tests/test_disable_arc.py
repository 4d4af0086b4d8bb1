# ==============================================================================
# test_disable_arc.py   disable delay and transition against a second run
# ==============================================================================

import numpy as np
import pytest

from bidirpadwatch import jobs, netlist, spice
from bidirpadwatch.corners import CORNERS
from bidirpadwatch.kit import Kit
from bidirpadwatch.liberty import characterize as lib
from bidirpadwatch.liberty.header import read_header
from bidirpadwatch.measure import crossing
from bidirpadwatch.pads import PADS
from test_second_simulation import place

PAD = PADS["sg13g2_IOPadTriOut16mA"]
CORNER = CORNERS["typ"]
SLEW = 0.33                     # library time units, a kit index point

# Second-run settings: a later edge and a coarser step than extraction uses
RAMP_START = 1e-9               # s
STOP = 6e-9                     # s
STEP = 2e-12                    # s
MAX_STEP = 4e-12                # s

# Limits
SHARE = 0.02
FLOOR = 2e-12                   # s


@pytest.fixture(scope="module")
def header():
    return read_header(Kit().io_liberty(CORNER))


@pytest.fixture(scope="module")
def runs(tmp_path_factory, header):
    """The product's disable figures and the second run's waveforms, by edge."""
    folder = tmp_path_factory.mktemp("disable")
    kit = Kit()
    paths = netlist.build(kit, [PAD.name], folder / "netlists", variants=("full",))
    found = lib.disable_jobs(PAD, CORNER, header, paths[PAD.name, "full"], SLEW)
    results = jobs.Runner(folder / "product", kit.spiceinit, workers=2).run(list(found.values()))
    product = lib.disable_result(results, found, header)

    vdd, iovdd = header.voltage["vdd"], header.voltage["iovdd"]
    span = (header.thresholds["slew_upper_threshold_pct_fall"]
            - header.thresholds["slew_lower_threshold_pct_fall"]) / 100
    ramp = SLEW * header.time * header.derate / span
    waves = {}
    for (delay, _), (state, level) in lib.DISABLE_EDGES.items():
        edge = "rise" if delay == "delay_rise" else "fall"
        values = {"pad": PAD.name, "ports": " ".join(PAD.ports), "c2p": level * vdd,
                  "vdd": vdd, "iovdd": iovdd,
                  "hold": header.thresholds[f"output_threshold_pct_{edge}"] / 100 * iovdd,
                  "ramp_start": RAMP_START, "ramp_end": RAMP_START + ramp,
                  "step": STEP, "stop": STOP, "max_step": MAX_STEP}
        run = place(folder / "second", state, "disable_wave.sp", values, paths[PAD.name, "full"],
                    corner=CORNER)
        spice.run_deck(run)
        waves[delay] = spice.read_table(run / "deck.sp", run / "wave.txt", 100)
    return product, waves, header


def second_figures(wave, header):
    """Delay from c2p_en's threshold to 10% of the driver's current, and the 90% to 10% fall."""
    time, enable, current = wave["time"], wave["v(c2p_en)"], wave["ipad"]
    vdd = header.voltage["vdd"]
    start = crossing(time, enable, header.thresholds["input_threshold_pct_fall"] / 100 * vdd, False)
    share = current / current[time < RAMP_START][-1]
    ninety = crossing(time, share, lib.DISABLE_FROM, False, after=start)
    ten = crossing(time, share, lib.DISABLE_LEFT, False, after=start)
    return (ten - start) / header.time, (ten - ninety) / header.time


def within(product, second, header):
    return abs(product - second) <= max(SHARE * abs(second), FLOOR / header.time)


@pytest.mark.spice
@pytest.mark.parametrize("delay, transition", list(lib.DISABLE_EDGES))
def test_disable_figures_match_second_run(runs, delay, transition):
    product, waves, header = runs
    second_delay, second_transition = second_figures(waves[delay], header)
    print(f"{PAD.name} typ slew {SLEW:g}: {lib.TABLES[delay]} {product[delay]:.4f} against "
          f"{second_delay:.4f}, {lib.TABLES[transition]} {product[transition]:.4f} against "
          f"{second_transition:.4f}")
    assert within(product[delay], second_delay, header)
    assert within(product[transition], second_transition, header)


@pytest.mark.spice
def test_second_run_tells_the_edges_apart(runs):
    """The two edges differ by more than the tolerance, so a swapped pair would fail above."""
    _, waves, header = runs
    rise = second_figures(waves["delay_rise"], header)
    fall = second_figures(waves["delay_fall"], header)
    for a, b in zip(rise, fall):
        assert not within(a, b, header)
        assert not within(2 * a, a, header)
