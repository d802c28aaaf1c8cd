Monoflop trip study
===================

The monoflop of ``readout_cell`` sets the dead time. The edge pulse sets the
busy latch, and ``busy`` turns off the precharge stack Mt1 and Mt2 and closes
the switch Mt3. The timing MiM (XCcap on node ``ramp``) then discharges into
the 1.0 uA sink Mt4 until the comparator Mc1 to Mc7 sees ``ramp`` cross
``vref_dead``. The inverters Mc8 to Mc11 reset the latch, and the re-arm pulse
pulls the anode down. ``bias_mirror`` divides ``vdd`` with three matched pfets,
each in its own well, so ``vref_dead`` sits at 2/3 ``vdd``. The dead time is
therefore the ramp C (vdd - vref_dead) / I plus three fixed delays, which are
event to ``busy``, the comparator, and the re-arm.

We compare the drawn trip with the first comparator loads, with a plain
inverter trip and with the plan's first reference at ``vdd``/2 over the 40
crossing points of the specification (tt, ss, ff, sf and fs, 1.0 and 1.4 V,
-40 and 125 C, MiM low and high). The study runs on the schematic netlists, not
on the extracted layout. The sign-off run covers the seven locked corners after
extraction.

Every simulated figure below comes from one run of
``python3 study/monoflop/run.py`` on the schematics of commit 932291b, unless
it is marked as coming from an earlier run.

Variants
--------

===  ===============================  ==========================================  ========
 #   trip                             change from the schematic                   MiM W
===  ===============================  ==========================================  ========
1    differential at 2/3 vdd          none, as drawn                              6.200 um
1a   differential at 2/3 vdd          loads Mc3 and Mc4 at W = 1.5 um, L = 2 um   6.175 um
2    inverter on ``ramp``             Mc1 to Mc9 replaced by one inverter         4.945 um
3    differential at vdd/2            divider of two pfets in ``bias_mirror``     4.910 um
===  ===============================  ==========================================  ========

Variant 1a puts back the first loads of the comparator, which the grid showed
to trip early (see Earlier runs), and keeps everything else as drawn, including
the input pair at W = 4 um, L = 0.5 um. The inverter of variant 2 has a pfet of
W = 0.84 um, L = 1 um and an nfet of W = 0.42 um, L = 1 um, which puts its
threshold at 0.596 V at tt, 1.2 V, 27 C. Its output is high once the ramp is
low, which is the polarity of ``trip``, so it drives ``trip`` directly and Mc8
and Mc9 go with the comparator. Mc10, Mc11 and the latch are unchanged.

Every variant other than the drawn one was re-centred by a secant search on the
side of the square MiM (0.005 um grid) until tt, 1.2 V, 27 C with the nominal
MiM gave the 39.3 ns of variant 1 within 0.1 ns.

=======  =================================================================
variant  search steps, MiM side and dead time
=======  =================================================================
1a       6.200 um 39.59 ns, 6.400 um 41.70 ns, 6.175 um 39.32 ns
2        5.200 um 42.51 ns, 5.600 um 47.89 ns, 4.960 um 39.49 ns,
         4.945 um 39.31 ns
3        5.200 um 42.97 ns, 5.600 um 48.41 ns, 4.930 um 39.55 ns,
         4.910 um 39.31 ns
=======  =================================================================

Testbench
---------

The netlists are the xschem netlists of ``readout_cell`` and ``bias_mirror``.
``study/monoflop/netlist.py`` derives the variants from them by editing
instance cards, and fails if an instance it edits is missing or repeated. The
timing path is drawn as follows at commit 932291b.

==============  ==========  ==============  ==================
cell            device      W / L (um)      gate
==============  ==========  ==============  ==================
readout_cell    XCcap       6.2 / 6.2
readout_cell    Mt1, Mt2    1.5 / 1         ``busy``
readout_cell    Mt3         1 / 0.15        ``busy``
readout_cell    Mt4         2 / 6           ``vbias_dead``
readout_cell    Mc1, Mc2    4 / 0.5         ``ramp``, ``vref_dead``
readout_cell    Mc3, Mc4    3 / 1           ``cmp_d``
readout_cell    Mc6         2 / 1.5         ``vbias_dead``
bias_mirror     Mpd, Mpm    8 / 8           ``ibias_dead``
bias_mirror     Mnr         2 / 6           ``vbias_dead``
==============  ==========  ==============  ==================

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
1        39.3     30.1 at sf, 1.0 V, 125 C, low       55.3 at fs, 1.4 V, 125 C, high       1.84     5
1a       39.3     17.8 at sf, 1.0 V, -40 C, low       54.9 at fs, 1.4 V, 125 C, high       3.09     7
2        39.3     28.0 at ff, 1.0 V, 125 C, low       56.1 at sf, 1.4 V, -40 C, high       2.00     5
3        39.3     31.2 at sf, 1.0 V, 125 C, low       93.8 at ss, 1.0 V, -40 C, high       3.00     5
=======  =======  ==================================  ===================================  =======  =======

