# ==============================================================================
# test_kitcompare.py   kit comparison and its table interpolation
# ==============================================================================

import re
import statistics
from pathlib import Path

import numpy as np
import pytest

from bidirpadwatch.corners import CORNERS
from bidirpadwatch.errors import InputError
from bidirpadwatch.kitcompare import MEDIAN_LIMIT_PERCENT, TABLES, bilinear, compare, figures, main, read_pair

CASES = Path(__file__).parent / "cases" / "kitcompare"
KIT = CASES / "kit_typ.lib"
WRITTEN = CASES / "written_typ.lib"

PAD = "sg13g2_IOPadOut4mA"

# Tables of kit_typ.lib, which written_typ.lib repeats
KIT_INDEX_1 = (0.1, 1.2)
KIT_INDEX_2 = (1.0, 4.0, 10.0)
KIT_VALUES = {
    "cell_rise":       [[1.5, 2.8, 5.4], [1.7, 3.05, 5.65]],
    "rise_transition": [[1.1, 3.8, 9.2], [1.15, 3.85, 9.3]],
    "cell_fall":       [[1.3, 2.55, 5.0], [1.4, 2.7, 5.2]],
    "fall_transition": [[1.0, 3.5, 8.5], [1.05, 3.6, 8.6]],
}

# Tables of written_wide.lib
WIDE_INDEX_1 = (0.05, 1.5)
WIDE_INDEX_2 = (0.5, 6.0, 12.0)
WIDE_VALUES = {
    "cell_rise":       [[1.2, 3.6, 6.3], [1.9, 4.1, 7.2]],
    "rise_transition": [[0.9, 5.2, 11.1], [1.3, 5.5, 11.8]],
    "cell_fall":       [[1.1, 3.2, 5.9], [1.6, 3.7, 6.8]],
    "fall_transition": [[0.8, 4.9, 10.2], [1.2, 5.3, 10.9]],
}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def cell_value(index_1, index_2, values, i, j, x, y):
    """Bilinear formula on grid cell (i, j), weighted by the opposite areas."""
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    return ((x1 - x) * (y1 - y) * values[i][j]
            + (x - x0) * (y1 - y) * values[i + 1][j]
            + (x1 - x) * (y - y0) * values[i][j + 1]
            + (x - x0) * (y - y0) * values[i + 1][j + 1]) / ((x1 - x0) * (y1 - y0))


def with_values(text, name, rows):
    body = ", \\\n".join('            "' + ", ".join(repr(float(v)) for v in row) + '"' for row in rows)
    pattern = rf"({name} \(\w+\) \{{.*?values \()(.*?)(\);)"
    result, count = re.subn(pattern, lambda m: m.group(1) + " \\\n" + body + " \\\n          " + m.group(3),
                            text, count=1, flags=re.S)
    assert count == 1
    return result


def without_table(text, name):
    result, count = re.subn(rf"\n\s*{name} \(\w+\) \{{.*?\n\s*\}}", "", text, count=1, flags=re.S)
    assert count == 1
    return result


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


def scaled(factor):
    text = WRITTEN.read_text()
    for name, rows in KIT_VALUES.items():
        text = with_values(text, name, np.array(rows) * factor)
    return text


def with_errors(percents):
    """Written text whose entries miss the kit's by these percents, in table order, signs alternating."""
    text = WRITTEN.read_text()
    percents = iter(percents)
    sign = 1.0
    for name in TABLES:
        rows = []
        for row in KIT_VALUES[name]:
            rows.append([])
            for value in row:
                rows[-1].append(value * (1.0 + sign * next(percents) / 100.0))
                sign = -sign
        text = with_values(text, name, rows)
    return text


def compare_text(tmp_path, written_text=None, kit_text=None):
    written = tmp_path / "written.lib"
    kit = tmp_path / "kit.lib"
    written.write_text(WRITTEN.read_text() if written_text is None else written_text)
    kit.write_text(KIT.read_text() if kit_text is None else kit_text)
    return compare(written, kit, "typ")


