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

# The fine run holds reltol 1e-4 with bypass off whatever the pad's own policy. At gpiov2's
# reltol 1e-3 with bypass on, the fine run itself read up to 14% high at 1.5 ns and 551 pF.
REFERENCE = {"reltol": 1e-4, "bypass": False}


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
    return ch.pad_arc(arcs[arc_id], plan, job["pad_capacitance"]), entry, setting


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


def reference(setting):
    """The setting of the fine run: the arc's own, at the reference tolerances."""
    return dict(setting, policy=dict(REFERENCE))


def measure(cell, corner_name, arc_id, slew, loads, folder, fine_step=FINE_STEP_S):
    """Written, rerun and fine-step values of every table at each load, with the step error."""
    arc, entry, setting = arc_setting(cell, corner_name, arc_id)
    decks = {"policy": points(arc, setting, slew, loads), "fine": points(arc, setting, slew, loads, fine_step)}
    settings = {"policy": setting, "fine": reference(setting)}

    def run(name):
        return ch.run_deck(settings[name], decks[name], Path(folder) / name, name,
                           f"{cell} {arc_id} step error, {name}")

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


def point_setting(cell, corner_name, arc_id, folder):
    """The plan's arc and the characteriser's setting before any table: side pins low, and PAD's own
    capacitance measured first by the pin capacitance deck where the arc drives PAD."""
    plan = kitlib.load(cell, corner_name)
    arcs = {arc["id"]: arc for arc in ch.built_arcs(plan)}
    if arc_id not in arcs:
        raise StepError(f"{cell} at {corner_name} has no built arc {arc_id}")
    arc = arcs[arc_id]
    job = {"cell": cell, "corner": corner_name, "plan": plan, "arc": arc,
           "netlist": str(corners.netlist(corner_name, cell).resolve()), "folder": str(Path(folder) / "pincap")}
    pad = next((pin["name"] for pin in plan["pins"] if pin.get("is_pad")), None)
    if pad and ch.pin_entry(plan, arc["pin"]).get("is_pad"):
        pins, _, _ = ch.pin_capacitance(dict(job, pins=[pad]))
        job["pad_capacitance"] = pins[pad]["capacitance"]
    setting = ch.arc_setting(job)
    setting["pad_capacitance"] = job.get("pad_capacitance")
    ch.apply_side_state(setting, {pin: 0 for pin in setting["sides"]})
    return ch.pad_arc(arc, plan, job.get("pad_capacitance")), setting


def cost(cell, corner_name, arc_id, slew, load, folder, fine_step=FINE_STEP_S):
    """CPU seconds of one point (both edges) under the policy and at a fine fixed step, and the step
    error of each table, before any table is written. The side pins stay low and PAD's own
    capacitance is measured first by the characteriser's pin capacitance deck."""
    from .stress import run_measured

    arc, setting = point_setting(cell, corner_name, arc_id, folder)

    # the same point twice in one session, less once, is the point's own cost without the load
    decks = {"policy": points(arc, setting, slew, [load]), "twice": points(arc, setting, slew, [load, load]),
             "fine": points(arc, setting, slew, [load], fine_step)}
    settings = {"policy": setting, "twice": setting, "fine": reference(setting)}
    rendered = {name: ch.render_arc(settings[name], entries, f"{cell} {arc_id} cost, {name}")
                for name, entries in decks.items()}
    with ThreadPoolExecutor(max_workers=len(rendered)) as pool:
        runs = dict(zip(rendered, pool.map(
            lambda name: run_measured(rendered[name], Path(folder) / name, name), rendered)))

    found = {name: ch.read_point(runs[name][0], "p0", setting, slew) for name in ("policy", "fine")}
    repeat = ch.read_point(runs["twice"][0], "p1", setting, slew)
    if any(abs(repeat[name] - found["policy"][name]) > 1e-6 * abs(found["policy"][name]) for name in ch.TABLES):
        raise StepError(f"the repeated point differs from the first: {repeat} against {found['policy']}")
    cpu = {name: runs[name][1] for name in runs}
    point = cpu["twice"] - cpu["policy"]
    return {
        "pad_capacitance": setting.get("pad_capacitance"), "policy": setting["policy"],
        "cpu_load": cpu["policy"] - point, "cpu_point": point, "cpu_fine_point": cpu["fine"] - (cpu["policy"] - point),
        "rows": [{"table": name, "policy": found["policy"][name], "fine": found["fine"][name],
                  "error": step_error(found["policy"][name], found["fine"][name])} for name in ch.TABLES],
    }


# fine-step references of earlier policies, against the sound one
STUDIED = {"reltol 1e-3, bypass on": {"reltol": 1e-3, "bypass": True},
           "reltol 1e-4, bypass on": {"reltol": 1e-4, "bypass": True},
           "reltol 1e-3, bypass off": {"reltol": 1e-3, "bypass": False}}


def references(cell, corner_name, arc_id, slew, load, folder, fine_step=FINE_STEP_S):
    """The same fine-step deck at the sound reference and at each studied tolerance, side by side."""
    arc, setting = point_setting(cell, corner_name, arc_id, folder)
    policies = {"sound": REFERENCE, **STUDIED}

    def run(name):
        return ch.run_deck(dict(setting, policy=policies[name]), points(arc, setting, slew, [load], fine_step),
                           Path(folder) / name.replace(", ", "_").replace(" ", ""), "fine",
                           f"{cell} {arc_id} fine step, {name}")

    with ThreadPoolExecutor(max_workers=len(policies)) as pool:
        logs = dict(zip(policies, pool.map(run, policies)))
    sound = logs["sound"]["p0"]
    return {"pad_capacitance": setting.get("pad_capacitance"),
            "rows": [{"policy": name, **{table: logs[name]["p0"][table] for table in ch.TABLES},
                      "errors": {table: step_error(logs[name]["p0"][table], sound[table]) for table in ch.TABLES}}
                     for name in policies]}


