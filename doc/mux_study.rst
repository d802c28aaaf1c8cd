Column mux read path study
==========================

``column_mux`` passes the selected pixel column's data line through a transmission gate onto the node ``mux``, and an inverter drives ``data_hit`` with 50 fF. A 2-to-4 decoder from ``col_sel_1`` and ``col_sel_0`` gives each gate its select and inverted select. The read path that the specification times runs from ``row_addr`` through the row decoder to the cell's read driver (Mr1 to Mr4 of ``readout_cell``), onto ``data_b`` with its 16 drains and about 60 fF of metal 2, and through the mux to ``data_hit``. The row to DataHit figure allows 5 ns at every corner. We sized the pass gates and the output inverter by ngspice runs of this path and give the whole budget below.

``col_sel`` is held through a read, so the select decoder only has to settle before one. It is drawn at the narrowest widths (0.42 um, with 0.84 um pfets in the four select drivers) and takes no part in the row select path.

Every figure below comes from ``python3 study/mux/run.py`` at commit 5047cd1 (the size sweep and the chosen sizes at every corner), except the level of ``mux`` at the stall, which comes from ``python3 study/mux/run.py --netlist`` at commit 8e1b99f (the drawn ``column_mux`` at every corner).

Testbench
---------

The read devices are copied from the ``readout_cell`` netlist and scaled in width by 1, 2 or 4. On one ``data_b`` line the old row's cell holds a hit and drives the line low, the new row's cell is idle and drives it high, and 14 unselected cells hang their read stacks on it, seven with a hit and seven without. The line carries 60 fF as one capacitor, since its few hundred ohms of metal 2 are small against the drivers. Column 0 is selected through the mux's own decoder, and the other three data lines are held at ``vdd``, ``vss`` and ``vdd``.

The row lines switch rail to rail in 0.5 ns, the old row released as the new one is selected, at 2 ns and back at 22 ns. Each half is 20 ns long so that the drawn read devices settle at ``ss_cold``, and a run whose ``data_hit`` is not within a tenth of ``vdd`` of its rail at the end of a half fails. The corners are the seven of the specification with nominal passives, and the capacitors of the bench do not follow the R and C corners.

=============  ======================================================================
figure         definition
=============  ======================================================================
data_b up      new row line at ``vdd``/2 to ``data_b`` rising through ``vdd``/2
data_b down    old row line at ``vdd``/2 to ``data_b`` falling through ``vdd``/2
to data_hit    ``data_b`` at ``vdd``/2 to ``data_hit`` at ``vdd``/2, after each of the two
path           the worse of the two sums, row line to ``data_hit``
decoder        the row decoder's worst simulated path, from its sizing report
total          decoder and path
=============  ======================================================================

The decoder share is read from the table of simulated delays in Periphery sizing, section Row decoder. It is timed there from the address to the row line at ``vdd``/2, so the total adds two figures that meet at the row line.

Sizes
-----

We swept the pass gates and the output inverter at ``ss_cold`` with the read devices at four times their drawn width, the size at which the third review simulated ``data_b`` alone. Every pass nfet of 0.42, 0.84, 1.26 and 1.68 um was tried with a pfet of 2, 3 and 4 times its width, and every output nfet of 1.68, 2.52, 3.36 and 5.04 um with a pfet of 0.25, 0.5 and 1 times its width, 144 pairs in all. Nfets are drawn at L = 0.15 um and pfets at L = 0.35 um. The chosen pair is the one of least total width (four pass gates and the output inverter) whose path lies within 2 % of the fastest.

======================  ===================  =========  ==========
pass gate Wn / Wp (um)  output Wn / Wp (um)  path (ns)  width (um)
======================  ===================  =========  ==========
0.42 / 1.68             3.36 / 0.84          4.666      12.60
0.84 / 3.36             5.04 / 1.26          4.668      23.10
0.84 / 2.52             5.04 / 1.26          4.680      19.74
0.42 / 1.26, chosen     2.52 / 0.63          4.733      9.87
======================  ===================  =========  ==========

The optimum is flat, and it lies at narrow output pfets. The reason is the pass gate at 1.0 V and -40 C. As ``data_b`` rises, ``mux`` follows it through the nfet only part of the way and stalls until ``data_b`` is high enough for the pfet to conduct. With the chosen sizes and four times the read devices, ``mux`` is at 0.255 V when ``data_b`` crosses 0.5 V at ``ss_cold``, against 0.478 V when ``data_b`` crosses 0.6 V at ``tt``. An output inverter with a low threshold turns over earlier on this edge. The falling edge passes through the pfet first and then the nfet, and its path is more than a nanosecond shorter than the rising one at ``ss_cold``.

Results
-------

The chosen sizes at every corner, with the read devices at four times their drawn width:

===========  =======  =========  ===========  ===========  ===========  ========  ========
corner       decoder  data_b up  to data_hit  data_b down  to data_hit  path      total
===========  =======  =========  ===========  ===========  ===========  ========  ========
tt           0.774    1.012      0.682        0.332        1.185        1.693     2.467
ss_cold      1.518    2.339      2.394        0.613        2.936        4.733     6.251
ss_hot       1.410    1.625      1.521        0.653        2.138        3.146     4.556
fs_cold      1.092    1.137      1.394        0.633        1.605        2.532     3.624
sf_hot_low   1.204    1.642      1.008        0.423        1.934        2.650     3.854
ff_hot       0.573    0.615      0.210        0.248        0.788        1.036     1.609
ff_hot_low   0.967    0.849      0.651        0.428        1.276        1.704     2.671
===========  =======  =========  ===========  ===========  ===========  ========  ========

All figures are in ns. The first "to data_hit" column follows ``data_b`` up, so ``data_hit`` falls, and the second follows ``data_b`` down.

The budget at ``ss_cold``, with the read devices at their drawn width and at two and four times it:

============  =======  =========  ===========  ===========  ===========  ======  ======
read devices  decoder  data_b up  to data_hit  data_b down  to data_hit  path    total
============  =======  =========  ===========  ===========  ===========  ======  ======
drawn         1.518    5.981      4.937        1.663        4.009        10.919  12.437
2 x           1.518    3.505      3.267        0.927        3.252        6.772   8.290
4 x           1.518    2.339      2.394        0.613        2.936        4.733   6.251
============  =======  =========  ===========  ===========  ===========  ======  ======

The rising ``data_b`` sets the path at every scale. At four times the drawn read devices the budget at ``ss_cold`` is 1.518 ns of decoder, 2.339 ns of ``data_b`` and 2.394 ns of mux and output, 6.251 ns against 5 ns. The row select to DataHit figure is therefore missed at ``ss_cold`` with this mux even at four times the read devices, and the other six corners are met at that size. With the drawn read devices it is missed at every corner but ``tt``, ``ff_hot`` and ``ff_hot_low``. The study bench gives a slower ``data_b`` than the third review found (2.339 ns against 1.23 ns at four times the size). It lets the old row's cell fight the new one during the 0.5 ns row edge and hangs the mux on the line, but we have not traced the whole difference. The miss is listed in ``signoff/pending``.

The drawn ``column_mux`` gives the same figures to the digits shown at every corner and scale, in ``python3 study/mux/run.py --netlist`` at commits 5047cd1 and 8e1b99f.
