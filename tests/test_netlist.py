# ==============================================================================
# test_netlist.py   pad netlist builder against the kit's own file
# ==============================================================================

import hashlib
import os
import re
import shutil
from pathlib import Path
from string import Template

import pytest

from bidirpadwatch import jobs, netlist, pads, spice
from bidirpadwatch.corners import CORNERS
from bidirpadwatch.errors import InputError, SimulationError
from bidirpadwatch.kit import Kit

DECKS = Path(__file__).parent / "cases" / "decks"
TYPICAL = CORNERS["typ"]
DRIVERS = [name for name, pad in pads.PADS.items() if pad.driver]
ANTENNAS = ("dantenna", "dpantenna")
ANTENNA_MODELS = ("darea", "dperim", "dcorner", "dparea", "dpperim", "dpcorner")


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def kit_text(kit):
    return kit.io_spice.read_text()


@pytest.fixture(scope="module")
def diodes_text(kit):
    return kit.diodes.read_text()


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def subckts(text):
    """Subckt bodies as token lists, comments and blank lines dropped."""
    blocks, name = {}, None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            name = tokens[1]
            blocks[name] = [tokens]
        elif keyword == ".ends":
            blocks[name].append(tokens)
            name = None
        elif name is not None:
            blocks[name].append(tokens)
    return blocks


def header(text):
    lines = []
    for line in text.splitlines():
        if line and not line.startswith("*"):
            break
        lines.append(line)
    return "\n".join(lines)


def kit_changes(name, lines):
    """A kit subckt with the two changes that every built netlist carries."""
    out = []
    for tokens in lines:
        tokens = list(tokens)
        if tokens[0][0] in "xX":
            model = [i for i, t in enumerate(tokens) if "=" not in t][-1]
            if tokens[model] in ANTENNAS:
                tokens[model] += "_tt0"
        if name == "sg13g2_SecondaryProtection":
            tokens = ["iovss" if t == "sub!" else t for t in tokens]
        out.append(tokens)
    return out


def model_parameters(text, name):
    match = re.search(rf"^\.model\s+{name}\s+d\s*\((.*)\)\s*$", text, re.IGNORECASE | re.MULTILINE)
    assert match, f"model {name} not found"
    pairs = re.sub(r"\s*=\s*", "=", match.group(1)).split()
    return dict(pair.lower().split("=") for pair in pairs)


