# ASSUMPTION, NOT MEASURED DATA. No hot-carrier stress data exists for the sky130 devices, so every
# value below is either taken over from the cited papers for a different technology, derived from the
# kit's own models in our ngspice runs, or chosen by us with no source. Each value says which.
#
# One [kind."NAME"] table per FET kind that the flat netlists of sky130_fd_io__top_xres4v2 and
# sky130_fd_io__top_gpiov2 contain. The kit's esd_nfet_g5v0d10v5 at W = 5.4 um stands as
# nfet_g5v0d10v5 after prepare, so it needs no table of its own.
#
# Signs follow BSIM4. A positive delvto raises an NMOS threshold and lowers a PMOS threshold
# magnitude, so NMOS sets (degradation) carry delvto > 0 and mulu0 < 1, and PMOS sets (drain current
# enhancement) carry delvto > 0 and mulu0 > 1.
#
# Values common to every kind:
#
# m = 3.0. No source. "Simulation of CMOS Circuit Degradation due To Hot-Carrier Effects" defines m
#   in section II (equations 2 and 4) and reads it from the slope of its figures 3 and 4, but its text
#   gives no value. 3 is our choice.
#
# reference.vds is 110% of the kind's supply (1.98 V for 1.8 V kinds, 5.5 V for 5 V kinds), as in
#   "Reliability Phenomena under AC Stress", section Hot-electron effect (DC stress at Vds = Vdd or
#   110% of Vdd, worst-case Vgs). reference.vgs is that worst case, taken as the |Vgs| of peak |Isub|
#   of the kit model at reference.vds, from our own ngspice DC sweep (tt, 25 C, monitor geometry,
#   |Vgs| in steps of 1% of reference.vds). For PMOS the hot-carrier paper stresses at peak gate
#   current (section III), but the kit models have igcmod = igbmod = 0, so peak |Isub| stands in.
#
# dc_lifetime_s = 4.734e6 s (0.15 yr of 365.25 days): the 0.5 um NMOSFET of "Reliability Phenomena
#   under AC Stress", section Hot-electron effect, Table 1 (0.15 yr to 10% linear current degradation
#   under DC stress, Vdd = 5.5 V). Taking it over for the 1.8 V kinds and for every PMOS kind has no
#   source.
#
# acceleration.b_v: our own least-squares fit of ln(tau) against 1/|Vds| - 1/reference.vds, with tau
#   from equation 2 of the hot-carrier paper (tau proportional to W/Ids times (Isub/Ids)^-m, m = 3) on
#   the kit model's Ids and Isub, |Vgs|/|Vds| held at the reference ratio, |Vds| from half of
#   reference.vds up to it (tt, 25 C, monitor geometry). The law itself has no source in the papers.
#
# monitor: the bias and geometry at which a set is read as a linear drain current change. The bias
#   follows section III of the hot-carrier paper (|Vgs| at the supply, |Vds| = 0.1 V); the geometry
#   is the kind's most common one in the two pads.
#
# sets, NMOS: the Age 1 set gives -10.0% linear drain current at the monitor point (DC lifetime
#   criterion). Its delvto (40 mV for 5 V kinds, 20 mV for 1.8 V kinds) has no source; its mulu0 is
#   then solved in our ngspice run (tt, 25 C) so the change is -10%. Other sets scale both shifts as
#   Age^0.38. The exponent comes from "Reliability Phenomena under AC Stress", section Hot-electron
#   effect, Table 1: the most degraded transistor goes from 10.4-13.6% at 10 yr to 24.5-28.8% at
#   49-141 yr, a power law of exponent 0.37 to 0.39.
#
# sets, PMOS: drain current enhancement that saturates early, as section IV of the hot-carrier paper
#   describes (PMOSFET degradation saturates much earlier than the NMOSFET). The Age 1 set gives
#   +10.0% linear drain current at the monitor point; its delvto (15 mV for 5 V kinds, 8 mV for
#   1.8 V kinds) has no source and its mulu0 is solved in our ngspice run. The saturating shape
#   (0.30, 0.55, 0.80, 1.00, 1.06 of the Age 1 shift at Age 1e-3 to 10) has no source.
#
# delvto_range, mulu0_range: no source. NMOS ranges end where the last pair's power law reaches
#   Age 30 (about 36% linear current loss), PMOS ranges at 1.15 times the Age 1 shift.

[kind."sky130_fd_pr__nfet_01v8"]
polarity = "n"
m = 3.0
reference = { vgs = 1.43, vds = 1.98 }
dc_lifetime_s = 4.734e6
acceleration = { law = "exponential_inverse_vds", b_v = 51.0 }
monitor = { vgs = 1.8, vds = 0.1, w_um = 0.74, l_um = 0.15 }
delvto_range = [0.0, 0.073]
mulu0_range = [0.60, 1.0]
sets = [
  { age = 1e-3, delvto = 0.00145, mulu0 = 0.9921 },
  { age = 1e-2, delvto = 0.00348, mulu0 = 0.9810 },
  { age = 1e-1, delvto = 0.00834, mulu0 = 0.9545 },
  { age = 1.0, delvto = 0.02000, mulu0 = 0.8909 },
  { age = 10.0, delvto = 0.04798, mulu0 = 0.7383 },
]

