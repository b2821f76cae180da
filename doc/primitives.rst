Layout primitives
=================

Every primitive is a Python function that returns a ``padweave.magic.Cell`` with its geometry, ports and bounding box. ``padweave.magic.build`` writes one Magic Tcl script per cell into ``build/tcl/``, runs Magic on it with the PDK's ``sky130A.magicrc``, and moves ``CELL.mag`` and ``CELL.gds`` into ``build/mag/`` and ``build/gds/``. Devices are painted from layers, never from Magic's device generators. Every rule value, layer type and device name comes from ``padweave.tech.sky130``, in integer nanometres on the 5 nm grid, so a second kit needs a second module and no change to the generators.

A Magic run fails the build when Magic exits with an error, prints anything on standard error, stops before the end of its script, or leaves a missing or empty view.

Unit current source
-------------------

``unit_source(dummy=False)`` draws one ``sky130_fd_pr__pfet_01v8`` current source (4 um x 2 um) in series with one ``sky130_fd_pr__pfet_01v8_lvt`` cascode (2 um x 0.495 um) on a single diffusion. The diffusion narrows from 4 um to 2 um in the node between the gates, and that node is contacted. Gates run horizontally with their contacts on the left, and one strip of dummy poly lies on field below and above the diffusion, tied to ``VDDA``. A strip of N-well tap (N+ in the unit's own N-well, 0.41 um wide) runs the full height of the unit at its right edge, contacted to ``VDDA`` in local interconnect and through one mcon under the ``VDDA`` strap, so that units abut into tap columns. The unit is 5.6 um x 4.585 um in its own N-well. The cascode length lies 5 nm below the model bin edge at 0.5 um (``doc/bin_edges.rst``).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net in the unit
   * - ``VDDA``
     - met1 strap across the unit
     - source of the current source, dummy poly
   * - ``VBP``
     - met1 strap across the unit
     - gate of the current source
   * - ``VBC``
     - met1 strap across the unit
     - gate of the cascode
   * - ``OUT``
     - met1 drain bar, with a via to one met2 track
     - drain of the cascode

The straps run the full width of the unit, so units abut into rows with continuous ``VDDA``, ``VBP`` and ``VBC`` lines. The drain bar carries 13 met2 tracks at a pitch of 0.4 um, and ``track`` selects the one that the unit's via lands on, so that each source of an array can have its own vertical drain line. A dummy unit (``dummy=True``) has the same devices and contacts, with gate, source, middle node and drain all tied to ``VDDA`` in local interconnect, so it draws no current.

With ``tap=False`` the tap strip is left out, so that only a ring can tie the well; ``guard_ring_n`` uses it. With ``cascode=False`` the unit keeps its outline, straps and dummy poly but has the current source alone, its diffusion running on to the drain bar, and the ``VBC`` strap passes over without a contact. The bias uses it for the copy of ``IREF``, which must have no cascode.

Single transistors
------------------

``mos(kind, width, length)`` draws one ``nfet_01v8``, ``pfet_01v8`` or ``pfet_01v8_lvt`` with a vertical gate, source strap on the left, drain strap on the right, a gate contact above the diffusion with a via to met2, and a met2 landing below the drain strap. Its body is not drawn: an nfet sits on the substrate inside a P+ ring, and a pfet needs the N-well of an N+ ring around it. ``nfet(width, length)`` is the nfet kind.

Guard rings
-----------

``guard_ring(kind, inner_width, inner_height)`` draws a closed tap ring around an opening of the given size. Kind ``"p"`` is a P+ substrate tap for ``VSSA``. Kind ``"n"`` is an N+ well tap for ``VDDA``, with the N-well over the ring and its whole inside. The tap is contacted all round through licon, local interconnect and mcon to a closed met1 ring.

Switch pair
-----------

``switch_pair(units)`` draws the differential switch of one channel: two ``sky130_fd_pr__pfet_01v8_lvt`` devices with a shared source ``COM``, M1 with gate ``GP`` and drain ``OUTP``, and M2 with gate ``GN`` and drain ``OUTN``. Each device has one finger of 0.995 um x 0.35 um per unit of current, and LVS merges the fingers of a device into the single device of the schematic, whose W is 0.995 um x ``units``. ``units`` must be 1, 2, 4, 8 or 16, and any other value raises ``ValueError``.

All fingers lie on one vertical diffusion 0.995 um wide. Gates run horizontally across it, so the pair grows in height with ``units`` and keeps its width. M1 gates are contacted on the left and M2 gates on the right, each column of gate contacts joined by a met1 gate line. Every diffusion strip between two gates, and the strip at each end, carries a row of contacts and a met1 stub across the diffusion, with a via to the met2 track of its net. One strip of dummy poly lies on field below the diffusion and one above it, tied at both ends through local interconnect spines to the ``VDDA`` strap. The N-well covers the whole outline and has no tap of its own.

The fingers are ordered from the bottom as follows, where ``A`` is a gate of M1, ``B`` a gate of M2, ``DA`` and ``DB`` are drain strips and ``S`` is a source strip.

.. list-table::
   :header-rows: 1

   * - Units
     - Order from the bottom
   * - 1
     - ``DA A S B DB``
   * - 2, 4, 8, 16
     - ``DA A S B DB B S A DA``, the group ``A B B A`` repeated ``units / 2`` times, with ``DA`` shared where two groups meet

For 2 units and more the two devices have a common centroid. The single-unit pair cannot have one, and its centroids are one gate pitch (0.63 um) apart. ``OUTP`` takes both end strips, so for 16 units it has 9 drain strips against 8 of ``OUTN``, and Magic extracts 2.52 um2 of drain diffusion on ``OUTP`` against 2.23 um2 on ``OUTN``.

.. list-table::
   :header-rows: 1

   * - Units
     - Fingers per device
     - W per device (um)
     - Width (um)
     - Height (um)
     - Diffusion height (um)
   * - 1
     - 1
     - 0.995
     - 3.005
     - 2.600
     - 1.550
   * - 2
     - 2
     - 1.99
     - 3.005
     - 3.860
     - 2.810
   * - 4
     - 4
     - 3.98
     - 3.005
     - 6.380
     - 5.330
   * - 8
     - 8
     - 7.96
     - 3.005
     - 11.420
     - 10.370
   * - 16
     - 16
     - 15.92
     - 3.005
     - 21.500
     - 20.450

The ports are at the same x for every size, given from the left edge of the pair. The bottom edge is y = 0.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
     - x (um)
   * - ``GP``
     - met2 at the top edge, over a via to the met1 gate line of M1
     - 0.42 to 0.74
   * - ``GN``
     - met2 at the top edge, over a via to the met1 gate line of M2
     - 2.265 to 2.585
   * - ``OUTP``
     - met2 track from the bottom edge up to the last ``DA`` strip
     - 0.88 to 1.20
   * - ``COM``
     - met2 track from the bottom edge up to the last ``S`` strip
     - 1.34 to 1.66
   * - ``OUTN``
     - met2 track from the bottom edge up to the last ``DB`` strip
     - 1.805 to 2.125
   * - ``VDDA``
     - met1 strap along the bottom edge (y = 0.07 to 0.385 um), carrying the dummy poly
     - 0 to 3.005

The met1 gate lines run the height of the pair. Every shape keeps at least half its spacing rule from the left and right edges, and the ``VDDA`` strap runs from edge to edge, so pairs of any size abut in a row at a pitch of 3.005 um with their wells and straps joined. No row of pairs is a signed-off cell yet. The pair has no well tap, so the cell around it must tie the well to ``VDDA`` and keep an N tap within 15 um of every diffusion (LU.3). The diffusion of a 16-unit pair is 20.45 um tall, so taps at one end of it alone do not reach its other end.

Test cells
----------

Each primitive is built alone as a test cell with its own taps and an xschem schematic in ``xschem/``, and each test cell is a ``[[cell]]`` of ``signoff/dac8.toml``. A ring test cell encloses one device whose body reaches its supply only through the ring, because a ring with nothing inside gives LVS nothing to compare. With the ring erased, or its contacts to met1 removed, in a copy of each cell, Magic's extraction put that body on a net of its own.

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Ports
     - Area (um2)
   * - ``unit_source_tile``
     - 2 x 2 live units inside a ring of 12 dummy units, in an N+ ring and a P+ ring
     - ``VDDA VSSA VBP VBC OUT0 OUT1 OUT2 OUT3``
     - 738.99
   * - ``guard_ring_n``
     - One live unit without its tap strip inside an N+ ring, inside a P+ ring
     - ``VDDA VSSA VBP VBC OUT``
     - 143.32
   * - ``guard_ring_p``
     - One ``nfet_01v8`` (0.995 um x 0.495 um) with its source on ``VSSA``, inside a P+ ring
     - ``VSSA G D``
     - 30.128
   * - ``bias``
     - The bias of ``dac8``, described below
     - ``VDDA VSSA VBP VBC``
     - 1812.5
   * - ``source_array``
     - The source array of ``dac8``, described below
     - ``VDDA VSSA VBP VBC M1`` to ``M15 L3 L2 L1 L0``
     - 10650
   * - ``switch_pair_16``
     - One 16-unit switch pair inside an N+ ring, inside a P+ ring
     - ``VDDA VSSA COM GP GN OUTP OUTN``
     - 280.92
   * - ``switch_pair_1``
     - One 1-unit switch pair inside an N+ ring, inside a P+ ring
     - ``VDDA VSSA COM GP GN OUTP OUTN``
     - 93.904
   * - ``decoder``
     - The decoder row in its deep N-well, described below
     - ``T[1]`` to ``T[15] B[3]`` to ``B[0] D[7]`` to ``D[0] VDDD VSSD``
     - 1944.7
   * - ``well_separation``
     - The decoder row and, 10 um from its deep N-well, the tile in its rings
     - the ports of both
     - 3668.7
   * - ``latch_cell``
     - The latch of one channel in a deep N-well, described below
     - ``VDDD VSSD D CLK Q QB``
     - 320.61
   * - ``driver_16``
     - The driver of a 16-unit channel in a deep N-well, described below
     - ``VDDD VSSD Q QB GP GN``
     - 329.28
   * - ``driver_1``
     - The driver of a 1-unit channel in a deep N-well, described below
     - ``VDDD VSSD Q QB GP GN``
     - 329.28
   * - ``channel``
     - One whole channel, described below
     - ``VDDD VSSD VDDA VSSA D CLK COM OUTP OUTN``
     - 1208.5

The areas are the ``CELL.area_um2`` figures of ``signoff run signoff/dac8.toml --only drc,lvs,pex`` on the commit that added ``source_array`` and the tap strip of the unit, where every cell passed DRC, LVS and pex (``source_array``: 648 devices and 23 ports match, 3237 fF of wiring). The areas of ``decoder`` and ``well_separation`` come from the same command on the commit that added them, where all nine cells passed (``decoder``: 202 devices and 29 ports match, 387.9 fF of wiring; ``well_separation``: 234 devices and 37 ports). ``signoff extract signoff/dac8.toml unit_source_tile bias guard_ring_p guard_ring_n`` on the same commit extracted the cascodes at 2 um x 0.495 um and the probe at 0.995 um x 0.495 um. LVS accepts sizes within 1 %, so ``tests/test_layout.py::test_drawn_sizes_are_those_of_the_schematic`` compares the drawn sizes of the unit, the dummy unit and the probe with the schematic netlists exactly.

The areas of ``switch_pair_16`` and ``switch_pair_1`` are the ``CELL.area_um2`` figures of ``signoff run signoff/dac8.toml --only drc,lvs,pex`` on the commit that joined the switch pair and the source array, where all seven cells passed DRC, LVS and pex with the areas above. The same run gave 59.68 fF of wiring capacitance (``CELL.wiring_fF``) for ``switch_pair_16`` and 13.29 fF for ``switch_pair_1``, rings and exits included. ``signoff extract signoff/dac8.toml switch_pair_16`` extracted 32 fingers of 0.995 um x 0.35 um, 16 on ``GP`` between ``COM`` and ``OUTP`` and 16 on ``GN`` between ``COM`` and ``OUTN``, all with their body on ``VDDA``. In each test cell the pair's ``VDDA`` strap runs on to the N+ ring, ``VDDA`` leaves that ring on met2 to the left edge, ``GP`` and ``GN`` leave over the top of both rings and ``COM``, ``OUTP`` and ``OUTN`` over the bottom, all on met2. ``tests/test_switch_pair.py`` compares every drawn finger with the per-unit size of the schematic netlist exactly, and checks equal total widths, equal centroids for 2 units and more, and equal port positions for every size.

Bias
----

``bias()`` draws the cell ``bias`` of ``xschem/bias.sch``. One row of units holds the 4 reference units and the 4 copy units (``cascode=False``) between two dummy units, so the gate straps ``VBP`` and ``VBC`` run through the row. The reference drains drop on met2 to the ``VBP`` strap, and the copy drains to a met2 bus below the row. Above the row lie the two ``VBP`` capacitors, the ``VBC`` diode (``pfet_01v8_lvt``, drain joined to its gate) and the two ``VBC`` capacitors, each capacitor a ``pfet_01v8`` of 8 um x 8 um with source and drain run up to the N+ ring. Both rows sit inside one N+ ring. The two ``nfet_01v8`` of the mirror (4 um x 2 um) lie below it, and a P+ ring encloses everything. ``VBP`` leaves on met2 to the left and ``VBC`` to the right, each from a met2 riser inside the N+ ring.

Source array
------------

``source_array()`` draws the 16 x 16 core of ``dac8`` (240 MSB units, 15 units of the binary sources and one dummy) inside one ring of 68 dummy units, in an N+ ring on ``VDDA`` and a P+ ring on ``VSSA``. The placement map is the tuple ``CORE`` in ``padweave.layout.source_array``, one string per row with the top row first, and ``THERMOMETER_ORDER`` beside it names the MSB source that each thermometer line turns on. The map below is ``CORE`` as drawn, with letters for the 15 MSB sources, digits for the binary sources of that many units and a dot for the dummy.

.. code-block:: text

   ACGLMJDBBDJMLGCA
   BEKLF8BDDB8FLKEB
   DIOEAFIKKIFAEOID
   FOI4GNOMMONG4IOF
   HNCELNJHHJNLECNH
   JK8HOIFDDFIOH8KJ
   MHAJLGCAACGLJAHM
   NGCMKEB2.BEKMCGN
   NGCMKEB12BEKMCGN
   MHAJLGCAACGLJAHM
   JK8HOIFDDFIOH8KJ
   HNCELNJHHJNLECNH
   FOI4GNOMMONG4IOF
   DIOEAFIKKIFAEOID
   BEKLF8BDDB8FLKEB
   ACGLMJDBBDJMLGCA

Every MSB source has 4 units in each quadrant, mirrored about both axes through the centre, so its centroid is the centre and a linear gradient in any direction leaves its current unchanged. In the lower left quadrant the 60 MSB places were dealt to the sources in order of their distance from the centre, A to O and back, so that each source holds near and far units. The 8-unit source has 2 units in each quadrant and the 4-unit source one, both mirrored in the same way, on places whose distance from the centre is close to the mean. The 2-unit source is the diagonal pair next to the centre, the 1-unit source the third unit of the centre four, and the dummy of the core the fourth. The thermometer order ``GEFMDNHCLIBOKAJ`` was chosen against the quadratic gradient: each next source is the one that keeps the running sum of the sources' quadratic errors nearest zero. ``doc/gradient.rst`` gives the INL of this map under linear and quadratic gradients.

The units keep their rows of ``VDDA``, ``VBP`` and ``VBC`` straps, as in the tile. ``VDDA`` ends on the N+ ring at both sides, and ``VBP`` and ``VBC`` meet a met2 riser inside the ring, on the left and on the right, and leave over both rings half way up. The tap strip of every unit keeps each diffusion within 0.5 um of an N-well tap with the same surroundings for every unit.

Each channel has one met2 drain line in each core column that holds its units, on a track of its own in that column (at most 8 of the 13 tracks are taken in any column). The line runs from the channel's lowest unit in the column up over the dummy row and both rings into a channel area above the P+ ring, where it meets a met1 bus of its channel. From each bus a met2 riser, on a track that no drain line of its column takes, runs to the top edge, where the 19 ports ``M1`` to ``M15`` and ``L3`` to ``L0`` stand from left to right in the order of the switch row, each within a few um of its place at a pitch of 5.65 um (the width of the P+ ring divided by 19).

The cell is 107.69 um x 98.895 um (10650 um2). Its GDS outline runs 0.125 um past the P+ ring, where the implant of the ring ends. ``make pictures`` writes ``build/pictures/source_array.png`` (1600 pixels wide, about 440 kB, so it is not committed) with ``python3 -m padweave.layout.picture``, a KLayout script that draws the top cell of a GDS with the kit's layer colours. The picture shows the 18 x 18 units in their rows of straps, the drain lines running up through the array and over the rings, and the 19 buses with their risers above.

Standard-cell row
-----------------

``stdcell_row(netlist, outputs)`` draws the subcircuit of a SPICE netlist written by xschem as one row of the kit's ``sky130_fd_sc_hd`` cells. Magic places each cell from the kit's own view on its search path, so no kit layout is copied or redrawn, and the GDS that Magic writes carries the kit's GDS of each cell. A tap cell (``tapvpwrvgnd_1``) opens and closes the row, and one more stands wherever the next cell would leave more than 13 um between taps (``FP_TAPCELL_DIST`` of the kit's OpenLane set-up). With ``width`` given, fill cells (``fill_8`` down to ``fill_1``) and taps close the row to that width. The gates that drive the ports named in ``outputs`` stand last, in that order, and the others before them in netlist order.

