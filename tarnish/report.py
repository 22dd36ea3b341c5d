"""Short Markdown reports of a built pad and corner, from the files the stages wrote."""

import argparse
import csv
import json
import math
import statistics
import subprocess
import sys
from pathlib import Path

from . import corners, kitcompare

DELAYS = ("cell_rise", "cell_fall")
SLEWS = ("rise_transition", "fall_transition")

VIEW_TEXT = {"extracted": "extracted netlist view (the flat schematic back-annotated from the kit's layout)",
             "plain": "plain netlist view (the flat schematic alone)"}


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        # the reports are this stage's own output, so a report written earlier in the run is no change
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":(exclude)reports"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return json.loads(path.read_text())


def at(arc, name, i, j):
    return arc["tables"][name][i][j]


def pad_pins(cell, corner_name):
    from . import kitlib

    return {pin["name"] for pin in kitlib.load(cell, corner_name)["pins"] if pin.get("is_pad")}


def board_index(tables, arc, pads):
    """An arc's load index as board loads: less our stated capacitance of the pin where it is a pad."""
    index = [float(load) for load in arc["index_2"]]
    if arc.get("pin") not in pads:
        return index
    own = (tables.get("pins", {}).get(arc["pin"]) or {}).get("capacitance")
    if not isinstance(own, (int, float)) or isinstance(own, bool) or not own > 0:
        raise ValueError(f"{arc['id']}: the tables state no capacitance of {arc['pin']}")
    return [load - own for load in index]


def position(index, value):
    found = [k for k, entry in enumerate(index) if math.isclose(entry, value, rel_tol=1e-9, abs_tol=1e-12)]
    return found[0] if found else None


def delay_shift(fresh, aged, pads=()):
    """Per arc and table: median and largest relative change of the aged corner at common points.
    A table driven at a pad is matched at equal board load, because each corner states its own
    pad capacitance."""
    rows = []
    fresh_arcs = {arc["id"]: arc for arc in fresh["arcs"]}
    for arc in aged["arcs"]:
        base = fresh_arcs.get(arc["id"])
        if base is None:
            raise KeyError(f"arc {arc['id']} is missing from the fresh tables")
        loads, base_loads = board_index(aged, arc, pads), board_index(fresh, base, pads)
        for name in DELAYS + SLEWS:
            changes = []
            for i, slew in enumerate(arc["index_1"]):
                if slew not in base["index_1"]:
                    continue
                for j, load_ in enumerate(loads):
                    k = position(base_loads, load_)
                    if k is None:
                        continue
                    before = at(base, name, base["index_1"].index(slew), k)
                    after = at(arc, name, i, j)
                    changes.append((after - before) / abs(before))
            if not changes:
                raise ValueError(f"{arc['id']} {name}: no point in common with the fresh table")
            largest = max(changes, key=abs)
            rows.append({"arc": arc["id"], "table": name, "median_pct": 100 * statistics.median(changes),
                         "largest_pct": 100 * largest, "points": len(changes)})
    return rows


def added_points(tables):
    lines = []
    for arc in tables["arcs"]:
        added = arc.get("added", {})
        first, second = added.get("index_1", []), added.get("index_2", [])
        lines.append(f"| {arc['id']} | {len(arc['index_1'])} x {len(arc['index_2'])} | "
                     f"{', '.join(f'{v:g}' for v in first) or 'none'} | {', '.join(f'{v:g}' for v in second) or 'none'} |")
    return lines


def missed_intervals(tables):
    """Intervals that refinement left past its bound with the axis full, a row each."""
    rows = []
    for arc in tables["arcs"]:
        for entry in arc.get("missed", []):
            slew, load = entry["point"]
            error = (entry["interpolated"] - entry["measured"]) / abs(entry["measured"])
            rows.append(f"| {arc['id']} | {entry['axis']} | {entry['low']:g} to {entry['high']:g} | {entry['table']} "
                        f"| {slew:g} | {load:g} | {error:+.2%} |")
    if not rows:
        return ["Every interval passed its probe."]
    return (["Intervals past the bound with the axis full (each stands in signoff/pending):", "",
             "| Arc | Axis | Interval | Table | Slew | Load | Interpolated against measured |",
             "|---|---|---|---|---|---|---|"] + rows)


