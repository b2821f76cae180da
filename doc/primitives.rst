Layout primitives
=================

Every primitive is a Python function that returns a ``padweave.magic.Cell`` with its geometry, ports and bounding box. ``padweave.magic.build`` writes one Magic Tcl script per cell into ``build/tcl/``, runs Magic on it with the PDK's ``sky130A.magicrc``, and moves ``CELL.mag`` and ``CELL.gds`` into ``build/mag/`` and ``build/gds/``. Devices are painted from layers, never from Magic's device generators. Every rule value, layer type and device name comes from ``padweave.tech.sky130``, in integer nanometres on the 5 nm grid, so a second kit needs a second module and no change to the generators.

A Magic run fails the build when Magic exits with an error, prints anything on standard error, stops before the end of its script, or leaves a missing or empty view.

Unit current source
-------------------

``unit_source(dummy=False)`` draws one ``sky130_fd_pr__pfet_01v8`` current source (4 um x 2 um) in series with one ``sky130_fd_pr__pfet_01v8_lvt`` cascode (2 um x 0.495 um) on a single diffusion. The diffusion narrows from 4 um to 2 um in the node between the gates, and that node is contacted. Gates run horizontally with their contacts on the left, and one strip of dummy poly lies on field below and above the diffusion, tied to ``VDDA``. The unit is 5.15 um x 4.585 um in its own N-well. The cascode length lies 5 nm below the model bin edge at 0.5 um (``doc/bin_edges.rst``).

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

The straps run the full width of the unit, so units abut into rows with continuous ``VDDA``, ``VBP`` and ``VBC`` lines. The drain bar carries 12 met2 tracks at a pitch of 0.4 um, and ``track`` selects the one that the unit's via lands on, so that each source of an array can have its own vertical drain line. A dummy unit (``dummy=True``) has the same devices and contacts, with gate, source, middle node and drain all tied to ``VDDA`` in local interconnect, so it draws no current.

With ``cascode=False`` the unit keeps its outline, straps and dummy poly but has the current source alone, its diffusion running on to the drain bar, and the ``VBC`` strap passes over without a contact. The bias uses it for the copy of ``IREF``, which must have no cascode.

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
     - 693.57
   * - ``guard_ring_n``
     - One live unit inside an N+ ring, inside a P+ ring
     - ``VDDA VSSA VBP VBC OUT``
     - 138.16
   * - ``guard_ring_p``
     - One ``nfet_01v8`` (0.995 um x 0.495 um) with its source on ``VSSA``, inside a P+ ring
     - ``VSSA G D``
     - 30.128
   * - ``bias``
     - The bias of ``dac8``, described below
     - ``VDDA VSSA VBP VBC``
     - 1682.8
   * - ``switch_pair_16``
     - One 16-unit switch pair inside an N+ ring, inside a P+ ring
     - ``VDDA VSSA COM GP GN OUTP OUTN``
     - 280.92
   * - ``switch_pair_1``
     - One 1-unit switch pair inside an N+ ring, inside a P+ ring
     - ``VDDA VSSA COM GP GN OUTP OUTN``
     - 93.904

The areas are the ``CELL.area_um2`` figures of ``signoff run signoff/dac8.toml --only drc,lvs`` on the commit that moved the cascode and the probe off the model bin edges, where all four cells passed DRC and LVS. ``signoff extract signoff/dac8.toml unit_source_tile bias guard_ring_p guard_ring_n`` on the same commit extracted the cascodes at 2 um x 0.495 um and the probe at 0.995 um x 0.495 um. LVS accepts sizes within 1 %, so ``tests/test_layout.py::test_drawn_sizes_are_those_of_the_schematic`` compares the drawn sizes of the unit, the dummy unit and the probe with the schematic netlists exactly.

The areas of ``switch_pair_16`` and ``switch_pair_1`` are the ``CELL.area_um2`` figures of ``signoff run signoff/dac8.toml --only drc,lvs,pex`` on the commit that added the switch pair, where all six cells passed DRC, LVS and extraction and the four older cells kept the areas above. The same run gave 59.68 fF of wiring capacitance (``CELL.wiring_fF``) for ``switch_pair_16`` and 13.29 fF for ``switch_pair_1``, rings and exits included. ``signoff extract signoff/dac8.toml switch_pair_16`` extracted 32 fingers of 0.995 um x 0.35 um, 16 on ``GP`` between ``COM`` and ``OUTP`` and 16 on ``GN`` between ``COM`` and ``OUTN``, all with their body on ``VDDA``. In each test cell the pair's ``VDDA`` strap runs on to the N+ ring, ``VDDA`` leaves that ring on met2 to the left edge, ``GP`` and ``GN`` leave over the top of both rings and ``COM``, ``OUTP`` and ``OUTN`` over the bottom, all on met2. ``tests/test_switch_pair.py`` compares every drawn finger with the per-unit size of the schematic netlist exactly, and checks equal total widths, equal centroids for 2 units and more, and equal port positions for every size.

Bias
----

``bias()`` draws the cell ``bias`` of ``xschem/bias.sch``. One row of units holds the 4 reference units and the 4 copy units (``cascode=False``) between two dummy units, so the gate straps ``VBP`` and ``VBC`` run through the row. The reference drains drop on met2 to the ``VBP`` strap, and the copy drains to a met2 bus below the row. Above the row lie the two ``VBP`` capacitors, the ``VBC`` diode (``pfet_01v8_lvt``, drain joined to its gate) and the two ``VBC`` capacitors, each capacitor a ``pfet_01v8`` of 8 um x 8 um with source and drain run up to the N+ ring. Both rows sit inside one N+ ring. The two ``nfet_01v8`` of the mirror (4 um x 2 um) lie below it, and a P+ ring encloses everything. ``VBP`` leaves on met2 to the left and ``VBC`` to the right, each from a met2 riser inside the N+ ring.

Build
-----

``python3 -m padweave.layout --out build [CELL ...]`` builds the named test cells, or all of them, together with their subcells. ``make`` runs it and netlists the schematics.

The whole array will need taps inside it, because the latch-up rule of the PDK (LU.3, diffusion within 15 um of an N tap, as Magic checks it) is met in the tile by its ring alone and cannot be met that way in an 18 x 18 array of about 93 um x 83 um.
