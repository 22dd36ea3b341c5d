"""tarnish run: every stage for the cells and corners that a profile names."""

import argparse
import json
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners

SAMPLES = {
    # the fixed CI sample: xres4v2 at tt fresh and aged
    "ci": {"profile": "profiles/eol10y.toml", "cells": ["sky130_fd_io__top_xres4v2"], "corners": ["tt"]},
}

AGE_TABLE = "tests/cases/age_table.toml"
SIGNOFF_CONFIGS = "signoff/*.toml"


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


def write_library(cell, corner_name, notes, use_class=""):
    from . import envelope, kitlib, liberty
    corner = corners.corner(corner_name, use_class)
    plan = kitlib.load(cell, corner_name)
    tables = json.loads(corners.tables(cell, corner_name).read_text())
    env = envelope.load(cell, corner)
    functions = dict(env.data.get("functions", {}))
    return liberty.write(cell, corner_name, plan, tables, functions,
                         library_name(cell, corner, use_class=corner.use_class),
                         corners.library(cell, corner_name), notes)


def run_cell(cell, bases, profile_path, profile, workers, command):
    from . import aged, characterise, kitcompare, kitlib, netlist, shift, stress
    from . import report as reports

    say(f"{cell}: prepare")
    netlist.prepare(cell, bases)
    names = []
    for base in bases:
        use_class = class_of(profile, base)
        fresh = corners.corner_name(base)
        old = corners.corner_name(base, profile["name"])
        names += [(fresh, ""), (old, use_class)]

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
            aged.write_aged(cell, corner.base, name, corners.shifts(cell, use_class))

    # corners side by side, so that the last arcs of one corner do not leave a core idle
    share = max(1, workers // len(names))
    say(f"{cell}: characterise {', '.join(name for name, _ in names)}, {share} workers each")
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        list(pool.map(lambda entry: characterise.characterise(cell, entry[0], share), names))

    for name, use_class in names:
        corner = corners.corner(name, use_class)
        notes = [f"corner {name}" + (f", profile {profile['name']}, use class {use_class}" if use_class else ", fresh")]
        if not corner.aged:
            compared = kitcompare.compare(kitlib.load(cell, name), json.loads(corners.tables(cell, name).read_text()))
            path = kitcompare.output(cell, name)
            path.parent.mkdir(parents=True, exist_ok=True)
            try:
                kitcompare.check(compared)
                compared["verdict"] = "pass"
            except kitcompare.CompareFailure as failure:
                compared["verdict"] = f"fail: {failure}"
                failures.append(f"{cell} {name}: {failure}")
            compared["limit_pct"] = kitcompare.LIMIT_PCT
            path.write_text(json.dumps(compared, indent=1) + "\n")
            say(f"{cell}: kit median at {name} {compared['pooled_median_pct']:.2f}% ({compared['verdict']})")
            if compared["verdict"] != "pass":
                say(f"{cell}: {name} is left out of the written library")
                continue
        write_library(cell, name, notes, use_class)
        say(f"{cell}: wrote {corners.library(cell, name)}")
        say(f"{cell}: report {reports.write(cell, name, command, use_class)}")
    return failures


def configured_paths(config):
    """Every lib and netlist path that a signoff configuration names, with its corners."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include")
    names = []
    if include:
        with open(include, "rb") as handle:
            names = [c["name"] for c in tomllib.load(handle).get("corner", [])]
    paths = []
    for corner in data.get("corner", []):
        paths += corner.get("lib", [])
    library = data.get("library", {})
    for cell in library.get("cells", []):
        for name in names:
            if "netlist" in library:
                paths.append(library["netlist"].format(corner=name, cell=cell))
    for entry in data.get("rebuilt", []):
        paths.append(entry["built"])
    return names, paths


def resolve(configs, written):
    """Fail when a configured path is missing or a written library's corner is in no configuration."""
    missing, covered = [], set()
    for config in configs:
        names, paths = configured_paths(config)
        for path in paths:
            if not list(Path().glob(path)):
                missing.append(f"{config}: {path}")
            covered.update(Path(p).resolve() for p in Path().glob(path) if p.suffix == ".lib")
    unsigned = [str(p) for p in written if Path(p).resolve() not in covered]
    problems = [f"missing {m}" for m in missing] + [f"no signoff configuration names {u}" for u in unsigned]
    if problems:
        raise RunError("; ".join(problems))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tarnish")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run", help="run every stage")
    run.add_argument("profile", nargs="?")
    run.add_argument("--sample", choices=sorted(SAMPLES))
    run.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    run.add_argument("--configs", nargs="*", default=None)
    args = parser.parse_args(argv)

    if bool(args.profile) == bool(args.sample):
        parser.error("give a profile or --sample, not both")
    if args.sample:
        sample = SAMPLES[args.sample]
        profile_path, cells, bases = sample["profile"], sample["cells"], sample["corners"]
        configs = args.configs if args.configs is not None else ["signoff/sample.toml"]
        profile = read_profile(profile_path)
    else:
        profile_path = args.profile
        profile = read_profile(profile_path)
        cells, bases = profile["cells"], profile["corners"]
        configs = args.configs if args.configs is not None else sorted(str(p) for p in Path().glob(SIGNOFF_CONFIGS)
                                                                      if not p.name.endswith(".limits.toml"))
    command = "tarnish run " + (f"--sample {args.sample}" if args.sample else profile_path)
    say(f"run folder {corners.runs('').resolve()}")
    failures = []
    try:
        for cell in cells:
            failures += run_cell(cell, bases, profile_path, profile, args.workers, command)
        written = sorted(str(p) for p in corners.build().glob("lib/*/*.lib"))
        resolve(configs, written)
    except Exception as error:
        say(f"FAILED: {type(error).__name__}: {error}")
        return 1
    if failures:
        for failure in failures:
            say(f"kit comparison missed: {failure}")
        return 1
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
