Design review
=============

The plan went through one review before any design work, and a second list of cases came
later from a reading of the plan and the specification. This table keeps each finding, what we
built for it, and the test or run that covers it. Tests are named by file and function under
tests/. A finding whose part is not built yet says so and stands in signoff/pending.

First review, serious findings
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - Load on PAD meant three things, and a table indexed by external load is read too far out
       by OpenSTA, which adds the pin's own capacitance.
     - serious
     - Tables driven at PAD are indexed by total net capacitance and the deck attaches the index
       less the stated PAD capacitance. xres4v2 drives no table at PAD, so the rule is written
       into the characteriser but has no table to act on yet.
     - test_characterise.py: test_pad_driven_table_attaches_the_index_less_the_pad_capacitance;
       test_directcheck.py (the deck's external capacitor is the index less the stated PAD
       capacitance); ``python3 -m tarnish.directcheck sky130_fd_io__top_gpiov2 ...`` off the grid at
       tt and tt_eol10y (reports/sky130_fd_io__top_gpiov2.directcheck.md); gpiov2's timed path, whose
       load OpenSTA reads as the board load plus the stated PAD capacitance (test_paths.py). The
       path runs at 14.2 pF, not 1 pF, because at 2.2 pF its edges are too close to pair
       (doc/method.rst, Own checks)
   * - 2
     - Linear interpolation in log Age gave lightly stressed devices large shifts of the wrong
       sign.
     - serious
     - Power law through each pair of sets, one sign per kind, no shift at Age 0, the corner
       stops when a shift leaves its range.
     - test_shift.py: test_age_zero_gives_no_shift, test_tiny_age_keeps_the_sign_and_vanishes,
       test_review_example_below_the_lowest_set, test_just_below_the_lowest_set,
       test_just_above_the_highest_set, test_saturating_pmos
   * - 3
     - One H per kind turned model-bin fitting into Age.
     - serious
     - H per kind and geometry from each geometry's own Ids and Isub at the reference stress.
     - test_stress.py: test_both_lengths_reach_age_one_at_the_dc_lifetime
   * - 4
     - signoff does not simulate PAD to IN on an inout with a function, disable arcs, and PAD
       capacitance.
     - serious
     - tarnish.directcheck measures PAD capacitance by a second method (constant current) and
       fails when signoff notes a kind it does not cover.
     - test_directcheck.py; directcheck's run in .ci/run for xres4v2, and for gpiov2 after its
       signoff run (reports/sky130_fd_io__top_gpiov2.directcheck.md: PAD capacitance with the
       driver off and OUT to PAD off the grid, worst -3.50%). PAD to IN and disable arcs are not
       built yet and stand in signoff/pending.
   * - 5
     - Netlist and corner paths did not match between stages and signoff.
     - serious
     - One corner-naming function (tarnish.corners); every path comes from it; ``tarnish run``
       ends by resolving every path that the signoff configurations name.
     - tarnish run in .ci/run; test_cli.py: test_missing_configured_path_fails
   * - 6
     - The stress deck lost devices silently (names with angle brackets, zero Ids in a vector
       divide, ngspice exiting 0).
     - serious
     - Flat names from letters, digits and underscores; the integrand guarded; any error line or
       a missing Age line fails the stage.
     - test_stress.py: test_bracket_names_keep_their_age, test_drain_tied_to_source_ages_nothing,
       test_log_missing_one_age_line_fails; test_netlist.py: test_flat_names_are_clean_and_unique
   * - 7
     - A rule of positive finite values rejected the kit's real negative delays.
     - serious
     - Delays may be any finite value; transitions and capacitances must be positive.
     - test_liberty.py: test_negative_delays_are_kept; test_characterise.py
   * - 8
     - Side pins left free let signoff's search reach hold and power-down states.
     - serious
     - The envelope names straps and levels, which our decks and signoff's bias read; free pins
       are searched once per arc. The envelope's legal expression also keeps out the
       power-sequencing state ENABLE_H high with ENABLE_VDDIO low, in which the kit's library
       has no arc.
     - signoff's logic and arcs runs in .ci/run; test_envelope.py; gpiov2's signoff run searched
       the 3 pins that the strong output arc leaves free (8 states) with the straps as bias
       (reports/sky130_fd_io__top_gpiov2.signoff.md)
   * - 9
     - Age from 3.3 V use was applied at the 5.5 V ff corner.
     - serious
     - Use classes with their own supplies; each aged corner names its class.
     - no ff_eol10y library is built yet (pending rows xres4v2:liberty:ff_eol10y/present and
       gpiov2:liberty:ff_eol10y/present); the tt_eol10y libraries name vddio3v3; gpiov2's vddio5v0
       stress report (build/age/sky130_fd_io__top_gpiov2.vddio5v0.md) names its class, and the
       aged pull-up check runs at ff_eol10y on it
   * - 10
     - The CI sample could not be built on two cores.
     - serious
     - The CI sample is xres4v2; windows and steps follow each point; the cost is measured on two
       cores.
     - reports/cost.md: 50.0 minutes for the whole of .ci/run on two cores at commit 68700fe,
       with gpiov2's stress, pull-up check, fault and timed path; over the 45-minute goal
       (pending row tarnish:cost:ci_two_cores)
   * - 11
     - signoff alone spent over 100 CPU minutes on three gpiov2 arcs.
     - serious
     - gpiov2's Liberty is not rebuilt in CI; each pad has its own configuration.
     - reports/sky130_fd_io__top_gpiov2.signoff.md: ``signoff run signoff/gpiov2.toml`` on the
       OUT to PAD arc at tt and tt_eol10y took 2 h 03 min of wall time and 7.1 CPU hours, and its
       logic check did not finish within 120 minutes
   * - 12
     - Saving every transistor's quantities from t = 0 needed gigabytes.
     - serious
     - Only the last whole cycle is stored; the stress report states the measured peak memory.
     - build/age/CELL.CLASS.md from the stress run: 134 MiB for xres4v2; for gpiov2, 49.9 MiB of
       saved vectors stated and 813 MiB peak resident memory measured (vddio3v3). The worker
       pool does not reserve it yet (pending row tarnish:stress:memory_reservation)
   * - 13
     - Per-table kit errors exceed 25% for gpiov2 though the pooled median does not.
     - serious
     - kitcompare pools delays and slews per corner and reports every table's median.
     - test_kitcompare.py: test_per_table_medians_differ; reports/sky130_fd_io__top_gpiov2.tt.md:
       pooled 21.92% (pass) with per-table medians of 26.65% (cell_rise), 30.22%
       (rise_transition), 25.25% (cell_fall) and 18.11% (fall_transition), as the finding
       foresaw

