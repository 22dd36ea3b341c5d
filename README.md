# Tarnish

Tarnish writes end-of-life NLDM Liberty corners for the sky130 I/O pads. The kit's pad libraries describe fresh silicon only. We flatten each pad's transistor netlist from the kit, run a mission profile on it in ngspice, integrate every transistor's hot-carrier Age by the quasi-static method, turn Age into per-device model shifts, and characterise the aged netlist again over input slew and load. The result is one Liberty file per pad and corner that OpenSTA and Yosys read in place of the kit's.

The age table in tests/cases/age_table.toml is an assumption, not measured data, and every aged library inherits that caveat.

## Set-up and use

The machine image must provide ngspice, magic, netgen, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT` (with its mag views and its magic and netgen set-up files), and `signoff`. Python 3.11 or newer with pip is needed; the package pulls in numpy, Jinja2 and liberty-parser.

| Command | What it does |
|---|---|
| `pip install -e ".[test]" && tarnish run profiles/eol10y.toml` | installs the package and builds every cell and corner that the profile names, fresh and aged |
| `pip install -e ".[test]" && python3 -m pytest -q` | installs the package and runs the tests |
| `tarnish run --sample ci` | builds the fixed CI sample: xres4v2 at tt and tt_eol10y in the extracted view, its tt corner once more in the plain view on the kit's grid for the plain comparison with the kit, and gpiov2's stress runs and aged netlists (tt_eol10y, ff_eol10y) without its Liberty |
| `tarnish run profiles/eol10y.toml --view plain` | the same run on the schematic alone, in paths of their own (the default is each pad's own view: extracted for xres4v2 and gpiov2, plain for the others) |
| `tarnish run profiles/eol10y.toml --cells sky130_fd_io__top_gpiov2 --configs signoff/gpiov2.toml` | builds gpiov2 at tt and tt_eol10y (outside CI, about an hour on 8 cores) |
| `signoff run signoff/gpiov2.toml` | signs off gpiov2's libraries (outside CI; reports/sky130_fd_io__top_gpiov2.signoff.md) |
| `python3 -m tarnish.checks ci` | our own checks of the built sample: tie levels, kit median, wrapper playback, timed paths of both pads, SDF, OpenSTA and Yosys reads, and gpiov2's aged pull-up check |
| `python3 -m tarnish.directcheck sky130_fd_io__top_xres4v2 build/signoff/sample/report.json` | pin capacitances by a second method, and what signoff notes as not simulated |
| `python3 -m tarnish.steperror sky130_fd_io__top_xres4v2 tt PAD_to_XRES_H_N_0 --slew 12.5 --load 0.420067 --load 1.06942` | after the sample is built: its written tables against the characteriser's own deck at a 2.4 ps fixed step, reltol 1e-4 and no device bypass (reports/step_error.md) |
| `python3 -m tarnish.steperror sky130_fd_io__top_gpiov2 tt OUT_to_PAD_8 --slew 0.76 --load 15.5797 --cost` | before any table: CPU per point and step error of the policy against the same fine-step reference (reports/cost.md) |
| `python3 -m tarnish.steperror sky130_fd_io__top_gpiov2 tt OUT_to_PAD_8 --slew 0.76 --load 15.5797 --references` | the fine-step reference at reltol 1e-4 without bypass against the same run with a looser reltol or with bypass (reports/cost.md) |
| `taskset -c 7 python3 -m tarnish.cost paired sky130_fd_io__top_xres4v2 tt PAD_to_XRES_H_N_0 --pair views --point 4.17,0.165002` | the plain and the extracted view alternated on one core, with the same counts (reports/cost.md); a point's load is an index of the kit's grid, and a table driven at PAD attaches its board load |
| `python3 -m tarnish.padcap sky130_fd_io__top_gpiov2 tt --report reports/pad_capacitance.md` | PAD's capacitance with the driver off by full swing, the 20-80% band and small signal at five biases, on both views and two netlists between them, beside the kit's stated figure |
| `taskset -c 7 python3 -m tarnish.cost paired sky130_fd_io__top_gpiov2 tt OUT_to_PAD_8 --point 0.76,15.5797` | the policy of 47811e2 (the kit's whole model section, 20-transition window) and today's, alternated on one core: CPU of the load and of a point, time points, iterations and memory (reports/cost.md) |
| `python3 -m tarnish.cost efficiency sky130_fd_io__top_gpiov2 tt OUT_to_PAD_8 --point 0.76,15.5797 ...` | the same points spread over 1, 2, 4 and 8 workers, wall and CPU time (reports/cost.md) |
| `python3 -m tarnish.pullup --report reports/pullup.md` | after the sample is built: gpiov2's aged pull-up check at the kit's largest board load (550 pF) and ff_eol10y, the aged netlist against the fresh one with every shift set by `alter` |
| `python3 -m tarnish.paths --cell sky130_fd_io__top_gpiov2 tt tt_eol10y` | gpiov2's timed path, flop and buffer through OUT to PAD, OpenSTA against ngspice |
| `python3 -m tarnish.speedrule sky130_fd_io__top_gpiov2 tt tt_eol10y --use-class vddio3v3 --report reports/speed_rule.md` | after gpiov2 is built: equation 13 for the PAD driver beside the aged tables' delay change (reported, not judged) |
| `python3 -m tarnish.peak` | where the hot-carrier integrand of each device kind peaks against its reference bias (reports/integrand_peak.md) |
| `bash .ci/run` | what CI runs: tests, the sample from scratch, our own checks, signoff, the pending list |

Every run prints its run folder. Built files go under build/ and are never committed. The written libraries of the sample are committed under liberty/.

## Sign-off

The project needs the `signoff` command of the machine image. `signoff run signoff/sample.toml` judges the CI sample, and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason. The specification's part of each configuration is the locked limits file of the same name in signoff/, which must equal the locked copy (`signoff lock`). Each pad's whole library has its own configuration, run outside CI (signoff/xres4v2.toml, signoff/gpiov2.toml). gpiov2's runs are reported in reports/sky130_fd_io__top_gpiov2.signoff.md. Its last whole run, on the plain view, ended SIGNOFF FAIL on two checks where signoff cannot serve this pad (its arcs decks attach the whole load index outside the pad, and its logic transient did not finish in 120 minutes), and both stand in signoff/pending as 'tool:' rows with our own checks in their place. Its arcs check of the extracted libraries had given no item after 2 h 19 min, because its decks stopped with "Timestep too small" at tt and were run again. gpiov2 is not signed off.

signoff/pending lists every figure not yet met and every cell, arc, corner and fault of the specification not yet built. Each reason starts with what the row is: `not built yet`, `not measured yet` or `next release` for a part still to come, `tool:` where signoff itself is wrong, and `miss:` for a measured miss, followed by the figure. CI prints the list and fails on any other start, and on a `miss:` of an accuracy check (signoff's arcs, reference, rebuilt and spec, and our own kitcompare, directcheck, paths or timedpath, playback, pullup, ties and capacitance), in any case. A cell, arc or corner whose model misses is left out of the written library and stands as a `miss:` under its own name.

## Layout

| Path | Holds |
|---|---|
| tarnish/ | the package, one module per stage |
| tarnish/decks/ | SPICE deck templates, and the Tcl that magic and netgen run for the extracted view |
| tarnish/pads/ | each pad's operating envelope |
| profiles/ | mission profiles |
| signoff/ | signoff configurations, locked limits and the pending list |
| sta/, synth/, designs/ | Tcl for OpenSTA, the Yosys script, small designs for paths and mapping |
| liberty/ | written libraries that are committed |
| reports/ | short reports, each naming the command and commit that made it |
| doc/ | the method and the design review table |
| tests/ | tests, with inputs we wrote in tests/cases |
| tests/faults | deliberate test bugs as patches, applied to a copy by signoff's faults check |