class Bench:
    """A run folder and a kit tree below tmp_path, with PDK_ROOT pointing at it."""

    def __init__(self, tmp_path, monkeypatch):
        corner = CORNERS["typ"]
        self.pdk = tmp_path / "pdk"
        self.kit_file = self.pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "lib" / (corner.kit_lib + ".lib")
        self.run = tmp_path / "run"
        self.written_file = self.run / "liberty" / "bidirpadwatch_typ_1p2V_3p3V_25C.lib"
        self.kit_file.parent.mkdir(parents=True)
        self.written_file.parent.mkdir(parents=True)
        monkeypatch.setenv("PDK_ROOT", str(self.pdk))

    def place(self, written=WRITTEN, kit=KIT):
        """Writes both files; None leaves one out, and a Path is copied."""
        for path, source in ((self.written_file, written), (self.kit_file, kit)):
            if source is not None:
                path.write_text(source.read_text() if isinstance(source, Path) else source)

    def main(self, *extra):
        return main([str(self.run), "--corners", "typ", *extra])


@pytest.fixture
def bench(tmp_path, monkeypatch):
    return Bench(tmp_path, monkeypatch)


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

INDEX_1 = (0.1, 0.4, 1.5)
INDEX_2 = (1.0, 3.0, 8.0)
VALUES = ((1.2, 2.0, 4.5),
          (1.6, 2.9, 5.8),
          (2.3, 3.7, 7.9))


def test_table_corners_differ():
    corners = {VALUES[0][0], VALUES[0][-1], VALUES[-1][0], VALUES[-1][-1]}
    assert len(corners) == 4


@pytest.mark.parametrize("x, y, i, j", [
    (0.25, 2.2, 0, 0),
    (1.1,  6.5, 1, 1),
    (0.25, 6.5, 0, 1),
    (1.1,  2.2, 1, 0),
    (0.4,  5.0, 1, 1),
    (1.3,  3.0, 1, 1),
], ids=["off-grid first cell", "off-grid last interval both axes", "last interval of index_2",
        "last interval of index_1", "grid line of index_1", "grid line of index_2"])
def test_bilinear_between_points(x, y, i, j):
    expected = cell_value(INDEX_1, INDEX_2, VALUES, i, j, x, y)
    assert bilinear(np.array(INDEX_1), np.array(INDEX_2), np.array(VALUES), x, y) == pytest.approx(expected, rel=1e-12)


def test_bilinear_off_grid_is_not_a_plane():
    # Guards the table choice: a plane through three corners misses the fourth
    plane = VALUES[1][1] + VALUES[2][2] - VALUES[1][2]
    assert VALUES[2][1] != pytest.approx(plane)
    value = bilinear(np.array(INDEX_1), np.array(INDEX_2), np.array(VALUES), 1.1, 6.5)
    assert value == pytest.approx(cell_value(INDEX_1, INDEX_2, VALUES, 1, 1, 1.1, 6.5), rel=1e-12)


def test_bilinear_on_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(np.array(INDEX_1), np.array(INDEX_2), np.array(VALUES), x, y) == pytest.approx(VALUES[i][j], rel=1e-12)


@pytest.mark.parametrize("x, y", [
    (0.05, 2.0), (1.6, 2.0), (0.2, 0.5), (0.2, 9.0), (1.5 + 1e-9, 8.0), (0.1, 8.0 + 1e-9), (float("nan"), 2.0),
])
def test_bilinear_refuses_to_extrapolate(x, y):
    with pytest.raises(ValueError, match="outside"):
        bilinear(np.array(INDEX_1), np.array(INDEX_2), np.array(VALUES), x, y)


@pytest.mark.parametrize("index_1, index_2, values", [
    ((0.4, 0.1, 1.5), INDEX_2, VALUES),
    (INDEX_1, (1.0, 1.0, 8.0), VALUES),
    (INDEX_1, INDEX_2, VALUES[:2]),
    ((0.1,), (1.0,), ((1.2,),)),
], ids=["falling index_1", "repeated index_2 point", "values short a row", "single point"])
def test_bilinear_rejects_bad_tables(index_1, index_2, values):
    with pytest.raises(ValueError):
        bilinear(np.array(index_1), np.array(index_2), np.array(values), 0.2, 2.0)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_limit_is_the_plain_netlist_bound():
    assert MEDIAN_LIMIT_PERCENT == 25.0


def test_equal_tables_give_zero():
    rows = compare(WRITTEN, KIT, "typ")
    assert len(rows) == 1
    row = rows[0]
    assert (row.pad, row.corner, row.entries) == (PAD, "typ", 24)
    assert row.median == 0.0 and row.worst == 0.0
    assert row.passed