First review, minor findings
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Test or run
   * - ngspice's currents include the instance multiplier
     - W counts w and m. The kit's w already spans every finger, so counting nf as well, as this
       row first said, was wrong (third review, case 3).
     - test_stress.py: test_one_line_with_m4_equals_four_lines_with_m1,
       test_equal_width_with_two_fingers_gets_the_same_h
   * - sio_macro's ports and file names differ from its Liberty
     - a corner-to-file table (tarnish.kit)
     - not built yet (sio_macro)
   * - gpio_ovtv2's pins differ from gpiov2's
     - its own arc list, labelled an assumption
     - not built yet (gpio_ovtv2)
   * - The pull-up check at 1.127 pF is set by the predriver
     - the 551 pF point, a separate reading of the age table
     - not built yet (gpiov2)
   * - A positive delvto speeds a PMOS up, and ``alter`` replaces the kit's delvto
     - signed shifts per polarity; playback reads the kit's delvto and adds
     - test_aged.py: test_playback_catches_a_wrapper_that_replaces_delvto
   * - Refinement at 5% left no room for step error
     - 4% threshold, two passes per interval, twice the kit's points per axis
     - test_characterise.py
   * - Equation 13, per-device Age and the kit median had no one-point check
     - a hand calculation for each built one
     - test_stress.py: test_equation_4_under_dc_bias_matches_the_hand_formula;
       test_kitcompare.py: test_bilinear_inside_last_interval_of_both_axes; equation 13 not built
       yet
   * - The deck overhead goal was met by construction
     - a per-point cost goal against a fine fixed step
     - reports/cost.md

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - #
     - Case
     - What we did
     - Test or run
   * - 1
     - Equations 16 and 17 gave an Age independent of the stress voltage.
     - Fixed. The DC lifetime is scaled from the kind's reference |Vds| to each device's own
       largest |Vds| by the kind's acceleration law in the age table. No xres4v2 device uses
       equations 16 or 17, because every kind gives substrate current.
     - test_stress.py: test_window_age_follows_the_stress_voltage; test_shift.py:
       test_lifetime_at_two_voltages
   * - 2
     - No check held OUT to PAD tables to 5% at their true load.
     - Not built yet. directcheck is to cover every table driven at PAD, enable arcs included,
       with the index less the stated PAD capacitance attached, whatever signoff says of the
       item. xres4v2 has no such table.
     - pending row tarnish:loadonpad:gpiov2
   * - 3
     - Corners outside the locked limits could be written and shipped unjudged.
     - ss, ff and their aged corners are not written yet. Every pad's locked limits now name all
       six corners, and each corner not built stands in pending as NAME:liberty:CORNER/present.
       ``tarnish run`` fails when a written library is named by no signoff configuration.
     - test_cli.py: test_unsigned_library_fails; pending rows NAME:liberty:CORNER/present
   * - 4
     - Devices with standing current did not age while the pad was idle.
     - Fixed. The profile states idle states and their levels; the stress deck takes an operating
       point per idle state, and its Age rate times the state's share of the lifetime is added.
     - test_stress.py: test_device_that_conducts_only_when_idle_still_ages,
       test_end_of_life_adds_active_and_idle

