# PAD capacitance of sky130_fd_io__top_gpiov2

Made by `python3 -m tarnish.padcap sky130_fd_io__top_gpiov2 tt --report reports/pad_capacitance.md` at commit da2f5a4.

The kit's sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib states 1.117215 pF on PAD, read from the file at run time. PAD is measured here at tt with its output driver off, in the pin state that the capacitance stage holds, on four netlists and by three methods, to find which of them gives the kit's figure. The pins held high are DM[2], DM[1], ENABLE_H, ENABLE_VDDA_H, ENABLE_VDDIO, HLD_H_N and OE_N, and every other held pin is low. The capacitance stage's own method (full swing below) gives 2.0229 pF on the extracted view and 0.6090 pF on the plain view. Each netlist runs in one ngspice session with one thread.

## Netlists

| Netlist | Made from |
| --- | --- |
| extracted | build/netlists/extracted/tt/sky130_fd_io__top_gpiov2.sp, the flow's extracted view |
| extracted less ad/as/pd/ps | the extracted view with its 4036 ad, as, pd and ps parameters removed, so that the devices take the plain view's defaults |
| plain plus PAD's wiring | the plain view with the 204 layout capacitors on PAD's net taken from the extracted view |
| plain | build/netlists/plain/tt/sky130_fd_io__top_gpiov2.sp, the flow's plain view |

## Methods

| Method | Measurement |
| --- | --- |
| Full swing | The capacitance stage's method: a 41.67 ns ramp on PAD from rail to rail (3.3 V) and back, charge through PAD's source less the static current, over the swing, mean of both edges |
| 20-80% swing | The same transients, with the charge taken only while PAD crosses 20% to 80% of the swing, less the static current at the band's ends from operating points, over 1.98 V, mean of both edges |
| Small signal | `.ac` at a DC bias on PAD, C = Im(I)/(2 pi f V) with I the current into PAD, at 1 MHz. The 100 kHz figure must agree within 1%, and it does at every bias in every netlist |

## Figures

| Figure (pF) | extracted | extracted less ad/as/pd/ps | plain plus PAD's wiring | plain |
| --- | ---: | ---: | ---: | ---: |
| full swing, rise | 2.0252 | 1.6618 | 1.2234 | 0.6109 |
| full swing, fall | 2.0206 | 1.6570 | 1.2196 | 0.6071 |
| full swing, mean | 2.0229 | 1.6594 | 1.2215 | 0.6090 |
| 20-80% swing, rise | 2.0525 | 1.6999 | 1.2594 | 0.6464 |
| 20-80% swing, fall | 2.0393 | 1.6853 | 1.2453 | 0.6325 |
| 20-80% swing, mean | 2.0459 | 1.6926 | 1.2523 | 0.6395 |
| small signal at 0 V | 1.9839 | 1.5616 | 1.1268 | 0.5158 |
| small signal at 0.825 V | 1.9657 | 1.6059 | 1.1686 | 0.5568 |
| small signal at 1.65 V | 1.8606 | 1.6531 | 1.2177 | 0.6060 |
| small signal at 2.475 V | 2.0078 | 1.6506 | 1.2168 | 0.6054 |
| small signal at 3.3 V | 2.0796 | 1.6823 | 1.2486 | 0.6371 |

The kit's tt library states 1.117215 pF and its ff library 1.047768 pF (-6.2%). Nothing was simulated at ff.

## Layout wiring on PAD

The extracted netlist holds 9462 layout capacitors. The table sums those with one end on PAD's net, which is PAD and PAD_A_NOESD_H (joined to it by metal jumpers), by the class of the other end.

| Net | supplies (pF) | ground (pF) | other signals (pF) | total (pF) | capacitors |
| --- | ---: | ---: | ---: | ---: | ---: |
| PAD | 0.2383 | 0.2489 | 0.1426 | 0.6298 | 204 |
| PAD_A_NOESD_H | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0 |
| both | 0.2383 | 0.2489 | 0.1426 | 0.6298 | 204 |

PAD_A_NOESD_H carries no layout capacitor of its own in this netlist. PAD also reaches 10 nets through its resistors, and their own wiring to the rest of the pad adds 0.2157 pF that is not in the table.

## What the layout adds

