# Cost

ngspice dominates the cost of a build. The machines are shared, and the same gpiov2 deck has taken anywhere from 31 to 56 CPU s from one run to the next while other jobs ran. So a cost here is a ratio to a base run made in the same sitting on the same core and alternated with it, or a count of time points and Newton iterations, which the load does not change. Every absolute figure names the load under which it was taken. The base is the policy of 47811e2: the kit's whole `.lib` section, a window that ends 20 expected transitions after the crossing, and a largest step of a hundredth of that window. The policy is today's: the cut model file, a window that ends 5 transitions after the crossing, and a largest step four times the old one. `tarnish.cost` renders both from the same code, so they differ in nothing else.

## One gpiov2 point, paired

`python3 -m tarnish.cost paired sky130_fd_io__top_gpiov2 tt OUT_to_PAD_8 --point SLEW,LOAD --rounds 3`, one process per point, each pinned to its own core with `taskset`. Each round runs each policy on a deck with the point once and a deck with it twice, so the point's CPU is the difference and the session load the rest. The order of base and policy alternates from round to round, and each ratio is the median over the three rounds of that round's own ratio. The side pins are low and PAD's capacitance (0.6092 pF) is measured first. Time points and iterations cover both edges of one point and do not depend on the load.

Sitting 1, at commit e0349d0. Six to eight ngspice processes ran on the other cores: the two other paired points, three step-error runs and a two-core build of the CI sample.

| Slew (ns) | Load (pF) | Load CPU, policy/base | Point CPU, policy/base | Time points, base / policy | Iterations, base / policy | Point CPU s, base / policy | Load CPU s, base / policy | Peak MB, base / policy | Largest figure change (%) |
|---|---|---|---|---|---|---|---|---|---|
| 0.76 | 15.5797 | 0.17 | 0.93 | 863 / 712 | 2873 / 2551 | 24.9 / 21.9 | 39.5 / 9.6 | 740 / 306 | 0.010 |
| 0.01 | 1.12721 | 0.21 | 0.96 | 780 / 647 | 2598 / 2303 | 18.5 / 17.8 | 48.5 / 12.9 | 739 / 306 | 0.007 |
| 1.5 | 551 | 0.16 | 0.66 | 990 / 746 | 3689 / 2881 | 26.5 / 22.9 | 45.9 / 7.5 | 739 / 306 | 0.119 |

Sitting 2, at commit 4182e6c, the cost point alone on core 7. One other ngspice process (a fine-step run) ran on another core.

| Slew (ns) | Load (pF) | Load CPU, policy/base | Point CPU, policy/base | Time points, base / policy | Iterations, base / policy | Point CPU s, base / policy | Load CPU s, base / policy | Peak MB, base / policy | Largest figure change (%) |
|---|---|---|---|---|---|---|---|---|---|
| 0.76 | 15.5797 | 0.23 | 0.68 | 863 / 712 | 2873 / 2551 | 19.4 / 16.1 | 45.4 / 9.6 | 739 / 306 | 0.010 |

The cut model file takes the session load to about a fifth of the base and the peak memory of a gpiov2 deck from 739 MB to 306 MB. The shorter window takes 17 to 25% of the time points and 11 to 22% of the iterations off a point. The point's CPU ratio scatters from round to round (0.66 to 0.96 as medians), more than the counts do, so the counts are the better guide. The base point took 19.4 CPU s here with one other process running, where the review found 7.8 CPU s for the same point alone on a quiet core of its machine, so absolute figures from this machine cannot be set beside that goal without the load. At 16.1 CPU s the policy misses the goal of 4 CPU s a point, and the session load of 9.6 CPU s misses the goal of 5 s while its 306 MB meets the goal of 400 MB. Both misses stand in signoff/pending.

xres4v2 at its step-error point (`python3 -m tarnish.cost paired sky130_fd_io__top_xres4v2 tt PAD_to_XRES_H_N_0 --point 12.5,0.420067 --rounds 3`, commit 4182e6c, while a CI run used every core) went from 954 to 907 time points and from 3014 to 2903 iterations, its load CPU to 0.09 of the base (15.4 s to 1.2 s) and its memory from 136 MB to 63 MB. Its point CPU ratio read 1.08 under that load, against the 5% fewer time points.

