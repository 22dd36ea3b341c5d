"""tarnish run: every stage for the cells and corners that a profile names."""

import argparse
import json
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners, pending

SAMPLES = {
    # The fixed CI sample: xres4v2 at tt fresh and aged in its own view, its fresh tt corner once more in the
    # plain view on the kit's grid for the plain comparison with the kit, and gpiov2 aged only, for its
    # pull-up check at ff_eol10y and its timed path at tt_eol10y. gpiov2's Liberty is built outside CI.
    "ci": {"profile": "profiles/eol10y.toml", "cells": ["sky130_fd_io__top_xres4v2"], "corners": ["tt"],
           "plain_compare": {"sky130_fd_io__top_xres4v2": ["tt"]},
           "aged_only": {"sky130_fd_io__top_gpiov2": ["tt", "ff"]}},
}

AGE_TABLE = "tests/cases/age_table.toml"
SIGNOFF_CONFIGS = "signoff/*.toml"
PENDING = "signoff/pending"


class RunError(RuntimeError):
    pass


def say(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", flush=True)


def read_profile(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def class_of(profile, base):
    found = [name for name, data in profile["use_class"].items() if base in data.get("corners", [])]
    if len(found) != 1:
        raise RunError(f"timing corner {base} needs exactly one use class in the profile, found {found}")
    return found[0]


def library_name(cell, corner, profile_name="", use_class=""):
    name = f"{cell}__{corner.name}"
    return f"{name}__{use_class}" if corner.aged else name


def write_library(cell, corner_name, notes, use_class="", view_=None):
    from . import envelope, kitlib, liberty
    corner = corners.corner(corner_name, use_class)
    plan = kitlib.load(cell, corner_name)
    tables = json.loads(corners.tables(cell, corner_name, view_).read_text())
    env = envelope.load(cell, corner)
    functions = dict(env.data.get("functions", {}))
    return liberty.write(cell, corner_name, plan, tables, functions,
                         library_name(cell, corner, use_class=corner.use_class),
                         corners.library(cell, corner_name, view_), notes)


def clear_outputs(cell, names):
    """Remove the libraries and kit comparisons that an earlier run wrote for these corners, in every
    view. Returns the removed paths."""
    from . import kitcompare

    removed = []
    for name in names:
        for view_ in corners.VIEWS:
            for path in (corners.library(cell, name, view_), kitcompare.output(cell, name, view_)):
                if path.exists():
                    path.unlink()
                    removed.append(path)
    return removed


def compare_kit(cell, name, view_):
    """Compare a fresh corner of one view with the kit and write the verdict. Returns the comparison
    and its failure, or None."""
    from . import kitcompare, kitlib

    tables = json.loads(corners.tables(cell, name, view_).read_text())
    compared = kitcompare.compare(kitlib.load(cell, name), tables, view_)
    failure = kitcompare.judge(compared)
    path = kitcompare.output(cell, name, view_)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(compared, indent=1) + "\n")
    return compared, failure


def grid_key(cell, name, arc_id):
    return f"tarnish:grid:{cell}/{name}/{arc_id}"


def grid_figure(missed):
    """One line for the intervals of an arc that refinement left past its bound with the axis full."""
    axes = {"index_1": "slew", "index_2": "load"}
    worst = missed[0]
    slew, load = worst["point"]
    error = (worst["interpolated"] - worst["measured"]) / abs(worst["measured"])
    return (f"{len(missed)} {'interval misses' if len(missed) == 1 else 'intervals miss'} the refinement bound "
            f"with the axis full; worst {worst['table']} between the {axes[worst['axis']]} points "
            f"{worst['low']:g} and {worst['high']:g}, {error:+.2%} at slew {slew:g}, load {load:g}")


def check_grid(cell, names, view_, pending_path):
    """Every arc of these corners that refinement left past its bound must stand in the pending list
    as a miss, and no such row may stand for an arc that passes. Returns the problems."""
    rows = pending.rows(pending_path)
    problems = []
    for name in names:
        tables = json.loads(corners.tables(cell, name, view_).read_text())
        for arc in tables.get("arcs", []):
            key = grid_key(cell, name, arc["id"])
            listed = [(row, reason) for row, reason in rows if covers(row, key)]
            if arc.get("missed"):
                if not any(pending.kind(reason) == "miss" for _, reason in listed):
                    problems.append(f"{key}: {grid_figure(arc['missed'])}, and {pending_path} has no miss: row for it")
            elif listed:
                problems.append(f"{pending_path} lists {', '.join(row for row, _ in listed)}, "
                                f"but refinement of {arc['id']} at {name} left no interval past its bound")
    return problems


def run_cell(cell, bases, profile_path, profile, workers, command, view_=None, plain_bases=()):
    """Every stage of one cell in one netlist view. Each of PLAIN_BASES is also compared with the kit in
    the plain view, on the kit's grid and with no library."""
    from . import aged, characterise, kitlib, netlist, shift, stress
    from . import report as reports

    view_ = corners.view(cell, view_)
    names = []
    for base in bases:
        use_class = class_of(profile, base)
        fresh = corners.corner_name(base)
        old = corners.corner_name(base, profile["name"])
        names += [(fresh, ""), (old, use_class)]

    stray = [base for base in plain_bases if base not in bases]
    if stray:
        raise RunError(f"{cell}: a plain comparison at {', '.join(stray)}, which the run does not build")
    # a run in the plain view makes the plain comparison already
    plain = [corners.corner_name(base) for base in plain_bases] if view_ != "plain" else []

    # A corner that fails below, or is left out for its kit comparison, must leave no library or
    # verdict of an earlier run behind, because signoff and our own checks read whatever build holds.
    for path in clear_outputs(cell, [name for name, _ in names]):
        say(f"{cell}: removed the earlier {path}")

    say(f"{cell}: prepare")
    netlist.prepare(cell, bases)
    for name, _ in names:
        kitlib.plan(cell, name)

    failures = []
    classes = sorted({use_class for _, use_class in names if use_class})
    for use_class in classes:
        say(f"{cell}: stress, use class {use_class}")
        outcome = stress.run(cell, use_class, profile_path, AGE_TABLE)
        say(f"{cell}: stress took {outcome.cpu_geometry + outcome.cpu_stress:.0f} CPU s")
        shift.run(cell, use_class, AGE_TABLE)

    for name, use_class in names:
        corner = corners.corner(name, use_class)
        if corner.aged:
            aged.write_aged(cell, corner.base, name, corners.shifts(cell, use_class), view_=view_)

    # corners side by side, so that the last arcs of one corner do not leave a core idle
    jobs = [(name, view_, True) for name, _ in names] + [(name, "plain", False) for name in plain]
    share = max(1, workers // len(jobs))
    listed = ", ".join(f"{name} ({job_view}{'' if refined else ', kit grid'})" for name, job_view, refined in jobs)
    say(f"{cell}: characterise {listed}, {share} workers each")
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        list(pool.map(lambda job: characterise.characterise(cell, job[0], share, job[1], refine=job[2]), jobs))

    # the plain comparisons first, so that the report of each corner shows them beside its own
    for name in plain:
        compared, failure = compare_kit(cell, name, "plain")
        if failure:
            failures.append(f"{cell} {name} plain view: {failure}")
        say(f"{cell}: kit median at {name}, plain view on the kit's grid, {compared['pooled_median_pct']:.2f}% "
            f"against {compared['limit_pct']:g}% ({compared['verdict']})")

    for name, use_class in names:
        corner = corners.corner(name, use_class)
        notes = [f"corner {name}" + (f", profile {profile['name']}, use class {use_class}" if use_class else ", fresh")]
        if not corner.aged:
            compared, failure = compare_kit(cell, name, view_)
            if failure:
                failures.append(f"{cell} {name}: {failure}")
            say(f"{cell}: kit median at {name}, {view_} view, {compared['pooled_median_pct']:.2f}% "
                f"against {compared['limit_pct']:g}% ({compared['verdict']})")
            if failure:
                say(f"{cell}: {name} is left out of the written library")
                say(f"{cell}: report {reports.write(cell, name, command, use_class, view_)}")
                continue
        write_library(cell, name, notes, use_class, view_)
        say(f"{cell}: wrote {corners.library(cell, name, view_)}")
        say(f"{cell}: report {reports.write(cell, name, command, use_class, view_)}")

    try:
        failures += [f"{cell}: {problem}" for problem in check_grid(cell, [name for name, _ in names], view_,
                                                                     corners.root() / PENDING)]
    except pending.PendingError as error:
        failures.append(f"{cell}: {error}")
    return failures


def age_cell(cell, bases, profile_path, profile, workers):
    """Fresh and aged netlists of a cell at these timing corners, with no library: prepare, stress,
    shifts and the aged netlist of each corner's use class."""
    from . import aged, netlist, shift, stress

    say(f"{cell}: prepare {', '.join(bases)}")
    netlist.prepare(cell, bases)
    classes = {}
    for base in bases:
        classes.setdefault(class_of(profile, base), []).append(base)

    def stress_class(use_class):
        outcome = stress.run(cell, use_class, profile_path, AGE_TABLE)
        say(f"{cell}: stress of {use_class} took {outcome.cpu_geometry + outcome.cpu_stress:.0f} CPU s, "
            f"peak {outcome.peak_bytes / 2**20:.0f} MiB")
        shift.run(cell, use_class, AGE_TABLE)
        return use_class

    say(f"{cell}: stress, use classes {', '.join(sorted(classes))}")
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(classes)))) as pool:
        list(pool.map(stress_class, sorted(classes)))
    for use_class, names in sorted(classes.items()):
        for base in names:
            path = aged.write_aged(cell, base, corners.corner_name(base, profile["name"]),
                                   corners.shifts(cell, use_class))
            say(f"{cell}: wrote {path}")