The remainder is the extracted figure less the plain one, less the wiring on PAD's net from the table above. It is the estimate of what the layout's ad, as, pd and ps add to the junctions of PAD's devices. The last columns measure the same shares directly: the extracted netlist less its geometry gives the junction share, and the plain netlist with PAD's wiring gives the wiring share.

| Figure (pF) | extracted less plain | remainder | extracted less the netlist without geometry | plain with PAD's wiring less plain |
| --- | ---: | ---: | ---: | ---: |
| full swing | 1.4139 | 0.7840 | 0.3634 | 0.6125 |
| 20-80% swing | 1.4064 | 0.7766 | 0.3533 | 0.6129 |
| small signal at 0 V | 1.4681 | 0.8382 | 0.4223 | 0.6110 |
| small signal at 0.825 V | 1.4089 | 0.7790 | 0.3598 | 0.6118 |
| small signal at 1.65 V | 1.2546 | 0.6247 | 0.2076 | 0.6117 |
| small signal at 2.475 V | 1.4024 | 0.7725 | 0.3572 | 0.6114 |
| small signal at 3.3 V | 1.4424 | 0.8126 | 0.3972 | 0.6114 |

At full swing the remainder (0.7840 pF) is 2.2 times the junction share that is measured directly (0.3634 pF). The difference is wiring on nets other than PAD's, such as the nets behind PAD's resistors, which loads PAD too, so the remainder overstates the junction share.

## Against the kit

| Netlist | smallest (pF) | largest (pF) | nearest the kit (pF) | against the kit |
| --- | ---: | ---: | ---: | ---: |
| extracted | 1.8606 | 2.0796 | 1.8606 (small signal at 1.65 V) | +66.5% |
| extracted less ad/as/pd/ps | 1.5616 | 1.6926 | 1.5616 (small signal at 0 V) | +39.8% |
| plain plus PAD's wiring | 1.1268 | 1.2523 | 1.1268 (small signal at 0 V) | +0.9% |
| plain | 0.5158 | 0.6395 | 0.6395 (20-80% swing) | -42.8% |

Of the 28 figures, the nearest to the kit's 1.117215 pF is plain plus PAD's wiring, small signal at 0 V, 1.1268 pF. Within 5% of the kit lie plain plus PAD's wiring, small signal at 0 V (+0.9%) and plain plus PAD's wiring, small signal at 0.825 V (+4.6%).

## What the figures support

Within one netlist the methods and biases spread by at most 24% of its smallest figure, while the full-swing figure moves by 0.3634 to 0.6125 pF from one netlist to the next. The kit's figure lies outside the spread of every netlist, so no choice of method or bias explains it. The extracted view gives 1.8606 to 2.0796 pF (+66.5% to +86.1%). The plain view gives 0.5158 to 0.6395 pF (-53.8% to -42.8%).

The figures fit best a kit netlist that carries the layout capacitance on PAD's own net but neither the wiring of the rest of the pad nor the layout's drain and source geometry. In that netlist the small signal at 0 V lies +0.9% from the kit's figure, the full swing +9.3% and the 20-80% swing +12.1%. This is not proof, because the kit's netlist and measurement setup are not known to the project.

The kit's ff figure lies 6.2% below its tt figure. The ff corner was not simulated, because the plan stage stops at the ccsn_first_stage groups of the kit's ff library of gpiov2, so no ff plan gives the pin state. Also not tried: the aged corners, PAD with the driver on, pin states other than the capacitance stage's, biases outside the rails, and frequencies above 1 MHz.

## Cost

| Netlist | transient time points | transient iterations | ngspice CPU (s) | CPU against plain | machine load (1 min) |
| --- | ---: | ---: | ---: | ---: | ---: |
| extracted | 927 | 2911 | 43.3 | 2.6 | 1.5 |
| extracted less ad/as/pd/ps | 922 | 2927 | 42.0 | 2.5 | 1.5 |
| plain plus PAD's wiring | 884 | 2866 | 14.8 | 0.9 | 2.1 |
| plain | 855 | 2805 | 16.7 | 1.0 | 2.1 |

The time points cover both edges and lie between 855 and 927 in every netlist, so the CPU ratio comes from the cost of each point, which the layout capacitors raise. Every session also runs seven operating points and five small-signal sweeps of two frequencies. The sessions ran two at a time on a machine shared with the rest of the flow, and the load column gives the 1-minute load average beside each session's CPU seconds.