def test_written_table_read_at_kit_points():
    entries = []
    for name in TABLES:
        for a, slew in enumerate(KIT_INDEX_1):
            for b, load in enumerate(KIT_INDEX_2):
                cell = 0 if load <= WIDE_INDEX_2[1] else 1
                ours = cell_value(WIDE_INDEX_1, WIDE_INDEX_2, WIDE_VALUES[name], 0, cell, slew, load)
                kit = KIT_VALUES[name][a][b]
                entries.append((abs(ours - kit) / kit * 100.0, name, slew, load))
    worst = max(entries)

    row, = compare(CASES / "written_wide.lib", KIT, "typ")
    assert row.entries == 24
    assert row.median == pytest.approx(statistics.median(e[0] for e in entries), rel=1e-9)
    assert row.worst == pytest.approx(worst[0], rel=1e-9)
    assert (row.worst_arc, row.worst_table, row.worst_point) == ("c2p to pad", worst[1], (worst[2], worst[3]))


@pytest.mark.parametrize("factor, median, passed", [
    (1.249, 24.9, True), (1.251, 25.1, False), (0.751, 24.9, True), (0.749, 25.1, False),
])
def test_median_at_the_limit(tmp_path, factor, median, passed):
    row, = compare_text(tmp_path, scaled(factor))
    assert row.median == pytest.approx(median, rel=1e-9)
    assert row.passed is passed


@pytest.mark.parametrize("factor, status, verdict", [
    (1.249, 0, "kit comparison: PASS"), (1.251, 1, "kit comparison: FAIL"),
])
def test_main_at_the_limit(bench, capsys, factor, status, verdict):
    bench.place(written=scaled(factor))
    assert bench.main() == status
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith(verdict)
    assert any(PAD in line and "median" in line and "worst" in line for line in lines)


SPREAD = [40.0] + [float(n) for n in range(1, 24)]


@pytest.mark.parametrize("percents, table, point", [
    (SPREAD, "cell_rise", (0.1, 1.0)),
    (SPREAD[::-1], "fall_transition", (1.2, 10.0)),
], ids=["worst first", "worst last"])
def test_median_and_worst_in_either_order(tmp_path, percents, table, point):
    row, = compare_text(tmp_path, with_errors(percents))
    assert row.entries == 24
    assert row.median == pytest.approx(12.5, rel=1e-9)
    assert row.worst == pytest.approx(40.0, rel=1e-9)
    assert (row.worst_table, row.worst_point) == (table, point)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_pad_missing_from_kit():
    with pytest.raises(InputError, match="sg13g2_IOPadOut16mA"):
        compare(CASES / "written_out16.lib", KIT, "typ")


def test_pad_missing_from_kit_through_main(bench, capsys):
    bench.place(written=CASES / "written_out16.lib")
    assert bench.main() == 2
    captured = capsys.readouterr()
    assert "sg13g2_IOPadOut16mA" in captured.err
    assert captured.out.splitlines()[-1].startswith("kit comparison: FAIL")


@pytest.mark.parametrize("side", ["written", "kit"])
@pytest.mark.parametrize("name", TABLES)
def test_missing_table(tmp_path, side, name):
    text = without_table((WRITTEN if side == "written" else KIT).read_text(), name)
    with pytest.raises(InputError, match=f"no {name} table"):
        compare_text(tmp_path, **{f"{side}_text": text})


def test_arc_missing_from_kit(tmp_path):
    kit = replaced(KIT.read_text(), 'related_pin : "c2p";', 'related_pin : "c2p_en";')
    with pytest.raises(InputError, match="c2p to pad"):
        compare_text(tmp_path, kit_text=kit)


def test_written_cell_without_arc(tmp_path):
    written = re.sub(r"\n\s*timing \(\) \{.*?\n      \}", "", WRITTEN.read_text(), count=1, flags=re.S)
    with pytest.raises(InputError, match="no timing arc"):
        compare_text(tmp_path, written)


def test_timing_sense_differs(tmp_path):
    written = replaced(WRITTEN.read_text(), "positive_unate", "negative_unate")
    with pytest.raises(InputError, match="timing_sense"):
        compare_text(tmp_path, written)