Third review
------------

This review ran the project's own decks on a g5v0d10v5 inverter, read the plan against the code,
and reran the CI sample. Cases 1 to 5 are in the method, 6 to 8 in configurations, decks and
the fault. The last three rows were found while case 7 was fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Equation 16's factor 8 divided the NMOS Age, so an inverter at 5.5 V and 10 MHz gave an
       AC to DC lifetime ratio of 2,415 by equation 16 against 224 by equation 4.
     - serious
     - The factor multiplies the NMOS window time, as the duty factor of equation 14 defines it.
       The weighted time is capped at the cycle. No xres4v2 device takes equation 16, so its
       libraries do not change.
     - test_stress.py: test_duty_factor_rule_gives_the_papers_lifetime_ratios (28.00 and 350.0
       on windows of 1/(8 x 28) and 1/350 of the cycle),
       test_equation_16_window_and_age_on_a_known_waveform
   * - 2
     - A DC idle state took the AC factor, so an equation 16 NMOS held at its reference bias for
       one DC lifetime reached Age 0.125.
     - serious
     - No factor at a DC point. A device inside its window for the whole stress cycle ages as the
       same bias held idle, because of the cap in case 1.
     - test_stress.py: test_window_device_idle_at_its_reference_reaches_age_one,
       test_equation_16_gate_window_edges
   * - 3
     - W counted the fingers twice (w times nf times m), though the kit's w spans every finger.
       Age was unchanged only because H used the same width.
     - minor
     - W is w times m in Age, in H and in the H column of CELL.age.csv.
     - test_stress.py: test_width_counts_every_finger_once,
       test_equal_width_with_two_fingers_gets_the_same_h (H 2.42e-6 and 2.37e-6)
   * - 4
     - PMOS Age had no hand check. Biasing the PMOS geometries with positive gate and drain
       passed every stress test while a PMOS reference Ids fell from 1.96e-4 A to 3.9e-8 A.
     - serious
     - A PMOS at its kind's reference stress and a second PMOS at a lower gate drive, each
       against equation 6 with W_g = 0 from the operating point of the same deck. The mutant
       now fails.
     - test_stress.py: test_pmos_under_dc_bias_matches_the_hand_formula
   * - 5
     - With m = 3 the integrand Isub^m Ids^(1-m) peaks below the peak-Isub |Vgs| at which H is
       set, so a device held there ages faster than the table's DC lifetime.
     - minor
     - The peak is measured for every kind and the method states that Age 1 is the DC lifetime
       at the reference bias. The ratio is 3.27 to 6.47 over the seven kinds.
     - ``python3 -m tarnish.peak``, reports/integrand_peak.md; test_peak.py
   * - 6
     - A per-pad configuration with libs for two of six locked corners stopped every later
       ``tarnish run``, because the path resolution filled the netlist template of every locked
       corner.
     - serious
     - Netlists are resolved for corners that have a lib. Each other locked corner needs its
       NAME:liberty:CORNER/present row in signoff/pending, or the run fails.
     - test_cli.py; signoff/xres4v2.toml
   * - 7
     - Bus ports (DM[2], pad<1>) reached ngspice's control language, which misreads them, and
       ngspice exited 0. gpiov2's stress deck would have stopped at its first idle state.
     - serious
     - Every deck connects the ports to plain node names on its instance line (DM_2, pad_1) and
       uses only those names. A log line that names a missing vector or device, or a
       redirection, fails the run.
     - test_bracket_ports.py; test_stress.py: test_stress_deck_runs_with_bus_ports;
       test_spice.py
   * - 8
     - At VDDIO 3.3 V use the 5 V devices reach Ages near 1e-7, so the NMOS-on-PMOS fault moves
       the pull-up delay by far less than the check's bound and cannot fail.
     - serious
     - The aged pull-up check and its fault run on the vddio5v0 class (ff_eol10y shifts), where
       ten years of DC stress give Age 2.97. The profile's stress is not raised. The check comes
       with gpiov2 and stands in pending until then.
     - test_stress.py: test_ten_years_reach_the_fault_only_in_the_vddio5v0_class; pending row
       tarnish:fault:nmos_shift_on_pmos
   * - 9
     - directcheck read a bus pin in a ``when`` (DM[2]) as DM and held it at 0.
     - serious
     - The term pattern takes bus bits.
     - test_bracket_ports.py: test_direct_check_holds_bus_pins_of_the_when
   * - 10
     - The side-state search dropped the only legal state and held every side pin low.
     - serious
     - The single legal state is applied.
     - test_characterise.py: test_one_legal_side_state_is_applied_as_it_is
   * - 11
     - The timed path's ``when`` reader stopped on a bus pin.
     - minor
     - The term pattern takes bus bits.
     - test_paths.py: test_when_state

Fourth review
-------------

