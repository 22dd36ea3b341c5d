# Direct check of sky130_fd_io__top_gpiov2 at tt and tt_eol10y

Made by `python3 -m tarnish.directcheck sky130_fd_io__top_gpiov2 --without-report --pin PAD --corner tt --corner tt_eol10y --workers 4` at commit 050ef94, in the build of that commit whose libraries are committed under liberty/ (extracted view), on four cores while CI ran on the others. It measures PAD's capacitance with the driver off by a constant current, and the OUT to PAD tables at one point off the grid in the first interval of both axes ("first"), one in the middle ("inner"), one in the last interval ("last") and at the case point steep_fall of tests/cases/directcheck_points.toml (0.76 ns, 21.0 pF on the board), in a deck of its own that attaches the index less the PAD capacitance that the library states, which is the board load. The bound is 5% or 2 ps.

The run was made without signoff's report, because signoff's arcs check has not finished on gpiov2's extracted libraries (reports/sky130_fd_io__top_gpiov2.signoff.md), so its verdict is INCOMPLETE: it measured every figure but could not match signoff's notes of figures not simulated. Every figure is within the bound; the worst is fall_transition at the last point, +2.00% at tt. steep_fall's fall_transition, which read -5.24% at tt and -5.26% at tt_eol10y on the libraries built at 92b9d56, reads -1.07% and -1.05%. Only PAD's capacitance was run among the pins.

```
signoff's report was not read
corner     figure                   library    second    error
tt         PAD rise_capacitance      2.0252    2.0180    0.36%
tt         PAD fall_capacitance      2.0206    2.0126    0.40%
tt_eol10y  PAD rise_capacitance      2.0252    2.0180    0.36%
tt_eol10y  PAD fall_capacitance      2.0206    2.0126    0.40%
corner     arc            point      slew      load table               library    ngspice    error  error ps
tt         OUT_to_PAD_8   first      0.11     2.043 cell_rise              3.15     3.1498    0.01%      0.16
tt         OUT_to_PAD_8   first      0.11     2.043 rise_transition       1.234     1.2343   -0.03%     -0.32
tt         OUT_to_PAD_8   first      0.11     2.043 cell_fall            3.5487     3.5461    0.07%      2.61
tt         OUT_to_PAD_8   first      0.11     2.043 fall_transition     0.98742    0.98697    0.05%      0.45
tt         OUT_to_PAD_8   inner     0.585      14.9 cell_rise             5.027     5.0317   -0.09%     -4.71
tt         OUT_to_PAD_8   inner     0.585      14.9 rise_transition      1.8106     1.7962    0.80%     14.43
tt         OUT_to_PAD_8   inner     0.585      14.9 cell_fall            5.5991     5.5959    0.06%      3.25
tt         OUT_to_PAD_8   inner     0.585      14.9 fall_transition      2.4168     2.4134    0.14%      3.33
tt         OUT_to_PAD_8   last        1.4     338.5 cell_rise            24.198     24.334   -0.56%   -136.81
tt         OUT_to_PAD_8   last        1.4     338.5 rise_transition      28.861     29.096   -0.81%   -234.93
tt         OUT_to_PAD_8   last        1.4     338.5 cell_fall            17.888     18.025   -0.76%   -136.61
tt         OUT_to_PAD_8   last        1.4     338.5 fall_transition      12.319     12.077    2.00%    241.99
tt         OUT_to_PAD_8   steep_fall     0.76     23.02 cell_rise            5.6173     5.6178   -0.01%     -0.49
tt         OUT_to_PAD_8   steep_fall     0.76     23.02 rise_transition       2.408     2.3983    0.40%      9.67
tt         OUT_to_PAD_8   steep_fall     0.76     23.02 cell_fall            6.5249     6.5253   -0.01%     -0.37
tt         OUT_to_PAD_8   steep_fall     0.76     23.02 fall_transition      3.2373     3.2723   -1.07%    -34.99
tt_eol10y  OUT_to_PAD_8   first      0.11     2.043 cell_rise            3.1599     3.1598    0.00%      0.06
tt_eol10y  OUT_to_PAD_8   first      0.11     2.043 rise_transition      1.2433     1.2436   -0.02%     -0.30
tt_eol10y  OUT_to_PAD_8   first      0.11     2.043 cell_fall            3.5352     3.5319    0.09%      3.29
tt_eol10y  OUT_to_PAD_8   first      0.11     2.043 fall_transition     0.98742    0.98619    0.12%      1.22
tt_eol10y  OUT_to_PAD_8   inner     0.585      14.9 cell_rise            5.0288     5.0327   -0.08%     -3.96
tt_eol10y  OUT_to_PAD_8   inner     0.585      14.9 rise_transition      1.8146     1.7994    0.84%     15.19
tt_eol10y  OUT_to_PAD_8   inner     0.585      14.9 cell_fall            5.5758     5.5745    0.02%      1.34
tt_eol10y  OUT_to_PAD_8   inner     0.585      14.9 fall_transition      2.4156     2.4117    0.16%      3.91
tt_eol10y  OUT_to_PAD_8   last        1.4     338.5 cell_rise            24.257     24.396   -0.57%   -138.99
tt_eol10y  OUT_to_PAD_8   last        1.4     338.5 rise_transition      28.943     29.156   -0.73%   -212.72
tt_eol10y  OUT_to_PAD_8   last        1.4     338.5 cell_fall            17.854     17.992   -0.77%   -137.79
tt_eol10y  OUT_to_PAD_8   last        1.4     338.5 fall_transition      12.302     12.074    1.90%    228.90
tt_eol10y  OUT_to_PAD_8   steep_fall     0.76     23.02 cell_rise            5.6212     5.6215   -0.01%     -0.29
tt_eol10y  OUT_to_PAD_8   steep_fall     0.76     23.02 rise_transition      2.4146     2.4053    0.39%      9.30
tt_eol10y  OUT_to_PAD_8   steep_fall     0.76     23.02 cell_fall            6.4996     6.4999   -0.00%     -0.30
tt_eol10y  OUT_to_PAD_8   steep_fall     0.76     23.02 fall_transition      3.2375      3.272   -1.05%    -34.45
worst arc figure: tt OUT_to_PAD_8 fall_transition at last, 2.00% (241.99 ps)
directcheck INCOMPLETE: every figure is within bound, but signoff's notes were not matched
```
