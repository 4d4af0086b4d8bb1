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


class Bench:
    """Runs nothing: every job returns the measures of a delay function of slew and load."""

    def __init__(self, delay):
        self.delay = delay
        self.batches = []

    def measures(self, job):
        slew = job.values["slew"] / HEADER.time
        load = job.values["load"] / HEADER.capacitance
        delay = self.delay(slew, load) * HEADER.time
        slew_out = (0.3 + 0.6 * load + 0.01 * slew) * HEADER.time
        return {"delay_rise": delay, "slew_rise": slew_out, "delay_fall": 1.1 * delay,
                "slew_fall": 0.9 * slew_out, "settled_high": 3.0, "settled_low": 0.0}

    def run(self, jobs):
        self.batches.append([job.name for job in jobs])
        return {job.name: SimpleNamespace(measures=self.measures(job), folder=f"jobs/{job.name}")
                for job in jobs}


def liberty(tmp_path, delay):
    lef = tmp_path / "io.lef"
    lef.write_text(f"MACRO {PAD.name}\n  SIZE 80 BY 180 ;\nEND {PAD.name}\n")
    kit = SimpleNamespace(io_lef=lef)
    netlists = {(PAD.name, "full"): tmp_path / "full.sp"}
    keys = [(PAD, CORNER)]
    grids = {(PAD.name, CORNER.name): lib.Arcs([0.1, 1.0], [0.2, 2.0])}
    plan = ({CORNER.name: HEADER}, keys, grids)
    bench = Bench(delay)
    results = bench.run(extract.liberty_first_jobs(*plan, netlists)[:2])
    results[f"{PAD.short}.pincap.{CORNER.name}"] = SimpleNamespace(
        measures={"q_rise": 2.0e-15, "q_fall": -2.1e-15}, folder="jobs/pincap")
    for index, (_, level) in enumerate(lib.LEAK_STATES):
        results[f"{PAD.short}.leak.{CORNER.name}.{index}"] = SimpleNamespace(
            measures={"p_vdd": 1e-11, "p_iovdd": 2e-10, "v_pad": level * 3.0}, folder="jobs/leak")
    bench.batches.clear()
    libraries, grids, missed, count = extract.extract_liberty(bench, kit, [PAD], [CORNER], netlists,
                                                              plan, results)
    return libraries, grids[PAD.name, CORNER.name], missed, bench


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
    assert "cell_fall misses by" in text and " ps between grid points" in text
    assert f"after {lib.ROUNDS} refinements" in text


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
