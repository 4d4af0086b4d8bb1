# ==============================================================================
# test_extract.py   edge windows, grid rounds, omissions and the run folder
# ==============================================================================

import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from bidirpadwatch import extract
from bidirpadwatch.cli import main
from bidirpadwatch.corners import CORNERS
from bidirpadwatch.errors import SimulationError
from bidirpadwatch.kit import Kit
from bidirpadwatch.liberty import characterize as lib
from bidirpadwatch.pads import PADS

PAD = PADS["sg13g2_IOPadOut4mA"]
CORNER = CORNERS["slow"]
THRESHOLDS = {f"{kind}_threshold_pct_{edge}": value
              for kind, value in (("input", 50), ("output", 50)) for edge in ("rise", "fall")}
THRESHOLDS.update({f"slew_{side}_threshold_pct_{edge}": value
                   for side, value in (("lower", 10), ("upper", 90)) for edge in ("rise", "fall")})
HEADER = SimpleNamespace(time=1e-9, capacitance=1e-12, power=1e-12, derate=1.0, thresholds=THRESHOLDS,
                         voltage={"vdd": 1.08, "iovdd": 3.0, "vss": 0.0, "iovss": 0.0})


# ------------------------------------------------------------------------------
# Edge window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall, span", [
    ((1.0, 0.5), (0.9, 0.4), 1.5),      # rise slower
    ((0.9, 0.4), (1.0, 0.5), 1.5),      # fall slower
    ((0.3, 1.4), (1.2, 0.2), 1.7),      # slower by its slew
])
def test_edge_span_takes_the_slower_edge(rise, fall, span):
    values = {"delay_rise": rise[0], "slew_rise": rise[1], "delay_fall": fall[0], "slew_fall": fall[1]}
    assert extract.edge_span(values, HEADER) == pytest.approx(span * 1e-9, rel=1e-12)


@pytest.mark.parametrize("load, span", [(0.1, 2e-9), (10.0, 8e-9), (5.05, 5e-9), (2.575, 3.5e-9)])
def test_edge_window_between_the_probes(load, span):
    assert extract.edge_window((0.1, 10.0, 2e-9, 8e-9), load) == pytest.approx(
        lib.SETTLE_MARGIN * span, rel=1e-12)


def test_edge_window_never_below_the_first_probe():
    # a span that shrinks with load keeps the first probe's span
    assert extract.edge_window((0.1, 10.0, 6e-9, 4e-9), 10.0) == pytest.approx(lib.SETTLE_MARGIN * 6e-9)


@pytest.mark.parametrize("order", [("delay_rise", "slew_fall"), ("slew_fall", "delay_rise")])
def test_worst_miss_by_share_of_the_bound(order):
    # the larger error in seconds is the smaller share of its bound
    worst = {order[0]: (3e-3, 10e-3, (0.1, 1.0)), order[1]: (2e-3, 4e-3, (0.5, 2.0))}
    table, error, bound, point = extract.worst_miss(worst)
    assert table == lib.TABLES[order[1]]
    assert (error, point) == (2e-3, (0.5, 2.0))
    assert bound == pytest.approx(4e-3 / lib.SHARE)


# ------------------------------------------------------------------------------
# Grid rounds with a synthetic pad
# ------------------------------------------------------------------------------

def bilinear_delay(slew, load):
    return 0.5 + 0.2 * slew + 0.8 * load + 0.05 * slew * load


def curved_delay(slew, load):
    # bends in load, so the coarse grid misses at its centres and refinement mends it
    return 0.5 + 0.2 * slew + 0.3 * load ** 2


def kinked_delay(slew, load):
    # a step no refinement of the load axis can follow
    return 0.5 + 0.2 * slew + (2.0 if load > 1.3 else 0.0)


def curved_disable(slew):
    return 0.3 + 0.4 * slew ** 2


def kinked_disable(slew):
    return 0.3 + (0.5 if slew > 0.13 else 0.0)