@pytest.mark.parametrize("old, new", [
    ('index_1 ("0.1, 1.2");', 'index_1 ("0.2, 1.2");'),
    ('index_1 ("0.1, 1.2");', 'index_1 ("0.1, 1.1");'),
    ('index_2 ("1, 4, 10");', 'index_2 ("1.5, 4, 10");'),
    ('index_2 ("1, 4, 10");', 'index_2 ("1, 4, 9.9");'),
])
def test_written_grid_narrower_than_kit(tmp_path, old, new):
    with pytest.raises(InputError, match="outside"):
        compare_text(tmp_path, replaced(WRITTEN.read_text(), old, new))


def test_zero_kit_entry(tmp_path):
    kit = with_values(KIT.read_text(), "cell_fall", [[0.0, 2.55, 5.0], [1.4, 2.7, 5.2]])
    with pytest.raises(InputError, match="zero"):
        compare_text(tmp_path, kit_text=kit)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", "capacitive_load_unit"),
    ('time_unit : "1ns";\n', "", "no time_unit"),
    ("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise"),
    ("slew_derate_from_library : 1;\n", "", "slew_derate_from_library"),
], ids=["time unit", "load unit", "no time unit", "slew threshold", "no slew derate"])
def test_header_differs(tmp_path, old, new, message):
    with pytest.raises(InputError, match=message):
        compare_text(tmp_path, replaced(WRITTEN.read_text(), old, new))


@pytest.mark.parametrize("old, new, message", [
    ('"1.5, 2.8, 5.4", \\', '"1.5, 2.8x, 5.4", \\', "not a number"),
    ('"1.5, 2.8, 5.4", \\', '"1.5, , 5.4", \\', "not a number"),
    ('"1.5, 2.8, 5.4", \\', '"1.5, 2.8", \\', "differ in length"),
    ('"1.5, 2.8, 5.4", \\', '"1.5, nan, 5.4", \\', "non-finite"),
    ("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;", "axes"),
    ("cell_rise (delay_template_2x3)", "cell_rise (delay_template_7x6)", "delay_template_7x6"),
], ids=["letter in a value", "empty value", "short row", "nan", "wrong axis", "unknown template"])
def test_garbled_table(tmp_path, old, new, message):
    with pytest.raises(InputError, match=message):
        compare_text(tmp_path, replaced(WRITTEN.read_text(), old, new))


@pytest.mark.parametrize("side", ["written", "kit"])
def test_missing_file(bench, capsys, side):
    bench.place(**{side: None})
    assert bench.main() == 2
    captured = capsys.readouterr()
    path = bench.written_file if side == "written" else bench.kit_file
    assert "missing" in captured.err and str(path.resolve()) in captured.err
    assert captured.out.splitlines()[-1] == "kit comparison: FAIL (typ not compared)"


@pytest.mark.parametrize("side", ["written", "kit"])
@pytest.mark.parametrize("case, message", [
    ("empty.lib", "is empty"),
    ("kit_truncated.lib", "does not parse"),
], ids=["empty", "truncated group"])
def test_unreadable_file(bench, capsys, side, case, message):
    bench.place(**{side: CASES / case})
    assert bench.main() == 2
    captured = capsys.readouterr()
    path = bench.written_file if side == "written" else bench.kit_file
    assert message in captured.err and str(path.resolve()) in captured.err
    assert captured.out.splitlines()[-1] == "kit comparison: FAIL (typ not compared)"


def test_blank_file_is_empty(bench, capsys):
    bench.place(kit="\n  \n")
    assert bench.main() == 2
    assert "is empty" in capsys.readouterr().err


def test_two_libraries_in_one_file(tmp_path):
    with pytest.raises(InputError, match="does not parse"):
        compare_text(tmp_path, kit_text=KIT.read_text() * 2)


def test_corners_without_files_fail(bench, capsys):
    bench.place()
    assert main([str(bench.run)]) == 2
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "kit comparison: FAIL (slow not compared; fast not compared)"


