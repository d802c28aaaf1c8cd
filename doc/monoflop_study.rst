Monoflop trip study
===================

The monoflop of ``readout_cell`` sets the dead time. The edge pulse sets the
busy latch, the switch Mt3 connects the timing MiM (XCcap on node ``ramp``) to
the 1.0 uA sink Mt4, and the ramp falls from ``vdd`` until the comparator Mc1
to Mc7 sees it cross ``vref_dead``. The inverters Mc8 to Mc11 then reset the
latch and the re-arm pulse pulls the anode down. ``bias_mirror`` divides
``vdd`` with three matched pfets, each in its own well, so ``vref_dead`` sits
at 2/3 ``vdd``. The dead time is therefore the ramp C (vdd - vref_dead) / I
plus three fixed delays: event to precharge release, comparator, and re-arm.

We compared this trip with a plain inverter trip and with the plan's first
reference at ``vdd``/2 over the 40 crossing points of the specification (tt,
ss, ff, sf and fs, 1.0 and 1.4 V, -40 and 125 C, MiM low and high), and we
record here which trip we keep.

Variants
--------

===  ===============================  ==========================================  ========
 #   trip                             change from the schematic                   MiM W
===  ===============================  ==========================================  ========
1    differential at 2/3 vdd          none, as drawn                              6.400 um
1b   differential at 2/3 vdd          loads Mc3 and Mc4 at W = 3 um, L = 1 um     6.350 um
2    inverter on ``ramp``             Mc1 to Mc9 replaced by one inverter         5.110 um
3    differential at vdd/2            divider of two pfets in ``bias_mirror``     4.925 um
===  ===============================  ==========================================  ========

The inverter of variant 2 has a pfet of W = 0.84 um, L = 1 um and an nfet of
W = 0.42 um, L = 1 um, which puts its threshold at 0.596 V at tt, 1.2 V, 27 C.
Its output is high once the ramp is low, which is the polarity of ``trip``, so
it drives ``trip`` directly and Mc8 and Mc9 go with the comparator. Mc10, Mc11
and the latch are unchanged. Variant 1b was not planned. We added it once the
grid showed that the loads of the drawn comparator cause its misses (see
below). Both loads keep a gate area of 3 um², as the matching rule asks.

Every variant other than the drawn one was re-centred by a secant search on the
side of the square MiM (0.005 um grid) until tt, 1.2 V, 27 C with the nominal
MiM gave the 43.9 ns of variant 1 within 0.1 ns.

=======  =================================================================
variant  search steps, MiM side and dead time
=======  =================================================================
1b       6.400 um 44.47 ns, 6.600 um 46.60 ns, 6.350 um 43.95 ns
2        5.200 um 45.07 ns, 5.600 um 50.31 ns, 5.110 um 43.95 ns
3        5.200 um 47.25 ns, 5.600 um 52.43 ns, 4.940 um 44.13 ns,
         4.925 um 43.96 ns
=======  =================================================================

Testbench
---------

The netlists are the xschem netlists of ``readout_cell`` and ``bias_mirror``.
``study/monoflop/netlist.py`` derives the variants from them by editing
instance cards, and fails if an instance it edits is missing or repeated. We
ran the study on the schematics of commit 14bcf8b, where the timing path is
drawn as follows.

==============  ========  ==============
cell            device    W / L (um)
==============  ========  ==============
readout_cell    XCcap     6.4 / 6.4
readout_cell    Mt4       2 / 6
readout_cell    Mc1, Mc2  2 / 1
readout_cell    Mc3, Mc4  1.5 / 2
readout_cell    Mc6       2 / 1.5
bias_mirror     Mpd, Mpm  8 / 8
bias_mirror     Mnr       2 / 6
==============  ========  ==============

``bias_mirror`` sinks 1.0 uA and supplies both ``vbias_dead`` and
``vref_dead`` to the one cell of the bench. The anode carries the bench SPAD
model of the datasheet (150 fF, 1.0 V excess bias, 2 kOhm, 20 uA latching
current). ``reset`` is pulsed from 10 to 30 ns, a 1 ns event starts at 50 ns,
and the transient runs to 600 ns with steps of at most 0.1 ns. The dead time is
the event at 50 % to the anode falling below 0.1 ``vdd``. A point whose anode is
not re-armed by 600 ns while busy is still high would be reported as ``no
trip``, and any failed run or unreadable measure is reported as a failure,
never as a number. The process corners are built from the kit's ``continuous``
parameter files with the MiM parameter file swapped for the low and high
corners and the resistors nominal.

Results
-------

Every one of the 160 grid runs tripped and re-armed. The limits are 32.5 and
67.5 ns, a spread of 2.08:1.

