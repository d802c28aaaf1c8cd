Readout cell
============

``readout_cell`` is the readout of one SPAD pixel. It quenches the SPAD after an avalanche, holds it off for the dead time, re-arms it, and keeps a hit for reading until the next ``reset``. It has 72 transistors and one MiM capacitor, and it is drawn 25 x 20 um inside its own n-well guard ring, drawn flush with its outline so that copies can abut. ``readout_tile``, a 2 x 2 array of it, is clean in DRC and LVS in the sign-off run at commit 2a6eddd (``doc/layout.rst``). The schematic is drawn by ``xschem/draw/readout_cell.py`` from the device list ``xschem/draw/readout_cell.devices``, and ``make`` exports it as ``build/doc/readout_cell.svg``. ``bias_mirror`` feeds it ``vbias_dead`` and ``vref_dead``.

Ports
-----

=============  =========  ==========================================================
port           direction  function
=============  =========  ==========================================================
spad           inout      SPAD anode
vbias_dead     in         gate bias of the ramp sink and the comparator tail
vref_dead      in         trip reference of the monoflop, 2/3 ``vdd``
reset          in         clears both latches, holds the anode at ``vdd``, re-arms when it falls
row_sel        in         read enable
row_sel_b      in         read enable, inverted
hitor          inout      open-drain pull-down onto the column Hit-OR bus
data_b         inout      inverted hit onto the column data line while the row is selected
vdd, vss       inout      supply of 1.0 to 1.4 V
=============  =========  ==========================================================

Normal operation
----------------

In idle the native hold-down Mhd (``nfet_03v3_nvt``, gate on ``vss``, W = 0.42 um, L = 0.9 um) keeps the anode at 0 V. An avalanche lifts the anode towards the 1 V excess bias, and the skewed anode comparator (Mcp, Mcn) falls. Its output, blanked by the re-arm pulse, rises on ``det``, and the edge detector (Mln with L = 3 um as the slow inverter, and the NAND3 Ms1 to Ms6, gated by ``reset``) gives a low pulse on ``set_b``, which ends when ``det_late_b`` has fallen and Ms2 lifts ``set_b`` again. The pulse sets the hit latch and the monoflop latch (``busy``), and its width at each corner is given in Extracted figures below. The hit pulls ``hitor`` low through Mor1.

``busy`` turns on the inhibition pfet Minh through the NOR ``arm``, which lifts the anode to ``vdd``, and it releases the timing node ``ramp``. The MiM (5.05 x 5.05 um) and the device capacitance on ``ramp`` are then discharged by Mt4, a 1:1 copy of the 1.0 uA dead-time bias, through the switch Mt3. The differential comparator Mc1 to Mc7 compares ``ramp`` with ``vref_dead``. Its tail Mc6 is about four times the ramp sink and is gated by ``busy``, and Mc7 holds its output high while the tail is off. When ``ramp`` crosses ``vref_dead`` the comparator resets ``busy``, the precharge stack Mt1 and Mt2 recharges ``ramp`` to ``vdd``, and the falling edge of ``hold`` gives the re-arm pulse, whose length is set by Mo3 (L = 1.5 um). The re-arm nfet Mrea pulls the anode below 0.1 ``vdd``.

The hit stays latched until ``reset``. With ``row_sel`` high the tristate Mr1 to Mr4 drives the inverted hit onto ``data_b``, so an idle selected cell drives the line high and only nfet stacks leak. The tristate takes its input from ``hit_read``, a copy of the hit that the inverter Mr5 and Mr6 makes from ``hit_b``, so that its large gates stay off the event path.

Design choices
--------------

