"""Aged flat netlists: kit devices re-pointed to wrappers that carry each device's shift."""

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners, models, netlist, shift, spice

PREFIX = "tarnish_aged__"

DELVTO = re.compile(r"^(\+\s*delvto\s*=\s*)(\{.*\}|\S+)\s*$", re.IGNORECASE)
MULU0 = re.compile(r"\bmulu0\s*=", re.IGNORECASE)


class AgedError(RuntimeError):
    pass


def wrapper_name(kind):
    return PREFIX + kind


# wrappers

def kit_subckt(kind, text):
    """Raw lines of the kit's own .subckt of one device kind, bins included."""
    lines = text.splitlines()
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == kind.lower():
            if start is not None:
                raise AgedError(f"{kind} is defined twice in the kit's model file")
            start = index
        elif start is not None and end is None and words and words[0].lower() == ".ends":
            end = index
    if start is None:
        raise AgedError(f"{kind} is not a subckt of the kit's model file")
    if end is None:
        raise AgedError(f"{kind} has no .ends in the kit's model file")
    return lines[start:end + 1]


def wrapper(kind, text):
    """The kit's subckt of KIND under the wrapper's name, with dvth added to delvto and mulu0 set."""
    lines = kit_subckt(kind, text)
    words = lines[0].split()
    head = [".subckt", wrapper_name(kind)] + words[2:] + ["dvth=0", "mulu0=1"]
    out = [" ".join(head)]

    devices = [i for i, line in enumerate(lines) if line.startswith(("m", "M"))]
    if len(devices) != 1:
        raise AgedError(f"{kind}: expected one M line in the kit's subckt, found {len(devices)}")

    # the M line's own continuation, comment lines allowed in between
    card = [devices[0]]
    for index in range(devices[0] + 1, len(lines)):
        line = lines[index].lstrip()
        if line.startswith("+"):
            card.append(index)
        elif not line.startswith("*") and line:
            break

    found = []
    for index in card:
        if MULU0.search(lines[index]):
            raise AgedError(f"{kind}: the kit already sets mulu0 on its M line")
        match = DELVTO.match(lines[index])
        if match:
            found.append((index, match))
        elif re.search(r"\bdelvto\b", lines[index], re.IGNORECASE):
            raise AgedError(f"{kind}: cannot read the kit's delvto line: {lines[index].strip()}")
    if len(found) != 1:
        raise AgedError(f"{kind}: expected one delvto on the M line, found {len(found)}")
    index, match = found[0]
    expression = match.group(2)
    if expression.startswith("{"):
        expression = expression[1:-1]

    for number, line in enumerate(lines[1:-1], start=1):
        if number == index:
            out.append(f"+ delvto = {{({expression})+dvth}}")
            out.append("+ mulu0 = {mulu0}")
        else:
            out.append(line)
    out.append(f".ends {wrapper_name(kind)}")
    return "\n".join(out) + "\n"


def wrappers(kinds, text):
    return "".join(wrapper(k, text) for k in sorted(kinds))


# shifts as written by the shift stage