## Step error of the policy

`python3 -m tarnish.steperror sky130_fd_io__top_gpiov2 tt OUT_to_PAD_8 --slew SLEW --load LOAD --cost`. The policy's deck against the same deck with its largest step held at 2.4 ps, reltol 1e-4 and no device bypass. The first two rows are from commit 4182e6c, whose tree then held an uncommitted change to the design review only. The 1.5 ns row is from a run started before e0349d0 was committed and finished at a656f53. The code of 4182e6c renders its policy and fine decks byte for byte.

| Slew (ns) | Load (pF) | cell_rise (%) | rise_transition (%) | cell_fall (%) | fall_transition (%) |
|---|---|---|---|---|---|
| 0.76 | 15.5797 | -0.013 | +0.063 | +0.129 | -0.072 |
| 0.01 | 1.12721 | +0.074 | -0.087 | +0.109 | -0.094 |
| 1.5 | 551.117 | -0.112 | +0.184 | -0.076 | +0.001 |

Every figure lies within the 1% goal of the policy. The fine run at 551 pF took 3,890 CPU s for the point.

## The fine-step reference

`python3 -m tarnish.steperror sky130_fd_io__top_gpiov2 tt OUT_to_PAD_8 --slew 0.76 --load 15.5797 --references`, run from the working tree after e0349d0, before the option was committed. The code of a656f53 renders its four decks byte for byte. The same fine-step deck (largest step 2.4 ps) at four tolerances, each against the run at reltol 1e-4 without bypass.

| Fine run | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|
| reltol 1e-4, bypass off | 3.74387 | 1.66273 | 4.29064 | 2.25869 |
| reltol 1e-3, bypass on | 3.75042 (+0.17%) | 1.66591 (+0.19%) | 4.30675 (+0.38%) | 2.27611 (+0.77%) |
| reltol 1e-4, bypass on | 3.74392 (+0.00%) | 1.66247 (-0.02%) | 4.29051 (-0.00%) | 2.25886 (+0.01%) |
| reltol 1e-3, bypass off | 3.7439 (+0.00%) | 1.66273 (-0.00%) | 4.29055 (-0.00%) | 2.25867 (-0.00%) |

The reference of 47811e2 is the second row. Its error needs both the loose reltol and bypass. The -0.85% that reports/cost.md of 47811e2 gave for the policy's fall_transition was mostly that reference's own +0.77%. The base and today's policy differ by at most 0.12% at the three points (sitting 1), so the base's own error against the sound reference was of the same size as today's. It was not run against it directly.

## Extracted against plain view, one xres4v2 point

`taskset -c 7 python3 -m tarnish.cost paired sky130_fd_io__top_xres4v2 tt PAD_to_XRES_H_N_0 --pair views --point 0.01,0.01 --point 4.17,0.165002 --point 25,2.72256 --rounds 3`, at commit a19cf43, before the CI sample was fixed. Both views run today's policy and differ only in the netlist that the deck includes. The CI sample ran on six of the other cores meanwhile (six ngspice processes), so the seconds below are this sitting's and only the ratios and counts carry over.

| Slew (ns) | Load (pF) | Load CPU, extracted/plain | Point CPU, extracted/plain | Time points, plain / extracted | Iterations, plain / extracted | Point CPU s, plain / extracted | Load CPU s, plain / extracted | Peak MB, plain / extracted | Largest figure change (%) |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | not resolved (1 of 6 runs split a load of zero or less) | 1.73 | 943 / 984 | 3024 / 3067 | 1.1 / 1.7 | 0.4 / 0.1 | 62 / 62 | 63.848 |
| 4.17 | 0.165002 | not resolved (1 of 6 runs split a load of zero or less) | 1.34 | 914 / 959 | 2931 / 2990 | 1.1 / 1.1 | 0.8 / 1.7 | 62 / 62 | 23.422 |
| 25 | 2.72256 | 0.69 | 1.57 | 936 / 977 | 2994 / 3028 | 1.2 / 1.7 | 0.4 / 0.4 | 62 / 62 | 16.524 |

