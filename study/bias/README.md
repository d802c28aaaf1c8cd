# Bias study of the pixel column

The monoflop of every `readout_cell` takes two bias lines. `vbias_dead` sets the gates of the ramp sink Mt4 (2/6) and the comparator tail Mc6 (2/1.5), and `vref_dead` the gate of the comparator input Mc2 (4/0.5). Today both come from one `bias_mirror`, which would feed all 64 cells of the column. This study looks at three faults of that arrangement and at the bias that replaces it:

- a flash kicks `vbias_dead` upwards, and every dead time gets shorter (design review, finding 21);
- a flash pulls the divider output `vref_dead` down (finding 14);
- after power-up the pA divider needs hundreds of microseconds to settle (finding 20).

We simulated one pixel column at the seven locked corners, and the chosen design at every corner, after power-up, with staggered events and in five mismatch samples. The chosen design is a per-column reference diode with its own decoupling, a per-column `vref_dead` buffer fed by a poly divider of about 100 nA, and one added device in the cell that cancels the kick at its source. The cell change is a proposal for the cell owner and is not applied in this branch.

## Testbench

`study/bias/run.py` writes one ngspice deck per run into `build/study/bias/runs/` and prints the tables quoted below. One run of it with no arguments runs every experiment, and experiments can be named on its command line, with `--corners` to pick corners. The experiments on the extracted cell stop unless `build/study/bias/extracted/readout_cell.spice` and `build/study/bias/extracted_mirror/bias_mirror.spice` exist, which `signoff extract signoff/readout_column.toml readout_cell --to build/study/bias/extracted` and the same for `bias_mirror` write after `make layout`. The decks use the kit's continuous models with the parameter files of each corner, as the monoflop study does, so `ff_hot` has R and C high and `ff_hot_low` R and C low. Every run uses one thread, and the mismatch runs use fixed seeds.

A pixel column is the cell under test plus one `readout_cell` instance with `m = 15` and one `spad_model` instance with `m = 15`. ngspice multiplies those elements of an instance that carry an `m` of their own, and the xschem netlists give one to every device, the B sources and capacitors of the SPAD model included. We checked this in the `scaling` experiment. With an ideal bias the cell under test alone, beside an `m = 1` instance and beside an `m = 15` instance gives the same dead time to 0.1 ns at every corner, and the charge drawn from `vdd` from 45 to 150 ns grows by 15.000 times one cell's charge (14.999 to 15.002 over the corners).

The bias blocks of the runs are these:

| name | `vbias_dead` | `vref_dead` |
|---|---|---|
| ideal | unloaded `bias_mirror` copied by an ideal voltage source | the same |
| shared | `bias_mirror` as drawn, shared by all cells | ideal, or as drawn where stated |
| per-column | copy of the `bias_mirror` pfet into a per-column nfet diode with decoupling | ideal, or buffered from the poly divider |
| chosen | the drawn `bias_column` and `vref_divider` | the same |

The dead time is measured as in the pixel bench, from the event at 50 % to the anode falling through `vdd`/10 after the re-arm. The events fire at 50 ns, 20 ns after `reset` falls. In the tables "all fire" means that the cell under test and the 15 others fire at the same time, and "alone" that the others stay idle.

Each table names its run by the commit of the study scripts. `readout_cell`, `bias_mirror` and the benches are the same at every one of them, and the drawn `bias_column` and `vref_divider` exist from 4e208ae on. Stage 1 is `python3 study/bias/run.py` at d2d53a9, stopped after the `buffer` experiment because the later experiments moved to the drawn bias cells. Stage 2 is `python3 study/bias/run.py scaling column alone_column extracted extracted_pixel stagger powerup mismatch pixel_bench periphery` at 4e208ae, of which we keep `scaling`, `column`, `alone_column` and `extracted_pixel`; it was stopped in `stagger`. At b94f20d `python3 study/bias/run.py extracted extracted_mirror powerup mismatch periphery pixel_bench` ran in full, and at ce4ce0b `recentred` and `stagger`. The extracted netlists come from `signoff extract signoff/readout_column.toml readout_cell` and `... bias_mirror` on the layout built from this branch, whose `readout_cell`, `bias_mirror` and `readout_tile` XOR empty against the branch point 7c608ac (`make xor BASE=7c608ac`).