def read_config(config):
    with open(config, "rb") as handle:
        return tomllib.load(handle)


def locked_corners(data):
    """The corner names of the files that a configuration includes."""
    include = data.get("include", [])
    names = []
    for path in [include] if isinstance(include, str) else include:
        with open(path, "rb") as handle:
            names += [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    return names


def built_corners(data):
    return [corner["name"] for corner in data.get("corner", []) if corner.get("lib")]


def configured_paths(config):
    """The locked corners of a signoff configuration, and every lib and netlist path it names."""
    data = read_config(config)
    names = locked_corners(data)
    built = built_corners(data)
    paths = []
    for corner in data.get("corner", []):
        paths += corner.get("lib", [])

    # netlists only where a lib is given; a corner without one is not simulated by signoff
    library = data.get("library", {})
    timed = [name for name in names if name in built] + [name for name in built if name not in names]
    if "netlist" in library:
        for cell in library.get("cells", []):
            paths += [library["netlist"].format(corner=name, cell=cell) for name in timed]

    for entry in data.get("rebuilt", []):
        paths.append(entry["built"])
    return names, paths


def unbuilt_rows(config):
    """The pending keys that must stand for the locked corners the configuration gives no lib."""
    data = read_config(config)
    name = data.get("name", Path(config).name.removesuffix(".toml"))
    built = built_corners(data)
    return [f"{name}:liberty:{corner}/present" for corner in locked_corners(data) if corner not in built]


def covers(row, key):
    """Whether a pending row stands for key, read as signoff reads it: * in NAME and ITEM, no ITEM for all."""
    def matches(pattern, text):
        return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), text) is not None

    name, check, item = (row.split(":", 2) + ["", ""])[:3]
    wanted_name, wanted_check, wanted_item = key.split(":", 2)
    return matches(name, wanted_name) and check == wanted_check and matches(item or "*", wanted_item)


