"""Cost of the characteriser's deck: paired against an earlier policy, and spread over workers."""

import argparse
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterise as ch
from . import corners, kitlib, spice, steperror
from .report import commit

# The policy of 47811e2: the kit's whole .lib section, a window 20 transitions past the crossing and
# a largest step of a hundredth of that window. The current policy is the module's own constants.
BASE = {"name": "base", "window": {"tail": 20, "step_scale": 1}, "models": "kit"}
POLICY = {"name": "policy", "window": {}, "models": "cut"}

# today's policy on the two netlist views, plain as the base
PLAIN = dict(POLICY, name="plain", view="plain")
EXTRACTED = dict(POLICY, name="extracted", view="extracted")
PAIRS = {"policy": (BASE, POLICY), "views": (PLAIN, EXTRACTED)}

COUNT = re.compile(r"^\s*Transient (timepoints|iterations)\s*=\s*(\d+)\s*$", re.MULTILINE)


class CostError(RuntimeError):
    pass


def counts(log):
    """Time points and Newton iterations of every transient of a deck; ngspice prints running totals."""
    found = {"timepoints": [], "iterations": []}
    for match in COUNT.finditer(log):
        found[match.group(1)].append(int(match.group(2)))
    if not found["timepoints"] or len(found["timepoints"]) != len(found["iterations"]):
        raise CostError("the deck printed no time point or iteration count, or unpaired counts")
    for name, values in found.items():
        if any(later < earlier for earlier, later in zip(values, values[1:])):
            raise CostError(f"the {name} count falls from one transient to the next")
    return {name: values[-1] for name, values in found.items()}


def deck(arc, setting, variant, slew, load, copies):
    setting = dict(setting, window=variant["window"], counts=True)
    if "view" in variant:
        setting["netlist"] = str(corners.netlist(setting["corner"], setting["cell"], variant["view"]).resolve())
    entries = [ch.point_entry(arc, f"p{index}", slew, load, ch.expected_from_kit(arc, (slew, load)), setting)
               for index in range(copies)]
    text = ch.render_arc(setting, entries, f"{setting['cell']} {arc['id']} cost, {variant['name']}, {copies} copies")
    if variant["models"] == "kit":
        text = spice.whole_kit(text, setting["cell"], corners.corner(setting["corner"]))
    return text


def split(once, twice):
    """CPU of the point and of the session load, from one deck with the point once and one with it twice."""
    point = twice - once
    return {"point": point, "load": once - point}


def measure(arc, setting, variant, slew, load, folder):
    """One variant at one point: CPU of the load and the point, counts of the point, peak memory."""
    from .stress import run_measured

    runs = {}
    for copies in (1, 2):
        log, cpu, peak = run_measured(deck(arc, setting, variant, slew, load, copies), folder / f"x{copies}", "cost")
        runs[copies] = (log, cpu, peak)
    once, twice = runs[1][0], runs[2][0]
    first, second = ch.read_point(once, "p0", setting, slew), ch.read_point(twice, "p1", setting, slew)
    if any(abs(second[name] - first[name]) > 1e-6 * abs(first[name]) for name in ch.TABLES):
        raise CostError(f"{variant['name']}: the repeated point differs from the first")
    return dict(split(runs[1][1], runs[2][1]), figures=first, peak_mb=max(r[2] for r in runs.values()) / 2**20,
                **counts(once))


def our_index(cell, corner_name, arc, setting, load):
    """Our index at the board load of LOAD, an index of the kit's grid (section Load on PAD of the method)."""
    return ch.pad_arc({**arc, "index_2": [load]}, kitlib.load(cell, corner_name),
                      setting.get("pad_capacitance"))["index_2"][0]


