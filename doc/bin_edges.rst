Devices on model bin edges
==========================

The kit's MOS models are binned. Each device subcircuit of the model file that sign-off includes (``models_fet.spice`` of the kit's ``combined/continuous`` models) holds one BSIM4 instance, whose model has up to 48 cards, each valid over a range of length and width given by ``lmin``, ``lmax``, ``wmin`` and ``wmax`` in metres. Instance sizes are in micrometres, and the kit's global models set ``.option scale=1.0u``. The decks of ``signoff sim`` include that file with the parameters of the corner, and none of the corner files that they also include, directly or through other files, defines a device subcircuit that the project uses. Where the ``lmax`` or ``wmax`` of one card is the ``lmin`` or ``wmin`` of another card whose range in the other dimension overlaps, that value is an interior edge. The lower limit of the smallest bin and the upper limit of the largest are no edge.

A device drawn exactly on an interior edge lies in two bins, and the two modes of ngspice choose differently. The default mode accepts a size within 1 nm of either limit of a card and takes the first card that matches. At every edge of this page it took the bin below the edge, and kept that bin up to about 1 nm past the edge (an ``nfet_01v8`` of 0.42 um takes ``nshort_model.48`` at L = 0.18099 um and ``nshort_model.47`` at 0.1811 um). The modes that drop the unused cards while they expand a subcircuit (``hsa``, and ``spe``, in which sign-off runs) take the bin above the edge. Where the two bins disagree at the edge, a device's current therefore depends on the mode. Every device of the project has one finger, so its finger width is its width in both modes.

``padweave.bins`` reads the limits of every binned model that the netlists use, lists the devices on interior edges, and checks them.

.. list-table::
   :header-rows: 1

   * - Command
     - Effect
   * - ``python3 -m padweave.bins list``
     - Lists every device on an interior edge, of the project's own cells and of the standard cells of ``decoder``
   * - ``python3 -m padweave.bins check``
     - The list, then the operating points of the project's devices at tt, ss and ff in both modes; exit status 1 if any fails
   * - ``python3 -m padweave.bins smooth``
     - The same three-point figure at a size inside one bin, which sets the tolerance

A card without one of the four limits, a limit line that does not read as ``name = value`` pairs, a limit that is not a number, a model without cards, a missing model file and a device outside every bin each stop the command with a message.

Devices on interior edges
-------------------------

The project's own cells are read from ``build/netlist/*.spice``. The sizes of ``driver`` and ``switch_pair`` are products of their ``units`` parameter, which ``dac8`` sets to 1, 2, 4, 8 and 16, and each value is listed. Resistors are left out, because no resistor model of the kit carries bin limits.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Devices
     - Model
     - W (um)
     - L (um)
     - Edge
     - Bins
   * - ``bias``
     -
     - XM1, XM2, XM3, XM4
     - ``pfet_01v8``
     - 4
     - 2
     - L = 2 um
     - pshort_model.20 | pshort_model.19
   * - ``bias``
     -
     - XM5, XM6
     - ``nfet_01v8``
     - 4
     - 2
     - L = 2 um
     - nshort_model.20 | nshort_model.19
   * - ``bias``
     -
     - XM7
     - ``pfet_01v8_lvt``
     - 4
     - 2
     - L = 2 um
     - plowvt_model.18 | plowvt_model.17
   * - ``bias``
     -
     - XM8, XM10, XM9, XM11
     - ``pfet_01v8``
     - 8
     - 8
     - L = 8 um
     - pshort_model.2 | pshort_model.1
   * - ``unit_source``
     -
     - XM1
     - ``pfet_01v8``
     - 4
     - 2
     - L = 2 um
     - pshort_model.20 | pshort_model.19
   * - ``unit_source_dummy``
     -
     - XM1
     - ``pfet_01v8``
     - 4
     - 2
     - L = 2 um
     - pshort_model.20 | pshort_model.19

Before the moves below, the list also held the unit cascode at L = 0.5 um, the 1-unit switch at W = 1 um, every ``nfet_01v8`` of ``latch`` and ``driver`` at L = 0.18 um (also on the W = 1 um edge where W was 1 um), the final pull-ups of ``driver`` at L = 0.5 um at every ``units`` value, and the ``nfet_01v8`` of ``guard_ring_p`` at L = 0.5 um and W = 1 um. Those devices failed the check and were moved. The devices that stay on an edge are the unit source, the bias devices at L = 2 um and the decoupling devices of ``bias`` at L = 8 um, all of which pass.

