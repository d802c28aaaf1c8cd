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
     - Both latches are set by an edge pulse from the anode comparator, 1.8 ns wide at ``ff_hot`` to 4.2 ns at ``ss_cold`` on the extracted cell (``set_pulse_ns`` from ``signoff sim signoff/readout_column.toml pixel --corner tt,ss_cold,ff_hot --samples 0`` at commit aa4fe0d). The trip comparator output is held at its idle level while its tail is off. ``reset`` clears both latches.
     - ``spec:dead_time`` of the pixel bench, whose figure exists only if the re-arm completes, and own rows ``spec:second_event_ignored`` at every corner and ``spec:second_event_ignored_mismatch`` in 40 mismatch samples at ``tt``.
   * - 2
     - Hit latch set by the monoflop level counts a photon again after ``reset``.
     - major
     - The hit latch is set by the same edge pulse, and the pulse is gated by ``reset``.
     - Own rows ``spec:reset_clears_hit`` (event 20 ns before ``reset`` falls) at every corner and ``spec:reset_clears_hit_mismatch`` in 40 mismatch samples at ``tt``.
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
     - The inhibition pfet is sized to hold the anode within 20 mV of ``vdd`` against the hold-down at every corner.
     - Own rows ``spec:anode_hold`` (anode below ``vdd`` from halfway through the dead time to the fall of ``busy``, at most 20 mV) and ``spec:second_event_ignored`` at every locked corner. After extraction the drop is at most 16.0 mV, at ``sf_hot_low`` (``make signoff`` on the tree of commit 16f939d). On the schematic (``signoff sim signoff/readout_column.toml pixel --schematic`` at each corner, same bench) it is 15.1 mV at ``sf_hot_low`` and 8.6 mV at ``ff_hot_low``. The row's window leaves out the first nanosecond after the pfet turns on, when at 1.0 V the anode dips up to 73 mV below ``vdd`` (``ff_hot_low``), still 27 mV above the model's 0.9 V trigger level. No bench fires an event in that nanosecond, and ``kaklet:anode_handover_dip`` keeps it open.
   * - 8
     - CI time of the column benches.
     - major
     - One column run per corner, short transients, measured ``minutes``.
     - Open for the extracted column. CI prints its own time at every landing (1077 s for ``.ci/run`` at commit 932291b, with the pixel bench at seven corners and 40 mismatch samples). The pixel bench declares ``minutes = 6`` from runs of about 3 minutes in that sign-off run. On the column schematic one ``column`` run of 250 ns took 3.6 to 9.6 minutes and 1.74 GiB, and one ``idle`` run 0.7 to 2.0 minutes, depending on the load that other runs put on the machine. The column benches declare ``minutes = 16`` and ``4``, and ``make signoff`` limits the parallel runs by memory (``doc/column.rst``, Run time and memory).
   * - 9
     - Own checks that pass on missing input.
     - major
     - The enclosure check searches the whole hierarchy, needs exactly the expected number of instances, and searches each instance from outside its outline inward for a device, so that an inner tap strip cannot hide a cut. The Verilog comparison, not built yet, is to fail on a missing or short sequence.
     - ``tests/enclosure.test``: empty layout, missing, garbled, truncated and empty files, a count one short and one long, cells one level deeper, a cell with no device (``enclosure-9.8``), and both methods on cut copies of the built ``readout_cell`` (``enclosure-8.*``: each side cut above and below the inner strip, each corner removed, the north tap removed, tap pieces meeting at a corner, a device outside the ring, a 4 x 2 array with a north cut, a closed ring outside the outline, and a cut cell two levels down and rotated). Both methods apply one rule, written in the layout note, and agree on an n-tap without its implant, an n+ diffusion in the ring n-well, an array reference with skewed lattice vectors and a magnified cell (``enclosure-8.*`` and ``enclosure-10.*``). The cuts below and above the inner strip run in every sign-off run as four faults, each gap under each method on its own (``guard_ring_gap_magic``, ``guard_ring_gap_klayout``, ``guard_ring_gap_upper_magic``, ``guard_ring_gap_upper_klayout``), caught by the text that names open rings, which a wrong count does not print (``enclosure-11.*``). ``tests/monoflop_study.test`` fails unless the study's known number of tests ran with none skipped. The Verilog comparison is open (``kaklet:pattern_compare``).
   * - 10
     - Hit-OR precharge gated by the active-high ``reset``.
     - minor
     - The precharge stack of ``hitor_keeper`` (Mprecharge_1 and Mprecharge_2) is gated by ``reset_b`` from the cell's own reset inverter.
     - The device list gives both precharge gates ``reset_b``, and the drawn cell matches that netlist in netgen (``hold-layout-lvs`` in ``tests/hitor.test``). The Hit-OR keeper study charges the bus while ``reset`` is high and leaves it to the keeper after. ``spec:hitor_fall`` and the open-precharge fault are open with the column (``kaklet:column_bench``, ``kaklet:fault_open_precharge``).
   * - 11
     - Stacked divider pfets in one well do not divide evenly.
     - minor
     - Every divider pfet sits in its own well tied to its source. The pixel bench takes ``vbias_dead`` and ``vref_dead`` from ``bias_mirror``.
     - The pixel bench, built on ``bias_mirror``, in every sign-off run.
   * - 12
     - Dead-time spread at minimum-area devices.
     - minor
     - Ramp source 12 um² (W = 2 um, L = 6 um), comparator loads 3 um² and inputs 2 um².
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
     - Fixed in the benches. The idle bench counts a ``hit_or`` that is still high when its window opens as a rise, and the column bench checks ``hit_or`` high under the all-hit flash and low after the reset that follows it. The column is a schematic so far.
     - Locked row ``spec:no_false_hitor`` and own row ``spec:hitor_low_after_reset``, on the schematic (``doc/column.rst``). ``tests/column.test`` holds the idle measure to a ``hit_or`` still high after the reset (``idle-high-after-reset``).
   * - 4
     - Pixels firing together disturb the shared bias and shorten the dead time.
     - Open. The bias study of the pixel column shows that MOS decoupling cannot hold ``vbias_dead``, because each firing cell kicks it by 6 to 9 fC against about 95 fF of its own gates. Each pixel column gets ``bias_column`` (its own reference diode and a buffer of ``vref_dead``) on the poly divider ``vref_divider``, drawn as schematics, and the study proposes a compensating device Mk in ``readout_cell`` and a shorter ramp (bias study, sections Chosen design and Cell proposal).
     - ``kaklet:review6_shared_bias``, ``kaklet:bias_column_layout``, ``kaklet:bias_kick_cell`` and ``kaklet:pixel_bench_bias`` in ``signoff/pending``.
   * - 5
     - An event just after the re-arm gets a short dead time.
     - Fixed. An afterpulse during the re-arm pulse sets the latches when the pulse ends, after the timing node has been precharged for the pulse's length.
     - Own row ``spec:afterpulse_dead_time`` at every corner.

