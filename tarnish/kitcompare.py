"""Own check of a fresh corner against the kit's shipped tables of the same arcs."""

import argparse
import bisect
import json
import math
import statistics
import sys

import numpy as np

from . import corners, kitlib
from .kitlib import DELAY_TABLES, SLEW_TABLES

# pooled median limit of each netlist view, as reference_extracted_pct and reference_plain_pct of the
# locked limits files give it
LIMITS_PCT = {"extracted": 10.0, "plain": 25.0}
COMPARED = DELAY_TABLES + SLEW_TABLES
# our grid points that match the kit's end points to this relative distance count as inside
EDGE = 1e-9


class CompareError(RuntimeError):
    """The comparison cannot be made (missing or garbled input)."""


class CompareFailure(RuntimeError):
    """The pooled median misses the limit."""


def axis(index, name):
    try:
        array = np.asarray(index, dtype=float)
    except (TypeError, ValueError):
        raise CompareError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise CompareError(f"{name} needs at least two points")
    if not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
        raise CompareError(f"{name} is not finite and strictly increasing: {array.tolist()}")
    return array


def locate(grid, point, name):
    """Interval i and fraction t with grid[i] <= point <= grid[i+1]; raises outside the grid."""
    span = grid[-1] - grid[0]
    if not math.isfinite(point) or point < grid[0] - EDGE * span or point > grid[-1] + EDGE * span:
        raise CompareError(f"{name} {point} is outside the grid {grid[0]} .. {grid[-1]}")
    point = min(max(point, grid[0]), grid[-1])
    i = min(max(bisect.bisect_right(grid.tolist(), point) - 1, 0), grid.size - 2)
    return i, (point - grid[i]) / (grid[i + 1] - grid[i])


def bilinear(index_1, index_2, values, x, y):
    """Value of the table at (x, y), where values[i][j] is at (index_1[i], index_2[j])."""
    rows = axis(index_1, "index_1")
    columns = axis(index_2, "index_2")
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CompareError("values are not a rectangular table of numbers") from None
    if table.shape != (rows.size, columns.size):
        raise CompareError(f"values have shape {table.shape}, the grid is {rows.size} x {columns.size}")
    if not np.all(np.isfinite(table)):
        raise CompareError("a table value is not finite")
    i, t = locate(rows, float(x), "index_1")
    j, u = locate(columns, float(y), "index_2")
    return float((1 - t) * (1 - u) * table[i, j] + t * (1 - u) * table[i + 1, j]
                 + (1 - t) * u * table[i, j + 1] + t * u * table[i + 1, j + 1])


def inside(grid, point):
    span = grid[-1] - grid[0]
    return grid[0] - EDGE * span <= point <= grid[-1] + EDGE * span


def compare_table(arc_id, name, kit_grid, kit_values, ours_grid, ours_values):
    kit_1, kit_2 = axis(kit_grid[0], f"{arc_id} kit index_1"), axis(kit_grid[1], f"{arc_id} kit index_2")
    our_1, our_2 = axis(ours_grid[0], f"{arc_id} index_1"), axis(ours_grid[1], f"{arc_id} index_2")
    try:
        ours = np.asarray(ours_values, dtype=float)
    except (TypeError, ValueError):
        raise CompareError(f"{arc_id} {name}: our values are not a rectangular table") from None
    if ours.shape != (our_1.size, our_2.size):
        raise CompareError(f"{arc_id} {name}: our values have shape {ours.shape}, "
                           f"our grid is {our_1.size} x {our_2.size}")
    if not np.all(np.isfinite(ours)):
        raise CompareError(f"{arc_id} {name}: one of our values is not finite")

    errors, outside = [], 0
    for i, x in enumerate(our_1):
        for j, y in enumerate(our_2):
            if not (inside(kit_1, x) and inside(kit_2, y)):
                outside += 1
                continue
            kit = bilinear(kit_1, kit_2, kit_values, x, y)
            if kit == 0:
                raise CompareError(f"{arc_id} {name}: the kit's value at ({x}, {y}) is zero")
            errors.append((ours[i, j] - kit) / kit)
    if not errors:
        raise CompareError(f"{arc_id} {name}: none of our {outside} points lies inside the kit's grid")

    absolute = [abs(e) for e in errors]
    return {
        "arc": arc_id,
        "table": name,
        "median_pct": 100 * statistics.median(absolute),
        "max_pct": 100 * max(absolute),
        "mean_signed_pct": 100 * statistics.fmean(errors),
        "compared": len(errors),
        "outside": outside,
    }, absolute


