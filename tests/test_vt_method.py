# ==============================================================================
# test_vt_method.py   V-T waveforms, ramp and C_comp on synthetic runs
# ==============================================================================

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bidirpadwatch.corners import COLUMNS
from bidirpadwatch.errors import MeasureError
from bidirpadwatch.ibis import method
from bidirpadwatch.ibis.method import (EDGES, FIXTURES, RAMP_START, VT_STEP, VT_STOP, _waveform,
                                       cap_jobs, ccomp, ramp, vt_jobs, vt_tables)
from bidirpadwatch.measure import crossing
from bidirpadwatch.pads import PADS

PAD = PADS["sg13g2_IOPadOut16mA"]
ALL = [COLUMNS["typ"], COLUMNS["min"], COLUMNS["max"]]
NETLISTS = {(PAD.name, variant): Path(variant) for variant in ("full", "stage_off", "no_esd")}
WINDOW = RAMP_START + VT_STOP

# Core ramps, pad delays and pad edges, unequal in every column and every waveform
CORE_RAMP = {"typ": 60e-12, "min": 100e-12, "max": 140e-12}
DELAY = {"typ": 1.2e-9, "min": 1.7e-9, "max": 0.9e-9}
EDGE_TIME = {("rising", "iovss"):  0.40e-9, ("rising", "iovdd"):  0.55e-9,
             ("falling", "iovss"): 0.65e-9, ("falling", "iovdd"): 0.30e-9}
SPEED = {"typ": 1.0, "min": 1.35, "max": 0.8}
HIGH = {"typ": 0.72, "min": 0.66, "max": 0.76}      # of iovdd, driving into the fixture


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def levels(edge, fixture, column):
    high = HIGH[column.name] * column.iovdd
    low = (1.0 - HIGH[column.name]) * column.iovdd
    low, high = (0.0, high) if fixture == "iovss" else (low, column.iovdd)
    return (low, high) if edge == "rising" else (high, low)


def timing(edge, fixture, column):
    """Pad delay after time zero and linear edge time."""
    return DELAY[column.name], EDGE_TIME[edge, fixture] * SPEED[column.name]


def zero_of(column):
    return RAMP_START + CORE_RAMP[column.name] / 2


def wave(edge, fixture, column, delay=None, edge_time=None, swing=None, bump=0.0):
    time = np.arange(0.0, WINDOW + VT_STEP / 2, VT_STEP)
    first, last = EDGES[edge]
    core = np.interp(time, [RAMP_START, RAMP_START + CORE_RAMP[column.name]],
                     [first * column.vdd, last * column.vdd])
    start, final = levels(edge, fixture, column)
    if swing is not None:
        final = start + swing
    own_delay, own_edge = timing(edge, fixture, column)
    delay = own_delay if delay is None else delay
    edge_time = own_edge if edge_time is None else edge_time
    pad = start + (final - start) * np.clip((time - zero_of(column) - delay) / edge_time, 0.0, 1.0)
    # short glitch well before the core edge
    pad = pad + bump * (final - start) * ((time > 0.04e-9) & (time < 0.07e-9))
    return {"time": time, "v(c2p)": core, "v(pad)": pad}


def wave_results(columns, **changes):
    """changes: job name -> keyword arguments of wave() for that one run."""
    by_name = {c.name: c for c in columns}
    results = {}
    for job in vt_jobs(PAD, columns, NETLISTS):
        _, _, edge, fixture, column = job.name.split(".")
        assert job.values["v_fixture"] == (0.0 if fixture == "iovss" else by_name[column].iovdd)
        table = wave(edge, fixture, by_name[column], **changes.get(job.name, {}))
        results[job.name] = SimpleNamespace(tables={"wave.txt": table})
    return results


def name(edge, fixture, column):
    return f"{PAD.short}.vt.{edge}.{fixture}.{column}"


