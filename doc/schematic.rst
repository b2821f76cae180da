Schematic of dac8
=================

``dac8`` is drawn in xschem in ``xschem/``, one schematic and one symbol for each cell, and ``make netlist`` writes ``build/netlist/CELL.spice`` with the PDK's ``xschemrc``. Every subcircuit of the project is repeated by instance, never multiplied with ``m``. The switch pair and the driver take a parameter ``units``, the number of unit currents of their channel, and scale every width with it.

One netlist of each cell serves simulation and LVS. ``make netlist`` runs xschem with ``top_is_subckt`` set, so the top cell stays a subcircuit, and without ``lvs_netlist``, so every MOS device keeps the source and drain areas and perimeters (``ad``, ``as``, ``pd``, ``ps``) that the kit's symbols compute from ``W`` and ``nf``. The kit's netgen set-up ignores those four, and LVS of ``bias``, ``unit_source_tile`` and the guard rings passed in ``signoff run`` with them. The sizing decks of ``padweave.sizing``, the code-mapping deck, the benches and the schematic netlists that sign-off simulates while ``dac8`` has no layout all read these netlists. Until this change the netlists were written with ``lvs_netlist`` set, the devices carried only ``L``, ``W`` and ``nf``, and the models took every junction as zero; for a 16-unit channel at tt that made the gate crossing 59 ps early and the rising gate 76 ps fast (``doc/sizing.rst``). ``tests/test_schematic_areas.py`` fails on a netlist of ``switch_pair`` or ``dac8`` that has a MOS device without the four, and on a top cell written flat.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Description
   * - ``D[7:0]``
     - input
     - digital
     - Input code, offset binary
   * - ``CLK``
     - input
     - digital
     - Latches are transparent while ``CLK`` is low and hold while it is high
   * - ``IREF``
     - input
     - analog
     - 16 uA sunk from this pin to ``VSSA``. The pin is the ``VBP`` node of the bias, so the output resistance of the sink sets PSRR at full scale. The datasheet of ``dac8`` (Static figures) gives the sink under which its PSRR figures hold.
   * - ``OUTP``, ``OUTN``
     - output
     - analog
     - Differential voltage across the on-chip loads. Code 255 steers the full scale into ``OUTP``.
   * - ``VDDA``, ``VSSA``
     - supply
     - analog
     - Sources, switches, bias and loads
   * - ``VDDD``, ``VSSD``
     - supply
     - digital
     - Decoder, latches and drivers

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
   * - ``unit_source``
     - ``pfet_01v8`` 4 um x 2 um at 4 uA, with a ``pfet_01v8_lvt`` cascode 2 um x 0.495 um
   * - ``msb_source``
     - 16 unit sources in parallel (64 uA)
   * - ``binary_source8``, ``binary_source4``, ``binary_source2``
     - 8, 4 and 2 unit sources in parallel. The 1-unit channel uses ``unit_source`` itself.
   * - ``switch_pair``
     - Two ``pfet_01v8_lvt`` of W = 0.995 um x ``units`` and L = 0.35 um with a shared source, bulk on ``VDDA``
   * - ``latch``
     - The same cell in all 19 channels. Two static half-latches, each a transmission gate into an inverter with a clocked keeper, take the data and its complement, so ``Q`` and ``QB`` leave through equal paths. Each output has a buffer of two inverters, the last 4 um / 8 um, which drives the pre-driver of one size that every channel has. Every nmos is 0.175 um long and every pmos 0.15 um. The nmos of the clock, input and storage inverters are 0.995 um wide.
   * - ``driver``
     - Per switch gate a pre-driver of one size (6.72 um / 13.44 um), a final inverter for ``units`` + 2.5 units of load (the switch and the planned gate wire) whose pull-down (2 um x 0.175 um per unit, less 5 nm) is about ten times as strong as its pull-up (0.42 um x 0.495 um per unit), and pad devices that give every pre-driver the load of the 16-unit final inverter
   * - ``bias``
     - Reference of 4 unit sources whose output is ``VBP``. A copy of 4 ``pfet_01v8`` 4 um x 2 um on ``VBP``, with no cascode, feeds an ``nfet_01v8`` diode, whose mirror sinks 16 uA from the ``pfet_01v8_lvt`` diode (4 um x 2 um) on ``VDDA`` that sets ``VBC``. Two ``pfet_01v8`` capacitors of 8 um x 8 um decouple each of ``VBP`` and ``VBC`` to ``VDDA``.
   * - ``loads``
     - Eight ``res_high_po`` segments of 1.41 um x 5.74 um between two dummies, four in parallel for each output (400 ohm at tt), in the order ``OUTP``, ``OUTN``
   * - ``decoder``
     - ``sky130_fd_sc_hd__a21o_1`` cells and one ``conb_1``, described below
   * - ``dac8``
     - The decoder, 19 channels of latch, driver, switch pair and source, the bias and the loads

Sizes of 0.175 um, 0.495 um and 0.995 um lie one grid step below an edge between two bins of the kit's models, where the bins disagree at ss and ff (``doc/bin_edges.rst``).

Channels
--------

The 15 MSB channels ``M1`` to ``M15`` take the thermometer lines ``T[1]`` to ``T[15]`` and have 16 units each. The binary channels ``L3`` to ``L0`` take ``B[3]`` to ``B[0]`` and have 8, 4, 2 and 1 units. In channel ``C`` the latch drives ``QC`` and ``QBC``, the driver ``GPC`` and ``GNC``, and the source feeds the common node ``CC`` of the switch pair. ``GPC`` is low, so that the unit currents flow into ``OUTP``, when the channel's data bit is high.

