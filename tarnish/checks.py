"""Our own checks of a built sample, beside signoff."""

import argparse
import itertools
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from . import corners, envelope, kit, kitcompare, spice
from .netlist import subckt_ports

DECKS = Path(__file__).parent / "decks"
CELL = "sky130_fd_io__top_xres4v2"
GPIO = "sky130_fd_io__top_gpiov2"

# a tie output must sit within this share of its rail's swing, as signoff's logic check asks of any output
TIE_BAND = 0.10


class CheckError(RuntimeError):
    pass


def render(name, **context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters.update(node=spice.node, nodes=spice.nodes)
    return environment.get_template(name).render(**context)


def tie_targets(env):
    targets = {}
    for pin, function in env.data.get("functions", {}).items():
        if function in ("0", "1"):
            rail = "VSSIO" if function == "0" else "VDDIO"
            targets[pin] = (function, env.supplies()[rail])
    return targets


def judge_ties(values, targets, swing, states):
    """Every tie output at every state within TIE_BAND of its rail; returns the worst miss in volts."""
    if not targets:
        raise CheckError("no tie output to judge")
    if not states:
        raise CheckError("no legal input state to judge the ties at")
    if not (math.isfinite(swing) and swing > 0):
        raise CheckError(f"rail swing {swing} V cannot set the band")

    worst = 0.0
    for position, (pin, (_, rail)) in enumerate(sorted(targets.items())):
        for state in states:
            key = f"{spice.node(pin).lower()}_{position}_s{state['index']}"
            if not values.get(key):
                raise CheckError(f"no level printed for {pin} at state {state['index']}")
            miss = abs(values[key][-1] - rail)
            if not math.isfinite(miss):
                raise CheckError(f"{pin} prints {values[key][-1]} V against a rail of {rail} V "
                                 f"at state {state['index']}")
            worst = max(worst, miss)
            if miss > TIE_BAND * swing:
                raise CheckError(f"{pin} sits at {values[key][-1]:.3f} V, {miss:.3f} V from its rail, "
                                 f"at state {state}")
    return worst


def tie_deck(cell, corner, env, netlist):
    """The deck that prints every tie output at every legal input state, its targets and its states."""
    targets = tie_targets(env)
    if not targets:
        raise CheckError(f"{cell} states no tie output")
    ports = subckt_ports(netlist, cell)
    inputs = [p for p in env.signal_pins() if p in ports and p not in env.straps() and p not in env.data.get("functions", {})]
    fixed = {**env.supplies(), **env.straps()}
    states = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        logic = dict(zip(inputs, levels))
        if env.allowed(logic):
            states.append({"index": len(states), **{p: env.high(p) * v for p, v in logic.items()}})
    deck = render("ties.sp", cell=cell, corner=corner.name, models=spice.cut_models(cell, corner.name),
                  netlist=Path(netlist).resolve(), temp=corner.temp, fixed=fixed, inputs=inputs, states=states,
                  outputs=sorted(targets), ports=ports)
    return deck, targets, states


def ties(corner_name, cell=CELL):
    corner = corners.corner(corner_name)
    env = envelope.load(cell, corner)
    netlist = corners.netlist(corner.name, cell)
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}")
    deck, targets, states = tie_deck(cell, corner, env, netlist)
    log = spice.run(deck, corners.runs("checks") / f"ties_{corner.name}", "ties")
    worst = judge_ties(spice.values(log), targets, max(env.supplies().values()), states)
    return {"corner": corner.name, "states": len(states), "outputs": sorted(targets), "worst_miss_v": worst}


# cut model file against the kit's own section

def same_figures(cut_log, kit_log, label):
    """Every figure printed with the cut include, to every printed digit, and no other."""
    cut, whole = spice.values(cut_log), spice.values(kit_log)
    if not cut:
        raise CheckError(f"{label}: the deck printed no figure")
    if cut != whole:
        differ = sorted(name for name in set(cut) | set(whole) if cut.get(name) != whole.get(name))
        raise CheckError(f"{label}: the cut model file and the kit's section print different figures "
                         f"({', '.join(differ[:4])}: {cut.get(differ[0])} against {whole.get(differ[0])})")
    return len(cut)