@pytest.fixture(scope="module")
def built():
    return vt_tables(wave_results(ALL), PAD, ALL, limit=1000)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_every_waveform_present(built):
    tables, details = built
    assert sorted(tables) == sorted((e, f) for e in EDGES for f in FIXTURES)
    for key, table in tables.items():
        assert sorted(table.values) == ["max", "min", "typ"]
        assert sorted(details[key]) == ["max", "min", "typ"]


def test_time_zero_at_core_crossing(built):
    tables, _ = built
    for (edge, fixture), table in tables.items():
        assert table.x[0] == 0.0 and table.dense_x[0] == 0.0
        for column in ALL:
            start, final = levels(edge, fixture, column)
            delay, edge_time = timing(edge, fixture, column)
            middle = crossing(table.dense_x, table.dense[column.name], (start + final) / 2, final > start)
            assert middle == pytest.approx(delay + edge_time / 2, abs=1e-15), (edge, fixture, column.name)


def test_first_and_last_points_are_dc_levels(built):
    tables, details = built
    for (edge, fixture), table in tables.items():
        for column in ALL:
            pad = wave(edge, fixture, column)["v(pad)"]
            start, final = levels(edge, fixture, column)
            assert (pad[0], pad[-1]) == pytest.approx((start, final), abs=1e-12)
            for values in (table.values[column.name], table.dense[column.name]):
                assert values[0] == pad[0] and values[-1] == pad[-1]
            assert details[edge, fixture][column.name]["start"] == pad[0]
            assert details[edge, fixture][column.name]["final"] == pad[-1]


def test_written_rows_follow_the_edge(built):
    tables, _ = built
    for (edge, fixture), table in tables.items():
        for column in ALL:
            start, final = levels(edge, fixture, column)
            estimate = np.interp(table.dense_x, table.x, table.values[column.name])
            assert np.max(np.abs(estimate - table.dense[column.name])) <= 0.02 * abs(final - start)


@pytest.mark.parametrize("slowest", ["typ", "max"])
def test_time_column_covers_the_slowest_column(slowest):
    # one column settles late, first in the list or last
    job = name("rising", "iovdd", slowest)
    results = wave_results(ALL, **{job: dict(delay=3.0e-9, edge_time=2.5e-9)})
    tables, details = vt_tables(results, PAD, ALL, limit=1000)
    table = tables["rising", "iovdd"]
    settle = {c: details["rising", "iovdd"][c]["settle"] for c in ("typ", "min", "max")}
    assert max(settle, key=settle.get) == slowest
    assert settle[slowest] == pytest.approx(5.5e-9, abs=2 * VT_STEP)
    assert table.dense_x[-1] >= settle[slowest]
    start, final = levels("rising", "iovdd", COLUMNS[slowest])
    assert abs(table.dense[slowest][-2] - final) <= 1e-3 * abs(final - start)


# ------------------------------------------------------------------------------
# Rejected waveforms
# ------------------------------------------------------------------------------

def test_settles_just_inside_the_quiet_window():
    column = COLUMNS["min"]
    quiet = WINDOW - method.VT_QUIET * WINDOW
    delay = 1.0e-9
    edge_time = quiet - 0.03e-9 - zero_of(column) - delay
    job = name("falling", "iovdd", "min")
    results = wave_results(ALL, **{job: dict(delay=delay, edge_time=edge_time)})
    _waveform(results, PAD, "falling", "iovdd", column)


def test_unsettled_waveform_fails():
    column = COLUMNS["min"]
    quiet = WINDOW - method.VT_QUIET * WINDOW
    delay = 1.0e-9
    edge_time = quiet + 0.03e-9 - zero_of(column) - delay
    job = name("falling", "iovdd", "min")
    results = wave_results(ALL, **{job: dict(delay=delay, edge_time=edge_time)})
    with pytest.raises(MeasureError, match=f"{job}: pad has not settled"):
        vt_tables(results, PAD, ALL, limit=1000)


