"""Flat netlists of one pad, fresh and aged."""

import csv
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from . import corners, kit, models

FET_KINDS = {
    "sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__nfet_03v3_nvt": "n", "sky130_fd_pr__nfet_05v0_nvt": "n",
    "sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__esd_nfet_g5v0d10v5": "n",
    "sky130_fd_pr__pfet_01v8": "p", "sky130_fd_pr__pfet_01v8_hvt": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p", "sky130_fd_pr__pfet_g5v0d10v5": "p",
    "sky130_fd_pr__esd_pfet_g5v0d10v5": "p",
}

# kit devices with no ngspice bin at the widths the pads use, and the kind that stands in
NO_BIN = {
    "sky130_fd_pr__esd_nfet_g5v0d10v5": ("sky130_fd_pr__nfet_g5v0d10v5", 17.495),
}

# local nets that float in the schematic netlist: (subckt, net, rail port, tie subckt)
FLOATING = {
    ("sky130_fd_io__xres_esd", "tie_lo_esd"): ("VSSIO", "sky130_fd_io__tk_tie_r_out_esd"),
    ("sky130_fd_io__xres_esd", "tie_hi_esd"): ("VDDIO", "sky130_fd_io__tk_tie_r_out_esd"),
}

# what the extracted view adds to a schematic FET
LAYOUT_PARAMS = ("ad", "as", "pd", "ps")

PARAM = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.+)$")

