# Signoff of sky130_fd_io__top_gpiov2 at tt and tt_eol10y

## The extracted view, arcs check only

`signoff run signoff/gpiov2.toml --only arcs` (signoff 1.6c), started at 19:56 UTC on 2026-12-21 on the libraries and extracted netlists of the gpiov2 build of 0546d8a in the working tree (`tarnish run profiles/eol10y.toml --cells sky130_fd_io__top_gpiov2`). That build's tables are the ones committed under liberty/ (built again at 92b9d56) to within 0.035% at tt and 0.99% at tt_eol10y, where the two builds picked different side states whose delays lie within 0.003% of each other (doc/design_review.rst). The run shared the machine with the paired cost runs, a two-core and an eight-core CI run, and was pinned to three cores from 20:39.

It had not finished at 22:15, after 2 h 19 min, and no verdict or item of it is out. Its decks of tt_eol10y ran through. At tt its side-state deck stopped with "Timestep too small; time = 3.80732e-08, timestep = 1.19109e-21" on four of its transients, at the 16.7 ps falling edge of OUT, and signoff ran it again with a 40 times smaller step, which took 25 minutes. The next deck at tt stopped the same way ("trouble with node vvswitch#branch") and was still running. Our own decks ran the same points of both builds to the end, with the cut model file, gmin 1e-15 and our window.

signoff attaches the whole index outside the pad. In the extracted view our index starts at 2.033 pF, the 0.01 pF board load plus our 2.02 pF PAD capacitance, so its decks put about twice the net capacitance on PAD at the first column and read our table at a load one PAD capacitance further out, where the plain view's 0.61 pF already gave -9.3%. The 'tool:' row in signoff/pending says so. tarnish.directcheck, which attaches the board load, stands in and agrees within 0.07% at a point in the first interval of both axes (reports/sky130_fd_io__top_gpiov2.directcheck.md).

## The last whole run, plain view

Made by `signoff run signoff/gpiov2.toml` (signoff 1.6c), started at 04:59 UTC on 2026-12-21 on the tree that became commit 2ed8e2b. The libraries it judged are the ones committed under liberty/ in that commit, built by `tarnish run profiles/eol10y.toml --cells sky130_fd_io__top_gpiov2 --configs signoff/gpiov2.toml`. It ran on this machine's 8 cores, which it shared with other runs, and took 2 h 03 min of wall time and 7.1 CPU hours (25,530 s user time, `/usr/bin/time -v`). The full output is in build/signoff/gpiov2/, which is not committed.

### Verdict

SIGNOFF FAIL. The two failed checks got 'tool:' rows in signoff/pending after the run, so a rerun with the same tables would end SIGNOFF OPEN.

| Check | Result | Items | What it says |
|---|---|---|---|
| lock | PASS | 2 of 2 | |
| liberty | OPEN | 14 of 18 | the four corners without a library (ss, ff, ss_eol10y, ff_eol10y) stand in signoff/pending; it notes the arcs the library leaves out (OUT to IN and 9 more), each a pending row |
| logic | ERROR | 0 of 2 | "ngspice had not finished after 120 minutes" at tt and at tt_eol10y |
| arcs | FAIL | 42 of 46 | the four failures are OUT to PAD falling edges at the lightest load, below |
| reference | N/A | | signoff compares only sky130_fd_sc_hd with the kit; tarnish.kitcompare stands in (pooled 21.92% at tt) |

### Side states

The envelope's straps went to signoff as bias, so its search for the slowest side state of OUT to PAD covered only the three pins that the arc's `when` leaves free, VTRIP_SEL, IB_MODE_SEL and INP_DIS (8 states), against 13 free pins with the supplies alone as bias.

### The failed arcs items

All four are falling edges of OUT to PAD at the first two loads of the grid. signoff attaches the whole table index, which is the total PAD net capacitance, outside the pad, while the netlist already holds the pad's own 0.609 pF. Its ngspice therefore reads our table about C_PAD times the slope further out along the load axis. Our own table read at the index plus the stated PAD capacitance lands within 0.9% of signoff's ngspice:

| Corner | Item | Slew, load | Table | signoff's ngspice | Our table at index + 0.609 pF |
|---|---|---|---|---|---|
| tt | delay, fall | 10 ps, 1179 fF | 2112 ps | 2330 ps (-9.3%) | 2310 ps |
| tt | slew, fall | 10 ps, 1179 fF | 678.3 ps | 728 ps (-6.8%) | 731 ps |
| tt_eol10y | delay, fall, between | 385 ps, 1153 fF | 2262 ps | 2486 ps (-9.0%) | 2465 ps |
| tt_eol10y | slew, fall, between | 385 ps, 1153 fF | 672.6 ps | 722.7 ps (-6.9%) | 726 ps |

At heavier loads the same offset is a small share of the delay, and the other 42 items pass. The items stand under a 'tool:' row, and tarnish.directcheck, which attaches the index less the stated PAD capacitance, stands in (reports/sky130_fd_io__top_gpiov2.directcheck.md).

### The logic check

signoff's logic check runs every input vector of the pad in one transient of 7.4 us, with steps of at most 1.5 ns, on the whole 1,800-transistor netlist. Both corners' runs had used about 100 CPU minutes each when the 120-minute limit (patience 4) stopped them. A 'tool:' row stands for both. PAD's function in the built mode is shown by every characterised point, whose output must swing from rail to rail, and by the timed path. IN and IN_H have no own check of their function yet, and that stands in signoff/pending too.