The dead times of the differential trip with the drawn and the first loads, in
ns:

=======  =====  ======  =========  =========  =========  =========
process  vdd    temp    1, low     1, high    1a, low    1a, high
=======  =====  ======  =========  =========  =========  =========
tt       1.0    -40     32.0       40.1       32.2       40.2
tt       1.0    125     32.5       40.3       32.5       40.1
tt       1.4    -40     39.0       50.2       39.2       50.1
tt       1.4    125     41.2       52.2       41.1       51.9
ss       1.0    -40     35.6       43.9       35.6       43.7
ss       1.0    125     34.5       42.4       34.4       42.2
ss       1.4    -40     39.3       50.5       39.5       50.5
ss       1.4    125     40.9       51.9       40.9       51.7
ff       1.0    -40     30.2       38.2       30.5       38.4
ff       1.0    125     31.8       39.6       31.7       39.3
ff       1.4    -40     39.2       50.3       39.3       50.2
ff       1.4    125     41.9       53.0       41.8       52.6
sf       1.0    -40     30.5       38.4       17.8       18.1
sf       1.0    125     30.1       37.8       27.7       35.3
sf       1.4    -40     36.9       47.9       36.9       47.7
sf       1.4    125     39.3       50.2       39.2       49.9
fs       1.0    -40     36.4       44.7       37.2       45.3
fs       1.0    125     36.5       44.5       36.4       44.2
fs       1.4    -40     41.5       52.8       41.8       52.9
fs       1.4    125     44.0       55.3       43.8       54.9
=======  =====  ======  =========  =========  =========  =========

The two points at tt, 1.0 V, 125 C with the MiM low are 32.53 ns for variant 1
and 32.48 ns for variant 1a in the run folders, so the first is inside and the
second outside.

**Drawn comparator.** At every point of variant 1 ``trip_b`` falls when the
ramp is 74 to 115 mV below ``vref_dead``, which is the comparator's own delay.
Its spread of 1.84:1 is the smallest of the four and fits the 2.08:1 of the
window, but the cell is centred at 39.3 ns at tt rather than near the 44 ns of
the plan. Five points at 1.0 V with the MiM low therefore fall short, from
30.1 ns at sf, 125 C to 32.0 ns at tt, -40 C. These points would need up to
8 % more dead time, while the longest point leaves room for 22 %. Going from
1.0 to 1.4 V lengthens the dead time by 10 to 34 %, and the MiM corner adds 22
to 30 % from low to high.

**First loads.** Variant 1a differs from variant 1 by less than 1 ns except at
sf and 1.0 V. At sf, 1.0 V, -40 C it trips at 17.8 and 18.1 ns with the two MiM
corners, with ``trip_b`` falling while the ramp is still 70 and 122 mV above
``vref_dead``, so the comparator decides before the ramp reaches its reference
and the MiM hardly matters. At sf, 1.0 V, 125 C it trips 63 and 70 mV below
``vref_dead`` rather than 85 and 100 mV, which costs 2.4 and 2.5 ns. We read this as the
slow pfet diode Mc3 (W = 1.5 um, L = 2 um) failing to carry the pair's current
at 1.0 V, which takes the input pair out of saturation and moves its balance
point. The miss is still there with the wider input pair, and the drawn loads
remove it.

**Inverter.** Variant 2 spans 2.00:1 with five points under 32.5 ns, all at
1.0 V with the MiM low, the shortest 28.0 ns at ff, 125 C. Its threshold
follows the balance of its own nfet and pfet, from 0.402 V (0.40 ``vdd``) at
sf, 1.0 V, -40 C to 0.788 V (0.56 ``vdd``) at fs, 1.4 V, 125 C, and the ramp
level at which ``trip_b`` falls moves from 283 mV below to 74 mV above
``vdd``/2 across the grid. Skewed processes shift it the most, because sf and
fs move the nfet and the pfet in opposite directions.

**Reference at vdd/2.** Variant 3 spans 3.00:1. It trips late at ss and fs,
1.0 V, -40 C (86.5 and 93.8 ns at ss, 80.0 and 87.1 ns at fs), where the ramp is
within 13 mV of ``vss`` when ``trip_b`` falls, so the comparator decides only
once the MiM is fully discharged. At tt, 1.0 V, -40 C it comes to 53.3 and
60.7 ns. We attribute this to the nfet pair, whose inputs at 0.5 V leave too
little gate-source voltage to keep its tail in saturation. Its fifth point
outside is short, 31.2 ns at sf, 1.0 V, 125 C with the MiM low.

Hand check
----------

At tt, 1.2 V, 27 C with the nominal MiM the drawn cell gives 39.3 ns. The kit
models ``cap_mim_m3_1`` as ca (W + dw)(L + dw) with ca = 2 fF/um² and
dw = 0.15 um at the nominal corner. We estimated the other capacitance of
``ramp`` from the lvt model cards at tt, with junctions at zero bias and Mc1
taken as saturated. The fixed delays are read from the waveform of the same
run.