@pytest.mark.parametrize("bump, fails", [(0.021, True), (-0.021, True), (0.019, False), (-0.019, False)])
def test_pad_moving_before_time_zero(bump, fails):
    column = COLUMNS["max"]
    job = name("rising", "iovss", "max")
    results = wave_results(ALL, **{job: dict(bump=bump)})
    if fails:
        with pytest.raises(MeasureError, match=f"{job}: pad moved before"):
            vt_tables(results, PAD, ALL, limit=1000)
    else:
        _waveform(results, PAD, "rising", "iovss", column)


def test_early_edge_fails():
    job = name("rising", "iovdd", "typ")
    results = wave_results(ALL, **{job: dict(delay=-0.02e-9)})
    with pytest.raises(MeasureError, match="pad moved before"):
        vt_tables(results, PAD, ALL, limit=1000)


# sg13g2_IOPadOut4mA in the min column swings 4.1% of iovdd into 50 ohm to iovss
# (wave.txt of job Out4mA.vt.rising.iovss.min, CI run of commit 8bc8e24), so the
# smallest edge accepted is VT_LEAST_SWING (1% of iovdd)
@pytest.mark.parametrize("share, fails", [
    ( 0.049, False),
    (-0.049, False),
    ( 0.011, False),
    (-0.011, False),
    ( 0.01, False),
    (-0.01, False),
    ( 0.00999, True),
    (-0.00999, True),
    ( 0.009, True),
    (-0.009, True),
    ( 0.051, False),
    (-0.051, False),
])
def test_least_swing(share, fails):
    column = COLUMNS["typ"]
    job = name("rising", "iovss", "typ")
    results = wave_results(ALL, **{job: dict(swing=share * column.iovdd)})
    volts = results[job].tables["wave.txt"]["v(pad)"]
    if abs(share) == method.VT_LEAST_SWING:
        assert abs(volts[-1] - volts[0]) == method.VT_LEAST_SWING * column.iovdd
    if fails:
        with pytest.raises(MeasureError, match=f"{job}: pad swing .* too small"):
            _waveform(results, PAD, "rising", "iovss", column)
    else:
        _waveform(results, PAD, "rising", "iovss", column)


# ------------------------------------------------------------------------------
# Resampling tolerance
# ------------------------------------------------------------------------------

def _edge(swing, start=0.0):
    """A smooth edge on 2 ps steps whose rows the tolerance sets."""
    grid = np.arange(0.0, 2e-9, VT_STEP)
    return grid, start + swing * (1.0 - np.exp(-grid / 0.3e-9)) * (1.0 - np.exp(-grid / 0.05e-9))


def _rows_needed(grid, curves, share):
    least = min(abs(v[-1] - v[0]) for v in curves.values())
    return len(method.place_rows(grid, list(curves.values()), lambda y: share * least, 10 ** 6))


def _worst_share(grid, curves, rows):
    worst = 0.0
    for values in curves.values():
        line = np.interp(grid, grid[rows], values[rows])
        worst = max(worst, np.max(np.abs(line - values)) / abs(values[-1] - values[0]))
    return worst


def test_resample_keeps_the_nominal_tolerance_when_rows_allow():
    grid, values = _edge(2.0)
    curves = {"typ": values}
    needed = _rows_needed(grid, curves, method.VT_TOLERANCE)
    rows, share = method.resample(grid, curves, needed)
    assert share == method.VT_TOLERANCE
    assert len(rows) == needed


def test_resample_one_row_short_widens_one_step():
    grid, values = _edge(2.0)
    curves = {"typ": values}
    needed = _rows_needed(grid, curves, method.VT_TOLERANCE)
    assert _rows_needed(grid, curves, method.VT_TOLERANCE * method.VT_WIDEN) < needed
    rows, share = method.resample(grid, curves, needed - 1)
    assert share == pytest.approx(method.VT_TOLERANCE * method.VT_WIDEN)
    assert _worst_share(grid, curves, rows) <= share


