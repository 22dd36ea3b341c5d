# Aged pull-up check of sky130_fd_io__top_gpiov2

Made by `python3 -m tarnish.pullup --report reports/pullup.md` at commit bcdcb0e.

```
devices altered: 1009 (sky130_fd_io__top_gpiov2.vddio5v0.csv, age_table.toml)
devices re-pointed in the aged netlist: 1009 (build/netlists/extracted/ff_eol10y/sky130_fd_io__top_gpiov2.sp)
arc: sky130_fd_io__top_gpiov2 OUT to PAD rise when !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW, corner ff_eol10y (vddio5v0 shifts)
load: 550.0002 pF on PAD, the kit's largest board load (551.048 pF index less the PAD capacitance that sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib states); input slew 0.76 ns
cell_rise, aged netlist: 26.055730 ns (build/runs/pullup/aged)
cell_rise, fresh netlist altered: 26.055730 ns (build/runs/pullup/altered)
difference: +0.0000 ps (+0.0000%), bound 0.1% or 2 ps
cell_rise, fresh netlist unshifted: 26.109230 ns; the shifts move it by -53.50 ps (-0.205%)
ngspice CPU time: 278.5 s in 3 runs
pull-up check PASS
```

## With the deliberate test bug

signoff's fault run in the two-core CI run of commit 35ffa9a (reports/cost.md, CI on two cores): in its own copy of the tree, tests/faults/nmos_shift_on_pmos.patch applied, `python3 -m tarnish.shift sky130_fd_io__top_gpiov2 vddio5v0` and `python3 -m tarnish.aged write sky130_fd_io__top_gpiov2 ff ff_eol10y build/age/sky130_fd_io__top_gpiov2.vddio5v0.shifts.csv` remade the shifts and the aged netlist, and `python3 -m tarnish.pullup --skip-unshifted` printed the lines below. The fault moves the aged pull-up delay from 26.055730 ns to 26.173420 ns (+117.69 ps, +0.452%), 4.5 times the bound, against the 0.00 ps by which the unfaulted aged netlist and the altered fresh netlist differ. Its unfaulted aged delay is the one above to the last digit, made from an extraction of its own.

```
devices altered: 1009 (sky130_fd_io__top_gpiov2.vddio5v0.csv, age_table.toml)
devices re-pointed in the aged netlist: 1009 (build/netlists/extracted/ff_eol10y/sky130_fd_io__top_gpiov2.sp)
arc: sky130_fd_io__top_gpiov2 OUT to PAD rise when !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW, corner ff_eol10y (vddio5v0 shifts)
load: 550.0002 pF on PAD, the kit's largest board load (551.048 pF index less the PAD capacitance that sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib states); input slew 0.76 ns
cell_rise, aged netlist: 26.173420 ns (build/runs/pullup/aged)
cell_rise, fresh netlist altered: 26.055730 ns (build/runs/pullup/altered)
difference: +117.6900 ps (+0.4517%), bound 0.1% or 2 ps
cell_rise, fresh netlist unshifted: not run (--skip-unshifted)
ngspice CPU time: 138.4 s in 2 runs
pull-up check FAIL: the delays differ by +117.7 ps (+0.452%), past 0.1% and 2 ps
```
