# Direct check of sky130_fd_io__top_gpiov2 at tt and tt_eol10y

Made by `python3 -m tarnish.directcheck sky130_fd_io__top_gpiov2 --without-report --pin PAD --corner tt --corner tt_eol10y --workers 4` at commit 92b9d56, in the build of that commit whose libraries are committed under liberty/ (extracted view), on five cores while signoff's arcs check of gpiov2 ran on the other three. It measures PAD's capacitance with the driver off by a constant current, and the OUT to PAD tables at one point off the grid in the first interval of both axes ("first"), one in the middle ("inner") and one in the last interval ("last"), in a deck of its own that attaches the index less the PAD capacitance that the library states, which is the board load. The bound is 5% or 2 ps.

The run was made without signoff's report, because signoff's arcs run on gpiov2's extracted libraries had not finished (reports/sky130_fd_io__top_gpiov2.signoff.md), so its verdict is INCOMPLETE: it measured every figure but could not match signoff's notes of figures not simulated. Every figure is within the bound. At the first point, where our index is 2.043 pF and the board load 0.02 pF, every table agrees within 0.07%, so the check stands in at the lightest loads, where signoff's own decks read the pad's capacitance twice. Only PAD's capacitance was run among the pins.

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
tt         OUT_to_PAD_8   inner     0.585     14.67 cell_rise            5.0076     5.0149   -0.14%     -7.22
tt         OUT_to_PAD_8   inner     0.585     14.67 rise_transition       1.799     1.7805    1.04%     18.58
tt         OUT_to_PAD_8   inner     0.585     14.67 cell_fall            5.5721     5.5706    0.03%      1.50
tt         OUT_to_PAD_8   inner     0.585     14.67 fall_transition      2.3873     2.3832    0.17%      4.09
tt         OUT_to_PAD_8   last        1.4     252.5 cell_rise            19.088     19.435   -1.78%   -346.60
tt         OUT_to_PAD_8   last        1.4     252.5 rise_transition      21.477      22.18   -3.17%   -703.35
tt         OUT_to_PAD_8   last        1.4     252.5 cell_fall            15.104     15.807   -4.45%   -702.83
tt         OUT_to_PAD_8   last        1.4     252.5 fall_transition      10.103     9.7997    3.09%    303.20
tt_eol10y  OUT_to_PAD_8   first      0.11     2.043 cell_rise            3.1469     3.1468    0.00%      0.09
tt_eol10y  OUT_to_PAD_8   first      0.11     2.043 rise_transition      1.2339     1.2342   -0.03%     -0.34
tt_eol10y  OUT_to_PAD_8   first      0.11     2.043 cell_fall            3.5352     3.5332    0.06%      2.01
tt_eol10y  OUT_to_PAD_8   first      0.11     2.043 fall_transition     0.98338    0.98275    0.06%      0.63
tt_eol10y  OUT_to_PAD_8   inner     0.585     14.67 cell_rise            5.0062     5.0129   -0.13%     -6.69
tt_eol10y  OUT_to_PAD_8   inner     0.585     14.67 rise_transition      1.8022     1.7829    1.08%     19.27
tt_eol10y  OUT_to_PAD_8   inner     0.585     14.67 cell_fall            5.5493     5.5491    0.00%      0.25
tt_eol10y  OUT_to_PAD_8   inner     0.585     14.67 fall_transition      2.3857     2.3806    0.22%      5.13
tt_eol10y  OUT_to_PAD_8   last        1.4     252.5 cell_rise            19.141     19.472   -1.70%   -331.14
tt_eol10y  OUT_to_PAD_8   last        1.4     252.5 rise_transition      21.509     22.222   -3.21%   -712.89
tt_eol10y  OUT_to_PAD_8   last        1.4     252.5 cell_fall            15.072     15.775   -4.46%   -702.91
tt_eol10y  OUT_to_PAD_8   last        1.4     252.5 fall_transition      10.104     9.7977    3.13%    306.35
worst arc figure: tt_eol10y OUT_to_PAD_8 cell_fall at last, -4.46% (-702.91 ps)
directcheck INCOMPLETE: every figure is within bound, but signoff's notes were not matched
```