* ``vref_dead`` is 2/3 ``vdd``, from three matched pfets in their own wells. At ``vdd``/2 the nfet input pair has too little gate-source voltage at 1.0 V and -40 C, and its tail collapses. In the monoflop study (``doc/monoflop_study.rst``, run on the schematics of commit 932291b) that comparator trips only once the ramp is within 13 mV of ``vss`` at ss and fs, 1.0 V, -40 C, which gives dead times of up to 93.8 ns.
* On the 40-point crossing grid of the monoflop study (five processes, 1.0 and 1.4 V, -40 and 125 C, MiM low and high) every point of the extracted cell of commit 5f35243, one cell on ``bias_mirror``, trips and re-arms, with dead times from 35.8 ns (ff, 1.0 V, -40 C, MiM low) to 53.2 ns (ss, 1.0 V, -40 C, MiM high). This is ``python3 study/monoflop/run.py --extracted`` on the sign-off netlists of that tree. The study's bench ends the dead time when the anode crosses 0.1 ``vdd``, not at the end of the re-arm pulse, and its reference point at ``tt`` gives 40.9 ns against 42.49 ns on the pixel bench. The grid was not run on the column's own bias, where the poly divider adds the resistor corners. There the passive crossing at ss, 1.0 V, -40 C with resistors and MiM high failed the dead-time limit for an ordinary second event on the cell before Ms2 was lengthened, and no run shows the present cell inside, so it is listed as failing (``kaklet:crossings``).
* The comparator loads are W = 3 um, L = 1 um. The first loads (W = 1.5 um, L = 2 um) tripped early at sf, 1.0 V, -40 C, which the study found on the crossing grid (17.8 ns on the schematics of commit 932291b).
* The ramp sink is 12 um² (W = 2 um, L = 6 um) and the bias pfets in ``bias_mirror`` are 64 um² each. With the first sizes (sink 6 um², pfets 4 um²) the dead-time spread was 7.0 % sigma over mean over 40 mismatch samples, from ``signoff sim signoff/readout_column.toml pixel --corner tt --schematic`` on the schematics of commit fc8af1f. The same command on the schematics of commit 14bcf8b, with the larger mirror, gave 3.4 %.
* Every pfet that is off with ``vdd`` across it in idle has L of at least 1 um, except the two pull-ups of the set pulse, Mh1 at L = 0.65 um and Mb1 at L = 0.8 um.
* Ms2, which ends the set pulse, is a weak pfet (W = 0.42 um, L = 1 um). Within the pulse Mb1 must lift ``busy``, the most heavily loaded node of the cell with nine gates, past the threshold of the ``busy_b`` gate. Both are pfet pull-ups, so the pulse is longest at slow pfets and -40 C, where Mb1 is slowest too. In 16 mismatch samples at ``ss_cold`` and 16 at sf, 1.0 V, -40 C every sample ran its monoflop and met every pixel row, with set pulses of 10.9 to 15.9 ns and dead times of 49.7 to 59.3 ns (``signoff sim signoff/readout_column.toml pixel --corner ss_cold,sf_hot_low --at temp=-40 --samples 16`` on the tree of commit 5f35243). Ms2 has no drain-source voltage in idle, so it adds no idle current.
* While ``reset`` is high the anode is held at ``vdd``, so a SPAD cannot fire then, and it is re-armed when ``reset`` falls. The anode comparator is blanked while the re-arm pulse lasts, so a SPAD that fires during the pulse sets the latches when the pulse ends, after the timing node has been precharged. The dead time therefore ends only when that pulse has ended and the anode is below 0.1 ``vdd``.

Revision for the column
-----------------------

The review of the built cell against the column found three faults in the cell itself: a read driver too weak for the column's ``data_b``, an idle current above 1 uA at fs, 125 C, and an event just after the re-arm that was latched late. The figures of this section come from the schematic (nominal passives, one thread) and from the extracted layout of the revised cell, as each table says.

Read path
~~~~~~~~~

