Method
======

Tarnish ages a pad's transistors by the quasi-static method of "Simulation of CMOS Circuit
Degradation due To Hot-Carrier Effects" (sections II and V) and then characterises the aged
netlist as the kit would characterise a fresh one. This page describes the method as it is
built for sky130_fd_io__top_xres4v2, the first pad. Every figure quoted here names the run that
made it.

Netlists
--------

``tarnish.netlist`` takes the subcircuit tree of one pad from the kit's sky130_fd_io SPICE and
flattens it, so that every transistor has its own line. Two instances of one subcircuit age
differently, which is why we never keep the hierarchy. A flat name is the instance path joined
with underscores, built from letters, digits and underscores only (``Xgpio_inbuf_q0_XI8``), and
names stay unique ignoring case. The kit's ``<`` and ``>`` in bus bits would be read as
redirections by ngspice's control language. The instance multiplier of every level is folded
into the device's ``m``. build/netlists/CELL.devices.csv keeps each device's kit path, kind, W,
L, nf and m.

Two repairs are made, and both are listed in build/netlists/CELL.prepare.md:

- The kit's esd_nfet_g5v0d10v5 has one model bin, from W = 17.495 um, and the pads use it at
  W = 5.4 um, where ngspice finds no model. Such a device stands as nfet_g5v0d10v5 with the same
  W, L and multiplier (four devices in xres4v2).
- Inside sky130_fd_io__xres_esd the gates of the strong drivers used as ESD clamps sit on the
  local nets tie_lo_esd and tie_hi_esd, which reach no port. They are tied to VSSIO and VDDIO
  through the kit's tie resistor (sky130_fd_io__tk_tie_r_out_esd), as the pad's top level ties
  TIE_LO_ESD. With the nets floating, ngspice stops with "Timestep too small" when PAD is driven
  from an ideal source. The tie follows the net names and the top level's own use of the same
  resistor. netgen matches the layout uniquely with the schematic before this repair (see
  Extracted view), so the layout ties these nets no more than the schematic does, and the tie
  stays a listed repair.

The flat subcircuit keeps the pad's name and port order, so signoff, the stress deck and the
characterisation decks instantiate the same netlist.

Extracted view
--------------

The kit's schematic gives no ``ad``, ``as``, ``pd`` or ``ps`` on any FET, and the kit's model
wrappers default all four to zero, so the schematic alone has no junction capacitance and no
wiring capacitance. Run that way, xres4v2's PAD to XRES_H_N rise at 4.17 ns and 0.165 pF comes
out 13.6% faster than the kit's table. So the netlist that we stress and characterise is the flat
schematic back-annotated from the kit's layout, the extracted view. The schematic alone stays as
the plain view, which the CI sample compares with the kit at 25%.

Prepare builds the extracted view in four steps, with our own Tcl in tarnish/decks:

1. magic extracts the pad from the kit's mag views with the kit's magicrc (extract.tcl): flat,
   with area, perimeter and coupling capacitance and without resistance, every capacitor kept
   (``cthresh 0``). xres4v2 takes about 60 CPU s.
2. netgen compares the extraction with our flat schematic before its repairs (compare.tcl),
   with the kit's setup file. Before its repairs the schematic still holds the kit's own device
   kinds, and magic extracts the narrow ESD devices as esd_nfet_g5v0d10v5 too. The metal jumpers
   are shorted on both sides first, because the kit's setup names the layout's metal resistor
   pins end_a and end_b and the schematic's 1 and 2. The compare must match uniquely, or prepare
   stops with netgen's first mismatch line. After the match, netgen's ``matching node`` gives the
   schematic name of every layout net.
3. netgen merges series resistors before it matches, so the inner nets of a resistor chain get
   no name from it. A layout chain takes the names of the schematic chain between the same two
   named nets with the same kinds, widths and lengths in order, read from either end. A net left
   without a name stops prepare.
4. Each schematic FET takes ``ad``, ``as``, ``pd`` and ``ps`` from the layout fingers of its
   kind on the same gate, drain and source nets. The fingers' areas and perimeters at each net
   are summed and shared among the schematic lines of the group by w times m, and each line
   carries its share divided by its m, because ngspice multiplies all four by m. Each layout
   capacitor is written between the schematic names of its two nets, parallel ones merged.

A capacitor is dropped when one of its nets reaches neither a device nor a port that our decks
drive, because ngspice needs a DC path on every node. On xres4v2 that is 104.5 fF on the open
AMUXBUS pins. A capacitor across two nets that a shorted jumper joins is dropped as well. Prepare
then checks two sums and stops if either misses: per net and kind, ad times m plus as times m over
the lines equals the layout's drain and source area there, and per net the capacitance kept
equals the layout's. Device names, kinds, W, L, nf and m stay the schematic's, so the stress,
shift and aged-netlist stages run unchanged on either view. The listed repairs are applied after
the annotation.

gpiov2's PAD and PAD_A_NOESD_H are two ports joined by three metal resistors of a few
milliohms, in the layout and in the schematic. Shorting them would make two ports one net, so
such a resistor is left out of the compare on both sides and stays in the netlist as the
schematic draws it. PAD_A_NOESD_H carries no device and our decks leave it open, so its layout
capacitors (62 fF) go to PAD. Left on PAD_A_NOESD_H behind the milliohm resistors, they made a
node with a time constant of about 1e-17 s, and ngspice's time step stayed near 0.1 ps: the PAD
capacitance deck had covered 30 ps of its 87 ns after a minute, and the same deck with those
capacitors on PAD finished both edges in under a minute.

netgen 1.5 reports property errors on xres4v2 but names no device. Prepare takes each device
kind out of both sides in turn. With the 72 res_generic_nd resistors taken out, the netlists
match with no property errors, and each of those resistors has a schematic twin of equal W and L
on the same nets, so the errors come from netgen's merging of that kind. The prepare report says
so. Property errors that no single kind explains stop prepare.

