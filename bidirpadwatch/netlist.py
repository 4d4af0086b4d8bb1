# ==============================================================================
# netlist.py   flat pad netlists that ngspice 45 can simulate
# ==============================================================================

import re
from pathlib import Path

from . import __version__
from .errors import InputError
from .kit import sha256
from .pads import PADS

ANTENNAS = ("dantenna", "dpantenna")
ANTENNA_MODELS = ("darea", "dperim", "dcorner", "dparea", "dpperim", "dpcorner")
SUFFIX = "_tt0"

VARIANTS = ("full", "stage_off", "no_esd")

CHANGES = {
    "antenna": (
        "dantenna and dpantenna are replaced by dantenna_tt0 and dpantenna_tt0, copied "
        "from the kit's diodes.lib with tt=0 in their six models. With the kit's transit "
        "time every pad transient stops with 'timestep too small' at a diode node. "
        "DC current and reverse-bias capacitance are unchanged."),
    "substrate": (
        "The body node sub! of the rppd resistor in sg13g2_SecondaryProtection is tied "
        "to iovss. It is local to each instance and floating, which makes every "
        "operating point of a pad with a receiver singular."),
    "stage_off": (
        "Variant stage_off: in {pad}, the gate of Xnclamp is tied to iovss and the gate "
        "of Xpclamp to iovdd in place of the level shifters' outputs, so the output "
        "stage is off and acts only as a clamp."),
    "no_esd": (
        "Variant no_esd: in {pad}, Xdcndiode and Xdcpdiode are removed."),
}


# ------------------------------------------------------------------------------
# Kit text
# ------------------------------------------------------------------------------

def split_subckts(text):
    """Return the file as a list of blocks, each a subckt (name, lines) or loose lines (None, lines)."""
    blocks, current, name = [], [], None
    for line in text.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            if name is not None:
                raise InputError(f"kit netlist: subckt {name} has no .ends")
            if current:
                blocks.append((None, current))
            current, name = [line], head[1]
        elif head and head[0].lower() == ".ends" and name is not None:
            current.append(line)
            blocks.append((name, current))
            current, name = [], None
        else:
            current.append(line)
    if name is not None:
        raise InputError(f"kit netlist: subckt {name} has no .ends")
    if current:
        blocks.append((None, current))
    return blocks


def _instance_model(tokens):
    """Index of the subckt name on an X line: the last token that is not a parameter."""
    for index in range(len(tokens) - 1, 0, -1):
        if "=" not in tokens[index]:
            return index
    raise InputError(f"kit netlist: no subckt name on line: {' '.join(tokens)}")


def antenna_block(diodes_text):
    """dantenna_tt0 and dpantenna_tt0 with their models, copied from the kit with tt=0."""
    models = {}
    for line in diodes_text.splitlines():
        match = re.match(r"\.model\s+(\w+)\s", line, re.IGNORECASE)
        if match and match.group(1) in ANTENNA_MODELS:
            renamed = re.sub(r"^(\.model\s+)(\w+)", lambda m: m.group(1) + m.group(2) + SUFFIX,
                             line, flags=re.IGNORECASE)
            if re.search(r"\btt\s*=", renamed):
                renamed = re.sub(r"\btt\s*=\s*[^\s)]+", "tt=0", renamed)
            models[match.group(1)] = renamed
    missing = [m for m in ANTENNA_MODELS if m not in models]
    if missing:
        raise InputError(f"kit diodes.lib: models missing: {', '.join(missing)}")

    subckts = {name: lines for name, lines in split_subckts(diodes_text) if name in ANTENNAS}
    missing = [a for a in ANTENNAS if a not in subckts]
    if missing:
        raise InputError(f"kit diodes.lib: subckts missing: {', '.join(missing)}")

    out = [models[m] for m in ANTENNA_MODELS]
    for name in ANTENNAS:
        for line in subckts[name]:
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            keyword = tokens[0].lower()
            if keyword in (".subckt", ".ends"):
                tokens[1] = name + SUFFIX
            elif keyword[0] == "d":
                tokens[3] = tokens[3] + SUFFIX
            out.append(" ".join(tokens))
    return out


# ------------------------------------------------------------------------------
# Changes
# ------------------------------------------------------------------------------