This review read tests/ against the modules and ran one-line mutants of the product in a copy
of the project, so cases 1 to 5 are checks or tests that passed a planted mistake or an empty
input. Case 6 is a measured offset. Rows 7 to 12 were found while the first five were fixed.
Each mutant named here now fails a test, and each was run in a copy.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The pending reader missed the project's own check names (ties, timedpath, capacitance)
       and compared them case-sensitively, so ``tarnish:Kitcompare:X  31%`` left CI green.
     - serious
     - Every reason starts with its kind: ``not built yet``, ``not measured yet``,
       ``next release``, ``tool:`` or ``miss:``. Any other start fails. A ``miss:`` under an
       accuracy check, in any case, fails CI. The FILT_IN_H row now says that a model of the
       pin's load with INP_SEL_H high is not built.
     - test_pending.py: test_measured_miss_of_an_accuracy_check_fails and
       test_accuracy_check_of_a_part_not_built_stands, each over every accuracy check in three
       spellings; test_row_of_no_known_kind_fails; test_project_list_reads
   * - 2
     - The timed path could not catch a swapped edge. At tt OpenSTA gives 162.98 and 157.27 ns
       against ngspice's 163.15 and 156.67 ns, so a swap is 4.0% and 3.6% off, inside 10%.
     - serious
     - Each OpenSTA edge must match its own ngspice edge better than the crossed pair does
       (0.78 ns paired against 12.19 ns crossed at tt, and 12.18 ns at tt_eol10y), and edges too close
       to tell fail. The ngspice path is held to the committed tt library's own tables within
       1%, which a swapped edge misses by 3%. PAD slew, output levels and load checks are
       functions of their own with just-past tests.
     - test_paths.py: test_pairing_fails_on_swapped_or_indistinct_edges,
       test_spice_path_matches_the_characterised_tables, test_pad_slew_within_two_percent,
       test_output_level_before_each_edge, test_sta_load_must_equal_the_spice_load
   * - 3
     - The characteriser's bilinear lookup passed with table[j][i], and refinement passed with
       the smallest misses winning the room left (``sorted(missed)[:room]``).
     - serious
     - Tests only. The lookup is tested on a 3 by 4 table with unequal fractions and in the
       last interval of both axes. Refinement is given room for one slew and two missed
       halves, with the larger miss on either side.
     - test_characterise.py: test_bilinear_off_grid_in_both_axes_and_in_the_last_interval,
       test_refinement_with_room_for_one_point_splits_the_worst_interval
   * - 4
     - judge_ties passed with no legal state, kitcompare passed a table with no point inside
       the kit grid, max_pct was never asserted, and playback had no case near 0.1%.
     - serious
     - judge_ties fails on no state, no target or no swing. compare_table refuses a table that
       compares nothing, and check() refuses a report with such a row. The playback judgement
       is a function apart from its ngspice run.
     - test_checks.py: test_no_state_fails, test_band_edge; test_kitcompare.py:
       test_table_with_no_point_inside_fails, test_table_statistics, test_check_at_the_limit;
       test_aged.py: test_playback_wrapper_current_at_the_tolerance (0.09% and 0.11%, both
       signs)
   * - 5
     - After a failed write the library of an earlier run stayed in build/lib, where
       written_libraries() and signoff read it. test_cli.py's test of resolve asserted nothing.
     - serious
     - write() removes the old library before anything else. run_cell removes the libraries
       and kit verdicts of its corners before it starts. resolve returns what it checked.
     - test_liberty.py: test_failed_write_removes_the_old_library and three more;
       test_cli.py: test_corner_left_out_by_the_kit_comparison_leaves_no_library,
       test_failed_characterisation_leaves_no_library, test_everything_present_passes
   * - 6
     - At PAD to XRES_H_N (ENABLE_H high), slew 12.5 ns, loads 0.420 and 1.069 pF, the written
       rise_transition was 0.45% above a run at a 2.4 ps fixed step.
     - minor
     - None to the policy. The cause is the truncation error control on the output edge, and
       the step error at that point is stated in the method. It is within the policy's 1% goal.
     - ``python3 -m tarnish.steperror``, reports/step_error.md; test_steperror.py
   * - 7
     - judge_ties counted a level that is not a number as a miss of 0, and stopped with an
       IndexError on an empty printout.
     - serious
     - Both fail with the pin and state named.
     - test_checks.py: test_level_that_is_not_a_number_fails, test_empty_level_fails
   * - 8
     - A kit comparison that could not run left the verdict file of an earlier run, which
       the own checks read as a pass.
     - serious
     - The verdict file is removed before the comparison starts.
     - test_kitcompare.py: test_main_failure_removes_an_earlier_verdict; test_cli.py:
       test_kit_comparison_that_cannot_run_leaves_no_verdict
   * - 9
     - The playback reader counted its readings, so a stray current could stand in for a
       missing one, and an unreadable number stopped with a ValueError.
     - minor
     - The reader compares the sets of readings it expects and found, and names an unreadable
       number.
     - test_aged.py: test_playback_garbled_log_fails
   * - 10
     - A corner left out for its kit comparison kept the report of an earlier run in reports/.
     - minor
     - The report is written with the failing verdict and says the corner is left out.
     - test_report.py: test_fresh_report_says_when_the_corner_is_left_out; test_cli.py:
       test_corner_left_out_by_the_kit_comparison_leaves_no_library
   * - 11
     - A plan without a header stopped the write with a KeyError, and an OpenSTA read that
       timed out with a TimeoutExpired, neither naming the library.
     - minor
     - Both raise LibertyError, and the old library is gone in either case.
     - test_liberty.py: test_garbled_plan_removes_the_old_library, test_opensta_time_out_fails