Back-annotated this way, the netlist keeps the schematic's nodes and DC solution. In the CI
sample's run at a19cf43 every point of both xres4v2 corners finished, 0.01 ns at 0.01 pF among
them, and the kit median at tt came to 2.74% against 12.50% for the plain view on the kit's grid.
A point cost 1.34 to 1.73 times the plain view's CPU (reports/cost.md).

gpiov2 matches too: 1,799 fingers and 18,328 capacitors (7.545 pF, 7,377 of them zero) in
magic's extraction, 969 devices and 519 nets in netgen's unique match, six chain nets named, and
203 capacitors of 18.7 fF dropped on the open analog pins. Extraction and compare take about 125
CPU s. Its OUT to PAD tables at tt in the extracted view, built at 050ef94, come to a kit median
of 5.71% pooled against 10%, where the plain view gave 21.9%
(reports/sky130_fd_io__top_gpiov2.tt.md). Per table the medians are 3.10% (cell_rise), 8.18%
(rise_transition), 5.48% (cell_fall) and 16.16% (fall_transition). fall_transition is 16 to 18%
slow at every board load up to 2.35 pF, where the pad's own capacitance (2.02 pF against the
kit's 1.117 pF) sets the edge, and within 4% at the kit's 14.5 pF and 550 pF columns. Part of
each table median comes from our added loads, where the kit's value is its own linear
interpolation between two distant columns.

The view is part of every path that ``tarnish.corners`` gives (netlist, tables, library, kit
comparison), so two views of one corner never share a file. Written libraries come from the
extracted view, and their header names it. gpio_ovtv2 and sio_macro stay in the plain view,
because their layouts do not match their schematics (the architecture lists why).

Model files
-----------

ngspice copies every model card of a subcircuit into each instance of it, and each of the kit's
FET subcircuits holds every bin of its kind (56 in nfet_g5v0d10v5). With the kit's whole
``.lib`` section, a gpiov2 deck spends most of its load copying cards that no instance uses. At
prepare, ``tarnish.models`` therefore cuts the section of each timing corner's process down to
what the flat netlist names and writes build/models/CORNER/CELL.spice, which the aged corner of
the same timing corner shares. The cut keeps every ``.param`` and ``.option`` of the section in
its order, the subcircuits that the netlist reaches, the top-level model cards named in them or
in the netlist, and of each FET subcircuit only the bins into which some instance falls.
xres4v2 keeps 44 of the 216 bin cards of its ten subcircuits, and gpiov2 69 of 304 in eight.

A bin is kept when the instance's L and either its W or its W/nf lie within 1 nm of the bin's
limits, after the section's ``.option scale``. ngspice releases differ on whether a bin's upper
edge belongs to it and on whether W or W/nf selects the bin, so the cut keeps every bin that any
of these rules could pick and leaves the choice to ngspice. An instance that no bin of the kit
holds stops prepare with its name. A FET subcircuit that another kit subcircuit instantiates
keeps all its bins, because the geometry of that instance is the kit's own expression. The
wrappers of an aged netlist are made from the cut text, so they carry the same bins.

Every deck includes the cut file except three. directcheck keeps the kit's own section, so it
checks the cut as well, and the integrand-peak and speed-rule studies, which are run by hand,
keep it too. The timed paths cut a file of their own from the pad netlist and the two core cells,
and the wrapper playback cuts one per kind from the geometries it plays back. The own checks run
four decks with either include (xres4v2's first arc at tt and tt_eol10y, gpiov2's pull-up point
at ff and ff_eol10y) and fail unless every printed figure agrees to the last digit.

Operating envelope
------------------

tarnish/pads/CELL.toml gives the supply of every domain, the straps that are static in normal
use, the analog pins that are left open, the logic high of every signal pin and the function
that the netlist has. For xres4v2 the weak pull-up stays disabled (DISABLE_PULLUP_H high), and
the pad's own function is stated as ``(PAD & !INP_SEL_H) | (FILT_IN_H & INP_SEL_H)``, because
with INP_SEL_H high the output follows FILT_IN_H. The kit's library states ``(PAD)``.

For gpiov2 the straps hold the pad enabled and out of hold (ENABLE_H, ENABLE_VDDIO,
ENABLE_VDDA_H and HLD_H_N high, HLD_OVR low), the analog mux off (ANALOG_EN, ANALOG_SEL,
ANALOG_POL and ENABLE_VSWITCH_H low), and ENABLE_INP_H low, as a board ties it to the pad's own
TIE_LO_ESD. ENABLE_INP_H only acts while ENABLE_H is low. The mode pins are DM[2:0], SLOW, OE_N,
IB_MODE_SEL, VTRIP_SEL and INP_DIS.

The envelope also says which arcs are built so far. gpiov2's lists one, OUT to PAD in the strong
push-pull mode (``!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW``), and the plan marks the other 47 arcs
of the kit's library, its 55 constraints and its power groups as not built yet. Each stands in
signoff/pending by its plan id (tests/test_pending.py,
test_every_gpiov2_arc_not_built_stands_by_name). An envelope with no such list, as xres4v2's,
builds every arc of a timing type that the characteriser handles.

ENABLE_H high with ENABLE_VDDIO low is left out by the envelope's legal expression
``!(ENABLE_H & !ENABLE_VDDIO)``. It is left out because the kit's library has no arc in that
state. XRES_H_N still follows PAD there, so a user must not rely on it holding. The same
expression is given to signoff as ``legal``.

Mission profile and Age
-----------------------

