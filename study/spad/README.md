# SPAD range study

The pixel bench drives `readout_cell` with the bench SPAD model of `benches/spad_model.sch`. Its three electrical figures are estimates, and the cell has to work for a SPAD that differs from them. We sweep each of them on the pixel bench at the seven locked corners and give the range over which every pixel row of the specification holds. The range is meant for the datasheet.

## Model parameters

The model takes the three figures as subcircuit parameters. Their defaults are the values the bench has always used, so a plain `xspad anode event vss spad_model` is the model of the architecture's table.

| parameter | meaning | default |
|---|---|---|
| `cj` | junction capacitance, anode to `vss` | 150 fF |
| `vov` | excess bias V_OV, the anode level at which the avalanche stops, and 0.1 V above the trigger level | 1.0 V |
| `rav` | avalanche series resistance, so the avalanche current is (V_OV - V(anode)) / `rav` | 2 kOhm |

The 20 uA latching current and the trigger by a 1 ns event pulse are unchanged. For scale, the Barcelona GAPD thesis (section 3.1.1) works at 1 V of overvoltage and gives 540 fF for a 20 x 100 um sensor plus 10 to 30 fF of parasitic capacitance at the sensing node, and section 2.4.1 of the same thesis describes how the series resistance and the node capacitance set the quenching time. The front end follows the KIT HV-CMOS thesis (sections 4.2.2 and 4.2.3), whose simulation also rests on an estimated detector capacitance.

The defaults leave the pixel bench unchanged to the digits it prints. `signoff sim signoff/readout_column.toml pixel --corner tt --schematic --samples 0`, and the same at `ss_cold`, print the same figures before and after the change (commits 7c608ac and 1888c33). Two values move in their last digit: the intermediate measure `idle_unselected` at `ss_cold` (6.5653e-10 to 6.5654e-10) and the six-digit row line of the afterpulse dead time at `tt` (33.7692 to 33.7691 ns). We traced the first to the junction capacitance, which ngspice reads from the literal `150f` one unit in the last place away from the parameter's value. Putting the literal back in the deck restores it. The monoflop study's reference point (`python3 study/monoflop/run.py --reference`) gives the same measures to all six digits with either model.

## Method

`python3 study/spad/run.py` runs the study on the schematic netlists. It builds `pixel.spice`, `readout_cell.spice` and `bias_mirror.spice` with `make`, and for each point writes a deck from the netlisted pixel bench:

- the bench's own model library, supply and copies of the two cells are dropped, and the cells' netlists are included in their place;
- the corner is set from the locked specification with the kit's files, as `signoff sim` does, and ngspice runs with the sign-off command's settings (`ngbehavior=hsa` among them), one thread, seed 1;
- the SPAD instance gets `cj`, `vov` and `rav`;
- the afterpulse of pass C fires where the anode falls through `vov` - 0.1 V, the model's trigger level, rather than at the bench's fixed 0.9 V.

With the default model the study prints the same figures as `signoff sim ... --schematic --samples 0` at `tt` and `ss_cold`, to the digits that `signoff sim` prints.

A point holds when every pixel row of `signoff/readout_column.limits.toml` and `signoff/readout_column.toml` holds at every corner where the row applies. The mismatch rows are left out, because each corner runs once. A figure that ngspice cannot measure (a re-arm that never happens, for example) fails its row, and a figure that is missing without a failed measure, garbled or not a finite number stops the study.

For each parameter the study runs a grid with the others at their defaults, then bisects each end to 5 % (`cj`, `rav`) or 10 mV (`vov`) at the corners that missed just past it, and runs the end found at every corner. Then it takes the eight corners of the box of all ends, and if any of them misses it shrinks the box toward the default model by one factor for all three parameters (on a log scale for `cj` and `rav`) until every box corner holds. At most two runs go at once. A run folder whose deck is unchanged (the deck carries a digest of the cell netlists) is read again instead of being run again.

`python3 study/spad/run.py --extracted build/extracted` repeats the end search with the extracted `readout_cell` and `bias_mirror` from `signoff extract signoff/readout_column.toml readout_cell bias_mirror`. An extracted run takes about two minutes, so each end is searched only at the corners that missed just past the schematic end, to 10 % (`cj`, `rav`) or 20 mV (`vov`). `--box CORNER` with `--extracted` shrinks the box of the extracted ends the same way, judged at `ss_cold` on the box corner that binds on the schematic, and then runs all eight box corners at each corner named. `--variant INSTANCE:KEY=VALUE --edge QUANTITY SIDE` searches one end again with a device of the `readout_cell` schematic netlist changed, for the proposal below.