def resolve(configs, written, pending_path):
    """Fail on a missing configured path, a corner with neither lib nor pending row, or an unsigned library.

    Returns what was checked: the paths found for each configuration, the pending rows that stand for
    its unbuilt corners, and the libraries that the configurations cover.
    """
    try:
        keys = [key for key, _ in pending.rows(pending_path)]
    except pending.PendingError as error:
        raise RunError(str(error)) from error

    missing, unlisted, covered = [], [], set()
    found, waived = {}, {}
    for config in configs:
        names, paths = configured_paths(config)
        found[config] = []
        for path in paths:
            matches = list(Path().glob(path))
            if not matches:
                missing.append(f"{config}: {path}")
            found[config] += sorted(str(match) for match in matches)
            covered.update(match.resolve() for match in matches if match.suffix == ".lib")
        waived[config] = []
        for key in unbuilt_rows(config):
            if any(covers(row, key) for row in keys):
                waived[config].append(key)
            else:
                unlisted.append((config, key))

    unsigned = [str(p) for p in written if Path(p).resolve() not in covered]
    problems = ([f"missing {m}" for m in missing]
                + [f"{config} gives no lib for a corner and {pending_path} has no row {key}" for config, key in unlisted]
                + [f"no signoff configuration names {u}" for u in unsigned])
    if problems:
        raise RunError("; ".join(problems))
    return {"found": found, "waived": waived, "covered": sorted(str(path) for path in covered)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tarnish")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run", help="run every stage")
    run.add_argument("profile", nargs="?")
    run.add_argument("--sample", choices=sorted(SAMPLES))
    run.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    run.add_argument("--configs", nargs="*", default=None)
    run.add_argument("--cells", nargs="+", default=None, help="only these of the profile's cells")
    run.add_argument("--view", choices=corners.VIEWS, default=None,
                     help="netlist view of every cell (default: each cell's own)")
    args = parser.parse_args(argv)

    if bool(args.profile) == bool(args.sample):
        parser.error("give a profile or --sample, not both")
    aged_only, plain_compare = {}, {}
    if args.sample:
        if args.cells:
            parser.error("--cells narrows a profile, not a sample")
        sample = SAMPLES[args.sample]
        profile_path, cells, bases = sample["profile"], sample["cells"], sample["corners"]
        aged_only = sample.get("aged_only", {})
        plain_compare = sample.get("plain_compare", {})
        configs = args.configs if args.configs is not None else ["signoff/sample.toml"]
        profile = read_profile(profile_path)
    else:
        profile_path = args.profile
        profile = read_profile(profile_path)
        cells, bases = profile["cells"], profile["corners"]
        if args.cells:
            unknown = [cell for cell in args.cells if cell not in cells]
            if unknown:
                parser.error(f"the profile names no cell {', '.join(unknown)}")
            cells = [cell for cell in cells if cell in args.cells]
        configs = args.configs if args.configs is not None else sorted(str(p) for p in Path().glob(SIGNOFF_CONFIGS)
                                                                      if not p.name.endswith(".limits.toml"))
    if args.view == "extracted":
        unmatched = [cell for cell in cells if cell not in corners.EXTRACTED_CELLS]
        if unmatched:
            parser.error(f"no extracted view of {', '.join(unmatched)}")
    command = "tarnish run " + (f"--sample {args.sample}" if args.sample else profile_path)
    if args.cells:
        command += " --cells " + " ".join(args.cells)
    if args.view:
        command += f" --view {args.view}"
    say(f"run folder {corners.runs('').resolve()}")
    failures = []
    try:
        for cell in cells:
            failures += run_cell(cell, bases, profile_path, profile, args.workers, command, args.view,
                                 plain_compare.get(cell, ()))
        for cell, aged_bases in aged_only.items():
            age_cell(cell, aged_bases, profile_path, profile, args.workers)
        # the libraries of the cells this run built; another cell's earlier build is not this run's to sign
        written = sorted(str(p) for cell in cells for p in corners.build().glob(f"lib/*/*/{cell}__*.lib"))
        resolve(configs, written, PENDING)
    except Exception as error:
        say(f"FAILED: {type(error).__name__}: {error}")
        return 1
    if failures:
        for failure in failures:
            say(f"FAILED: {failure}")
        return 1
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
