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
netlists. The cell as drawn at commit bb2527f was then run over the same grid
on the extracted layout (see Crossing grid after extraction), and the sign-off
run covers the seven locked corners after extraction. The grid run of the
present cell is given in Readout cell, Design choices.

Every simulated figure below comes from one run of
``python3 study/monoflop/run.py`` on the schematics of commit 932291b, unless
it is marked as coming from another run.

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

``bias_mirror`` sinks 1.0 uA and supplies both ``vbias_dead`` and ``vref_dead``
to the one cell of the bench. The anode carries the bench SPAD model drawn in
``benches/spad_model.sch`` (150 fF, 1.0 V excess bias, 2 kOhm, 20 uA latching
current), which the build netlists for the study. The runs at 932291b used an
equivalent copy of it in the study folder. ``reset`` is pulsed from 10 to 30
ns, a 1 ns event starts at 50 ns, and the transient runs to 600 ns with steps
of at most 0.1 ns. The dead time is the event at 50 % to the anode falling
below 0.1 ``vdd``. A point whose anode is not re-armed by 600 ns while busy is
still high would be reported as ``no trip``, and any failed run or unreadable
measure is reported as a failure, never as a number. The process corners are
built from the kit's ``continuous`` parameter files with the MiM parameter file
swapped for the low and high corners and the resistors nominal.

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

At tt, 1.2 V, 27 C with the nominal MiM the drawn cell gives 39.3 ns. We
estimate the ramp and the three fixed delays by hand and compare them with the
phases of the same simulated point, split at ``busy``, at the crossing of
``vref_dead`` and at the fall of ``trip_b``.

The ramp is C (vdd - ``vref_dead``) / I, with ``vref_dead`` at 2/3 ``vdd`` and
the design current of 1.0 uA. The kit models ``cap_mim_m3_1`` as
ca (W + dw)(L + dw) with ca = 2 fF/um² and dw = 0.15 um at the nominal corner.
The other capacitance of ``ramp`` comes from the lvt model cards at tt, with
junctions at zero bias and Mc1 taken as saturated.

=========================================  ==========
item                                       value
=========================================  ==========
MiM, 6.2 x 6.2 um                          80.6 fF
Mc1 gate                                   13.0 fF
Mt2 drain                                  0.9 fF
Mt3 channel and drain                      2.1 fF
Mt3 source and Mt4 drain                   2.2 fF
timing node                                98.9 fF
``vref_dead``, 2/3 ``vdd``                 0.800 V
ramp, 98.9 fF x 0.400 V / 1.0 uA           39.5 ns
=========================================  ==========

Each fixed delay is a chain of stages, and each stage takes C dV / I:

- The load C is the gate capacitance (Cox W L and both overlaps) of every
  device that the node gates, plus the junction and overlap of every drain or
  source on the node, from the same model-card values. The anode adds the
  150 fF of the SPAD.
- The driver is the series path of nfets to ``vss`` for a falling node, or of
  pfets to ``vdd`` for a rising one, that contains the device gated by the
  stage input. It is found in the netlist of ``readout_cell``, which also gives
  every size.
- The input is taken as a step, so every driver has its full gate drive. The
  current is read from the device's output curve at 1.2 V on the gate, series
  devices add as resistors, and C dV / I is summed over 60 steps of the swing.
- Logic nodes swing to ``vdd``/2. The anode falls to 0.1 ``vdd``, where the
  bench counts it as re-armed.

Two stages are not gates. The SPAD charges the anode through 2 kOhm towards
its 1.0 V excess bias, so the anode reaches ``vdd``/2 after R C ln(1.0 / 0.4).
The comparator output ``cmpo`` is discharged by the input pair. Past the
crossing the ramp unbalances the pair by S t, with S = 1.0 uA / 98.9 fF, so
the current out of ``cmpo`` grows as gm S t until the whole tail current is
steered. ``cmpo`` starts at ``vdd`` and must reach the threshold of the
inverter Mc8, Mc9. The tail current is that of Mc6 at the gate voltage at which
Mt4 sinks 1.0 uA, and gm is that of Mc2 at half of it.

The pair, the tail and the sink carry only a few uA, well below the range of a
square law, and most drivers are 0.15 um nfets, so we did not use one. The
drain currents come from one DC run of ngspice per device (17 sizes) on the
kit's models at tt, 27 C, made by ``python3 study/monoflop/drive.py`` with the
deck ``study/monoflop/drive.sp`` and recorded in
``tests/fixtures/monoflop_drive_tt.txt`` at commit 866238e.

==========  ==========  ====  =============  ======  ======  =====
path        node        edge  driver         C (fF)  dV (V)  ns
==========  ==========  ====  =============  ======  ======  =====
event       anode       rise  SPAD, 2 kOhm   159.6   0.60    0.292
event       ``det_b``   fall  Mcn            8.4     0.60    0.016
event       ``det``     rise  Mdp2, Mdp1     20.4    0.60    0.336
event       ``set_b``   fall  Ms4, Ms5, Ms6  13.7    0.60    0.097
event       ``busy``    rise  Mb1            39.7    0.60    0.526
comparator  ``cmpo``    fall  Mc2, tail Mc6  12.9    0.58    6.706
comparator  ``trip``    rise  Mc8            2.8     0.60    0.123
comparator  ``trip_b``  fall  Mc11           3.3     0.60    0.026
re-arm      ``busy_b``  rise  Mb7            5.7     0.60    0.154
re-arm      ``busy``    fall  Mb3, Mb4       39.7    0.60    0.621
re-arm      ``arm``     rise  Ma2, Ma1       43.4    0.60    0.634
re-arm      ``hold``    fall  Mo2            13.2    0.60    0.048
re-arm      ``rearm``   rise  Mo6, Mo5       9.7     0.60    0.365
re-arm      anode       fall  Mrea           159.6   1.08    1.033
==========  ==========  ====  =============  ======  ======  =====

