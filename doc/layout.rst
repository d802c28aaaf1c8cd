Layout package
==============

Every layout is drawn by a Magic Tcl generator in ``layout/`` on top of the ``kaklet`` package in ``layout/kaklet/``. A generator holds the placement and the net plan of its cell. The package holds the mechanisms that cells share. The readout cell is drawn with the row planner, the router, the named rules and the tapped rails, the bias mirror with the boxed primitives and the named rules, and the tile places copies of the readout cell against its edges. The row decoder is drawn as sixteen row cells with the row planner and the router (Row decoder, section Layout), and the Hit-OR keeper as one row pair with the same procedures, and the column mux as one row pair against the readout cell's edges.

Package
-------

===============  ===================================================================================
file             content
===============  ===================================================================================
``rules.tcl``    the design rules the generators use, by name (``kaklet::rule m2_space``), each with the kit rule it stands for
``draw.tcl``     snap to the 5 nm grid, rectangles recorded or painted in one paint order, contacts, vias, ports
``device.tcl``   single transistors with their pins as boxes
``matched.tcl``  common-centroid pair and mirror with dummies
``logic.tcl``    inverter and transmission-gate tiles
``ring.tcl``     taps and the n-well guard ring
``stack.tcl``    rows of fingers sharing diffusion (``fold``, ``abba_pair``, ``plan_stack``, ``draw_stack``), gate contacts on the routing grid
``rows.tcl``     the row planner, which places a cell's floorplan of n and p rows between tapped rails inside its outline
``route.tcl``    routing grid, shape store, tapped rails, the A* router over metal 1 and 2, via2 landings and probe labels
``edges.tcl``    reader of cell edges files
``netlist.tcl``  ports and device sizes of a subcircuit in the schematic netlist, refusing every line that is not a kit device
===============  ===================================================================================

The boxed primitives return their pins as rectangles, and the stacks return theirs as nodes of the routing grid. The router joins both. Its grid has a 0.23 um pitch, set by a 0.32 um metal square and the 0.14 um metal space, so two squares either overlap or are legally apart. ``router_reset`` starts a cell with its outline and the position of the first track, ``route_setup`` turns pins and drawn metal into terminals, and ``route_order`` takes the cell's own priority groups (the readout cell routes the supplies first, then the timing node and the comparator). Nets that fail are routed first in the next pass.

Cell edges
----------

A cell that others abut declares its edges in a plain file, read by ``kaklet::read_edges``. The cell's own generator reads the same file. It draws its tracks there and stops when its placement does not land on them, so a neighbour never has to read labels back from a built cell.

===========================================  ======================================================
record                                       meaning
===========================================  ======================================================
``outline WIDTH HEIGHT``                     the cell's outline from (0, 0)
``vertical NET LAYER X0 X1``                 a track from the bottom edge to the top edge
``horizontal NET LAYER Y0 Y1``               a track from the left edge to the right edge
``band NET LAYER INSET0 INSET1``             a closed band along all four edges, between these distances from the outline
``pin NET LAYER X0 Y0 X1 Y1``                a port inside the outline
===========================================  ======================================================

The reader fails on an unknown record, a wrong field count, a missing or repeated outline, and a shape given high edge first, outside the outline or narrower than its layer's minimum width. Every value must be a finite decimal number on the 5 nm manufacturing grid. The grid test works on the decimal digits as written, so ``22.1125`` fails in the reader instead of being snapped 2.5 nm by Magic, and ``Inf``, ``NaN``, ``1e309`` and ``1e-400`` fail as well.

On one layer, two records of the same kind (two vertical tracks, two horizontal tracks or two bands) must not overlap and must stand at least the layer's minimum space apart, whatever their nets. A vertical track, a horizontal track and a band always cross, so records of different kinds on one layer are accepted only when they carry the same net, and then they may overlap (a vdd band and a vdd track on m1, for example). A pin must keep the layer's minimum space from every track, band and pin of another net on its layer.

``layout/readout_cell.edges`` declares the readout cell (25.0 x 20.0 um):