def xres_point_deck(corner):
    """One point of xres4v2's first built arc, both edges, at the grid's first slew and load."""
    from . import characterise as ch
    from . import kitlib

    plan = kitlib.load(CELL, corner.name)
    arc = ch.built_arcs(plan)[0]
    job = {"cell": CELL, "corner": corner.name, "plan": plan, "arc": arc,
           "netlist": str(corners.netlist(corner.name, CELL).resolve()), "pad_capacitance": None}
    setting = ch.arc_setting(job)
    point = (arc["index_1"][0], arc["index_2"][0])
    entry = ch.point_entry(arc, "p0", *point, ch.expected_from_kit(arc, point), setting)
    return ch.render_arc(setting, [entry], f"{CELL} {arc['id']} at {corner.name}, cut model file against the kit's")


def gpio_pullup_deck(corner):
    """gpiov2's pull-up point (OUT to PAD rise at 551 pF) on the corner's netlist, with no alter."""
    from . import pullup

    netlist = corners.netlist(corner.name, GPIO)
    setting = pullup.gpiov2_setting(kit.kit_lib(GPIO, corner.base), netlist)
    title = f"{GPIO} pull-up point at {corner.name}, cut model file against the kit's"
    return pullup.render(setting, netlist, [], title)


def cut_identity(cases=(("xres", "tt"), ("xres", "tt_eol10y"), ("gpio", "ff"), ("gpio", "ff_eol10y")), workers=2):
    """Each case's deck run with the cut model file and with the kit's section, figures compared."""
    jobs = []
    for kind, name in cases:
        corner = corners.corner(name)
        cell, deck = (CELL, xres_point_deck(corner)) if kind == "xres" else (GPIO, gpio_pullup_deck(corner))
        folder = corners.runs("checks") / f"cut_{kind}_{name}"
        jobs.append((f"{cell} at {name}", deck, spice.whole_kit(deck, cell, corner), folder))

    def one(job):
        label, cut, whole, folder = job
        return same_figures(spice.run(cut, folder / "cut", "cut"), spice.run(whole, folder / "kit", "kit"), label)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        counts = list(pool.map(one, jobs))
    return {label: count for (label, *_), count in zip(jobs, counts)}


def kit_median(cell, corner_name, view_=None):
    view_ = corners.view(cell, view_)
    path = kitcompare.output(cell, corner_name, view_)
    if not path.is_file():
        raise CheckError(f"no kit comparison {path}")
    report = json.loads(path.read_text())
    if report.get("view") != view_:
        raise CheckError(f"{path} records the {report.get('view')} view")
    if report.get("verdict") != "pass":
        raise CheckError(f"kit comparison at {corner_name}, {view_} view: {report.get('verdict')}")
    return report


def ci():
    from . import aged, paths, pullup

    results = {}
    for name in ("tt", "tt_eol10y"):
        results[f"ties {name}"] = ties(name)
    results["kit median tt"] = kit_median(CELL, "tt")["pooled_median_pct"]
    results["kit median tt plain"] = kit_median(CELL, "tt", "plain")["pooled_median_pct"]
    results["cut model files"] = cut_identity()
    results["playback"] = len(aged.playback(cells=aged.CELLS, workers=2))
    libraries = paths.written_libraries()
    paths.read_all(libraries)
    results["read_all"] = len(libraries)
    results["padring"] = [entry["cells"] for entry in paths.map_design(libraries)]
    for name in ("tt", "tt_eol10y"):
        timed = paths.timed_path(name)
        if not timed["passed"]:
            raise CheckError(f"timed path at {name}: {timed['worst_edge']} off by {timed['worst_error']:.2%}")
        results[f"path {name}"] = {edge: timed[edge] for edge in ("rise", "fall")}
        results[f"sdf {name}"] = paths.sdf_round_trip(timed["library"], corners.runs("paths") / name / "sdf")

    # gpiov2's libraries are committed, not rebuilt in CI; its netlists are the sample's own
    names = ("tt", "tt_eol10y")
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        found = list(pool.map(lambda name: paths.gpio_timed_path(name, library=corners.committed_library(GPIO, name)),
                              names))
    for name, timed in zip(names, found):
        if not timed["passed"]:
            raise CheckError(f"gpiov2 timed path at {name}: {timed['worst_edge']} off by {timed['worst_error']:.2%}")
        results[f"gpio path {name}"] = {edge: timed[edge] for edge in ("rise", "fall")}
    if not pullup.check(unshifted=False):
        raise CheckError("the aged pull-up check of gpiov2 failed")
    results["pull-up"] = "pass"
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarnish.checks")
    parser.add_argument("what", choices=["ci", "ties"])
    parser.add_argument("corner", nargs="?", default="tt")
    args = parser.parse_args(argv)
    try:
        results = ci() if args.what == "ci" else {"ties": ties(args.corner)}
    except Exception as error:
        print(f"checks: FAIL {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key}: {value}")
    print("own checks PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
