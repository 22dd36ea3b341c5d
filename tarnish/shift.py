"""Per-device model shifts (delvto, mulu0) from hot-carrier Age and the age table."""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import corners

LAWS = {"exponential_inverse_vds"}


class TableError(ValueError):
    pass


class ShiftError(ValueError):
    pass


@dataclass(frozen=True)
class Kind:
    name: str
    polarity: str
    m: float
    reference: dict
    dc_lifetime_s: float
    acceleration: dict
    delvto_range: tuple
    mulu0_range: tuple
    ages: tuple
    delvto: tuple
    mulu0: tuple
    monitor: dict = None

    def lifetime(self, vds):
        """DC lifetime at a largest |Vds| other than the reference, by the kind's acceleration law."""
        if not (vds > 0 and math.isfinite(vds)):
            raise ShiftError(f"{self.name}: no lifetime at |Vds| = {vds}")
        b = self.acceleration["b_v"]
        try:
            return self.dc_lifetime_s * math.exp(b * (1.0 / vds - 1.0 / self.reference["vds"]))
        except OverflowError:
            return math.inf


def default_table():
    return corners.root() / "tests" / "cases" / "age_table.toml"


# age table

def positive(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TableError(f"{where} must be a positive number, not {value!r}")
    return float(value)


def span(where, value):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value)):
        raise TableError(f"{where} must be [lo, hi]")
    lo, hi = float(value[0]), float(value[1])
    if lo > hi:
        raise TableError(f"{where} has lo above hi")
    return lo, hi


def one_sign(where, values):
    signs = {math.copysign(1.0, v) for v in values if v != 0.0}
    if len(signs) > 1 or (signs and any(v == 0.0 for v in values)):
        raise TableError(f"{where} mixes signs across the sets")


def read_kind(name, data):
    where = f"kind {name}"
    if not isinstance(data, dict):
        raise TableError(f"{where} is not a table")
    needed = {"polarity", "m", "reference", "dc_lifetime_s", "acceleration", "delvto_range", "mulu0_range", "sets"}
    missing = needed - set(data)
    if missing:
        raise TableError(f"{where} lacks {', '.join(sorted(missing))}")
    unknown = set(data) - needed - {"monitor"}
    if unknown:
        raise TableError(f"{where} has unknown keys {', '.join(sorted(unknown))}")
    if data["polarity"] not in ("n", "p"):
        raise TableError(f"{where}: polarity must be n or p")

    reference = data["reference"]
    if not isinstance(reference, dict):
        raise TableError(f"{where}: reference must be a table")
    reference = {key: positive(f"{where} reference.{key}", reference.get(key)) for key in ("vgs", "vds")}

    law = data["acceleration"]
    if not isinstance(law, dict) or law.get("law") not in LAWS:
        raise TableError(f"{where}: unknown acceleration law")
    b = law.get("b_v")
    if isinstance(b, bool) or not isinstance(b, (int, float)) or not math.isfinite(b) or b < 0:
        raise TableError(f"{where}: acceleration.b_v must be a number of at least 0")

    delvto_range = span(f"{where} delvto_range", data["delvto_range"])
    mulu0_range = span(f"{where} mulu0_range", data["mulu0_range"])
    if not delvto_range[0] <= 0.0 <= delvto_range[1] or not mulu0_range[0] <= 1.0 <= mulu0_range[1]:
        raise TableError(f"{where}: the valid ranges must hold the fresh device (delvto 0, mulu0 1)")

    sets = data["sets"]
    if not isinstance(sets, list) or len(sets) < 2:
        raise TableError(f"{where}: at least two sets are needed")
    ages, delvto, mulu0 = [], [], []
    for number, entry in enumerate(sets):
        label = f"{where} set {number + 1}"
        if not isinstance(entry, dict) or set(entry) != {"age", "delvto", "mulu0"}:
            raise TableError(f"{label} must hold exactly age, delvto and mulu0")
        ages.append(positive(f"{label} age", entry["age"]))
        for key, out in (("delvto", delvto), ("mulu0", mulu0)):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TableError(f"{label} {key} is not a number")
            out.append(float(value))
    if any(later <= earlier for earlier, later in zip(ages, ages[1:])):
        raise TableError(f"{where}: set ages must rise strictly")
    one_sign(f"{where} delvto", delvto)
    one_sign(f"{where} mulu0 - 1", [v - 1.0 for v in mulu0])
    for number, (threshold, mobility) in enumerate(zip(delvto, mulu0)):
        if not delvto_range[0] <= threshold <= delvto_range[1] or not mulu0_range[0] <= mobility <= mulu0_range[1]:
            raise TableError(f"{where} set {number + 1} lies outside the kind's valid range")

    monitor = data.get("monitor")
    if monitor is not None:
        if not isinstance(monitor, dict):
            raise TableError(f"{where}: monitor must be a table")
        monitor = {key: positive(f"{where} monitor.{key}", monitor.get(key)) for key in ("vgs", "vds", "w_um", "l_um")}

    return Kind(name=name, polarity=data["polarity"], m=positive(f"{where} m", data["m"]),
                reference=reference, dc_lifetime_s=positive(f"{where} dc_lifetime_s", data["dc_lifetime_s"]),
                acceleration={"law": law["law"], "b_v": float(b)},
                delvto_range=delvto_range, mulu0_range=mulu0_range,
                ages=tuple(ages), delvto=tuple(delvto), mulu0=tuple(mulu0), monitor=monitor)


