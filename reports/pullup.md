# Aged pull-up check of sky130_fd_io__top_gpiov2

Made by `python3 -m tarnish.pullup --report reports/pullup.md` at commit 2ed8e2b.

```
devices altered: 1009 (sky130_fd_io__top_gpiov2.vddio5v0.csv, age_table.toml)
devices re-pointed in the aged netlist: 1009 (build/netlists/ff_eol10y/sky130_fd_io__top_gpiov2.sp)
arc: sky130_fd_io__top_gpiov2 OUT to PAD rise when !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW, corner ff_eol10y (vddio5v0 shifts)
load: 551.117 pF total, 550.5078 pF external, PAD 0.6092 pF from liberty/tt/sky130_fd_io__top_gpiov2__tt.lib; input slew 0.76 ns
cell_rise, aged netlist: 23.350650 ns (build/runs/pullup/aged)
cell_rise, fresh netlist altered: 23.350640 ns (build/runs/pullup/altered)
difference: +0.0100 ps (+0.0000%), bound 0.1% or 2 ps
cell_rise, fresh netlist unshifted: 23.433200 ns; the shifts move it by -82.56 ps (-0.352%)
ngspice CPU time: 272.5 s in 3 runs
pull-up check PASS
```

## With the deliberate test bug

The same check with `--skip-unshifted`, run in a copy of commit 2ed8e2b with tests/faults/nmos_shift_on_pmos.patch applied, after `python3 -m tarnish.shift sky130_fd_io__top_gpiov2 vddio5v0` and `python3 -m tarnish.aged write sky130_fd_io__top_gpiov2 ff ff_eol10y build/age/sky130_fd_io__top_gpiov2.vddio5v0.shifts.csv` remade the shifts and the aged netlist there. The fault moves the aged pull-up delay from 23.350650 ns to 23.487420 ns (+136.78 ps, +0.586%), against the 0.01 ps by which the unfaulted aged netlist and the altered fresh netlist differ.

```
devices altered: 1009 (sky130_fd_io__top_gpiov2.vddio5v0.csv, age_table.toml)
devices re-pointed in the aged netlist: 1009 (build/netlists/ff_eol10y/sky130_fd_io__top_gpiov2.sp)
arc: sky130_fd_io__top_gpiov2 OUT to PAD rise when !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW, corner ff_eol10y (vddio5v0 shifts)
load: 551.117 pF total, 550.5078 pF external, PAD 0.6092 pF from liberty/tt/sky130_fd_io__top_gpiov2__tt.lib; input slew 0.76 ns
cell_rise, aged netlist: 23.487420 ns (build/runs/pullup/aged)
cell_rise, fresh netlist altered: 23.350640 ns (build/runs/pullup/altered)
difference: +136.7800 ps (+0.5858%), bound 0.1% or 2 ps
cell_rise, fresh netlist unshifted: not run (--skip-unshifted)
ngspice CPU time: 182.8 s in 2 runs
pull-up check FAIL: the delays differ by +136.8 ps (+0.586%), past 0.1% and 2 ps
```