Results go to `build/study/spad/`, one folder per run under `schematic/runs/`, `extracted/runs/` and `variants/`.

## Results on the schematic

The figures in this section come from `python3 study/spad/run.py` at commit 0f51c48 (`build/study/spad/results.txt`). It read back the 527 run folders that earlier runs of the same decks had made from commit 7833320 on.

With the default model three rows already miss on the schematic, so they are left out of the schematic range. They hold on the extracted netlists, which the sign-off judges.

| row | corner | schematic | extracted, sign-off at 2a6eddd |
|---|---|---|---|
| dead time | `ff_hot_low` | 31.8 ns | 38.4 ns |
| afterpulse dead time | `ff_hot_low` | 29.9 ns | 37.1 ns |
| afterpulse dead time | `sf_hot_low` | 28.5 ns | 37.7 ns |

One at a time, with the other two parameters at their defaults:

| parameter | low end | missed just below by | high end | missed just above by |
|---|---|---|---|---|
| `cj` | 62 fF | afterpulse dead time at `ss_cold` (32.47 ns at 59 fF) | 221 fF | second-event flag at `ff_hot` (227 fF) |
| `vov` | 0.731 V | event to hit at `ss_cold` (4.02 ns at 0.725 V) | 1.094 V | second-event flag at `sf_hot_low`, afterpulse dead time at `ss_cold`, `ss_hot` and `fs_cold` (1.1 V) |
| `rav` | 0.5 kOhm or less | nothing on the grid | 10.8 kOhm | event to hit at `ss_cold` (4.07 ns at 11.3 kOhm) |

Each end was run at all seven corners and holds there, apart from the three rows above. The grid for `rav` starts at 0.5 kOhm, so no lower end was searched. Beyond the high end of `cj` the cell fails abruptly. At 300 fF several corners never re-arm, and at 400 fF the anode stays partway up after `reset` at every corner.

The eight corners of the box of these ends do not all hold. The corner of the largest junction, the lowest excess bias and the slowest avalanche binds, through event to hit at `ss_cold`. Every box corner holds once the box is shrunk to 0.5625 of the way from the default model to the ends:

| parameter | box on the schematic |
|---|---|
| `cj` | 91 to 187 fF |
| `vov` | 0.849 to 1.053 V |
| `rav` | 0.92 to 5.2 kOhm |

## Results on the extracted netlists

The figures in this section come from `python3 study/spad/run.py --extracted build/extracted` at commit ade34a4, read back at commit c0a15f4 (`build/study/spad/extracted.txt`), with the netlists that `signoff extract` wrote from the layout of commit 7c608ac. The layout of `readout_cell`, `bias_mirror` and `readout_tile` is the same at every commit of this branch (`make xor BASE=7c608ac` at commit 1888c33 gives XOR EMPTY for all three). With the default model the extracted runs give the sign-off figures of the Readout cell note at `ss_cold`, `ss_hot`, `fs_cold`, `sf_hot_low` and `ff_hot`, to the digits shown there.

| parameter | schematic end | extracted end | missed just past the extracted end by |
|---|---|---|---|
| `cj`, low | 62 fF | 25 fF or less | nothing on the grid, at `ss_cold` |
| `cj`, high | 221 fF | 201 fF | second-event flag at `ff_hot` (211 fF); at 221 fF the afterpulse dead time is 75.1 ns there |
| `vov`, low | 0.731 V | 0.832 V | event to hit at `ss_cold` (4.13 ns at 0.815 V) |
| `vov`, high | 1.094 V | 1.094 V | second-event flag at `sf_hot_low`, afterpulse dead time 31.0 ns at `ss_cold` (1.1 V) |
| `rav`, high | 10.8 kOhm | 3.77 kOhm | event to hit at `ss_cold` (4.01 ns at 3.97 kOhm) |

Each extracted end was run only at the corners that missed just past the schematic end (`ss_cold` for both ends of `vov` and `rav` and the low end of `cj`, `ff_hot` for the high end of `cj`, and `fs_cold`, `sf_hot_low`, `ss_cold` and `ss_hot` for the high end of `vov`). The ends of the excess bias agree at the top, where the hold level of the anode decides. Event to hit is 3.44 ns at `ss_cold` on the extracted cell against 2.08 ns on the schematic, so the two ends that event to hit sets move most, `vov` from 0.731 to 0.832 V and `rav` from 10.8 to 3.77 kOhm. The low end of `cj` moves the other way, because the extracted afterpulse dead time at `ss_cold` is 49.6 ns against 33.4 ns on the schematic.