The read devices Mr1 to Mr4 were 0.84 um wide. With 16 cells and 60 fF of wire on ``data_b``, ``data_b`` rose 5.50 ns after ``row_sel`` at ``ss_cold``, and at fs, 125 C, 1.0 V the pfets of 15 unselected cells without a hit lifted a low ``data_b`` to 116 mV (schematic, cell of commit 7c608ac, read bench of commit cfa722a). The pfets Mr1 and Mr2 are now 3.78 um wide and the nfets Mr3 and Mr4 3.36 um. On the schematic of commit 52888ee the pfet stack then charges the line in 1.94 ns at ``ss_cold``, and the wider nfet stack holds the low level at 67 mV at fs, 125 C, 1.0 V against the larger leakage. The pfets are drawn as three fingers of 1.26 um, the width that keeps the first p row of the layout at its height.

The read gates are now four to four and a half times larger, and on ``hit`` they would slow the hit latch. They are therefore driven by ``hit_read``, a copy of the hit made from ``hit_b`` by the inverter Mr5 (pfet, W = 0.42 um, L = 1 um, off in idle) and Mr6 (nfet, W = 0.42 um, L = 0.15 um). These two devices are paid in every cell, but the event path does not see the read driver at all.

The read bench ``benches/read.sch`` holds the selected cell, the cell of the row selected before it and the other 14 cells of the column as one instance with m = 14, all on one ``data_b`` with 60 fF. It prints the delay from ``row_sel`` to ``data_b`` for both edges, the low level while the selected cell reads a hit beside 15 cells without one, and the drop of the high level while it reads no hit beside 15 cells holding one. Own rows hold both levels to 100 mV, a tenth of the 1.0 V supply, at fs and sf, 125 C, 1.0 V. The delay is judged with the rest of the read path by the column's row select to DataHit row.

On the extracted cell each copy brings its own ``data_b`` track, and the bench's line carries the 16 tracks besides the 60 fF that it adds. The extracted rise is therefore slower than the schematic one (table below), and the 60 fF assumed for the column's metal 2 is low next to the tracks of the extracted cell.

Idle current
~~~~~~~~~~~~

At fs, 125 C the idle current was 1.20 uA at 1.0 V and 1.40 uA at 1.4 V (schematic, cell of commit 7c608ac). Nearly all of it was the off current of three pfets of the event path with ``vdd`` across them, Mdp2 (W = 1.5 um, L = 0.5 um), Mh1 and Mb1 (W = 1.26 um, L = 0.5 um), about 0.3 uA each at 1.0 V. In ngspice operating points of one lvt pfet with W = 1 um, going from L = 0.5 um to L = 0.65 um cuts the off current at fs, 125 C, 1.4 V by 2.3 times and the on current at ss, -40 C, 1.0 V by 1.5 times. At L = 0.8 um the two factors are 4.0 and 2.0.

Mdp2 is now 2.52/1 um, Mh1 1.68/0.65 um and Mb1 1.68/0.8 um. The slower pull-ups are paid for elsewhere on the path. Mdp1 is 3 um wide, the set stack Ms4 to Ms6 is 2 um wide, and the slow inverter Mln has L = 3 um, which cuts its gate area on ``det`` by a quarter and shortens the set pulse. Mc8 and Mo1, both off in idle at L = 1 um, went from 0.84 to 0.42 um.

The layout folds these pfets into fingers of 0.84 to 1.26 um, and a narrow finger of the lvt pfet leaks more per um than a wide device. At fs, 125 C, 1.4 V a 0.84 um finger at L = 0.65 um leaks 156 nA per um, and a single 1.68 um device 99 nA per um (ngspice operating points). The schematic draws each device as one, so it reads low. With Mdp2 at 2/0.8 um and Mb1 at 1.68/0.65 um the first layout drew 1.11 uA there after extraction, against 0.67 uA on the schematic, and Mdp2 and Mb1 were lengthened to the sizes above.

Event after the re-arm
~~~~~~~~~~~~~~~~~~~~~~