=========================================  ==========
item                                       value
=========================================  ==========
MiM, 6.2 x 6.2 um                          80.6 fF
Mc1 gate                                   13.0 fF
Mt2 drain                                  0.9 fF
Mt3 channel and drain                      2.1 fF
Mt3 source and Mt4 drain                   2.2 fF
timing node                                98.9 fF
``vref_dead`` (from the run)               0.800 V
ramp, 98.9 fF x 0.400 V / 1.0 uA           39.5 ns
event to ``busy``                          1.4 ns
crossing to ``trip_b`` fall                5.9 ns
``trip_b`` fall to re-armed anode          3.3 ns
dead time, hand                            50.2 ns
dead time, simulated                       39.3 ns
=========================================  ==========

The rows are rounded, and the hand sum is taken before rounding. The hand value
is 27.6 % above the simulation, and the whole difference is in the ramp, which
is 39.5 ns by hand against 28.7 ns simulated. About half of it is the current.
When the cell fires, ``vbias_dead`` steps from 0.588 V to as much as 0.619 V,
and it averages 0.605 V over the middle half of the ramp, where Mt4 sinks
1.200 uA rather than 1.0 uA. The same deck with ``vbias_dead`` held at 0.588 V
by an ideal source gives 0.996 uA there, a ramp of 34.1 ns and a dead time of
45.1 ns, so the step shortens the dead time by 5.8 ns. The other half is our
capacitance estimate. The slope of the ramp implies 86.1 fF on the node (86.8 fF
with the bias held), 13 % less than our 98.9 fF, most likely because the
junctions are reverse biased and the source of Mc1 follows its gate. A factor
of 2 in the capacitance or the current would show at once.

The step of ``vbias_dead`` is a property of this bench, which hangs one cell on
``bias_mirror``. In the column the same charge is shared by the gates of 64
cells, so we expect a smaller step there and a longer dead time than the bench
shows when one pixel fires, and a larger step when many fire together.

Choice
------

We keep the differential trip at 2/3 ``vdd`` with the drawn loads
(variant 1). It has the smallest spread of the four, 1.84:1, and its trip level
is set by a divider ratio from ``bias_mirror``, so it stays 74 to 115 mV below
``vref_dead`` at every point, while the inverter's threshold moves with the
skew between nfets and pfets. The inverter would save seven devices per cell,
the ``vref_dead`` line and the divider, but it spans 2.00:1. The first loads
trip early at sf, 1.0 V, -40 C, and the reference at ``vdd``/2 trips late at
ss and fs, 1.0 V, -40 C, so both stay rejected.

On the schematic the drawn cell misses the crossing grid at five points at
1.0 V with the MiM low (30.1 to 32.0 ns). The spread fits the window, so this
is a question of centring. The extracted cell adds wiring capacitance on
``ramp`` that this study leaves out, and its dead time will be longer. We have
not run the crossing grid on the extracted netlist, nor a larger MiM on the
schematic.

Earlier runs
------------

An earlier version of the same script ran on the schematics of commit 14bcf8b, where the comparator
loads were the first ones (W = 1.5 um, L = 2 um), the input pair was
W = 2 um, L = 1 um and the MiM was 6.4 x 6.4 um. In that run the drawn cell
tripped early at sf, 1.0 V, -40 C (22.9 and 23.6 ns with the two MiM corners,
against 34.2 ns and more elsewhere), and widening the loads to W = 3 um,
L = 1 um removed the miss. That led to the present loads. The reference at
``vdd``/2 tripped late at 1.0 V, -40 C, up to 104.0 ns at ss. An earlier run on
commit 657fcf0 ranked the variants the same way.

=======  =======  ===========  ===========  ========  =============
commit   tt (ns)  first loads  loads 3 / 1  inverter  ``vdd``/2
=======  =======  ===========  ===========  ========  =============
657fcf0  49.8     2.04         1.64         1.83      2.58
14bcf8b  43.9     2.62         1.77         1.89      2.78
932291b  39.3     3.09         1.84         2.00      3.00
=======  =======  ===========  ===========  ========  =============

The table gives max/min over the grid. Each row is a run of
``python3 study/monoflop/run.py`` on the named commit, the first two with the
earlier version of the script, and the last row is the run of this note.

Limits of this study:

- The netlists are schematic only, with no wiring capacitance on ``ramp``.
- One cell loads ``bias_mirror``, which overstates the step on ``vbias_dead``
  for a single event in the column.
- Resistors are nominal and no mismatch is applied, so the dead-time spread row
  is not addressed here.
- The idle leakage and the crossing current of the inverter were not measured.

Reproducing
-----------

``python3 study/monoflop/run.py`` (with ``PDK_ROOT`` set) builds the two
netlists, prints the commit and the drawn sizes of the timing path, runs the
hand check with and without the held bias, the inverter thresholds, the three
centring searches and the 160 grid runs with at most four ngspice processes,
and writes ``build/study/monoflop/results.txt``. It exits with status 1 if any
run failed. It took 4 minutes here. The tests of the measurement code run with
``python3 -m unittest discover -s study/monoflop``.
