# ==============================================================================
# characterize.py   c2p to pad arcs, pin capacitance and leakage
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np

from ..errors import MeasureError
from ..jobs import Job

QUANTITIES = ("delay_rise", "slew_rise", "delay_fall", "slew_fall")
TABLES = {"delay_rise": "cell_rise", "slew_rise": "rise_transition",
          "delay_fall": "cell_fall", "slew_fall": "fall_transition"}

# Grid refinement: points are added where bilinear interpolation at a cell
# centre misses the simulated value by more than this share of the arc bound.
ARC_BOUND_PCT = 5.0
ARC_BOUND_S = 2e-12
SHARE = 0.5
ROUNDS = 3

START = 0.2e-9                  # s, before the first input ramp
SETTLE_MARGIN = 3.0             # windows of delay plus slew per edge
MAX_STEP_SHARE = 1 / 200        # of the edge window
LEAK_STATES = (("!c2p&!pad", 0.0), ("c2p&pad", 1.0))


@dataclass
class Arcs:
    slews: list
    loads: list
    points: dict = field(default_factory=dict)      # (slew, load) -> measures
    centres: dict = field(default_factory=dict)     # (slew, load) -> measures
    worst: dict = field(default_factory=dict)       # quantity -> (error s, allowed s, point)


def _ramp(header, slew, edge):
    """0-100% time of the straight input ramp whose threshold time on this edge equals slew."""
    span = (header.thresholds[f"slew_upper_threshold_pct_{edge}"]
            - header.thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100.0
    return slew * header.time * header.derate / span


def arc_values(pad, corner, header, slew, load, window):
    rise_start = START
    rise_end = rise_start + _ramp(header, slew, "rise")
    fall_start = rise_end + window
    fall_end = fall_start + _ramp(header, slew, "fall")
    stop = fall_end + window
    vdd, iovdd = header.voltage["vdd"], header.voltage["iovdd"]
    th = header.thresholds
    return {
        "pad": pad.name, "ports": " ".join(pad.ports), "vdd": vdd, "iovdd": iovdd,
        "c2p_en": vdd, "slew": slew * header.time, "load": load * header.capacitance,
        "rise_start": rise_start, "rise_end": rise_end,
        "fall_start": fall_start, "fall_end": fall_end,
        "step": 1e-12, "stop": stop, "max_step": max(1e-12, window * MAX_STEP_SHARE),
        "check_low": stop - 0.01 * window,
        "in_rise": th["input_threshold_pct_rise"] / 100 * vdd,
        "in_fall": th["input_threshold_pct_fall"] / 100 * vdd,
        "out_rise": th["output_threshold_pct_rise"] / 100 * iovdd,
        "out_fall": th["output_threshold_pct_fall"] / 100 * iovdd,
        "rise_low": th["slew_lower_threshold_pct_rise"] / 100 * iovdd,
        "rise_high": th["slew_upper_threshold_pct_rise"] / 100 * iovdd,
        "fall_low": th["slew_lower_threshold_pct_fall"] / 100 * iovdd,
        "fall_high": th["slew_upper_threshold_pct_fall"] / 100 * iovdd,
    }


def arc_job(pad, corner, header, netlist, slew, load, window, tag):
    values = arc_values(pad, corner, header, slew, load, window)
    return Job(f"{pad.short}.arc.{corner.name}.{tag}.s{slew:.6g}.c{load:.6g}", "arc.sp", values,
               corner, netlist,
               measures=QUANTITIES + ("settled_high", "settled_low"))


def arc_result(result, header):
    """Delays and slews in library units, after the settling checks."""
    measures = result.measures
    iovdd = header.voltage["iovdd"]
    if measures["settled_high"] < 0.99 * iovdd or measures["settled_low"] > 0.01 * iovdd:
        raise MeasureError(f"{result.folder}: pad did not settle within the window "
                           f"({measures['settled_high']:.4f} V high, {measures['settled_low']:.4f} V low)")
    out = {}
    for name in QUANTITIES:
        value = measures[name]
        if value <= 0:
            raise MeasureError(f"{result.folder}: {name} is {value:.4g} s")
        if name.startswith("slew"):
            value /= header.derate
        out[name] = value / header.time
    return out


# ------------------------------------------------------------------------------
# Grid refinement
# ------------------------------------------------------------------------------

def bilinear_centre(arcs, i, j, name):
    corners = [arcs.points[arcs.slews[a], arcs.loads[b]][name] for a in (i, i + 1) for b in (j, j + 1)]
    return float(np.mean(corners))


def allowed(value, header):
    return SHARE * max(ARC_BOUND_PCT / 100 * abs(value), ARC_BOUND_S / header.time)


def centre_misses(arcs, header):
    """Cells whose centre misses, and the worst interpolation error per quantity."""
    misses, worst = [], {}
    for i in range(len(arcs.slews) - 1):
        for j in range(len(arcs.loads) - 1):
            point = (_mid(arcs.slews, i), _mid(arcs.loads, j))
            simulated = arcs.centres[point]
            failed = False
            for name in QUANTITIES:
                error = abs(bilinear_centre(arcs, i, j, name) - simulated[name])
                limit = allowed(simulated[name], header)
                if name not in worst or error / limit > worst[name][0] / worst[name][1]:
                    worst[name] = (error, limit, point)
                failed |= error > limit
            if failed:
                misses.append((i, j))
    return misses, worst


def _mid(axis, i):
    return round((axis[i] + axis[i + 1]) / 2, 9)


def refine(axis, cells, which):
    """New axis with the midpoint of every interval named by cells."""
    points = set(axis)
    for cell in cells:
        i = cell[which]
        points.add(_mid(axis, i))
    return sorted(points)


# ------------------------------------------------------------------------------
# Pin capacitance and leakage
# ------------------------------------------------------------------------------

def cap_job(pad, corner, header, netlist, ramp=0.1e-9, tag="pincap"):
    vdd, iovdd = header.voltage["vdd"], header.voltage["iovdd"]
    window = 5e-9
    return Job(f"{pad.short}.{tag}.{corner.name}", "pin_cap.sp", {
        "pad": pad.name, "ports": " ".join(pad.ports), "vdd": vdd, "iovdd": iovdd, "c2p_en": vdd,
        "rise_start": START, "rise_end": START + ramp, "fall_start": START + ramp + window,
        "fall_end": START + 2 * ramp + window, "step": 1e-12, "stop": START + 2 * (ramp + window),
        "max_step": 5e-12}, corner, netlist, measures=("q_rise", "q_fall"))


def pin_capacitance(result, header):
    vdd = header.voltage["vdd"]
    rise = result.measures["q_rise"] / vdd / header.capacitance
    fall = -result.measures["q_fall"] / vdd / header.capacitance
    if rise <= 0 or fall <= 0:
        raise MeasureError(f"{result.folder}: c2p charge has the wrong sign ({rise:.4g}, {fall:.4g})")
    return {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}


# Leakage is the DC power that each supply delivers to the pad at rest, from one
# operating point per when state at the corner's temperature. c2p is held by an
# ideal source at 0 V or vdd as the state names it, c2p_en (on pads that have one)
# at vdd so that the driver is enabled, and the pad pin is left open with no load
# or source, so the driver alone sets its level, which is checked against the state
# to 1% of iovdd. The iovdd figure is the power of the iovdd source.
# The vdd figure is the power of the vdd source plus that of the c2p and c2p_en
# sources, because in the chip those pins are driven from the core vdd rail and
# the driving cell's own leakage does not contain the current they draw. The
# ground sources sit at 0 V and deliver none. The group without a when condition
# holds the mean of the states.

def leak_jobs(pad, corner, header, netlist):
    vdd, iovdd = header.voltage["vdd"], header.voltage["iovdd"]
    jobs = []
    for index, (when, level) in enumerate(LEAK_STATES):
        jobs.append(Job(f"{pad.short}.leak.{corner.name}.{index}", "leakage.sp", {
            "pad": pad.name, "ports": " ".join(pad.ports), "vdd": vdd, "iovdd": iovdd,
            "c2p": level * vdd, "c2p_en": vdd}, corner, netlist,
            measures=("p_vdd", "p_iovdd", "v_pad")))
    return jobs


def leakage(results, pad, corner, header):
    iovdd = header.voltage["iovdd"]
    states = []
    for index, (when, level) in enumerate(LEAK_STATES):
        result = results[f"{pad.short}.leak.{corner.name}.{index}"]
        measures = result.measures
        if abs(measures["v_pad"] - level * iovdd) > 0.01 * iovdd:
            raise MeasureError(f"{result.folder}: pad at {measures['v_pad']:.4f} V, "
                               f"not the state {when}")
        states.append((when, {"vdd": measures["p_vdd"] / header.power,
                              "iovdd": measures["p_iovdd"] / header.power}))
    return states


# ------------------------------------------------------------------------------
# Load limit
# ------------------------------------------------------------------------------

def crossing(loads, transitions, limit):
    """Load at which one transition row first reaches limit, and where it lies.

    The place is "inside" the load index, "below" it (extrapolated along the
    first interval) or "beyond" it, where the row stays under the limit and the
    last load is returned instead of extrapolating past the table.
    """
    loads = np.asarray(loads, dtype=float)
    row = np.asarray(transitions, dtype=float)
    if not np.all(np.isfinite(row)):
        raise MeasureError(f"transition row {row.tolist()} holds a non-finite value")

    if row[0] >= limit:
        if row[0] == limit:
            return float(loads[0]), "inside"
        if row[1] <= row[0]:
            raise MeasureError(f"transition over {limit:g} at the first load {loads[0]:g} "
                               f"and not rising over the first interval, so no load limit can be set")
        load = loads[0] - (row[0] - limit) / (row[1] - row[0]) * (loads[1] - loads[0])
        if load <= 0:
            raise MeasureError(f"transition reaches {limit:g} at {load:.4g}, at or below zero load")
        return float(load), "below"

    above = np.nonzero(row >= limit)[0]
    if above.size == 0:
        return float(loads[-1]), "beyond"
    j = int(above[0]) - 1
    load = loads[j] + (limit - row[j]) / (row[j + 1] - row[j]) * (loads[j + 1] - loads[j])
    return float(load), "inside"


def max_capacitance(arcs, limit):
    """Load where the greater of rise_transition and fall_transition reaches limit, at the first slew."""
    slew = arcs.slews[0]
    found = []
    for quantity in ("slew_rise", "slew_fall"):
        row = [arcs.points[slew, load][quantity] for load in arcs.loads]
        found.append(crossing(arcs.loads, row, limit))
    return min(found, key=lambda item: item[0])