class Bench:
    """Runs nothing: every job returns the measures of a delay function of slew and load.

    Disable runs take their delay from a function of slew alone. The pullup
    gives the fall edge a larger delay and its own offset, so a swapped pair of
    edges or a worst tied between them would show.
    """

    def __init__(self, delay, disable=curved_disable):
        self.delay = delay
        self.disable = disable
        self.batches = []

    def measures(self, job):
        slew = job.values["slew"] / HEADER.time
        if job.deck == "disable_arc.sp":
            pulldown = job.values["state"] == "pulldown"
            delay = self.disable(slew) if pulldown else 1.2 * self.disable(slew) + 0.1
            current = 1e-2 if pulldown else -1.4e-2
            return {"i_on": current, "delay": delay * HEADER.time, "fade": (0.05 + 0.01 * slew) * HEADER.time,
                    "i_end": 1e-3 * current}
        load = job.values["load"] / HEADER.capacitance
        delay = self.delay(slew, load) * HEADER.time
        slew_out = (0.3 + 0.6 * load + 0.01 * slew) * HEADER.time
        measures = {"delay_rise": delay, "slew_rise": slew_out, "delay_fall": 1.1 * delay,
                    "slew_fall": 0.9 * slew_out, "settled_high": 3.0, "settled_low": 0.0}
        if job.deck == "enable_arc.sp":
            measures.update(start_low=0.0, start_high=3.0)
        return measures

    def run(self, jobs):
        self.batches.append([job.name for job in jobs])
        return {job.name: SimpleNamespace(measures=self.measures(job), folder=f"jobs/{job.name}")
                for job in jobs}


# Charge per pin, and the pad's level in each leakage state where it floats
CHARGE = {"c2p": (2.0e-15, -2.1e-15), "c2p_en": (2.6e-15, -2.7e-15), "pad": (2.4e-12, -2.55e-12)}
FLOATING = 1.4


def run_liberty(tmp_path, pad, bench):
    lef = tmp_path / "io.lef"
    lef.write_text(f"MACRO {pad.name}\n  SIZE 80 BY 180 ;\nEND {pad.name}\n")
    kit = SimpleNamespace(io_lef=lef)
    netlists = {(pad.name, "full"): tmp_path / "full.sp"}
    keys = [(pad, CORNER)]
    grids = {(pad.name, CORNER.name, kind): lib.Arcs([0.1, 1.0], [None] if kind == "disable" else [0.2, 2.0])
             for kind in lib.arc_kinds(pad)}
    plan = ({CORNER.name: HEADER}, keys, grids)
    results = bench.run(extract.liberty_first_jobs(*plan, netlists)[:2])
    for pin in lib.cap_pins(pad):
        job = lib.cap_job(pad, CORNER, HEADER, netlists[pad.name, "full"], pin=pin)
        results[job.name] = SimpleNamespace(measures=dict(zip(("q_rise", "q_fall"), CHARGE[pin])),
                                            folder="jobs/pincap")
    for index, (_, _, _, level) in enumerate(lib.leak_states(pad)):
        results[f"{pad.short}.leak.{CORNER.name}.{index}"] = SimpleNamespace(
            measures={"p_vdd": 1e-11, "p_iovdd": 2e-10, "v_pad": FLOATING if level is None else level * 3.0},
            folder="jobs/leak")
    bench.batches.clear()
    libraries, grids, missed, count = extract.extract_liberty(bench, kit, [pad], [CORNER], netlists,
                                                              plan, results)
    return libraries, grids, missed


def liberty(tmp_path, delay):
    bench = Bench(delay)
    libraries, grids, missed = run_liberty(tmp_path, PAD, bench)
    return libraries, grids[PAD.name, CORNER.name, "c2p"], missed, bench


