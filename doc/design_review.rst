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
     - not built yet for gpiov2 (pending row tarnish:loadonpad:gpiov2); xres4v2's timed path
       checks that OpenSTA's load equals the load ngspice attaches
       (test_paths.py, timed_path)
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
     - test_directcheck.py; directcheck's run in .ci/run. PAD to IN and disable arcs come with
       gpiov2.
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
       are searched once per arc. The envelope's legal expression also keeps out the state in
       which xres4v2's input buffer holds (ENABLE_H high, ENABLE_VDDIO low).
     - signoff's logic and arcs runs in .ci/run; test_envelope.py
   * - 9
     - Age from 3.3 V use was applied at the 5.5 V ff corner.
     - serious
     - Use classes with their own supplies; each aged corner names its class.
     - not built yet for ff (pending row tarnish:corner:ff_eol10y); the tt_eol10y library names
       vddio3v3
   * - 10
     - The CI sample could not be built on two cores.
     - serious
     - The CI sample is xres4v2; windows and steps follow each point; the cost is measured on two
       cores.
     - reports/cost.md (34.4 minutes for the whole of .ci/run on two cores)
   * - 11
     - signoff alone spent over 100 CPU minutes on three gpiov2 arcs.
     - serious
     - gpiov2's Liberty is not rebuilt in CI; each pad has its own configuration.
     - not built yet (gpiov2)
   * - 12
     - Saving every transistor's quantities from t = 0 needed gigabytes.
     - serious
     - Only the last whole cycle is stored; the stress report states the measured peak memory.
     - build/age/CELL.CLASS.md from the stress run (134 MiB for xres4v2)
   * - 13
     - Per-table kit errors exceed 25% for gpiov2 though the pooled median does not.
     - serious
     - kitcompare pools delays and slews per corner and reports every table's median.
     - test_kitcompare.py: test_per_table_medians_differ; reports/sky130_fd_io__top_xres4v2.tt.md

First review, minor findings
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Test or run
   * - ngspice's currents include the instance multiplier
     - W counts w, nf and m
     - test_stress.py: test_one_line_with_m4_equals_four_lines_with_m1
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
     - ss, ff and their aged corners stay in pending and none is written. ``tarnish run`` fails
       when a written library is named by no signoff configuration.
     - test_cli.py: test_unsigned_library_fails; pending rows tarnish:corner:*
   * - 4
     - Devices with standing current did not age while the pad was idle.
     - Fixed. The profile states idle states and their levels; the stress deck takes an operating
       point per idle state, and its Age rate times the state's share of the lifetime is added.
     - test_stress.py: test_device_that_conducts_only_when_idle_still_ages,
       test_end_of_life_adds_active_and_idle