Of the standard cells that ``decoder`` instantiates, ``sky130_fd_sc_hd__conb_1`` holds resistors only, and the ``sky130_fd_sc_hd__a21o_1`` pull-ups lie on an edge. The standard-cell netlist gives sizes such as ``w=1e+06u``, which read as 1 um under the same scale.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Devices
     - Model
     - W (um)
     - L (um)
     - Edge
     - Bins
   * - ``sky130_fd_sc_hd__a21o_1``
     -
     - X1, X2, X4, X5
     - ``pfet_01v8_hvt``
     - 1
     - 0.15
     - W = 1 um
     - phighvt_model.40 | phighvt_model.32

The check
---------

Each device is run alone, in a deck of its own in its own run folder, with the models of ``padweave.spice.model_lines`` at tt, ss and ff, at the edge and 2 nm to either side of it in the dimension of the edge, once in the default mode (``padweave.spice.SPICEINIT``) and once with ``set ngbehavior=spe``, the mode of sign-off. Each run writes the drain current and the gate capacitance ``cgg`` of the BSIM4 instance inside the kit's subcircuit (``@m.x1.msky130_fd_pr__pfet_01v8[cgg]`` for a ``pfet_01v8``), and the bin that ngspice chose, read with ``showmod``. The step is 2 nm and not 1 nm, because the default mode keeps the bin below for about 1 nm past an edge, and the check must see both bins. It requires that in each mode the two neighbours lie in different bins.

Two figures are judged at each corner, for the current and for ``cgg``:

- in each mode, the departure of the edge value from the mean of its two neighbours
- the greatest difference between the two modes at any of the three sizes

The tolerance is 0.2 % for every figure. Inside one bin, 20 nm below each edge, the departure of the middle point from the mean of its 2 nm neighbours was at most 0.087 % (``nfet_01v8`` 4 um at L = 0.16 um, ``python3 -m padweave.bins smooth``), which is the curvature of a smooth model. A jump between two bins leaves half of itself in the first figure and all of it in the second, so a jump of 0.4 % fails the first and one of 0.2 % fails the second. The tests show that a stand-in pair of bins whose threshold differs by 10 mV fails (a 5.4 % jump in current), and that the same pair without the difference passes.

Every device is biased in saturation near its operating point in ``dac8``. The node voltages are those of the bias cell and an MSB stack with ``IREF`` at 16 uA, from the headroom runs of ``doc/sizing.rst`` and one operating point of ``bias``. The decoupling devices of ``bias``, which sit at VDS = 0 V, are run at their own gate voltage in saturation. The devices of ``latch``, ``driver`` and the standard cells switch, and are run at the middle of a transition.

Since the moves below, no device of the project uses the cascode, switch and logic biases, which remain for the standard cells and for a device that lands on an edge again.

.. list-table::
   :header-rows: 1

   * - Bias
     - Devices
     - abs(VGS)
     - abs(VDS)
     - abs(VBS)
     - At tt (V)
   * - source
     - ``unit_source`` and ``unit_source_dummy`` XM1
     - ``VDDA`` - ``VBP``
     - ``VDDA`` - ``MID``
     - 0
     - 1.253, 0.392, 0
   * - copy
     - ``bias`` XM1 to XM4
     - ``VDDA`` - ``VBP``
     - ``VDDA`` - ``NCOPY``
     - 0
     - 1.253, 0.988, 0
   * - nfet diode, nfet mirror
     - ``bias`` XM5, XM6
     - ``NCOPY``
     - ``NCOPY``, ``VBC``
     - 0
     - 0.812, 0.812 and 0.783, 0
   * - lvt diode
     - ``bias`` XM7
     - ``VDDA`` - ``VBC``
     - ``VDDA`` - ``VBC``
     - 0
     - 1.017, 1.017, 0
   * - capacitor vbp, capacitor vbc
     - ``bias`` XM8, XM9 and XM10, XM11
     - ``VDDA`` - ``VBP`` or ``VBC``
     - same as VGS
     - 0
     - 1.253 and 1.017
   * - cascode
     - ``unit_source`` and ``unit_source_dummy`` XM2
     - ``MID`` - ``VBC``
     - ``MID`` - switch node
     - ``VDDA`` - ``MID``
     - 0.625, 0.690, 0.392
   * - switch
     - ``switch_pair`` XM1, XM2 (1 unit)
     - switch node
     - switch node - 0.2 V
     - ``VDDA`` - switch node
     - 0.718, 0.518, 1.082
   * - logic
     - ``latch``, ``driver``, ``guard_ring_p``, standard cells
     - half the supply
     - half the supply
     - 0
     - 0.9, 0.9, 0