def test_bilinear_pad_needs_no_refinement(tmp_path):
    libraries, arcs, missed, bench = liberty(tmp_path, bilinear_delay)
    assert missed == {}
    assert len(bench.batches) == 1
    assert (arcs.slews, arcs.loads) == ([0.1, 1.0], [0.2, 2.0])
    assert [cell["pad"] for cell in libraries[CORNER.name][1]] == [PAD]


def test_curved_pad_is_refined_and_written(tmp_path):
    libraries, arcs, missed, bench = liberty(tmp_path, curved_delay)
    assert missed == {}
    assert 1 < len(bench.batches) <= lib.ROUNDS + 1
    assert len(arcs.loads) > 2 and arcs.loads[0] == 0.2 and arcs.loads[-1] == 2.0
    assert [cell["pad"] for cell in libraries[CORNER.name][1]] == [PAD]
    for (slew, load), values in arcs.points.items():
        assert values["delay_rise"] == pytest.approx(curved_delay(slew, load), rel=1e-9)


def test_kinked_pad_is_left_out_with_its_error(tmp_path):
    libraries, arcs, missed, bench = liberty(tmp_path, kinked_delay)
    assert len(bench.batches) == lib.ROUNDS + 1
    assert libraries[CORNER.name][1] == []
    text = missed[PAD.name, CORNER.name]
    assert text.startswith("c2p to pad combinational cell_fall misses by") and " ps between grid points" in text
    assert f"after {lib.ROUNDS} refinements" in text


TRI_PAD = PADS["sg13g2_IOPadTriOut16mA"]


def test_plan_grid_per_arc_kind():
    _, keys, grids = extract.liberty_plan(Kit(), [PAD, TRI_PAD], [CORNERS["typ"]])
    assert keys == [(PAD, CORNERS["typ"]), (TRI_PAD, CORNERS["typ"])]
    assert sorted(grids) == sorted([(PAD.name, "typ", "c2p")] +
                                   [(TRI_PAD.name, "typ", kind) for kind in ("c2p", "enable", "disable")])
    slews = [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]
    for (name, _, kind), arcs in grids.items():
        assert arcs.slews == slews, (name, kind)
        assert arcs.loads == ([None] if kind == "disable" else [1.0, 2.0, 3.0, 4.0, 7.0, 10.0]), (name, kind)
        assert (arcs.points, arcs.centres) == ({}, {})


def test_three_state_pad_refines_disable_on_slew_alone(tmp_path):
    bench = Bench(bilinear_delay, curved_disable)
    libraries, grids, missed = run_liberty(tmp_path, TRI_PAD, bench)
    assert missed == {}
    assert len(bench.batches) == 3
    for kind in ("c2p", "enable"):
        arcs = grids[TRI_PAD.name, CORNER.name, kind]
        assert (arcs.slews, arcs.loads) == ([0.1, 1.0], [0.2, 2.0]), kind
    assert any(".enable." in name for name in bench.batches[0])

    disable = grids[TRI_PAD.name, CORNER.name, "disable"]
    assert disable.loads == [None]
    assert len(disable.slews) > 2 and (disable.slews[0], disable.slews[-1]) == (0.1, 1.0)
    assert sorted(slew for slew, _ in disable.points) == disable.slews
    for (slew, load), values in disable.points.items():
        assert load is None
        assert values["delay_rise"] == pytest.approx(curved_disable(slew), rel=1e-9)
        assert values["delay_fall"] == pytest.approx(1.2 * curved_disable(slew) + 0.1, rel=1e-9)
        assert values["slew_rise"] == values["slew_fall"] == pytest.approx(0.05 + 0.01 * slew, rel=1e-9)