The row sits in a deep N-well. Its N-well ring overlaps the edge of ``dnwell`` by 1.03 um inside and 0.4 um outside and carries an N+ tap ring on met1, which the ``VPWR`` rails of the row join at both ends, so the ring is on the power net of the row (``VDDD``). The N-well is filled over the upper half of the row up to the ring, and the isolated P-well below, 1 um from the cells on three sides, is tied to the ground net of the row (``VSSD``) by the tap cells alone.

Every signal pin gets an mcon on its ``li1`` pin, a met1 pad and a via1, each at an x of its own at least 0.41 um from the next, and a met2 line down from there. Below the ring runs one met3 track for each net that has more than one pin, and each line ends on its net's track with a via2. An output port driven by a single pin runs straight down to the bottom edge, so the outputs stand there in the order given. The other ports leave their tracks on met2 at free places, and the supplies leave the ``VGND`` rail and the bottom side of the ring, all to the bottom edge, which faces the channel strip. A netlist with a cell that the kit does not have, an instance with more or fewer pins than its cell, a net with a single pin that is no port, a port that reaches no cell, or more than one power or ground net is refused with an error that names it.

``decoder`` is the test cell of ``xschem/decoder.sch``: the 25 ``a21o_1`` and the ``conb_1`` of its netlist (74.06 um of cells and taps), filled out with 12 fill cells and 11 tap cells in all to a row of 102.58 um, so that with its ring the cell is exactly as wide as ``source_array`` (107.44 um between the outer edges of its rings). With the 16 met3 tracks below, the cell is 107.44 um x 18.1 um. Its outputs stand at the bottom edge in the order of the switch row, ``T[1]`` to ``T[15]`` for ``M1`` to ``M15`` and then ``B[3]`` to ``B[0]`` for ``L3`` to ``L0``, followed by ``D[7]`` to ``D[0]``, ``VDDD`` and ``VSSD``. The row is built from ``build/netlist/decoder.spice``, so ``make`` draws it again whenever the schematic changes. In the extracted netlist of ``signoff run`` every ``nfet_01v8`` of the row has its body on ``VSSD``, so the cells inside the deep N-well keep their P-well on one net. ``make pictures`` writes ``build/pictures/decoder.png`` (about 40 kB, not committed), which shows the row inside its ring and the tracks below it.