Results
-------

Printed by ``python3 -m padweave.bins check --rst --kit-cells`` on the commit that moved the failing devices, with the pruned mode ``hsa``, and again with ``spe`` on the commit that made ``spe`` the mode of sign-off, which gave the same table to every digit. The departures are signed, the mode differences are magnitudes, and the three figures of each cell are at tt, ss and ff. The bins are given by their number within the model of the row.

.. list-table::
   :header-rows: 1

   * - Device
     - Bias
     - Bin at the edge, plain and spe
     - Current plain (%), tt / ss / ff
     - Current spe (%), tt / ss / ff
     - cgg plain (%), tt / ss / ff
     - cgg spe (%), tt / ss / ff
     - Modes, current (%), tt / ss / ff
     - Modes, cgg (%), tt / ss / ff
     - Result, tt / ss / ff
   * - ``nfet_01v8`` 4 x 2, L edge
     - nfet diode
     - 20, 19
     - -0.000 / +0.014 / +0.009
     - -0.000 / -0.010 / -0.014
     - +0.000 / +0.006 / -0.001
     - +0.000 / -0.004 / +0.001
     - 0.000 / 0.024 / 0.023
     - 0.000 / 0.010 / 0.002
     - passes / passes / passes
   * - ``nfet_01v8`` 4 x 2, L edge
     - nfet mirror
     - 20, 19
     - -0.000 / +0.013 / +0.008
     - -0.000 / -0.009 / -0.012
     - +0.000 / +0.006 / -0.001
     - +0.000 / -0.004 / +0.001
     - 0.000 / 0.023 / 0.021
     - 0.000 / 0.010 / 0.002
     - passes / passes / passes
   * - ``pfet_01v8`` 4 x 2, L edge
     - copy
     - 20, 19
     - -0.003 / -0.014 / +0.023
     - -0.003 / +0.010 / -0.033
     - +0.001 / +0.009 / -0.004
     - +0.001 / -0.006 / +0.005
     - 0.000 / 0.024 / 0.056
     - 0.000 / 0.015 / 0.009
     - passes / passes / passes
   * - ``pfet_01v8`` 4 x 2, L edge
     - source
     - 20, 19
     - -0.004 / -0.016 / +0.025
     - -0.004 / +0.011 / -0.036
     - +0.001 / +0.009 / -0.003
     - +0.001 / -0.006 / +0.005
     - 0.000 / 0.027 / 0.061
     - 0.000 / 0.015 / 0.008
     - passes / passes / passes
   * - ``pfet_01v8`` 8 x 8, L edge
     - capacitor vbc
     - 2, 1
     - -0.001 / -0.010 / +0.000
     - -0.001 / +0.007 / -0.000
     - +0.000 / -0.000 / -0.000
     - +0.000 / +0.000 / +0.000
     - 0.000 / 0.017 / 0.000
     - 0.000 / 0.000 / 0.001
     - passes / passes / passes
   * - ``pfet_01v8`` 8 x 8, L edge
     - capacitor vbp
     - 2, 1
     - -0.001 / -0.008 / +0.001
     - -0.001 / +0.006 / -0.001
     - +0.000 / +0.000 / -0.000
     - +0.000 / -0.000 / +0.001
     - 0.000 / 0.014 / 0.002
     - 0.000 / 0.000 / 0.001
     - passes / passes / passes
   * - ``pfet_01v8_hvt`` 1 x 0.15, W edge
     - logic
     - 40, 32
     - -0.027 / +0.389 / +1.559
     - -0.027 / -0.426 / -1.433
     - -0.004 / -0.006 / +0.018
     - -0.004 / +0.007 / -0.017
     - 0.000 / 0.812 / 2.946
     - 0.000 / 0.013 / 0.035
     - passes / fails / fails
   * - ``pfet_01v8_lvt`` 4 x 2, L edge
     - lvt diode
     - 18, 17
     - -0.001 / -0.018 / -0.007
     - -0.001 / +0.012 / +0.009
     - +0.000 / +0.001 / -0.002
     - +0.000 / -0.001 / +0.002
     - 0.000 / 0.030 / 0.016
     - 0.000 / 0.002 / 0.004
     - passes / passes / passes