profiles/eol10y.toml states ten years of use. Each timing corner takes the Age of the one use
class that lists it: vddio3v3 (VDDIO 3.3 V, tt and ss) and vddio5v0 (VDDIO 5.0 V, ff). For
xres4v2 the profile states how often reset is pulsed, the PAD edge rate and source resistance,
the filter mode (INP_SEL_H low), the load on XRES_H_N and the idle state in which the pad sits
for the rest of its powered life. For gpiov2 it states a strong push-pull output (DM = 110,
SLOW = 0) whose core toggles OUT at 10 MHz with 1 ns edges for a tenth of the lifetime, into a
10 pF board load, with the input buffer enabled and following PAD; the rest of the powered life
the pad drives a static low. All of these are assumptions of use.

The stress of both use classes runs on the tt models, with the class's own supplies and
temperature. The ff models give the long pfet_g5v0d10v5 bins a substrate current that no impact
ionisation gives. At |Vgs| = 1.73 V and |Vds| = 4.85 V, a W/L = 0.42/8 um device carries
0.66 uA with an Isub of 0.35 uA at ff, against 3.3 pA at tt and none at ss. In gpiov2's stress
run at VDDIO 5.0 V on the ff models, that device (a bias transistor of the strong pull-up's
predriver) reached an Age of 6e12 and stopped the shift stage. H of every device comes from tt,
so the stress runs on tt as well, and the timing corner's process then acts only through the
characterisation.

The stress deck drives the use pattern for a fixed number of cycles after a settling time and
stores only the last whole cycle (``tran tstep tstop tstart``). For every transistor it saves
Ids, Isub, Vgs, Vds and Vth and integrates Age over that cycle with ``meas tran ... integ``.
Each transistor gets one method, chosen by what its model gives at the reference DC stress of
its kind:

================  =========================  ========================================
Model gives       NMOS                       PMOS
================  =========================  ========================================
Isub and Ig       equation 4                 equation 6
Isub only         equation 4                 equation 6 with W_g = 0
Ig only           equation 16                equation 5
neither           equation 16                equation 17
================  =========================  ========================================

The sky130 models have igcmod = igbmod = 0, so no device has gate current. Every kind in
xres4v2 gives substrate current, so all 152 devices use equation 4 (76 NMOS) or equation 6 with
W_g = 0 (76 PMOS) in the run ``python3 -m tarnish.stress sky130_fd_io__top_xres4v2 vddio3v3``.
Equations 16 and 17 are built and tested, but no xres4v2 device takes them.

The integrand of equations 4 and 6 is written as Isub^m Ids^(1-m) / (W H), with Ids = 0
guarded, because one zero in a vector divide voids the whole ``let``. ngspice's ``[id]`` and
``[isub]`` include the instance multiplier, and the kit's w is the total BSIM4 width over all
fingers, so W is w times m. At w = 10 um, L = 0.5 um and the reference stress of the stress
tests, nfet_g5v0d10v5 carries 1.20 mA with two fingers and 1.15 mA with one (tests/test_stress.py,
stress-test age table, tt, 25 C). The fingers are never counted a second time.

H is derived for each kind and geometry (W, L, nf) from that geometry's own Ids and Isub at the
kind's reference DC stress, so that every geometry reaches Age = 1 at the table's DC lifetime.
One geometry deck runs every distinct geometry of a pad in one ngspice session. The kit's
substrate current changes irregularly between model bins, and one H per kind would have turned
bin fitting into Age. Two nfet_g5v0d10v5 of w = 10 um, L = 0.5 um with one and with two fingers
get H of 2.42e-6 and 2.37e-6, 2.4% apart, in the run of tests/test_stress.py (its stress-test age
table, tt, 25 C). The geometry deck biases a PMOS with negative gate and drain. ngspice reports
the Vgs and Vds of a PMOS in the NMOS sense (source less drain), so a PMOS at its reference stress
of -1.8 V and -3.6 V reads Vds = +3.58 V inside its drain and source resistances.

Age 1 is the DC lifetime at the reference bias of the age table, not at the model's own worst
bias. The reference |Vgs| is the one of peak Isub, but with m = 3 the integrand Isub^m Ids^(1-m)
peaks at a lower |Vgs|, where Ids is smaller. A device held there ages faster than the table's
DC lifetime says. reports/integrand_peak.md gives, for every kind of the age table at its monitor
geometry, the |Vgs| of the peak and its ratio to the rate at the reference bias, from the run
``python3 -m tarnish.peak``.

Equations 16 and 17 count the time that a device spends in its window (drain above 90% of its
own largest |Vds|, gate above Vt + 0.3 V for NMOS, between Vt and Vt + 1.5 V for PMOS). The
duty factor of equation 14 is the AC Age per cycle over the DC Age per cycle. Equation 16
multiplies the NMOS window time by 8 because the drain current while switching is lower than
under DC stress and Age goes as Id^-(m-1). Equation 17 takes the PMOS window time as it is. The
paper's NDF = 28 and PDF = 350 are then AC to DC lifetime ratios, the reciprocal of that duty
factor. They stand for an NMOS window of 1/(8 x 28) of the ring oscillator's cycle (0.45%) and a
PMOS window of 1/350 (0.29%). On synthetic waveforms with exactly these windows the stress deck
gives lifetime ratios of 28.00 and 350.0 (tests/test_stress.py,
test_duty_factor_rule_gives_the_papers_lifetime_ratios).

The weighted window time is turned into Age through the kind's DC lifetime, scaled from the
reference |Vds| to the device's own largest |Vds| by the kind's acceleration law,
tau(V) = tau_ref exp(b (1/V - 1/V_ref)). Without that scaling a device that never sees more
than 0.3 V would age as fast as a driver that swings 3.3 V.