===============  =====  ===================  ==========================
net              layer  kind                 position (um)
===============  =====  ===================  ==========================
``vref_dead``    m2     vertical             x 19.35 to 19.67
``vbias_dead``   m2     vertical             x 20.04 to 20.36
``reset``        m2     vertical             x 20.73 to 21.05
``data_b``       m2     vertical             x 21.42 to 21.74
``hitor``        m2     vertical             x 22.11 to 22.43
``vdd``          m2     vertical             x 22.80 to 23.35
``vss``          m2     vertical             x 23.72 to 24.27
``row_sel_b``    m3     horizontal           y 2.405 to 2.805
``row_sel``      m3     horizontal           y 3.325 to 3.725
``vdd``          nwell  band (guard ring)    0 to 0.84 from the outline
``vdd``          m1     band (guard ring)    0.275 to 0.565 from the outline
``spad``         m2     pin                  x 1.18 to 1.50, y 6.93 to 8.17
===============  =====  ===================  ==========================

The readout cell generator draws its guard ring from the n-well band, whose width it passes to ``kaklet::guard_ring``. It stops when the drawn n-well or m1 loop lies elsewhere than its declared band, when a band is missing or is one that the ring does not draw, and when the ring's centre line is not the 0.42 um origin of the rails and the routing.

``tests/edges.test`` measures the built readout cell against the file. The layer must cover every declared shape, a track must be no wider than declared within one minimum space of each edge it crosses, and between the outline and a band only declared shapes of the band's layer may lie. Shapes of the same net may join a band on its inner side, as the p rows' n-well does along the bottom edge. The vdd rails' m1 ends 0.26 um from the left and right edges, 15 nm outside the m1 band, and stands as a listed miss.

The row decoder brings its row lines out on the row tracks, and the Hit-OR keepers and the column mux will place their tracks against these positions.

Row planner
-----------

The readout cell and the periphery cells place their transistors with the row planner in ``rows.tcl``. A cell is drawn as pairs of device rows, one n row and one p row, stacked between tapped supply rails. The devices come from the schematic netlist through ``kaklet::read_devices`` and the outline from the cell's edges file through ``kaklet::read_edges``. The router must be reset to that outline before the planner runs, because the rows put their gate contacts and source and drain nodes on its tracks.

A floorplan is a list of pairs, lowest first, each written ``{KIND ENTRIES KIND ENTRIES}`` with the lower row before the upper one and a kind of ``n`` or ``p``. An entry of a row is one of these:

- ``NAME`` places the device folded into the fewest fingers of at most 2 um.
- ``{NAME COUNT}`` folds it into ``COUNT`` fingers.
- ``{pair A B}`` places two equal devices as a matched pair, dummy A B B A dummy.

