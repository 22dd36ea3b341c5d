# Direct check of sky130_fd_io__top_gpiov2 at tt and tt_eol10y

Made by `python3 -m tarnish.directcheck sky130_fd_io__top_gpiov2 build/signoff/gpiov2/report.json --pin PAD --corner tt --corner tt_eol10y --workers 2` at commit 68700fe, against the libraries committed under liberty/ and signoff's report of `signoff run signoff/gpiov2.toml` (reports/sky130_fd_io__top_gpiov2.signoff.md). It measures PAD's capacitance with the driver off by a constant current, and the OUT to PAD tables at one point off the grid in both axes ("inner") and one in the last interval of both axes ("last"), in a deck of its own that attaches the index less the PAD capacitance that the library states. The bound is 5% or 2 ps. Only PAD's capacitance was run: the other 21 pins would take about 2 CPU hours per corner, and signoff's arcs check judges them within its factor of 1.35.

```
signoff's notes of figures not simulated: none
corner     figure                   library    second    error
tt         PAD rise_capacitance      0.6111    0.6103    0.13%
tt         PAD fall_capacitance      0.6073    0.6052    0.34%
tt_eol10y  PAD rise_capacitance      0.6110    0.6103    0.12%
tt_eol10y  PAD fall_capacitance      0.6074    0.6052    0.36%
corner     arc            point      slew      load table               library    ngspice    error  error ps
tt         OUT_to_PAD_8   inner     0.585     8.612 cell_rise             3.222     3.2273   -0.17%     -5.34
tt         OUT_to_PAD_8   inner     0.585     8.612 rise_transition      1.1083     1.1006    0.70%      7.70
tt         OUT_to_PAD_8   inner     0.585     8.612 cell_fall            3.4896     3.4882    0.04%      1.37
tt         OUT_to_PAD_8   inner     0.585     8.612 fall_transition      1.4097     1.4022    0.54%      7.54
tt         OUT_to_PAD_8   last        1.4     251.6 cell_rise            17.737     18.236   -2.74%   -498.98
tt         OUT_to_PAD_8   last        1.4     251.6 rise_transition      21.228     21.984   -3.44%   -756.13
tt         OUT_to_PAD_8   last        1.4     251.6 cell_fall            13.176     13.387   -1.58%   -211.31
tt         OUT_to_PAD_8   last        1.4     251.6 fall_transition      10.722     10.906   -1.69%   -184.23
tt_eol10y  OUT_to_PAD_8   inner     0.585     8.612 cell_rise            3.2211     3.2268   -0.18%     -5.76
tt_eol10y  OUT_to_PAD_8   inner     0.585     8.612 rise_transition      1.1111     1.1015    0.87%      9.56
tt_eol10y  OUT_to_PAD_8   inner     0.585     8.612 cell_fall            3.4734     3.4724    0.03%      1.09
tt_eol10y  OUT_to_PAD_8   inner     0.585     8.612 fall_transition      1.4082     1.4005    0.55%      7.70
tt_eol10y  OUT_to_PAD_8   last        1.4     251.6 cell_rise            17.774     18.281   -2.77%   -506.56
tt_eol10y  OUT_to_PAD_8   last        1.4     251.6 rise_transition      21.254     22.025   -3.50%   -770.82
tt_eol10y  OUT_to_PAD_8   last        1.4     251.6 cell_fall            13.142     13.357   -1.61%   -215.27
tt_eol10y  OUT_to_PAD_8   last        1.4     251.6 fall_transition      10.709     10.901   -1.76%   -192.12
worst arc figure: tt_eol10y OUT_to_PAD_8 rise_transition at last, -3.50% (-770.82 ps)
directcheck PASS
```