``well_separation`` holds a copy of the decoder row and, 10 um from the outer edge of its N-well ring, a copy of ``unit_source_tile`` with its N+ ring on ``VDDA`` and P+ ring on ``VSSA``. Its schematic is the decoder and the tile side by side, so LVS passes only where extraction keeps ``VDDA``, ``VSSA``, ``VDDD`` and ``VSSD`` as four nets. The P+ ring taps the substrate on ``VSSA``, and ``VSSD`` reaches only the isolated P-well, so no substrate marker is drawn. The copies have names of their own (``separation_decoder``, ``separation_tile``), because a subcell is written without the labels of the test cell of the same name, and ``python3 -m padweave.layout`` refuses a cell with a subcell named like a test cell.

Latch and driver
----------------

Each of the 19 channels of ``dac8`` has one latch and one driver, drawn from layers as cells of the channel width, 5.65 um, so that the channels stand side by side in the digital strip above the switch row. ``latch()`` draws the 30 devices of ``xschem/latch.sch`` and ``driver(units)`` the 12 devices of ``xschem/driver.sch`` for ``units`` of 1, 2, 4, 8 or 16, with the sizes of ``padweave.sizing.driver`` (``LATCH`` and ``driver_devices(units)``). Any other ``units`` raises ``ValueError``. Both cells are built by ``device_rows`` in ``padweave.layout.device_rows``, which stacks rows of devices in two columns, each column 2.825 um wide and the right one the mirror image of the left one.