The bench ended the dead time when the anode fell through 0.1 ``vdd``, but the re-arm pulse, which blanks the anode comparator, lasts about 3 ns longer at ``ss_cold``. An event 0.5 ns after the anode crossing set the latches late. With that end of the dead time the event took 4.30 ns to the hit at ``ss_cold``, 1.32 ns at ``tt`` and 1.53 ns at ``ff_hot_low`` (pass D below with the earlier end of the dead time, on the schematic of commit 7c608ac, ``signoff sim signoff/readout_column.toml pixel --corner ss_cold,tt,ff_hot_low --schematic --samples 0``).

The pulse must outlast the fall of the anode at every corner, and it also gives the timing node time to precharge before a new event can set ``busy``. We kept it and count the cell armed only once it can latch at full speed. The bench now ends the dead time at the later of the anode falling through 0.1 ``vdd`` and the re-arm pulse falling through ``vdd``/2, in the first event, the second event and the afterpulse alike. An event in the last nanoseconds of the pulse still avalanches and is latched as the pulse ends, inside the dead time as the bench counts it. On the schematic of commit 7c608ac this lengthens the dead time at ``ss_cold`` from 39.7 to 42.8 ns.

Pass D of the bench fires an event 0.5 ns after this end of the dead time. The hit of the first event is still latched, so pass D times the fall of ``set_b`` after the late event and adds pass A's delay from ``set_b`` to the hit. The own row ``late_event_to_hit`` holds it to 4 ns at every corner.

Kick compensation
~~~~~~~~~~~~~~~~~

When the ramp starts, Mt4 leaves triode and gives part of its channel charge back to ``vbias_dead``, and the tail source Mc6 does the same, about 6 to 9 fC per cell in all. When the 16 cells of a pixel column fire together on one line, this lifted ``vbias_dead`` by 45 to 77 mV at the trip in the bias study, and every dead time got shorter (Bias study of the pixel column, sections Kick charge and Shared bias_mirror). The cell therefore carries Mk (``nfet_01v8_lvt``, W = 2 um, L = 2 um) with its gate on ``vbias_dead`` and its drain and source both on ``busy_b``. Mk forms its channel when ``busy_b`` falls and takes about the charge that Mt4 and Mc6 release, and it gives the charge back at the trip, when they take theirs again. It draws no static current. Mk is placed at the end of the third n row, next to Mt4. With Mk and the 5.05 um MiM, ``signoff run signoff/readout_column.toml --only drc,lvs`` passed full DRC and LVS of ``readout_cell``, ``bias_mirror``, ``readout_tile``, ``row_decoder``, ``hitor_keeper`` and ``column_mux`` on the files of commit ad9c6f0, and ``make enclosure`` passed both methods.

Without the kick the ramp runs longer, and the extracted cell reached 69 to 70 ns at ``ff_hot`` against the 67.5 ns limit (Bias study of the pixel column, section Cell proposal). The timing MiM is therefore 5.05 x 5.05 um instead of 6.2 x 6.2 um.

Dead time on the column bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The MiM side was chosen with the pixel bench on the column's bias: ``bias_mirror`` took the 1.0 uA of ``ibias_dead``, ``vref_divider`` gave ``vref_tap``, and one ``bias_column`` drove ``vbias_dead`` and ``vref_dead`` of the cell under test. ``bias_column`` and ``vref_divider`` have no layout yet, so on that bench the sign-off tool judged every pixel row on the schematic only, and each row failed for the missing layout in a full sign-off run. The pixel bench is therefore back on ``bias_mirror`` alone, whose layout is extracted, until the bias cells are drawn. The figures of both benches are given below.