## Kick charge

The `kick` experiment (stage 1) gives each of the three gates of the cell under test its own zero-volt source from an ideal bias and integrates the gate current. A step of 1 mV on the bias at 40 ns gives the gate capacitance of the idle cell. Negative charge leaves the gate and lifts the node.

| corner | Mt4 C (fF) | Mt4 at turn-on (fC) | Mc6 C (fF) | Mc6 at trip (fC) | Mc2 C (fF) | Mc2 at trip (fC) |
|---|---|---|---|---|---|---|
| tt | 76.2 | -6.07 | 19.7 | -1.37 | 4.0 | +3.13 |
| ss_cold | 79.4 | -5.13 | 20.2 | -0.57 | 4.2 | +3.05 |
| ss_hot | 71.6 | -6.78 | 19.3 | -1.14 | 4.1 | +3.17 |
| fs_cold | 79.4 | -5.10 | 20.2 | -0.57 | 4.3 | +2.61 |
| sf_hot_low | 71.9 | -6.91 | 19.3 | -1.36 | 4.2 | +3.37 |
| ff_hot | 72.0 | -6.86 | 19.3 | -1.57 | 4.0 | +3.56 |
| ff_hot_low | 71.9 | -6.86 | 19.3 | -1.34 | 4.3 | +3.09 |

Mt4 sits in triode with its drain at 0 V while the cell is idle. When Mt3 closes, the drain rises to about `vdd` minus a threshold, Mt4 saturates and gives back part of its channel charge, about 5 to 7 fC. The tail source Mc6 does the same with about 1 fC. Both return the charge at the trip. Mc2 has no channel while its tail is off and takes about 3 fC once the tail runs.

A cell therefore kicks `vbias_dead` by 6 to 9 fC against about 95 fF of its own idle gate capacitance. When N cells fire on one node of capacitance N x 95 fF plus the bias cell's own, the step approaches 6 to 9 fC over 95 fF, 65 to 90 mV, whatever N is. Sharing by 16 instead of 64 cells does not help, and holding 3 mV with 16 cells would need about 16 x 8.6 fC / 3 mV = 46 pF per column. A diode cannot restore the node within the ramp either. The error charge it lets through to the cells is the kick charge times the ratio of a cell's gm to the diode's, which for a diode of the cell's size is about the full 100 fC against a ramp charge of 33 to 47 fC. The kick must be removed where it arises, and the decoupling then only has to smooth what is left.

For `vref_dead`, 16 cells take about 50 fC. On 4 pF of decoupling that is a dip of about 12 mV, which moves the dead time by 1 % per 3 mV at 1.0 V, so a buffer with decoupling at its output is enough there.

## Shared bias_mirror (findings 14 and 21)

Stage 1, experiment `shared` with an ideal `vref_dead` and experiment `alone` with the drawn `bias_mirror`. Dead time of the cell under test in ns, and the `vbias_dead` step at its trip in mV.

| corner | ideal | 16 cells all fire | step | 64 cells all fire | step | drawn mirror, cell alone |
|---|---|---|---|---|---|---|
| tt | 43.5 | 24.9 | +63.9 | 23.2 | +79.9 | 43.0 |
| ss_cold | 42.2 | 28.8 | +44.6 | 27.8 | +55.6 | 42.2 |
| ss_hot | 41.4 | 28.1 | +70.4 | 27.1 | +84.3 | 41.5 |
| fs_cold | 43.2 | 28.7 | +43.1 | 27.5 | +54.5 | 43.1 |
| sf_hot_low | 37.3 | 23.4 | +76.2 | 22.4 | +90.8 | 37.2 |
| ff_hot | 58.8 | 31.2 | +76.7 | 28.5 | +99.3 | 57.7 |
| ff_hot_low | 35.6 | 21.8 | +76.0 | 20.9 | +90.6 | 35.3 |