A row has a rail band at its bottom and at its top edge, each a contacted tap strip under a met1 rail 0.41 um high across the whole cell: an N+ tap in N-well on ``VDDD``, or a P+ tap on ``VSSD``. The pfets of a row lie in one N-well band next to the ``VDDD`` rail and the nfets next to the ``VSSD`` rail, and neighbouring rows are flipped against each other so that they share a rail. Where a band of nfets would hold diffusion more than 14 um from its rail, a second P+ strip is drawn at the well edge, tied to the ``VSSD`` track of each column, so that every diffusion keeps a tap within the 15 um of LU.2.1 and LU.3. The driver has one such strip.

Finger stacks
~~~~~~~~~~~~~

``mos_stack(kind, width, length, column)`` draws one ``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8`` as a column of fingers with horizontal gates, as the switch pair does. The diffusion starts 0.59 um from the left edge of its column and is at most 2.0 um wide, which is what a column of 2.825 um leaves once the gate poly of both columns keeps its spacing at the middle of the cell. Gates are contacted on the left through poly pads, joined by a vertical local interconnect line and a met1 gate line over an mcon on every contact. Every diffusion strip between two gates, and each end strip, has a row of contacts and a met1 stub, and strips alternate source and drain. Gates lie at a pitch of 0.48 um for lengths of 0.15 um and 0.175 um (the poly pads of neighbouring contacts set it) and 0.775 um for 0.495 um.