The one-at-a-time search never ran the low end of `rav` on the extracted cell, because the schematic holds at 0.5 kOhm. The extracted cell does not. With the default `cj` and `vov`, 0.5 kOhm misses the afterpulse dead time at `ss_cold` (3.47 ns), so its low end lies between 0.5 and 1 kOhm there. We have not yet looked at the waveforms of this case.

The box of the extracted ends was shrunk with only its three binding ends moving in (the largest `cj`, the lowest `vov` and the highest `rav`), judged by event to hit at `ss_cold` (`--extracted build/extracted --box ss_cold --box ff_hot --box ff_hot_low` at commit dfd88c9, `build/study/spad/extracted_box.txt`). The search stopped at 0.47 of the way, where that corner gives 3.95 ns against 4.01 ns at half the way. Of the eight box corners, the two with 0.5 kOhm that miss are the ones above, with afterpulse dead times of 1.8 and 4.1 ns at `ss_cold`. With the low end of `rav` at 1 kOhm, all eight corners hold at `ss_cold`, `ff_hot` and `ff_hot_low` (`--point` runs at commit 4cf5307, `build/study/spad/points_extracted.txt`).

The eight corners of the final box on the extracted netlists, with the figures nearest their limits:

| `cj` | `vov` | `rav` | event to hit, `ss_cold` | afterpulse dead time, `ff_hot_low` | every row |
|---|---|---|---|---|---|
| 25 fF | 0.921 V | 1 kOhm | 2.98 ns | 34.1 ns | holds |
| 25 fF | 0.921 V | 2.69 kOhm | 3.14 ns | 34.2 ns | holds |
| 25 fF | 1.094 V | 1 kOhm | 2.89 ns | 34.2 ns | holds |
| 25 fF | 1.094 V | 2.69 kOhm | 3.01 ns | 34.3 ns | holds |
| 172 fF | 0.921 V | 1 kOhm | 3.33 ns | 37.2 ns | holds |
| 172 fF | 0.921 V | 2.69 kOhm | 3.95 ns | 37.2 ns | holds |
| 172 fF | 1.094 V | 1 kOhm | 3.15 ns | 34.6 ns | holds |
| 172 fF | 1.094 V | 2.69 kOhm | 3.56 ns | 35.1 ns | holds |

"Every row" covers `ss_cold`, `ff_hot` and `ff_hot_low`.

## Supported range

For the datasheet we state the box on the extracted netlists, because the sign-off judges the extracted cell. The values are the run values rounded inward.

| parameter | supported range | default | binding end |
|---|---|---|---|
| junction capacitance | 25 to 170 fF | 150 fF | event to hit at `ss_cold` above, with the lowest excess bias and the slowest avalanche; 25 fF is the end of the grid |
| excess bias | 0.93 to 1.09 V | 1.0 V | event to hit at `ss_cold` below, second-event flag at `sf_hot_low` above |
| avalanche series resistance | 1.0 to 2.6 kOhm | 2 kOhm | afterpulse dead time at `ss_cold` below, event to hit at `ss_cold` above |

One parameter at a time, with the other two at their defaults, the extracted cell holds further, up to 200 fF, from 0.84 V and up to 3.7 kOhm. The lower end of the junction capacitance was not found, since 25 fF is the end of the grid.

The box was run on the extracted netlists at `ss_cold`, `ff_hot` and `ff_hot_low` only. The other four corners were not run there, and `sf_hot_low`, which sets the top of the excess bias when the other two parameters are at their defaults, is among them. The high end of the excess bias is a property of the 1.0 V supply and should be stated with it (see below).

## What sets each end

**Largest junction.** When the hold-off ends, the re-arm pulse turns on Mrea (`nfet_01v8_lvt`, W = 1 um, L = 0.15 um), which must pull the anode from `vdd` to below 0.1 `vdd` before the pulse ends. The pulse length is set by Mo3 (`pfet_01v8_lvt`, W = 0.42 um, L = 2 um), which slowly lifts `arm_late`. The charge is largest at 1.4 V, where the fast devices also give the shortest pulse, so `ff_hot` binds. On the schematic at 227 fF the pulse ends with the anode still above 0.14 V and the native hold-down Mhd takes another 10 ns to finish. The dead time jumps from 53.6 to 64.2 ns, and the second-event pass re-arms 4 ns apart from the first, which fails the flag. On the extracted cell the same happens at 211 fF.