=======  =======  ==================================  ===================================  =======  =======
variant  tt (ns)  least (ns)                          greatest (ns)                        max/min  outside
=======  =======  ==================================  ===================================  =======  =======
1        43.9     22.9 at sf, 1.0 V, -40 C, low       60.1 at fs, 1.4 V, 125 C, high       2.62     2
1b       43.9     33.7 at ff, 1.0 V, -40 C, low       59.6 at fs, 1.4 V, 125 C, high       1.77     0
2        44.0     32.4 at ff, 1.0 V, 125 C, low       61.3 at sf, 1.4 V, -40 C, high       1.89     1
3        44.0     37.4 at sf, 1.0 V, 125 C, low       104.0 at ss, 1.0 V, -40 C, high      2.78     5
=======  =======  ==================================  ===================================  =======  =======

The dead times of the differential trip, in ns:

=======  =====  ======  =========  =========  =========  =========
process  vdd    temp    1, low     1, high    1b, low    1b, high
=======  =====  ======  =========  =========  =========  =========
tt       1.0    -40     37.1       45.4       36.1       44.3
tt       1.0    125     38.0       45.8       37.9       45.7
tt       1.4    -40     43.3       54.7       42.4       53.7
tt       1.4    125     45.7       56.8       45.0       56.1
ss       1.0    -40     41.7       50.2       40.9       49.3
ss       1.0    125     40.7       48.6       39.8       47.7
ss       1.4    -40     45.7       57.1       43.2       54.6
ss       1.4    125     46.0       57.1       45.3       56.3
ff       1.0    -40     34.7       42.9       33.7       41.8
ff       1.0    125     36.6       44.4       35.9       43.8
ff       1.4    -40     43.2       54.5       42.3       53.5
ff       1.4    125     46.1       57.2       45.4       56.6
sf       1.0    -40     22.9       23.6       35.5       43.7
sf       1.0    125     34.2       42.0       34.5       42.4
sf       1.4    -40     41.2       52.4       40.4       51.6
sf       1.4    125     43.8       54.9       43.1       54.2
fs       1.0    -40     42.5       50.8       40.9       49.2
fs       1.0    125     42.9       50.8       42.1       50.1
fs       1.4    -40     46.4       57.8       45.4       56.7
fs       1.4    125     48.8       60.1       48.2       59.6
=======  =====  ======  =========  =========  =========  =========

**Drawn comparator.** Variant 1 misses at sf, 1.0 V, -40 C with both MiM
corners (22.9 and 23.6 ns, against 34.2 ns and more everywhere else). At all
other points ``trip_b`` falls when the ramp is 74 to 116 mV below
``vref_dead``, which reflects the comparator's own delay. At these two points
it falls 59 and 110 mV above ``vref_dead``, so the comparator decides well
before the ramp reaches its reference, and the dead time hardly depends on the
MiM. Variant 1b changes only the loads, and there the two points come to 35.5
and 43.7 ns with the ramp 101 and 85 mV below ``vref_dead`` at the trip, like
every other point. We read this as the slow pfet diode Mc3 (W = 1.5 um,
L = 2 um) failing to carry the pair's current at 1.0 V and -40 C, which takes
the input pair out of saturation and moves its balance point.

**Inverter.** Variant 2 spans 1.89:1 with one point at 32.4 ns. Its threshold
follows the balance of its own nfet and pfet, from 0.402 V (0.40 ``vdd``) at
sf, 1.0 V, -40 C to 0.788 V (0.56 ``vdd``) at fs, 1.4 V, 125 C, and the ramp
level at which ``trip_b`` falls moves over 356 mV across the grid. Skewed
processes shift it the most, because sf and fs move the nfet and the pfet in
opposite directions. The plan quoted 2.5:1 for a plain inverter trip. This
study does not reproduce that figure, and we do not know the set-up it came
from.

**Reference at vdd/2.** Variant 3 spans 2.78:1 with five points outside, all
at 1.0 V and -40 C: 71.2 ns at tt with the MiM high, 97.1 and 104.0 ns at ss,
92.3 and 98.7 ns at fs. At ss and fs the ramp is within 6 mV of ``vss`` when
``trip_b`` falls, so the comparator decides only once the MiM is fully
discharged. We attribute this to the nfet pair, whose inputs at 0.5 V leave
too little gate-source voltage to keep its tail in saturation. Every point
still tripped within the 550 ns window. This is why the reference moved to 2/3
``vdd``.

With the loads of 1b the supply matters less than the ramp alone suggests.
Going from 1.0 to 1.4 V lengthens the dead time by 6 to 29 % rather than the
40 % of the ramp alone, partly because the trip comes 71 to 112 mV below
``vref_dead`` at either supply, which adds a part of the swing that does not
scale with ``vdd``. The MiM corner adds 19 to 28 % from low to high.

