#!/usr/bin/env python3
# ==============================================================================
# leakage_split.py   iovdd leakage of one pad split by device group
# ==============================================================================
# Run from the project's root; not run in CI.

import argparse
import dataclasses
import re
import sys
from pathlib import Path

from bidirpadwatch import netlist, spice
from bidirpadwatch.corners import CORNERS
from bidirpadwatch.errors import InputError
from bidirpadwatch.jobs import DEFAULT_OPTIONS, Job, Runner
from bidirpadwatch.kit import Kit
from bidirpadwatch.kitcompare import leakage_groups
from bidirpadwatch.liberty.characterize import leak_jobs, leak_states, leakage
from bidirpadwatch.liberty.header import read_header
from bidirpadwatch.pads import BUILT, PADS
from falling_edge_study import StudyRunner, VariantJob

PAD          = "sg13g2_IOPadOut4mA"
CORNER       = CORNERS["typ"]
SUPPLY       = "iovdd"
SPLIT        = "split.txt"
WORKERS      = 2
GMIN_DEFAULT = 1e-12            # S, ngspice's own, put across every diode junction

# Nets split besides the supply, to follow the current of the output and gate
# drivers on to its sink; a net the pad does not have is skipped
ONWARD = ("pad", "ngate", "pgate")

ANTENNA_COPIES = tuple(name + netlist.SUFFIX for name in netlist.ANTENNAS)
BREAKDOWN = re.compile(r"\b(bv|ibv|nbv)\s*=\s*[^\s)]+", re.IGNORECASE)

# Top-level instances and their groups
TOP_GROUPS = {
    "xdcndiode":  "ESD diodes",
    "xdcpdiode":  "ESD diodes",
    "xnclamp":    "output transistors",
    "xpclamp":    "output transistors",
    "xgatelu":    "level shifters",
    "xgatedec":   "level shifters",
    "xleveldown": "receiver",
}


# ------------------------------------------------------------------------------
# Flat pad
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Device:
    path: tuple
    model: str
    nodes: list
    parameters: list

    @property
    def name(self):
        # brackets and slashes break ngspice's @device[parameter] references
        return "X" + ".".join(re.sub(r"[^\w]", "_", part[1:]) for part in self.path)


def model_index(tokens):
    for index in range(len(tokens) - 1, 0, -1):
        if "=" not in tokens[index]:
            return index
    raise InputError(f"no subckt name on line: {' '.join(tokens)}")


def flatten(cells, name, nodes, path=()):
    """Every device below one cell, its inner nets named by the instance path."""
    head, *body, _ = cells[name]
    ports = head.split()[2:]
    if any("=" in port for port in ports):
        raise InputError(f"subckt {name} takes parameters, which the flat pad cannot carry")
    outer = dict(zip(ports, nodes))
    prefix = ".".join(part[1:] for part in path)

    def net(local):
        if local in outer or local == "0" or not prefix:
            return outer.get(local, local)
        return f"{prefix}.{local}"

    devices = []
    for line in body:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0][0] not in "xX":
            raise InputError(f"subckt {name}: the flat pad takes subckt instances only, not: {line}")
        index = model_index(tokens)
        model, inner = tokens[index], [net(node) for node in tokens[1:index]]
        if model in cells and model not in ANTENNA_COPIES:
            devices += flatten(cells, model, inner, path + (tokens[0],))
        else:
            devices.append(Device(path + (tokens[0],), model, inner, tokens[index + 1:]))
    return devices


def group_of(device, by_device):
    if by_device:
        return device.name[1:]
    names = [part.lower() for part in device.path]
    if "xsecondprot" in names:
        return "secondary protection"
    if names[0] in ("xdcndiode", "xdcpdiode"):
        return TOP_GROUPS[names[0]]
    if device.model in ANTENNA_COPIES + netlist.ANTENNAS:
        return "antenna diodes"
    return TOP_GROUPS.get(names[0], names[0][1:])


