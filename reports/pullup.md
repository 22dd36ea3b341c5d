# Aged pull-up check of sky130_fd_io__top_gpiov2

Made by `python3 -m tarnish.pullup --report reports/pullup.md` at commit 61dbaa4 with uncommitted changes.

```
devices altered: 1009 (sky130_fd_io__top_gpiov2.vddio5v0.csv, age_table.toml)
devices re-pointed in the aged netlist: 1009 (build/netlists/extracted/ff_eol10y/sky130_fd_io__top_gpiov2.sp)
arc: sky130_fd_io__top_gpiov2 OUT to PAD rise when !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW, corner ff_eol10y (vddio5v0 shifts)
load: 550.0002 pF on PAD, the kit's largest board load (551.048 pF index less the PAD capacitance that sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib states); input slew 0.76 ns
cell_rise, aged netlist: 26.052890 ns (build/runs/pullup/aged)
cell_rise, fresh netlist altered: 26.052890 ns (build/runs/pullup/altered)
difference: +0.0000 ps (+0.0000%), bound 0.1% or 2 ps
cell_rise, fresh netlist unshifted: 26.109230 ns; the shifts move it by -56.34 ps (-0.216%)
ngspice CPU time: 428.2 s in 3 runs
pull-up check PASS
```
