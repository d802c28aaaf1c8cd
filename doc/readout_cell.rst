Readout cell
============

``readout_cell`` is the readout of one SPAD pixel. It quenches the SPAD after an avalanche, holds it off for the dead time, re-arms it, and keeps a hit for reading until the next ``reset``. It has 69 transistors and one MiM capacitor, and it is drawn 25 x 20 um inside its own n-well guard ring, drawn flush with its outline so that copies can abut. ``readout_tile``, a 2 x 2 array of it, is clean in DRC and LVS in the sign-off run at commit 2a6eddd (``doc/layout.rst``). The schematic is drawn by ``xschem/draw/readout_cell.py`` from the device list ``xschem/draw/readout_cell.devices``, and ``make`` exports it as ``build/doc/readout_cell.svg``. ``bias_mirror`` feeds it ``vbias_dead`` and ``vref_dead``.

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

In idle the native hold-down Mhd (``nfet_03v3_nvt``, gate on ``vss``, W = 0.42 um, L = 0.9 um) keeps the anode at 0 V. An avalanche lifts the anode towards the 1 V excess bias, and the skewed anode comparator (Mcp, Mcn) falls. Its output, blanked by the re-arm pulse, rises on ``det``, and the edge detector (Mln with L = 4 um as the slow inverter, and the NAND3 Ms1 to Ms6, gated by ``reset``) gives a low pulse on ``set_b``. On the extracted cell this set pulse is 2.3 ns wide at ``tt``, 4.2 ns at ``ss_cold`` and 1.8 ns at ``ff_hot`` (``set_pulse_ns`` from ``signoff sim signoff/readout_column.toml pixel --corner tt,ss_cold,ff_hot --samples 0`` at commit aa4fe0d). On the schematic at ``tt`` the bench gives 1.48 ns, and the cell simulated alone after an ideal avalanche gives 1.46 ns (``make test``, same commit). The pulse sets the hit latch and the monoflop latch (``busy``). The hit pulls ``hitor`` low through Mor1.

``busy`` turns on the inhibition pfet Minh through the NOR ``arm``, which lifts the anode to ``vdd``, and it releases the timing node ``ramp``. The MiM (6.2 x 6.2 um) and the device capacitance on ``ramp`` are then discharged by Mt4, a 1:1 copy of the 1.0 uA dead-time bias, through the switch Mt3. The differential comparator Mc1 to Mc7 compares ``ramp`` with ``vref_dead``. Its tail Mc6 is about four times the ramp sink and is gated by ``busy``, and Mc7 holds its output high while the tail is off. When ``ramp`` crosses ``vref_dead`` the comparator resets ``busy``, the precharge stack Mt1 and Mt2 recharges ``ramp`` to ``vdd``, and the falling edge of ``hold`` gives the re-arm pulse, whose length is set by Mo3 (L = 2 um). The re-arm nfet Mrea pulls the anode below 0.1 ``vdd``.

The hit stays latched until ``reset``. With ``row_sel`` high the tristate Mr1 to Mr4 drives the inverted hit onto ``data_b``, so an idle selected cell drives the line high and only nfet stacks leak.

Design choices
--------------

* ``vref_dead`` is 2/3 ``vdd``, from three matched pfets in their own wells. At ``vdd``/2 the nfet input pair has too little gate-source voltage at 1.0 V and -40 C, and its tail collapses. In the monoflop study (``doc/monoflop_study.rst``, run on the schematics of commit 932291b) that comparator trips only once the ramp is within 13 mV of ``vss`` at ss and fs, 1.0 V, -40 C, which gives dead times of up to 93.8 ns.
* Over the 40-point crossing grid the extracted cell gives dead times of 37.7 to 58.6 ns (``doc/monoflop_study.rst``, section Crossing grid after extraction).
* The comparator loads are W = 3 um, L = 1 um. The first loads (W = 1.5 um, L = 2 um) tripped early at sf, 1.0 V, -40 C, which the study found on the crossing grid (17.8 ns on the schematics of commit 932291b).
* The ramp sink is 12 um² (W = 2 um, L = 6 um) and the bias pfets in ``bias_mirror`` are 64 um² each. With the first sizes (sink 6 um², pfets 4 um²) the dead-time spread was 7.0 % sigma over mean over 40 mismatch samples, from ``signoff sim signoff/readout_column.toml pixel --corner tt --schematic`` on the schematics of commit fc8af1f. The same command on the schematics of commit 14bcf8b, with the larger mirror, gave 3.4 %.
* Every pfet that is off with ``vdd`` across it in idle has L of at least 1 um, except the three in the event path (Mdp2, Mh1, Mb1 at L = 0.5 um).
* While ``reset`` is high the anode is held at ``vdd``, so a SPAD cannot fire then, and it is re-armed when ``reset`` falls. The anode comparator is blanked while the re-arm pulse lasts, so a SPAD that fires during the pulse sets the latches when the pulse ends, after the timing node has been precharged.

Figures
-------

The figures below come from ``signoff run signoff/readout_column.toml`` at commit 2a6eddd, run by ``.ci/run`` in a clean clone (verdict SIGNOFF OPEN, with only the column rows open). The run at commit 932291b gave the same figures to the digits shown. Every figure is from the extracted layout with R and C parasitics, one ``readout_cell`` on one ``bias_mirror``. The idle current row applies at ``ff_hot`` only.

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