def test_three_state_cell_carries_every_arc_and_pin(tmp_path):
    libraries, grids, _ = run_liberty(tmp_path, TRI_PAD, Bench(bilinear_delay, curved_disable))
    cell, = libraries[CORNER.name][1]
    assert cell["pad"] == TRI_PAD
    assert list(cell["arcs"]) == ["c2p", "enable", "disable"]
    for kind, arcs in cell["arcs"].items():
        assert arcs is grids[TRI_PAD.name, CORNER.name, kind]
    assert sorted(cell["capacitance"]) == ["c2p", "c2p_en", "pad"]

    # the pad swings iovdd (3.0 V here) and the core pins vdd (1.08 V)
    for pin, swing in (("c2p", 1.08), ("c2p_en", 1.08), ("pad", 3.0)):
        rise, fall = CHARGE[pin]
        assert cell["capacitance"][pin]["rise"] == pytest.approx(rise / swing / 1e-12, rel=1e-12), pin
        assert cell["capacitance"][pin]["fall"] == pytest.approx(-fall / swing / 1e-12, rel=1e-12), pin
    assert [when for when, _ in cell["leakage"]] == [state[0] for state in lib.LEAK_STATES_ENABLE]


def test_three_state_pad_left_out_for_its_disable_arc(tmp_path):
    bench = Bench(bilinear_delay, kinked_disable)
    libraries, grids, missed = run_liberty(tmp_path, TRI_PAD, bench)
    assert len(bench.batches) == lib.ROUNDS + 1
    assert libraries[CORNER.name][1] == []
    assert list(missed) == [(TRI_PAD.name, CORNER.name)]
    text = missed[TRI_PAD.name, CORNER.name]
    assert text.startswith("c2p_en to pad three_state_disable cell_rise misses by ")
    assert "load" not in text and f"after {lib.ROUNDS} refinements" in text
    slew = float(text.split(" at slew ")[1].split(",")[0])
    assert 0.1 < slew < 0.13 + (1.0 - 0.1) / 2 ** lib.ROUNDS

    # the arcs that passed are kept unrefined
    assert grids[TRI_PAD.name, CORNER.name, "c2p"].slews == [0.1, 1.0]


# ------------------------------------------------------------------------------
# Exit status and the run folder
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("form, item, text", [
    ("liberty", f"{PAD.name}/slow", "cell_rise misses by 41.0 ps between grid points"),
    ("ibis", f"{PAD.name}/max", "delay misses by -7.1% (-38.4 ps) into 300ohm, falling edge"),
])
def test_omission_exits_1_naming_pad_corner_and_error(monkeypatch, capsys, tmp_path, form, item, text):
    omitted = [{"format": form, "item": item, "error": text}]
    monkeypatch.setattr(extract, "run", lambda *a, **k: ("report", omitted))
    assert main(["extract", "--pad", PAD.name, "--out", str(tmp_path / "r")]) == 1
    assert f"omitted from the {form} file: {item}: {text}" in capsys.readouterr().out


