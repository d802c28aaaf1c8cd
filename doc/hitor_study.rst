Hit-OR keeper study
===================

One ``hitor_keeper`` sits at the end of each pixel column's Hit-OR bus
``hitor``, which carries the open-drain pull-downs XMor1 of the 16 readout
cells. An inverter of ``reset`` gives ``reset_b``, which turns on the precharge
stack Mprecharge_1 and Mprecharge_2 while ``reset`` is high. After the reset
the keeper Mkeeper holds the bus at ``vdd``, its gate on ``sense``, and the
sense inverter Msense_p and Msense_n turns a droop of the bus into a rising
``sense``. ``sense`` also drives one input of the OR that makes ``hit_or``.

=========  =========  =================================================
port       direction  function
=========  =========  =================================================
``hitor``  inout      the column's Hit-OR bus
``reset``  in         high precharges the bus
``sense``  out        high while the bus is low, to the keeper and the OR
``vdd``    inout      supply
``vss``    inout      ground
=========  =========  =================================================

The keeper and the precharge stack take their sizes from the size table,
where the keeper script puts them (Periphery sizing, sections Hit-OR keeper
and Hit-OR precharge). The two inverters are sized by hand:

* The reset inverter (Mreset_p 4/0.35, Mreset_n 4/0.15) drives the gates of
  the precharge stack, 32 um² of gate. Its pfet is on in idle and its nfet
  leaks into a periphery line, so neither needs a long channel.
* The sense inverter (Msense_p 2/1, Msense_n 0.42/4) is skewed towards its
  pfet, so that it switches near 0.7 ``vdd`` at ff, 125 C and sees the droop
  of a bus without its keeper early. Its pfet has ``vdd`` across it in idle
  and keeps L = 1 um. With the first choice of 1/1 and 0.42/2, in the
  schematic of commit 3895110, a run of the same study gave switching points
  of 0.58 and 0.62 ``vdd`` at ff_hot and ff_hot_low, and the bus without its
  keeper ended the 10 us at 0.854 V and 0.640 V, above them.

The study
---------

``study/hitor/hold.tcl`` simulates the cell's schematic netlist on a bus
model at the corners below. The bus carries XMor1 of the ``readout_cell``
netlist as one instance with m = 16 and its gate at 0, and 60 fF for 320 um
of metal 2, which is an estimate until the column is extracted. The bus starts
empty, ``reset`` rises at 1 ns, and the bus is then left alone for 10 us after
``reset`` falls. Each corner runs three times: the designed cell and the cell
without its keeper (gate tied to ``vdd``, nothing else changed) with a reset
pulse that covers the precharge, and the designed cell with a 10 ns pulse.
The study fails unless the designed cell keeps ``sense`` under ``vdd``/2 at
ff_hot, ff_hot_low and sf_hot_low, and ``sense`` rises through ``vdd``/2 within
10 us without the keeper at ff_hot and ff_hot_low. A third table gives the
switching point of the sense inverter at the locked corners, and a fourth
the effect of one hit: after the precharge one pull-down turns on while the
other 15 stay off, and ``sense`` carries 10 fF, an estimate for one OR input
and 20 um of wire.

Every figure below comes from one run of ``tclsh study/hitor/hold.tcl`` on
the schematics of commit cdec4d3.

Hold
----

The reset pulse is 60 ns, the precharge's slowest charge on this bus model
rounded up to whole 10 ns. It does not precharge a bus of 16 extracted cells
at ss_cold, whose tracks load the bus more than the 60 fF here (Readout
column, Testbenches). Sense rise is the time from ``reset`` falling to
``sense`` crossing ``vdd``/2.

==========  ========  ===============  ==============  ==============  =================  ===============
corner      keeper    bus at fall (V)  lowest bus (V)  bus at end (V)  highest sense (V)  sense rise (us)
==========  ========  ===============  ==============  ==============  =================  ===============
ss_cold     designed  0.944            0.941           1.000           0.025              none
ss_cold     removed   0.922            0.920           1.112           0.022              none
ff_hot      designed  1.401            1.398           1.399           0.204              none
ff_hot      removed   1.397            0.889           0.889           1.272              8.203
ff_hot_low  designed  0.992            0.990           0.999           0.123              none
ff_hot_low  removed   0.980            0.667           0.667           0.878              8.752
sf_hot_low  designed  0.975            0.971           0.998           0.075              none
sf_hot_low  removed   0.952            0.401           0.401           0.996              7.481
==========  ========  ===============  ==============  ==============  =================  ===============

With the keeper the bus ends within 2 mV of ``vdd`` at every corner. Its
lowest value after the reset is 0.971 V at sf_hot_low, just after ``reset``
falls while the precharge is still finishing. Without the
keeper ``sense`` rises 8.20 us after the reset at ff_hot and 8.75 us after it
at ff_hot_low, so the weak-keeper fault can show on the column's idle bench,
though with only 1.25 us to spare at ff_hot_low. At ss_cold nothing leaks
enough to move the bus, and the bus without its keeper ends above ``vdd``
because ``reset_b`` couples into it through the precharge stack when it
rises.

Precharge within 10 ns
----------------------

==========  ===============  ==============  =================
corner      bus at fall (V)  bus at end (V)  highest sense (V)
==========  ===============  ==============  =================
ss_cold     0.077            0.198           1.006
ff_hot      0.764            1.399           1.404
ff_hot_low  0.175            0.999           1.013
sf_hot_low  0.079            0.008           1.009
==========  ===============  ==============  =================

The precharge stack that holds its off bound takes 56.82 ns at its slowest
corner, so a 10 ns pulse leaves the bus low at ss_cold and sf_hot_low. There
the keeper never turns on, and ``sense`` and ``hit_or`` stay high until the
next reset. At ff_hot_low the precharge's own leakage lifts the bus past the
switching point later. This is the listed miss of the precharge pulse. Either
the datasheet states a reset pulse long enough for the extracted bus (see
Hold above), or the off bound of the precharge is relaxed, which weakens the
weak-keeper fault.

Sense switching point
---------------------

==========  ===  ==========  ========
corner      vdd  switch (V)  over vdd
==========  ===  ==========  ========
tt          1.2  0.688       0.57
ss_cold     1.0  0.497       0.50
ss_hot      1.0  0.622       0.62
fs_cold     1.0  0.614       0.61
sf_hot_low  1.0  0.557       0.56
ff_hot      1.4  0.963       0.69
ff_hot_low  1.0  0.697       0.70
==========  ===  ==========  ========

The switching point stays below the 90 % of ``vdd`` at which the keeper
script takes the hold current, so the keeper is on wherever its hold is
counted.

One hit
-------

The times run from the pull-down's gate at ``vdd``/2. They are not the
``hitor_fall`` figure of the column bench, which starts from the latched hit
of a drawn readout cell.

==========  ==========================  ==========================
corner      hit to bus at 0.1 vdd (ns)  hit to sense at vdd/2 (ns)
==========  ==========================  ==========================
tt          0.714                       1.096
ss_cold     1.356                       2.578
ss_hot      1.472                       2.052
fs_cold     1.470                       1.869
sf_hot_low  0.902                       1.693
ff_hot      0.511                       0.756
ff_hot_low  0.913                       1.268
==========  ==========================  ==========================

The bus falls within 1.5 ns at every locked corner against the keeper, and
``sense`` follows within 2.6 ns, slowest at ss_cold.