Hand check
----------

At tt, 1.2 V, 27 C with the nominal MiM the drawn cell gives 43.9 ns. The kit
models ``cap_mim_m3_1`` as ca (W + dw)(L + dw) with ca = 2 fF/um² and
dw = 0.15 um at the nominal corner, so dw acts as the perimeter term (0.3 fF
per um of edge). The other capacitance of ``ramp`` we estimated from the lvt
model cards at tt, with junctions at zero bias and Mc1 taken as saturated.

=========================================  ==========
item                                       value
=========================================  ==========
MiM, 6.4 x 6.4 um                          85.8 fF
Mc1 gate                                   12.1 fF
Mt2 drain                                  0.9 fF
Mt3 channel and drain                      2.1 fF
Mt3 source and Mt4 drain                   2.2 fF
timing node                                103.1 fF
``vref_dead`` (from the run)               0.800 V
ramp, 103.1 fF x 0.400 V / 1.0 uA          41.2 ns
event to precharge release (waveform)      2.5 ns
crossing to ``trip_b`` fall (waveform)     6.1 ns
``trip_b`` fall to re-armed anode          4.3 ns
dead time, hand                            54.2 ns
dead time, simulated                       43.9 ns
=========================================  ==========

The hand value is 23 % above the simulation, and the whole difference is in the
ramp, 41.2 ns by hand against 30.9 ns simulated. Most of it is the current.
When the cell fires, ``vbias_dead`` rises from 0.588 V to as much as 0.619 V,
and Mt4 sinks 1.182 uA over the middle half of the ramp rather than 1.0 uA. The slope there implies 93.8 fF on the node, 9 % less than our
estimate, most likely because the junctions are reverse biased and the source
of Mc1 follows its gate. A factor of 2 in the capacitance or the current would
show at once.

The rise of ``vbias_dead`` is a property of this bench, which hangs one cell on
``bias_mirror``. In the column the same charge is shared by the gates of 64
cells, so we expect a smaller rise there and a longer dead time than the bench
shows when one pixel fires, and a larger rise when many fire together.

Choice
------

We keep the differential trip at 2/3 ``vdd`` (variant 1), and we propose to
widen its loads Mc3 and Mc4 to W = 3 um at L = 1 um (variant 1b). With those
loads it spans 1.77:1 and all 40 points lie inside 32.5 to 67.5 ns. Its trip
level is set by a divider ratio from ``bias_mirror`` and stays 71 to 112 mV
below ``vref_dead`` at every point, while the inverter's threshold moves with
the skew between nfets and pfets. The inverter would save seven devices per
cell, the ``vref_dead`` line and the divider, but it spans 1.89:1 and leaves
one point out. As drawn, variant 1 misses the crossing grid at sf, 1.0 V,
-40 C with both MiM corners. The reference at ``vdd``/2 stays rejected.

Variant 1b is centred on the 43.9 ns of the drawn cell, and its least point,
33.7 ns, is only 1.2 ns above the limit. A slightly larger MiM would even out
the margins at both ends. We have not run that.

An earlier run of the same script on the schematics of commit 657fcf0 (Mt4 at
1.5 / 4 um, Mc6 at 1.5 / 1 um, Mpd and Mpm at 2 / 2 um, Mnr at 1.5 / 4 um)
centred all variants on 49.8 ns and ranked them the same way, with spreads of
2.04, 1.64, 1.83 and 2.58:1 for variants 1, 1b, 2 and 3.

Limits of this study:

- The netlists are schematic only, with no wiring or MiM bottom-plate
  capacitance on ``ramp``.
- One cell loads ``bias_mirror``, which overstates the kick on ``vbias_dead``
  for a single event in the column.
- Resistors are nominal and no mismatch is applied, so the dead-time spread row
  is not addressed here.
- The load change of 1b is not in ``xschem/readout_cell.sch``, and the locked
  corners and the pixel bench have not been run with it.
- The idle leakage and the crossing current of the inverter were not measured.

Reproducing
-----------

``python3 study/monoflop/run.py`` (with ``PDK_ROOT`` set) builds the two
netlists, prints the drawn sizes of the timing path, runs the hand check, the
inverter thresholds, the three centring searches and the 160 grid runs with at
most four ngspice processes, and writes ``build/study/monoflop/results.txt``.
It exits with status 1 if any run failed. It took 4 minutes here. Every
simulated figure in this note comes from that output, apart from those of the
earlier run named above. The tests of the measurement code run with
``python3 -m unittest discover -s study/monoflop``.