def age_section(cell, use_class):
    path = corners.age(cell, use_class)
    rows = list(csv.DictReader(path.open()))
    methods = {}
    for row in rows:
        methods[row["method"]] = methods.get(row["method"], 0) + 1
    largest = sorted(rows, key=lambda r: float(r["age"]), reverse=True)[:5]
    shifts = list(csv.DictReader(corners.shifts(cell, use_class).open()))
    shifted = [r for r in shifts if float(r["delvto"]) != 0 or float(r["mulu0"]) != 1]
    worst_vt = max(shifts, key=lambda r: abs(float(r["delvto"])))
    worst_mu = max(shifts, key=lambda r: abs(float(r["mulu0"]) - 1))
    lines = ["## Age and shifts", "",
             f"Use class {use_class}, from the stress run of `python3 -m tarnish.stress {cell} {use_class}` "
             "(part of `tarnish run`). The age table is an assumption, not measured data.", "",
             "| Method | Devices |", "|---|---|"]
    lines += [f"| {method} | {count} |" for method, count in sorted(methods.items())]
    lines += ["", "| Largest Ages | Kind | Age |", "|---|---|---|"]
    lines += [f"| {r['name']} | {r['kind']} | {float(r['age']):.3g} |" for r in largest]
    lines += ["", f"{len(shifted)} of {len(shifts)} devices carry a shift. Largest delvto: "
                  f"{float(worst_vt['delvto']) * 1e3:.3g} mV ({worst_vt['name']}); largest mulu0 change: "
                  f"{(float(worst_mu['mulu0']) - 1) * 100:.3g}% ({worst_mu['name']})."]
    return lines


def not_built(plan):
    """One sentence on what the plan leaves out, each part of which stands in signoff/pending."""
    arcs = [arc for arc in plan.get("arcs", []) if arc.get("state") != "built"]
    constraints = plan.get("constraints", [])
    groups = [entry["group"] for entry in plan.get("not_built", [])]
    parts = []
    if arcs:
        parts.append(f"{len(arcs)} of the kit's {len(plan['arcs'])} timing arcs")
    if constraints:
        kinds = sorted({entry["timing_type"] for entry in constraints})
        parts.append(f"{len(constraints)} constraints ({', '.join(kinds)})")
    parts += [group.replace("_", " ") for group in groups]
    if not parts:
        return "Every arc, constraint and power group of the kit's library is built."
    listed = parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]
    return f"Not built yet: {listed}. Each stands in signoff/pending."


def views_table(reports):
    """One row per view compared with the kit."""
    lines = ["| View | Our grid | Pooled median (%) | Limit (%) | Verdict |", "|---|---|---|---|---|"]
    for report in reports:
        lines.append(f"| {report.get('view')} | {kitcompare.grid_text(report)} | {report['pooled_median_pct']:.2f} "
                     f"| {report['limit_pct']:g} | {report.get('verdict', 'not judged')} |")
    return lines