Decoder
-------

Every gate of the decoder is an ``a21o_1`` (X = A1 A2 + B1), so every line passes one gate of the same kind after the row and column lines are made. A ``conb_1`` gives the constants ``HI`` and ``LO``.

.. list-table::
   :header-rows: 1

   * - Output
     - A1
     - A2
     - B1
     - Function
   * - ``X1``
     - ``D[6]``
     - ``HI``
     - ``D[7]``
     - D7 or D6
   * - ``X2``
     - ``D[7]``
     - ``HI``
     - ``LO``
     - D7
   * - ``X3``
     - ``D[7]``
     - ``D[6]``
     - ``LO``
     - D7 and D6
   * - ``Y0``, ``Y1``, ``Y2``
     - as ``X1`` to ``X3`` from ``D[5]`` and ``D[4]``
     -
     -
     -
   * - ``T[4i+j+1]``
     - ``X(i)``
     - ``Y(j)``
     - ``X(i+1)``
     - cell (i, j), with ``X0`` = ``HI``, ``X4`` = ``LO`` and ``Y3`` = ``LO``; cell (3, 3) is not built
   * - ``B[k]``
     - ``D[k]``
     - ``HI``
     - ``LO``
     - the LSBs, through the same gate

With r the value of ``D[7:6]`` and c that of ``D[5:4]``, every cell of the rows below r is on through ``X(i+1)`` and the first c cells of row r are on through ``X(r)`` and ``Y(j)``, so the lines ``T[1]`` to ``T[4r+c]`` are high and the others low.

Code mapping
------------

``python3 -m padweave.codemap --corner CORNER`` (``make codemap`` for all three corners) checks that the schematic steers exactly as many unit currents into ``OUTP`` as the code asks for. The deck ``char/codemap.spice`` holds ``CLK`` low, so that every latch is transparent, and steps all 256 codes in one DC sweep, with the bits made from the swept code by behavioural sources and ``IREF`` an ideal 16 uA sink. The count at a code is 255 V(``OUTP``) / (V(``OUTP``) + V(``OUTN``)). It uses only the ratio of the two equal loads, so a DAC with inverted sense reads 255 minus the code and fails. Every code must lie within 0.5 units of its count.

.. list-table::
   :header-rows: 1

   * - Corner
     - Greatest count error
     - Full-scale V(``OUTP``)
     - I(``VDDA``)
     - ngspice CPU time
   * - tt, 1.8 V, 27 C
     - 0.0021 units
     - 0.4078 V
     - 1.068 mA
     - 72 s
   * - ss, 1.62 V, 125 C, passives high
     - 0.0040 units
     - 0.4843 V
     - 1.068 mA
     - 57 s
   * - ff, 1.98 V, -40 C, passives low
     - 0.0015 units
     - 0.3430 V
     - 1.069 mA
     - 163 s

The full-scale voltage at tt lies within 0.05 % of the hand value of 255 x 4 uA x 400 ohm = 0.408 V. The figures come from one run of each corner, ``make codemap`` with the three corners one after the other on an 8-core machine shared with other work, on the commit that moved the devices off the model bin edges (``doc/bin_edges.rst``). The CPU time is ngspice's as the check prints it. On the commit before the moves, the same three runs, started together, gave 0.0021, 0.0045 and 0.0015 units with the same full-scale voltages and supply currents, in 97 s, 88 s and 159 s. The run recorded at the commit that added the junction areas gave the same counts as that one and took 57 s, 50 s and 87 s, and the run before it, without junction areas, gave 0.0022, 0.0039 and 0.0015 units and took 112 s, 99 s and 228 s. The deck is the same, the times follow the load on the machine, and the cause of the spread was not looked into further. ``python3 -m padweave.post static`` prints the same count from the 256-code sweep of the ``static`` bench, as ``mapping_error_units`` with its code ``mapping_worst_code``. Its count error at tt is 0.0104 units (``signoff sim signoff/dac8.toml static --corner tt --samples 0``), against the 0.0021 units of the deck above. The ``static`` deck differs from that deck in its options (``gmin`` of 1e-9 S, ``reltol`` of 1e-5), its output capacitors and the model files that sign-off includes; which of these makes the difference was not traced. The figure gates nothing yet. A row on it in ``signoff/dac8.toml`` fails while ``dac8`` has no layout, as every row of a bench of ``dac8`` does, and ``signoff/pending`` cannot take a new row of that kind, so a fresh-clone run of ``.ci/run`` with such a row ended ``SIGNOFF FAIL``. The check therefore still runs in pytest at the three corners, and ``tests/test_dc_benches.py::test_code_mapping_and_full_scale_by_hand`` also holds the count and the full-scale hand value on the static run that pytest makes at tt. ``tests/test_codemap.py`` runs the three corners on the schematic and holds the counting on synthetic tables, among them a code 16 that gives 15 units, the pattern of a row-line swap and an inverted transfer, and ``tests/test_post_dc.py::test_static_mapping_finds_a_row_line_swap`` the same pattern through the post script. The planted bug ``tests/faults/thermometer_swap.patch`` swaps the row lines ``X1`` and ``X2`` of the decoder, and sign-off runs the check on a patched copy (the ``[[fault]]`` named ``thermometer_swap_mapping``). There the codes 80 to 127 turn on one to three MSB sources too many, 96 units at code 80.