Review of the built cell against the column
-------------------------------------------

Three cases of this review changed the cell. The note on the readout cell gives their figures per corner in its section Revision for the column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - failing case
     - state
     - covered by
   * - 2
     - The read driver charges ``data_b`` too slowly for row select to DataHit, and widening only its pfets lifts the low level through 15 leaking cells.
     - Fixed on the schematic. All four read devices are 3.36 um wide and hang on their own copy of the hit, off the event path.
     - Own rows ``spec:data_b_low`` and ``spec:data_b_high`` of the read bench at fs and sf, 125 C, 1.0 V. ``spec:row_to_datahit`` waits for the column bench.
   * - 3
     - The idle current is highest at fs, 125 C, where the short event-path pfets leak most.
     - Fixed on the schematic. Mdp2, Mh1 and Mb1 are longer, and the rest of the event path is faster.
     - Own row ``spec:idle_current_fs_hot`` at fs, 125 C, 1.0 and 1.4 V.
   * - 5
     - An event just after the anode falls through 0.1 ``vdd`` waits for the end of the re-arm pulse and is latched late.
     - The cell counts as armed only once it latches at full speed. The pixel bench ends the dead time when the re-arm pulse, which blanks the anode comparator, has ended as well, and the circuit is unchanged.
     - Own row ``spec:late_event_to_hit`` at every corner.