Every row of the project's own devices passes at every corner. The current sources and the bias differ by at most 0.061 % between the modes and by at most 0.036 % from their neighbours, the same figures as before the moves, since none of them moved. The only failing rows are the pull-ups of ``sky130_fd_sc_hd__a21o_1`` at ss and ff (0.81 % and 2.9 % between the modes), which the project does not size, so the command exits with status 1 when ``--kit-cells`` is given. ``python3 -m padweave.bins check`` without it checks the 7 own sizes and bias points at three corners in two modes (126 runs), passes all 21 rows and exits with status 0. It took 12.8 s of ngspice processor time and 7.0 s of wall time with two runs at a time.

``tests/test_bins.py`` runs the same check as a live test, so ``make check`` runs it: ``test_source_and_bias_devices_agree_at_their_edges`` requires the rows of the current sources and the bias to pass, and ``test_every_own_device_agrees_at_its_edges`` requires every row to pass. The second was a listed miss (strict xfail) until the moves and is now an ordinary test. ``test_only_the_sources_and_the_bias_lie_on_edges`` and ``test_moved_devices_lie_inside_a_bin`` hold the list of edges without starting a tool.

Devices moved off the edges
---------------------------

Before the moves the check found 29 sizes and bias points of the project's own cells on edges, and with the standard cells 35 of its 90 rows passed (``python3 -m padweave.bins check --rst --kit-cells`` on the commit that added this page). The current sources and the bias passed at every corner: the unit source, the bias copies, the two ``nfet_01v8`` of the bias, its ``pfet_01v8_lvt`` diode and the decoupling devices differ by at most 0.061 % between the modes and by at most 0.036 % from their neighbours. At tt the two bins of every edge gave the same current and ``cgg`` at the edge (the modes agreed to 0.000 %), so the kit is continuous there. Still, every ``nfet_01v8`` at L = 0.18 um except those of 0.84 um and 1 um failed at tt, because the current has a kink at the edge. At 8 um it falls by 2.1 % from 0.178 um to the edge in the bin below and rises by 1.4 % to 0.182 um in the bin above, and the edges lay 0.23 % to 1.74 % below the mean of their neighbours in both modes. At ss and ff the bins jump, by as much as the table below gives.

.. list-table::
   :header-rows: 1

   * - Devices
     - Edge
     - Greatest difference in current between the modes
   * - ``nfet_01v8`` of ``latch`` and ``driver``
     - L = 0.18 um
     - 48 % at ss (8 um and wider), 12 % at ff (2 um)
   * - ``pfet_01v8`` final pull-ups of ``driver``
     - L = 0.5 um
     - 1.1 % to 1.8 % at ss, 0.85 % to 3.4 % at ff (the 1-unit pull-up of 0.42 um passes at ss)
   * - ``nfet_01v8`` of ``guard_ring_p``
     - L = 0.5 um, W = 1 um
     - 2.2 % at ss, 0.55 % at ff
   * - 1-unit switch, ``pfet_01v8_lvt``
     - W = 1 um
     - 0.43 % at ss, 0.49 % at ff (``cgg`` 0.40 % at ff)
   * - unit cascode, ``pfet_01v8_lvt``
     - L = 0.5 um
     - 0.32 % at ss, 0.64 % at ff
   * - pull-ups of ``sky130_fd_sc_hd__a21o_1``, ``pfet_01v8_hvt``
     - W = 1 um
     - 0.81 % at ss, 2.9 % at ff

