"""Where the hot-carrier integrand Isub^m Ids^(1-m) peaks over |Vgs| at each kind's reference |Vds|."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import corners, report, spice, stress

COMMAND = "python3 -m tarnish.peak"
LARGEST_STEP = 0.01
SAME_VOLTS = 1e-6

HEADER = re.compile(r"^Index\s+(\S.*?)\s*$")
ROW = re.compile(r"^\s*\d+\s")
RULE = re.compile(r"^-+\s*$")


class PeakError(RuntimeError):
    pass


@dataclass(frozen=True)
class Monitor:
    kind: str
    polarity: str
    exponent: float
    vgs: float
    vds: float
    w: float
    l: float
    label: str

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0

    @property
    def points(self):
        return math.ceil(self.vds / LARGEST_STEP - 1e-9) + 1

    @property
    def step(self):
        return self.vds / (self.points - 1)


@dataclass
class Sweep:
    vgs: list
    ids: list
    isub: list


@dataclass
class Result:
    monitor: Monitor
    sweep: Sweep
    integrand: list
    peak_vgs: float
    ratio: float


# age table

def _monitor_geometry(data, name):
    kinds = data.get("kind", data)
    monitor = kinds.get(name, {}).get("monitor")
    if not isinstance(monitor, dict):
        raise PeakError(f"age table, {name}: no monitor table")
    sizes = []
    for key in ("w_um", "l_um"):
        value = monitor.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PeakError(f"age table, {name}: monitor {key} is {value!r}")
        sizes.append(float(value))
    return sizes


def monitors(table_path):
    """Every kind of the age table at its monitor geometry, in the table's order."""
    table = stress.load_age_table(table_path)
    with Path(table_path).open("rb") as handle:
        data = tomllib.load(handle)
    found = []
    for index, kind in enumerate(table.values()):
        w, l = _monitor_geometry(data, kind.name)
        found.append(Monitor(kind=kind.name, polarity=kind.polarity, exponent=kind.exponent, vgs=kind.vgs,
                             vds=kind.vds, w=w, l=l, label=f"k{index + 1}"))
    return found


# deck

def deck(items):
    kinds = []
    for item in items:
        if not 0 <= item.vgs <= item.vds:
            raise PeakError(f"{item.kind}: reference |Vgs| {item.vgs} lies outside the sweep to {item.vds}")
        kinds.append(dict(kind=item.kind, label=item.label, w=item.w, l=item.l,
                          path=f"m.x{item.label}.{stress.inner_device(item.kind)}",
                          vd=item.sign * item.vds, vg_stop=item.sign * item.vds, vg_step=item.sign * item.step))
    return stress.render("peak.sp", models=spice.models_header(stress.REFERENCE_PROCESS).strip(),
                         temperature=stress.REFERENCE_TEMP_C, kinds=kinds)


# log

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PeakError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PeakError(f"{where}: {text} is not finite")
    return value


def _tables(log):
    """Every printed table of the log as (column names, rows of numbers)."""
    lines = log.splitlines()
    tables = []
    position = 0
    while position < len(lines):
        header = HEADER.match(lines[position])
        position += 1
        if not header:
            continue
        columns = header.group(1).split()
        while position < len(lines) and RULE.match(lines[position]):
            position += 1
        rows = []
        while position < len(lines) and ROW.match(lines[position]):
            words = lines[position].split()
            where = f"row {words[0]} of the table of {', '.join(columns)}"
            if len(words) != len(columns) + 1:
                raise PeakError(f"{where}: {len(words) - 1} values for {len(columns)} columns")
            index = int(words[0])
            if index < len(rows):
                raise PeakError(f"{where}: row {index} is repeated")
            if index > len(rows):
                raise PeakError(f"{where}: row {len(rows)} is missing")
            rows.append([_number(word, where) for word in words[1:]])
            position += 1
        tables.append((columns, rows))
    return tables