The factor 8 stands for switching current, so it never makes a cycle count for more than a
whole cycle of DC stress. The weighted window time is capped at the cycle time. A device that
sits inside its window through a whole stress cycle without switching therefore ages exactly as
the same bias held as an idle state, and an NMOS that spends more than an eighth of the cycle in
its window ages as if it were held there all cycle. An idle state is DC stress, so its rate
carries no factor at all: an equation 16 NMOS held at its kind's reference bias for one DC
lifetime reaches Age 1.

End-of-life Age is the Age per cycle times the cycles in the active share of the lifetime,
plus, for each idle state of the profile, its share of the lifetime times the Age rate at that
state's DC operating point. A device that conducts only while the pad is idle therefore still
ages.

Age table and shifts
--------------------

tests/cases/age_table.toml is an assumption, not measured data, and says so in its first lines.
It gives, for every FET kind in xres4v2 and gpiov2, the exponent m, the reference DC stress, the
DC lifetime, the acceleration law, the valid range of each shift and a list of prestressed sets
(Age, delvto, mulu0). The DC lifetime (0.15 years to 10% linear current change at 5.5 V) is the
one of "Reliability Phenomena under AC Stress", section Hot-electron effect. The table states
which of its other values have a source and which have none.

Signs follow BSIM4. A positive delvto raises an NMOS threshold and lowers a PMOS threshold
magnitude, so the NMOS sets degrade the device and the PMOS sets give the early-saturating drain
current enhancement that section IV of the hot-carrier paper describes. The shift of a device is
a power law through the two sets around its Age (log shift against log Age, applied to delvto
and to mulu0 - 1), extrapolated from the two nearest sets outside the table. Age 0 gives no
shift, and a lightly stressed device gets a small shift of the right sign. A shift that leaves
the kind's valid range stops the corner and names the device, and a kind that the table does not
list is an error.

With this table the 5 V devices age very little at VDDIO 3.3 V, because their substrate current
falls steeply below the 5.5 V reference. In the vddio3v3 run the largest end-of-life Age in
xres4v2 is 1.3e-6, so the tt_eol10y corner lies close to the fresh one.

The same law decides where the aged pull-up check and its fault can show. With b = 171 V for
pfet_g5v0d10v5, ten years of DC stress give an Age of 6.7e-8 at 3.3 V and 2.97 at 5.0 V
(tests/test_stress.py, test_ten_years_reach_the_fault_only_in_the_vddio5v0_class). At Age 6.7e-8
the table gives the PMOS a delvto of 0.36 mV and mulu0 of 1.003, and the NMOS 0.08 mV and 0.9997,
so swapping the two shifts cannot move gpiov2's pull-up delay past a bound of a few percent. At
Age 2.97 they are 15.4 mV and 1.128 against 60.5 mV and 0.783. The check and its fault therefore
run on the vddio5v0 class, the shifts of the ff_eol10y corner, and the profile's stress is never
raised to make the fault show.

Under the profile's use, not ten years of DC stress, gpiov2's PAD drivers age far less than that.
The strong pull-up's PMOS devices reach Ages of 8.3e-6 to 6.2e-5 in the vddio5v0 class, and the
largest Age of any device is 0.078. The section on the aged pull-up check below gives what that
does to the pull-up delay and to the fault.

Aged pull-up check
------------------

``python3 -m tarnish.pullup`` judges the shift and aged-netlist stages on the one arc where the
PMOS shifts act alone. It takes gpiov2's OUT to PAD rise in the strong push-pull mode at the
kit's largest board load, where the PAD driver sets the delay. The deck attaches 550.0002 pF, the
ff library's last index (551.048 pF) less the 1.048 pF that it states for PAD. The
input slew is 0.76 ns and the corner is ff_eol10y (ff models, -40 C, VCCD 1.95 V, VDDIO 5.5 V)
with the shifts of the vddio5v0 class. Two runs are compared: the aged netlist, and the fresh
netlist with every shifted device altered in ngspice (the kit's delvto read first and the shift
added, mulu0 set). The second run takes each shift from its own reading of the age table, which
shares no code with tarnish.shift. It also fails when the devices it alters and the devices that
the aged netlist re-points differ in name or kind. A third run of the fresh netlist with no shift
tells how far ageing moves the delay.

================================================  ============  ========================
Run                                               cell_rise     Against (b)
================================================  ============  ========================
(a) aged netlist                                  26.055730 ns  +0.00 ps (+0.0000%)
(b) fresh netlist, every shift set by ``alter``   26.055730 ns
(c) fresh netlist, no shift                       26.109230 ns  ageing moves (b) by -53.50 ps (-0.205%)
(a) with the NMOS shift on every PMOS device      26.173420 ns  +117.69 ps (+0.452%)
================================================  ============  ========================

The plan's bound is 2% or 2 ps, tighter where the unfaulted agreement supports it. Here (a) and
(b) agree to the last printed digit, and the fault moves the delay by 0.45%, so a 2% bound would
pass the fault. The bound is therefore 0.1% or 2 ps, whichever is larger, which is 4.5 times
short of the fault's move. The figures come from ``python3 -m tarnish.pullup`` at bcdcb0e
(reports/pullup.md) and from signoff's fault run in the two-core CI run of 35ffa9a, both in the
extracted view. The plain view had given 23.350650 ns for (a) and +136.78 ps for the fault. The
check takes about 280 CPU s for its three runs, and CI runs it on the sample.

Aged netlist
------------

The aged netlist is the flat fresh netlist with every shifted device re-pointed to a wrapper of
its kit device. The wrapper is the kit's own subcircuit of that kind, copied at build time from
the cut model file with the bins that the cut keeps, with two added parameters: dvth, added to the kit's own
delvto expression, and mulu0 on the M line. The wrappers are written inline in
build/netlists/VIEW/tt_eol10y/CELL.sp, so the file stands alone after the models' ``.lib``, and they
are never committed.

