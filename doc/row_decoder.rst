Row decoder
===========

``row_decoder`` selects one of the 16 rows of ``readout_column`` for reading. Row r is selected while ``row_addr`` reads r in binary, and then its ``row_sel`` is high and its ``row_sel_b`` low. The decoder has no enable, so exactly one row is always selected. Each address bit passes two inverters, which give its complement and its buffered true value. Two predecoders of four NAND2 and inverters each decode the bit pairs (``row_addr_1``, ``row_addr_0``) and (``row_addr_3``, ``row_addr_2``), and each row has a NAND2 of one line from each predecoder, driving ``row_sel_b``, and an inverter from ``row_sel_b`` onto ``row_sel``. The 160 transistors are ``nfet_01v8_lvt`` at L = 0.15 um and ``pfet_01v8_lvt`` at L = 0.35 um.

The widths come from the size table that the decoder sizing script writes (Periphery sizing, section Row decoder). The device list ``xschem/draw/row_decoder.devices`` names them as table entries, ``xschem/draw/row_decoder.py`` draws the schematic and its symbol from it, and ``make`` exports the sheet as ``build/doc/row_decoder.svg``.

Ports
-----

==================================  =========  =====  ===============================================================
port                                direction  layer  place
==================================  =========  =====  ===============================================================
``row_addr_0`` to ``row_addr_3``    in         m1     left edge, bit k in row k, 5.02 um above the row's lower edge
``row_sel_0`` to ``row_sel_15``     out        m3     right edge, on the ``row_sel`` track of ``readout_cell`` row r
``row_sel_b_0`` to ``row_sel_b_15`` out        m3     right edge, on the ``row_sel_b`` track of ``readout_cell`` row r
``vdd``, ``vss``                    inout      m2     vertical tracks from the bottom edge to the top edge
==================================  =========  =====  ===============================================================

The edges file ``layout/row_decoder.edges`` gives every position. It also declares the address and predecoded lines, which run from the bottom edge to the top edge on m2 as well.

Layout
------

The decoder is 30 x 320 um and sits left of the 16 x 4 array, so that row r of the decoder abuts row r of ``readout_cell`` copies. It is built from sixteen row cells of 30 x 20 um, abutted without flips. Row cell r holds the NAND2 and the driver of row r and one unit of the address path:

- rows 0 to 3 hold the two inverters of address bit 0 to 3,
- rows 4 to 7 hold the NAND2 and inverter of predecoder line a0 to a3,
- rows 8 to 11 hold those of predecoder line b0 to b3,
- rows 12 to 15 hold their row only.

Each row cell has one pair of rows, n below and p above, placed by the row planner between a vss rail 0.42 um above its lower edge and a vdd rail on top of the p row. The 18 m2 tracks lie on the left, over the rails only, and the rows start right of them. A device is folded into the fewest fingers of at most 4.4 um that split its width on the 5 nm grid. The router connects each row cell on its own, the gates and drains to the tracks included, and the row lines rise through via2 landings near the right edge onto metal 3. The rails' taps and metal end 0.3 um inside the side edges. Their n-well reaches the right edge and joins the n-well of the guard ring of ``readout_cell``, which is also ``vdd``.

The generator stops when a row line is declared elsewhere than the row track of ``readout_cell`` plus 20 um per row, when a pin or the ``vdd`` and ``vss`` tracks are missing, when a track or pin lies off the routing grid, when the outline is not 16 rows of ``readout_cell`` high, and when a net of a row cell stays unrouted.

Verification
------------

``make test`` ran on commit 44041bf, and the other runs on commit d917164, which adds only documents.

================================================  =============================================================  ==========================================================
what                                              run                                                            result
================================================  =============================================================  ==========================================================
address walk on the schematic netlist at tt       ``make test`` (``tests/row_decoder.test``)                     each of the 16 addresses selects its own row and no other
schematic against the sizing script's netlist     ``make test``                                                  160 devices, same connections and widths
decoder beside two ``readout_tile`` copies        ``make test``                                                  clean in Magic full DRC, each row line joins its tile row
DRC, KLayout deck and Magic full rules            ``signoff run signoff/readout_column.toml --only drawn -j 2``  pass
LVS                                               same run                                                       160 devices and 38 ports match
parasitic extraction                              same run                                                       1497 fF and 8299 resistors of wiring
address walk on that extracted netlist at tt      the walk of ``tests/row_decoder.test``, run by hand            each of the 16 addresses selects its own row and no other
================================================  =============================================================  ==========================================================

The sizing script simulates its own netlist of the decoder. It has the same 160 devices with the same widths, lengths and connections, and the same drain and source areas and perimeters. It leaves out ``nrd`` and ``nrs``, so its devices take the model's default of 0.14/W squares where the schematic gives 0.29/W. At the model's sheet resistance of about 460 ohm per square for the row NAND2 nfets, that is about 12 ohm more on each of their drain and source in the schematic, if the model counts these squares. We did not simulate the difference.