``finger_widths(total, length, widest)`` splits the width of a device into fingers of equal width on the 5 nm grid, or into equal fingers and one narrower one, so that the sum is exactly the schematic's W. A narrower finger sits on a diffusion of its own above the others, because a step in a shared diffusion next to a gate breaks the poly spacing to diffusion. No finger may lie on an edge of the model bins in W (0.55, 1, 3, 5 and 7 um for both device kinds at every length used here), and of the finger counts that qualify the one with the lowest stack is taken. LVS merges the fingers of a device, and the extracted netlist keeps each finger as an instance, so these are the sizes that pex simulates.

.. list-table::
   :header-rows: 1

   * - Device (side P, side N)
     - W x L (um)
     - Fingers (um)
   * - pre-driver pfet (``M1``, ``M7``)
     - 13.44 x 0.15
     - 7 x 1.92
   * - pre-driver nfet (``M2``, ``M8``)
     - 6.72 x 0.175
     - 4 x 1.68
   * - final pfet (``M3``, ``M9``), 16 units
     - 7.77 x 0.495
     - 3 x 1.945 + 1.935
   * - final nfet (``M4``, ``M10``), 16 units
     - 36.995 x 0.175
     - 18 x 1.95 + 1.895
   * - pad pfet and nfet (``M5``, ``M6``, ``M11``, ``M12``), 16 units
     - 0.42 x 0.495 and 0.42 x 0.175
     - 1 each
   * - final pfet and nfet, 1 unit
     - 1.47 x 0.495 and 6.995 x 0.175
     - 1 x 1.47 and 3 x 1.75 + 1.745
   * - pad pfet and nfet, 1 unit
     - 6.72 x 0.495 and 30.42 x 0.175
     - 4 x 1.68 and 15 x 1.905 + 1.845
   * - latch output pfet (``M17``, ``M29``)
     - 8 x 0.15
     - 4 x 2.0
   * - latch output nfet (``M18``, ``M30``)
     - 4 x 0.175
     - 2 x 2.0

Every other latch device is one finger of its schematic size (2.0, 0.84 or 0.42 um pfets at 0.15 um, 0.995 or 0.42 um nfets at 0.175 um).

Wiring
~~~~~~