``kaklet::check_floorplan`` stops unless every device of the netlist is placed exactly once, either by the floorplan or by name in the list of devices that the cell draws itself (the readout cell's MiM capacitor). Each device must be given with ``nf=1`` and ``m=1``, since the floorplan folds it. ``kaklet::place_rows`` also stops on a pair that is not one n and one p row, on an empty row, and on a device in a row of the other kind.

Within a row, fingers are placed from left to right in the order given, and each one is turned to share its diffusion with its left neighbour where they have a net in common. Series devices therefore share their inner node, as in a NAND2 or a NOR2, when they are listed next to each other. Fingers without a common net start a new island, and the islands are spread out in whole tracks up to the spread limit.

Where two fingers of unequal width share a source or drain, the wider diffusion stops 0.075 um (poly.4) short of the narrower gate and must still run 0.25 um (poly.7) past its own gate, so the two gates must be 0.325 um apart. Two 0.15 um gates on either side of one column are 0.31 um apart on the 0.23 um grid. ``plan_stack`` therefore moves such gates off their tracks until they are 0.325 um apart, each no nearer than 0.055 um (licon.11) to a contact, and keeps their gate contacts on the tracks. It stops with a named error where the contacts leave no room, as in a chain of four fingers of alternating width or with 0.17 um gates. ``tests/stack.test`` holds both orders of a pair, a narrow gate between two wide ones and both refusals.

Neither Magic's full DRC nor signoff's DRC reports poly.7 at such a step. The kit's KLayout deck holds the rule among its front-end rules, which are switched off as shipped. ``make kit-rules`` runs ``checks/kit_rules.py`` on every built layout, which runs a copy of that deck with only its front-end rules switched on, flat, and fails on any poly.7 error. ``tests/kit_rules.test`` runs it on drawn gates with 0.25 and 0.245 um of diffusion on either side, on the step with the gates 0.31 and 0.325 um apart, and on a faulty cell placed twice, and the stack test runs it on its drawn rows.

The rows are stacked upward from the first rail as follows:

- The lower row's diffusion lies the first-row clearance above the first rail, with its gate contacts above it.
- The upper row's gate contacts lie one contact level above the lower row's, and its diffusion above them. The n-well boundary runs halfway between the two rows' contacts.
- The next rail lies the rail spacing (half a contacted tap and the diffusion space) above the upper row's diffusion. It is shared with the lower row of the next pair, which must therefore be of the same kind as the upper row below it.
- The last rail is moved up to its space from the top edge, unless stretching is turned off.

The rows are strapped in li to their rails. A vdd rail's n-well runs 0.6 um past the rail's centre line, and it stops at the outline unless that would cut into the well's enclosure of the tap, as for a rail on the bottom or top edge. ``kaklet::draw_rows`` returns the rows' pins and the rails it drew. The planner stops with the cell's name when the rows need more width or height than the outline gives, for example ``nand2: the rows need 4.625 um of height, the outline is 4.620 um high``.

==================  ====================================  ===========================================================
option              default                               meaning
==================  ====================================  ===========================================================
``-start``          first track at or past 0.325 um       x of the first source and drain column of every row
``-right``          0.18 um                               least space from the end of the longest row to the right edge
``-spread``         the value of ``-right``               islands are spread out to this far short of the right edge
``-bottom``         0                                     centre line of the first rail above the bottom edge
``-clearance``      0.475 um                              first rail's centre line to the first row's diffusion
``-top``            0 for both nets                       least space from the last rail's centre line to the top edge, given by net (``{vdd D vss D}``)
``-stretch``        1                                     moves the last rail up to that space from the top edge
``-outer``          none                                  nets whose rails the cell draws itself at ``-bottom`` from the bottom and top edges
``-vdd``, ``-vss``  ``tap`` 0.18 um (vdd) or 0,           rail ends as ``{tap INSET metal INSET cut INSET}``, the tap and metal 1 inset from the side edges, the contacts from the tap's ends
                    ``metal`` 0, ``cut`` 0.12 um
==================  ====================================  ===========================================================

With the defaults, a cell without a guard ring starts with a rail centred on its bottom edge and ends with one centred on its top edge, so cells stacked on each other share their rails. The rails' metal runs from edge to edge, and the vdd tap stops 0.18 um short of the side edges to stay inside the well, which ends at the outline. The first column at 0.325 um or more and the right margin of 0.18 um keep the p diffusion inside the same well.

The readout cell uses the options for its guard ring, whose centre line at 0.42 um is its first and last vdd rail (``-outer vdd -bottom 0.42``). Its first row is kept 0.51 um from that line, because the ring's tap reaches 0.035 um further in than a rail's tap. A vss rail on top keeps 1.175 um from the top edge to clear the ring's well, a vdd rail keeps 0.42 um, and the last rail stays where the rows end (``-stretch 0``). Its vdd rails end half their width short of the ring's centre line with their contacts 0.58 um in from the tap's ends, and its vss rails end with their tap 1.0 um and their metal 0.8 um from the side edges. Its rows start at 1.34 um and end at least 1.18 um from the right edge, and their islands are spread out to 5 um short of the right edge, so that a row that needs more runs on under the metal 2 column tracks.

The planner was moved out of the readout cell's generator without changing a shape. ``make xor BASE=7c608ac`` at commit de7f848 printed ``XOR EMPTY`` for ``readout_cell``, ``bias_mirror`` and ``readout_tile``.

``tests/rows.test`` draws an inverter, a NAND2, a NOR2, a transmission gate and a cell of two row pairs from the netlists in ``tests/cases/rows/`` with the default options, routes them and checks each one in full Magic DRC and in netgen against its netlist. The same file holds the refusals and the placement limits, each with a case just past the limit.

Hit-OR keeper
-------------

``hitor_keeper`` sits on top of each pixel column, at the end of its Hit-OR bus. ``layout/hitor_keeper.edges`` declares it 25.0 x 9.2 um, as wide as the readout cell, with the same seven column tracks at the same positions, so that its tracks meet the column's at the shared edge. ``data_b``, ``vbias_dead`` and ``vref_dead`` only pass through. The edges file also declares the ``sense`` pin on metal 2 (x 17.51 to 17.83, y 7.32 to 8.24), where the column's OR picks it up.

The cell has one pair of rows and no guard ring. The p row lies on a vdd rail along the bottom edge, so that its n-well meets the readout cell's guard ring, and the n row lies under a vss rail along the top edge. The p row holds the reset inverter's pfet, the precharge pair with one finger each, the keeper and the sense pfet in that order, so the precharge's series node and its drain on the bus share diffusion with the keeper. The islands are spread out to 0.5 um short of the first column track. The generator uses the planner's defaults otherwise and routes the supplies first, then ``hitor`` and ``reset_b``. The vdd and vss tracks drop onto the rails of their nets through via1. Both rails lie on an edge, where the via would pass the end of the track, so the via moves just inside the outline onto a patch of metal 1 that joins the rail.

``tests/hitor.test`` extracts the built cell and checks it in full Magic DRC, alone and placed on top of a built readout cell, and compares it with its netlist in netgen. It also checks that the two edges files give the same column tracks, and that the comparison fails against a netlist with a wider keeper.

At commit b9c3205, ``make test`` passed these tests, and ``signoff run signoff/readout_column.toml --only drc,lvs -j 2`` passed DRC and LVS of all four cells, the keeper included. Placed on a readout cell, the keeper adds no marker of Magic's full DRC in itself or within 1 um below the shared edge. The readout cell alone shows eight via.5a markers in Magic's full DRC where its vss track drops onto its vss rails near the right edge (x 24.21 to 24.27 um, y near 5.8 and 18.3 um), while the sign-off DRC passes it, so the abutment test looks only at the band above them. Both rails of the keeper are centred on its edges, so the cell above it must put a vss rail on the shared edge.

Readout tile
------------

``readout_tile`` is a 2 x 2 array of ``readout_cell``, drawn by ``layout/readout_tile.tcl`` from the edges file and signed off as a cell of its own, so DRC and LVS of the abutment are proven before the column is drawn. The cells abut without flips. Each column track meets its copy at the shared edge, each row track runs through both cells of its row, and the guard rings share their n-well.

================================  ======================================================
port                              connection
================================  ======================================================
``spad_0`` to ``spad_3``          the SPAD pad of cell 2r + c (row r from the bottom, column c from the left)
``row_sel_r``, ``row_sel_b_r``    row select of row r, labelled at the left edge
``hitor_c``, ``data_b_c``         Hit-OR and data line of column c, labelled at the bottom edge
``reset``, ``vbias_dead``,        labelled on the track of each column
``vref_dead``
``vdd``, ``vss``                  labelled on the track of each column
================================  ======================================================

The tile has no periphery, so the two column tracks of ``reset``, ``vbias_dead`` and ``vref_dead`` are not joined inside it. The configuration lists them as joined by the level above, where the column periphery will join them. The two ``vdd`` tracks meet through the shared n-well of the guard rings and the two ``vss`` tracks through the substrate, which is how the extraction joins them. In the column the periphery straps both in metal.

In ``signoff run`` at commit 2a6eddd, run by ``.ci/run`` on a clean clone (exit 0 in 1310 s), the tile's 280 devices and 17 ports match in LVS and it has no DRC violation. Both methods of the enclosure check find its four cells inside closed rings. The fault ``tile_gap`` moves the right column 0.2 um away from the left one, and it fails LVS in every sign-off run. The readout cell, the bias mirror and the tile are drawn to the same shapes and labels as at commit 98db7b7, before the rule lengths, the ring bands and the bias mirror's sizes were read from the rule table, the edges file and the netlist: ``make xor BASE=98db7b7`` (``checks/layout_xor.py``) at commit 2a6eddd printed ``XOR EMPTY`` for all three cells. The pixel figures of that sign-off run equal those of ``signoff run`` in a clone of commit 98db7b7 to the printed digits, except the afterpulse dead time at ``ss_hot`` (46.320 ns against 46.324 ns). That difference comes from the pixel bench, whose stimulus times are now written from parameters, since ``signoff sim signoff/readout_column.toml pixel --corner ss_hot --samples 0`` gives 46.324 ns with the bench of 98db7b7 and 46.320 ns with the new one. The figures are event to hit at most 3.44 ns (``ss_cold``), dead time 38.4 to 58.4 ns, idle current 0.70 uA (``ff_hot``).

Column mux
----------

``column_mux`` is drawn by ``layout/column_mux.tcl`` with the row planner, in one p row on a vdd rail and one n row under a vss rail, 100 x 7 um. It sits below the four pixel columns. Each column's select NAND2, select driver, sense inverter and column gate stand together in both rows, the two address inverters on the left and the NAND4 that drives ``data_hit`` on the right. Devices wider than 1.26 um are folded into fingers of at most that width, which keeps both rows within the 7 um height. The rails are kept inside the outline (``-bottom 0.42 -top {vss 0.42}``), and the vss tap ends 0.13 um from the side edges so that its implant stays inside too. The router joins every net in its first pass.

===============  =====  ================================  ===============================================
port             layer  place                             note
===============  =====  ================================  ===============================================
``data_b_c``     m2     top edge, x 21.42 + 25c to        the data_b track of the readout cell above it
                        21.74 + 25c
``col_sel_0``    m2     bottom edge, x 2.10 to 2.42
``col_sel_1``    m2     bottom edge, x 3.02 to 3.34
``data_hit``     m2     bottom edge, x 92.26 to 92.58
``vdd``          m1     rail centred at y = 0.42
``vss``          m1     rail centred at y = 6.58
===============  =====  ================================  ===============================================

The pins are declared in ``layout/column_mux.edges``. The generator reads the readout cell's edges file as well, and it stops when a ``data_b`` pin lies off that cell's ``data_b`` track moved right by 25 um per column, or when it does not reach the top edge. Since 25 um is not a whole number of 0.23 um routing tracks, each pin is drawn in metal 2 down to a track row and joined there to the nearest routing node by a metal 2 jog as high as a node. The bottom pins sit on routing nodes.

In ``signoff run signoff/readout_column.toml --only drc,lvs`` at commit 0174424 the mux has no DRC violation and its 60 devices and 9 ports match its netlist, in the order of the configuration's ports. ``make xor BASE=2382ece`` at the same commit printed ``XOR EMPTY`` for ``readout_cell``, ``bias_mirror`` and ``readout_tile``.

Enclosure rule
--------------

Every ``readout_cell`` sits inside its own closed n-well guard ring. The enclosure check proves this on the GDS of any cell that places readout cells, with two methods written apart, one in Magic and one in KLayout. Both apply the rule below to the layout read flat, so ring material drawn in a parent counts as much as the cell's own.

=========  ===========================================================================================
term       meaning
=========  ===========================================================================================
ring tap   tap diffusion (65/44) that is covered by n+ implant (nsdm, 93/44) and lies inside n-well (64/20)
device     any diffusion on 65/20, whatever its implant
outline    the bounding box of an instance of the cell, on all layers
=========  ===========================================================================================

A tap without its implant is not ring tap, and an n+ diffusion in the ring's n-well is a device, not tap. For each instance, the search starts outside the outline and runs inward over everything that is not ring tap. Ring pieces that meet only at a corner leave a way through. The ring is closed when the search reaches no device inside the outline. The check fails on an open ring, on an instance with no device inside its outline, and when the number of instances differs from the expected count.

Two layouts decided by this rule, each on a copy of the built cell:

- The n+ implant removed over 0.2 um of the north ring tap leaves the ring open.
- An n+ diffusion of 0.12 x 0.5 um in the west ring n-well, between the outline and the tap, is a device outside the ring, so the ring is open.

Magic's input rules for the kit read both as n-tap, so the Magic method reads the rule's layers through a technology file of its own (``checks/enclosure.tech``), which keeps every layer on a plane of its own. A Magic cell is judged as the GDS that Magic writes from it. Magic cannot hold an array whose lattice vectors do not run along the axes of the child, nor a magnified array, so the Magic method writes such arrays out as single references before it reads them, and it applies the placements of the cells itself. It fails on what Magic would read rounded or not at all: a magnification that is not an integer, an angle that is not a multiple of 90 degrees, an absolute magnification or angle, and non-Manhattan shapes on the rule's layers.