We chose the MiM side from the two corners with the longest and the shortest dead time. With a 5.6 um MiM the extracted cell gave 66.12 ns at ``ff_hot`` and 45.44 ns at ``ff_hot_low`` (``signoff sim signoff/readout_column.toml pixel --corner ff_hot --samples 0 -j 1`` and the same at ``ff_hot_low``, on the layout of commit df2375f and the bench described here). With the MiM of those extracted netlists set to 5.0 um, ngspice gave 57.98 and 40.78 ns on the same decks. The dead time is close to linear in the MiM area, and a side of 5.05 um puts the middle of the two corners at about 50 ns, the middle of the 32.5 to 67.5 ns limits.

On the column's bias every pixel row is met at the seven corners and at sf, 1.0 V, -40 C, on the extracted cell with the schematic bias cells (``signoff sim signoff/readout_column.toml pixel --samples 0 -j 8`` on the tree of commit 5f35243 with the pixel bench of commit ad9c6f0, which is this bench):

=======================================  ======  =======  ======  =======  ==========  ======  ==========  ==========
figure                                   tt      ss_cold  ss_hot  fs_cold  sf_hot_low  ff_hot  ff_hot_low  sf -40 C
                                                                                                           1.0 V
=======================================  ======  =======  ======  =======  ==========  ======  ==========  ==========
event to hit (ns), at most 4             1.85    3.75     2.83    2.68     2.37        1.33    1.89        3.58
dead time (ns), 32.5 to 67.5             47.93   61.26    51.72   53.19    45.93       58.41   40.99       59.22
afterpulse dead time (ns), 32.5 to 67.5  48.20   66.43    54.46   54.71    46.38       51.07   41.45       58.21
late event to hit (ns), at most 4        1.84    3.70     2.81    2.66     2.35        1.32    1.87        3.53
anode drop (mV), at most 20              0.94    0.50     2.09    0.13     16.03       6.51    9.07        2.93
idle current (uA), at most 1                                                           0.39
=======================================  ======  =======  ======  =======  ==========  ======  ==========  ==========

The three flags (reset clears the hit, an event in reset is ignored, a second event is ignored) are 1 in every run. The idle current at fs, 125 C is 0.93 uA at 1.4 V, from the run at ``fs_cold``, which takes that row's own temperature and supply.

The dead time spans 40.99 ns at ``ff_hot_low`` to 61.26 ns at ``ss_cold``. At ``ss_cold`` the afterpulse dead time of 66.43 ns is 1.1 ns inside the limit, and event to hit, 3.75 ns, is 0.25 ns inside.

On ``bias_mirror`` alone, the bench of the sign-off run, the figures are those of Extracted figures below. ``vbias_dead`` of the drawn ``bias_mirror`` lies about 9 mV above that of ``bias_column`` (Bias study of the pixel column, Cell proposal), so the dead time there is 8 to 11 % shorter than on the column's bias.

Layout
~~~~~~

The revised cell keeps the 25 x 20 um outline and its edges file. The floorplan folds Mr1 and Mr2 into three fingers, Mr3 and Mr4 into four, Mh1, Mb1, Mdp2 and Ms4 to Ms6 into two, and places Mr5 at the end of the second p row and Mr6 in the first n row. Folded, Mr3 has gate contacts on both contact levels of its row, and ``row_sel`` lands from the lower one, where the edges file has its track. The layout labels ``rearm`` for probing, because the pixel bench now reads it.

On the first extraction the longer ``rearm`` wire and the wider Mdp1 slowed the rise of the re-arm pulse so much that at ``ss_cold`` the anode stopped at 0.17 V when the pulse ended. The pull-up of the pulse is now stronger, Mo5 at W = 2.52 um (L = 1 um, off in idle) and Mo8 at W = 1 um, and the delay inverter Mo3 has L = 1.5 um instead of 2 um, which keeps the pulse near its former length at ``ss_cold``.

Ms2, at L = 1 um, lengthens the second p row, and ``busy_b``, which runs from the first row to Mk in the third, is routed before the short nets of the second row. On the tree of commit 5f35243 ``signoff run signoff/readout_column.toml --only drc,lvs,pex -j 6`` passed full DRC, LVS and extraction of ``readout_cell``, ``bias_mirror``, ``readout_tile``, ``row_decoder``, ``hitor_keeper`` and ``column_mux``, and ``make enclosure`` passed both methods on the cell and on the tile.

