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
     - Both latches are set by an edge pulse from the anode comparator, 3.4 ns wide at ``ff_hot`` to 13.1 ns at sf, 1.0 V, -40 C on the extracted cell (Readout cell, Extracted figures). The trip comparator output is held at its idle level while its tail is off. ``reset`` clears both latches.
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
     - The locked corners are used by every run. ``sizing/keeper.tcl`` measures the pull-down's leakage and the keeper's currents at the locked corners and the crossing grid (21 points) and names the deciding corners from the numbers: in ``doc/sizing.rst``, which every sign-off run rebuilds and compares (last in the run by ``.ci/run`` on a clean clone at ba6bcb1), ``ff_hot`` leaks most and ``sf_hot_low`` leaves the least hold margin. ``tests/sizing.test`` gives the decision two sets that differ only in which corner leaks most (``keeper-leak-sf``, ``keeper-leak-ff``). ``spec:no_false_hitor`` runs at ``sf_hot_low`` besides ``ff_hot`` and ``ff_hot_low``. On the column schematic no corner gives a false Hit-OR and the lowest bus is 0.997 V at ``sf_hot_low`` (Readout column, Weak-keeper fault). The row is judged on the layout when the column is drawn.
   * - 4
     - Dead-time budget without fixed delays and MiM corners.
     - major
     - The ramp is centred so that ``ff_hot`` and ``ff_hot_low`` stay inside the limits with the fixed delays. The trip comparator has its own gated tail.
     - ``spec:dead_time`` at ``ff_hot`` and ``ff_hot_low`` in the sign-off run. The 40-point crossing grid runs the single cell on ``bias_mirror``, on the schematic (Monoflop trip study) and after extraction (Readout cell, Design choices), where all 40 points are inside the limits. On the column's own bias the passive crossing at ss, 1.0 V, -40 C with resistors and MiM high is listed as failing the dead time, and the crossing run of the column is open (``kaklet:crossings``).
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
     - The device list gives both precharge gates ``reset_b``, and the drawn cell matches that netlist in netgen (``hold-layout-lvs`` in ``tests/hitor.test``). The Hit-OR keeper study charges the bus while ``reset`` is high and leaves it to the keeper after. On the column schematic with 60 fF estimated on the bus ``spec:hitor_fall`` is at most 1.81 ns, at ``ss_hot``, but with 16 extracted cells on the bus it misses 3 ns at ``ss_hot``, ``fs_cold`` and ``ss_cold`` (Readout column, Figures on the per-column bias). The open-precharge fault waits for the column layout (``kaklet:fault_open_precharge``).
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
     - Locked row ``spec:no_false_hitor`` and the column bench's ``hitor_low_after_reset`` figure (``kaklet:hitor_low_after_reset`` until the column layout lets its row join), on the schematic (``doc/column.rst``). ``tests/column.test`` holds the idle measure to a ``hit_or`` still high after the reset (``idle-high-after-reset``).
   * - 4
     - Pixels firing together disturb the shared bias and shorten the dead time.
     - Fixed on the schematic. MOS decoupling cannot hold ``vbias_dead``, because each firing cell kicks it by 6 to 9 fC against about 95 fF of its own gates (Bias study of the pixel column). The cell cancels the kick with Mk, each pixel column has its own ``bias_column`` on the poly divider ``vref_divider``, and the column schematic takes its bias from these cells (finding 21 below).
     - The column bench's ``all_hit_dead_time_ns`` on the schematic, ``kaklet:all_hit_dead_time`` until the column layout lets its row join, and ``kaklet:bias_column_layout``.
   * - 5
     - An event just after the re-arm gets a short dead time.
     - Fixed. An afterpulse during the re-arm pulse sets the latches when the pulse ends, after the timing node has been precharged for the pulse's length.
     - Own row ``spec:afterpulse_dead_time`` at every corner.

Reviews of the built cell and of the column steps
-------------------------------------------------