**Lowest excess bias and slowest avalanche.** Both slow the anode rise that the skewed comparator Mcp and Mcn must see, so event to hit at `ss_cold` binds, where the nfet threshold is highest. On the schematic the low end of `vov` lies close to that threshold and hardly moves with the comparator. The remaining budget is the delay of the rest of the event path, which the extracted cell spends about 1.36 ns more of at `ss_cold`. Near the extracted ends at `ss_cold`, event to hit grows by 0.15 ns for 17 mV less excess bias and by 0.065 ns for 0.2 kOhm more series resistance.

**Highest excess bias.** At 1.0 V the inhibition pfet Minh can lift the anode no higher than `vdd`, and it stays 16 mV below at `sf_hot_low`. The model triggers while the anode is below `vov` - 0.1 V, so above about 1.09 V the SPAD is armed during the hold-off and a second photon starts a second avalanche. This end belongs to the architecture at 1.0 V, and no sizing of Minh can move it past 1.1 V.

**Smallest junction.** On the schematic the afterpulse fires earlier when a small junction is re-armed quickly, before the timing node is fully precharged, so its dead time at `ss_cold` falls to 32.5 ns near 60 fF. The extracted cell has 16 ns more there and holds down to 25 fF. At `ff_hot_low` its afterpulse dead time falls from 37.1 ns to 34.0 to 34.3 ns at 25 fF, the least margin on that side.

## Proposal for the cell

We changed one device at a time in a copy of the `readout_cell` schematic netlist and searched the end again (`--variant`, at commit c0a15f4, `build/study/spad/variants/`). These are schematic figures, and each change needs the extracted check before it is adopted.

| end | change | end on the schematic, before and after | other effects at the default model |
|---|---|---|---|
| `cj`, high | Mrea W = 2 um | 221 to 431 fF, then event to hit at `ss_cold` fails at 451 fF | dead time 0.4 to 1.1 ns shorter (31.2 ns at `ff_hot_low`) |
| `cj`, high | Mo3 L = 4 um (longer re-arm pulse) | 221 fF to above 550 fF, every corner holds at 550 fF | afterpulse dead time 10 to 18 ns longer, idle current at `ss_cold` from 0.004 to 0.39 uA |
| `vov`, low | Mcn W = 3 um | 0.731 to 0.706 V | event to hit up to 0.06 ns shorter |
| `vov`, low | Mcn W = 3 um and Mcp L = 2 um | 0.731 to 0.706 V | event to hit up to 0.05 ns shorter |
| `vov`, low | Mh1 W = 2.52 um and Mdp2 W = 3 um | no gain, 0.731 V then misses (4.11 ns) | event to hit at `ss_cold` 2.08 to 1.87 ns, idle current at `ff_hot` 0.65 to 0.76 uA |
| `rav`, high | Mcn W = 3 um | 10.8 to 11.3 kOhm | the same variant as the first `vov` row |
| `vov`, high | Minh W = 8 um | no change, 1.094 V | anode drop at `sf_hot_low` 15.1 to 7.6 mV, dead time 0.3 to 0.9 ns longer |

We propose:

- a longer re-arm pulse (Mo3 at L = 4 um), or a wider Mrea (W = 2 um), for the largest junction. Either about doubles the high end of `cj` on the schematic. The longer pulse also lengthens the afterpulse dead time, which would help at `ff_hot_low` and `sf_hot_low`, but its idle current at `ss_cold` needs to be understood first;
- no change to the comparator for the low end of `vov` and the high end of `rav`. They are set by the nfet threshold at `ss_cold` and by the delay of the extracted event path, so the gain must come from that path's wiring and loads. From the slopes above, each 0.1 ns saved at `ss_cold` moves the low end of `vov` down by about 11 mV and the high end of `rav` up by about 0.3 kOhm;
- no change for the highest excess bias. The datasheet should state it as a limit of the 1.0 V supply.

## Open points

- The low end of `rav` on the extracted cell lies between 0.5 and 1 kOhm at `ss_cold` and was not searched further. The cause of the short afterpulse dead time there has not been examined.
- The extracted box was run at `ss_cold`, `ff_hot` and `ff_hot_low` only, and each extracted end only at the corners named above.
- On the schematic the dead time at `ff_hot_low` and the afterpulse dead time at `ff_hot_low` and `sf_hot_low` already miss with the default model.
- The longer re-arm pulse of the proposal raises the idle current at `ss_cold` on the schematic from 0.004 to 0.39 uA, which no row limits there, but whose cause we have not found.
- The afterpulse of pass C depends on the excess bias. The study moves its level with `vov`, while the pixel bench keeps 0.9 V.