def test_unknown_corner(bench, capsys):
    bench.place()
    assert main([str(bench.run), "--corners", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_kit_root_unset(bench, capsys, monkeypatch):
    bench.place()
    monkeypatch.delenv("PDK_ROOT")
    assert bench.main() == 2
    assert "PDK_ROOT" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_names_the_kit_file(bench, capsys):
    bench.place()
    assert bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[:3] == ["typ", "kit", "file"]
    assert lines[0].split()[-1] == str(bench.kit_file.resolve())
    row = next(line for line in lines if PAD in line)
    assert "typ" in row.split() and "median" in row and "pass" in row.split()
    assert lines[-1] == "kit comparison: PASS"


# ------------------------------------------------------------------------------
# Load limit and leakage
# ------------------------------------------------------------------------------

# max_capacitance and leakage_power of written_typ.lib and kit_typ.lib, in pF and pW
MAX_CAPACITANCE = {"written": 1.5, "kit": 1.25}
LEAKAGE = {
    ("!c2p&!pad", "iovdd"): (345.0, 172.5),
    ("!c2p&!pad", "vdd"):   (206.5, 413.0),
    ("c2p&pad", "iovdd"):   (475.0, 118.75),
    ("c2p&pad", "vdd"):     (758.75, 607.0),
    ("default", "iovdd"):   (410.0, 145.625),
    ("default", "vdd"):     (482.625, 510.0),
}


def figures_of(tmp_path, written_text=None, kit_text=None):
    written = tmp_path / "written.lib"
    kit = tmp_path / "kit.lib"
    written.write_text(WRITTEN.read_text() if written_text is None else written_text)
    kit.write_text(KIT.read_text() if kit_text is None else kit_text)
    return figures(read_pair(written, kit), "typ")


def leakage_group(when, supply, value):
    when_line = f'      when : "{when}";\n' if when else ""
    return (f"    leakage_power () {{\n      value : {value};\n{when_line}"
            f"      related_pg_pin : {supply};\n    }}\n")


def test_figures_by_hand(tmp_path):
    found = {figure.name: figure for figure in figures_of(tmp_path)}
    assert len(found) == 7
    limit = found["max_capacitance pad"]
    assert (limit.pad, limit.corner, limit.unit) == (PAD, "typ", "pF")
    assert (limit.written, limit.kit) == (1.5, 1.25)
    assert limit.ratio == pytest.approx(1.2, rel=1e-12)
    ratios = {"!c2p&!pad iovdd": 2.0, "!c2p&!pad vdd": 0.5, "c2p&pad iovdd": 4.0, "c2p&pad vdd": 1.25,
              "default iovdd": 410.0 / 145.625, "default vdd": 482.625 / 510.0}
    for (when, supply), (written, kit) in LEAKAGE.items():
        figure = found[f"leakage {when} {supply}"]
        assert (figure.written, figure.kit, figure.unit) == (written, kit, "pW")
        assert figure.ratio == pytest.approx(ratios[f"{when} {supply}"], rel=1e-12)


def test_figures_printed_and_not_gated(bench, capsys):
    bench.place()
    assert bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    limit = [line for line in lines if "max_capacitance pad" in line]
    assert len(limit) == 1
    assert limit[0].split()[:2] == [PAD, "typ"]
    assert "written        1.5 pF" in limit[0] and "kit       1.25 pF" in limit[0]
    assert re.search(r"ratio\s+1\.2\s+compared, not gated$", limit[0])
    leakage = [line for line in lines if " leakage " in line]
    assert len(leakage) == 6
    assert any(re.search(r"leakage c2p&pad iovdd .* ratio\s+4\s+compared, not gated$", line) for line in leakage)
    assert lines[-1] == "kit comparison: PASS"


def test_figures_do_not_change_the_gate(bench, capsys):
    bench.place(written=scaled(1.251))
    assert bench.main() == 1
    lines = capsys.readouterr().out.splitlines()
    assert any("max_capacitance pad" in line for line in lines)
    assert lines[-1].startswith("kit comparison: FAIL") and "median" in lines[-1]


@pytest.mark.parametrize("side", ["written", "kit"])
@pytest.mark.parametrize("old, new, message", [
    ("max_capacitance : {value};\n", "", "pin pad: no max_capacitance"),
    ("max_capacitance : {value};", "max_capacitance : 1.2x;", "not a number"),
    ("max_capacitance : {value};", "max_capacitance : 0;", "not a positive number"),
    ("max_capacitance : {value};", 'max_capacitance : "1, 2";', "must be one number"),
], ids=["missing", "garbled", "zero", "two numbers"])
def test_max_capacitance_refused(tmp_path, side, old, new, message):
    value = {"written": "1.5", "kit": "1.25"}[side]
    source = (WRITTEN if side == "written" else KIT).read_text()
    text = replaced(source, old.format(value=value), new)
    with pytest.raises(InputError, match=message) as caught:
        figures_of(tmp_path, **{f"{side}_text": text})
    assert f"{side} file" in str(caught.value)


def test_kit_pin_without_max_capacitance_through_main(bench, capsys):
    bench.place(kit=replaced(KIT.read_text(), "max_capacitance : 1.25;\n", ""))
    assert bench.main() == 2
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert "no max_capacitance" in captured.err and str(bench.kit_file.resolve()) in captured.err
    assert any("median" in line for line in lines)
    assert not any("ratio" in line for line in lines)
    assert "typ   max_capacitance and leakage not compared" in lines
    assert lines[-1] == "kit comparison: FAIL (typ max_capacitance and leakage not compared)"


@pytest.mark.parametrize("when, supply", [("!c2p&!pad", "vdd"), ("c2p&pad", "iovdd"), (None, "vdd")])
@pytest.mark.parametrize("side, other", [("kit", "the written file"), ("written", "the kit file")])
def test_leakage_state_missing(tmp_path, side, other, when, supply):
    written, kit = LEAKAGE[when or "default", supply]
    value = {"written": written, "kit": kit}[side]
    source = (WRITTEN if side == "written" else KIT).read_text()
    text = replaced(source, leakage_group(when, supply, f"{value:g}"), "")
    state = f'when "{when}"' if when else "without when"
    with pytest.raises(InputError, match=re.escape(f"no leakage_power {state} for {supply}, which {other} gives")):
        figures_of(tmp_path, **{f"{side}_text": text})


def test_kit_state_missing_through_main(bench, capsys):
    bench.place(kit=replaced(KIT.read_text(), leakage_group("c2p&pad", "vdd", "607"), ""))
    assert bench.main() == 2
    captured = capsys.readouterr()
    assert 'no leakage_power when "c2p&pad" for vdd' in captured.err
    assert captured.out.splitlines()[-1] == "kit comparison: FAIL (typ max_capacitance and leakage not compared)"


def test_kit_cell_without_leakage(tmp_path):
    kit = re.sub(r"    leakage_power \(\) \{.*?\n    \}\n", "", KIT.read_text(), flags=re.S)
    assert "leakage_power ()" not in kit
    with pytest.raises(InputError, match="no leakage_power group"):
        figures_of(tmp_path, kit_text=kit)


@pytest.mark.parametrize("side", ["written", "kit"])
@pytest.mark.parametrize("old, new, message", [
    ("value : 413;", "value : 41x3;", "not a number"),
    ('      when : "!c2p&!pad";\n      related_pg_pin : vdd;\n', '      when : "!c2p&!pad";\n',
     "has no related_pg_pin"),
    ("      value : 413;\n", "", "has no value"),
], ids=["garbled value", "no supply", "no value"])
def test_leakage_garbled(tmp_path, side, old, new, message):
    source = KIT.read_text()
    if side == "written":
        source = replaced(WRITTEN.read_text(), "value : 206.5;", "value : 413;")
    with pytest.raises(InputError, match=message) as caught:
        figures_of(tmp_path, **{f"{side}_text": replaced(source, old, new)})
    assert f"{side} file" in str(caught.value)


def test_leakage_given_twice(tmp_path):
    group = leakage_group("c2p&pad", "iovdd", "118.75")
    with pytest.raises(InputError, match='when "c2p&pad" for iovdd is given twice'):
        figures_of(tmp_path, kit_text=replaced(KIT.read_text(), group, group + group))


def test_zero_kit_leakage(tmp_path):
    kit = replaced(KIT.read_text(), "value : 118.75;", "value : 0;")
    with pytest.raises(InputError, match="is zero"):
        figures_of(tmp_path, kit_text=kit)


@pytest.mark.parametrize("side", ["written", "kit"])
def test_leakage_unit_missing(tmp_path, side):
    source = (WRITTEN if side == "written" else KIT).read_text()
    text = replaced(source, '  leakage_power_unit : "1pW";\n', "")
    with pytest.raises(InputError, match="header has no leakage_power_unit"):
        figures_of(tmp_path, **{f"{side}_text": text})


def test_leakage_unit_differs(tmp_path):
    written = replaced(WRITTEN.read_text(), 'leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";')
    with pytest.raises(InputError, match="leakage_power_unit is 1 nw, the kit file's is 1 pw"):
        figures_of(tmp_path, written)
