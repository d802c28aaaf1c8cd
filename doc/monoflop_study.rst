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
-40 and 125 C, MiM low and high). The comparison runs on the schematic
netlists. The drawn design was then run over the same grid on the extracted
layout (see Crossing grid after extraction), and the sign-off run covers the
seven locked corners after extraction.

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
is 39.5 ns in the hand estimate against 28.7 ns simulated. About half of it is the current.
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
is a question of centring. The extracted cell is slower in its fixed delays,
and over the same grid after extraction all 40 points are inside the window
(next section). The MiM was therefore left at 6.2 um, and no larger MiM was
run on the schematic.

Crossing grid after extraction
------------------------------

We ran the drawn cell (variant 1) over the same 40 crossing points on the
parasitic netlists of the sign-off extraction. This is the run outside CI that
the specification asks for before the corners count as closed. The bench, the
stimulus and the measures are those of the schematic runs, and only the included
netlists differ.

The netlists come from ``signoff run signoff/readout_column.toml --only
drc,lvs,pex`` on the layout of commit bb2527f, where DRC, LVS and PEX passed.
They were copied from ``build/signoff/readout_column/netlists/`` into
``build/study/monoflop_extracted/source/`` before use, and ``results.txt``
gives the start of their sha256. The extracted ``readout_cell`` has 84 devices, 2066
resistors and 1312 capacitors, and ``bias_mirror`` has 440 resistors and 52
capacitors. The ports keep the order of the schematic. The timing MiM is
extracted as ``cap_mim_m3_1`` of 6.2 x 6.2 um, so the kit's low and high
capacitor corners apply to it as before. The bench probes ``ramp``, ``busy``
and ``trip_b`` at the node that carries the net's own name, with the RC pieces
(``ramp__*`` and so on) hanging off it. The ramp sink Mt4 is found by its nets
as instance X67 (W = 2 um, L = 6 um). The capacitors on the pieces of ``ramp``
add up to 10.5 fF, to ground and to other nets.

Every one of the 40 points tripped and re-armed inside 32.5 to 67.5 ns, so
there is no miss. The dead times in ns, with the schematic values of variant 1
from the run at 932291b:

=======  =====  ======  =============  ==============  =============  ==============
process  vdd    temp    extracted low  extracted high  schematic low  schematic high
=======  =====  ======  =============  ==============  =============  ==============
tt       1.0    -40     40.7           48.1            32.0           40.1
tt       1.0    125     39.3           46.5            32.5           40.3
tt       1.4    -40     44.3           54.3            39.0           50.2
tt       1.4    125     46.1           56.1            41.2           52.2
ss       1.0    -40     47.2           54.3            35.6           43.9
ss       1.0    125     42.4           49.4            34.5           42.4
ss       1.4    -40     43.7           53.4            39.3           50.5
ss       1.4    125     45.1           54.7            40.9           51.9
ff       1.0    -40     38.0           45.7            30.2           38.2
ff       1.0    125     38.4           45.9            31.8           39.6
ff       1.4    -40     45.5           56.0            39.2           50.3
ff       1.4    125     48.1           58.6            41.9           53.0
sf       1.0    -40     41.7           49.2            30.5           38.4
sf       1.0    125     37.7           44.9            30.1           37.8
sf       1.4    -40     43.6           53.8            36.9           47.9
sf       1.4    125     47.4           57.7            39.3           50.2
fs       1.0    -40     45.4           52.8            36.4           44.7
fs       1.0    125     43.2           50.5            36.5           44.5
fs       1.4    -40     45.5           55.4            41.5           52.8
fs       1.4    125     48.0           58.1            44.0           55.3
=======  =====  ======  =============  ==============  =============  ==============

=====================  ==================================  ==================================
figure                 extracted                           schematic, 932291b
=====================  ==================================  ==================================
min                    37.7 ns at sf, 1.0 V, 125 C, low    30.1 ns at sf, 1.0 V, 125 C, low
max                    58.6 ns at ff, 1.4 V, 125 C, high   55.3 ns at fs, 1.4 V, 125 C, high
max/min                1.55                                1.84
outside 32.5 to 67.5   0                                   5
tt, 1.2 V, 27 C, nom   44.7 ns                             39.3 ns
=====================  ==================================  ==================================

The tt point at 1.2 V with the nominal MiM is run as a reference and is not
part of the 40. The shortest point keeps 5.2 ns to the lower limit and the
longest about 9 ns to the upper one.

Extraction lengthens the dead time by 2.6 to 11.6 ns, mostly in the fixed
delays. We split every run at ``busy``, at the crossing of ``vref_dead`` and at
the fall of ``trip_b`` (the phase columns of ``results.txt`` against the same
measures in the schematic run folders). Over the 40 points the fixed delays
add 3.8 to 10.6 ns. Event to ``busy`` grows by 0.4 to 1.7 ns, the comparator
by 2.1 to 4.1 ns and the re-arm by 0.8 to 4.8 ns. The ramp itself moves by
-1.8 to +3.7 ns only, because the wiring on ``ramp`` is largely offset by a
larger sink current. ``vbias_dead`` sits 3 to 15 mV higher over the middle half of the
ramp, and Mt4 sinks 1.21 to 1.39 uA there against 1.12 to 1.28 uA on the
schematic. The fixed delays grow most at 1.0 V, above all at ss and sf at
-40 C, so the short points at 1.0 V with the MiM low gain the most, and the
spread narrows from 1.84:1 to 1.55:1. The five schematic misses at 1.0 V with
the MiM low are inside the window after extraction, and the design is
unchanged.

Limits of this run:

- The extraction covers ``readout_cell`` and ``bias_mirror`` alone, not their
  wiring in ``readout_column``, and one cell loads ``bias_mirror`` as in the
  schematic bench.
- The layout is that of commit bb2527f. Commit 432cdad later changed the tile
  set-up in ``layout/kaklet/logic.tcl``, which neither cell uses, and a KLayout
  XOR of both cells' GDS before and after that commit found no difference.
- Resistors are nominal and no mismatch is applied.

The run was ``python3 study/monoflop/run.py --extracted
build/study/monoflop_extracted/source`` at commit a665236, with the extracted
mode of ``run.py`` and ``netlist.py`` still uncommitted in the working tree.
Commit a665236 changes no schematic or layout against bb2527f. The run made 41
ngspice runs with at most four at a time, took 17 minutes and wrote
``build/study/monoflop_extracted/results.txt``. An earlier run of the same
mode, before the phase columns were added to its report, gave the same dead
times at every point.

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

- The variant comparison runs on the schematic netlists, with no wiring
  capacitance. Only the drawn design was run on the extracted layout.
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