The extracted view costs 1.34 to 1.73 times the plain view's CPU per point, with 4 to 5% more time points and 1 to 2% more Newton iterations. The extra CPU per time point comes from the 1,185 capacitors and the junction terms, which the counts do not show. xres4v2's deck load is small (under 2 CPU s), and in one of the six runs at each of the first two points the split of one and two copies put it at zero or below, so no load ratio is stated there. Peak memory is the same, 62 MB. The last column is the largest change of a figure between the views, which is the layout's capacitance and not a step error. The CI sample's own figures agree: each extracted xres4v2 corner took 636 to 647 CPU s, and the plain tt corner on the kit's grid without refinement 300 CPU s.

## Extracted against plain view, three gpiov2 points

`taskset -c C python3 -m tarnish.cost paired sky130_fd_io__top_gpiov2 tt OUT_to_PAD_8 --pair views --point SLEW,LOAD --rounds 3`, one process per point on cores 5, 6 and 7, with the code of commit 92b9d56 (the uncommitted changes at the time were documents and signoff/pending). A point's load is the kit's index, and both views attach its board load, the index less the kit's 1.117 pF. The plain view is the base. Meanwhile gpiov2's two corners were built on all eight cores and signoff's arcs check of gpiov2 ran, so the load average was near 10, the seconds below are this sitting's, and only the ratios and the counts carry over. The split of a deck's CPU into its load and its point put the load at zero or below in one or two of the six runs at two points, so no load ratio is stated there.

| Slew (ns) | Kit index / our index (pF) | Load CPU, extracted/plain | Point CPU, extracted/plain | Time points, plain / extracted | Iterations, plain / extracted | Point CPU s, plain / extracted | Load CPU s, plain / extracted | Peak MB, plain / extracted | Largest figure change (%) |
|---|---|---|---|---|---|---|---|---|---|
| 0.76 | 15.5797 / 16.4854 | not resolved (1 of 6 runs split a load of zero or less) | 1.72 | 718 / 751 | 2589 / 2686 | 16.1 / 23.3 | 1.1 / 17.2 | 306 / 318 | 39.646 |
| 0.01 | 1.12721 / 2.03287 | 0.73 | 2.89 | 638 / 662 | 2283 / 2247 | 12.1 / 26.6 | 5.4 / 6.0 | 306 / 318 | 110.387 |
| 1.5 | 551.117 / 552.023 | not resolved (2 of 6 runs split a load of zero or less) | 2.31 | 843 / 888 | 3445 / 3126 | 17.6 / 42.9 | 6.5 / 2.2 | 306 / 317 | 16.289 |

The extracted view costs 1.72 to 2.89 times the plain view's CPU per point, with 4 to 5% more time points and between 9% fewer and 4% more Newton iterations, so the extra cost is in each time point: 9,549 merged capacitors and the junction terms of 1,009 devices. A deck's peak memory grows from 306 MB to 318 MB. The last column is the largest change of a figure between the views, the layout's capacitance and not a step error. The light point costs most, where the 2.02 pF of the pad's own capacitance is the whole load.

The two points at which magic's own flat netlist had stopped (0.01 ns at the kit's 551 pF, fall, and 0.76 ns at 1.50 pF, fall) are points of the kit's grid, so both corners' builds ran them on the back-annotated netlist at their board loads, and every one of them finished (reports/sky130_fd_io__top_gpiov2.tt.md). In the build of 92b9d56 the tt corner took 3,816 CPU s and 1,593 s of wall time on four workers for 70 points, 8 side states and the pin capacitances, beside the tt_eol10y corner on the other four, while the paired runs above and signoff's arcs check shared the machine.

## Parallel efficiency

`python3 -m tarnish.cost efficiency sky130_fd_io__top_gpiov2 tt OUT_to_PAD_8` with 16 points (slews 0.01, 0.51, 1.0 and 1.5 ns by loads 1.12721, 3.46242, 15.5797 and 90.3044 pF) and `--workers 1 --workers 2 --workers 4 --workers 8`, at commit a656f53 (the uncommitted changes were this report and the method). No other job ran on the machine. Each worker count splits the same points evenly into that many ngspice sessions, one thread each, all started together. Efficiency is the one-worker wall time over the worker count times the wall time.

