Column mux read path study
==========================

``column_mux`` selects one of four pixel columns onto ``data_hit`` with static CMOS gates only. Each data line ``data_b_c`` drives a sense inverter whose output ``hit_c`` is the column's hit. A NAND2 of ``hit_c`` and the column's select gives ``gated_c``, which is low only for a hit on the selected column, and a NAND4 of the four gated lines drives ``data_hit`` with 50 fF. A 2-to-4 decoder from ``col_sel_1`` and ``col_sel_0`` gives each column its select. The read path that the specification times runs from ``row_addr`` through the row decoder to the cell's read driver (Mr1 to Mr4 of ``readout_cell``), onto ``data_b`` with its 16 drains and about 60 fF of metal 2, and through the mux to ``data_hit``. The row to DataHit figure allows 5 ns at every corner.

The mux replaces a transmission-gate mux, whose pass gate had a dead band at ``ss_cold``. There the nfet threshold (0.67 V) and the pfet threshold (0.55 V) add up to more than the 1.0 V supply, so the mux node stalled while ``data_b`` rose. No device of the new mux passes a signal, and every gate but the sense inverter's sees rail-to-rail levels.

``col_sel`` is held through a read, so the select decoder only has to settle before one. It is drawn at the narrowest widths (0.42 um, with 0.84 um pfets in the four select drivers) and takes no part in the row select path.

The figures below come from two runs of ``python3 study/mux/run.py``. The size sweep and the chosen sizes at every corner were run with the script as committed at 762b018, and the drawn ``column_mux`` was run with ``--netlist`` at e0ab9dd.

Testbench
---------

The read devices are those of the revised ``readout_cell``, Mr1 and Mr2 at 3.78 um and Mr3 and Mr4 at 3.36 um, driven by the buffered hit ``hit_read``. Their device lines are copied into the study's own list (``study/mux/read_driver.devices``) until the revised cell is merged. On one ``data_b`` line the old row's cell holds a hit and drives the line low, the new row's cell is idle and drives it high, and 14 unselected cells hang their read stacks on it, seven with a hit and seven without. The line carries 60 fF as one capacitor, since its few hundred ohms of metal 2 are small against the drivers. Column 0 is selected through the mux's own decoder, and the other three data lines are held at ``vdd``, ``vss`` and ``vdd``.

The row lines switch rail to rail in 0.5 ns, the old row released as the new one is selected, at 2 ns and back at 22 ns. Each half is 20 ns long, and a run whose ``data_hit`` is not within a tenth of ``vdd`` of its rail at the end of a half fails. The corners are the seven of the specification with nominal passives, and the capacitors of the bench do not follow the R and C corners.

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

The slow edge is ``data_b`` rising, which the idle cell's pfets drive. At ``ss_cold`` the line takes about 1 ns to climb from 0.5 V to 0.7 V, and the sense inverter's nfet does not conduct much below its threshold, so the sense inverter is skewed with a wide nfet and a narrow pfet. On this edge ``hit_c`` falls, ``gated_c`` rises through one NAND2 pfet and ``data_hit`` falls through the four nfets of the NAND4. ``hit_c`` drives the upper nfet of the NAND2, next to its output, because it arrives after the select.

We swept the sense inverter, the column NAND2 and the NAND4 at ``ss_cold`` with the read devices as drawn in the revised cell. Every sense nfet of 2.52, 3.36 and 5.04 um was tried with a pfet of 0.42 and 0.84 um, every NAND2 nfet of 0.42 and 0.84 um with a pfet of 1.68 and 2.52 um, and every NAND4 nfet of 5.04 and 6.72 um with a pfet of 0.84 and 1.68 um, 96 sets in all. Nfets are drawn at L = 0.15 um and pfets at L = 0.35 um. The chosen set is the one of least total width (four sense inverters, four NAND2 and the NAND4) whose path lies within 2 % of the fastest.

======================  ============  ============  =========  ==========
sense Wn / Wp (um)      NAND2 Wn/Wp   NAND4 Wn/Wp   path (ns)  width (um)
======================  ============  ============  =========  ==========
5.04 / 0.84             0.84 / 2.52   6.72 / 1.68   3.663      84.00
5.04 / 0.84             0.42 / 2.52   6.72 / 1.68   3.680
5.04 / 0.84             0.42 / 2.52   5.04 / 1.68   3.685
5.04 / 0.84, chosen     0.42 / 1.68   5.04 / 1.68   3.735      67.20
======================  ============  ============  =========  ==========

The fastest set lies at the widest sense nfet, NAND2 pfet and NAND4 nfet of the grid, but the gain has flattened. A first sweep of 144 sets on a narrower grid (sense nfets up to 3.36 um, NAND2 pfets up to 1.68 um), run before 762b018 widened the grid, found 3.793 ns at best with 60.48 um of width, so the widest set of the present grid gains 0.13 ns for 39 % more width. Wider sense nfets also load ``data_b``, which is the larger part of the path.

Results
-------

The chosen sizes at every corner, with the read devices of the revised cell:

===========  =======  =========  ===========  ===========  ===========  ========  ========
corner       decoder  data_b up  to data_hit  data_b down  to data_hit  path      total
===========  =======  =========  ===========  ===========  ===========  ========  ========
tt           0.774    0.921      0.414        0.336        1.117        1.453     2.227
ss_cold      1.518    2.149      1.587        0.624        2.701        3.735     5.253
ss_hot       1.410    1.475      1.025        0.659        2.295        2.954     4.364
fs_cold      1.092    1.042      1.101        0.636        2.029        2.665     3.757
sf_hot_low   1.204    1.497      0.564        0.431        1.693        2.124     3.328
ff_hot       0.573    0.570      0.146        0.253        0.774        1.027     1.600
ff_hot_low   0.967    0.785      0.531        0.436        1.299        1.735     2.702
===========  =======  =========  ===========  ===========  ===========  ========  ========

All figures are in ns. The first "to data_hit" column follows ``data_b`` up, so ``data_hit`` falls, and the second follows ``data_b`` down. The rising ``data_b`` sets the path at every corner.

The budget at ``ss_cold`` is 1.518 ns of decoder, 2.149 ns of ``data_b`` and 1.587 ns of mux, 5.253 ns against 5 ns. The row select to DataHit figure is therefore still missed at ``ss_cold``, by 0.25 ns, and the other six corners are met. The transmission-gate mux gave 6.251 ns there with read devices of about the same size (Column mux read path study at commit 2382ece). The miss is listed in ``signoff/pending``.

The drawn ``column_mux`` gives the same figures to the digits shown at every corner, and within 1 ps at the larger read devices below, in ``python3 study/mux/run.py --netlist`` at commit e0ab9dd.

Closing the gap
---------------

The mux alone does not close the gap at ``ss_cold``, so we looked at the other three parts of the path.

The cell's read devices set the ``data_b`` rise. With Mr1 to Mr4 scaled in width, the chosen mux gives at ``ss_cold``:

============  =======  =========  ===========  ===========  ===========  ======  ======
read devices  decoder  data_b up  to data_hit  data_b down  to data_hit  path    total
============  =======  =========  ===========  ===========  ===========  ======  ======
revised       1.518    2.149      1.587        0.624        2.701        3.735   5.253
1.5 x         1.518    1.823      1.436        0.520        2.621        3.258   4.776
2 x           1.518    1.648      1.356        0.465        2.577        3.042   4.560
============  =======  =========  ===========  ===========  ===========  ======  ======

The table scales all four devices, although only the pfets Mr1 and Mr2 drive the slow edge. We propose the read devices at 1.5 times their revised width (Mr1 and Mr2 at 5.67 um, Mr3 and Mr4 at 5.04 um) for the cell's owner to weigh, and this note changes no cell file. The decoder column of this table still holds the decoder sized for the present cell. Mr2 and Mr3 are the loads of ``row_sel_b`` and ``row_sel``, so wider read devices also slow the decoder, as the next paragraph shows.

The row decoder is sized by ``sizing/decoder.tcl`` for the fastest decoder whose address pin loads at most 20 fF, and its share of 2 ns only bounds the result. We left the script as it is and sized the decoder again for other pin limits with ``tclsh study/mux/decoder_share.tcl``, which lifts the share and reports every decoder. The present cell was run at e0ab9dd, with the script as committed later at 0174424 but for the place of its checks of the pin limits, and the revised cell at 0174424. The revised cell's row loads were read from its netlist and layout as built on the cell branch, with the options ``-netlist`` and ``-layout``, and that branch may still change them.

=======  ==========  =======  ========  ==========  ==============  ==============
cell     pin limit   fan-out  pin (fF)  width (um)  predicted (ns)  simulated (ns)
=======  ==========  =======  ========  ==========  ==============  ==============
present  20 fF       2.75     18.8      1125        1.899           1.518
present  30 fF       2.5      27.1      1337        1.758           1.399
present  40 fF       2.5      27.1      1337        1.758           1.399
revised  20 fF       3        16.1      1265        2.041           1.616
revised  30 fF       2.75     22.6      1472        1.899           1.496
=======  ==========  =======  ========  ==========  ==============  ==============

The width is the total device width of the decoder. Both delays are those of ``ss_cold``, the slowest corner in every run, predicted by the script's hand model and simulated as a transistor netlist. With the present cell, a limit of 30 fF saves 0.119 ns at 44 % more pin load and 19 % more device width, and a limit of 40 fF chooses the same decoder. The decoder alone therefore cannot give the 0.25 ns. The revised cell's read devices load the row lines more, and its decoder at 20 fF takes 1.616 ns at ``ss_cold``, 0.098 ns more than the share used in the tables above. Its predicted delay of 2.041 ns also lies over the 2 ns share, so ``sizing/decoder.tcl`` as it stands will stop on the revised cell until the share or the pin limit changes.

With the revised cell, the decoder at 20 fF and the chosen mux, the total at ``ss_cold`` comes to 1.616 + 3.735 = 5.351 ns. By the sums of this note, a pin limit of 30 fF (1.496 ns) together with read devices at 1.5 times their width (3.258 ns) would give 4.754 ns. We have not run that combination, because wider read devices load the row lines again and the decoder would have to be sized for them.

The ``data_b`` wire estimate stays at 60 fF, and we did not vary it. It is the largest single load on the slow edge, so the budget should be run again once the column is extracted. The tracks of the extracted cells alone already load ``data_b`` more than the estimate, and with them the row fails at the five corners at 1.0 V (Readout column, Figures on the per-column bias).