def _rename_antennas(lines):
    out = []
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            index = _instance_model(tokens)
            if tokens[index] in ANTENNAS:
                tokens[index] += SUFFIX
                line = " ".join(tokens)
        out.append(line)
    return out


def _tie_substrate(lines):
    out, tied = [], 0
    for line in lines:
        tokens = line.split()
        if "sub!" in tokens:
            tokens = ["iovss" if t == "sub!" else t for t in tokens]
            line, tied = " ".join(tokens), tied + 1
        out.append(line)
    if not tied:
        raise InputError("kit netlist: sg13g2_SecondaryProtection has no sub! node")
    return out


def _stage_off(lines, pad):
    out, tied = [], set()
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0] in ("Xnclamp", "Xpclamp"):
            rail = "iovss" if tokens[0] == "Xnclamp" else "iovdd"
            tokens[4] = rail
            line = " ".join(tokens)
            tied.add(tokens[0])
        out.append(line)
    if tied != {"Xnclamp", "Xpclamp"}:
        raise InputError(f"{pad}: has no output stage to turn off")
    return out


def _no_esd(lines, pad):
    out = [l for l in lines if not (l.split() and l.split()[0] in ("Xdcndiode", "Xdcpdiode"))]
    if len(lines) - len(out) != 2:
        raise InputError(f"{pad}: ESD diodes Xdcndiode and Xdcpdiode not found")
    return out


# ------------------------------------------------------------------------------
# Builder
# ------------------------------------------------------------------------------

def build_text(kit_text, diodes_text, pad, variant="full", hashes=None):
    """One flat netlist with every subckt of the kit's sg13g2_io, changed as its header says."""
    if variant not in VARIANTS:
        raise InputError(f"unknown netlist variant {variant}")
    blocks = split_subckts(kit_text)
    names = [name for name, _ in blocks if name]
    if pad not in names:
        raise InputError(f"kit netlist has no subckt {pad}")

    body = []
    for name, lines in blocks:
        if name is None:
            continue
        lines = _rename_antennas(lines)
        if name == "sg13g2_SecondaryProtection":
            lines = _tie_substrate(lines)
        if name == pad and variant == "stage_off":
            lines = _stage_off(lines, pad)
        if name == pad and variant == "no_esd":
            lines = _no_esd(lines, pad)
        body += lines + [""]

    changes = [CHANGES["antenna"], CHANGES["substrate"]]
    if variant != "full":
        changes.append(CHANGES[variant].format(pad=pad))

    head = [f"* {pad} ({variant})",
            f"* generated by bidirpadwatch {__version__} netlist builder; do not edit",
            "* kit files:"]
    for path, digest in sorted((hashes or {}).items()):
        head.append(f"*   {path} sha256 {digest}")
    head.append("* changes to the kit's circuit:")
    for number, change in enumerate(changes, 1):
        head.append(f"*   {number}. {change}")
    head.append("")

    return "\n".join(head + antenna_block(diodes_text) + [""] + body) + "\n"


def netlist_name(pad, variant):
    return f"{pad}.sp" if variant == "full" else f"{pad}.{variant}.sp"


def build(kit, pads, folder, variants=VARIANTS):
    """Write the netlists of each pad under folder and return their paths by (pad, variant)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit_text = Path(kit.io_spice).read_text()
    diodes_text = Path(kit.diodes).read_text()
    hashes = {
        str(Path(kit.io_spice).relative_to(kit.root)): sha256(kit.io_spice),
        str(Path(kit.diodes).relative_to(kit.root)): sha256(kit.diodes),
    }
    paths = {}
    for pad in pads:
        for variant in variants:
            if variant != "full" and not _has_stage(kit_text, pad):
                continue
            # a pad with an enable is turned off through it, so it needs no stage-off copy
            if variant == "stage_off" and pad in PADS and PADS[pad].enable:
                continue
            path = folder / netlist_name(pad, variant)
            path.write_text(build_text(kit_text, diodes_text, pad, variant, hashes))
            paths[pad, variant] = path
    return paths


def _has_stage(kit_text, pad):
    for name, lines in split_subckts(kit_text):
        if name == pad:
            return any(l.split() and l.split()[0] == "Xnclamp" for l in lines)
    return False