def limit(view_):
    if view_ not in LIMITS_PCT:
        raise CompareError(f"no kit comparison limit for the view {view_!r}")
    return LIMITS_PCT[view_]


def kit_index(plan, tables, pin, index, arc_id):
    """The kit's index at the board loads of our INDEX of a table driven at the pad PIN: ours less our
    stated pad capacitance plus the kit's, so that the two tables are compared at equal board load."""
    own = (tables.get("pins", {}).get(pin) or {}).get("capacitance")
    if isinstance(own, bool) or not isinstance(own, (int, float)) or not math.isfinite(own) or own <= 0:
        raise CompareError(f"{arc_id}: the tables state no positive capacitance of {pin} ({own!r})")
    try:
        kit = kitlib.kit_pad_capacitance(plan, pin)
    except kitlib.PlanError as error:
        raise CompareError(f"{arc_id}: {error}") from None
    ours = axis(index, f"{arc_id} index_2")
    if ours[0] < own:
        raise CompareError(f"{arc_id}: our first index {ours[0]:g} lies below our own {pin} capacitance {own:g}")
    return (ours - own + kit).tolist()


def compare(plan, tables, view_=None):
    """Per-table and pooled median of |ours - kit| / kit over every delay and slew table of built arcs.
    A table driven at a pad is compared at equal board load (kit_index).

    The limit is the one of the view that the tables record; VIEW_, when given, must be that view.
    """
    for key in ("cell", "corner"):
        if plan.get(key) != tables.get(key):
            raise CompareError(f"plan and tables differ in {key}: {plan.get(key)!r} and {tables.get(key)!r}")
    recorded = tables.get("view")
    if recorded not in LIMITS_PCT:
        raise CompareError(f"the tables record no netlist view ({recorded!r})")
    if view_ is not None and view_ != recorded:
        raise CompareError(f"the tables are of the {recorded} view, not the {view_} view")
    ours = {arc.get("id"): arc for arc in tables.get("arcs", [])}

    rows, pooled = [], []
    pads = {pin.get("name") for pin in plan.get("pins", []) if pin.get("is_pad")}
    built = [arc for arc in plan.get("arcs", []) if arc.get("state") == "built"]
    if not built:
        raise CompareError(f"the plan of {plan.get('cell')} has no built arc")
    for arc in built:
        if arc["id"] not in ours:
            raise CompareError(f"built arc {arc['id']} is missing from the tables")
        mine = ours[arc["id"]]
        for key in ("pin", "related_pin", "timing_type", "when"):
            if key in mine and mine[key] != arc.get(key):
                raise CompareError(f"{arc['id']}: {key} is {mine[key]!r} in the tables, {arc.get(key)!r} in the plan")
        for name in arc["tables"]:
            if name not in COMPARED:
                continue
            if name not in mine.get("tables", {}):
                raise CompareError(f"{arc['id']}: table {name} is missing from the tables")
            kit = arc.get("kit", {}).get(name)
            if kit is None:
                raise CompareError(f"{arc['id']}: the plan holds no kit values for {name}")
            ours_2 = mine.get("index_2")
            if arc["pin"] in pads:
                ours_2 = kit_index(plan, tables, arc["pin"], ours_2, arc["id"])
            row, absolute = compare_table(arc["id"], name, (arc["index_1"], arc["index_2"]), kit,
                                          (mine.get("index_1"), ours_2), mine["tables"][name])
            row["equal_board_load"] = arc["pin"] in pads
            rows.append(row)
            pooled += absolute
    if not pooled:
        raise CompareError("no point of our tables lies inside the kit's grids")

    corner = corners.corner(plan["corner"])
    return {
        "cell": plan["cell"],
        "corner": plan["corner"],
        "fresh": not corner.aged,
        "view": recorded,
        "refined": tables.get("refined"),
        "limit_pct": limit(recorded),
        "kit_file": plan.get("source", {}).get("file"),
        "tables": rows,
        "pooled_median_pct": 100 * statistics.median(pooled),
        "compared": len(pooled),
        "outside": sum(row["outside"] for row in rows),
    }