def read_sweeps(log, items):
    """The printed sweep of every kind, as |Vgs|, |Ids| and |Isub| lists."""
    if stress.MISSING_VECTOR.search(log):
        raise PeakError("the peak deck asked for a device or vector that ngspice does not have")
    found = {}
    for columns, rows in _tables(log):
        names = [c for c in columns if c.startswith("vgs_")]
        if len(names) != 1:
            continue
        label = names[0][len("vgs_"):]
        if label in found:
            raise PeakError(f"the sweep of {label} is printed twice")
        found[label] = (columns, rows)

    sweeps = {}
    for item in items:
        if item.label not in found:
            raise PeakError(f"no printed sweep of {item.kind} ({item.label}) in the ngspice log")
        columns, rows = found[item.label]
        where = f"sweep of {item.kind}"
        wanted = {name: f"{name}_{item.label}" for name in ("vgs", "vds", "ids", "isub")}
        missing = [c for c in wanted.values() if c not in columns]
        if missing:
            raise PeakError(f"{where}: no column {', '.join(missing)}")
        if len(rows) < item.points:
            raise PeakError(f"{where}: {len(rows)} points, expected {item.points}")
        if len(rows) > item.points:
            raise PeakError(f"{where}: {len(rows)} points, more than the {item.points} expected")
        column = {name: [row[columns.index(c)] for row in rows] for name, c in wanted.items()}

        # the gate and drain must carry the kind's own sign
        for vds in column["vds"]:
            if abs(vds - item.sign * item.vds) > SAME_VOLTS:
                raise PeakError(f"{where}: Vds {vds} where {item.sign * item.vds:g} V is held")
        vgs = [item.sign * v + 0.0 for v in column["vgs"]]
        if abs(vgs[0]) > SAME_VOLTS or abs(vgs[-1] - item.vds) > SAME_VOLTS:
            raise PeakError(f"{where}: Vgs runs from {column['vgs'][0]} to {column['vgs'][-1]}, "
                            f"not from 0 to {item.sign * item.vds:g} V")
        if any(b <= a for a, b in zip(vgs, vgs[1:])):
            raise PeakError(f"{where}: |Vgs| does not rise at every point")
        if not any(column["ids"]):
            raise PeakError(f"{where}: Ids is zero across the whole sweep")
        sweeps[item.label] = Sweep(vgs=vgs, ids=[abs(v) for v in column["ids"]],
                                   isub=[abs(v) for v in column["isub"]])
    return sweeps


# peak and ratio

def integrand(ids, isub, exponent):
    """|Isub|^m |Ids|^(1-m) at every point, zero where either current is zero."""
    if len(ids) != len(isub):
        raise PeakError(f"{len(ids)} Ids values against {len(isub)} Isub values")
    values = []
    for drain, substrate in zip(ids, isub):
        drain, substrate = abs(drain), abs(substrate)
        if drain == 0 or substrate == 0:
            values.append(0.0)
        else:
            values.append(math.exp(exponent * math.log(substrate) + (1.0 - exponent) * math.log(drain)))
    return values


def peak(values):
    """Index of the greatest value; the first of equal ones."""
    if not values:
        raise PeakError("no values to find a peak in")
    best = 0
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise PeakError(f"value {index} is not finite: {value}")
        if value > values[best]:
            best = index
    return best


def value_at(vgs, values, target):
    """The value at |Vgs| = target: the point itself when one lies there, else log-linear between two."""
    if len(vgs) != len(values) or not vgs:
        raise PeakError(f"{len(vgs)} voltages against {len(values)} values")
    for volts, value in zip(vgs, values):
        if abs(volts - target) <= SAME_VOLTS:
            return value
    for (low, below), (high, above) in zip(zip(vgs, values), zip(vgs[1:], values[1:])):
        if low < target < high:
            share = (target - low) / (high - low)
            if below > 0 and above > 0:
                return math.exp(math.log(below) + share * (math.log(above) - math.log(below)))
            return below + share * (above - below)
    raise PeakError(f"|Vgs| = {target} lies outside the sweep from {vgs[0]} to {vgs[-1]}")