Each failing device was moved by one step of the 5 nm manufacturing grid into the bin that ngspice's default mode had taken at the edge, which is the bin below it. The simulations in the default mode therefore keep their model card and change only by the smooth effect of 5 nm, and both modes now take the same bin.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Model
     - Before, W x L (um)
     - After, W x L (um)
     - Bin in the default mode
     - Drain current at tt, after against before
   * - ``latch``
     - XM2, XM4, XM6, XM10, XM22 (clock, input and storage inverters)
     - ``nfet_01v8``
     - 1 x 0.18
     - 0.995 x 0.175
     - ``nshort_model.40``
     - +1.9 %
   * - ``latch``
     - the other ten nmos (0.42 um, 4 um and 24 um wide)
     - ``nfet_01v8``
     - W x 0.18
     - W x 0.175
     - ``nshort_model.48``, ``.24``, ``.8``
     - +2.7 %, +3.1 %, +5.3 %
   * - ``driver``
     - XM2, XM6 (pre-driver) and XM4, XM8 (final pull-down)
     - ``nfet_01v8``
     - 0.42 and 2 per unit x 0.18
     - 0.42 and 2 per unit x 0.175
     - ``nshort_model.48`` to ``.8`` by width
     - +1.6 % (0.84 um) to +5.3 % (8 um and wider)
   * - ``driver``
     - XM3, XM7 (final pull-up)
     - ``pfet_01v8``
     - 0.42 per unit x 0.5
     - 0.42 per unit x 0.495
     - ``pshort_model.46`` to ``.14`` by width
     - +1.7 % to +2.2 %
   * - ``switch_pair``
     - XM1, XM2
     - ``pfet_01v8_lvt``
     - 1 per unit x 0.35
     - 0.995 per unit x 0.35
     - ``plowvt_model.35`` (1 unit), ``.28``, ``.21``, ``.7``, ``.7``
     - -0.5 %
   * - ``unit_source``, ``unit_source_dummy``
     - XM2 (cascode)
     - ``pfet_01v8_lvt``
     - 2 x 0.5
     - 2 x 0.495
     - ``plowvt_model.28``
     - +1.5 %
   * - ``guard_ring_p``
     - XM1 (probe)
     - ``nfet_01v8``
     - 1 x 0.5
     - 0.995 x 0.495
     - ``nshort_model.38``
     - +0.4 %

Only the 1-unit switch lay on an edge, but every switch moved to 0.995 um per unit so that each channel keeps the same current density. The widths 1.99 um, 3.98 um, 7.96 um and 15.92 um lie on no edge (``python3 -m padweave.bins list``). The cascode is drawn in ``unit_source`` of ``padweave.layout.unit_source``, so the reference units of ``bias``, ``unit_source_tile`` and ``guard_ring_n`` carry it too, and the probe of ``guard_ring_p`` in ``padweave.layout.cells``. ``signoff run signoff/dac8.toml --only drc,lvs`` passed DRC and LVS for all four cells after the move, and ``signoff extract`` gave the cascodes at 2 um x 0.495 um and the probe at 0.995 um x 0.495 um.

The bins and currents of the last two columns come from one operating point of each size before and after the move, in the default mode at tt, with the bin read by ``showmod`` as ``padweave.bins.point`` reads it. Every device was biased as a logic device (VGS and VDS at half the supply), the switches and the cascode too, so the currents show the size of the step, not the change at the operating point in ``dac8``. The bin was the same before and after for every size. The script that ran these points is not part of the repository. The ``nfet_01v8`` gain the most because the current has a kink at L = 0.18 um: it falls by 2.1 % over the last 2 nm below the edge at 8 um, and the move to 0.175 um gives that back together with the gain of a shorter channel.

Effect on the sizing and the code mapping
-----------------------------------------

``make sizing`` and ``make codemap`` were run again after the moves (``doc/sizing.rst``, ``doc/schematic.rst``), and both once more on the commit before them, in a worktree of that commit. Figures that moved by more than 1 % are listed here. The stronger ``nfet_01v8`` make the latch and the pull-downs of the drivers faster, and the wide ones gain the most, so the 16-unit channels gain more than the small ones.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Reason
   * - Crossing delay, 16 units, tt / ss / ff
     - 428.4 / 602.3 / 320.7 ps
     - 419.6 / 585.5 / 315.5 ps
     - Latch and driver nmos 2 % to 5 % stronger
   * - Crossing delay, 1 unit, tt / ss / ff
     - 416.6 / 596.3 / 308.3 ps
     - 409.0 / 582.0 / 303.4 ps
     - As above, with narrower nmos in the 1-unit driver
   * - Highest crossing, tt / ff
     - 0.29 % / 0.41 %
     - 0.32 % / 0.45 %
     - Not traced. The change is 0.04 % of ``VDDD``, far below the 15 % limit.
   * - Gate crossing skew, tt / ss / ff
     - 11.7 / 13.7 / 12.4 ps
     - 10.7 / 10.1 / 12.1 ps
     - The 16-unit channel, the slowest at tt and ss, gains more than the smaller ones
   * - Predicted skew at tt
     - 10.3 ps
     - 9.3 ps
     - Driver delays 3 % shorter, latch slope 0.249 to 0.246 ps/fF
   * - Gate rise, 16 and 1 units, at each corner
     - 239 / 212, 329 / 306, 164 / 144 ps
     - 237 / 210, 325 / 303, 162 / 142 ps
     - Pull-up 2 % stronger, switch gate 0.5 % smaller
   * - ``common_node_dip_v``, tt / ss
     - 0.206 / 0.182 V
     - 0.203 / 0.179 V
     - Switch gate capacitance 0.5 % smaller and gate edges shifted
   * - ``current_dip_frac``, least, tt / ss / ff
     - 0.507 / 0.300 / -0.040
     - 0.497 / 0.382 / -0.081
     - The least summed current depends on how the two gate edges overlap, which moved with the drivers. The cause of each change was not traced. At ff the figure is the feed-through of the gate edge through the switch's gate-drain capacitance (``doc/sizing.rst``).
   * - ``current_skew_ps``, tt / ss
     - 10.3 / 9.9 ps
     - 9.1 / 6.9 ps
     - As the gate crossing skew
   * - Source margin, tt / ss / ff / ss cold / ff hot
     - +0.167 / +0.158 / +0.180 / +0.104 / +0.216 V
     - +0.169 / +0.160 / +0.182 / +0.106 / +0.219 V
     - The shorter cascode needs 2 mV to 3 mV less VSG, so the middle node sits lower

