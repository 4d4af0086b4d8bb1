# ==============================================================================
# header.py   library header read from the kit's sg13g2_io Liberty
# ==============================================================================

import re
from dataclasses import dataclass

from liberty.parser import parse_liberty

from ..errors import InputError

# Attributes copied unchanged into every written library
COPIED = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "capacitive_load_unit",
    "leakage_power_unit", "pulling_resistance_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition",
    "nom_process", "nom_temperature", "nom_voltage",
)
GROUPS = ("operating_conditions", "input_voltage", "output_voltage")

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15,
         "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12, "fw": 1e-15,
         "v": 1.0, "mv": 1e-3, "a": 1.0, "ma": 1e-3, "ua": 1e-6, "na": 1e-9}


def _scale(text, unit):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", str(text).strip('"'))
    if not match or not match.group(2).lower().endswith(unit):
        raise InputError(f"Liberty unit {text!r} is not a {unit} unit")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


@dataclass
class Header:
    path: str
    name: str
    attributes: list
    groups: list
    time: float          # seconds per library time unit
    capacitance: float   # farads per library capacitance unit
    power: float         # watts per library leakage power unit
    thresholds: dict
    derate: float
    max_transition: float  # default_max_transition in library time units
    voltage: dict
    library: object

    text: str = ""

    def cell(self, cell):
        """One cell group, parsed alone because a whole kit library takes a second to parse."""
        match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', self.text, re.MULTILINE)
        if not match:
            raise InputError(f"{self.path}: no cell {cell}")
        depth, end = 1, match.end()
        while depth:
            opening, closing = self.text.find("{", end), self.text.find("}", end)
            if closing < 0:
                raise InputError(f"{self.path}: cell {cell} has no closing brace")
            if 0 <= opening < closing:
                depth, end = depth + 1, opening + 1
            else:
                depth, end = depth - 1, closing + 1
        try:
            library = parse_liberty(f"library (cell) {{\n{self.text[match.start():end]}\n}}\n")
        except Exception as error:                 # the parser raises its own types
            raise InputError(f"{self.path}: cell {cell} does not parse: {error}") from None
        return library.get_group("cell", cell)

    def index(self, cell, pin="pad", related="c2p", table="cell_rise", timing_type="combinational"):
        """index_1 and index_2 of a kit table, as the grid's starting points."""
        group = self.cell(cell)
        for pin_group in group.get_groups("pin"):
            if pin_group.args[0] != pin:
                continue
            for timing in pin_group.get_groups("timing"):
                kind = str(timing["timing_type"] or "combinational").strip('"')
                if str(timing["related_pin"]).strip('"') == related and kind == timing_type:
                    values = timing.get_group(table)
                    return ([float(x) for x in values.get_array("index_1")[0]],
                            [float(x) for x in values.get_array("index_2")[0]])
        raise InputError(f"{self.path}: {cell} has no {related} to {pin} {timing_type} {table} table")


def read_header(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise InputError(f"kit Liberty unreadable: {path}: {error}") from None
    first = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    head = text[:first.start()] + "}\n" if first else text
    try:
        library = parse_liberty(head)
    except Exception as error:                     # the parser raises its own types
        raise InputError(f"kit Liberty does not parse: {path}: {error}") from None

    attributes = []
    for name in COPIED:
        value = library[name]
        if value is None:
            raise InputError(f"kit Liberty {path}: header has no {name}")
        attributes.append((name, value))
    voltage = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            supply, volts = attribute.value
            voltage[str(supply)] = float(volts)
            attributes.append(("voltage_map", attribute.value))
    for supply in ("vdd", "iovdd", "vss", "iovss"):
        if supply not in voltage:
            raise InputError(f"kit Liberty {path}: no voltage_map for {supply}")
    groups = [g for name in GROUPS for g in library.get_groups(name)]
    if not library.get_groups("operating_conditions"):
        raise InputError(f"kit Liberty {path}: no operating_conditions")

    try:
        load_value, load_unit = library["capacitive_load_unit"]
        if str(load_unit).lower() not in UNITS or not str(load_unit).lower().endswith("f"):
            raise ValueError(f"capacitive_load_unit {load_unit} is no capacitance unit")
        thresholds = {name: float(library[name]) for name in COPIED if "threshold_pct" in name}
        max_transition = float(library["default_max_transition"])
        if not max_transition > 0:
            raise ValueError(f"default_max_transition {max_transition:g} is not positive")
        return Header(
            path=str(path), name=str(library.args[0]), attributes=attributes, groups=groups,
            time=_scale(library["time_unit"], "s"),
            capacitance=float(load_value) * UNITS[str(load_unit).lower()],
            power=_scale(library["leakage_power_unit"], "w"),
            thresholds=thresholds, derate=float(library["slew_derate_from_library"]),
            max_transition=max_transition, voltage=voltage, library=library, text=text)
    except (InputError, ValueError, TypeError, KeyError) as error:
        raise InputError(f"kit Liberty {path}: header value unreadable: {error}") from None
