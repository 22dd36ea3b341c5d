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

Against a fixed 0.01 ns step, the adaptive step kept delays within 0.03% and transitions within 0.8% at the three points compared (0.01 ns and 0.01 pF, 12.5 ns and 0.165 pF, 25 ns and 2.72 pF). The goal of 8 CPU seconds per point within 1% is set for gpiov2's OUT to PAD arc, which is not built yet; xres4v2 meets it at about 2 s a point.

## CI on two cores

`git clone` of the commit below into a new folder, then `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, so every process ran on two cores.

| Step | Wall time |
|---|---|
| install (venv and Python packages) | 35 s |
| unit tests (424) | 172 s |
| CI sample from scratch (prepare, plans, stress, both corners, libraries) | 903 s (15.1 min) |
| own checks | 87 s |
| signoff | 197 s |
| directcheck | 277 s |
| total | 1,671 s (27.9 min) |

Commit: a7d33b9. The budget is 45 minutes, and the run ended SIGNOFF OPEN with only the two 'tool:' rows of signoff/pending open. The earlier run of 4380b99 took 2,062 s, with 1,182 s for the sample. The sample's decks are the same in both. The cause of the difference was not measured, and CPU figures on this machine have moved by up to a third with its load. In the sample the fresh and aged corners are characterised side by side, one worker each, so the two cores stay busy until the last arc.

## Whole library

Not measured yet. The CPU hours of four pads at six corners follow from gpiov2's per-point cost, which comes with its output arc, and stand in signoff/pending until then.