Cases found while building gpiov2
---------------------------------

These came up while gpiov2's stress, output arc, checks and fault were built. Each was seen in
a run of the project's own decks or in a test, and each fix has the test or run named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The ff models give the long pfet_g5v0d10v5 bins a substrate current of about half their
       drain current (0.35 uA at 0.66 uA, |Vgs| 1.73 V, |Vds| 4.85 V, W/L 0.42/8 um), against
       3.3 pA at tt. In gpiov2's vddio5v0 stress on the ff models a bias transistor of the
       pull-up predriver reached an Age of 6e12 and the shift stage stopped on it.
     - serious
     - Both use classes stress on the tt models, from which H comes as well; the timing corner's
       process acts only through the characterisation.
     - profiles/eol10y.toml; the shift stage's stop in the ff run
       (``python3 -m tarnish.shift sky130_fd_io__top_gpiov2 vddio5v0``) and the tt run
       (build/age/sky130_fd_io__top_gpiov2.vddio5v0.md, largest Age 0.078)
   * - 2
     - PAD's capacitance was measured in the state of the first built arc's ``when``, which
       for gpiov2 turns the driver on (OE_N low), in both the characteriser and directcheck.
     - serious
     - Every pin of a pad pin's ``three_state`` is held so that the driver is off.
     - test_characterise.py: test_three_state_pad_is_held_with_its_driver_off;
       test_directcheck.py
   * - 3
     - slew_derate_from_library was applied the wrong way round in the input ramp and in the
       written transitions. Every library so far states 1.0, so no table was wrong.
     - minor
     - Table slew times derate is the time between the slew thresholds, as in Liberty.
     - test_characterise.py: test_derate_follows_liberty_table_slew_times_derate_is_the_threshold_time
   * - 4
     - Yosys mapped designs/padring.v, which holds xres4v2, with every written library, so a
       committed gpiov2 library would have failed the own checks.
     - serious
     - Each pad library maps its own small design (padring.v, gpio_path.v).
     - test_paths.py: test_map_design_takes_each_pad_its_own_design
   * - 5
     - The report's list of what is not built named xres4v2's constraints for every pad.
     - minor
     - The list is counted from the plan.
     - test_report.py: test_not_built_counts_what_the_plan_leaves_out
   * - 6
     - With the plan's 2% bound the aged pull-up check passed the NMOS-on-PMOS fault, which
       moves the delay by 0.59%, because under the profile's use the pull-up PMOS devices reach
       Ages of 6e-5 at most, not the Age near 3 of ten years of DC stress.
     - serious
     - The bound is 0.1% or 2 ps, which the measured unfaulted agreement of 0.01 ps supports,
       as the plan allows. The profile's stress is unchanged.
     - reports/pullup.md; test_pullup.py: test_verdict_edges; signoff's faults check in .ci/run
   * - 7
     - gpiov2's timed path into 2.2 pF gave rise and fall delays 0.6% apart, too close for the
       edge pairing to decide.
     - minor
     - The path's board load is a 1 pF receiver at the end of a stated 110 mm trace (14.2 pF),
       where the edges differ by 9%.
     - doc/method.rst, Own checks; ``python3 -m tarnish.paths --cell sky130_fd_io__top_gpiov2 tt tt_eol10y``
   * - 8
     - Tables driven at PAD waited for every pin's capacitance, about 500 CPU s on gpiov2,
       before the first arc deck started.
     - minor
     - PAD is measured alone first, and the other pins run beside the arc decks.
     - test_characterise.py: test_chosen_pins_keep_plan_order_and_refuse_strangers; the build
       log of ``tarnish run ... --cells sky130_fd_io__top_gpiov2``
   * - 9
     - The plan stage cannot read the kit's ff library of gpiov2, which holds
       ccsn_first_stage groups.
     - minor
     - Not fixed. The ff corners of gpiov2 are not built and stand in signoff/pending with
       the reason.
     - pending rows gpiov2:liberty:ff/present and gpiov2:liberty:ff_eol10y/present

Review of gpiov2's cost
-----------------------

