# ==============================================================================
# test_report.py   corner spread against a hand calculation
# ==============================================================================

import pytest

from bidirpadwatch.corners import COLUMNS
from bidirpadwatch.pads import PADS
from bidirpadwatch.report import corner_spread, spread

PAD = PADS["sg13g2_IOPadOut16mA"]
COLUMNS_ALL = [COLUMNS["typ"], COLUMNS["min"], COLUMNS["max"]]


def models():
    half = {"typ": {"pullup": -10e-3, "pulldown": 12e-3},
            "min": {"pullup": -6e-3, "pulldown": 9e-3},
            "max": {"pullup": -15e-3, "pulldown": 18e-3}}
    ramp = {("rising", "typ"): {"dt": 400e-12}, ("falling", "typ"): {"dt": 500e-12},
            ("rising", "min"): {"dt": 600e-12}, ("falling", "min"): {"dt": 650e-12},
            ("rising", "max"): {"dt": 300e-12}, ("falling", "max"): {"dt": 450e-12}}
    return {PAD.name: {"half": half, "ramp": ramp}}


def test_spread_against_typ():
    rows = {(column, figure): (value, limit) for column, figure, value, limit in spread(models(), PAD, COLUMNS_ALL)}
    assert rows["min", "pullup current"] == (pytest.approx(-40.0), 10.0)
    assert rows["min", "pulldown current"] == (pytest.approx(-25.0), 10.0)
    assert rows["min", "rising ramp time"] == (pytest.approx(50.0), 25.0)
    assert rows["min", "falling ramp time"] == (pytest.approx(30.0), 25.0)
    assert rows["max", "pullup current"] == (pytest.approx(50.0), 10.0)
    assert rows["max", "pulldown current"] == (pytest.approx(50.0), 10.0)
    assert rows["max", "rising ramp time"] == (pytest.approx(-25.0), 25.0)
    assert rows["max", "falling ramp time"] == (pytest.approx(-10.0), 25.0)


def test_no_spread_without_other_columns():
    assert spread(models(), PAD, [COLUMNS["typ"]]) == []


# ------------------------------------------------------------------------------
# Inside the chapter's figures
# ------------------------------------------------------------------------------

def _inside(pullup_min, rising_min):
    """Verdict of the min column's pullup and rising ramp rows; values exact in binary."""
    data = models()
    data[PAD.name]["half"]["typ"]["pullup"] = -0.625
    data[PAD.name]["half"]["min"]["pullup"] = pullup_min
    data[PAD.name]["ramp"]["rising", "typ"]["dt"] = 0.25
    data[PAD.name]["ramp"]["rising", "min"]["dt"] = rising_min
    lines = corner_spread([PAD], COLUMNS_ALL, data)
    verdict = {}
    for line in lines:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == 6 and cells[1] == "min":
            verdict[cells[2]] = cells[5]
    return verdict["pullup current"], verdict["rising ramp time"]


@pytest.mark.parametrize("pullup, rising, expected", [
    (-0.6875,   0.3125,   ("yes", "yes")),     # +10% and +25%, at the limits
    (-0.5625,   0.1875,   ("yes", "yes")),     # -10% and -25%
    (-0.68751,  0.31251,  ("no", "no")),       # just past
    (-0.56249,  0.18749,  ("no", "no")),
])
def test_inside_at_the_limit(pullup, rising, expected):
    assert _inside(pullup, rising) == expected
