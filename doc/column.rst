Readout column
==============

``readout_column`` holds 64 ``readout_cell`` in 16 rows and 4 pixel columns, with the row decoder, one Hit-OR keeper per pixel column, the column mux, the dead-time bias and the gate that gives ``hit_or``. The pixel at row r and column c is instance x(4 r + c) on anode ``spad[4r+c]``. Row r is driven by ``row_sel_r`` and ``row_sel_b_r`` from the decoder, and pixel column c shares the Hit-OR bus ``hitor_c`` and the data line ``data_b_c``. The periphery sits above the array next to row 15, so the cell farthest from its keeper is in row 0.

The schematic is drawn by ``xschem/draw/readout_column.py``, which takes the transistors of the Hit-OR gate from ``xschem/draw/readout_column.devices``, and ``make`` exports it as ``build/doc/readout_column.svg``. The drawer also writes the hand-over symbol ``xschem/readout_column.sym``. The column has no layout yet.

Ports
-----

=================  =========  ==========================================================
port               direction  function
=================  =========  ==========================================================
``spad[63:0]``     inout      SPAD anode of the pixel at row r, column c, index 4 r + c
``row_addr[3:0]``  in         row address, binary
``col_sel[1:0]``   in         column select, binary
``reset``          in         clears every hit latch and monoflop, re-arms every SPAD and precharges the Hit-OR buses
``ibias_dead``     inout      dead-time bias, 1.0 uA sunk from the pin
``hit_or``         out        high while any pixel of the column holds a latched hit
``data_hit``       out        latched hit of the addressed pixel
``vdd``, ``vss``   inout      supply of 1.0 to 1.4 V
=================  =========  ==========================================================

Periphery
---------

============================  ================  ============================================================================================
instance                      cell              nets
============================  ================  ============================================================================================
``xdecoder``                  ``row_decoder``   ``row_addr[3:0]`` to ``row_sel_0`` .. ``row_sel_15`` and ``row_sel_b_0`` .. ``row_sel_b_15``
``xkeeper0`` .. ``xkeeper3``  ``hitor_keeper``  ``hitor_c``, ``reset``, ``sense_c``
``xmux``                      ``column_mux``    ``data_b_0`` .. ``data_b_3`` and ``col_sel[1:0]`` to ``data_hit``
``xbias``                     ``bias_mirror``   ``ibias_dead``, the gate line of its input diode; its own outputs are unused
``xdivider``                  ``vref_divider``  ``vref_tap`` for the four column buffers
``xcolumn_bias0`` .. ``3``    ``bias_column``   ``ibias_dead`` and ``vref_tap`` to ``vbias_dead_c`` and ``vref_dead_c`` of the 16 cells of column c
============================  ================  ============================================================================================

Each pixel column has its own bias. ``bias_column`` copies ``ibias_dead`` into its own reference diode, decoupled on ``vbias_dead_c``, and buffers the divider tap onto ``vref_dead_c`` with the decoupling at the buffer's output. The readout cell cancels its own kick on ``vbias_dead`` with Mk, so the bias line does not move when its 16 cells fire together (Bias study of the pixel column). ``vref_divider`` is three ``res_xhigh_po`` poly resistors of about 3.3 MOhm each, about 100 nA at 1.0 V, so that the tap settles within the 10 us power-up wait at ``ss_cold``. This poly resistor is a device type that the plan does not list. We use it because a MOS divider that carries 100 nA at ``ss_cold`` would carry orders of magnitude more at ``ff_hot``. The bias cells are drawn as schematics and have no layout yet.

``hit_or`` is the OR of the four ``sense`` outputs, drawn as two NOR2 and a NAND2. The NAND pfets are off with ``vdd`` across them while every bus is idle, so they are long. ``hit_or`` drives no load inside the column, and no figure times it.