| Workers | Wall s | CPU s | CPU s per point | Efficiency |
|---|---|---|---|---|
| 1 | 238.5 | 237.4 | 14.84 | 100% |
| 2 | 174.4 | 343.9 | 21.49 | 68% |
| 4 | 90.9 | 358.0 | 22.38 | 66% |
| 8 | 59.5 | 446.0 | 27.87 | 50% |

The architecture's goal is 75% on 8 workers, and 50% misses it. The workers were busy for 94% of the wall time on 8 workers, so little is lost to idle workers or to the uneven split. The loss is in each process's own speed: the same points cost 14.8 CPU s each on one worker and 27.9 s on eight, so ngspice processes side by side slow each other down. This is the same effect that makes absolute figures taken under load unreliable. The miss stands in signoff/pending.

## CI on two cores

`git clone` of commit 35ffa9a beside a copy of the shared folder, then `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, so every process of CI ran on two cores. gpiov2 is in the extracted view from this commit on, so the sample's gpiov2 part now holds its extraction and compare, both stress runs on the back-annotated netlist, the aged pull-up check and the fault on it, and gpiov2's timed path on its extracted netlists. Meanwhile signoff's arcs check of gpiov2 ran on cores 2 to 4 (up to three ngspice processes), and nothing else was pinned away from cores 0 and 1. It ended SIGNOFF OPEN on the two xres4v2 tie rows, as before, with the fault caught, and met the goal of 45 minutes.

| Step | Wall time |
|---|---|
| install (venv and Python packages) | 24 s |
| unit tests (1,008, with one magic extraction of xres4v2) | 204 s |
| CI sample from scratch (xres4v2's extraction and compare, its tt and tt_eol10y corners in the extracted view and its tt corner in the plain view on the kit's grid, side by side, then gpiov2's extraction and compare, two stress runs, shifts and aged netlists, all in the extracted view) | 991 s |
| own checks (with the four cut model file decks, gpiov2's timed path at two corners and the aged pull-up check) | 298 s |
| signoff (with the NMOS-on-PMOS fault) | 260 s |
| directcheck | 196 s |
| total | 1,973 s (32.9 min) |

The run of d7886a4 in the earlier version of this report took 2,182 s on two cores with gpiov2 in the plain view, in another sitting and with other jobs on the machine, so the difference between the two says nothing about the extracted view's cost. The paired runs above do.

## CI on eight cores

`git clone` of commit 4182e6c beside a copy of the shared folder, then `HOME=$(mktemp -d) CI=true bash .ci/run` on all eight cores, while one other ngspice process (the fine-step run at 551 pF) ran. It ended SIGNOFF OPEN on the two xres4v2 tie rows, as before, in 1,668 s.

| Step | Wall time |
|---|---|
| install (venv and Python packages) | 52 s |
| unit tests (852) | 217 s |
| CI sample from scratch | 758 s |
| own checks | 283 s |
| signoff | 216 s |
| directcheck | 142 s |

## Whole library

Not measured yet. An estimate from the figures above: gpiov2's OUT to PAD arc at tt ran about 125 points in about 12 ngspice sessions (8 side states, the 7 by 11 grid, 40 midpoint tests and their refinement). At 16.1 CPU s a point and 9.6 CPU s a session (sitting 2, one process alone) that is about 2,100 CPU s, and at 27.9 CPU s a point (eight workers side by side, as a whole-library build runs) about 3,600 CPU s. The kit's library has 48 timing arcs on gpiov2, so one gpiov2 corner is near 100,000 to 170,000 CPU s (28 to 48 CPU hours) at this machine's speed, against the goal of 10 CPU hours, and six corners 170 to 290 CPU hours. gpio_ovtv2 holds 1.4 times and sio_macro 3 times gpiov2's transistors, and a time point costs about that much more. With xres4v2's few CPU hours the whole library comes to roughly 900 to 1,500 CPU hours, or five to eight days on 8 cores. The row in signoff/pending stays until the figure is measured.