Every limit of the specification is still met with room: the highest crossing is 0.45 % of ``VDDD`` against 15 %, the gate crossing skew at most 12.1 ps against 20 ps, and every headroom margin positive, the least +0.106 V. The cascode margins fell by 1 mV to 2 mV, less than 1 %. The greatest count error of the code mapping fell from 0.0045 to 0.0040 units at ss and stayed at 0.0021 and 0.0015 units at tt and ff, with the same full-scale voltages and supply currents, and its ngspice time at ff was 159 s before and 163 s after (``doc/schematic.rst``).

DC sweep at ff
--------------

The nmos were 0.18 um long because at 0.15 um a DC sweep of ``dac8`` at ff fell into gmin stepping at every code. With the nmos at 0.175 um the sweep was run again: ``signoff sim signoff/dac8.toml mc --corner ff --samples 2 -j 2 --out /tmp/moves/mc_ff_before`` on the commit before the moves and the same command with ``mc_ff_after`` on the commit after them. The mismatch figures agree within 0.0001 LSB (INL peak 0.428 LSB on both). The counts are of "Starting dynamic gmin stepping" in each run's log, split over the sweep of the 36 codes and the two load sweeps, and the time is the processor time of each ngspice process, read from the process table every 0.5 s.

.. list-table::
   :header-rows: 1

   * - Run
     - Before: gmin stepping
     - After: gmin stepping
     - Before: ngspice time
     - After: ngspice time
   * - Sample 1
     - 6 (6, 0, 0)
     - 12 (9, 2, 1)
     - 57 s, 54 s
     - 70 s, 45 s
   * - Sample 2
     - 13 (11, 2, 0)
     - 17 (15, 1, 1)
     - 64 s, 56 s
     - 76 s, 61 s
   * - Mismatch off (``--samples 0``)
     - 6 (3, 1, 2)
     - 8 (6, 1, 1)
     - 71 s
     - 69 s

The first time of each sample is from the runs above, made one after the other. The second is from a repeat with ``-j 1`` in which the runs before and after ran at the same time, so that both saw the same load on the machine, and the nominal runs also ran at the same time. The counts were the same in every repeat. The moves raise the points that need gmin stepping from 19 to 29 on the two samples and from 6 to 8 without mismatch, of 40 points each. The time did not rise beyond the spread between repeats (110 s before against 106 s after for the two samples run side by side), and no run came near a gmin step at every code. A run with only the nmos lengths moved (the other devices at their old sizes) gave 11 and 13, so the nmos account for about half of the added points and the other moves for the rest.

Characterisation results
------------------------

The committed characterisations were not run again. ``tests/cases/pfet_mismatch.csv``, ``pfet_mismatch_ss.csv`` and ``pfet_mismatch_ff.csv`` hold one ``pfet_01v8`` of the unit source alone, with its drain held at a fixed voltage, and no moved device. ``tests/cases/tile_mismatch.csv`` was made on the extracted ``unit_source_tile`` with the cascode at the old length of 0.5 um, as the sha256 of the netlist in its header records. Its pooled sigma is that of the source devices, which did not move, in series with cascodes that are 1.5 % stronger.

Not covered
-----------

Each figure is a DC operating point at one bias. Transient behaviour, the output conductance and the mismatch draws at the edge were not run. The standard-cell devices are checked only with ``--kit-cells``, and the live test leaves them out, since the project does not size them. The ``settle``, ``static`` and other benches of sign-off were not run again after the moves, apart from the ``mc`` samples at ff above.
