# ==============================================================================
# test_leakage.py   written leakage against a settled transient
# ==============================================================================

from pathlib import Path

import pytest

from bidirpadwatch import jobs, spice
from bidirpadwatch.corners import CORNERS
from bidirpadwatch.kit import Kit
from bidirpadwatch.liberty.characterize import LEAK_STATES, leak_jobs, leakage
from bidirpadwatch.liberty.header import read_header
from test_second_simulation import PAD, folder, netlists, place  # noqa: F401  (module fixtures)

DECK = Path(__file__).parent / "cases" / "liberty" / "leakage_tran.sp"
SUPPLIES = ("vdd", "iovdd")

# slow leaks most, and at fast the c2p source carries most of the vdd figure
CORNER_NAMES = ("slow", "fast")

# Second-run settings
RAMP_START  = 1e-9          # s
RAMP        = 0.1e-9        # s
EARLY       = 100e-9        # s, averaging window from here
MIDDLE      = 150e-9        # s
STOP        = 200e-9        # s
STEP        = 10e-12        # s
MAX_STEP    = 0.5e-9        # s

# Limits
LEAK_SHARE   = 0.05
SETTLE_SHARE = 0.01         # between the two halves of the window


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module", params=CORNER_NAMES)
def corner(request):
    return CORNERS[request.param]


@pytest.fixture(scope="module")
def written(folder, netlists, corner):
    """Leakage by state and supply as extract writes it, in watts."""
    header = read_header(Kit().io_liberty(corner))
    runner = jobs.Runner(folder / "product" / corner.name, Kit().spiceinit, workers=1)
    results = runner.run(leak_jobs(PAD, corner, header, netlists[PAD.name, "full"]))
    return {when: {supply: power[supply] * header.power for supply in SUPPLIES}
            for when, power in leakage(results, PAD, corner, header)}


def run_transient(root, corner, when, level, net):
    """The deck of tests/cases/liberty in its own folder, c2p switched into the state."""
    name = Path(corner.name) / when.replace("!", "n").replace("&", "_")
    values = {"vdd": corner.vdd, "iovdd": corner.iovdd,
              "c2p_from": (1.0 - level) * corner.vdd, "c2p_to": level * corner.vdd,
              "ramp_start": RAMP_START, "ramp_end": RAMP_START + RAMP,
              "step": STEP, "stop": STOP, "max_step": MAX_STEP, "early": EARLY, "middle": MIDDLE}
    folder = place(root, name, DECK.name, values, net, corner, DECK.parent)
    spice.run_deck(folder)
    return spice.read_measures(folder / "deck.sp", folder / spice.MEASURES,
                               ("vdd_early", "vdd_late", "iovdd_early", "iovdd_late", "v_pad"))


@pytest.fixture(scope="module")
def settled(folder, netlists, corner):
    """Supply power averaged over the settled window, by state."""
    return {when: run_transient(folder / "leakage", corner, when, level, netlists[PAD.name, "full"])
            for when, level, _, _ in LEAK_STATES}


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

@pytest.mark.spice
@pytest.mark.parametrize("when, level", [(when, level) for when, _, _, level in LEAK_STATES])
def test_transient_settled(settled, corner, when, level):
    found = settled[when]
    assert abs(found["v_pad"] - level * corner.iovdd) <= 0.01 * corner.iovdd
    for supply in SUPPLIES:
        early, late = found[f"{supply}_early"], found[f"{supply}_late"]
        assert early == pytest.approx(late, rel=SETTLE_SHARE), supply


@pytest.mark.spice
@pytest.mark.parametrize("supply", SUPPLIES)
@pytest.mark.parametrize("when", [state[0] for state in LEAK_STATES])
def test_leakage_against_transient(written, settled, when, supply):
    assert written[when][supply] == pytest.approx(settled[when][f"{supply}_late"], rel=LEAK_SHARE)


@pytest.mark.spice
def test_leakage_figures_distinct(written, settled):
    # An exchanged state or supply must fail the comparison above, which holds only
    # while every pair of figures differs by more than its limit.
    keys = [(state[0], supply) for state in LEAK_STATES for supply in SUPPLIES]
    for key in keys:
        for other in keys:
            if other != key:
                reference = settled[other[0]][f"{other[1]}_late"]
                assert written[key[0]][key[1]] != pytest.approx(reference, rel=LEAK_SHARE), (key, other)