``python3 -m tarnish.aged playback`` plays every wrapper back against the kit device with the
same shift set by instance ``alter`` (the kit's delvto read first and the shift added), at every
geometry in the two pads and four bias points, at tt and ss. The bound is 0.1% in Id. The check
runs at ss too, because at tt the kit's delvto is zero for six of the seven kinds, and a wrapper
that replaced the kit's delvto instead of adding to it would pass unseen there.

Characterisation
----------------

Each built arc of the plan is characterised in its own worker, from the flat netlist of the
corner. The deck comes from tarnish/decks/arc.sp. It loads the corner's models and the netlist
once, sets the corner's temperature, and holds every supply, strap and ``when`` pin of the arc at
its level from the pad's envelope. Pins that neither the envelope nor the ``when`` fixes are side
pins and get their own sources. The related pin is driven by a straight ramp and the output
carries the table's load. The control block then runs a list of points, two transients per
point (output rise and output fall), and prints each delay and transition as ``name = value``.
Every transient starts from its own DC operating point, so a falling edge never inherits the
tail of the rising one.

The ramp is an ideal PWL source with no series resistor. Its 0 to 100% time is the input slew
divided by the slew-threshold span, so a 20% to 80% slew of 0.6 ns is a 1 ns ramp. Each run
also measures the ramp's own 20% to 80% time at the pin and stops the table when it differs
from the index by more than 1%. The prepared netlist ties the ESD driver gates in
sky130_fd_io__xres_esd, and with that repair an ideal source on PAD runs.

================================  ===================================================================================
Quantity                          Measured between
================================  ===================================================================================
cell_rise, cell_fall              related pin at its input threshold (50%) and output at its output threshold (50%)
rise_transition, fall_transition  output at 20% and 80% of its own swing, times slew_derate_from_library
output swing                      the output pin's related ground and power pins (XRES_H_N: VSSD to VDDIO_Q)
input swing                       the related pin's ground pin and its logic high in the envelope (PAD: 0 V to VDDIO)
================================  ===================================================================================

Thresholds, derate and units are read from the plan's header, never assumed.

XRES_H_N has no pin capacitance of its own, so its table index is the external load and the
deck attaches it unchanged. A table driven at PAD is indexed by total net capacitance at the
kit's board loads, and the deck attaches the board load (section Load on PAD).

Window and time step
~~~~~~~~~~~~~~~~~~~~

Each point's transient is sized from the values expected at that point. For a kit grid point
these are the kit's own table values; for a point added by refinement they come from the
grid measured so far, interpolated bilinearly. With an expected delay d, an expected output
transition s and an input ramp r, the ramp starts at s and the output is expected to have
crossed by e = max(s + r, s + r/2 + 1.5 d). The window ends at e + 5 s, and the largest step is
(e + 20 s) / 25. The integration is Gear with ``trtol=1 reltol=1e-4``, so the local truncation
error control puts fine steps on the output edge and long ones on the slow RC filter ramp of
xres4v2.

Up to 47811e2 the window ran to e + 20 s with a largest step of a hundredth of it. A quarter to
a third of a gpiov2 point's time points then lay after PAD had settled. Alternated with the old
policy on one core, the new one gave 17% fewer time points at 0.76 ns and 15.58 pF, 17% at
0.01 ns and 1.127 pF and 25% at 1.5 ns and 551 pF, and no figure moved by more than 0.12%
(``python3 -m tarnish.cost paired``, reports/cost.md). Against the fine-step reference below,
the new policy stays within 0.19% on every table at all three points.

The step error is one-sided, with transitions long and delays short. At PAD to XRES_H_N in the
ENABLE_H-high state, with a 12.5 ns input slew, the written tables of 4182e6c against the same
deck at a fixed 2.4 ps step are:

=========  ===============  ===============  =========  =========
Load (pF)  rise_transition  fall_transition  cell_rise  cell_fall
=========  ===============  ===============  =========  =========
0.420      +0.57%           +0.47%           -0.031%    -0.041%
1.069      +0.35%           +0.25%           -0.029%    -0.042%
=========  ===============  ===============  =========  =========

The table comes from ``python3 -m tarnish.steperror`` (reports/step_error.md). The cause is the
truncation error control. It takes long steps across the 20 to 80% part of the output edge, so
the computed edge is slightly slow, and the ``meas`` lines interpolate linearly across those
long steps at the two thresholds. The largest step plays no part, because the steps on the edge
are already far below it, and a tighter ``reltol`` shortens them and removes most of the offset
at more CPU time per point. These two findings come from runs of the same deck with a ten times
smaller largest step and with ``reltol`` 1e-5, which were made while the offset was traced and
are not kept in the project. We keep 1e-4, because the offset is a tenth of the 5% bound of the
arcs check and well inside the policy's own 1% goal.

Two more options differ from ngspice's defaults, ``abstol=1e-10`` and ``gmin=1e-15``. At the
default 1 pA current tolerance some runs starting with PAD high spent thousands of iterations,
or with the trapezoidal method stopped with "Timestep too small", on a source's branch while
no node moved. gmin matters for the result itself. At the default 1e-12 S the falling delay of
PAD to XRES_H_N comes out 3.3% shorter (151.5 ns against 156.7 ns at the first grid point),
while 1e-15 S and 1e-18 S agree within 0.01 ns. We take the value without gmin's leakage, and
any re-simulation of these tables must lower gmin in the same way to reproduce it. The
trapezoidal method was about 25% cheaper, but at these tolerances it either stopped or took
ever smaller steps without end on a few runs of several arcs, so it is not used.

gpiov2 is seven times the size of xres4v2, and at ``reltol=1e-4`` one OUT to PAD point took
about 36 CPU s on 1,789 time points. Its envelope therefore sets ``reltol=1e-3`` and ngspice's
device bypass, which skips a transistor whose terminal voltages have not moved since the last
iteration. Against the fine-step reference this policy stays within 0.13% on every table at
0.76 ns and 15.58 pF, within 0.11% at 0.01 ns and 1.127 pF and within 0.19% at 1.5 ns and 551 pF
(reports/cost.md, from
``python3 -m tarnish.steperror ... --cost``). xres4v2 keeps ``reltol=1e-4`` without bypass. An arc
with fewer than the worker count of arcs beside it has each deck split over several ngspice
sessions of at least six points each, side by side, so gpiov2's one arc uses three workers per
corner.

The fine-step reference of ``tarnish.steperror`` is the characteriser's own deck with the largest
step held at 2.4 ps, always at ``reltol=1e-4`` without bypass, whatever the pad's policy. Up to
47811e2 it kept the pad's reltol and bypass, and at 0.76 ns and 15.58 pF that reference read
+0.17%, +0.19%, +0.38% and +0.77% (cell_rise, rise_transition, cell_fall, fall_transition)
against the sound one. Tried apart, bypass at ``reltol=1e-4`` moved no figure by more than
0.02% and ``reltol=1e-3`` without bypass none by more than 0.01%, so the bias needs both
(``python3 -m tarnish.steperror ... --references``, reports/cost.md). The likely cause is that
bypass keeps a device's old currents while its terminals move by less than the tolerance, which
a 2.4 ps step at ``reltol=1e-3`` makes common. That was not traced further. The step errors in
reports/cost.md and reports/step_error.md were measured again against the sound reference.

The window carries margin because the plain netlist is about 12% faster than the kit's
tables and an aged netlist is slower than the fresh one. A point whose output did not start
within 10% of the swing from the near rail, or has not settled to within 1% of it at the far rail
when the window ends, stops the table, so a window cut short fails instead of measuring part of
an edge. The aged pull-up check holds its run to the same 1%.

Side pins
~~~~~~~~~

Side pins are searched once per arc, at the centre point of the kit grid. Every combination of
their levels is simulated (both edges), and the state with the largest delay, the larger of
cell_rise and cell_fall, is kept for the whole table and recorded as side_state. On a tie the
first state in counting order wins. The search is capped at 64 states.

=============================  ===========================================  ======
Arc                            Side pins                                    States
=============================  ===========================================  ======
PAD to XRES_H_N (each `when`)  FILT_IN_H                                    2
FILT_IN_H to XRES_H_N          PAD, ENABLE_H, ENABLE_VDDIO, EN_VDDIO_SIG_H  16
=============================  ===========================================  ======

For gpiov2's OUT to PAD arc in the strong push-pull mode the side pins are IB_MODE_SEL,
VTRIP_SEL and INP_DIS (8 states), because the envelope straps every other pin and the ``when``
fixes OE_N, DM[2:0] and SLOW. The 8 states lie within 0.6 ps of 2.941 ns at tt (0.76 ns,
3.46 pF), and the recorded state has all three low.

On xres4v2 the side pins barely matter: FILT_IN_H gives identical PAD delays, and the 16
states of the FILT_IN_H arc lie within 10 ps of 160.7 ns. The recorded state is therefore
decided by differences at the level of the simulator's tolerance.

Grid refinement
~~~~~~~~~~~~~~~

After the kit grid, every interval of each axis is probed on the first and the last line of the
other axis (the lightest and heaviest load for a slew interval, the fastest and slowest slew for
a load interval). The probe is the geometric midpoint of an interval whose ends differ by more
than a factor of 2, and the middle of any other. For a table driven at PAD both are taken of the
board loads, the index less our PAD capacitance, so the fresh and aged corners of a pad, whose
PAD capacitances differ in the fifth digit, gain the same board loads. On the kit's geometric
load grids the interpolation error of a wide interval peaks well below its middle: gpiov2's
fall_transition rises steeply just above the 16.49 pF column (board load 14.46 pF) and flattens
towards 35.17 pF, and reads worst near 23 pF, where the geometric midpoint of the board loads
(23.9 pF of index) lies. Bilinear interpolation on a grid line is linear along the axis. Where
it misses any of the four tables at the probe by more than 2% of the measured value, or by more
than 1.6 ps when that is larger, the interval gains the probe as a whole new row or column, and
both halves are probed in the next ngspice session. This goes on until every interval passes or
the axis holds twice the kit's point count. When more intervals miss than there is room for,
those with the largest misses win.

The 2% leaves room, within the 5% that directcheck holds on points the refinement never saw, for
the time-step error and for the interpolation error away from the probes. An interval that still
misses with its axis full is listed under ``missed`` in the tables file and in the corner's
report, and the run fails unless signoff/pending holds a ``miss:`` row
``tarnish:grid:CELL/CORNER/ARC`` for that arc; it also fails on such a row for an arc that
passes. The added points are listed per axis under ``added``.

In the gpiov2 build of 050ef94, OUT to PAD in the strong push-pull mode gained six loads at tt
(7.85, 11.2, 24.81, 37.94, 58.62 and 223.5 pF of index) and the same six and 2.97 pF at
tt_eol10y, and every interval passed its probe. directcheck then read every table within 2.00%
at its four points, and fall_transition at 0.76 ns and 21.0 pF on the board within 1.07%
(reports/sky130_fd_io__top_gpiov2.directcheck.md).

We probe on the two edge lines only, rather than on every line or at the cell centres, to keep
the cost down. Bilinear interpolation is exact for the cross term in slew times load, so its
error on an interval comes from curvature along that axis. On these pads that curvature changes
slowly and monotonically across the other axis, so the two edge lines bound it. A 7 by 7 kit
grid needs 24 probes, half the grid again, where every line would need 84 and every cell centre
36 more. The kit grid and the first probes run in one ngspice session, and each later session
runs the rows or columns just added with the probes of their halves.

Pin capacitance
~~~~~~~~~~~~~~~

Pin capacitance is charge over swing. The deck (tarnish/decks/pincap.sp) ramps one pin at a
time from its low to its high level and back, over the pin's own max_transition (the library
default where the pin has none), and integrates the current of its source over the ramp and an
equal settling time. The charge that the static current at the start and end would carry over
that time is subtracted. The rise and fall capacitances are kept separately and their mean is
the pin's capacitance. During these runs the straps hold their levels, the mode pins take the
``when`` of the first built arc (the normal input mode of xres4v2), and every other signal pin is
low.