def paired(cell, corner_name, arc_id, points, rounds, folder, pair=(BASE, POLICY)):
    """The two variants of PAIR alternated at each point (slew, kit index) on whatever core runs us,
    ROUNDS times. The first is the base of every ratio."""
    folder = Path(folder)
    arc, setting = steperror.point_setting(cell, corner_name, arc_id, folder)
    first, second = pair
    rows = []
    for slew, load in points:
        index = our_index(cell, corner_name, arc, setting, load)
        found = {"base": [], "policy": []}
        for number in range(rounds):
            order = ((first, "base"), (second, "policy"))
            for variant, side in (order if number % 2 == 0 else order[::-1]):
                found[side].append(
                    measure(arc, setting, variant, slew, index, folder / f"{slew:g}_{load:g}" / variant["name"]))
        rows.append({"slew": slew, "load": load, "index": index, "base": found["base"], "policy": found["policy"]})
    return {"cell": cell, "corner": corner_name, "arc": arc_id, "rounds": rounds,
            "pad_capacitance": setting.get("pad_capacitance"), "rows": rows,
            "names": [first["name"], second["name"]]}


def ratio(row, key):
    """Median over rounds of the policy's figure over the base's figure of the same round."""
    values = [new[key] / old[key] for new, old in zip(row["policy"], row["base"])]
    if not values or any(v <= 0 for v in values):
        raise CostError(f"no usable {key} ratio at {row['slew']} ns, {row['load']} pF")
    return statistics.median(values)


def load_ratio_text(row):
    """The load ratio, or why it is not resolved: a small netlist's load can fall inside the noise of
    the two-deck split, and a round whose load comes out at zero or below gives no ratio."""
    try:
        return f"{ratio(row, 'load'):.2f}"
    except CostError:
        bad = sum(run["load"] <= 0 for side in ("base", "policy") for run in row[side])
        return f"not resolved ({bad} of {2 * len(row['base'])} runs split a load of zero or less)"


def paired_markdown(result, command, load_note):
    pad = result["pad_capacitance"]
    pad_note = f"PAD capacitance {pad:.4g} pF measured first" if pad else "no PAD load"
    first, second = result.get("names", ["base", "policy"])
    lines = [f"Made by `{command}` at commit {commit()}. {result['cell']} {result['arc']} at {result['corner']}, "
             f"side pins low, {pad_note}, {result['rounds']} rounds alternating {first} and {second} on one core. "
             f"{load_note}", "",
             f"| Slew (ns) | Kit index / our index (pF) | Load CPU, {second}/{first} | Point CPU, {second}/{first} | Time points, {first} / {second} "
             f"| Iterations, {first} / {second} | Point CPU s, {first} / {second} | Load CPU s, {first} / {second} "
             f"| Peak MB, {first} / {second} | Largest figure change (%) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in result["rows"]:
        base, new = row["base"][0], row["policy"][0]
        change = max(abs(new["figures"][name] / base["figures"][name] - 1) for name in ch.TABLES)
        median = {side: {key: statistics.median(run[key] for run in row[side]) for key in ("point", "load", "peak_mb")}
                  for side in ("base", "policy")}
        lines.append(f"| {row['slew']:g} | {row['load']:g} / {row.get('index', row['load']):.6g} | {load_ratio_text(row)} | {ratio(row, 'point'):.2f} "
                     f"| {base['timepoints']} / {new['timepoints']} | {base['iterations']} / {new['iterations']} "
                     f"| {median['base']['point']:.1f} / {median['policy']['point']:.1f} "
                     f"| {median['base']['load']:.1f} / {median['policy']['load']:.1f} "
                     f"| {median['base']['peak_mb']:.0f} / {median['policy']['peak_mb']:.0f} | {100 * change:.3f} |")
    return "\n".join(lines) + "\n"


# parallel efficiency

def parts(points, workers):
    """WORKERS runs of the points in order, as even as the count allows."""
    if workers < 1 or workers > len(points):
        raise CostError(f"{len(points)} points cannot go to {workers} workers")
    return ch.even_runs(points, workers)


def efficiency(cell, corner_name, arc_id, points, worker_counts, folder):
    """The same points on each worker count, one ngspice session and thread per worker."""
    from .stress import run_measured

    folder = Path(folder)
    arc, setting = steperror.point_setting(cell, corner_name, arc_id, folder)
    points = [(slew, our_index(cell, corner_name, arc, setting, load)) for slew, load in points]
    rows = []
    for workers in worker_counts:
        decks = []
        for index, chunk in enumerate(parts(points, workers)):
            entries = [ch.point_entry(arc, f"p{number}", slew, load, ch.expected_from_kit(arc, (slew, load)), setting)
                       for number, (slew, load) in enumerate(chunk)]
            decks.append((ch.render_arc(setting, entries, f"{cell} {arc_id} efficiency, part {index + 1} of {workers}"),
                          folder / f"w{workers}" / f"part{index}"))
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=workers) as pool:
            runs = list(pool.map(lambda item: run_measured(item[0], item[1], "part"), decks))
        wall = time.monotonic() - start
        for (text, _), (log, _, _) in zip(decks, runs):
            for name in re.findall(r"^echo point (\S+) ", text, re.MULTILINE):
                ch.read_point(log, name, setting)
        rows.append({"workers": workers, "wall": wall, "cpu": sum(run[1] for run in runs)})
    single = next((row for row in rows if row["workers"] == 1), None)
    if single is None:
        raise CostError("parallel efficiency needs a run on one worker")
    for row in rows:
        row["efficiency"] = single["wall"] / (row["workers"] * row["wall"])
    return {"cell": cell, "corner": corner_name, "arc": arc_id, "points": len(points), "rows": rows}