def capacitance_table(cell, corner, tables, view_):
    """Our pin capacitances, beside the plain view's where this corner has one and the kit's own."""
    plan = {pin["name"]: pin for pin in load(corners.plan(cell, corner.name))["pins"]}
    plain_path = corners.tables(cell, corner.name, "plain")
    plain = load(plain_path).get("pins", {}) if view_ != "plain" and plain_path.is_file() else None
    head = f"| Pin | Rise, {view_} (pF) | Fall, {view_} (pF) |"
    rule = "|---|---|---|"
    if plain is not None:
        head += " Rise, plain (pF) | Fall, plain (pF) |"
        rule += "---|---|"
    lines = [head + " Kit (pF) |", rule + "---|"]

    def figure(entry, key):
        return f"{entry[key]:.5f}" if entry else "not measured"

    for pin, entry in sorted(tables.get("pins", {}).items()):
        row = f"| {pin} | {entry['rise_capacitance']:.5f} | {entry['fall_capacitance']:.5f} |"
        if plain is not None:
            row += f" {figure(plain.get(pin), 'rise_capacitance')} | {figure(plain.get(pin), 'fall_capacitance')} |"
        kit = (plan.get(pin) or {}).get("kit_capacitance") or {}
        row += f" {kit['capacitance']:.5f} |" if "capacitance" in kit else " none |"
        lines.append(row)
    return lines


def write(cell, corner_name, command, use_class="", view_=None):
    corner = corners.corner(corner_name, use_class)
    view_ = corners.view(cell, view_)
    tables = load(corners.tables(cell, corner_name, view_))
    lines = [f"# {cell} at {corner_name}", "",
             f"Made by `{command}` at commit {commit()}. "
             + ("Fresh corner" if not corner.aged else
                f"Aged corner: profile {corner.profile}, use class {corner.use_class}")
             + f", {VIEW_TEXT[view_]}.", ""]

    if not corner.aged:
        report = load(kitcompare.output(cell, corner_name, view_))
        verdict = report.get("verdict", "not judged")
        lines += ["## Against the kit", ""]

        # the plain comparison of the same corner, where this run made one, goes beside ours
        plain = kitcompare.output(cell, corner_name, "plain")
        if view_ != "plain" and plain.is_file():
            lines += views_table([report, load(plain)]) + [""]
        lines += [kitcompare.markdown(report), "", f"Verdict: {verdict}.", ""]
        if verdict != "pass":
            lines += ["This corner is left out of the written library.", ""]
    else:
        lines += ["## Against the kit", "",
                  "Not compared: the kit's tables describe fresh silicon, and this corner carries ten years "
                  "of hot-carrier shifts. It is judged against its own netlist by signoff.", ""]
        lines += age_section(cell, corner.use_class) + [""]
        fresh = load(corners.tables(cell, corner.base, view_))
        lines += ["## Delay and slew shift against the fresh corner", "",
                  "| Arc | Table | Median change (%) | Largest change (%) | Points |", "|---|---|---|---|---|"]
        lines += [f"| {r['arc']} | {r['table']} | {r['median_pct']:+.4f} | {r['largest_pct']:+.4f} | {r['points']} |"
                  for r in delay_shift(fresh, tables, pad_pins(cell, corner.base))]
        lines += ["", "Changes smaller than the step error of the characteriser's policy for this pad "
                  "(doc/method.rst, Window and time step, and reports/cost.md) are step error, not ageing.", ""]

    lines += ["## Grid", "", "| Arc | Points | Slews added (ns) | Loads added (pF) |", "|---|---|---|---|"]
    lines += added_points(tables) + [""] + missed_intervals(tables)
    lines += ["", "## Pin capacitance", ""] + capacitance_table(cell, corner, tables, view_)
    left = tables.get("pins_not_measured", {})
    if left:
        lines += ["", "Pins without a stated capacitance:", ""]
        lines += [f"- {pin}: {reason}" for pin, reason in sorted(left.items())]
    lines += ["", "## Not built", "", not_built(load(corners.plan(cell, corner_name)))]
    path = corners.report(cell, corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.report")
    parser.add_argument("cell")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--command", default="tarnish run --sample ci")
    parser.add_argument("--use-class", default="vddio3v3")
    parser.add_argument("--view", choices=corners.VIEWS, default=None, help="netlist view (default: the cell's own)")
    args = parser.parse_args(argv)
    for name in args.corners:
        print(write(args.cell, name, args.command, args.use_class if "_" in name else "", args.view))
    return 0


if __name__ == "__main__":
    sys.exit(main())