Every input pin and PAD is measured, and so is each analog inout pin to which the kit gives a
capacitance. An analog pin whose charge is not a capacitance is left out with the measured
reason in ``pins_not_measured``, while any other pin stops the stage. A result is no capacitance
when the static current carries more than 5% of the edge's charge, or when the edge moves less
than 1 aF per volt.

==============================================================================  ========  ================================================================================
Pin                                                                             Measured  Why
==============================================================================  ========  ================================================================================
DISABLE_PULLUP_H, INP_SEL_H, EN_VDDIO_SIG_H, ENABLE_VDDIO, ENABLE_H, FILT_IN_H  yes       inputs
PAD                                                                             yes       the pad; xres4v2 has no output driver to turn off
PULLUP_H                                                                        yes       reaches only the disabled pull-up's resistor and drain
TIE_WEAK_HI_H                                                                   no        tied to VDDIO through the weak pull-up resistor, so the static current dominates
PAD_A_ESD_H                                                                     no        PAD's own net through a poly resistor, so its current flows into PAD's source
AMUXBUS_A, AMUXBUS_B                                                            no        reach no device in the schematic netlist
==============================================================================  ========  ================================================================================

On gpiov2 every input pin and both AMUXBUS pins are measured, and PAD is measured first and
alone, with OE_N high so that the driver is off (0.611 pF rising and 0.607 pF falling at tt,
against the kit's 1.117 pF, which includes the layout's wiring). The other 21 pins run in a
session of their own beside the arc decks.

