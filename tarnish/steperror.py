"""Step error of the characteriser at chosen points: its own deck against the same deck at a fine fixed step."""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterise as ch
from . import corners, kitlib
from .report import commit

# 2.4 ps, 1 ps and 10 ps agree within 0.02% on xres4v2's edges, so 2.4 ps counts as converged
FINE_STEP_S = 2.4e-12


class StepError(RuntimeError):
    pass


def arc_setting(cell, corner_name, arc_id):
    """The plan's arc, its written tables and the setting the characteriser used, side state included."""
    plan = kitlib.load(cell, corner_name)
    arcs = {arc["id"]: arc for arc in ch.built_arcs(plan)}
    if arc_id not in arcs:
        raise StepError(f"{cell} at {corner_name} has no built arc {arc_id}")
    path = corners.tables(cell, corner_name)
    if not path.is_file():
        raise StepError(f"no tables {path}; characterise {cell} at {corner_name} first")
    tables = json.loads(path.read_text())
    entry = next((e for e in tables["arcs"] if e["id"] == arc_id), None)
    if entry is None:
        raise StepError(f"{path} holds no arc {arc_id}")

    pad = next((pin["name"] for pin in plan["pins"] if pin.get("is_pad")), None)
    job = {"cell": cell, "corner": corner_name, "plan": plan, "arc": arcs[arc_id],
           "netlist": str(corners.netlist(corner_name, cell).resolve()),
           "pad_capacitance": tables["pins"][pad]["capacitance"] if pad else None}
    setting = ch.arc_setting(job)
    ch.apply_side_state(setting, entry["side_state"])
    return arcs[arc_id], entry, setting


def written(entry, slew, load):
    """The written table values at a point of the written grid."""
    if slew not in entry["index_1"] or load not in entry["index_2"]:
        raise StepError(f"{entry['id']}: ({slew}, {load}) is not a point of the written grid")
    i, j = entry["index_1"].index(slew), entry["index_2"].index(load)
    return {name: entry["tables"][name][i][j] for name in ch.TABLES}


def step_error(value, fine):
    """Relative error of a value against the fine-step run."""
    if not (math.isfinite(value) and math.isfinite(fine)) or fine == 0:
        raise StepError(f"cannot compare {value} with a fine-step value of {fine}")
    return (value - fine) / abs(fine)


def points(arc, setting, slew, loads, largest_step=None):
    found = []
    for index, load in enumerate(loads):
        point = ch.point_entry(arc, f"p{index}", slew, load, ch.expected_from_kit(arc, (slew, load)), setting)
        if largest_step:
            for run in point["runs"]:
                run["tmax"] = ch.number(largest_step)
        found.append(point)
    return found


def measure(cell, corner_name, arc_id, slew, loads, folder, fine_step=FINE_STEP_S):
    """Written, rerun and fine-step values of every table at each load, with the step error."""
    arc, entry, setting = arc_setting(cell, corner_name, arc_id)
    decks = {"policy": points(arc, setting, slew, loads), "fine": points(arc, setting, slew, loads, fine_step)}

    def run(name):
        return ch.run_deck(setting, decks[name], Path(folder) / name, name, f"{cell} {arc_id} step error, {name}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(decks, pool.map(run, decks)))

    rows = []
    for index, load in enumerate(loads):
        table_values = written(entry, slew, load)
        for name in ch.TABLES:
            fine = found["fine"][f"p{index}"][name]
            rows.append({"load": load, "table": name, "written": table_values[name],
                         "rerun": found["policy"][f"p{index}"][name], "fine": fine,
                         "error": step_error(table_values[name], fine)})
    return rows


def markdown(rows, cell, corner_name, arc_id, slew, fine_step, command):
    lines = [f"# Step error of {arc_id} at {corner_name}", "",
             f"Made by `{command}` at commit {commit()}. {cell}, input slew {slew:g} ns. The fine run is the "
             f"characteriser's own deck with the largest step forced to {fine_step * 1e12:g} ps.", "",
             "| Load (pF) | Table | Written (ns) | Rerun (ns) | Fine step (ns) | Step error (%) |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {r['load']:g} | {r['table']} | {r['written']:.6g} | {r['rerun']:.6g} | {r['fine']:.6g} "
              f"| {100 * r['error']:+.3f} |" for r in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.steperror",
                                     description="Written table values against a fine fixed step")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("arc")
    parser.add_argument("--slew", type=float, required=True, help="input slew of the written grid (ns)")
    parser.add_argument("--load", type=float, action="append", required=True, help="load of the written grid (pF)")
    parser.add_argument("--fine-step", type=float, default=FINE_STEP_S, help="largest step of the fine run (s)")
    parser.add_argument("--report", help="write the Markdown table here as well")
    args = parser.parse_args(argv)

    command = "python3 -m tarnish.steperror " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        rows = measure(args.cell, args.corner, args.arc, args.slew, args.load,
                       corners.runs("steperror") / args.corner, args.fine_step)
    except (StepError, ch.CharacteriseError, FileNotFoundError, KeyError) as error:
        print(f"steperror: {error}", file=sys.stderr)
        return 1
    text = markdown(rows, args.cell, args.corner, args.arc, args.slew, args.fine_step, command)
    print(text)
    if args.report:
        Path(args.report).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