========  ==============================  ================  ================
gate      inputs                          pfets W / L (um)  nfets W / L (um)
========  ==============================  ================  ================
NOR2      ``sense_0``, ``sense_1``        1 / 0.35          0.42 / 0.15
NOR2      ``sense_2``, ``sense_3``        1 / 0.35          0.42 / 0.15
NAND2     ``clear_01``, ``clear_23``      1 / 1             0.84 / 0.15
========  ==============================  ================  ================

Wire estimate
-------------

Until the column is extracted, the schematic carries the estimated wire capacitance of its long lines as capacitors to ``vss``, in a group of their own. They are schematic-only and must be removed when the benches run on the extracted column, because the extraction then gives the wires.

====================================  ======  =========================================================
net                                   value   source
====================================  ======  =========================================================
``data_b_0`` .. ``data_b_3``          60 fF   metal 2 along 16 cells, Design review of the readout column plan, finding 15
``hitor_0`` .. ``hitor_3``            60 fF   320 um of metal 2, as the keeper and precharge sizing uses
``row_sel_r``, ``row_sel_b_r``        30 fF   0.26 fF/um across four cells, rounded up to the whole row-line load in Periphery sizing, Row decoder
====================================  ======  =========================================================

The row-line value is about the whole load that the decoder sizing gives for a row line (29.3 fF and 30.6 fF), gates included, so the four cell gates are counted twice, which errs slow.

Testbenches
-----------

Both benches are drawn by ``benches/draw.py`` into ``benches/column.sch`` and ``benches/idle.sch``, and the build netlists them. Each puts the SPAD model of ``benches/spad_model.sym`` on every anode, sinks 1.0 uA from ``ibias_dead``, and saves only the nodes that it measures. Both decks select ngspice's KLU solver (``.option klu``), which signoff keeps in the decks it writes.

The ``column`` bench is one transient of 250 ns:

==========  =================================================================================
time (ns)   event
==========  =================================================================================
5           ``reset`` for 10 ns, which is the first reset after power-up
30          all 64 SPAD models fire together (the flash)
120         ``reset`` for 60 ns
200         cell 0 (row 0, column 0) fires alone, with ``row_addr`` = 1 and ``col_sel`` = 0
210         ``row_addr[0]`` falls and selects row 0, so ``data_hit`` rises
225         ``row_addr[0]`` rises and selects row 1 again, so ``data_hit`` falls
==========  =================================================================================

It prints these figures:

=========================  ==========================================================================
figure                     definition
=========================  ==========================================================================
``hitor_fall_ns``          latched hit of cell 0 at ``vdd``/2 to ``hitor_0`` at 0.1 ``vdd``, with the 15 other cells of the bus idle
``row_to_datahit_ns``      ``row_addr[0]`` at ``vdd``/2 to ``data_hit`` at ``vdd``/2, the worse of the rising and the falling ``data_hit``, 50 fF on ``data_hit``
``all_hit_dead_time_ns``   for each of the 64 cells, the flash's event pulse at 50 % to its anode falling below 0.1 ``vdd`` after the re-arm
``hitor_low_after_reset``  1 if ``hit_or`` stays above ``vdd``/2 from 5 ns after the flash until the second reset, and stays below ``vdd``/2 from 5 ns after that reset until cell 0 fires
=========================  ==========================================================================

A cell that has not re-armed when the second reset rises is printed with the time from the flash to that reset, which lies past the row's limit. Its measure fails, so the bench lists ``t_rearm`` under ``may_fail``.

The reset after the flash lasts 60 ns, longer than the 56.8 ns that the Hit-OR precharge needs at its slowest corner with 60 fF of wire on the bus (Periphery sizing, Hit-OR precharge). It does not precharge a bus that carries 16 extracted cells (their resistors shorted) and the extracted ``hitor_keeper`` at ``ss_cold`` after cell 0 has fired: there the bus is still partly discharged when ``reset`` falls, and ``sense``, and with it ``hit_or``, stays high after the reset with no hit in the column. No run recorded in this project gives a pulse that does, so the row stays open as ``kaklet:hitor_low_after_reset``. With a reset of 10 ns after the flash, ``hit_or`` was still above ``vdd``/2 20 ns after the reset at ``tt``, and ``hitor_low_after_reset`` was 0 (``signoff sim signoff/readout_column.toml column --corner tt --schematic --samples 0`` on commit 8be7fc6 with the ``column_mux`` of commit 5047cd1).