For ``cmpo`` the tail current is 2.97 uA at a ``vbias_dead`` of 0.589 V, gm
is 33.0 uS, S is 10.1 mV/ns and the inverter threshold is 0.619 V.

==================================  ========  =========  =====
phase                               hand      simulated  ratio
==================================  ========  =========  =====
event to ``busy``                   1.27 ns   1.45 ns    0.88
ramp                                39.54 ns  28.69 ns   1.38
crossing to ``trip_b`` fall         6.86 ns   5.90 ns    1.16
``trip_b`` fall to re-armed anode   2.85 ns   3.28 ns    0.87
dead time                           50.52 ns  39.31 ns   1.29
==================================  ========  =========  =====

The simulated column is the reference point of
``python3 study/monoflop/run.py --reference tests/fixtures/monoflop_tt_reference.txt``
at commit 866238e, with the hand check of this section still uncommitted in
the working tree. It writes the measures of that run to the named file, which
is committed, and prints the hand figures from the two fixtures. The
schematics are those of 932291b, and the run gives the 39.31 ns of the study
run.

The unit tests of the study (``test_hand``) require every fixed delay and the
dead time to lie within a factor of 1.4 of the simulation, either way. Since
1.4² is below 2, a figure that is doubled or halved always falls outside, and
the tests show this for each of the four. All four are inside. The ramp is not
checked on its own.

The model tells the edges apart, because a rising node is driven by pfets and a
falling one by nfets, but a swapped edge shows only where that stage carries
much of its path. ``busy`` rising in the re-arm path (through the keeper Mb2,
W = 0.42 um, L = 1 um) puts the re-arm at 1.65 times the simulation, the re-arm
path with all five gate edges swapped at 1.55 times and the event path with all
four swapped at 1.46 times, so all three fall outside the bound. The first and
the last are unit tests. Every other single swap, and the comparator path with
both inverter edges swapped, stays inside the bound (0.73 to 1.33 times on the
path concerned). The anode has no rising driver gated by ``rearm``, so that
edge cannot be swapped.

The comparator comes out long partly because the hand ramp is slow. The
simulated ramp falls at 13.9 mV/ns (1.200 uA on 86.1 fF, below), and with that
slope the ``cmpo`` stage would take 5.7 ns rather than 6.7 ns.

The ramp carries 10.8 ns of the 11.2 ns by which the hand dead time exceeds
the simulation. The rest of this section comes from the study run at 932291b.
About half of the ramp difference is the current. When the cell fires,
``vbias_dead`` steps from 0.588 V to as much as 0.619 V, and it averages
0.605 V over the middle half of the ramp, where Mt4 sinks 1.200 uA rather than
1.0 uA. The same deck with ``vbias_dead`` held at 0.588 V by an ideal source
gives 0.996 uA there, a ramp of 34.1 ns and a dead time of 45.1 ns, so the step
shortens the dead time by 5.8 ns. The other half is our capacitance estimate.
The slope of the ramp implies 86.1 fF on the node (86.8 fF with the bias held),
13 % less than our 98.9 fF, most likely because the junctions are reverse
biased and the source of Mc1 follows its gate.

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

We ran the cell as drawn at commit bb2527f (variant 1) over the same 40
crossing points on the parasitic netlists of the sign-off extraction. This is
the run outside CI that the specification asks for before the corners count as
closed. The bench, the stimulus and the measures are those of the schematic
runs, and only the included netlists differ.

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
  set-up of the inverter and transmission gate in ``layout/kaklet/logic.tcl``,
  which neither cell's generator calls.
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

``python3 study/monoflop/run.py`` (with ``PDK_ROOT`` set) builds the netlists
of the cell, the bias mirror and the SPAD model, prints the commit and the
drawn sizes of the timing path, runs the hand check with and without the held
bias, the inverter thresholds, the three centring searches and the 160 grid
runs with at most four ngspice processes, and writes
``build/study/monoflop/results.txt``. It exits with status 1 if any run failed.
It took 4 minutes here.

``python3 study/monoflop/run.py --reference FILE`` runs the reference point
alone in ``build/study/monoflop_reference/``, writes its measures to FILE and
prints the hand check. ``python3 study/monoflop/drive.py`` runs the DC sweeps
in ``build/study/monoflop_drive/`` and rewrites
``tests/fixtures/monoflop_drive_tt.txt``. Both fixtures must be made again
after a change to the cell.

The tests of the measurement code and of the hand check run with
``python3 -m unittest discover -s study/monoflop``. The own tests run them
through ``tests/monoflop_study.test``, which fails if fewer tests ran than the
number it names, or if any test was skipped, failed or raised.