Each column has six met2 tracks. Track 0 lies over the gate lines and carries nets that reach only gates, through a via on the gate line. Tracks 1 to 5 lie over the diffusion at a pitch of 0.46 um, and a strip reaches the track of its net by its stub and a via. A device whose gate net is on tracks 1 to 4 has a met1 gate stub below it, in a diffusion gap widened to 0.63 um, and neighbouring devices with the same gate net share one gate line and one stub. Every net takes one track in its column, and nets on the same track must lie in different parts of the cell, which ``device_rows`` checks and refuses otherwise. Track 5 takes ``VDDD`` and ``VSSD``, a span per band from its rail. A net with tracks in both columns is joined across the cell by one met3 line.

Each side of the driver is one column, side P (``QB``, ``AP``, ``GP``) on the left and side N (``Q``, ``AN``, ``GN``) on the right. From the ``VSSD`` rail up come the pre-driver nfet, the pad nfet and the final nfet, then the boundary tap, the final pfet, the pad pfet and the pre-driver pfet under the ``VDDD`` rail. The input takes track 1, the pre-driver output track 2 and the output track 3. Every size of the driver is 26.47 um high.

The latch has three rows, 25.645 um high in all. The bottom row, next to the driver, holds the buffer and output inverters, the middle row the store and keeper inverters with the feedback transmission gates, and the top row the input inverters, the clock inverter and the input transmission gates. Side B (``QB``) is the left column and side A (``Q``) the right one, so that ``Q`` and ``QB`` leave the bottom edge at the places of the driver's inputs. ``CLK``, ``CLKB`` and ``DB`` cross between the columns on met3.

The ports are at the same places for every size of the driver, given from the left edge of the cell. The ``VSSD`` rails of the latch at two heights, and its ``VDDD`` rails, are joined only outside the cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Layer and place
     - x (um)
   * - driver
     - ``QB``, ``Q``
     - met2 at the top edge
     - 0.57 to 0.89, 4.76 to 5.08
   * - driver
     - ``GP``, ``GN``
     - met2 at the bottom edge
     - 1.49 to 1.81, 3.84 to 4.16
   * - driver
     - ``VSSD``, ``VDDD``
     - met1 rails at y = 0.18 to 0.59 um and 25.88 to 26.29 um
     - 0 to 5.65
   * - latch
     - ``D``, ``CLK``
     - met2 at the top edge
     - 4.76 to 5.08, 5.22 to 5.54
   * - latch
     - ``QB``, ``Q``
     - met2 at the bottom edge
     - 0.57 to 0.89, 4.76 to 5.08
   * - latch
     - ``VDDD``
     - met1 rails at y = 0.18 to 0.59 um and 17.07 to 17.48 um
     - 0 to 5.65
   * - latch
     - ``VSSD``
     - met1 rails at y = 8.365 to 8.775 um and 25.055 to 25.465 um
     - 0 to 5.65

Every shape keeps at least half its spacing rule from the left and right edges, and the rails, taps and N-well bands run from edge to edge, so channels abut at the pitch of 5.65 um with their rails and wells joined. The latch is meant to stand on the driver, its bottom ``VDDD`` rail band against the driver's top one, which gives a channel 52.115 um high. No cell that joins the two is drawn yet.

The test cells ``latch_cell``, ``driver_16`` and ``driver_1`` hold one cell each in a deep N-well whose N-well ring is on ``VDDD``, 1 um from the cell on every side (``deep_nwell`` in ``padweave.layout.deep_nwell``, which the decoder row uses as well). The cell's N-well bands run out to the ring, its ``VDDD`` rails end on the met1 ring, and its ``VSSD`` rails meet a met2 strap to the right of the cell that leaves over the ring to the right edge. ``VDDD`` leaves the ring on met2 to the left edge, and the signal ports run on met2 to the top and bottom edges. Each schematic holds one instance of the symbol, as ``xschem/switch_pair_16.sch`` does (``units=16`` and ``units=1`` for the drivers). ``signoff run signoff/dac8.toml --only drc,lvs,pex`` on the commit that added them passed all twelve cells, with the areas above, 30 devices and 6 ports matched for ``latch_cell`` and 12 devices and 6 ports for each driver, and 116.85 fF (``latch_cell``), 132.75 fF (``driver_16``) and 119.81 fF (``driver_1``) of wiring capacitance, rings and exits included. That run took 12.4 s of wall time and 28.2 s of processor time. ``tests/test_latch_driver.py`` compares the drawn sizes, with the fingers that share their nets summed, with the schematic netlists exactly, and checks the channel width, the port places and the bin edges.

Channel
~~~~~~~

The test cell ``channel`` is one whole 16-unit channel as the floorplan stacks it. The latch stands on the 16-unit driver, so that ``Q`` and ``QB`` meet at the common edge, and both sit in one deep N-well with its ring on ``VDDD``. Below it stands the 16-unit switch pair in its own N+ ring on ``VDDA`` and P+ ring on ``VSSA``. ``GP`` and ``GN`` run on met2 from the bottom of the digital part to the top of the switch pair, each 30 um long (the ``WIRE_LENGTH`` of ``padweave.sizing.driver``) with jogs of 250 nm and 255 nm towards each other, so the two differ by one grid step. They carry labels, so the extracted netlist keeps their names. The switch pair's N-well lies 30.9 um from the deep N-well and its ring, which ``make check`` confirms with ``python3 -m padweave.substrate all build/gds/channel.gds --array-cell channel_switch_pair``.