The plan's design review has two more rounds: findings 14 to 18 from a review of the built ``readout_cell`` and ``bias_mirror`` against the column, and findings 19 to 23 from a review of the column steps. The numbers below are the plan's. The figures per corner are in the notes named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - failing case
     - state
     - covered by
   * - 14
     - A flash drags the shared ``vref_dead`` and stretches every dead time, and the divider needs about 250 us to settle after power-up.
     - Fixed on the schematic. Each pixel column has its own ``bias_column``, whose five-transistor buffer drives ``vref_dead`` with its decoupling at the output, fed by ``vref_divider`` (three ``res_xhigh_po``, about 100 nA). In the bias study one pixel column settles by 8 us after a 1 us ramp at every corner, and the dead time after the 10 us wait equals the settled one within 0.5 ns (Bias study, Power-up). The bias cells have no layout yet.
     - The column bench's ``all_hit_dead_time_ns`` on the schematic, ``kaklet:all_hit_dead_time`` until the column layout lets its row join. The power-up row has no bench on the column yet: ``kaklet:powerup_dead_time``.
   * - 15
     - Row select to DataHit is far over 5 ns at ``ss_cold``.
     - Met on the column schematic with 60 fF estimated on ``data_b``, 4.55 ns at ``ss_cold``, and failed by the parts already built: with the extracted cells, decoder and mux it is over 5 ns at the five corners at 1.0 V (Readout column, Figures on the per-column bias), because each extracted cell brings its own ``data_b`` track (Readout cell, Revision for the column). The read devices are four to four and a half times wider on their own copy of the hit (Readout cell, Revision for the column), the column mux is static CMOS with sense inverters, NAND2 column gates and a NAND4 (Column mux read path study), and the decoder is sized again for the heavier row lines with a 30 fF address pin (Periphery sizing, Row decoder).
     - Locked row ``spec:row_to_datahit`` on the column schematic, and ``kaklet:read_path_ss_cold``. Own rows ``spec:data_b_low`` and ``spec:data_b_high`` of the read bench at fs and sf, 125 C, 1.0 V.
   * - 16
     - Idle current is highest at fs, 125 C, where the short event-path pfets leak most.
     - Fixed. Mdp2, Mh1 and Mb1 are longer, and the rest of the event path is faster. After extraction the idle current at fs, 125 C is 0.82 uA at 1.0 V and 0.92 uA at 1.4 V (Readout cell, Extracted figures).
     - Own row ``spec:idle_current_fs_hot`` at fs, 125 C, 1.0 and 1.4 V.
   * - 17
     - Thin margins against the SPAD model.
     - Measured, not widened. The SPAD range study gives the range that the extracted cell supports in all combinations, junction capacitance 25 to 170 fF, excess bias 0.93 to 1.09 V and avalanche resistance 1.0 to 2.6 kOhm, with the binding rows and corners, and proposes Mo3 at L = 4 um or Mrea at W = 2 um for a larger junction (SPAD range study). The proposals are not applied, and event to hit at ``ss_cold`` is now 3.75 ns of 4.
     - ``study/spad/`` with ``tests/spad_study.test``; ``kaklet:spad_margin``.
   * - 18
     - An event just after the anode falls through 0.1 ``vdd`` waits for the end of the re-arm pulse and is latched late.
     - Fixed by the definition of the dead time. The cell counts as armed only once it latches at full speed, so the pixel bench ends the dead time at the later of the anode crossing and the end of the re-arm pulse. The circuit is unchanged.
     - Own row ``spec:late_event_to_hit`` (event 0.5 ns after that end) at every corner.
   * - 19
     - CI time and memory of 18 extracted column runs.
     - Open with the column layout. On the schematic one ``column`` run takes 3.6 to 4.9 minutes and 1.74 GiB, KLU saves about 15 %, and ``make signoff`` passes ``-j`` from the measured memory (Readout column, Run time and memory). CI prints its time.
     - The benches' ``minutes``; ``kaklet:readout_column``.
   * - 20
     - A buffer fed by the pA divider does not settle in 10 us.
     - Fixed on the schematic by the 100 nA poly divider of ``vref_divider``, as for finding 14.
     - As finding 14.
   * - 21
     - ``vbias_dead`` under a flash: each firing cell kicks it by 6 to 9 fC against about 95 fF of its own gates, so no decoupling holds it.
     - Fixed at the source. The cell carries Mk (nfet, W = L = 2 um, gate on ``vbias_dead``, source and drain on ``busy_b``), which takes back the channel charge that the ramp and tail sources give up, and each pixel column has its own reference diode in ``bias_column``. With the kick gone the ramp runs longer, so the timing capacitor is 5.05 um square (Readout cell, Dead time on the column bias). The pixel bench takes its bias from ``bias_mirror`` alone until the bias cells are drawn, because on the unlaid bias cells its rows are judged on the schematic only (Readout cell, Dead time on the column bias).
     - ``spec:dead_time`` and ``spec:afterpulse_dead_time`` of the pixel bench at every corner; the column bench's ``all_hit_dead_time_ns``, ``kaklet:all_hit_dead_time``.
   * - 22
     - The weak-keeper fault cannot fail while the precharge leaks more than the pull-downs.
     - Fixed. The precharge is a stack of two 4/4 um pfets that leaks at most 0.22 of the 16 pull-downs at ff, 125 C (Periphery sizing, Hit-OR precharge), and the sense inverter is skewed to see a droop early. The precharge needs 56.8 ns at its slowest corner with 60 fF of wire on the bus, so the reset pulse must last at least 60 ns. That pulse does not precharge a bus of 16 extracted cells at ``ss_cold``, and no run gives one that does (Readout column, Testbenches).
     - ``[[fault]]`` ``weak_keeper`` (keeper gate on ``vdd``), caught by ``spec:no_false_hitor`` on the column schematic at ``ff_hot`` and ``ff_hot_low`` (Readout column, Weak-keeper fault); the Hit-OR keeper study; ``kaklet:hitor_precharge_pulse`` for the 10 ns pulse.
   * - 23
     - A guard-ring gap in one cell of the column is caught by the instance count, not by the gap.
     - Open with the column layout. The four guard-ring faults already plant the gap in the master cell and match the text that names open rings, on ``readout_tile``.
     - ``kaklet:enclosure_column``.

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - issue
     - failing case
     - state
     - covered by
   * - 24
     - At sf, 1.0 V, -40 C the set pulse ended before Mb1 had set ``busy``, and the monoflop never ran.
     - Fixed. Ms2, which ends the pulse, has L = 1 um, so it lasts until ``busy`` is set.
     - Own row ``spec:dead_time_sf_cold``.
   * - 25
     - The column's wire estimates are below the tracks of the extracted cells.
     - Open: on extracted cells the read path and Hit-OR fall fail, and the 60 ns reset does not precharge the bus at ``ss_cold``.
     - ``spec:row_to_datahit``, ``spec:hitor_fall``, ``kaklet:hitor_low_after_reset``.
   * - 30
     - Two 0.15 um fingers of unequal width on one column left the wider diffusion 0.235 um past its gate, under the 0.25 um of poly.7, in the readout cell and the row decoder. Neither Magic nor signoff reports it.
     - Fixed. The row planner moves such gates 0.325 um apart.
     - ``make kit-rules``, ``stack-spread-*`` and ``stack-draw-kit-rules-*`` in ``tests/stack.test``.