The ideal column comes from the stage 2 `scaling` runs. The 64-cell figures reproduce finding 21 (27.8 ns at ss_cold, 23.2 ns at tt). Alone, one firing cell still pulls the drawn divider's `vref_dead` down by 14 to 19 mV.

## Decoupling alone

Stage 1, experiment `decoupling`. Drawn cell, per-column diode (copy pfet 8/8, diode 2/6) with N nfet capacitors of 10 x 10 um on `vbias_dead`, ideal `vref_dead`, all 16 fire. From the step at 64 capacitors one 10 x 10 um device gives about 0.67 pF at this gate voltage.

| corner | N = 1 | N = 4 | N = 16 | N = 64 | step at the trip, N = 64 (mV) |
|---|---|---|---|---|---|
| tt | 28.5 | 34.3 | 39.9 | 42.4 | +2.5 |
| ss_cold | 31.4 | 35.5 | 39.5 | 41.4 | +1.9 |
| ss_hot | 30.6 | 34.8 | 38.8 | 40.7 | +2.8 |
| fs_cold | 31.5 | 35.9 | 40.3 | 42.3 | +1.9 |
| sf_hot_low | 26.1 | 30.4 | 34.5 | 36.5 | +2.9 |
| ff_hot | 36.4 | 44.9 | 53.3 | 57.2 | +3.1 |
| ff_hot_low | 24.5 | 28.7 | 32.9 | 34.8 | +2.9 |