The ``idle`` bench resets the column once for 60 ns and then leaves every cell idle for 10 us, with a maximum step of 50 ns. The reset edges are breakpoints of the source, so the step stays short around them. It prints ``false_hitor``, the number of rises of ``hit_or`` through ``vdd``/2 from 5 ns after the reset to the end. ``hit_or`` is taken as low until then, so one that is still high when the window opens counts as a rise. It also prints ``hitor_min_v``, the lowest voltage of the four Hit-OR buses in the same window.

Our own tests (``tests/column.test``) run each bench's measures on drawn waveforms whose figures are known, including a cell that never re-arms, both orders of a slower rising and falling ``data_hit``, the four buses in both orders, levels just above and just below ``vdd``/2 and a Hit-OR bus just above and just below 0.1 ``vdd``, and missing nodes, which must fail. They also run each netlisted bench's sources without the column, so that a parameter the sources lack fails there and not after the set-up of a column run.

Figures
-------

The figures below come from one ``column`` run per locked corner on the schematic, ``signoff sim signoff/readout_column.toml column --corner CORNER --schematic --samples 0`` on commit 11a6076, and at ``tt`` from the mismatch run below on commit 9df442d, whose schematics and benches are the same. They include the wire estimate above, and no layout parasitics.

==============================================  ======  =======  ======  =======  ==========  ======  ==========
figure                                          tt      ss_cold  ss_hot  fs_cold  sf_hot_low  ff_hot  ff_hot_low
==============================================  ======  =======  ======  =======  ==========  ======  ==========
Hit-OR fall (ns), at most 3                     0.80    1.55     1.82    1.61     1.10        0.61    1.10
row select to DataHit (ns), at most 5           3.96    11.68    7.34    6.24     6.12        1.88    3.32
of which ``data_hit`` rising (ns)               2.70    6.77     5.67    5.04     4.16        1.88    3.32
of which ``data_hit`` falling (ns)              3.96    11.68    7.34    6.24     6.12        1.73    3.04
all-hit dead time (ns), 32.5 to 67.5            60.4    > 89.9   85.5    > 89.9   67.6        57.2    63.2
``hit_or`` low after the reset                  1       1        1       1        1           1       1
==============================================  ======  =======  ======  =======  ==========  ======  ==========

On commit 14c73f4, before the ``hitor_keeper`` with the larger sense inverter was merged (commit c48b3b0), the same runs gave a Hit-OR fall 0.06 to 0.15 ns shorter at every corner, and every other figure the same to the digits shown.

Every cell gave the same all-hit dead time to 0.01 ns at each corner. At ``ss_cold`` and ``fs_cold`` no cell re-armed within the 90 ns before the second reset, so the bench printed 89.95 ns for each. A single cell on its own ``bias_mirror`` has a dead time of 38.4 to 58.4 ns over the same corners after extraction (Readout cell, Figures), so the flash lengthens it by about 25 ns at ``ff_hot_low`` and by far more at the cold corners. This is the shared bias of Design review findings, Second review, case 4, which a per-column bias is to mend.

The five mismatch samples of the all-hit dead time run at ``tt`` and 1.0 V (``signoff sim signoff/readout_column.toml column --corner tt --schematic --samples 5`` on commit 9df442d). Now the cells differ: the shortest all-hit dead time in each sample is 84.4, 84.9, 80.7, 75.3 and 64.5 ns, and 59, 62, 51, 52 and 0 of the 64 cells had not re-armed within 90 ns. The same run gave the ``tt`` column of the table above.