def efficiency_markdown(result, command, load_note):
    lines = [f"Made by `{command}` at commit {commit()}. {result['points']} points of {result['cell']} "
             f"{result['arc']} at {result['corner']}, split evenly over each worker count. {load_note}", "",
             "| Workers | Wall s | CPU s | CPU s per point | Efficiency |", "|---|---|---|---|---|"]
    lines += [f"| {row['workers']} | {row['wall']:.1f} | {row['cpu']:.1f} | {row['cpu'] / result['points']:.2f} "
              f"| {100 * row['efficiency']:.0f}% |" for row in result["rows"]]
    return "\n".join(lines) + "\n"


def point_list(text):
    try:
        slew, load = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not SLEW,LOAD") from None
    return slew, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.cost")
    parser.add_argument("what", choices=["paired", "efficiency"])
    parser.add_argument("--pair", choices=sorted(PAIRS), default="policy",
                        help="what the paired run alternates: two deck policies, or the two netlist views")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("arc")
    parser.add_argument("--point", type=point_list, action="append", required=True, help="SLEW,LOAD in ns and pF, LOAD an index of the kit's grid")
    parser.add_argument("--rounds", type=int, default=3)
    parser.add_argument("--workers", type=int, action="append", help="worker counts of the efficiency run")
    parser.add_argument("--load-note", default="", help="the machine's other load while this ran")
    parser.add_argument("--report", help="write the Markdown table here as well")
    args = parser.parse_args(argv)

    command = "python3 -m tarnish.cost " + " ".join(argv if argv is not None else sys.argv[1:])
    folder = corners.runs("cost") / args.what / "_".join(f"{slew:g}_{load:g}" for slew, load in args.point[:1])
    try:
        if args.what == "paired":
            text = paired_markdown(paired(args.cell, args.corner, args.arc, args.point, args.rounds,
                                          folder / args.pair, PAIRS[args.pair]), command, args.load_note)
        else:
            text = efficiency_markdown(efficiency(args.cell, args.corner, args.arc, args.point,
                                                  args.workers or [1, 2, 4, 8], folder), command, args.load_note)
    except (CostError, steperror.StepError, ch.CharacteriseError, spice.SpiceError, FileNotFoundError,
            KeyError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    steperror.emit(text, args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
