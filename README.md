# kaklet

kaklet is a Tcl library of Magic layout primitives and of the SPAD photon-counting readout blocks built from them, on the SKY130 low-threshold devices at 1.0 to 1.4 V. The first block is `readout_column`, 16 rows by 4 columns of `readout_cell` with a row decoder, kept Hit-OR buses and a 4:1 column mux. This release carries `readout_cell`, its `bias_mirror` and `readout_tile`, a 2 x 2 array of the cell that proves the abutment, through layout and sign-off, and of the column periphery the `row_decoder`, described in the note Row decoder. `readout_column` itself is drawn as a schematic with its `column` and `idle` benches, described in the note Readout column. The rest of the periphery follows, and `signoff/pending` lists what is not built yet.

## Tools

| tool | use |
|---|---|
| xschem 3.4 | schematics and testbenches, netlisted by the build |
| ngspice | simulation (one thread per run) |
| Magic 8.3 with the `kaklet` package | layout generators, extraction |
| netgen | LVS |
| KLayout | the PDK's DRC deck, second method of the enclosure check |
| Icarus Verilog | behavioural model of the column (with the column) |
| tclsh 8.6 with tcllib | own tests (tcltest) |
| `signoff` | the sign-off command |

The PDK is found through `$PDK_ROOT` (sky130A). Only the last line `SIGNOFF PASS` of `signoff run` counts as signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Commands

    make             # every netlist, layout and view, from source, into build/ (schematic SVGs in build/doc/)
    make check       # own tests, the enclosure check and the kit's front-end rules, then signoff run signoff/readout_column.toml
    make sizing      # rewrites the size table sizing/sizes.tcl and its report doc/sizing.rst
    make schematics  # redraws the committed schematics from xschem/draw/ and the column benches from benches/draw.py
    make misses      # runs the tests kept as listed misses, which make test skips
    make xor BASE=c  # builds the layouts of commit c and XORs them with this tree's, shapes and labels

`.ci/run` installs what it needs and runs `make check`.

The keeper and row-decoder sizes come from `sizing/keeper.tcl` and `sizing/decoder.tcl`, which run ngspice on the kit's models at the locked corners (the keeper also on the crossing grid) and write the size table `sizing/sizes.tcl` with the report `doc/sizing.rst`. `make` builds both again under `build/sizing/`, and the sign-off run fails if they differ from the committed ones, so rerun `make sizing` after changing the readout cell or the scripts. A device list in `xschem/draw/` can give a size as an entry of the table, such as `W={keeper.w}` or `W={decoder.row_nand.wn}`, and the schematic drawer writes the value from `sizing/sizes.tcl` into the schematic. It stops on an entry the table lacks or a table it cannot read. The layout generators take their sizes from the schematic netlist, so `make schematics` after `make sizing` carries new sizes into schematic, layout and LVS together. The row decoder's list names the table this way, and the other periphery cells are meant to. The lists of `readout_cell` and `bias_mirror` give plain numbers. The `bias_mirror` placement follows the sizes it reads, and its generator stops with a named error when a size would bring Mdr's `vref_dead` bar onto another device or two of its met2 routes closer than the met2 space.

## Own checks

The guard-ring enclosure check applies the rule in Layout package, section Enclosure rule, to a GDS or Magic layout. It needs exactly the expected number of `readout_cell` instances, and for each one it searches from outside the instance's outline inward, over everything that is not ring tap (tap diffusion under n+ implant inside n-well), and fails if the search reaches a device (any diffusion on 65/20) inside the outline. Ring pieces that meet only at a corner count as open, and an instance with no device fails. The Magic method reads the rule's layers as drawn, through its own technology file `checks/enclosure.tech`, and judges Magic cells as the GDS that Magic writes from them:

    LAYOUT=build/gds/readout_column.gds TOP=readout_column CELL=readout_cell COUNT=64 \
        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/enclosure.tcl

`checks/enclosure_klayout.py` applies the same rule in KLayout, written separately with regions (`$PYTHON_EXE checks/enclosure_klayout.py LAYOUT TOP CELL COUNT`). Both print `N of M readout_cell rings not closed` for open rings, and a wrong count in other words. `tests/enclosure.test` runs both on drawn test cells and on changed copies of the built `readout_cell` (`tests/cases/enclosure/real.tcl` in Magic, and `stream.py` in KLayout for what Magic's kit cannot draw, such as a tap without its implant or a skewed array). `make enclosure-magic` and `make enclosure-klayout` each run one method on the built `readout_cell` in a one-instance wrapper and on `readout_tile` with a count of 4. `make enclosure` runs both and fails if either fails, and the sign-off faults of the guard ring run each method on its own.

Magic's full DRC does not report the kit's poly.7 rule (0.25 um of diffusion past a gate) where a diffusion changes width near a gate, and neither does signoff's DRC. The kit's KLayout deck holds the rule among its front-end rules, which are switched off as shipped. `checks/kit_rules.py LAYOUT TOP RULE ...` runs a copy of that deck, made at run time outside the repository, with only its front-end rules switched on and in flat mode, and fails if any listed rule has an error or cannot be read from the report. `make kit-rules` runs it with poly.7 on every built layout (Layout package, section Row planner).

The monoflop study is run with `python3 study/monoflop/run.py` outside CI. The read path study of the column mux is run with `python3 study/mux/run.py` outside CI, and with `--netlist` it runs the drawn `column_mux` at every corner. `tclsh study/mux/decoder_share.tcl` sizes the row decoder again for a list of address pin limits and reports its delays, without writing the size table. The Hit-OR keeper study is run with `tclsh study/hitor/hold.tcl` after `make`, also outside CI. It fails unless the keeper holds its bus at ff_hot, ff_hot_low and sf_hot_low and its removal shows on `sense` within 10 us at ff_hot and ff_hot_low. The SPAD range study, which gives the range of junction capacitance, excess bias and avalanche resistance that the cell supports, is run with `python3 study/spad/run.py` outside CI and described in `study/spad/README.md`.

## Layout of the repository

| folder | content |
|---|---|
| `xschem/` | cell schematics and symbols; the schematics are drawn by `xschem/draw/` from the device lists there, so edit the lists and run `make schematics` |
| `benches/` | testbenches and the SPAD model, whose junction capacitance, excess bias and avalanche resistance are parameters, which the build also netlists for the monoflop study; `benches/draw.py` draws the `column` and `idle` benches (`doc/column.rst`) |
| `layout/` | Magic Tcl generators and the cells' edges files; `layout/kaklet/` holds the primitives, the row planner, the router, the rule table and the edges reader (`doc/layout.rst`) |
| `checks/` | own checks, such as the guard-ring enclosure check |
| `sizing/` | keeper and row-decoder sizing scripts and the size table they write |
| `signoff/` | configuration, the locked specification and the pending list |
| `study/` | design studies run outside CI |
| `doc/` | notes and the design review table (the datasheet comes with the column) |
| `tests/` | own tests, with their inputs in `tests/cases/` |
