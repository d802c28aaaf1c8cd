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

The defaults leave the pixel bench unchanged. `signoff sim signoff/readout_column.toml pixel --corner tt --schematic --samples 0`, and the same at `ss_cold`, print every figure to the same digits before and after the change (commits 7c608ac and 8e0014f). One intermediate measure, `idle_unselected` at `ss_cold`, moves from 6.5653e-10 to 6.5654e-10, because ngspice reads the literal `150f` one unit in the last place away from the parameter's value. The monoflop study's reference point (`python3 study/monoflop/run.py --reference`) gives the same measures to all six digits with either model.

## Method

`python3 study/spad/run.py` runs the study on the schematic netlists. It builds `pixel.spice`, `readout_cell.spice` and `bias_mirror.spice` with `make`, and for each point writes a deck from the netlisted pixel bench:

- the bench's own model library, supply and copies of the two cells are dropped, and the cells' netlists are included in their place;
- the corner is set from the locked specification with the kit's files, as `signoff sim` does, and ngspice runs with the sign-off command's settings (`ngbehavior=hsa` among them), one thread, seed 1;
- the SPAD instance gets `cj`, `vov` and `rav`;
- the afterpulse of pass C fires where the anode falls through `vov` - 0.1 V, the model's trigger level, rather than at the bench's fixed 0.9 V.

With the default model the study prints the same figures as `signoff sim ... --schematic` at `tt` and `ss_cold`, and with the extracted netlists the same as the sign-off figures in the Readout cell note (section Figures) at every corner it ran.

A point holds when every pixel row of `signoff/readout_column.limits.toml` and `signoff/readout_column.toml` holds at every corner where the row applies. The mismatch rows are left out, because each corner runs once. A figure that ngspice cannot measure (a re-arm that never happens, for example) fails its row, and a figure that is missing without a failed measure, garbled or not a finite number stops the study.

For each parameter the study runs a grid with the others at their defaults, then bisects each end to 5 % (`cj`, `rav`) or 10 mV (`vov`) at the corners that missed just past it, and runs the end found at every corner. Then it takes the eight corners of the box of all ends, and if any of them misses it shrinks the box toward the default model by one factor for all three parameters (on a log scale for `cj` and `rav`) until every box corner holds. At most two runs go at once. A run folder whose deck is unchanged (the deck carries a digest of the cell netlists) is read again instead of being run again.

`python3 study/spad/run.py --extracted build/extracted` repeats the end search with the extracted `readout_cell` and `bias_mirror` from `signoff extract signoff/readout_column.toml readout_cell bias_mirror`. An extracted run takes about two minutes, so each end is searched only at the corners that missed just past the schematic end, to 10 % (`cj`, `rav`) or 20 mV (`vov`). `--box CORNER` with `--extracted` shrinks the extracted ends into a box. `--variant INSTANCE:KEY=VALUE --edge QUANTITY SIDE` searches one end again with a device of the `readout_cell` schematic netlist changed, for the proposal below.

Results go to `build/study/spad/`, one folder per run under `schematic/runs/`, `extracted/runs/` and `variants/`.

## Results on the schematic

FILLED LATER