FILT_IN_H is measured with INP_SEL_H low, where it sees only the input mux. With INP_SEL_H high
it drives the RC filter through the mux, and the charge it moves then depends on the ramp time.

Failures
~~~~~~~~

A run that fails, a measurement that is missing or not finite, an output that does not switch,
a transition that is not positive or a capacitance that is not positive stops the table with
the point that failed, and the tables file is not written. Delays may be negative. No value is
ever replaced by a default.

signoff runs its own decks with the same ``gmin`` and one ngspice thread (signoff/sample.toml,
``[spice]``). With ngspice's OpenMP threads the order of summation changes from run to run, and
signoff's arc decks on xres4v2 stopped with "Timestep too small" on the PAD source's branch at a
different transient each time. With one thread the same deck ran all 40 transients.

Load on PAD
-----------

A user who swaps the kit's library for ours keeps the same board, so our tables driven at PAD
must be read at the same board load as the kit's. Both are indexed by total net capacitance,
because that is what OpenSTA looks up. OpenSTA adds the PAD pin's stated capacitance to the
external load before it reads the table (``set_load 47.0876`` on gpiov2 read the table at
47.6987 pF, and ``set_load 2.0`` on a 1.0 pF inout reads back as 3.0 pF). The kit's index is its
board load plus the 1.117 pF that it states for PAD (its first index, 1.12721 pF, is a 0.01 pF
board load), and its power index is the board load alone.

We therefore read the kit's grid as board loads, the kit's index less the kit's stated PAD
capacitance, and our index is that board load plus our own stated PAD capacitance in the view.
The deck attaches exactly the board load (our index less our capacitance), since the netlist
already holds the pad's own capacitance. An example at tt in the extracted view, with our 2.03 pF:

=========================  ==========  ===========  ===========
Point                      Kit index   Board load   Our index
=========================  ==========  ===========  ===========
first column               1.12721 pF  0.01021 pF   2.04 pF
kit's 15.5797 pF column    15.5797 pF  14.4625 pF   16.49 pF
last column                551.117 pF  549.9998 pF  552.03 pF
=========================  ==========  ===========  ===========

Our first index lies above the kit's, because no board can load the pad less than its own
capacitance. kitcompare reads the kit's table at our index less our capacitance plus the kit's,
so the two tables are compared at equal board load. PAD's max_capacitance is written the same
way, the kit's 551.117 pF less 1.117 pF plus ours, so that our last index stays within it and
OpenSTA accepts the kit's largest board load of 550 pF. The writer stops when a table driven at
PAD ends above it. A kit index below the kit's own PAD capacitance stops the table
(tests/test_characterise.py, test_pad_point_carries_kit_index_board_load_and_our_index and the
two tests after it).

gpiov2's PAD capacitance is 2.02 pF in the extracted view and 0.61 pF in the plain view, against
the kit's 1.117 pF. ``python3 -m tarnish.padcap`` measures it by full swing, over the 20-80% band
and in small signal at five biases on both views and on two netlists between them
(reports/pad_capacitance.md). No method or bias brings either view near the kit's figure. Only
the plain netlist with the layout's capacitors on PAD's own net does (1.127 pF in small signal at
0 V), which would fit a kit measurement without the drain and source geometry and without the
rest of the pad's wiring, but does not show it. The difference stands in signoff/pending.

