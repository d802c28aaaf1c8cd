Design review findings
======================

The plan of ``readout_column`` was reviewed once before any design work, and a second time by reading the plan and the specification. This table keeps each finding with its fix and the test or run that covers it in this project. A finding whose part is not built yet is marked open, with the part that will cover it, and it has a row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Monoflop latch set by the comparator level never re-arms, or never releases.
     - blocker
     - Both latches are set by an edge pulse of about 1 ns from the anode comparator. The trip comparator output is held at its idle level while its tail is off. ``reset`` clears both latches.
     - ``spec:dead_time`` of the pixel bench, whose figure exists only if the re-arm completes, and the pixel bench's ``second_event_ignored`` figure, checked by ``checks/pixel_flags.tcl`` in ``tests/after_signoff.tcl`` after the sign-off run.
   * - 2
     - Hit latch set by the monoflop level counts a photon again after ``reset``.
     - major
     - The hit latch is set by the same edge pulse, and the pulse is gated by ``reset``.
     - The pixel bench's ``reset_clears_hit`` figure (event 20 ns before ``reset`` falls), checked by ``checks/pixel_flags.tcl`` after the sign-off run.
   * - 3
     - Corners named by the library header pair the wrong keeper and leakage.
     - major
     - Corners are defined by the measured direction of each device.
     - The locked corners are used by every run. ``sizing/keeper.tcl`` measures the pull-down's leakage and the keeper's currents at the locked corners and the crossing grid (21 points) and names the deciding corners from the numbers: in ``doc/sizing.rst``, which every sign-off run rebuilds and compares (last in the run by ``.ci/run`` on a clean clone at ba6bcb1), ``ff_hot`` leaks most and ``sf_hot_low`` leaves the least hold margin. ``tests/sizing.test`` gives the decision two sets that differ only in which corner leaks most (``keeper-leak-sf``, ``keeper-leak-ff``). ``spec:no_false_hitor`` at ``sf_hot_low`` is open with the keeper cell.
   * - 4
     - Dead-time budget without fixed delays and MiM corners.
     - major
     - The ramp is centred so that ``ff_hot`` and ``ff_hot_low`` stay inside the limits with the fixed delays. The trip comparator has its own gated tail.
     - ``spec:dead_time`` at ``ff_hot`` and ``ff_hot_low`` in the sign-off run. The monoflop study (``doc/monoflop_study.rst``) runs the cell on the 40-point crossing grid, on the schematic and after extraction, where all 40 points are inside the limits. The crossing run of the column is open.
   * - 5
     - The precharge pfet leaks into the ramp during the hold-off.
     - major
     - The precharge is a stack of two pfets with L = 1 um, both off during the hold-off.
     - ``spec:dead_time`` at ``ff_hot``.
   * - 6
     - An idle selected cell holds the data line low and leaks through its read pfet.
     - major
     - The data line carries the inverted hit, so an idle cell drives it high. The idle figure is the worse of the row selected and not selected.
     - ``spec:idle_current``, measured in both states by the pixel bench.
   * - 7
     - At 1.0 V the inhibition device lets the anode sag below the trigger level, so a second photon avalanches.
     - major
     - The inhibition pfet is sized to hold the anode within 20 mV of ``vdd`` at ``sf_hot_low`` and ``ff_hot_low``.
     - The pixel bench's ``second_event_ignored`` figure at every locked corner, ``sf_hot_low`` included.
   * - 8
     - CI time of the column benches.
     - major
     - One column run per corner, short transients, measured ``minutes``.
     - Open for the column benches. CI prints its own time at every landing (1077 s for ``.ci/run`` at commit 932291b, with the pixel bench at seven corners and 40 mismatch samples). The pixel bench declares ``minutes = 6`` from runs of about 3 minutes in that sign-off run.
   * - 9
     - Own checks that pass on missing input.
     - major
     - The enclosure check searches the whole hierarchy and needs exactly the expected number of instances. The Verilog comparison fails on a missing or short sequence.
     - ``tests/enclosure.test`` (empty layout, missing file, a count one short and one long, cells one level deeper). The Verilog comparison is open.
   * - 10
     - Hit-OR precharge gated by the active-high ``reset``.
     - minor
     - The precharge gate is driven by the inverted ``reset`` inside ``hitor_keeper``.
     - Open, with ``hitor_keeper``, ``spec:hitor_fall`` and the open-precharge fault.
   * - 11
     - Stacked divider pfets in one well do not divide evenly.
     - minor
     - Every divider pfet sits in its own well tied to its source. The pixel bench takes ``vbias_dead`` and ``vref_dead`` from ``bias_mirror``.
     - The pixel bench, built on ``bias_mirror``, in every sign-off run.
   * - 12
     - Dead-time spread at minimum-area devices.
     - minor
     - Ramp source 6 um², comparator loads 3 um² and inputs 2 um².
     - ``spec:dead_time_spread`` (stretch), 40 mismatch samples at ``tt``.
   * - 13
     - Keeper margin counted against 15 pull-downs instead of 16.
     - minor
     - The margin is required against all 16.
     - ``sizing/keeper.tcl`` holds the margin against 16 pull-downs and reports the sums of 15 and 16. ``tests/sizing.test`` puts a keeper at 9.99 and 10.01 times the 16-device leakage (``keeper-hold-below``, ``keeper-hold-above``). The 15-device sum is compared at every point with 15 pull-downs on one bus in the same operating point and must agree within 5 % (``keeper-sum-high``, ``keeper-sum-low`` for the comparison).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - failing case
     - state
     - covered by
   * - 1
     - A SPAD that fires while ``reset`` is high sets a false hit when ``reset`` falls.
     - Fixed. While ``reset`` is high the inhibition pfet holds the anode at ``vdd``, so the SPAD cannot fire. The re-arm pulse comes when ``reset`` falls, and the anode comparator output is blanked while the re-arm pulse lasts.
     - Own row ``spec:event_in_reset`` (event in the middle of an 80 ns reset, at every corner).
   * - 2
     - The pattern test cannot see swapped row address bits.
     - Not built yet. The column bench must add a pattern in which column c stores bit c of the row number and read rows 1, 2, 4 and 8 in all four columns.
     - ``kaklet:review6_address_bits`` in ``signoff/pending``.
   * - 3
     - No row fails when ``hit_or`` stays high after a reset.
     - Not built yet. The idle bench must count ``hit_or`` high at the start of its window, and the column bench must check ``hit_or`` low after each reset that follows hits.
     - ``kaklet:review6_hitor_after_reset`` in ``signoff/pending``.
   * - 4
     - Pixels firing together disturb the shared bias and shorten the dead time.
     - Not built yet at column level. ``bias_mirror`` already decouples ``vbias_dead`` and ``vref_dead`` with MOS capacitors.
     - ``kaklet:review6_shared_bias`` in ``signoff/pending``.
   * - 5
     - An event just after the re-arm gets a short dead time.
     - Fixed. An afterpulse during the re-arm pulse sets the latches when the pulse ends, after the timing node has been precharged for the pulse's length.
     - Own row ``spec:afterpulse_dead_time`` at every corner.
