# Cost

ngspice dominates the cost of a build. Every figure below is CPU seconds of ngspice child processes with one thread each, on this 8-core machine, unless it says wall time. The machine was shared with other jobs during some of these runs, and CPU figures moved by up to a third with the load.

## Deck kinds

| Deck | Work per deck | CPU s | Run that made it |
|---|---|---|---|
| model and netlist load (any xres4v2 deck) | once per ngspice session | 6 to 8 | `python3 -m tarnish.characterise sky130_fd_io__top_xres4v2 tt` |
| arc point, both edges, adaptive step | one slew and load | 1.5 to 5.5, 2.1 on average over a grid | same |
| arc point, both edges, fixed 0.01 ns step | one slew and load | 89 to 129 | same, step policy against the fixed step |
| arc deck (side states, 49 grid points, 24 midpoint tests) | one arc | 145 to 205 on a quiet machine, 180 to 330 loaded | same, and `tarnish run --sample ci` |
| pin capacitance | 8 pins, both edges | 14 to 25 | same |
| geometry deck | every distinct geometry of xres4v2 | 6 | `python3 -m tarnish.stress sky130_fd_io__top_xres4v2 vddio3v3` |
| stress deck | 2 cycles, last one stored | 26 to 70 | same, and `tarnish run --sample ci` |
| own checks (ties, playback, timed paths, SDF, OpenSTA and Yosys reads) | the sample | 166 | `python3 -m tarnish.checks ci` |
| directcheck | 8 pin capacitances at 2 corners, both edges | 650 | `python3 -m tarnish.directcheck sky130_fd_io__top_xres4v2 build/signoff/sample/report.json` |
| signoff on the sample | every check, 2 corners | 412 (112 s wall on 8 cores) | `signoff run signoff/sample.toml` |

| gpiov2 model and netlist load | once per ngspice session | 49 | `python3 -m tarnish.steperror sky130_fd_io__top_gpiov2 tt OUT_to_PAD_8 --slew 0.76 --load 15.5797 --cost` |
| gpiov2 OUT to PAD point, both edges, reltol 1e-3 and bypass | 0.76 ns, 15.58 pF | 34.6 | same |
| gpiov2 OUT to PAD point, both edges, fixed 2.4 ps step | 0.76 ns, 15.58 pF | 1,130 | same |
| gpiov2 OUT to PAD arc (8 side states, 7 by 11 grid after refinement, 24 and 16 midpoint tests) | one arc, three sessions side by side per stage | 2,856 at tt, 2,886 at tt_eol10y (about 1,700 s wall each) | `tarnish run profiles/eol10y.toml --cells sky130_fd_io__top_gpiov2 --configs signoff/gpiov2.toml` |
| gpiov2 pin capacitance | 22 pins, both edges | 494 | same |
| gpiov2 stress deck | 2 cycles of 100 ns, last one stored | 259 to 282 | same, and `python3 -m tarnish.stress sky130_fd_io__top_gpiov2 vddio5v0` |

Against a fixed 0.01 ns step, the adaptive step kept delays within 0.03% and transitions within 0.8% at the three points compared (0.01 ns and 0.01 pF, 12.5 ns and 0.165 pF, 25 ns and 2.72 pF). The goal of 8 CPU seconds per point within 1% is set for gpiov2's OUT to PAD arc, and xres4v2 meets it at about 2 s a point. gpiov2 misses it. Its policy (Gear, reltol 1e-3, device bypass, the same windows) stays within 0.85% of a 2.4 ps fixed step on every table at 0.76 ns and 15.58 pF (cell_rise -0.20%, rise_transition -0.12%, cell_fall -0.25%, fall_transition -0.85%), at 34.6 CPU s a point against 1,130 s for the fixed step. That run shared the machine with the gpiov2 signoff run and about a dozen other ngspice processes, and CPU seconds per time point on this machine roughly double under such load. At reltol 1e-4 without bypass the same point took twice the time points (1,789 against 866 over both edges) for errors below 0.03%. Each time point of gpiov2 costs 15 to 45 ms of CPU, because every iteration evaluates its 1,800 transistors, and a point needs about 800 of them at this tolerance. The miss stands in signoff/pending.

## CI on two cores

`git clone` of the commit below into a new folder, then `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, so every process of CI ran on two cores.

| Step | Wall time |
|---|---|
| install (venv and Python packages) | 47 s |
| unit tests (779) | 341 s |
| CI sample from scratch (xres4v2 at both corners, then gpiov2's prepare, two stress runs side by side, shifts and aged netlists) | 1,665 s (27.8 min) |
| own checks (with gpiov2's timed path at two corners and the aged pull-up check) | 335 s |
| signoff (with the NMOS-on-PMOS fault, whose clean and faulted copies each run the pull-up check) | 284 s |
| directcheck | 327 s |
| total | 2,999 s (50.0 min) |

Commit: 68700fe. The run ended SIGNOFF OPEN with only the two 'tool:' rows of xres4v2 open. It misses the 45-minute goal, and that stands in signoff/pending. While it ran, the gpiov2 directcheck ran on the machine's six other cores, and xres4v2's part of the sample took 21 minutes against 15.1 minutes on a quiet machine at commit a7d33b9, so some of the excess may be that load; this was not measured apart. After this run the own checks time gpiov2's two corners side by side, which has not been timed on two cores.

## Whole library

Not measured yet. An estimate from the figures above: gpiov2's OUT to PAD arc took about 2,900 CPU s per corner for 4 tables. The kit's library has 48 timing arcs on gpiov2 with 136 delay and slew tables in all, so one gpiov2 corner is near 100,000 CPU s (28 CPU hours) and six corners about 170 CPU hours. gpio_ovtv2 holds 1.4 times and sio_macro 3 times gpiov2's transistors, and a time point costs about that much more, which gives some 240 and 500 CPU hours (sio_macro has 22 corners of tables in the kit, but we build 6). With xres4v2's few CPU hours, the whole library comes to roughly 900 CPU hours, or about five days on 8 cores. The goal is set from the first measured pad: a gpiov2 corner within 30 CPU hours. The row in signoff/pending stays until the figure is measured.
