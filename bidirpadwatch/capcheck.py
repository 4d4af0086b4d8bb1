# ==============================================================================
# capcheck.py   written pin capacitance against a fresh charge run
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from .corners import CORNERS
from .errors import InputError, SimulationError
from .jobs import Runner
from .kit import Kit
from .liberty.characterize import cap_job, cap_pins
from .liberty.header import read_header
from .pads import PADS
from .runfolder import MARKER, liberty_name

# The specification's capacitance bound
BOUND_PCT = 5.0
BOUND_F = 10e-15

# A slower input ramp than extraction uses, so the run is not a copy of it
RAMP = 0.4e-9


def within(written, measured):
    """True when written lies within the larger of 5% and 10 fF of measured (farads)."""
    return abs(written - measured) <= max(BOUND_PCT / 100 * abs(measured), BOUND_F)


def written_capacitance(path, header):
    """Capacitance, rise and fall in farads of every measured pin of every cell, by (cell, pin)."""
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise InputError(f"{path}: unreadable: {error}") from None
    except Exception as error:                     # the parser raises its own types
        raise InputError(f"{path}: does not parse: {error}") from None
    cells = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        if name not in PADS:
            raise InputError(f"{path}: unknown cell {name}")
        for pin in cap_pins(PADS[name]):
            pins = [p for p in cell.get_groups("pin") if p.args[0] == pin]
            if not pins:
                raise InputError(f"{path}: {name} has no pin {pin}")
            values = {}
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
                value = pins[0][attribute]
                if value is None:
                    raise InputError(f"{path}: {name} pin {pin} has no {attribute}")
                values[attribute] = float(value) * header.capacitance
            cells[name, pin] = values
    if not cells:
        raise InputError(f"{path}: no cell")
    return cells


def compare(written, measured):
    """Rows (cell, pin, name, written F, measured F, pass) over every figure of every pin."""
    rows = []
    for key in sorted(written):
        if key not in measured:
            raise InputError(f"no charge run for {key[0]} pin {key[1]}")
        for name, value in written[key].items():
            rows.append((*key, name, value, measured[key][name], within(value, measured[key][name])))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(prog="bidirpadwatch capcheck")
    parser.add_argument("run", help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        manifest = json.loads((run / MARKER).read_text())
        corners = [CORNERS[c] for c in manifest["corners"]]
    except (OSError, ValueError, KeyError) as error:
        print(f"capcheck: error: {run} is not a readable run folder ({error})", file=sys.stderr)
        return 2

    failed = False
    try:
        kit = Kit()
        runner = Runner(run / "capcheck", kit.spiceinit, workers=args.jobs)
        plans, jobs = [], {}
        for corner in corners:
            header = read_header(kit.io_liberty(corner))
            path = run / "liberty" / f"{liberty_name(corner)}.lib"
            written = written_capacitance(path, header)
            for cell, pin in written:
                netlist = run / "netlists" / f"{cell}.sp"
                if not netlist.is_file():
                    raise InputError(f"netlist missing: {netlist}")
                jobs[corner.name, cell, pin] = cap_job(PADS[cell], corner, header, netlist, RAMP,
                                                       "capcheck", pin)
            plans.append((corner, header, path, written))
        results = runner.run(list(jobs.values()))
    except InputError as error:
        print(f"capcheck: error: {error}", file=sys.stderr)
        return 2
    except SimulationError as error:
        print(f"capcheck: error: {error}", file=sys.stderr)
        return 1

    for corner, header, path, written in plans:
        measured = {}
        for cell, pin in written:
            job = jobs[corner.name, cell, pin]
            swing = header.voltage["iovdd" if pin == "pad" else "vdd"]
            rise = results[job.name].measures["q_rise"] / swing
            fall = -results[job.name].measures["q_fall"] / swing
            measured[cell, pin] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise,
                                   "fall_capacitance": fall}
        print(f"{corner.name:<5} {path}")
        for cell, pin, name, value, reference, passed in compare(written, measured):
            failed |= not passed
            print(f"  {cell:<22} {pin:<6} {name:<17} written {value * 1e15:8.2f} fF  charge run "
                  f"{reference * 1e15:8.2f} fF  {'pass' if passed else 'FAIL'}")
    print(f"capacitance check: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0