One channel (latch and driver) is 5.65 um wide and 52.115 um tall (25.645 um of latch on 26.47 um of driver), so the 19 channels of one row are 107.35 um wide against the 107.44 um between the outer edges of the P+ ring of ``source_array``. The ``channel`` cell is 10.51 um x 114.99 um. ``signoff run signoff/dac8.toml --only drc,lvs,pex`` on the commit that added it passed all thirteen cells, with 44 devices and 9 ports matched for ``channel`` and 306.2 fF of wiring capacitance. ``doc/sizing.rst`` compares its extracted netlist with the schematic.

Build
-----

``python3 -m padweave.layout --out build [CELL ...]`` builds the named test cells, or all of them, together with their subcells. ``make`` runs it and netlists the schematics.

The latch-up rule of the PDK (LU.3, diffusion within 15 um of an N tap, as Magic checks it) could not be met by the rings alone in an 18 x 18 array, so every unit carries its own tap strip.

Substrate check
---------------

The substrate check reads a GDS written by Magic with KLayout's Python module, flattens one cell (the cell named with ``--cell``, by default the single top cell of the file), merges the shapes of each layer, and judges the cell in two halves. ``rings`` checks the guard rings around the analog devices, and ``wells`` checks that the analog N-wells keep away from the digital deep N-well and that every standard cell lies inside it. ``all`` runs both halves on one file.

.. code-block:: text

   python3 -m padweave.substrate rings GDS [--cell NAME]
   python3 -m padweave.substrate wells GDS [--cell NAME]
   python3 -m padweave.substrate all GDS [--cell NAME] [--array-cell NAME]

Each half prints one line for each item with its figures, and a last line ``rings: PASS`` or ``wells: PASS``, or the same name with ``FAIL`` followed by the first reason. ``all`` runs ``rings`` on the cell named with ``--array-cell`` (by default the cell of ``wells``) and then ``wells`` on the cell, prints the lines and the verdict of each, and ends with ``substrate: PASS`` only when both pass. Otherwise its last line is ``substrate: FAIL`` followed by the name of the first failing half and its reason. Both halves are run even when the first one fails or cannot run. In a GDS of the whole block, the array cell must be named, because the rings half requires every diffusion shape of its cell to lie inside the rings. ``check_rings(gds_path, cell=None)`` and ``check_wells(gds_path, cell=None, distance_um=10.0)`` return the same report to Python.

.. list-table::
   :header-rows: 1

   * - Exit code
     - Meaning
   * - 0
     - The half passes, or with ``all`` both halves pass
   * - 1
     - The layout fails the check
   * - 2
     - The check cannot run: the file is missing or cannot be read, the cell is unknown, the file has several top cells and no cell is named, or a layer that the half needs has no shapes in the cell (``tap``, ``nsdm``, ``psdm`` and ``diff`` for ``rings``, ``dnwell`` for ``wells``). ``all`` exits with the larger code of its two halves.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS layer
     - Use
   * - ``diff``
     - 65/20
     - shapes that must lie inside both rings, and part of the box of a standard cell
   * - ``tap``
     - 65/44
     - both rings, and part of the box of a standard cell
   * - ``nsdm``
     - 93/44
     - selects the N+ ring
   * - ``psdm``
     - 94/20
     - selects the P+ ring
   * - ``nwell``
     - 64/20
     - taken out of the P+ ring, split into the digital and the analog N-wells, and may be absent
   * - ``dnwell``
     - 64/18
     - the deep N-well, required by ``wells``
   * - ``prBoundary``
     - 235/4
     - part of the box of a standard cell
   * - outline of a kit cell
     - 236/0
     - part of the box of a standard cell

The layer numbers are held in ``padweave.tech.sky130``. ``dnwell`` and the layers of the rings are those of the kit's KLayout DRC deck and of Magic's GDS rules. ``prBoundary`` is the cell boundary layer of Magic's GDS rules and of the kit's KLayout layer properties, and the DRC deck does not read it.

Guard rings
~~~~~~~~~~~

``rings`` requires the following:

- The P+ ring, tap under ``psdm`` and outside ``nwell``, forms exactly one outermost closed loop.
- The N+ ring, tap under ``nsdm``, forms exactly one outermost closed loop, and it lies inside the hole of the P+ ring.
- Every merged diffusion shape lies inside the hole of both rings. A shape may touch a ring's inner edge.

A closed loop is a merged tap polygon with a hole. Two pieces of tap that meet only at a corner are not joined, so a ring closed that way counts as open. Tap loops and strips that lie inside the hole of a ring are allowed, and a bar across a hole that splits it in two leaves the ring closed. The cell of the source array must therefore be named in a GDS that also holds rings of other parts.

The command prints one line for each ring (loop count, hole size and other tap shapes of its kind), one for the N+ ring's place in the P+ ring's hole, and one for each hole with the diffusion shapes inside and outside it. Ring width, spacing and contacts are left to DRC, and the connection of each ring to its supply to LVS. The check does not require the N+ ring to lie in N-well, and it ignores tap shapes outside the rings.