Extracted figures
~~~~~~~~~~~~~~~~~

The table gives the extracted cell, one ``readout_cell`` on one extracted ``bias_mirror``, from ``signoff sim signoff/readout_column.toml pixel --samples 0 -j 4`` on the tree of commit 5f35243. That command runs the seven corners and the points of the own rows at sf, 1.0 V, -40 C and at fs, 125 C. The re-arm pulse is the time ``rearm`` spends above ``vdd``/2 at the end of the first dead time.

=================================  ======  =======  ======  =======  ==========  ======  ==========  ==========  ==========  ==========
figure                             tt      ss_cold  ss_hot  fs_cold  sf_hot_low  ff_hot  ff_hot_low  sf -40 C    fs 125 C    fs 125 C
                                                                                                     1.0 V       1.0 V       1.4 V
=================================  ======  =======  ======  =======  ==========  ======  ==========  ==========  ==========  ==========
event to hit (ns)                  1.85    3.75     2.83    2.68     2.37        1.33    1.89        3.58        2.38        1.61
late event to hit (ns)             1.85    3.70     2.80    2.66     2.35        1.32    1.87        3.53        2.36        1.62
dead time (ns)                     42.49   56.18    47.37   48.04    42.66       52.25   37.76       52.13       45.64       48.16
afterpulse dead time (ns)          42.70   61.04    50.16   49.44    43.35       45.12   38.08       53.44       46.32       46.33
idle current (uA)                  0.01    0.12     0.03    0.01     0.03        0.39    0.34        0.15        0.82        0.92
set pulse (ns)                     5.05    12.10    9.33    5.93     8.76        3.43    5.42        13.07       5.74        3.69
re-arm pulse (ns)                  3.5     9.8      6.6     5.1      5.6         1.9     3.8         9.5         5.0         2.4
anode drop (mV)                    0.99    0.50     2.09    0.13     16.01       6.51    9.08        3.01        1.09        0.86
=================================  ======  =======  ======  =======  ==========  ======  ==========  ==========  ==========  ==========

The flags of the second event, the event before ``reset`` falls and the event during ``reset`` are 1 in every column. Every pixel row holds, the idle current at fs, 125 C with 8 % margin at 1.4 V. The set pulse is longest where the pfets are slow and cold, and shortest at ``ff_hot``. The sign-off run of ``.ci/run`` in a clean clone at commit 89f8355 gave the same figures for every row of the table that is a specification row, and a dead-time spread of 2.28 % sigma over mean over the 40 mismatch samples at ``tt``.

The read bench on the extracted cell gave a low level of 22.3 mV and a high level drop of 0.02 mV at fs, 125 C, 1.0 V (``signoff sim signoff/readout_column.toml read --corner fs_cold --samples 0 --at temp=125 --at vdd=1.0`` at commit 6a6962a). At commit 52888ee, with the same read path, ``data_b`` rose 4.38 ns after ``row_sel`` at ``ss_cold``, 1.84 ns at ``tt`` and 3.00 ns at ``sf_hot_low``, where the high level dropped by 5.5 mV. These rises carry the tracks of 16 extracted cells besides the bench's 60 fF.

Schematic figures of the first sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below is of the schematic at commit cfa722a, before the layout changed the sizes of Mr1, Mr2, Mdp2, Mb1, Mo3, Mo5 and Mo8. Each column comes from ``signoff sim signoff/readout_column.toml pixel --corner C --schematic --samples 0 --at vdd=V`` and the same command for ``read`` with ``--at temp=T`` added. The last two columns are ``--corner fs_cold --at temp=125 --at vdd=1.0`` and ``--at vdd=1.4``.