def load_table(path=None):
    path = Path(path or default_table())
    if not path.is_file():
        raise TableError(f"no age table at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    kinds = data.get("kind")
    if not isinstance(kinds, dict) or not kinds:
        raise TableError(f"{path} has no [kind.NAME] tables")
    table = {}
    for name, entry in kinds.items():
        if name.lower() in table:
            raise TableError(f"{path}: kind {name} is listed twice")
        table[name.lower()] = read_kind(name, entry)
    return table


def lookup(table, kind):
    try:
        return table[kind.lower()]
    except KeyError:
        raise ShiftError(f"the age table does not list {kind}") from None


# interpolation

def power_law(ages, values, age, lower):
    """Value at AGE on the power law through sets LOWER and LOWER + 1 (all values one sign)."""
    a0, a1 = ages[lower], ages[lower + 1]
    y0, y1 = values[lower], values[lower + 1]
    if y0 == 0.0:
        return 0.0
    slope = math.log(abs(y1) / abs(y0)) / math.log(a1 / a0)
    try:
        return math.copysign(abs(y0) * math.exp(slope * math.log(age / a0)), y0)
    except OverflowError:
        return math.copysign(math.inf, y0)


def interpolate(kind, age):
    """(delvto, mulu0) of KIND at AGE, before the range check."""
    if isinstance(age, bool) or not isinstance(age, (int, float)) or math.isnan(age) or age < 0:
        raise ShiftError(f"{kind.name}: Age must be a number of at least 0, not {age!r}")
    if age == 0:
        return 0.0, 1.0
    if math.isinf(age):
        raise ShiftError(f"{kind.name}: Age is infinite")
    ages = kind.ages
    if age in ages:
        index = ages.index(age)
        return kind.delvto[index], kind.mulu0[index]
    lower = 0
    while lower < len(ages) - 2 and age > ages[lower + 1]:
        lower += 1
    delvto = power_law(ages, kind.delvto, age, lower)
    mobility = power_law(ages, [v - 1.0 for v in kind.mulu0], age, lower)
    return delvto, 1.0 + mobility


def device_shift(table, name, kind_name, age):
    try:
        kind = lookup(table, kind_name)
        delvto, mulu0 = interpolate(kind, age)
    except ShiftError as error:
        raise ShiftError(f"{name}: {error}") from None
    lo, hi = kind.delvto_range
    if not lo <= delvto <= hi:
        raise ShiftError(f"{name} ({kind.name}, Age {age:g}): delvto {delvto:g} V leaves the valid range [{lo:g}, {hi:g}]")
    lo, hi = kind.mulu0_range
    if not lo <= mulu0 <= hi:
        raise ShiftError(f"{name} ({kind.name}, Age {age:g}): mulu0 {mulu0:g} leaves the valid range [{lo:g}, {hi:g}]")
    return delvto, mulu0


# files

def read_ages(path):
    path = Path(path)
    if not path.is_file():
        raise ShiftError(f"no Age file {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"name", "kind", "age"} - set(reader.fieldnames or [])
        if missing:
            raise ShiftError(f"{path}: missing columns {', '.join(sorted(missing))}")
        rows, seen = [], set()
        for row in reader:
            name = (row["name"] or "").strip()
            if not name or not (row["kind"] or "").strip():
                raise ShiftError(f"{path}: a row has no name or kind")
            if name.lower() in seen:
                raise ShiftError(f"{path}: {name} is listed twice")
            seen.add(name.lower())
            try:
                age = float(row["age"])
            except (TypeError, ValueError):
                raise ShiftError(f"{path}: {name} has an unreadable Age {row['age']!r}") from None
            rows.append({"name": name, "kind": row["kind"].strip(), "age": age})
    if not rows:
        raise ShiftError(f"{path} lists no devices")
    return rows


def write_shifts(ages_csv, out_csv, table_path=None):
    table = load_table(table_path)
    rows = []
    for row in read_ages(ages_csv):
        delvto, mulu0 = device_shift(table, row["name"], row["kind"], row["age"])
        rows.append(dict(row, delvto=delvto, mulu0=mulu0))

    out = Path(out_csv)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "kind", "age", "delvto", "mulu0"])
        for row in rows:
            writer.writerow([row["name"], row["kind"], repr(row["age"]), repr(row["delvto"]), repr(row["mulu0"])])
    return rows


def run(cell, use_class, table_path=None):
    return write_shifts(corners.age(cell, use_class), corners.shifts(cell, use_class), table_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.shift")
    parser.add_argument("cell")
    parser.add_argument("use_class")
    parser.add_argument("--table", default=None)
    args = parser.parse_args(argv)
    try:
        rows = run(args.cell, args.use_class, args.table)
    except (TableError, ShiftError) as error:
        print(f"shift: {error}", file=sys.stderr)
        return 1
    shifted = sum(1 for r in rows if r["delvto"] or r["mulu0"] != 1.0)
    print(f"{corners.shifts(args.cell, args.use_class)}: {len(rows)} devices, {shifted} shifted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