def test_resample_fails_past_the_widest_tolerance():
    grid, values = _edge(2.0)
    curves = {"typ": values}
    widest = method.VT_TOLERANCE * method.VT_WIDEN ** method.VT_WIDENINGS
    needed = _rows_needed(grid, curves, widest)
    rows, share = method.resample(grid, curves, needed)
    assert share == pytest.approx(widest)
    with pytest.raises(MeasureError, match=f"more than {needed - 1} points even within 0.854%"):
        method.resample(grid, curves, needed - 1)


@pytest.mark.parametrize("first, second", [(2.0, 0.5), (0.5, 2.0)])
def test_resample_tolerance_follows_the_least_swing(monkeypatch, first, second):
    grid, one = _edge(first)
    _, other = _edge(second, start=0.3)
    seen = []

    def record(x, curves, tolerance, limit, required=()):
        seen.append(tolerance(None))
        return [0, len(x) - 1]
    monkeypatch.setattr(method, "place_rows", record)
    method.resample(grid, {"typ": one, "min": other}, 1000)
    least = min(abs(one[-1] - one[0]), abs(other[-1] - other[0]))
    assert least < 0.5 * max(abs(one[-1] - one[0]), abs(other[-1] - other[0]))
    assert seen == [pytest.approx(method.VT_TOLERANCE * least)]


def test_written_tables_carry_their_tolerance(built):
    tables, _ = built
    assert all(table.tolerance == method.VT_TOLERANCE for table in tables.values())


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edge, fixture", [("rising", "iovss"), ("falling", "iovdd")])
def test_ramp_on_linear_edges(built, edge, fixture):
    tables, _ = built
    out = ramp(tables, ALL)
    for column in ALL:
        start, final = levels(edge, fixture, column)
        delay, edge_time = timing(edge, fixture, column)
        swing = abs(final - start)
        t20 = delay + 0.2 * edge_time
        t80 = delay + 0.8 * edge_time
        item = out[edge, column.name]
        assert item["fixture"] == fixture
        assert item["dv"] == pytest.approx(0.6 * swing, rel=1e-12)
        assert item["dt"] == pytest.approx(t80 - t20, rel=1e-6)
        assert item["dv"] / item["dt"] == pytest.approx(0.6 * swing / (t80 - t20), rel=1e-6)


def test_ramp_keys():
    assert sorted(ramp(vt_tables(wave_results(ALL[:2]), PAD, ALL[:2], limit=1000)[0], ALL[:2])) == [
        ("falling", "min"), ("falling", "typ"), ("rising", "min"), ("rising", "typ")]


# ------------------------------------------------------------------------------
# C_comp
# ------------------------------------------------------------------------------

CAPACITANCE = {"typ": (3.1e-13, 3.4e-13, 3.9e-13), "min": (2.8e-13, 3.0e-13, 3.3e-13),
               "max": (3.5e-13, 3.8e-13, 4.4e-13)}


def cap_results(changed=None):
    results = {}
    jobs = cap_jobs(PAD, ALL, NETLISTS)
    assert len(jobs) == 9
    for job in jobs:
        column, index = job.name.split(".")[-1], jobs.index(job) % 3
        value = CAPACITANCE[column][index]
        if changed and job.name == changed[0]:
            value = changed[1]
        results[job.name] = SimpleNamespace(measures={"cpad": value})
    return results


def test_ccomp_mean():
    out = ccomp(cap_results(), PAD, ALL)
    for column in ALL:
        assert out[column.name]["mean"] == pytest.approx(np.mean(CAPACITANCE[column.name]), rel=1e-12)
        assert out[column.name]["points"] == list(CAPACITANCE[column.name])


@pytest.mark.parametrize("value", [0.0, -2e-13])
@pytest.mark.parametrize("job", [f"{PAD.short}.cap.10.typ", f"{PAD.short}.cap.90.max"])
def test_ccomp_rejects_non_positive(job, value):
    with pytest.raises(MeasureError, match="non-positive pad capacitance"):
        ccomp(cap_results((job, value)), PAD, ALL)