def ratio(vgs, values, reference, at=None):
    """Value at the peak (or at |Vgs| = at) over the value at the reference |Vgs|."""
    top = values[peak(values)] if at is None else value_at(vgs, values, at)
    base = value_at(vgs, values, reference)
    if base <= 0:
        raise PeakError(f"the integrand is {base} at the reference |Vgs| = {reference}")
    return top / base


# run

def measure(table_path, folder=None, kinds=None):
    items = monitors(table_path)
    if kinds is not None:
        unknown = set(kinds) - {item.kind for item in items}
        if unknown:
            raise PeakError(f"the age table does not list {', '.join(sorted(unknown))}")
        items = [item for item in items if item.kind in kinds]
    folder = Path(folder) if folder else corners.runs("peak")
    log = spice.run(deck(items), folder, "peak")
    sweeps = read_sweeps(log, items)
    results = []
    for item in items:
        sweep = sweeps[item.label]
        values = integrand(sweep.ids, sweep.isub, item.exponent)
        results.append(Result(monitor=item, sweep=sweep, integrand=values, peak_vgs=sweep.vgs[peak(values)],
                              ratio=ratio(sweep.vgs, values, item.vgs)))
    return results, folder


def write_report(path, results):
    lines = [f"Generated by `{COMMAND}` at commit {report.commit()}.", "",
             "# Peak of the hot-carrier integrand", "",
             "H is set per kind and geometry so that a device held at its kind's reference DC stress reaches "
             "Age 1 at the age table's DC lifetime (\"Simulation of CMOS Circuit Degradation due To Hot-Carrier "
             "Effects\", section II, equations 4 and 6 with W_g = 0). The reference |Vgs| is the one of peak "
             "|Isub|, but the integrand |Isub|^m |Ids|^(1-m) peaks elsewhere. We sweep |Vgs| from 0 to the "
             "reference |Vds| at the monitor geometry of each kind (nf = 1, m = 1, tt models at 25 C) and "
             "compare the integrand at its peak with its value at the reference |Vgs|.", "",
             "| Kind | W/L (um) | Reference abs(Vds) (V) | Reference abs(Vgs) (V) | abs(Vgs) of the peak (V) "
             "| Ratio |", "|---|---|---|---|---|---|"]
    for result in results:
        item = result.monitor
        lines.append(f"| {item.kind} | {item.w:g}/{item.l:g} | {item.vds:g} | {item.vgs:g} | "
                     f"{result.peak_vgs:.2f} | {result.ratio:.2f} |")
    step = max(r.monitor.step for r in results)
    lines += ["", f"The sweep steps |Vgs| by at most {step * 1000:.0f} mV, so each peak is read to that step. "
              "The ratio is the integrand at the peak over the integrand at the reference |Vgs|, which is how "
              "much faster than the DC lifetime a device held at the peak ages.", "",
              "Age 1 is the DC lifetime at the reference bias of the age table, not at the model's own worst "
              "bias. The age table itself is an assumption, not measured data.", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Peak of the hot-carrier integrand of every kind")
    parser.add_argument("--table", default=str(corners.root() / "tests" / "cases" / "age_table.toml"))
    parser.add_argument("--out", default=str(corners.root() / "reports" / "integrand_peak.md"))
    args = parser.parse_args(argv)
    try:
        results, folder = measure(args.table)
    except (PeakError, stress.StressError, spice.SpiceError) as error:
        print(f"peak: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"{result.monitor.kind}: peak at |Vgs| = {result.peak_vgs:.2f} V, "
              f"reference {result.monitor.vgs:g} V, ratio {result.ratio:.3f}")
    print(f"{write_report(args.out, results)}\nruns in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
