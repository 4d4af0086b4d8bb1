# ==============================================================================
# test_ibis_ramp.py   [Ramp] against the written 50 ohm waveforms
# ==============================================================================

import pytest

from bidirpadwatch.ibis.check import RAMP_DT_SHARE, RAMP_DV_SHARE, ramp_findings
from bidirpadwatch.ibis.read import read

# Rising into 50 ohm to ground swings 0 to 0.8 V between 1 and 2 ns; falling into
# 50 ohm to the supply swings 3.3 to 2.5 V between 1 and 3 ns, so the edges differ.
RISE_DV, RISE_DT = 0.48, 0.6e-9
FALL_DV, FALL_DT = 0.48, 1.2e-9

TEMPLATE = """[IBIS Ver] 5.1
[File Name] ramp.ibs
[File Rev] 1
[Component] c
[Manufacturer] m
[Package]
R_pkg 0 NA NA
L_pkg 0 NA NA
C_pkg 0 NA NA
[Pin] signal_name model_name
1 a m1
[Model] m1
Model_type Output
C_comp 1p 1p 1p
[Voltage Range] 3.3 3.0 3.6
[Ramp]
dV/dt_r {rise} {rise_min} NA
dV/dt_f {fall} {fall_min} NA
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
0    0    0    NA
1n   0    0    NA
2n   0.8  0.8  NA
5n   0.8  0.8  NA
[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
0    2.5  2.2  NA
5n   3.3  3.0  NA
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
0    3.3  3.0  NA
1n   3.3  3.0  NA
3n   2.5  2.2  NA
5n   2.5  2.2  NA
[End]
"""


def ramp(dv, dt):
    return f"{dv:.6g}/{dt * 1e9:.6g}n"


def findings(tmp_path, rise=(RISE_DV, RISE_DT), fall=(FALL_DV, FALL_DT), rise_min=None, fall_min=None,
             text=None):
    path = tmp_path / "ramp.ibs"
    path.write_text(text or TEMPLATE.format(rise=ramp(*rise), fall=ramp(*fall),
                                            rise_min=ramp(*(rise_min or rise)), fall_min=ramp(*(fall_min or fall))))
    model = read(path).models["m1"]
    return ramp_findings(model)


def test_consistent_ramp_passes(tmp_path):
    assert findings(tmp_path) == []


def test_full_swing_with_twenty_to_eighty_time_fails(tmp_path):
    found = findings(tmp_path, rise=(RISE_DV / 0.6, RISE_DT), rise_min=(RISE_DV, RISE_DT))
    assert [f.rule for f in found] == ["ramp-waveform"] and "typ" in found[0].message


def test_exchanged_edges_fail(tmp_path):
    found = findings(tmp_path, rise=(FALL_DV, FALL_DT), fall=(RISE_DV, RISE_DT),
                     rise_min=(RISE_DV, RISE_DT), fall_min=(FALL_DV, FALL_DT))
    assert sorted(f.message.split()[0] for f in found) == ["dV/dt_f", "dV/dt_r"]


# Written figure against the recomputed one, just inside and just past the allowed share on each side
SIDES = [(+0.99, False), (+1.01, True), (-0.99, False), (-1.01, True)]
SIDE_IDS = ["above-inside", "above-past", "below-inside", "below-past"]
EDGES = {"rise": ("dV/dt_r", RISE_DV, RISE_DT), "fall": ("dV/dt_f", FALL_DV, FALL_DT)}


def scaled(tmp_path, edge, dv_scale=1.0, dt_scale=1.0):
    label, dv, dt = EDGES[edge]
    written = {edge: (dv * dv_scale, dt * dt_scale), f"{edge}_min": (dv, dt)}
    return label, findings(tmp_path, **written)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("share, fails", SIDES, ids=SIDE_IDS)
def test_time_bound(tmp_path, edge, share, fails):
    label, found = scaled(tmp_path, edge, dt_scale=1 + share * RAMP_DT_SHARE)
    assert bool(found) is fails, found
    if fails:
        assert len(found) == 1 and found[0].message.startswith(f"{label} typ")


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("share, fails", SIDES, ids=SIDE_IDS)
def test_swing_bound(tmp_path, edge, share, fails):
    label, found = scaled(tmp_path, edge, dv_scale=1 + share * RAMP_DV_SHARE)
    assert bool(found) is fails, found
    if fails:
        assert len(found) == 1 and found[0].message.startswith(f"{label} typ")


def test_min_column_is_checked_on_its_own(tmp_path):
    found = findings(tmp_path, rise_min=(RISE_DV, 2 * RISE_DT))
    assert len(found) == 1 and "min" in found[0].message


def test_missing_waveform_into_the_load_fails(tmp_path):
    text = TEMPLATE.format(rise=ramp(RISE_DV, RISE_DT), fall=ramp(FALL_DV, FALL_DT),
                           rise_min=ramp(RISE_DV, RISE_DT), fall_min=ramp(FALL_DV, FALL_DT))
    text = text.replace("R_fixture = 50\nV_fixture = 0\n", "R_fixture = 75\nV_fixture = 0\n")
    found = findings(tmp_path, text=text)
    assert found and all("no [Rising Waveform]" in f.message for f in found)