``python3 -m padweave.substrate rings build/gds/CELL.gds`` after ``make layout`` passes ``source_array`` (P+ hole 106.620 um x 88.350 um, N+ hole 103.800 um x 85.530 um, 324 diffusion shapes inside both, and the 18 tap columns of the units as other N+ tap shapes), ``guard_ring_n`` (P+ hole 11.420 um x 10.405 um, N+ hole 8.600 um x 7.585 um, one diffusion shape), ``unit_source_tile`` (P+ hole 28.220 um x 24.160 um, N+ hole 25.400 um x 21.340 um, 16 diffusion shapes) and ``switch_pair_16`` (P+ hole 8.825 um x 27.320 um, N+ hole 6.005 um x 24.500 um, one diffusion shape). It fails ``guard_ring_p``, which has no N+ ring, and ``bias``, whose two ``nfet_01v8`` lie between the rings, because both hold diffusion that the check is not meant for.

Well separation
~~~~~~~~~~~~~~~

The decoder and the latches sit in a deep N-well whose N-well ring, 0.4 um outside and 1.03 um inside the edge of ``dnwell``, is on ``VDDD`` and isolates their P-well. ``wells`` splits the N-well of the flattened cell into a digital and an analog part and requires the following:

- Every analog N-well keeps at least 10 um, measured as euclidean distance, from the deep N-well merged with the digital N-well, so the part of the ring outside ``dnwell`` counts. A well at exactly 10 um passes, and a well that touches or overlaps that region fails.
- Every instance of a cell whose name starts with ``sky130_fd_sc_hd__``, at any depth of the hierarchy, lies inside ``dnwell`` where it is placed, with its own transformation and those of every cell above it. Its box may touch the edge of ``dnwell`` from inside.

Every drawn N-well shape of the flattened cell is classified on its own, before the shapes are merged. A shape that overlaps or touches ``dnwell`` belongs to the digital N-well, whatever its size and however far it reaches outside, and every other shape is an analog N-well. An N-well drawn across the edge of the deep N-well is therefore taken as part of the digital well, and the analog wells must keep their distance from it as well. Because drawn shapes are classified rather than merged polygons, a well drawn apart from the ring that touches the ring stays analog and fails, instead of merging into the digital well.

The least distance is searched with KLayout's separation check over a radius that starts just past the limit and doubles until a pair of edges is found, and it is computed exactly from the coordinates of the nearest pair, because KLayout rounds distances to the database unit. The report gives it floored to 1 nm, with the point on the analog well and the point on the deep N-well region between which it lies.

The box of a standard cell is the bounding box of its ``prBoundary`` (235/4) and outline (236/0) shapes together with its ``nwell``, ``diff`` and ``tap`` shapes, and a cell with none of these fails, because it cannot be placed. The kit's GDS of the ``sky130_fd_sc_hd`` cells has its outline on 236/0 and no ``prBoundary``, and Magic copies that GDS unchanged for a cell placed from the kit's Magic view. Taking the outline and the N-well together, a cell whose outline leaves the deep N-well at the bottom, below its diffusion, still fails, and so does one whose N-well (0.19 um past the outline on each side) leaves it.

The command prints one line for the deep N-well (polygons and box), one for the digital N-well (shapes and how far they reach past the bounding box of ``dnwell``), one for the analog N-wells (count, least distance with the limit and where it lies, or the wells that touch), and one for the standard cells (instances, distinct cells, and how many lie inside, partly outside and wholly outside, with the first one outside). A cell without analog N-wells or without standard cells gets a line that says so, and neither is a failure by itself.

The check judges geometry only. The separation of ``VSSA`` from ``VSSD`` and of ``VDDA`` from ``VDDD`` in the extracted netlist is left to LVS, and the kit's width, spacing and enclosure rules of ``dnwell`` and its ring to DRC. Wells of other kinds (P-wells, the isolated P-well inside the deep N-well, high-voltage wells) are not judged. Magic writes the N-well of one cell as rectangles cut from its merged paint, so a well drawn in the same cell as the ring and touching it is written as part of the ring's rectangles and reads as digital. The reach printed on the digital N-well line shows such a well (0.4 um for a ring alone), but no limit is set on it. In the block the analog wells and the ring come from different cells, which keeps them apart.

On the small hand-drawn layouts of the tests, which ``tests/cases/well_cases.py`` writes, ``python3 -m padweave.substrate wells`` reports a least distance of 10.000 um and passes on the case ``exact_limit`` (one analog well 10 um from the ring), and 9.995 um and fails on ``one_step_short``. ``make check`` runs ``python3 -m padweave.substrate rings build/gds/source_array.gds`` and ``python3 -m padweave.substrate all build/gds/well_separation.gds --array-cell separation_tile``. On ``well_separation`` the second finds the deep N-well of the decoder row with its 53 digital N-well shapes reaching 0.400 um past it, one analog N-well at a least distance of 10.000 um, and 49 standard cells inside, and passes both halves. ``tests/test_wells.py`` moves the analog tile of a copy 0.1 um closer, which reads 9.900 um and fails, and moves one standard cell of a copy 3 um down, out of the deep N-well, which fails.