# metal resistors of at most one square are layout jumpers of a few milliohms
JUMPER = re.compile(r"^sky130_fd_pr__res_generic_m\d$", re.IGNORECASE)
JUMPER_SQUARES = 1.0


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    flat: str
    path: str
    kind: str
    nodes: list
    params: dict
    w: float = 0.0
    l: float = 0.0
    nf: int = 1
    m: float = 1.0
    note: str = ""


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(text):
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = Subckt(words[1], ports)
            subckts[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current.lines.append(line)
    return subckts


def split_params(words):
    # "w = 5" and "w=5" both occur in the kit
    joined = " ".join(words)
    joined = re.sub(r"\s*=\s*", "=", joined)
    nodes, params = [], {}
    for word in joined.split():
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(word)
    return nodes, params


def number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(key):
            return value * scale[key]
    return value


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Flattener:
    def __init__(self, subckts, top, repair=True):
        self.subckts = subckts
        self.repair = repair
        self.top = subckts[top.lower()]
        self.devices = []
        self.others = []
        self.taken = set()
        self.changes = []

    def unique(self, name):
        base, count = name, 1
        while name.lower() in self.taken:
            count += 1
            name = f"{base}_{count}"
        self.taken.add(name.lower())
        return name

    def run(self):
        ports = {p.lower(): p for p in self.top.ports}
        self.walk(self.top, {k: v for k, v in ports.items()}, [], 1.0)
        return self

    def net(self, scope, prefix, name):
        key = name.lower()
        if key in ("0", "gnd", "gnd!"):
            return "0"
        if key in scope:
            return scope[key]
        flat = "_".join(clean(p) for p in prefix + [name])
        scope[key] = flat
        return flat

    def walk(self, sub, scope, prefix, mult):
        for (owner, netname), (rail, tie) in FLOATING.items():
            if self.repair and sub.name.lower() == owner and netname in (k for k in self.locals(sub)):
                inner = self.subckts[tie.lower()]
                instance = Subckt(inner.name, inner.ports, inner.lines)
                node_rail = self.net(scope, prefix, rail)
                node_net = self.net(scope, prefix, netname)
                path = prefix + [f"Xtie_{netname}"]
                self.changes.append(f"{'.'.join(prefix + [netname])} tied to {rail} through {tie}")
                self.walk(instance, {inner.ports[0].lower(): node_rail, inner.ports[1].lower(): node_net},
                          path, mult)
        for line in sub.lines:
            words = line.split()
            name = words[0]
            letter = name[0].lower()
            if letter == "x":
                nodes, params = split_params(words[1:])
                model = nodes[-1]
                nodes = nodes[:-1]
                local_mult = mult * number(params.get("m", "1"))
                if model.lower() in self.subckts:
                    child = self.subckts[model.lower()]
                    if len(child.ports) != len(nodes):
                        raise ValueError(f"{name} in {sub.name}: {len(nodes)} nodes for {len(child.ports)} ports")
                    inner = {p.lower(): self.net(scope, prefix, n) for p, n in zip(child.ports, nodes)}
                    self.walk(child, inner, prefix + [name], local_mult)
                else:
                    self.leaf(name, [self.net(scope, prefix, n) for n in nodes], model, params, prefix, local_mult)
            elif letter in "rcd":
                nodes, params = split_params(words[1:])
                count = 2
                flat_nodes = [self.net(scope, prefix, n) for n in nodes[:count]]
                rest = nodes[count:]
                if letter == "r" and len(rest) >= 1 and rest[0].lower() == "short":
                    rest = ["0.001"]
                if letter == "d":
                    params["m"] = repr(mult * number(params.get("m", "1")))
                elif mult != 1:
                    raise ValueError(f"{name} in {sub.name}: multiplier on a two-terminal element")
                joined = "_".join(clean(p) for p in prefix + [name])
                flat = self.unique(name[0].upper() + (joined[1:] if joined[0] in "xX" else joined))
                self.others.append(" ".join([flat] + flat_nodes + rest + [f"{k}={v}" for k, v in params.items()]))
            else:
                raise ValueError(f"unsupported element {name} in {sub.name}")

    def locals(self, sub):
        ports = {p.lower() for p in sub.ports}
        nets = set()
        for line in sub.lines:
            nodes, _ = split_params(line.split()[1:])
            for n in nodes:
                if n.lower() not in ports:
                    nets.add(n.lower())
        return nets

    def leaf(self, name, nodes, model, params, prefix, mult):
        kit_path = ".".join(prefix + [name])
        key = model.lower()
        note = ""
        if self.repair and key in NO_BIN:
            stand_in, wmin = NO_BIN[key]
            w = number(params.get("w", "0"))
            if w < wmin:
                note = f"{model} at W = {w:g} um has no bin (from {wmin:g} um); stands as {stand_in}"
                self.changes.append(f"{kit_path}: {note}")
                model = stand_in
                key = stand_in
        flat = "_".join(clean(p) for p in prefix + [name])
        flat = self.unique(flat if flat[0] in "xX" else "X" + flat)
        keep = {k: v for k, v in params.items() if k != "m"}
        if key in FET_KINDS:
            if len(nodes) != 4:
                raise ValueError(f"{kit_path}: FET with {len(nodes)} nodes")
            device = Device(flat=flat, path=kit_path, kind=model, nodes=nodes, params=keep,
                            w=number(keep.get("w", "0")), l=number(keep.get("l", "0")),
                            nf=int(number(keep.get("nf", "1"))), m=mult, note=note)
            self.devices.append(device)
        else:
            keep_text = " ".join(f"{k}={v}" for k, v in params.items() if k != "m")
            line = " ".join([flat] + nodes + [model, keep_text, f"m={mult:g}"]).replace("  ", " ")
            self.others.append(line)


class NetUnion:
    """Nets joined by shorted resistors; find gives the name each one keeps."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        parent = self.parent
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def join(self, keep, lose):
        self.parent[self.find(lose)] = self.find(keep)

    def __contains__(self, net):
        return net in self.parent


def merge_jumpers(flat):
    """Short metal jumpers: their nets become one, and a jumper to a net nothing else uses goes.

    The kit's metal tokens hang milliohm resistors on stub nets, and hundreds of them leave the
    matrix so stiff that ngspice stops with "Timestep too small" at sharp input edges.
    """
    ports = {p.lower(): p for p in flat.top.ports}
    nets = NetUnion()
    find = nets.find

    def keeper(a, b):
        # a port or ground keeps its name; two ports are never merged
        rank = lambda n: 2 if n == "0" else 1 if n.lower() in ports else 0
        return (a, b) if rank(a) >= rank(b) else (b, a)

    kept, merged = [], 0
    for line in flat.others:
        words = line.split()
        if words[0][0].lower() == "r" and len(words) >= 4 and JUMPER.match(words[3]):
            _, params = split_params(words[4:])
            squares = number(params.get("l", "0")) / number(params.get("w", "1"))
            a, b = find(words[1]), find(words[2])
            both_named = a.lower() in ports and b.lower() in ports and a.lower() != b.lower()
            if squares <= JUMPER_SQUARES and not both_named:
                if a != b:
                    nets.join(*keeper(a, b))
                merged += 1
                continue
        kept.append(line)

    def rename(net):
        return find(net) if net in nets else net

    flat.others = []
    for line in kept:
        words = line.split()
        count = 2 if words[0][0].lower() in "rcd" else len(split_params(words[1:])[0]) - 1
        flat.others.append(" ".join([words[0]] + [rename(n) for n in words[1:1 + count]] + words[1 + count:]))
    for device in flat.devices:
        device.nodes = [rename(n) for n in device.nodes]
    if merged:
        flat.changes.append(f"{merged} metal jumpers of at most {JUMPER_SQUARES:g} square shorted")
    return merged


class NetlistError(RuntimeError):
    pass


def subckt_ports(path, cell):
    """Port order of a subcircuit in a netlist file."""
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [w for w in words[2:] if "=" not in w]
    raise NetlistError(f"{path} defines no subcircuit {cell}")


def device_line(device, model=None, extra="", extra_params=True):
    params = " ".join(f"{k}={v}" for k, v in device.params.items() if extra_params or k not in LAYOUT_PARAMS)
    parts = [device.flat] + device.nodes + [model or device.kind, params, f"m={device.m:g}"]
    if extra:
        parts.append(extra)
    return " ".join(p for p in parts if p)


def flatten(cell, text=None, repair=True):
    """The pad flat, jumpers shorted; with REPAIR the listed repairs are applied too."""
    if text is None:
        text = kit.io_spice().read_text()
    subckts = read_subckts(text)
    if cell.lower() not in subckts:
        raise KeyError(f"{cell} is not in the kit's SPICE")
    flat = Flattener(subckts, cell, repair).run()
    merge_jumpers(flat)
    return flat


def netlist_text(cell, flat, ports, device_lines, header="", extra=()):
    body = [f"* {cell}, flattened from the kit's SPICE by tarnish.netlist", header,
            f".subckt {cell} " + " ".join(ports)]
    body += device_lines
    body += flat.others
    body += list(extra)
    body.append(f".ends {cell}")
    return "\n".join(line for line in body if line is not None) + "\n"


def write_netlist(path, cell, flat, ports, device_lines, header="", extra=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(cell, flat, ports, device_lines, header, extra))


def write_devices(path, devices):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["name", "kit_path", "kind", "polarity", "w_um", "l_um", "nf", "m", "note"])
        for d in devices:
            out.writerow([d.flat, d.path, d.kind, FET_KINDS[d.kind], f"{d.w:g}", f"{d.l:g}", d.nf, f"{d.m:g}", d.note])


def read_devices(path):
    with Path(path).open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} lists no devices")
    for row in rows:
        row["w_um"] = float(row["w_um"])
        row["l_um"] = float(row["l_um"])
        row["nf"] = int(row["nf"])
        row["m"] = float(row["m"])
    return rows


def bridge_text(bridges):
    """Metal resistors between two ports, (name, net, net) each, for the prepare report."""
    if not bridges:
        return "none"
    return ", ".join(f"{name} ({a} to {b})" for name, a, b in bridges)


def back_annotate(cell, flat, folder):
    """The layout's junction areas and capacitors on the repaired FLAT, and the lines of the report.

    The compare runs on the pad before its repairs, with the kit's own device kinds, because magic
    extracts the narrow ESD devices as the kit's kind; the repairs are applied to the annotated lines.
    """
    from . import envelope, extract

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    raw = flatten(cell, repair=False)
    # a metal resistor between two ports stays in both netlists and is left out of the compare on both
    # sides, because shorting it would make the two ports one net
    ports = {port.lower() for port in raw.top.ports}
    jumpers = [line for line in raw.others if extract.port_jumper(line, ports)]
    compared = SimpleNamespace(others=[line for line in raw.others if line not in jumpers])
    schematic = netlist_text(cell, compared, raw.top.ports, [device_line(d) for d in raw.devices])
    text, counts = extract.extract(cell, folder)
    layout = extract.read_layout(text, cell)
    verdict, matches = extract.compare(cell, layout, schematic, folder)
    merged = sum(1 for net in matches.values() if net)
    matches = extract.name_series_nets(layout, matches, schematic)
    extract.require_names(matches)
    explained = extract.explain_properties(cell, layout, schematic, folder, matches) \
        if verdict["property_errors"] else None
    left_open = envelope.load(cell, corners.corner("tt")).open_pins()
    driven = [port for port in flat.top.ports if port not in left_open]
    annotation = extract.annotate(layout, matches, raw.devices, driven)
    moved = extract.carriers(layout, driven)
    extract.check_sums(layout, matches, raw.devices, annotation, driven)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    added = []
    for device in flat.devices:
        found = annotation.areas.get(device.flat)
        if found is None:
            if "Xtie_" not in device.path:
                raise extract.ExtractError(f"schematic device {device.flat} has no layout areas")
            added.append(device.flat)
            continue
        device.params.update({key: f"{value:.6g}" for key, value in found.items()})
    nets = {n for d in flat.devices for n in d.nodes}
    nets |= {w for line in flat.others for w in line.split()[1:3]} | set(flat.top.ports)
    stray = sorted({n for pair in annotation.capacitors for n in pair} - nets)
    if stray:
        raise extract.ExtractError(f"a layout capacitor lies on {stray[0]}, which the repaired netlist lacks")

    fingers = sum(1 for d in layout.devices if extract.FET.match(d["kind"]))
    farads = sum(c for _, _, c in layout.capacitors)
    kept = sum(annotation.capacitors.values())
    report = [
        "## Extracted view", "",
        f"magic extracted the pad flat from the kit's mag views with {counts['errors']} errors and "
        f"{counts['warnings']} warnings, which magic's log in {folder} lists. The extraction holds {fingers} FET "
        f"fingers, {len(layout.capacitors)} capacitors of {farads * 1e12:.3f} pF and {layout.zero} of zero value, "
        f"and {layout.shorted} metal resistors, which are shorted here as on the schematic side.", "",
        f"Metal resistors between two ports are neither shorted nor compared: {bridge_text(layout.bridges)} in the "
        f"layout, {bridge_text([line.split()[:3] for line in jumpers])} in the schematic, which the netlists keep. "
        f"A port on no device and not driven that one of them joins to a net that is "
        f"({', '.join(f'{a} to {b}' for a, b in sorted(moved.items())) or 'none'}) passes its capacitors to "
        f"that net, because a milliohm resistor with femtofarads beyond it makes a node of about 1e-17 s.", "",
        f"netgen matched the layout with the schematic before its repairs uniquely, with {verdict['devices'][0]} "
        f"devices and {verdict['nets'][0]} nets on each side after its merging. netgen named {merged} of the "
        f"{len(matches)} layout nets; the {len(matches) - merged} inner nets of series chains, which netgen merges away, "
        f"take the names of the schematic chain between the same two nets with the same kinds, widths and lengths.",
        "",
        "Property errors: " + (explained["text"] if explained else "none."), "",
        f"Each FET takes its ad, as, pd and ps from the layout fingers on its gate, drain and source nets. "
        f"{len(annotation.capacitors)} capacitors of {kept * 1e12:.3f} pF join schematic nets after parallel ones "
        f"were merged. {annotation.dropped} capacitors of {annotation.dropped_farads * 1e15:.1f} fF lie on nets "
        f"that reach neither a device nor a driven port (open: {', '.join(left_open)}) and are dropped, "
        f"{annotation.shorted} couple two nets that a shorted jumper joins, and {annotation.zero} are zero.", "",
        f"Devices that a repair added carry no areas: {', '.join(added) or 'none'}.", "",
        f"Extraction and compare took {used.ru_utime - start.ru_utime + used.ru_stime - start.ru_stime:.0f} CPU s.",
    ]
    return extract.capacitor_lines(annotation.capacitors), report


def prepare(cell, fresh_corners, views=None):
    """Flat netlists of CELL at each fresh corner in each view, the device list and the prepare report."""
    views = list(views or ([corners.view(cell)] + (["plain"] if corners.view(cell) != "plain" else [])))
    flat = flatten(cell)
    ports = flat.top.ports
    extra, extracted = [], []
    if "extracted" in views:
        extra, extracted = back_annotate(cell, flat, corners.runs("extract") / cell)
    lines = [device_line(d) for d in flat.devices]
    plain_lines = [device_line(d, extra_params=False) for d in flat.devices]

    cuts = {}
    for name in fresh_corners:
        for view in views:
            header = f"* view {view}"
            if view == "extracted":
                write_netlist(corners.netlist(name, cell, view), cell, flat, ports, lines, header, extra)
            else:
                write_netlist(corners.netlist(name, cell, view), cell, flat, ports, plain_lines, header)
        cuts[name] = models.write_cell(cell, name)
    write_devices(corners.devices(cell), flat.devices)
    report = [f"# Prepare of {cell}", "",
              f"{len(flat.devices)} FETs and {len(flat.others)} other elements, flat, in the views "
              f"{', '.join(views)}.", "",
              "## Changes to the kit netlist", ""]
    report += [f"- {c}" for c in flat.changes] or ["- none"]
    if extracted:
        report += [""] + extracted
    report += ["", "## Model files", "",
               "Each deck but directcheck's includes the kit's model section cut to the subckts that this "
               "netlist names and to the bins into which its FETs fall.", "",
               "| Corner | Subckts | Bin cards kept | Bin cards in the kit's subckts |", "|---|---|---|---|"]
    report += [f"| {name} | {len(c.subckts)} | {c.bins_kept} | {c.bins_total} |" for name, c in cuts.items()]
    path = corners.prepare_report(cell)
    path.write_text("\n".join(report) + "\n")
    return flat