The falling ``data_hit`` is the slower edge at every corner but ``ff_hot``. It is the addressed cell's read pull-up charging ``data_b`` against 16 drains and 60 fF, which the plan's review found too slow at ``ss_cold`` (Design review of the readout column plan, second round, finding 15). The read path misses 5 ns at the four corners at 1.0 V that have slow nfets or slow pfets.

On the schematic the Hit-OR fall is measured on a bus that the 60 ns reset has fully precharged. With a reset of 10 ns after the flash the bus was still partly discharged when cell 0 fired, and the run with that reset named under Testbenches gave 0.57 ns at ``tt`` in place of 0.74 ns.

Figures on the per-column bias
------------------------------

The table above predates three changes: the revised readout cell (four times wider read devices on their own copy of the hit, Mk, and a 5.05 um timing capacitor), the static CMOS column mux, and the per-column bias. On the tree of commit 5f35243, which has all three, one ``column`` run per corner (``signoff sim signoff/readout_column.toml column --schematic --samples 0 -j 7``) gave these figures, with the same wire estimate:

==============================================  ======  =======  ======  =======  ==========  ======  ==========
figure                                          tt      ss_cold  ss_hot  fs_cold  sf_hot_low  ff_hot  ff_hot_low
==============================================  ======  =======  ======  =======  ==========  ======  ==========
Hit-OR fall (ns), at most 3                     0.80    1.53     1.81    1.72     1.08        0.61    1.09
row select to DataHit (ns), at most 5           1.96    4.55     3.95    3.37     2.98        1.42    2.41
all-hit dead time (ns), 32.5 to 67.5            33.4    35.9     34.1    35.2     29.9        44.1    27.8
single cell on the pixel bench (ns)             34.3                                32.2        44.3    29.1
``hit_or`` low after the reset                  1       1        1       1        1           1       1
==============================================  ======  =======  ======  =======  ==========  ======  ==========

The single-cell row is the pixel bench of commit ad9c6f0, which takes the column's bias, on the schematic of the same tree (``signoff sim signoff/readout_column.toml pixel --corner tt,sf_hot_low,ff_hot,ff_hot_low --schematic --samples 0``). The flash now moves the dead time by 0.2 to 2.3 ns, against 25 ns or more on the shared ``bias_mirror``, and the 64 cells agree to within 1 ps at each corner. The dead times themselves are short on the schematic, because the timing node lacks the wiring of the layout: the extracted cell on the same bias gives 40.99 ns at ``ff_hot_low`` and 47.93 ns at ``tt`` (Readout cell, Dead time on the column bias). The row is judged when the column is extracted.

The sign-off run of ``.ci/run`` in a clean clone at commit ef51aab judged both rows on the schematic and gave the same worst figures, 1.81 ns of Hit-OR fall and 4.55 ns of row select to DataHit.

Every figure of this table carries the wire estimate, and the parts already built fail two of its rows without it. The case is the column's own netlist with the extracted ``readout_cell`` (its resistors shorted, which errs fast), the extracted ``row_decoder`` and ``column_mux``, no wiring between them, and the wire estimates removed, as the Wire estimate section asks. Each address bit is driven through 1 kOhm with 0.2 ns edges, and ``data_hit`` carries 50 fF. There row select to DataHit, from the ``row_addr`` pin at ``vdd``/2 to ``data_hit`` at ``vdd``/2 and worst over the 16 one-bit address steps, is over 5 ns at the five corners at 1.0 V, and the Hit-OR fall, cell 0 firing with the 15 other cells of its bus idle, is over 3 ns at ``ss_hot``, ``fs_cold`` and ``ss_cold``. Each extracted cell brings its own ``data_b`` track (Readout cell, Revision for the column) and its own ``hitor`` track, so the 16 cells of a line load it more than the 60 fF estimated for the whole line. No run of this case is recorded in the project, so no figure of it is given here. Both rows are listed as failing in ``signoff/pending``.

Weak-keeper fault
-----------------