PAD's capacitance is measured first, before any table driven at PAD, with the driver off (OE_N
high), as Liberty states the capacitance of a three-state inout. It is one figure, the mean of
the rise and fall charge, and OpenSTA adds the edge's own rise_capacitance or fall_capacitance,
so a table read by OpenSTA sits off our index by half their difference times the slope. xres4v2
drives no table at PAD. Its output XRES_H_N states no pin capacitance, so its index is the
external load and the deck attaches it unchanged.

signoff attaches the whole index outside the pad when it re-simulates a table. Its ngspice value
then reads about C_PAD times the table's slope along the load axis more delay than ours: 9.3% at
the lightest load of the plain view's fall, and in the extracted view about twice the net
capacitance at the first column. Where that shows as a failed item, the item stands in
signoff/pending as a 'tool:' row with what was seen, and tarnish.directcheck, which attaches the
board load in a deck of its own, stands in. Its point in the first interval of both axes agreed
within 0.07% on gpiov2's extracted libraries (reports/sky130_fd_io__top_gpiov2.directcheck.md).

Own checks
----------

signoff re-simulates our tables, pin capacitances and logic. The checks below cover what it
does not, and each fails when it cannot run. CI runs all of them on the sample.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Check
     - What it compares
     - Bound
   * - tarnish.kitcompare
     - our fresh tables against the kit's tables of the same arc and ``when``, at our points
       inside the kit grid, the kit interpolated bilinearly; median of the absolute error pooled
       over every delay and slew of the corner, and each table's median beside it
     - 10% pooled in the extracted view, 25% in the plain view (the view is read from the tables)
   * - tarnish.directcheck
     - every pin capacitance that the library states (gpiov2: PAD only, with the driver off),
       against the time that a constant current takes to swing the pin from 0.5% to 99.5% of its
       rail; every table driven at PAD at one point off the grid in both axes and one in the last
       interval of both, against a deck of its own that attaches the index less the stated PAD
       capacitance; both in decks apart from the characteriser's. It also fails when signoff's
       report notes a kind of figure as not simulated that nothing here covers
     - 5% or 2 ps, worst
   * - tarnish.paths
     - PAD (1 ns slew) to XRES_H_N (0.1 pF) timed by OpenSTA with the written library, against
       one ngspice run of the same path, each edge from its own operating point; OpenSTA's SDF
       written and read back; every written and committed library read by OpenSTA; Yosys maps
       designs/padring.v with each library
     - 10%; no warning
   * - tarnish.aged playback
     - each wrapper against the kit device with the same shift set by ``alter``
     - 0.1% in Id
   * - tarnish.paths, gpiov2
     - a sky130_fd_sc_hd__dfxtp_1 flop and buf_2 driving gpiov2's OUT in the strong push-pull mode,
       PAD into a 1 pF receiver at the end of a 110 mm trace (0.12 pF/mm, lumped, 14.2 pF in all),
       clock pin to PAD timed by OpenSTA with the committed libraries against one ngspice run
     - 10%, edges paired
   * - tarnish.pullup
     - gpiov2's OUT to PAD rise at 551.117 pF and ff_eol10y, the aged netlist against the fresh
       netlist with every shift set by ``alter`` from a separate reading of the age table
     - 0.1% or 2 ps
   * - tarnish.checks ties
     - TIE_LO_ESD and TIE_HI_ESD at every legal input state, standing in for signoff's logic check
       on constant outputs
     - 10% of the swing
   * - tarnish.checks, cut model files
     - four decks run with the cut model file and with the kit's whole section: xres4v2's first
       arc at its first grid point at tt and tt_eol10y, gpiov2's pull-up point at ff and
       ff_eol10y
     - every printed figure identical

The timed path once compared badly on the fall edge (5.0%) while the tables were right: with
the fall only 500 ns after the rise, the RC filter had not settled, and even 5 us later the fall
came 2.7% early. NLDM tables start from a settled state, so each edge of the path run now starts
from its own operating point, and the error at tt is 0.38%.

gpiov2's path carries a long trace because the check must tell its edges apart. With a 10 mm
trace (2.2 pF in all) OpenSTA was within +2.76% (rise) and +4.04% (fall) of ngspice at tt, but
ngspice's rise and fall differed by only 0.6% and both OpenSTA values lay above both ngspice
values, so the paired and crossed sums were equal and the pairing could not decide. At 14.2 pF
the edges differ by 9% and the errors are +3.25% and +3.51% at tt, +3.23% and +3.52% at
tt_eol10y (``python3 -m tarnish.paths --cell sky130_fd_io__top_gpiov2 tt tt_eol10y``). About
0.13 ns of each error comes from the flop and buffer, whose kit SPICE holds no wiring while
their Liberty does. At 14.2 pF the PAD capacitance is a small part of the load, so the path
says little about the load-on-PAD rule. That rule is judged by tarnish.directcheck, whose own
deck attaches the index less the stated PAD capacitance at points off the grid.

Speed rule
----------

Equation 13 of "Simulation of CMOS Circuit Degradation due To Hot-Carrier Effects" (section V,
Speed Rule) turns the linear drain current change of an inverter's devices into a propagation
delay change, dtp/tp = (1/8) dIDn/IDn + (1/4) dIDp/IDp, with dI a current loss.
``python3 -m tarnish.speedrule`` finds gpiov2's PAD driver devices from the netlist's
connectivity and the pad's DC state in the arc's mode, simulates each at |Vgs| = VDDIO and
|Vds| = 0.1 V fresh and shifted, and sets equation 13 beside the delay change of the tt_eol10y
tables (reports/speed_rule.md). It is reported only. At VDDIO 3.3 V use the driver's currents
move by -5.1e-6 (NMOS) and +1.1e-4 (PMOS), so equation 13 predicts -2.7e-5, while the tables
move by up to a few tenths of a percent. Those table changes come from the predriver and level
shifter, whose Ages are far larger than the driver's, and from step error, so the comparison
neither confirms nor refutes the rule here.