def test_clean_run_exits_0(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(extract, "run", lambda *a, **k: ("report", []))
    assert main(["extract", "--pad", PAD.name, "--out", str(tmp_path / "r")]) == 0


def tree(folder):
    return {str(p.relative_to(folder)): (p.read_bytes() if p.is_file() else None)
            for p in sorted(folder.rglob("*"))}


@pytest.fixture
def previous(tmp_path):
    """A finished run folder that a second run must leave as it was, or replace whole."""
    out = tmp_path / "runs" / "base"
    (out / "ibis").mkdir(parents=True)
    (out / "manifest.json").write_text(json.dumps({"pads": [PAD.name], "omitted": []}))
    (out / "ibis" / "bidirpadwatch.ibs").write_text("[IBIS Ver] 5.1\n")
    return out


def test_failed_run_leaves_the_previous_run(monkeypatch, previous, capsys):
    before = tree(previous)

    def fail(self, jobs):
        raise SimulationError(Path("jobs/x/deck.sp"), "timestep too small")
    monkeypatch.setattr(extract.Runner, "run", fail)
    assert main(["extract", "--pad", PAD.name, "--corners", "typ", "--out", str(previous)]) == 1
    assert tree(previous) == before
    err = capsys.readouterr().err
    assert "timestep too small" in err
    kept = [p for p in previous.parent.iterdir() if p.name.endswith(".partial")]
    assert len(kept) == 1 and f"unfinished run is kept in {kept[0]}" in err


def test_refused_run_leaves_the_previous_run(previous, capsys):
    before = tree(previous)
    siblings = sorted(previous.parent.iterdir())
    assert main(["extract", "--pad", "nokit_pad", "--corners", "typ", "--out", str(previous)]) == 2
    assert tree(previous) == before
    assert sorted(previous.parent.iterdir()) == siblings


def test_finished_run_replaces_the_previous_one_whole(monkeypatch, previous):
    def stages(work):
        (work / "ibis").mkdir()
        (work / "ibis" / "bidirpadwatch.ibs").write_text("new\n")
        (work / "manifest.json").write_text("{}\n")
        return work
    work = stages(extract.staging_folder(previous))
    extract.replace_folder(work, previous)
    assert tree(previous) == {"ibis": None, "ibis/bidirpadwatch.ibs": b"new\n", "manifest.json": b"{}\n"}
    assert sorted(p.name for p in previous.parent.iterdir()) == ["base"]


def test_first_run_needs_no_previous_folder(tmp_path):
    out = tmp_path / "runs" / "first"
    work = extract.staging_folder(out)
    (work / "manifest.json").write_text("{}\n")
    extract.replace_folder(work, out)
    assert (out / "manifest.json").is_file()
    assert sorted(p.name for p in out.parent.iterdir()) == ["first"]


# ------------------------------------------------------------------------------
# Manifest paths
# ------------------------------------------------------------------------------

BASELINE = Path(__file__).resolve().parent.parent / "baseline" / "manifest.json"


def absolute_paths(value, where="manifest"):
    """Every string in a manifest that names an absolute path, with where it sits."""
    if isinstance(value, dict):
        return [found for key, item in value.items() for found in absolute_paths(item, f"{where}.{key}")]
    if isinstance(value, list):
        return [found for index, item in enumerate(value) for found in absolute_paths(item, f"{where}[{index}]")]
    if not isinstance(value, str):
        return []
    words = [word.partition("=")[2] if word.startswith("--") else word for word in value.split()]
    return [f"{where}: {value}"] if any(word.startswith("/") for word in words) else []


def test_committed_manifest_holds_no_machine_path():
    manifest = json.loads(BASELINE.read_text())
    assert manifest["cache"]["used"] is True
    assert manifest["ran"] + manifest["cache"]["jobs_served"] == sum(manifest["jobs"].values())
    assert absolute_paths(manifest) == []


@pytest.mark.parametrize("value, found", [
    ({"cache": "/nowhere/cache"}, ["manifest.cache: /nowhere/cache"]),
    ({"command": "bidirpadwatch extract --out=/nowhere/r1"}, ["manifest.command: bidirpadwatch extract --out=/nowhere/r1"]),
    ({"omitted": [{"error": "into 300ohm /x"}]}, ["manifest.omitted[0].error: into 300ohm /x"]),
    ({"command": "bidirpadwatch extract --out build/ci", "options": "method=gear"}, []),
])
def test_absolute_path_finder(value, found):
    assert absolute_paths(value) == found


@pytest.mark.parametrize("form", ["--out", "--out="])
def test_recorded_command_names_the_run_folder_relative(monkeypatch, tmp_path, form):
    monkeypatch.chdir(tmp_path)
    commands = []
    monkeypatch.setattr(extract, "run", lambda *a, **k: commands.append(k["command"]) or ("report", []))
    out = str(tmp_path / "runs" / "r1")
    argv = ["extract", "--pad", PAD.name] + ([form, out] if form == "--out" else [form + out])
    assert main(argv) == 0
    expected = "runs/r1" if form == "--out" else "--out=runs/r1"
    assert expected in commands[0].split()
    assert absolute_paths({"command": commands[0]}) == []