This review measured one gpiov2 OUT to PAD point of 47811e2 alone on a core (0.76 ns, 15.58 pF,
side pins low) and ran CI on two cores. The first five rows are its findings. Rows 6 to 10 came
up while they were fixed. The paired runs alternate the policy of 47811e2 and today's on one
core (``python3 -m tarnish.cost paired``), and every figure of them is in reports/cost.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Most of a gpiov2 deck's load (23.1 CPU s and 739 MB on a quiet core) was ngspice copying
       every bin card of the kit's FET subcircuits into every instance.
     - serious
     - prepare cuts the kit's section to the subcircuits and bins that the netlist uses, and
       every deck but directcheck's includes the cut. Aged wrappers are made from the cut text.
       The load fell to 0.17 to 0.23 of the base and the peak memory from 739 to 306 MB.
     - test_models.py; the own checks' cut_identity (four decks, identical figures); the paired
       runs
   * - 2
     - The window ran 20 expected transitions past the crossing, so a quarter to a third of
       the time points lay after PAD had settled.
     - minor
     - The window ends 5 transitions past the crossing and the largest step is 4 times the
       old one. The output must end within 1% of its rail, so a short window fails. Time points
       fell by 17 to 25% and no figure moved by more than 0.12%.
     - test_characterise.py: test_window_of_one_point_by_hand,
       test_output_must_end_within_one_percent_of_its_rail; test_pullup.py:
       test_log_that_misses_the_rail_or_the_slew_fails; the paired runs and
       ``python3 -m tarnish.steperror ... --cost`` at three points
   * - 3
     - steperror's fine-step reference kept the pad's reltol 1e-3 and bypass, and read +0.17 to
       +0.77% at 0.76 ns and 15.58 pF against reltol 1e-4 without bypass.
     - serious
     - The reference always runs at reltol 1e-4 without bypass. Tried apart, neither reltol
       1e-3 nor bypass alone moved a figure by more than 0.02%.
     - test_steperror.py: test_fine_deck_holds_the_reference_tolerances,
       test_cost_splits_cpu_and_runs_the_fine_deck_at_the_reference_tolerances;
       ``python3 -m tarnish.steperror ... --references``
   * - 4
     - Absolute CPU figures were taken under heavy load (34.6 s a point, 50 min for CI).
     - minor
     - Costs are stated as ratios to a base alternated on the same core, with time points and
       Newton iterations, and any absolute figure names the load beside it.
     - test_cost.py; reports/cost.md
   * - 5
     - KLU gave the same figures as ngspice's default solver at the same cost.
     - minor
     - Not taken up. KLU was not run again here.
     - none
   * - 6
     - The first cut kept only the models that kit subcircuits name, and gpiov2's deck stopped
       on its metal resistors, which the netlist names directly (sky130_fd_pr__res_generic_m4).
     - serious
     - Every word of the netlist may name a top-level model.
     - test_models.py: test_instance_inside_one_bin_keeps_that_bin_and_every_param
   * - 7
     - The timed-path decks took the pad's prepared cut, which knows nothing of another netlist
       or of the core cells.
     - minor
     - Each path cuts its own file from the netlist it includes, its own includes expanded, and
       from the two core cells.
     - test_bracket_ports.py: test_path_deck_runs; test_models.py:
       test_netlist_includes_are_expanded
   * - 8
     - Spaces around ``=`` on an instance line hid its subcircuit from the cut, and a ``.lib``
       section that loads itself recursed without end.
     - minor
     - Instance words are read with ``=`` closed up, and a section loaded twice in one chain is
       refused.
     - test_models.py: test_spaces_around_the_equals_sign_still_name_the_subckt,
       test_section_that_loads_itself_is_refused
   * - 9
     - A cut that ignored the section's ``.option scale`` passed every test of the small library.
     - minor
     - A test with a scale of 1.
     - test_models.py: test_lengths_follow_the_section_scale
   * - 10
     - ``tarnish.steperror --cost`` and ``tarnish.cost`` wrote PAD's capacitance deck to one run
       folder per corner, so two points run side by side wrote over each other's deck.
     - minor
     - The run folder names the point.
     - none; seen when three points were started together

Review of the layout capacitance design
---------------------------------------