def check(report, limit_pct=None):
    """Raise CompareFailure when the pooled median misses the limit; returns the median otherwise.
    The limit is the report's own unless LIMIT_PCT is given."""
    if limit_pct is None:
        limit_pct = report.get("limit_pct")
    if limit_pct is None:
        raise CompareFailure("the report holds no limit")
    median = report.get("pooled_median_pct")
    if median is None or not math.isfinite(median) or not report.get("compared"):
        raise CompareFailure("the report holds no pooled median")
    rows = report.get("tables") or []
    empty = [f"{row.get('arc')} {row.get('table')}" for row in rows if not row.get("compared")]
    if not rows or empty:
        raise CompareFailure(f"tables with no compared point: {', '.join(empty) or 'all'}")
    if median > limit_pct:
        raise CompareFailure(f"{report['cell']} at {report['corner']} ({report.get('view', 'unknown')} view): "
                             f"pooled median {median:.2f}% exceeds {limit_pct:g}%")
    return median


def grid_text(report):
    refined = report.get("refined")
    return "not stated" if refined is None else ("refined" if refined else "the kit's own, not refined")


def markdown(report):
    def pct(value):
        return "-" if value is None else f"{value:.2f}"

    lines = [f"Kit comparison of {report['cell']} at {report['corner']}, {report.get('view', 'unknown')} view, "
             f"against {report['kit_file']}", "",
             "| Arc | Table | Median abs error (%) | Max abs error (%) | Mean signed error (%) | Compared | Outside kit grid |",
             "|---|---|---|---|---|---|---|"]
    for row in report["tables"]:
        lines.append(f"| {row['arc']} | {row['table']} | {pct(row['median_pct'])} | {pct(row['max_pct'])} "
                     f"| {pct(row['mean_signed_pct'])} | {row['compared']} | {row['outside']} |")
    lines.append(f"| pooled | delays and slews | {pct(report['pooled_median_pct'])} | | "
                 f"| {report['compared']} | {report['outside']} |")
    lines += ["", f"Limit on the pooled median: {report['limit_pct']:g}%. Our grid: {grid_text(report)}. "
              "Points outside the kit grid are not compared."]
    shifted = sorted({row["arc"] for row in report["tables"] if row.get("equal_board_load")})
    if shifted:
        lines += ["", f"Compared at equal board load ({', '.join(shifted)}): our index less our stated pad "
                  "capacitance against the kit's index less the kit's."]
    return "\n".join(lines)


def read_json(path, what):
    if not path.is_file():
        raise CompareError(f"no {what} at {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CompareError(f"{what} at {path} is not JSON: {error}") from None


def output(cell, corner_name, view_=None):
    return corners.build() / "kitcompare" / corners.view(cell, view_) / f"{cell}.{corner_name}.json"


def judge(report):
    """The report with its verdict; returns the failure or None."""
    try:
        check(report)
    except CompareFailure as failure:
        report["verdict"] = f"fail: {failure}"
        return failure
    report["verdict"] = "pass"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.kitcompare",
                                     description="Compare a fresh corner's tables with the kit's.")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--view", choices=corners.VIEWS, default=None, help="netlist view (default: the cell's own)")
    args = parser.parse_args(argv)

    # our own checks take a verdict file as it stands, so an earlier one must not outlive a failure here
    view_ = corners.view(args.cell, args.view)
    path = output(args.cell, args.corner, view_)
    path.unlink(missing_ok=True)

    try:
        plan = read_json(corners.plan(args.cell, args.corner), "plan")
        tables = read_json(corners.tables(args.cell, args.corner, view_), "tables")
        report = compare(plan, tables, view_)
    except (CompareError, KeyError) as error:
        print(f"kitcompare: {error}", file=sys.stderr)
        return 2

    print(markdown(report))
    status = 1 if judge(report) else 0

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1) + "\n")
    print(f"\n{report['verdict']} ({path})")
    return status


if __name__ == "__main__":
    sys.exit(main())
