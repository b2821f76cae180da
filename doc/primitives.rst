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

The areas are the ``CELL.area_um2`` figures of ``signoff run signoff/dac8.toml --only drc,lvs`` on the commit that moved the cascode and the probe off the model bin edges, where all four cells passed DRC and LVS. ``signoff extract signoff/dac8.toml unit_source_tile bias guard_ring_p guard_ring_n`` on the same commit extracted the cascodes at 2 um x 0.495 um and the probe at 0.995 um x 0.495 um. LVS accepts sizes within 1 %, so ``tests/test_layout.py::test_drawn_sizes_are_those_of_the_schematic`` compares the drawn sizes of the unit, the dummy unit and the probe with the schematic netlists exactly.

Bias
----

``bias()`` draws the cell ``bias`` of ``xschem/bias.sch``. One row of units holds the 4 reference units and the 4 copy units (``cascode=False``) between two dummy units, so the gate straps ``VBP`` and ``VBC`` run through the row. The reference drains drop on met2 to the ``VBP`` strap, and the copy drains to a met2 bus below the row. Above the row lie the two ``VBP`` capacitors, the ``VBC`` diode (``pfet_01v8_lvt``, drain joined to its gate) and the two ``VBC`` capacitors, each capacitor a ``pfet_01v8`` of 8 um x 8 um with source and drain run up to the N+ ring. Both rows sit inside one N+ ring. The two ``nfet_01v8`` of the mirror (4 um x 2 um) lie below it, and a P+ ring encloses everything. ``VBP`` leaves on met2 to the left and ``VBC`` to the right, each from a met2 riser inside the N+ ring.

Build
-----

``python3 -m padweave.layout --out build [CELL ...]`` builds the named test cells, or all of them, together with their subcells. ``make`` runs it and netlists the schematics.

The whole array will need taps inside it, because the latch-up rule of the PDK (LU.3, diffusion within 15 um of an N tap, as Magic checks it) is met in the tile by its ring alone and cannot be met that way in an 18 x 18 array of about 93 um x 83 um.

Substrate check
---------------

``python3 -m padweave.substrate rings GDS [--cell NAME]`` checks the guard rings of one cell in a GDS written by Magic. It reads the file with KLayout's Python module, flattens the named cell (by default the single top cell of the file), merges the shapes of each layer, and requires the following:

- The P+ ring, tap under ``psdm`` and outside ``nwell``, forms exactly one outermost closed loop.
- The N+ ring, tap under ``nsdm``, forms exactly one outermost closed loop, and it lies inside the hole of the P+ ring.
- Every merged diffusion shape lies inside the hole of both rings. A shape may touch a ring's inner edge.

A closed loop is a merged tap polygon with a hole. Two pieces of tap that meet only at a corner are not joined, so a ring closed that way counts as open. Tap loops and strips that lie inside the hole of a ring are allowed, and a bar across a hole that splits it in two leaves the ring closed. The cell of the source array must therefore be named with ``--cell`` in a GDS that also holds rings of other parts.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS layer
     - Use
   * - ``diff``
     - 65/20
     - shapes that must lie inside both rings
   * - ``tap``
     - 65/44
     - both rings
   * - ``nsdm``
     - 93/44
     - selects the N+ ring
   * - ``psdm``
     - 94/20
     - selects the P+ ring
   * - ``nwell``
     - 64/20
     - taken out of the P+ ring, and may be absent

The layer numbers are those of the kit's KLayout deck and of Magic's GDS output rules, and they are held in ``padweave.tech.sky130``. The command prints one line for each ring (loop count, hole size and other tap shapes of its kind), one for the N+ ring's place in the P+ ring's hole, one for each hole with the diffusion shapes inside and outside it, and a last line ``rings: PASS`` or ``rings: FAIL`` followed by the first reason.

.. list-table::
   :header-rows: 1

   * - Exit code
     - Meaning
   * - 0
     - ``rings: PASS``
   * - 1
     - The layout fails the check
   * - 2
     - The check cannot run: the file is missing or cannot be read, the cell is unknown, the file has several top cells and no cell is named, or the cell has no shapes on ``tap``, ``nsdm``, ``psdm`` or ``diff``

This command is the first half of the substrate check. The second half (no analog N-well within 10 um of the digital deep N-well, and every standard cell inside the deep N-well) is not checked by it yet, and its first line says so. Ring width, spacing and contacts are left to DRC, and the connection of each ring to its supply to LVS. The check does not require the N+ ring to lie in N-well, and it ignores tap shapes outside the rings.

``python3 -m padweave.substrate rings build/gds/CELL.gds`` after ``make layout`` passes ``guard_ring_n`` (P+ hole 10.970 um x 10.405 um, N+ hole 8.150 um x 7.585 um, one diffusion shape) and ``unit_source_tile`` (P+ hole 26.420 um x 24.160 um, N+ hole 23.600 um x 21.340 um, 16 diffusion shapes). It fails ``guard_ring_p``, which has no N+ ring, and ``bias``, whose two ``nfet_01v8`` lie between the rings, because both hold diffusion that the check is not meant for.