=================================  ======  =======  ======  =======  ==========  ======  ==========  ==========  ==========
figure                             tt      ss_cold  ss_hot  fs_cold  sf_hot_low  ff_hot  ff_hot_low  fs 125 C    fs 125 C
                                                                                                     1.0 V       1.4 V
=================================  ======  =======  ======  =======  ==========  ======  ==========  ==========  ==========
event to hit (ns)                  1.21    2.18     1.75    1.63     1.49        0.90    1.22        1.54        1.11
late event to hit (ns)             1.21    2.17     1.75    1.62     1.49        0.89    1.22        1.55        1.12
dead time (ns)                     40.5    43.3     41.0    41.8     36.3        52.9    33.1        42.3        49.7
afterpulse dead time (ns)          34.8    36.8     38.6    38.6     30.9        37.9    30.9        40.5        44.1
idle current (uA)                  0.007   0.004    0.020   0.002    0.021       0.294   0.245       0.583       0.666
set pulse (ns)                     1.61    2.69     2.95    1.73     2.64        1.27    1.87        2.03        1.42
re-arm pulse (ns)                  2.4     5.9      5.1     4.0      4.0         1.4     3.1         4.4         2.0
anode drop (mV)                    0.7     0.3      1.9     0.1      15.1        6.0     8.6         1.0         0.7
``data_b`` rise (ns)               0.88    2.14     1.48    1.02     1.47        0.50    0.71        0.62        0.49
``data_b`` fall (ns)               0.21    0.45     0.49    0.45     0.30        0.16    0.29        0.55        0.22
``data_b`` low level (mV)          0.1     0.0      1.7     0.1      0.6         21.4    27.4        62.2        41.5
``data_b`` high level drop (mV)     0.0    0.0      0.1      0.0     0.4         0.5     0.4         0.0         0.0
=================================  ======  =======  ======  =======  ==========  ======  ==========  ==========  ==========

Without the wire of the layout the schematic gives the timing node less capacitance, so its dead times are shorter than the extracted ones. The afterpulse dead time at ``sf_hot_low`` and ``ff_hot_low`` is below 32.5 ns on the schematic, as it was before the revision with the same bench (30.7 and 31.3 ns, cell of commit 7c608ac).

Figures
-------

The figures below are of the cell before the revision for the column. They come from ``signoff run signoff/readout_column.toml`` at commit 2a6eddd, run by ``.ci/run`` in a clean clone (verdict SIGNOFF OPEN, with only the column rows open). The run at commit 932291b gave the same figures to the digits shown. Every figure is from the extracted layout with R and C parasitics, one ``readout_cell`` on one ``bias_mirror``. The idle current row applies at ``ff_hot`` only.

=================================  ======  =======  ======  =======  ==========  ======  ==========
figure                             tt      ss_cold  ss_hot  fs_cold  sf_hot_low  ff_hot  ff_hot_low
=================================  ======  =======  ======  =======  ==========  ======  ==========
event to hit (ns), at most 4       1.76    3.44     2.70    2.47     2.26        1.23    1.78
dead time (ns), 32.5 to 67.5       44.5    50.3     45.5    48.7     41.0        58.4    38.4
afterpulse dead time (ns)          41.6    49.6     46.3    48.6     37.7        46.4    37.1
idle current (uA), at most 1                                                     0.70
=================================  ======  =======  ======  =======  ==========  ======  ==========

The second event halfway through the dead time, the event 20 ns before ``reset`` falls and the event while ``reset`` is high left no second avalanche, no second dead time and no hit at every corner and in all 40 mismatch samples. The dead-time spread over the 40 mismatch samples at ``tt`` is 2.67 % sigma over mean, against the stretch limit of 3.33 %. The cell is 25.0 x 20.0 um.

An afterpulse is re-armed with less than a full precharge at the fast corners, so its dead time is up to 12 ns shorter than a first event's at ``ff_hot``. It stays inside the limits at every corner.