A reviewer read the plan for the extracted view against the code, the kit's magic and netgen
files and signoff, and ran one single-device deck. Rows 1 to 5 are its findings. Rows 6 to 10
came up while the extracted view was built for xres4v2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Both views of xres4v2 tt would write the same netlist, table and library paths, so one
       gate would judge the other view's tables with no error.
     - serious
     - The view is part of every path that ``tarnish.corners`` gives (netlist, tables, library,
       kit comparison). signoff's configurations name only the extracted view's paths, and the
       library header names the view.
     - test_views.py: test_two_views_of_one_corner_share_no_file,
       test_configured_paths_lie_under_the_cell_s_own_view,
       test_committed_libraries_name_the_view_that_signoff_reads; test_kitcompare.py:
       test_tables_of_another_view_fail
   * - 2
     - netgen would compare the layout's esd_nfet_g5v0d10v5 with the repaired netlist's
       nfet_g5v0d10v5 and fail on every pad with a narrow ESD device.
     - serious
     - The compare runs on the flat schematic before its repairs, and the repairs are applied to
       the annotated lines.
     - test_netlist.py: test_compare_side_keeps_the_kit_kind_and_no_tie, test_xres4v2_prepare
       (netgen's unique match of the real pad)
   * - 3
     - ngspice multiplies ad, as, pd and ps by m, so a line of m = 2 given the pair's total area
       carries twice the junction capacitance.
     - serious
     - Each line carries its width share divided by its m. Prepare stops when ad times m per net
       and kind misses the layout's.
     - test_extract.py: test_line_of_m_two_holds_the_charge_of_two_lines (ngspice),
       test_nmos_line_of_m_two_carries_half_the_fingers_areas,
       test_sums_catch_a_lost_area_and_a_lost_capacitor
   * - 4
     - PAD's max_capacitance copied from the kit (551.117 pF) lies below the extracted view's
       last index (552.03 pF), so signoff skips the last column and OpenSTA flags the kit's own
       largest board load.
     - serious
     - Built with gpiov2's extracted view (section Load on PAD of the method): max_capacitance
       is the kit's less the kit's PAD capacitance plus ours, and the writer stops when a table
       driven at PAD ends above it.
     - test_liberty.py: test_pad_max_capacitance_is_shifted_by_the_difference_of_capacitances,
       test_pad_table_last_index_within_max_capacitance; test_views.py:
       test_pad_tables_of_committed_libraries_end_within_max_capacitance
   * - 5
     - CI on two cores would pass 45 minutes: a third xres4v2 corner, extra probes, two
       extractions and compares, and aged decks whose wrappers copy every bin.
     - serious
     - One extraction per pad and run, the plain comparison on the kit's grid without
       refinement, and wrappers from the cut model text. The extracted-to-plain cost of an
       xres4v2 point (1.34 to 1.73) was measured before the sample was fixed. The probes per
       interval were not cut, because the sample kept the goal without it: CI on two cores took
       2,182 s at d7886a4.
     - reports/cost.md: the paired views run and the two-core CI time
   * - 6
     - netgen merges series resistors before it matches, so ``matching node`` names no inner
       net of a chain. On xres4v2 28 of 108 layout nets had no name, and their capacitors had
       nowhere to go.
     - serious
     - A layout chain takes the names of the schematic chain between the same two nets with the
       same kinds, widths and lengths in order. A net left without a name stops prepare.
     - test_extract.py: test_inner_net_of_a_series_chain_takes_the_schematic_name,
       test_longer_chain_named_in_order_from_either_end,
       test_series_chain_in_another_order_stays_unnamed
   * - 7
     - netgen 1.5 reports property errors on xres4v2 but names no device.
     - minor
     - Prepare takes each device kind out of both sides in turn, and accepts the errors only when
       one kind's removal clears them and each of its devices has a schematic twin of equal W
       and L on the same nets. On xres4v2 that kind is res_generic_nd (72 devices).
     - test_extract.py: test_twins_find_a_resistor_of_another_length; the prepare report of
       the CI sample
   * - 8
     - Capacitors to a port that reaches no device (VCCD, VSWITCH and other supplies of
       xres4v2) are not floating in a deck that drives the port, and dropping them would lose
       coupling to a driven rail.
     - minor
     - Only capacitors on nets that reach neither a device nor a driven port are dropped. The
       open ports are the envelope's. On xres4v2 that drops 104.5 fF, on the AMUXBUS pins.
     - test_extract.py: test_capacitor_to_an_open_port_is_dropped
   * - 9
     - After the metal jumpers are shorted, 156 of xres4v2's coupling capacitors join a net to
       itself.
     - minor
     - Such a capacitor is dropped and counted in the prepare report.
     - test_extract.py: test_capacitors_between_schematic_nets
   * - 10
     - magic ends the line of a capacitor on a floating node with ``$ **FLOATING``, which the
       first reader took for two more fields.
     - minor
     - The reader cuts a line at ``$``. A line of another length stops prepare.
     - test_extract.py: test_garbled_layout_stops

Review of gpiov2's extracted view and the load on PAD
-----------------------------------------------------

These rows came up while gpiov2 moved to the extracted view and the tables driven at PAD moved to
the kit's board loads. The runs named are those of the commits that carry the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Our deck attached the kit's index less our PAD capacitance, so with the extracted view's
       2.02 pF it would attach less than nothing at the kit's first two loads, and our table and
       the kit's were compared at equal index, not at the board load that a user keeps when the
       libraries are swapped.
     - serious
     - Our index is the kit's board load (its index less its stated 1.117 pF) plus our own PAD
       capacitance, and the deck attaches the board load. kitcompare reads the kit's table at
       equal board load. A kit index below the kit's own capacitance stops the table.
     - test_characterise.py: test_pad_point_carries_kit_index_board_load_and_our_index (both
       orders of the two capacitances), test_pad_point_kit_index_below_the_kits_own_capacitance_fails;
       test_kitcompare.py: test_pad_table_is_compared_at_equal_board_load
   * - 2
     - The writer checked that our grid holds the kit's own index, which a table on the kit's
       board loads plus our capacitance never does, so the first gpiov2 build at 8c7d3d1 stopped
       after both corners were characterised.
     - minor
     - The writer checks a table driven at PAD against the kit's board loads plus our stated
       capacitance.
     - test_liberty.py: test_pad_table_must_hold_the_kit_board_loads_plus_our_capacitance
   * - 3
     - gpiov2's layout joins PAD and PAD_A_NOESD_H with metal resistors, and the layout reader
       stopped on a metal resistor between two ports.
     - serious
     - Such a resistor is neither shorted nor compared, on both sides, and the netlist keeps the
       schematic's three. netgen then matched gpiov2 uniquely (969 devices, 519 nets).
     - test_extract.py: test_metal_resistor_between_two_ports_is_kept_apart,
       test_port_jumper_of_the_schematic; gpiov2's prepare report
   * - 4
     - PAD_A_NOESD_H kept 62 fF of layout capacitance behind milliohm resistors, a node of about
       1e-17 s. The PAD capacitance deck ran more than nine CPU minutes on its first edge and had
       covered 30 ps of 87 ns after a minute in a copy.
     - serious
     - A port on no device and not driven that such a resistor joins to a net that is passes its
       capacitors to that net. The same deck then finished both edges in under a minute.
     - test_extract.py: test_bridge_carriers_in_either_order_and_along_a_chain
   * - 5
     - The pull-up check attached 551.117 pF less the PAD capacitance of the committed tt
       library, so it read a library of one view to load a netlist of another.
     - minor
     - The check attaches the kit's largest board load, the ff library's last index less the PAD
       capacitance that the same library states (550.0002 pF).
     - test_pullup.py: test_gpiov2_setting_by_hand, test_kit_arc_without_a_pad_capacitance_fails
   * - 6
     - directcheck's points lay in the middle and last intervals, so it did not stand in at the
       lightest loads, where signoff's PAD items miss.
     - minor
     - A third point in the first interval of both axes.
     - test_directcheck.py: test_interpolation_off_grid_and_in_the_last_interval
   * - 7
     - pytest's approx allows 1e-12 absolute by default, so thirteen comparisons of figures below
       1e-9 were looser than written, and the eight of them in farads passed for any value within
       a picofarad.
     - minor
     - Those comparisons take a relative tolerance and no absolute one.
     - the tests named in the commit that changed them
   * - 8
     - magic writes the same extraction in another order from run to run, so the merged
       capacitors of two prepares differed in their last digit. With that alone, two builds of
       gpiov2 (0546d8a and 92b9d56, the same characteriser) picked different side states at
       tt_eol10y, whose delays lie within 0.003% of each other, and their rise_transition differed
       by up to 0.99% at light load (0.035% at tt).
     - minor
     - Areas and capacitors are summed with math.fsum, which does not depend on the order. The
       side-state pick among states that tie within the step error stays open, and the closing
       note of this part names it.
     - test_extract.py: test_merged_capacitors_do_not_depend_on_magic_s_order
   * - 9
     - The extracted view's cost on gpiov2 had been measured only on magic's own netlist (4 to 7
       times the plain view), and two of its points had stopped.
     - serious
     - Paired runs on the back-annotated netlist: 1.72 to 2.89 times the plain view's CPU per
       point, 4 to 5% more time points. Both points that had stopped are on the kit's grid and
       finished in both builds. CI on two cores with gpiov2's extraction, stress, pull-up check
       and fault in the extracted view took 1,973 s at 35ffa9a, and the fault moved the aged
       pull-up delay by +117.69 ps (+0.452%) against the bound of 0.1% or 2 ps.
     - reports/cost.md: the gpiov2 paired views run and the two-core CI time
   * - 10
     - signoff's PAD rows had been stated for the plain view's 0.61 pF, and its arcs run on the
       extracted libraries gave no item after 2 h 19 min: its own decks stopped with "Timestep too
       small" at the 16.7 ps edge of OUT at tt and were run again with a 40 times smaller step.
     - minor
     - The 'tool:' row says what was seen in both views. directcheck stands in with a point in the
       first interval, within 0.07% at both corners.
     - reports/sky130_fd_io__top_gpiov2.signoff.md and reports/sky130_fd_io__top_gpiov2.directcheck.md
   * - 11
     - Two passes of 4% midpoint probes left gpiov2's fall_transition 5.2% short at 23 pF,
       between columns 16.49 and 35.17 pF.
     - minor
     - Wide intervals probed at their geometric midpoint at 2%; halves probed until they pass.
     - test_characterise.py; case point steep_fall