[kind."sky130_fd_pr__nfet_01v8_lvt"]
polarity = "n"
m = 3.0
reference = { vgs = 1.21, vds = 1.98 }
dc_lifetime_s = 4.734e6
acceleration = { law = "exponential_inverse_vds", b_v = 95.4 }
monitor = { vgs = 1.8, vds = 0.1, w_um = 1.0, l_um = 0.15 }
delvto_range = [0.0, 0.073]
mulu0_range = [0.53, 1.0]
sets = [
  { age = 1e-3, delvto = 0.00145, mulu0 = 0.9908 },
  { age = 1e-2, delvto = 0.00348, mulu0 = 0.9779 },
  { age = 1e-1, delvto = 0.00834, mulu0 = 0.9469 },
  { age = 1.0, delvto = 0.02000, mulu0 = 0.8727 },
  { age = 10.0, delvto = 0.04798, mulu0 = 0.6946 },
]

[kind."sky130_fd_pr__nfet_05v0_nvt"]
polarity = "n"
m = 3.0
reference = { vgs = 1.93, vds = 5.5 }
dc_lifetime_s = 4.734e6
acceleration = { law = "exponential_inverse_vds", b_v = 130.0 }
monitor = { vgs = 5.0, vds = 0.1, w_um = 1.0, l_um = 0.9 }
delvto_range = [0.0, 0.146]
mulu0_range = [0.55, 1.0]
sets = [
  { age = 1e-3, delvto = 0.00290, mulu0 = 0.9911 },
  { age = 1e-2, delvto = 0.00695, mulu0 = 0.9785 },
  { age = 1e-1, delvto = 0.01667, mulu0 = 0.9485 },
  { age = 1.0, delvto = 0.04000, mulu0 = 0.8765 },
  { age = 10.0, delvto = 0.09595, mulu0 = 0.7037 },
]

[kind."sky130_fd_pr__nfet_g5v0d10v5"]
polarity = "n"
m = 3.0
reference = { vgs = 2.92, vds = 5.5 }
dc_lifetime_s = 4.734e6
acceleration = { law = "exponential_inverse_vds", b_v = 150.0 }
monitor = { vgs = 5.0, vds = 0.1, w_um = 0.7, l_um = 0.6 }
delvto_range = [0.0, 0.146]
mulu0_range = [0.47, 1.0]
sets = [
  { age = 1e-3, delvto = 0.00290, mulu0 = 0.9896 },
  { age = 1e-2, delvto = 0.00695, mulu0 = 0.9750 },
  { age = 1e-1, delvto = 0.01667, mulu0 = 0.9401 },
  { age = 1.0, delvto = 0.04000, mulu0 = 0.8562 },
  { age = 10.0, delvto = 0.09595, mulu0 = 0.6550 },
]

[kind."sky130_fd_pr__pfet_01v8"]
polarity = "p"
m = 3.0
reference = { vgs = 1.35, vds = 1.98 }
dc_lifetime_s = 4.734e6
acceleration = { law = "exponential_inverse_vds", b_v = 36.7 }
monitor = { vgs = 1.8, vds = 0.1, w_um = 3.0, l_um = 0.25 }
delvto_range = [0.0, 0.0092]
mulu0_range = [1.0, 1.129]
sets = [
  { age = 1e-3, delvto = 0.00240, mulu0 = 1.0336 },
  { age = 1e-2, delvto = 0.00440, mulu0 = 1.0615 },
  { age = 1e-1, delvto = 0.00640, mulu0 = 1.0895 },
  { age = 1.0, delvto = 0.00800, mulu0 = 1.1119 },
  { age = 10.0, delvto = 0.00848, mulu0 = 1.1186 },
]

[kind."sky130_fd_pr__pfet_01v8_hvt"]
polarity = "p"
m = 3.0
reference = { vgs = 1.49, vds = 1.98 }
dc_lifetime_s = 4.734e6
acceleration = { law = "exponential_inverse_vds", b_v = 35.5 }
monitor = { vgs = 1.8, vds = 0.1, w_um = 1.12, l_um = 0.15 }
delvto_range = [0.0, 0.0092]
mulu0_range = [1.0, 1.145]
sets = [
  { age = 1e-3, delvto = 0.00240, mulu0 = 1.0379 },
  { age = 1e-2, delvto = 0.00440, mulu0 = 1.0695 },
  { age = 1e-1, delvto = 0.00640, mulu0 = 1.1011 },
  { age = 1.0, delvto = 0.00800, mulu0 = 1.1264 },
  { age = 10.0, delvto = 0.00848, mulu0 = 1.1340 },
]

[kind."sky130_fd_pr__pfet_g5v0d10v5"]
polarity = "p"
m = 3.0
reference = { vgs = 2.04, vds = 5.5 }
dc_lifetime_s = 4.734e6
acceleration = { law = "exponential_inverse_vds", b_v = 171.0 }
monitor = { vgs = 5.0, vds = 0.1, w_um = 1.0, l_um = 0.6 }
delvto_range = [0.0, 0.01725]
mulu0_range = [1.0, 1.143]
sets = [
  { age = 1e-3, delvto = 0.00450, mulu0 = 1.0373 },
  { age = 1e-2, delvto = 0.00825, mulu0 = 1.0684 },
  { age = 1e-1, delvto = 0.01200, mulu0 = 1.0995 },
  { age = 1.0, delvto = 0.01500, mulu0 = 1.1244 },
  { age = 10.0, delvto = 0.01590, mulu0 = 1.1319 },
]