def place_deck(folder, name, kit, **values):
    """Deck from tests/cases/decks with corner.sp and the kit's .spiceinit beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.sp").write_text(spice.fill("corner.sp", {
        "corner": TYPICAL.name, "mos": TYPICAL.mos, "res": TYPICAL.res, "cap": TYPICAL.cap,
        "dio": TYPICAL.dio, "temp": TYPICAL.temp, "options": jobs.DEFAULT_OPTIONS}))
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    deck = folder / "deck.sp"
    deck.write_text(Template((DECKS / name).read_text()).substitute(values))
    return deck


def log_lines(folder):
    return [l.strip() for l in (folder / spice.LOG).read_text(errors="replace").splitlines()]


def built_netlist(kit, pad, root):
    paths = netlist.build(kit, [pad], root / "netlists", variants=("full",))
    return paths[pad, "full"]


# ------------------------------------------------------------------------------
# Kit form against built form in ngspice
# ------------------------------------------------------------------------------

@pytest.mark.spice
def test_kit_antenna_diodes_stop_transient(kit, tmp_path):
    # The kit's file is found through the sourcepath that .spiceinit sets.
    folder = tmp_path / "kit_form"
    deck = place_deck(folder, "pad_edges.sp", kit, netlist="sg13g2_io.spi",
                      vdd=TYPICAL.vdd, iovdd=TYPICAL.iovdd, half=TYPICAL.iovdd / 2)
    with pytest.raises(SimulationError) as caught:
        spice.run_deck(folder)
    assert caught.value.deck == deck
    assert "Timestep too small" in caught.value.message
    assert caught.value.message in log_lines(folder)


@pytest.mark.spice
def test_built_netlist_transient_crosses_half_supply(kit, tmp_path):
    path = built_netlist(kit, "sg13g2_IOPadOut4mA", tmp_path)
    folder = tmp_path / "built"
    deck = place_deck(folder, "pad_edges.sp", kit, netlist=os.path.relpath(path, folder),
                      vdd=TYPICAL.vdd, iovdd=TYPICAL.iovdd, half=TYPICAL.iovdd / 2)
    spice.run_deck(folder)
    found = spice.read_measures(deck, folder / spice.MEASURES, ("t_rise", "t_fall"))

    # c2p rises at 1 ns and falls at 6 ns
    assert 1e-9 < found["t_rise"] < 6e-9
    assert 6e-9 < found["t_fall"] < 12e-9


@pytest.mark.spice
def test_kit_floating_body_makes_input_pad_singular(kit, tmp_path):
    folder = tmp_path / "kit_form"
    deck = place_deck(folder, "pad_in_op.sp", kit, netlist="sg13g2_io.spi",
                      vdd=TYPICAL.vdd, iovdd=TYPICAL.iovdd, pad=TYPICAL.iovdd)
    with pytest.raises(SimulationError) as caught:
        spice.run_deck(folder)
    assert caught.value.deck == deck
    assert "singular matrix" in caught.value.message.lower()
    assert "sub!" in caught.value.message
    assert caught.value.message in log_lines(folder)


@pytest.mark.spice
@pytest.mark.parametrize("level, p2c", [("high", TYPICAL.vdd), ("low", 0.0)])
def test_built_input_pad_operating_point_clean(kit, tmp_path, level, p2c):
    path = built_netlist(kit, "sg13g2_IOPadIn", tmp_path)
    folder = tmp_path / "built"
    pad_voltage = TYPICAL.iovdd if level == "high" else 0.0
    deck = place_deck(folder, "pad_in_op.sp", kit, netlist=os.path.relpath(path, folder),
                      vdd=TYPICAL.vdd, iovdd=TYPICAL.iovdd, pad=pad_voltage)
    log, _ = spice.run_deck(folder)
    assert "singular" not in log.lower()
    assert "gmin stepping" not in log.lower()
    found = spice.read_measures(deck, folder / spice.MEASURES, ("v_p2c",))
    assert found["v_p2c"] == pytest.approx(p2c, abs=0.01)


# ------------------------------------------------------------------------------
# Header and circuit of every variant
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    return netlist.build(kit, DRIVERS + ["sg13g2_IOPadIn"], folder)


def test_variants_written(built):
    for pad in DRIVERS:
        expected = set(netlist.VARIANTS) - ({"stage_off"} if pads.PADS[pad].enable else set())
        assert {variant for name, variant in built if name == pad} == expected
    assert [variant for name, variant in built if name == "sg13g2_IOPadIn"] == ["full"]


@pytest.mark.parametrize("variant", netlist.VARIANTS)
def test_header_names_generator_kit_files_and_changes(kit, built, variant):
    text = built["sg13g2_IOPadOut4mA", variant].read_text()
    head = header(text)

    # generator and kit files
    assert head.splitlines()[0] == f"* sg13g2_IOPadOut4mA ({variant})"
    assert "bidirpadwatch" in head and "netlist builder" in head
    for path in (kit.io_spice, kit.diodes):
        digest = hashlib.sha256(path.read_bytes()).hexdigest()
        assert f"{path.relative_to(kit.root)} sha256 {digest}" in head

    # changes, numbered
    changes = re.findall(r"^\*\s+(\d+)\. (.*)$", head, re.MULTILINE)
    assert [int(number) for number, _ in changes] == list(range(1, len(changes) + 1))
    texts = [change for _, change in changes]
    assert len(texts) == (2 if variant == "full" else 3)
    assert all(word in texts[0] for word in ("dantenna_tt0", "dpantenna_tt0", "tt=0"))
    assert all(word in texts[1] for word in ("sub!", "rppd", "sg13g2_SecondaryProtection", "iovss"))
    if variant == "stage_off":
        assert all(word in texts[2] for word in ("stage_off", "Xnclamp", "Xpclamp", "iovss", "iovdd"))
    if variant == "no_esd":
        assert all(word in texts[2] for word in ("no_esd", "Xdcndiode", "Xdcpdiode"))


def test_input_pad_header_has_kit_changes_only(built):
    head = header(built["sg13g2_IOPadIn", "full"].read_text())
    assert len(re.findall(r"^\*\s+\d+\. ", head, re.MULTILINE)) == 2
    assert "Variant" not in head


@pytest.mark.parametrize("pad", DRIVERS + ["sg13g2_IOPadIn"])
def test_full_netlist_is_kit_with_two_changes(kit_text, built, pad):
    kit = subckts(kit_text)
    ours = subckts(built[pad, "full"].read_text())
    assert set(ours) == set(kit) | {"dantenna_tt0", "dpantenna_tt0"}
    for name, lines in kit.items():
        assert ours[name] == kit_changes(name, lines), name

    # no untied body, no kit antenna left
    assert "sub!" not in sum(ours["sg13g2_SecondaryProtection"], [])
    assert ["XR", "pad", "core", "iovss", "rppd", "l=2.0um", "w=1.0um"] in ours["sg13g2_SecondaryProtection"]
    for lines in ours.values():
        for tokens in lines:
            if tokens[0][0] in "xX":
                assert not set(tokens) & set(ANTENNAS)


def test_antenna_copies_differ_from_kit_only_in_transit_time(kit_text, diodes_text, built):
    text = built["sg13g2_IOPadOut4mA", "full"].read_text()
    for model in ANTENNA_MODELS:
        theirs = model_parameters(diodes_text, model)
        ours = model_parameters(text, model + "_tt0")
        if "tt" in theirs:
            assert float(theirs["tt"]) > 0
            theirs["tt"] = "0"
        assert ours == theirs, model

    kit_diodes = subckts(diodes_text)
    ours = subckts(text)
    for name in ANTENNAS:
        expected = [[t + "_tt0" if t in ANTENNAS + ANTENNA_MODELS else t for t in tokens]
                    for tokens in kit_diodes[name]]
        assert ours[name + "_tt0"] == expected


@pytest.mark.parametrize("pad", DRIVERS)
def test_stage_off_ties_clamp_gates(kit_text, diodes_text, built, pad):
    kit = subckts(kit_text)
    full = subckts(built[pad, "full"].read_text())
    # extract builds no stage-off copy of a pad with an enable; the builder still makes one
    if (pad, "stage_off") in built:
        ours = subckts(built[pad, "stage_off"].read_text())
    else:
        ours = subckts(netlist.build_text(kit_text, diodes_text, pad, "stage_off"))

    # gate position from the clamp cell's own port list
    expected = []
    for tokens in kit[pad]:
        tokens = list(tokens)
        if tokens[0] in ("Xnclamp", "Xpclamp"):
            ports = kit[tokens[-1]][0][2:]
            gate = 1 + ports.index("gate")
            tokens[gate] = "iovss" if tokens[0] == "Xnclamp" else "iovdd"
        expected.append(tokens)
    assert ours[pad] == expected
    assert ours[pad] != full[pad]

    for name in kit:
        if name != pad:
            assert ours[name] == full[name], name


@pytest.mark.parametrize("pad", DRIVERS)
def test_no_esd_drops_pad_diodes_only(kit_text, built, pad):
    kit = subckts(kit_text)
    full = subckts(built[pad, "full"].read_text())
    ours = subckts(built[pad, "no_esd"].read_text())

    names = [tokens[0] for tokens in ours[pad]]
    assert "Xdcndiode" not in names and "Xdcpdiode" not in names
    assert ours[pad] == [t for t in kit[pad] if t[0] not in ("Xdcndiode", "Xdcpdiode")]
    assert len(kit[pad]) - len(ours[pad]) == 2

    # diode cells themselves stay for the other pads
    for name in kit:
        if name != pad:
            assert ours[name] == full[name], name


# ------------------------------------------------------------------------------
# Bad requests and bad kit files
# ------------------------------------------------------------------------------

def copy_kit(root, diodes_text, io_text):
    io = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
    diodes = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "diodes.lib"
    io.parent.mkdir(parents=True)
    diodes.parent.mkdir(parents=True)
    io.write_text(io_text)
    diodes.write_text(diodes_text)
    return Kit(root)


def without_subckt(text, name):
    changed = re.sub(rf"^\.subckt {name}\b.*?^\.ends {name}\s*$", "", text,
                     flags=re.MULTILINE | re.DOTALL)
    assert changed != text
    return changed


def test_unknown_pad_fails(kit, kit_text, diodes_text, tmp_path):
    with pytest.raises(InputError, match="sg13g2_IOPadNone"):
        netlist.build_text(kit_text, diodes_text, "sg13g2_IOPadNone")
    with pytest.raises(InputError):
        netlist.build(kit, ["sg13g2_IOPadNone"], tmp_path)


def test_unknown_variant_fails(kit_text, diodes_text):
    with pytest.raises(InputError):
        netlist.build_text(kit_text, diodes_text, "sg13g2_IOPadOut4mA", "stage_of")


def test_stage_off_of_input_pad_fails(kit_text, diodes_text):
    with pytest.raises(InputError):
        netlist.build_text(kit_text, diodes_text, "sg13g2_IOPadIn", "stage_off")


@pytest.mark.parametrize("antenna", ANTENNAS)
def test_diodes_without_antenna_fail(kit_text, diodes_text, tmp_path, antenna):
    kit = copy_kit(tmp_path, without_subckt(diodes_text, antenna), kit_text)
    with pytest.raises(InputError, match=antenna):
        netlist.build(kit, ["sg13g2_IOPadOut4mA"], tmp_path / "out")
    assert not list((tmp_path / "out").glob("*.sp"))


@pytest.mark.parametrize("model", ["darea", "dpcorner"])
def test_diodes_without_antenna_model_fail(kit_text, diodes_text, model):
    garbled = re.sub(rf"^\.model\s+{model}\s.*$", "", diodes_text,
                     flags=re.MULTILINE | re.IGNORECASE)
    assert garbled != diodes_text
    with pytest.raises(InputError, match=model):
        netlist.build_text(kit_text, garbled, "sg13g2_IOPadOut4mA")


def test_kit_without_floating_body_fails(kit_text, diodes_text):
    tied = kit_text.replace("XR pad core sub! rppd", "XR pad core iovss rppd")
    assert tied != kit_text
    with pytest.raises(InputError, match="sub!"):
        netlist.build_text(tied, diodes_text, "sg13g2_IOPadIn")


@pytest.mark.parametrize("cell", ["sg13g2_IOPadOut4mA", "sg13g2_Clamp_N2N2D"])
def test_kit_subckt_without_ends_fails(kit_text, diodes_text, cell):
    cut = kit_text.replace(f".ends {cell}\n", "\n")
    assert cut != kit_text
    with pytest.raises(InputError, match=cell):
        netlist.build_text(cut, diodes_text, "sg13g2_IOPadOut4mA")


def test_missing_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(InputError):
        netlist.build(Kit(tmp_path / "nokit"), ["sg13g2_IOPadOut4mA"], tmp_path / "out")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(InputError):
        Kit()