The fault ``weak_keeper`` ties the keeper's gate to ``vdd`` (``tests/faults/weak_keeper.patch``), so that nothing holds a Hit-OR bus after the reset but the precharge stack, which is then off. We ran the ``idle`` bench on the schematic of the design and of a copy with the patch applied, ``signoff sim signoff/readout_column.toml idle --corner CORNER --schematic --samples 0``, on commit 9df442d.

==============  ======================  =====================  =======================  ======================
corner          design ``false_hitor``  design lowest bus (V)  patched ``false_hitor``  patched lowest bus (V)
==============  ======================  =====================  =======================  ======================
``ff_hot``      0                       1.399                  1                        0.754
``ff_hot_low``  0                       0.998                  1                        0.604
``sf_hot_low``  0                       0.997
``tt``          0                       1.199
==============  ======================  =====================  =======================  ======================

On commit 3ae9db1, after the parameterised SPAD model and the per-column bias cells were merged (and before the column uses those cells), the four runs with ``ff_hot`` and ``ff_hot_low`` and the ``column`` run at ``tt`` gave the same figures to the digits shown.

The locked row ``spec:no_false_hitor`` therefore passes on the design at its three corners and fails on the patched copy at ``ff_hot`` and ``ff_hot_low``, where the fault is to be caught. Without the keeper the bus falls slowly through the leakage of its 16 pull-downs until ``sense`` switches, which raises ``hit_or`` within the 10 us.

Run time and memory
-------------------

Each run below is one ``signoff sim signoff/readout_column.toml BENCH --corner CORNER --schematic --samples 0 -j 1`` unless named otherwise, timed with GNU time (``/usr/bin/time -v``) while other runs shared the 8 cores. The load average is the machine's during the run.

==============================================================  =======  ============  ==================  ===========
run                                                             commit   load average  wall time           peak memory
==============================================================  =======  ============  ==================  ===========
``column`` at ``tt`` and ``ss_cold``                            14c73f4  12 to 13      9.4 and 9.6 min     1.74 GiB
``column`` at the five other corners                            14c73f4  8 to 12       4.4 to 4.9 min      1.74 GiB
``column`` at the six corners other than ``tt``                 11a6076  3 to 8        3.6 to 4.6 min      1.74 GiB
``column`` at ``tt`` and 5 mismatch samples, ``-j 2``           9df442d  3 to 8        23.5 min for all 6  1.74 GiB
``idle`` at ``tt``, ``ff_hot``, ``ff_hot_low``, ``sf_hot_low``  9df442d  7 to 8        0.7 to 0.9 min      1.74 GiB
``idle`` with the fault at ``ff_hot``, ``ff_hot_low``           9df442d  7 to 8        0.8 min             1.74 GiB
==============================================================  =======  ============  ==================  ===========

Earlier ``idle`` runs of the same bench on commit 6c4841e, at a load average of 12 to 15, took 1.4 to 2.0 minutes.

The solvers were compared on one netlist of the column, on commit c31311c with stand-ins of ``hitor_keeper`` and ``column_mux`` in place of the cells, which were not drawn yet. The ``column`` bench took 6.7 minutes with KLU and 7.9 minutes with ngspice's default solver, at a load average of about 13 and 1.73 GiB each, so KLU saves about 15 % of the run. A ``column`` run spends about 30 s in the set-up and the rest in the transient. A plain ``ngspice -b`` of the same netlisted bench, without the ngspice settings that signoff writes (``ngbehavior=hsa``, ``ng_nomodcheck``), took 15.3 minutes with KLU and 17.3 minutes without, at 2.4 GiB, most of it in the set-up.

The benches declare ``minutes = 16`` for ``column`` and ``minutes = 4`` for ``idle``, so that a run under a full load still ends in time. ``make signoff`` passes ``-j`` to ``signoff run`` as the number of column runs that fit in the machine's memory with 3 GiB to spare, at 1.8 GiB each, and at most the number of cores. On this machine (23.5 GiB, 8 cores) that is 8. The extracted column will take more memory and time, so both must be measured again then.