def references_markdown(result, cell, corner_name, arc_id, slew, load, fine_step, command):
    lines = [f"Made by `{command}` at commit {commit()}. {cell} {arc_id} at {corner_name}, input slew {slew:g} ns, "
             f"load {load:g} pF (PAD capacitance {result['pad_capacitance']:.4g} pF measured first), side pins low, "
             f"largest step {fine_step * 1e12:g} ps in every run. Each figure against the run at reltol "
             f"{REFERENCE['reltol']:g} with bypass off.", "",
             "| Fine run | " + " | ".join(ch.TABLES) + " |", "|---|" + "---|" * len(ch.TABLES)]
    for row in result["rows"]:
        lines.append(f"| {row['policy']} | " + " | ".join(
            f"{row[table]:.6g} ({100 * row['errors'][table]:+.2f}%)" for table in ch.TABLES) + " |")
    return "\n".join(lines) + "\n"


def cost_markdown(result, cell, corner_name, arc_id, slew, load, fine_step, command):
    policy = result["policy"]
    lines = [f"Made by `{command}` at commit {commit()}. {cell} {arc_id} at {corner_name}, input slew {slew:g} ns, "
             f"load {load:g} pF (PAD capacitance {result['pad_capacitance']:.4g} pF measured first), side pins low, "
             f"reltol {policy['reltol']:g}, bypass {'on' if policy['bypass'] else 'off'}. "
             f"The fine run holds its largest "
             f"step to {fine_step * 1e12:g} ps at reltol {REFERENCE['reltol']:g} with bypass "
             f"{'on' if REFERENCE['bypass'] else 'off'}.", "",
             "| Figure | Value |", "|---|---|",
             f"| CPU s, model and netlist load | {result['cpu_load']:.1f} |",
             f"| CPU s per point, both edges, policy | {result['cpu_point']:.1f} |",
             f"| CPU s per point, both edges, fine step | {result['cpu_fine_point']:.1f} |", "",
             "| Table | Policy (ns) | Fine step (ns) | Step error (%) |", "|---|---|---|---|"]
    lines += [f"| {r['table']} | {r['policy']:.6g} | {r['fine']:.6g} | {100 * r['error']:+.3f} |"
              for r in result["rows"]]
    return "\n".join(lines) + "\n"


def markdown(rows, cell, corner_name, arc_id, slew, fine_step, command):
    lines = [f"# Step error of {arc_id} at {corner_name}", "",
             f"Made by `{command}` at commit {commit()}. {cell}, input slew {slew:g} ns. The fine run is the "
             f"characteriser's own deck with the largest step forced to {fine_step * 1e12:g} ps, at reltol "
             f"{REFERENCE['reltol']:g} with bypass {'on' if REFERENCE['bypass'] else 'off'}.", "",
             "| Load (pF) | Table | Written (ns) | Rerun (ns) | Fine step (ns) | Step error (%) |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {r['load']:g} | {r['table']} | {r['written']:.6g} | {r['rerun']:.6g} | {r['fine']:.6g} "
              f"| {100 * r['error']:+.3f} |" for r in rows]
    return "\n".join(lines) + "\n"


def emit(text, report=None):
    print(text)
    if report:
        Path(report).write_text(text)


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
    parser.add_argument("--cost", action="store_true",
                        help="CPU per point and step error before any table is written (one load)")
    parser.add_argument("--references", action="store_true",
                        help="the fine-step run at the sound tolerances against earlier ones (one load)")
    args = parser.parse_args(argv)

    command = "python3 -m tarnish.steperror " + " ".join(argv if argv is not None else sys.argv[1:])
    if args.references:
        if len(args.load) != 1:
            parser.error("--references takes one load")
        try:
            result = references(args.cell, args.corner, args.arc, args.slew, args.load[0],
                                corners.runs("steperror") / f"{args.corner}_references_{args.slew:g}_{args.load[0]:g}",
                                args.fine_step)
        except (StepError, ch.CharacteriseError, FileNotFoundError, KeyError) as error:
            print(f"steperror: {error}", file=sys.stderr)
            return 1
        text = references_markdown(result, args.cell, args.corner, args.arc, args.slew, args.load[0], args.fine_step,
                                   command)
        emit(text, args.report)
        return 0
    if args.cost:
        if len(args.load) != 1:
            parser.error("--cost takes one load")
        try:
            folder = corners.runs("steperror") / f"{args.corner}_cost_{args.slew:g}_{args.load[0]:g}"
            result = cost(args.cell, args.corner, args.arc, args.slew, args.load[0], folder, args.fine_step)
        except (StepError, ch.CharacteriseError, FileNotFoundError, KeyError) as error:
            print(f"steperror: {error}", file=sys.stderr)
            return 1
        text = cost_markdown(result, args.cell, args.corner, args.arc, args.slew, args.load[0], args.fine_step, command)
        emit(text, args.report)
        return 0
    try:
        rows = measure(args.cell, args.corner, args.arc, args.slew, args.load,
                       corners.runs("steperror") / args.corner, args.fine_step)
    except (StepError, ch.CharacteriseError, FileNotFoundError, KeyError) as error:
        print(f"steperror: {error}", file=sys.stderr)
        return 1
    text = markdown(rows, args.cell, args.corner, args.arc, args.slew, args.fine_step, command)
    emit(text, args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