def read_shifts(path):
    path = Path(path)
    if not path.is_file():
        raise AgedError(f"no shifts file {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"name", "kind", "age", "delvto", "mulu0"} - set(reader.fieldnames or [])
        if missing:
            raise AgedError(f"{path}: missing columns {', '.join(sorted(missing))}")
        rows = {}
        for row in reader:
            key = row["name"].lower()
            if key in rows:
                raise AgedError(f"{path}: {row['name']} is listed twice")
            try:
                delvto, mulu0 = float(row["delvto"]), float(row["mulu0"])
            except ValueError:
                raise AgedError(f"{path}: {row['name']}: unreadable shift") from None
            if not (math.isfinite(delvto) and math.isfinite(mulu0)) or mulu0 <= 0:
                raise AgedError(f"{path}: {row['name']}: shift out of reach ({delvto}, {mulu0})")
            rows[key] = dict(name=row["name"], kind=row["kind"], delvto=delvto, mulu0=mulu0)
    if not rows:
        raise AgedError(f"{path} lists no devices")
    return rows


# aged netlist

def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def fet_model(words):
    """Index of the model word of a flat FET line, or None for any other line."""
    if not words or words[0][:1].lower() != "x":
        return None
    for index, word in enumerate(words):
        if "=" in word:
            break
    else:
        index = len(words)
    if index == 6 and words[5].lower() in netlist.FET_KINDS:
        return 5
    return None


def age_text(text, shifts, cell):
    """The fresh netlist text with every shifted FET re-pointed to its wrapper."""
    lines = joined_lines(text)
    seen = set()
    kinds = set()
    body = []
    for line in lines:
        words = line.split()
        model = fet_model(words)
        if model is None:
            body.append(line)
            continue
        name, kind = words[0], words[model]
        row = shifts.get(name.lower())
        if row is None:
            raise AgedError(f"{cell}: {name} has no shift")
        if row["kind"].lower() != kind.lower():
            raise AgedError(f"{cell}: {name} is {kind} in the netlist but {row['kind']} in the shifts")
        seen.add(name.lower())
        if row["delvto"] == 0.0 and row["mulu0"] == 1.0:
            body.append(line)
            continue
        kinds.add(kind)
        words[model] = wrapper_name(kind)
        words += [f"dvth={row['delvto']:.12g}", f"mulu0={row['mulu0']:.12g}"]
        body.append(" ".join(words))

    extra = sorted(row["name"] for key, row in shifts.items() if key not in seen)
    if extra:
        raise AgedError(f"{cell}: shifts for devices not in the netlist: {', '.join(extra[:5])}")
    if not seen:
        raise AgedError(f"{cell}: the fresh netlist has no FET lines")
    return body, kinds


def write_aged(cell, fresh_corner, aged_corner, shifts_csv, models_text=None, view_=None):
    """The aged netlist of a view from the fresh netlist of the same view."""
    before, after = corners.corner(fresh_corner), corners.corner(aged_corner)
    if before.aged or not after.aged or before.base != after.base:
        raise AgedError(f"cannot age {fresh_corner} into {aged_corner}")
    view_ = corners.view(cell, view_)
    source = corners.netlist(fresh_corner, cell, view_)
    if not source.is_file():
        raise AgedError(f"no fresh netlist {source}")

    body, kinds = age_text(source.read_text(), read_shifts(shifts_csv), cell)
    start = next((i for i, line in enumerate(body) if line.lower().startswith(".subckt")), None)
    if start is None or body[start].split()[1].lower() != cell.lower():
        raise AgedError(f"{source} does not define {cell}")

    # wrappers carry only the bins of the cut model file, because ngspice copies every bin of a
    # subckt into every instance of it
    if models_text is None:
        cut = corners.models(cell, fresh_corner)
        if not cut.is_file():
            raise AgedError(f"no cut model file {cut}; run prepare for {cell} first")
        models_text = cut.read_text()
    header = [f"* {cell} aged for {aged_corner}, from {source.name} at {fresh_corner} and {Path(shifts_csv).name}",
              f"* view {view_}",
              "* include after the kit's models; the wrappers below are made from the cut model file at build time"]
    text = "\n".join(header) + "\n" + wrappers(kinds, models_text) + "\n".join(body[start:]) + "\n"
    path = corners.netlist(aged_corner, cell, view_)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# wrapper playback against the kit device

TOLERANCE = 1e-3
CELLS = ("sky130_fd_io__top_xres4v2", "sky130_fd_io__top_gpiov2")

CURRENT = re.compile(r"^\s*i\(v([fkw])(\d+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*@m\.x([kw])(\d+)\.\w+\[(delvto|mulu0)\]\s*=\s*(\S+)\s*$", re.IGNORECASE)
KIT_DELVTO = re.compile(r"^\s*kd(\d+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
BIAS = re.compile(r"^\s*playback bias (\d+)\s*$")


def geometries(kind_name, cells):
    found = set()
    for cell in cells:
        path = corners.devices(cell)
        if not path.is_file():
            raise AgedError(f"no device list {path}; run prepare for {cell} first")
        for row in netlist.read_devices(path):
            if row["kind"].lower() == kind_name.lower():
                found.add((row["w_um"], row["l_um"], row["nf"]))
    return found


def biases(kind):
    """(|Vgs|, |Vds|) points: linear, saturation, the reference stress and a low gate drive."""
    vdd = kind.monitor["vgs"]
    points = [(vdd, kind.monitor["vds"]), (vdd, vdd),
              (kind.reference["vgs"], kind.reference["vds"]), (vdd / 2, vdd)]
    return list(dict.fromkeys(points))


def playback_deck(kind, shapes, models_text, process, models_line):
    """One deck for one kind: every geometry against every set of the table. MODELS_TEXT is the
    cut model text that the wrapper is made from, and MODELS_LINE loads it."""
    sign = 1.0 if kind.polarity == "n" else -1.0
    inner = f"m{kind.name}".lower()
    temp = corners.BASE[process]["temp"] if process in corners.BASE else 25.0
    lines = [f"* wrapper playback of {kind.name} at {process}", models_line.strip(),
             wrapper(kind.name, models_text).rstrip(), f".temp {temp:g}", "vg g 0 0", "vd d 0 0"]

    cases = []
    for shape, (w, l, nf) in enumerate(shapes):
        lines.append(f"vf{shape} df{shape} d 0")
        lines.append(f"xf{shape} df{shape} g 0 0 {kind.name} w={w:g} l={l:g} nf={nf}")
        for number, (delvto, mulu0) in enumerate(zip(kind.delvto, kind.mulu0)):
            index = len(cases)
            cases.append(dict(shape=shape, set=number, w=w, l=l, nf=nf, delvto=delvto, mulu0=mulu0))
            lines.append(f"vk{index} dk{index} d 0")
            lines.append(f"xk{index} dk{index} g 0 0 {kind.name} w={w:g} l={l:g} nf={nf}")
            lines.append(f"vw{index} dw{index} d 0")
            lines.append(f"xw{index} dw{index} g 0 0 {wrapper_name(kind.name)} w={w:g} l={l:g} nf={nf}"
                         f" dvth={delvto:.12g} mulu0={mulu0:.12g}")

    control = [".control", "set numdgt=12"]
    for index, case in enumerate(cases):
        device = f"@m.xk{index}.{inner}"
        control += [f"let kd{index} = {device}[delvto]", f"print kd{index}",
                    f"alter {device}[delvto] = kd{index} + {case['delvto']:.12g}",
                    f"alter {device}[mulu0] = {case['mulu0']:.12g}",
                    f"print {device}[delvto] {device}[mulu0] @m.xw{index}.{inner}[delvto] @m.xw{index}.{inner}[mulu0]"]
    probes = [f"i(vf{s})" for s in range(len(shapes))]
    probes += [f"i(v{side}{i})" for i in range(len(cases)) for side in "kw"]
    for number, (vgs, vds) in enumerate(biases(kind)):
        control += [f"alter vg dc = {sign * vgs:.6g}", f"alter vd dc = {sign * vds:.6g}", "op",
                    f"echo playback bias {number}"]
        control += [f"print {' '.join(probes[start:start + 20])}" for start in range(0, len(probes), 20)]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", cases


def read_playback(log, cases, shapes, points):
    def reading(text, line):
        try:
            return float(text)
        except ValueError:
            raise AgedError(f"unreadable number in the playback log: {line.strip()}") from None

    kit_delvto, parameters = {}, {}
    currents = {}
    bias = None
    for line in log.splitlines():
        match = BIAS.match(line)
        if match:
            bias = int(match.group(1))
            continue
        match = KIT_DELVTO.match(line)
        if match:
            kit_delvto[int(match.group(1))] = reading(match.group(2), line)
            continue
        match = PARAMETER.match(line)
        if match:
            key = (match.group(1).lower(), int(match.group(2)), match.group(3).lower())
            parameters[key] = reading(match.group(4), line)
            continue
        match = CURRENT.match(line)
        if match:
            if bias is None:
                raise AgedError(f"current printed before any bias: {line.strip()}")
            currents[(bias, match.group(1).lower(), int(match.group(2)))] = reading(match.group(3), line)

    # compare key sets, not counts, so that a stray reading cannot stand in for a missing one
    indices = range(len(cases))
    expected = {(bias, "f", shape) for bias in range(len(points)) for shape in range(len(shapes))}
    expected |= {(bias, side, index) for bias in range(len(points)) for side in "kw" for index in indices}
    wanted = {(side, index, name) for side in "kw" for index in indices for name in ("delvto", "mulu0")}
    if set(currents) != expected or set(kit_delvto) != set(indices) or set(parameters) != wanted:
        raise AgedError(f"playback log incomplete: {len(set(currents) & expected)} of {len(expected)} currents, "
                        f"{len(set(kit_delvto) & set(indices))} of {len(cases)} kit delvto readings, "
                        f"{len(set(parameters) & wanted)} of {len(wanted)} parameters")
    return kit_delvto, parameters, currents


def check_kind(kind, process, cells, folder, tolerance=TOLERANCE):
    shapes = geometries(kind.name, cells)
    if kind.monitor is None:
        raise AgedError(f"{kind.name}: the age table gives no monitor bias and geometry")
    shapes.add((kind.monitor["w_um"], kind.monitor["l_um"], 1))
    shapes = sorted(shapes)
    points = biases(kind)

    # the kind's own cut, so the wrapper and the kit device share exactly the same bins
    extra = [models.Instance(f"x{number}", kind.name.lower(), (("w", f"{w:g}"), ("l", f"{l:g}"), ("nf", f"{nf}")))
             for number, (w, l, nf) in enumerate(shapes)]
    path = Path(folder) / "models.spice"
    try:
        cut = models.write(path, process, [], extra)
    except models.ModelsError as error:
        raise AgedError(f"{kind.name} at {process}: {error}") from None
    deck, cases = playback_deck(kind, shapes, cut.text, process, f".include {path.resolve()}")
    log = spice.run(deck, folder, "playback")
    kit_delvto, parameters, currents = read_playback(log, cases, shapes, points)
    worst, problems, change = judge_kind(kind, cases, points, kit_delvto, parameters, currents, tolerance)
    return dict(kind=kind.name, process=process, shapes=len(shapes), sets=len(kind.ages), points=len(points),
                worst=worst, problems=problems, linear_change=change)


def judge_kind(kind, cases, points, kit_delvto, parameters, currents, tolerance=TOLERANCE):
    """Worst wrapper current miss, the problems found and the linear Id change of each Age at the monitor."""
    problems, worst = [], 0.0
    for index, case in enumerate(cases):
        label = f"{kind.name} W={case['w']:g} L={case['l']:g} dvth={case['delvto']:g} mulu0={case['mulu0']:g}"
        want = kit_delvto[index] + case["delvto"]
        for side in "kw":
            if abs(parameters[(side, index, "delvto")] - want) > 1e-9:
                problems.append(f"{label}: {'wrapper' if side == 'w' else 'altered kit'} delvto "
                                f"{parameters[(side, index, 'delvto')]:.9g} V, kit {kit_delvto[index]:.9g} V plus shift")
            if abs(parameters[(side, index, "mulu0")] / case["mulu0"] - 1) > 1e-9:
                problems.append(f"{label}: {side} mulu0 {parameters[(side, index, 'mulu0')]:.9g}")
        for bias, (vgs, vds) in enumerate(points):
            fresh = currents[(bias, "f", case["shape"])]
            altered, wrapped = currents[(bias, "k", index)], currents[(bias, "w", index)]
            if not all(map(math.isfinite, (fresh, altered, wrapped))) or altered == 0 or fresh == 0:
                problems.append(f"{label} at |Vgs| {vgs:g} |Vds| {vds:g}: no usable current")
                continue
            difference = abs(wrapped - altered) / abs(altered)
            worst = max(worst, difference)
            if difference > tolerance:
                problems.append(f"{label} at |Vgs| {vgs:g} |Vds| {vds:g}: wrapper {wrapped:.6e} A, "
                                f"altered kit {altered:.6e} A ({100 * difference:.4f}%)")
            # a set too small to move Id could not tell a broken wrapper from a good one
            if bias == 0 and abs(altered - fresh) / abs(fresh) <= tolerance:
                problems.append(f"{label}: the set moves linear Id by less than {100 * tolerance:g}%, so it checks nothing")

    monitor = (kind.monitor["w_um"], kind.monitor["l_um"], 1)
    change = {}
    for index, case in enumerate(cases):
        if (case["w"], case["l"], case["nf"]) == monitor:
            fresh = currents[(0, "f", case["shape"])]
            change[kind.ages[case["set"]]] = currents[(0, "k", index)] / fresh - 1.0
    return worst, problems, change


def playback(table_path=None, cells=CELLS, processes=("tt", "ss"), workers=2, tolerance=TOLERANCE):
    """Play every wrapper kind back against the kit device; raise AgedError on any miss."""
    table = shift.load_table(table_path)
    for cell in cells:
        path = corners.devices(cell)
        if not path.is_file():
            raise AgedError(f"no device list {path}; run prepare for {cell} first")
        for row in netlist.read_devices(path):
            shift.lookup(table, row["kind"])

    jobs = [(kind, process) for process in processes for kind in table.values()]

    def one(job):
        kind, process = job
        folder = corners.runs("playback") / f"{process}_{kind.name}"
        return check_kind(kind, process, cells, folder, tolerance)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    problems = [p for r in results for p in r["problems"]]
    if problems:
        raise AgedError(f"wrapper playback failed ({len(problems)} problems): " + "; ".join(problems[:8]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.aged")
    sub = parser.add_subparsers(dest="command", required=True)
    play = sub.add_parser("playback", help="wrapper playback against the kit device in ngspice")
    play.add_argument("--table", default=None)
    play.add_argument("--cell", action="append", dest="cells")
    play.add_argument("--process", action="append", dest="processes")
    play.add_argument("--workers", type=int, default=2)
    write = sub.add_parser("write", help="write the aged netlist of one cell")
    write.add_argument("cell")
    write.add_argument("fresh_corner")
    write.add_argument("aged_corner")
    write.add_argument("shifts")
    write.add_argument("--view", choices=corners.VIEWS, default=None, help="netlist view (default: the cell's own)")
    args = parser.parse_args(argv)

    try:
        if args.command == "write":
            print(write_aged(args.cell, args.fresh_corner, args.aged_corner, args.shifts, view_=args.view))
            return 0
        results = playback(args.table, tuple(args.cells or CELLS), tuple(args.processes or ("tt", "ss")), args.workers)
    except (AgedError, shift.TableError, shift.ShiftError, spice.SpiceError) as error:
        print(f"aged: {error}", file=sys.stderr)
        return 1
    print(f"{'kind':34} {'process':7} {'shapes':>6} {'sets':>4} {'worst Id diff':>14}  linear change by Age")
    for r in results:
        changes = " ".join(f"{age:g}:{100 * value:+.2f}%" for age, value in sorted(r["linear_change"].items()))
        print(f"{r['kind']:34} {r['process']:7} {r['shapes']:6d} {r['sets']:4d} {100 * r['worst']:13.2e}%  {changes}")
    print("wrapper playback PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