Sixteen capacitors (1,600 um² per column) barely hold 32.5 ns at `ff_hot_low`, and 64 (6,400 um², most of the area of the column's 16 cells) still leave the dead time 0.8 to 1.6 ns short of the ideal bias. We do not propose decoupling alone.

## Compensating device in the cell

Stage 1, experiment `compensation`. Each cell gets one more nfet, Mk, with its gate on `vbias_dead` and drain and source on `busy_b`. When the latch sets, `busy_b` falls and Mk forms a channel, which takes charge from `vbias_dead` just as Mt4 and Mc6 give theirs back. At the trip `busy_b` rises and Mk gives it back as Mt4 takes its own again. Mk draws no static current. Drawn `bias_mirror` shared by 16 cells, ideal `vref_dead`, all fire. Dead time in ns and, in brackets, the `vbias_dead` step at the trip in mV.

| corner | without Mk | Mk 1/2 | Mk 2/2 | Mk 3/2 | Mk 4/1 | Mk 2/4 |
|---|---|---|---|---|---|---|
| tt | 24.9 (+63.9) | 33.1 (+28.1) | 44.3 (-1.6) | 58.4 (-24.3) | 47.4 (-7.2) | 71.0 (-38.6) |
| ss_cold | 28.8 (+44.6) | 35.5 (+16.5) | 44.8 (-7.5) | 56.5 (-26.3) | 46.8 (-11.0) | 67.7 (-38.5) |
| ss_hot | 28.1 (+70.4) | 34.3 (+29.7) | 42.7 (-4.6) | 53.3 (-31.9) | 44.5 (-9.5) | 64.3 (-51.0) |
| fs_cold | 28.7 (+43.1) | 35.6 (+16.7) | 45.3 (-6.6) | 57.6 (-24.5) | 47.3 (-10.3) | 69.2 (-36.2) |
| sf_hot_low | 23.4 (+76.2) | 29.7 (+33.0) | 38.2 (-2.4) | 48.9 (-30.6) | 40.0 (-8.1) | 59.8 (-49.7) |
| ff_hot | 31.2 (+76.7) | 42.7 (+37.5) | 58.3 (+3.9) | 77.7 (-20.3) | 63.4 (-4.1) | 94.6 (-34.7) |
| ff_hot_low | 21.8 (+76.0) | 27.6 (+35.7) | 35.5 (+1.8) | 45.5 (-25.1) | 37.3 (-4.1) | 55.6 (-43.7) |

Mk of 2/2 um leaves -7.5 to +3.9 mV at the trip, and the dead times come within -0.5 to +2.6 ns of those with the ideal bias. The channel charge of Mk follows the threshold and the gate voltage as that of Mt4 does, so the cancellation holds over the corners. Mk forms its channel only once `busy_b` is low, a little after Mt4 saturates, so a spike of 51 to 87 mV remains on the node at the turn-on. The per-column decoupling below cuts it to 19 to 32 mV.

## Buffer of vref_dead

Stage 1, experiment `buffer`. Five-transistor buffer with an nfet input pair, pfet mirror loads and a tail of 2/6 um from the column's `vbias_dead` (about 1 uA), unity gain, 6 nfet capacitors of 10 x 10 um at its output, fed by the poly divider. Cell with Mk 2/2, all fire. The divider tap is within 0.2 mV of 2/3 `vdd`, and the table gives `vref_dead` before the event minus 2/3 `vdd` in mV.

| corner | input 4/1, loads 2/2 | 4/2, 2/4 | 4/4, 2/4 | 8/4, 2/8 |
|---|---|---|---|---|
| tt | -3.2 | -2.9 | -2.4 | -2.9 |
| ss_cold | -9.1 | -8.7 | -7.2 | -63.0 |
| ss_hot | -3.7 | -3.8 | -3.2 | -9.6 |
| fs_cold | -4.0 | -3.5 | -2.8 | -3.1 |
| sf_hot_low | -5.1 | -5.8 | -4.7 | -53.3 |
| ff_hot | +3.4 | +0.7 | +0.6 | -0.6 |
| ff_hot_low | +0.2 | -1.7 | -1.6 | -3.4 |

The offset is systematic. The diode-side load has its source-gate voltage across it and the output-side load only `vdd`/3, and the two input devices see different drain voltages as well. Longer devices change it little, and loads of L = 8 um run out of headroom at 1.0 V with slow pfets. We chose the 4/4 input pair and 2/4 loads. Its offset of -7.2 mV at `ss_cold` lengthens the dead time by about 2 %. In the five mismatch samples below, which add the random offset of its 16 um² input pair, `vref_dead` lies between -7.2 and +0.9 mV of 2/3 `vdd`.

## Chosen design

`vref_divider`, one per block, is three `res_xhigh_po` resistors of 0.35 x 460 um (about 3.3 MOhm each) in series from `vdd` to `vss`, with the tap `vref_tap` at 2/3 `vdd`. It carries about 100 nA at 1.0 V. The poly resistor is a device type that the plan does not list yet.

`bias_column`, one per pixel column, copies the `bias_mirror` input pfet (its gate is the `ibias_dead` net) into its own nfet diode and buffers the tap:

| device | type | W / L (um) | function |
|---|---|---|---|
| Mpc | pfet_01v8_lvt | 8 / 8 | copy of Mpd, 1 uA into the column |
| Mnc | nfet_01v8_lvt | 2 / 6 | reference diode, gate `vbias_dead` |
| Mbd | nfet_01v8_lvt | 4 x 10 / 10 | decoupling of `vbias_dead` |
| Mi1, Mi2 | nfet_01v8_lvt | 4 / 4 | buffer input pair, `vref_tap` and `vref_dead` |
| Ml1, Ml2 | pfet_01v8_lvt | 2 / 4 | buffer mirror loads |
| Mbt | nfet_01v8_lvt | 2 / 6 | buffer tail, gate `vbias_dead` |
| Mrd | nfet_01v8_lvt | 6 x 10 / 10 | decoupling at the buffer output `vref_dead` |

| port | direction | function |
|---|---|---|
| `ibias_dead` | in | gate line of the `bias_mirror` input diode |
| `vref_tap` | in | divider tap, 2/3 `vdd` |
| `vbias_dead` | out | the column's ramp and tail bias |
| `vref_dead` | out | the column's trip reference |
| `vdd`, `vss` | inout | supplies |

`bias_mirror` stays as drawn. Its own `vbias_dead` branch (Mpm, Mnr) and its pfet divider then serve nothing in the column, and a later change of its layout can drop them. Both new cells are device lists in `xschem/draw/` drawn by `make schematics`. Neither has a layout yet.

## Chosen design on the schematic cell

Stage 2, experiments `column` (all fire) and `alone_column`. The cell carries Mk 2/2, and the bias comes from the drawn `bias_column` and `vref_divider`. Dead time of the cell under test in ns, steps at its trip in mV.

| corner | ideal bias | all fire | `vbias_dead` step | `vref_dead` step | `vref_dead` offset from 2/3 `vdd` | alone |
|---|---|---|---|---|---|---|
| tt | 43.5 | 45.1 | -0.7 | -10.7 | -2.4 | 44.2 |
| ss_cold | 42.2 | 45.7 | -3.6 | -10.4 | -7.2 | 44.4 |
| ss_hot | 41.4 | 43.9 | -2.1 | -11.5 | -3.2 | 43.0 |
| fs_cold | 43.2 | 45.6 | -3.2 | -9.1 | -2.8 | 44.2 |
| sf_hot_low | 37.3 | 39.5 | -1.1 | -12.1 | -4.7 | 38.7 |
| ff_hot | 58.8 | 59.6 | +1.2 | -12.2 | +0.6 | 59.0 |
| ff_hot_low | 35.6 | 36.7 | +0.7 | -11.2 | -1.6 | 36.3 |

All sixteen cells stay within 36.7 to 59.6 ns, and the cell alone within 0.2 to 2.2 ns of the ideal bias. The remaining shift is mostly the buffer's offset and dip, which lengthen the dead time.

## Extracted cell

The layout of `readout_cell` built from this branch was extracted with `signoff extract` (R and C), and the study adds Mk to that netlist as a device without parasitics of its own. ngspice multiplies only those devices of an `m` instance that carry their own `m`, and Magic writes none, so the study adds `m=1` to every extracted device. Without it the `m = 15` instance re-armed after 18 ns in a first run, which is why the `extracted` experiment was run again at b94f20d.

First, the extracted pixel bench as the sign-off run has it, one cell on the extracted `bias_mirror` (experiment `extracted_mirror`, b94f20d). It gives 44.46 ns at `tt` and 58.22 ns at `ff_hot`, against the sign-off figures of 44.5 and 58.4 ns, so the decks agree with the sign-off bench.

The sign-off bench flatters the dead time in two ways, and the column will not have either:

- Its `vbias_dead` carries one cell, and that cell's own kick lifts it enough to shorten the schematic dead time at `tt` from 43.5 ns (ideal bias) to 39.3 ns. With 15 idle cells on the node the same event lifts it by only 1 to 8 mV.
- The extracted `bias_mirror` gives `vbias_dead` 9.4 mV higher than its schematic at `tt` (597.7 against 588.3 mV) and 7.4 mV higher at `ff_hot`. Its diode Mnr is drawn as two fingers of 1/6 um, while the cell's Mt4 is one device of 2/6 um, so the two no longer match.

Experiment `extracted` (b94f20d), all 16 fire unless marked alone. Dead time of the cell under test in ns.

| corner | ideal bias | drawn mirror shared by 16 | chosen | chosen, alone | sign-off pixel bench |
|---|---|---|---|---|---|
| tt | 54.0 | 39.3 | 55.0 | 54.8 | 44.5 |
| ss_cold | 58.4 | 56.6 | 62.0 | 60.8 | 50.3 |
| ss_hot | 53.9 | 47.9 | 56.0 | 55.4 | 45.5 |
| fs_cold | 56.6 | 51.3 | 58.8 | 57.7 | 48.7 |
| sf_hot_low | 48.2 | 40.4 | 50.1 | 49.7 | 41.0 |
| ff_hot | 69.6 | 45.2 | 69.1 | 69.9 | 58.4 |
| ff_hot_low | 45.2 | 35.7 | 45.8 | 45.9 | 38.4 |

With any bias that has no kick the extracted cell runs 69.1 to 69.9 ns at `ff_hot`, above 67.5 ns. On the drawn shared mirror `vref_dead` falls by 90 to 147 mV at the trip, which lengthens the dead time, while `vbias_dead` rises by 29 to 61 mV, which shortens it, so 16 cells happen to stay inside the limits there. With 64 cells or after power-up they do not (findings 14 and 20).

Experiment `extracted_pixel` (4e208ae), the pixel bench on the extracted cell with the schematic `bias_mirror` (drawn) and with Mk on the drawn bias cells (chosen).

| figure | tt | ss_cold | ss_hot | fs_cold | sf_hot_low | ff_hot | ff_hot_low |
|---|---|---|---|---|---|---|---|
| event to hit (ns), drawn and chosen | 1.76 | 3.43 | 2.70 | 2.47 | 2.26 | 1.23 | 1.78 |
| dead time (ns), drawn | 49.07 | 55.39 | 50.08 | 53.34 | 43.93 | 62.75 | 40.57 |
| dead time (ns), chosen | 54.75 | 60.69 | 55.34 | 57.64 | 49.65 | 69.76 | 45.84 |
| afterpulse dead time (ns), drawn | 45.80 | 54.08 | 50.93 | 53.06 | 40.23 | 49.33 | 39.33 |
| afterpulse dead time (ns), chosen | 46.65 | 56.41 | 52.53 | 54.20 | 41.63 | 49.32 | 40.42 |
| anode drop (mV), chosen | 1.03 | 0.56 | 2.11 | 0.16 | 16.00 | 6.52 | 9.18 |
| set pulse (ns), chosen | 2.32 | 4.16 | 4.35 | 2.41 | 3.90 | 1.81 | 2.65 |
| idle current (uA), chosen | | | | | | 0.71 | |

The three flags (reset clears the hit, an event in reset is ignored, a second event is ignored) are 1 at every corner in both. Mk leaves event to hit unchanged and the set pulse within 0.01 ns, and adds 0.01 uA of idle current at `ff_hot`. The chosen dead time at `ff_hot` is 69.76 ns, so Mk cannot go in without a shorter ramp.

## Staggered events

Experiment `stagger` (ce4ce0b, `python3 study/bias/run.py stagger --corners ss_cold,ff_hot,ff_hot_low`). The cell under test fires the given time after the 15 others (before them if negative), so that their turn-on or trip lands in its own ramp. Dead time of the cell under test in ns.

| corner | -30 ns | -10 ns | +10 ns | +25 ns | +40 ns | +45 ns | +50 ns | all together |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 44.3 | 45.1 | 45.3 | 43.9 | 43.8 | 44.3 | 44.4 | 45.7 |
| ff_hot | 59.1 | 59.4 | 58.3 | 57.7 | 57.8 | 57.8 | 57.8 | 59.6 |
| ff_hot_low | 36.3 | 36.5 | 35.7 | 35.1 | 36.0 | 36.3 | 36.3 | 36.7 |

The spread is at most 1.9 ns. A cell that fires while the others' ramps run sees less of the buffer's dip, and the spike of the others' turn-on is smoothed by the decoupling.

## Power-up

Experiment `powerup` (b94f20d). `vdd` and the `ibias_dead` current ramp from zero in 1 us, `reset` is high from 10.01 to 10.03 us, and all 16 cells fire at 10.05 us. Levels in mV.

| corner | chosen: dead time (ns) | `vref_dead` at 4 us | at 6 us | at 8 us | at 10 us | drawn: dead time (ns) | drawn: `vref_dead` at 10 us |
|---|---|---|---|---|---|---|---|
| tt | 45.0 | 512.4 | 790.8 | 797.6 | 797.6 | 37.7 | 794.2 |
| ss_cold | 46.2 | 480.5 | 658.1 | 659.5 | 659.5 | no re-arm | 420.4 |
| ss_hot | 44.0 | 441.0 | 657.4 | 663.5 | 663.5 | 46.4 | 661.0 |
| fs_cold | 45.7 | 510.3 | 662.9 | 663.9 | 663.9 | 65.0 | 645.2 |
| sf_hot_low | 39.4 | 445.1 | 657.4 | 662.0 | 662.0 | 40.9 | 643.8 |
| ff_hot | 59.6 | 508.0 | 894.6 | 933.7 | 933.9 | 44.7 | 933.3 |
| ff_hot_low | 36.6 | 477.0 | 660.9 | 665.1 | 665.1 | 34.6 | 666.7 |

The column's `vbias_dead` is within 4 mV of its final level by 4 us and within 0.1 mV by 6 us at every corner. The buffer charges its 4 pF output at its tail current of about 1 uA, so `vref_dead` settles within 1 mV by 8 us, the slowest at `ff_hot`. The dead time after the 10 us wait equals the settled one to 0.5 ns. With the drawn mirror the divider is still 246 mV short at `ss_cold` after 10 us and the cell does not re-arm within the 150 ns run.

## Mismatch

Experiment `mismatch` (b94f20d), `tt` at 1.0 V, seeds 1 to 5, all fire. The `m = 15` instance draws one sample for all 15 cells, so its figures show one cell's spread and its kick on the shared lines is correlated, which overstates the residual kick against 15 independent cells.

| seed | chosen: cell under test (ns) | chosen: the 15 others (ns) | ideal bias: cell under test (ns) | `vref_dead` (mV) |
|---|---|---|---|---|
| 1 | 40.4 | 39.6 | 38.3 | 663.0 |
| 2 | 40.2 | 41.0 | 38.2 | 663.6 |
| 3 | 40.5 | 40.0 | 39.1 | 659.5 |
| 4 | 41.3 | 43.4 | 38.1 | 662.9 |
| 5 | 40.8 | 41.1 | 38.1 | 667.6 |

## Pixel bench on the schematic

Experiment `pixel_bench` (b94f20d), the pixel bench netlist at each corner on the schematic netlists. "Drawn" is the bench as it is, "Mk" the cell with Mk on the drawn `bias_mirror`, "chosen" the cell with Mk on `bias_mirror`, `vref_divider` and `bias_column`.

| figure | tt | ss_cold | ss_hot | fs_cold | sf_hot_low | ff_hot | ff_hot_low |
|---|---|---|---|---|---|---|---|
| dead time (ns), drawn | 39.32 | 39.68 | 38.34 | 40.45 | 33.85 | 53.02 | 31.84 |
| dead time (ns), Mk | 45.72 | 45.90 | 44.75 | 46.13 | 40.21 | 60.70 | 37.51 |
| dead time (ns), chosen | 44.25 | 44.48 | 43.00 | 44.27 | 38.80 | 59.01 | 36.30 |
| afterpulse dead time (ns), drawn | 33.77 | 33.45 | 36.51 | 37.26 | 28.51 | 37.77 | 29.84 |
| afterpulse dead time (ns), chosen | 34.40 | 34.52 | 37.51 | 37.72 | 29.45 | 38.49 | 30.72 |

Event to hit and the three flags are the same in all three. The set pulse moves by at most 0.01 ns, the anode drop by at most 0.04 mV and the idle current by at most 0.01 uA. On the schematic the drawn bench is below 32.5 ns at `ff_hot_low` (31.84 ns) and its afterpulse at `sf_hot_low` and `ff_hot_low`. The readout cell note (section Figures) gives these rows from the sign-off run on the extracted layout inside the limits, so only schematic-level runs are concerned.

## Periphery current

Experiment `periphery` (b94f20d): `bias_mirror`, `vref_divider` and four `bias_column` cells without readout cells, 1 uA into the `ibias_dead` pin. The current from `vdd` in uA, for the datasheet.

| corner | total from `vdd` | `bias_mirror` | of which the pin current | `vref_divider` | four `bias_column` | today's `bias_mirror` alone |
|---|---|---|---|---|---|---|
| tt | 10.005 | 2.001 | 1.000 | 0.118 | 7.886 | 2.001 |
| ss_cold | 9.519 | 1.989 | 1.000 | 0.098 | 7.432 | 1.989 |
| ss_hot | 9.831 | 1.998 | 1.000 | 0.098 | 7.734 | 1.998 |
| fs_cold | 9.529 | 1.993 | 1.000 | 0.098 | 7.438 | 1.993 |
| sf_hot_low | 9.939 | 1.998 | 1.000 | 0.098 | 7.843 | 1.998 |
| ff_hot | 10.243 | 2.086 | 1.000 | 0.120 | 8.037 | 2.086 |
| ff_hot_low | 10.015 | 2.032 | 1.000 | 0.116 | 7.868 | 2.032 |

Each `bias_column` carries about 1 uA in its diode and about 1 uA in its buffer. The periphery thus draws 8.5 to 9.2 uA beyond the pin current, of which about 1 uA is the unused Mpm and Mnr branch of `bias_mirror`.

## Cell proposal

The chosen bias relies on two changes to `readout_cell`. Both are now in the cell (Readout cell, Kick compensation and Dead time on the column bias), with the timing MiM at 5.05 um.

1. Add Mk, one line in the device list:

       Mk    nfet_01v8_lvt  D=busy_b G=vbias_dead S=busy_b B=vss    W=2 L=2 nf=1 mult=1

   Its gate area is 4 um², it draws no static current, and it loads `busy_b` with its overlap and junction capacitance until `busy_b` is low. The figures are in the sections Compensating device in the cell, Chosen design on the schematic cell and Extracted cell.

2. Shorten the ramp. Once the kick is gone, the extracted cell runs 69 to 70 ns at `ff_hot` on any bias, the ideal one included, against 67.5 ns. Experiment `recentred` (ce4ce0b) scales the timing MiM of the extracted netlist from 6.2 to 5.85 um and keeps the drawn MiM's parasitics.

| figure | tt | ss_cold | ss_hot | fs_cold | sf_hot_low | ff_hot | ff_hot_low |
|---|---|---|---|---|---|---|---|
| all 16 fire (ns) | 51.2 | 58.5 | 52.7 | 55.4 | 46.8 | 64.2 | 43.0 |
| pixel bench, dead time (ns) | 50.97 | 57.35 | 52.08 | 54.32 | 46.42 | 64.83 | 42.98 |
| pixel bench, afterpulse dead time (ns) | 45.51 | 55.65 | 51.31 | 52.87 | 40.94 | 48.45 | 39.54 |

Every other pixel row and flag holds as in the section Extracted cell. At 5.85 um the locked corners span 43.0 to 64.8 ns, which leaves 10.5 ns at the bottom and 2.7 ns at the top, so a side of about 5.6 um would centre the range. The side must be settled on the redrawn layout over the crossing grid, which this study did not run.

The sign-off figures today include the kick of the bench's single cell and a `vbias_dead` 9.4 mV high from the drawn `bias_mirror`, so neither change shows in them until the pixel bench takes its bias from `bias_column`. The layout of `bias_column` should draw its diode Mnc as one device of 2/6 um, like Mt4, and not as two fingers like Mnr in `bias_mirror`.

## Open points

- The poly resistor `res_xhigh_po` is a device type that the plan does not list. Its DRC and LVS in this flow were not tried.
- `bias_column` and `vref_divider` have no layout. They are in the sign-off library with `layout = ""`, and the pixel bench and the column schematic use their schematics.
- The sizes of `bias_column` are plain numbers from this study, not entries of the size table.
- `bias_mirror` keeps its Mpm and Mnr branch (1 uA) and its pfet divider, which the column no longer uses.
- The buffer's systematic offset is -7.2 mV at `ss_cold`. A folded or cascoded load would remove it at the cost of headroom at 1.0 V.
- Not run: the crossing grid with the new bias, mismatch with independent neighbour cells, and the new cells after extraction.