def slug(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


# ------------------------------------------------------------------------------
# Split netlist
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Meter:
    net: str
    group: str

    @property
    def node(self):
        return f"{self.net}_{slug(self.group)}"

    @property
    def source(self):
        return f"vmeter_{self.node}"

    @property
    def vector(self):
        return f"i_{self.node}"


@dataclasses.dataclass
class Junction:
    device: str
    element: str
    model: str

    @property
    def reference(self):
        return f"@d.xdut.{self.device.lower()}.{self.element.lower()}"

    @property
    def vector(self):
        return f"d_{slug(self.device)}_{self.element.lower()}"


@dataclasses.dataclass
class Split:
    path: Path
    meters: list
    junctions: list
    devices: int


def antenna_elements(cells):
    """Diode lines of each antenna copy: (element, model without the copy suffix)."""
    found = {}
    for name in ANTENNA_COPIES:
        found[name] = [(tokens[0], tokens[3].removesuffix(netlist.SUFFIX))
                       for tokens in (line.split() for line in cells[name][1:-1])
                       if tokens and tokens[0][0] in "dD"]
    return found


def split_netlist(built, pad, nets, by_device, kit_antennas, no_breakdown):
    """The built netlist with the pad flat and every device on a split net fed through its group's meter."""
    blocks = netlist.split_subckts(built.read_text())
    cells = {name: lines for name, lines in blocks if name}
    ports = cells[pad][0].split()[2:]
    devices = flatten(cells, pad, ports)
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise InputError(f"{pad}: two devices of the flat pad share a name")
    elements = antenna_elements(cells)

    meters, junctions, body = {}, [], []
    for device in devices:
        nodes = list(device.nodes)
        for position, node in enumerate(nodes):
            if node in nets:
                group = group_of(device, by_device)
                nodes[position] = meters.setdefault((node, group), Meter(node, group)).node
        model = device.model
        if model in elements:
            junctions += [Junction(device.name, element, kind) for element, kind in elements[model]]
            if kit_antennas:
                model = model.removesuffix(netlist.SUFFIX)
        body.append(" ".join([device.name] + nodes + [model] + device.parameters))
    sources = [f"{meter.source} {meter.net} {meter.node} 0" for meter in meters.values()]

    kept = [line for name, lines in blocks if name is None or name in ANTENNA_COPIES for line in lines]
    changes = [f"the pad flattened, each device on {', '.join(nets)} fed through a 0 V meter of its "
               + ("own" if by_device else "group's") + " on that net"]
    if kit_antennas:
        changes.append("the kit's dantenna and dpantenna in place of the tt=0 copies")
    if no_breakdown:
        kept = [BREAKDOWN.sub("", line) if line.lower().startswith(".model") else line for line in kept]
        changes.append("bv, ibv and nbv taken out of the six antenna models")
    text = "\n".join([f"* split: {'; '.join(changes)}"] + kept + [f".subckt {pad} {' '.join(ports)}"]
                     + sources + body + [f".ends {pad}", ""])

    suffix = ".device" if by_device else ".group"
    suffix += ".kitantenna" if kit_antennas else ""
    suffix += ".nobreakdown" if no_breakdown else ""
    path = built.with_name(f"{built.stem}{suffix}.split.sp")
    path.write_text(text)
    return Split(path, list(meters.values()), junctions, len(devices))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def split_deck(split):
    """The bench's leakage deck, also writing the supply, every meter and every antenna junction."""
    first, rest = spice.template_text("leakage.sp").split("\n", 1)
    if rest.count(".endc") != 1:
        raise InputError("leakage.sp: expected one .endc")
    added = [f"let i_{SUPPLY} = -i(v{SUPPLY})"]
    added += [f"let {meter.vector} = i(v.xdut.{meter.source})" for meter in split.meters]
    for junction in split.junctions:
        added += [f"let i{junction.vector} = {junction.reference}[id]",
                  f"let v{junction.vector} = {junction.reference}[vd]"]
    vectors = [f"i_{SUPPLY}"] + [meter.vector for meter in split.meters]
    vectors += [f"{kind}{junction.vector}" for junction in split.junctions for kind in "iv"]
    # wrdata keeps twelve digits where echo keeps four
    added += ["set wr_singlescale", "set wr_vecnames", f"wrdata {SPLIT} " + " ".join(vectors)]
    rest = rest.replace(".endc", "\n".join(added) + "\n.endc")
    return f"{first}, split by device group\n{rest}"


def split_jobs(pad, header, split, tag):
    text = split_deck(split)
    jobs = []
    for job in leak_jobs(pad, CORNER, header, split.path):
        fields = {field.name: getattr(job, field.name) for field in dataclasses.fields(Job)}
        fields.update(name=job.name.replace(".leak.", f".{tag}."), tables={SPLIT: 1})
        jobs.append(VariantJob(**fields, variant=text))
    return jobs


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def kit_figures(header, pad):
    groups = leakage_groups(header.cell(pad), f"{header.path}, {pad}")
    return {when: value * header.power for (when, supply), value in groups.items() if supply == SUPPLY}


def picoamps(current):
    return f"{current * 1e12:10.3f} pA"


def picowatts(power):
    return f"{power * 1e12:10.2f} pW"


def supply_table(columns, meters, volts, written, kit, label):
    total = columns[f"i_{SUPPLY}"]
    rows = sorted(((m.group, columns[m.vector]) for m in meters if m.net == SUPPLY), key=lambda r: -abs(r[1]))
    grouped = sum(current for _, current in rows)
    print(f"  {SUPPLY + ' ' + label:<36} {'current':>13} {'power':>13} {'share':>7}")
    for name, current in rows:
        print(f"  {name:<36} {picoamps(current)} {picowatts(current * volts)} {current / total:7.1%}")
    print(f"  {'sum of groups':<36} {picoamps(grouped)} {picowatts(grouped * volts)}")
    print(f"  {SUPPLY + ' source':<36} {picoamps(total)} {picowatts(total * volts)}"
          f"   groups - source {(grouped - total) * 1e12:+.2e} pA")
    print(f"  {'bench leakage deck':<36} {'':>13} {picowatts(written)}")
    print(f"  {'kit Liberty':<36} {'':>13} {picowatts(kit)}")


def onward_table(columns, meters, net):
    rows = sorted(((m.group, columns[m.vector]) for m in meters if m.net == net), key=lambda r: -abs(r[1]))
    print(f"  net {net}, into each group")
    for name, current in rows:
        print(f"    {name:<34} {picoamps(current)}")
    print(f"    {'sum':<34} {picoamps(sum(current for _, current in rows))}")


def junction_table(columns, junctions, gmin):
    print(f"  {'antenna junction':<41} {'vd':>9} {'id':>13} {'gmin x vd':>13} {'id less gmin':>13}")
    for junction in junctions:
        current = columns[f"i{junction.vector}"]
        volts = columns[f"v{junction.vector}"]
        label = f"{junction.device[1:]}.{junction.element} {junction.model}"
        print(f"    {label:<39} {volts:7.3f} V {picoamps(current)} {picoamps(gmin * volts)}"
              f" {picoamps(current - gmin * volts)}")


def report(pad, header, split, split_results, bench_results, tag, options, gmin, label):
    volts = header.voltage[SUPPLY]
    written = dict(leakage(bench_results, pad, CORNER, header))
    kit = kit_figures(header, pad.name)
    onward = [net for net in dict.fromkeys(m.net for m in split.meters) if net != SUPPLY]
    print(f"{pad.name}, corner {CORNER.name}, {SUPPLY} {volts:g} V, {CORNER.temp:g} C")
    print(f"  split netlist  {split.path} ({split.devices} devices, {len(split.meters)} meters)")
    print(f"  split options  {options}")
    print(f"  bench options  {DEFAULT_OPTIONS}")
    print(f"  kit Liberty    {header.path}")

    for index, (when, *_) in enumerate(leak_states(pad)):
        result = split_results[f"{pad.short}.{tag}.{CORNER.name}.{index}"]
        bench = bench_results[f"{pad.short}.leak.{CORNER.name}.{index}"]
        columns = {name: float(values[0]) for name, values in result.tables[SPLIT].items()}
        print(f"\nstate {when}")
        print(f"  split run  {result.folder}")
        print(f"  bench run  {bench.folder}\n")
        supply_table(columns, split.meters, volts, written[when][SUPPLY] * header.power, kit[when], label)
        for net in onward:
            onward_table(columns, split.meters, net)
        junction_table(columns, split.junctions, gmin)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="leakage_split.py")
    parser.add_argument("--pad", default=PAD, choices=BUILT)
    parser.add_argument("--work", default="build/leakage_split", help="folder for netlists and runs")
    parser.add_argument("--by", choices=("group", "device"), default="group")
    parser.add_argument("--gmin", type=float, help="ngspice gmin of the split runs, in S")
    changed = parser.add_mutually_exclusive_group()
    changed.add_argument("--kit-antennas", action="store_true",
                         help="the kit's dantenna and dpantenna in place of the tt=0 copies")
    changed.add_argument("--no-breakdown", action="store_true",
                         help="the antenna models without bv, ibv and nbv")
    args = parser.parse_args()

    pad = PADS[args.pad]
    kit = Kit()
    header = read_header(kit.io_liberty(CORNER))
    work = Path(args.work).resolve()

    built = netlist.build(kit, [pad.name], work / "netlists", variants=("full",))[pad.name, "full"]
    nets = (SUPPLY,) + tuple(net for net in ONWARD if net in built.read_text().split())
    split = split_netlist(built, pad.name, nets, args.by == "device", args.kit_antennas, args.no_breakdown)

    gmin = GMIN_DEFAULT if args.gmin is None else args.gmin
    options = DEFAULT_OPTIONS + ("" if args.gmin is None else f" gmin={args.gmin:g}")
    tag = "split." + args.by + ("" if args.gmin is None else f".gmin{args.gmin:g}")
    tag += ".kitantenna" if args.kit_antennas else ""
    tag += ".nobreakdown" if args.no_breakdown else ""
    splitter = StudyRunner(work / "split", kit.spiceinit, workers=WORKERS, options=options)
    split_results = splitter.run(split_jobs(pad, header, split, tag))
    bench = Runner(work / "bench", kit.spiceinit, workers=WORKERS)
    bench_results = bench.run(leak_jobs(pad, CORNER, header, built))

    report(pad, header, split, split_results, bench_results, tag, options, gmin, args.by)
    return 0


if __name__ == "__main__":
    sys.exit(main())
