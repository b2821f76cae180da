Devices on model bin edges
==========================

The kit's MOS models are binned. Each device subcircuit of the model file that sign-off includes (``models_fet.spice`` of the kit's ``combined/continuous`` models) holds one BSIM4 instance, whose model has up to 48 cards, each valid over a range of length and width given by ``lmin``, ``lmax``, ``wmin`` and ``wmax`` in metres. Instance sizes are in micrometres, and the kit's global models set ``.option scale=1.0u``. The decks of ``signoff sim`` include that file with the parameters of the corner, and none of the corner files that they also include, directly or through other files, defines a device subcircuit that the project uses. Where the ``lmax`` or ``wmax`` of one card is the ``lmin`` or ``wmin`` of another card whose range in the other dimension overlaps, that value is an interior edge. The lower limit of the smallest bin and the upper limit of the largest are no edge.

A device drawn exactly on an interior edge lies in two bins, and the two modes of ngspice choose differently. The default mode accepts a size within 1 nm of either limit of a card and takes the first card that matches. At every edge of this page it took the bin below the edge, and kept that bin up to about 1 nm past the edge (an ``nfet_01v8`` of 0.42 um takes ``nshort_model.48`` at L = 0.18099 um and ``nshort_model.47`` at 0.1811 um). The hsa mode, which drops the unused cards while it expands a subcircuit, takes the bin above the edge. Where the two bins disagree at the edge, a device's current therefore depends on the mode. Every device of the project has one finger, so its finger width is its width in both modes.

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
   * - ``driver``
     - 1
     - XM2, XM6
     - ``nfet_01v8``
     - 0.42
     - 0.18
     - L = 0.18 um
     - nshort_model.48 | nshort_model.47
   * - ``driver``
     - 1
     - XM3, XM7
     - ``pfet_01v8``
     - 0.42
     - 0.5
     - L = 0.5 um
     - pshort_model.46 | pshort_model.45
   * - ``driver``
     - 1
     - XM4, XM8
     - ``nfet_01v8``
     - 2
     - 0.18
     - L = 0.18 um
     - nshort_model.32 | nshort_model.31
   * - ``driver``
     - 2
     - XM2, XM6
     - ``nfet_01v8``
     - 0.84
     - 0.18
     - L = 0.18 um
     - nshort_model.40 | nshort_model.39
   * - ``driver``
     - 2
     - XM3, XM7
     - ``pfet_01v8``
     - 0.84
     - 0.5
     - L = 0.5 um
     - pshort_model.38 | pshort_model.37
   * - ``driver``
     - 2
     - XM4, XM8
     - ``nfet_01v8``
     - 4
     - 0.18
     - L = 0.18 um
     - nshort_model.24 | nshort_model.23
   * - ``driver``
     - 4
     - XM2, XM6
     - ``nfet_01v8``
     - 1.68
     - 0.18
     - L = 0.18 um
     - nshort_model.32 | nshort_model.31
   * - ``driver``
     - 4
     - XM3, XM7
     - ``pfet_01v8``
     - 1.68
     - 0.5
     - L = 0.5 um
     - pshort_model.30 | pshort_model.29
   * - ``driver``
     - 4
     - XM4, XM8
     - ``nfet_01v8``
     - 8
     - 0.18
     - L = 0.18 um
     - nshort_model.8 | nshort_model.7
   * - ``driver``
     - 8
     - XM2, XM6
     - ``nfet_01v8``
     - 3.36
     - 0.18
     - L = 0.18 um
     - nshort_model.24 | nshort_model.23
   * - ``driver``
     - 8
     - XM3, XM7
     - ``pfet_01v8``
     - 3.36
     - 0.5
     - L = 0.5 um
     - pshort_model.22 | pshort_model.21
   * - ``driver``
     - 8
     - XM4, XM8
     - ``nfet_01v8``
     - 16
     - 0.18
     - L = 0.18 um
     - nshort_model.8 | nshort_model.7
   * - ``driver``
     - 16
     - XM2, XM6
     - ``nfet_01v8``
     - 6.72
     - 0.18
     - L = 0.18 um
     - nshort_model.16 | nshort_model.15
   * - ``driver``
     - 16
     - XM3, XM7
     - ``pfet_01v8``
     - 6.72
     - 0.5
     - L = 0.5 um
     - pshort_model.14 | pshort_model.13
   * - ``driver``
     - 16
     - XM4, XM8
     - ``nfet_01v8``
     - 32
     - 0.18
     - L = 0.18 um
     - nshort_model.8 | nshort_model.7
   * - ``guard_ring_p``
     -
     - XM1
     - ``nfet_01v8``
     - 1
     - 0.5
     - L = 0.5 um, W = 1 um
     - nshort_model.30 | nshort_model.29 nshort_model.37 | nshort_model.29 nshort_model.38 | nshort_model.30 nshort_model.38 | nshort_model.37
   * - ``latch``
     -
     - XM2, XM4, XM6, XM10, XM22
     - ``nfet_01v8``
     - 1
     - 0.18
     - L = 0.18 um, W = 1 um
     - nshort_model.32 | nshort_model.31 nshort_model.39 | nshort_model.31 nshort_model.40 | nshort_model.32 nshort_model.40 | nshort_model.39
   * - ``latch``
     -
     - XM8, XM12, XM14, XM20, XM24, XM26
     - ``nfet_01v8``
     - 0.42
     - 0.18
     - L = 0.18 um
     - nshort_model.48 | nshort_model.47
   * - ``latch``
     -
     - XM16, XM28
     - ``nfet_01v8``
     - 4
     - 0.18
     - L = 0.18 um
     - nshort_model.24 | nshort_model.23
   * - ``latch``
     -
     - XM18, XM30
     - ``nfet_01v8``
     - 24
     - 0.18
     - L = 0.18 um
     - nshort_model.8 | nshort_model.7
   * - ``switch_pair``
     - 1
     - XM1, XM2
     - ``pfet_01v8_lvt``
     - 1
     - 0.35
     - W = 1 um
     - plowvt_model.35 | plowvt_model.28
   * - ``unit_source``
     -
     - XM1
     - ``pfet_01v8``
     - 4
     - 2
     - L = 2 um
     - pshort_model.20 | pshort_model.19
   * - ``unit_source``
     -
     - XM2
     - ``pfet_01v8_lvt``
     - 2
     - 0.5
     - L = 0.5 um
     - plowvt_model.28 | plowvt_model.27
   * - ``unit_source_dummy``
     -
     - XM1
     - ``pfet_01v8``
     - 4
     - 2
     - L = 2 um
     - pshort_model.20 | pshort_model.19
   * - ``unit_source_dummy``
     -
     - XM2
     - ``pfet_01v8_lvt``
     - 2
     - 0.5
     - L = 0.5 um
     - plowvt_model.28 | plowvt_model.27

``guard_ring_p`` is a layout test cell and is not part of ``dac8``. Of the standard cells that ``decoder`` instantiates, ``sky130_fd_sc_hd__conb_1`` holds resistors only, and the ``sky130_fd_sc_hd__a21o_1`` pull-ups lie on an edge. The standard-cell netlist gives sizes such as ``w=1e+06u``, which read as 1 um under the same scale.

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

The issue that asked for this list named the unit source and the bias devices at L = 2 um, the unit cascode at L = 0.5 um, the 1-unit switch at W = 1 um and the driver's final pull-up at L = 0.5 um. The list confirms all of them and adds the four decoupling devices of ``bias`` at L = 8 um, every ``nfet_01v8`` of ``latch`` and ``driver`` (L = 0.18 um, also on the W = 1 um edge where W is 1 um), the final pull-ups at every ``units`` value, and the ``nfet_01v8`` of ``guard_ring_p``.

The check
---------

Each device is run alone, in a deck of its own in its own run folder, with the models of ``padweave.spice.model_lines`` at tt, ss and ff, at the edge and 2 nm to either side of it in the dimension of the edge, once in the default mode (``padweave.spice.SPICEINIT``) and once with ``set ngbehavior=hsa``. Each run writes the drain current and the gate capacitance ``cgg`` of the BSIM4 instance inside the kit's subcircuit (``@m.x1.msky130_fd_pr__pfet_01v8[cgg]`` for a ``pfet_01v8``), and the bin that ngspice chose, read with ``showmod``. The step is 2 nm and not 1 nm, because the default mode keeps the bin below for about 1 nm past an edge, and the check must see both bins. It requires that in each mode the two neighbours lie in different bins.

Two figures are judged at each corner, for the current and for ``cgg``:

- in each mode, the departure of the edge value from the mean of its two neighbours
- the greatest difference between the two modes at any of the three sizes

The tolerance is 0.2 % for every figure. Inside one bin, 20 nm below each edge, the departure of the middle point from the mean of its 2 nm neighbours was at most 0.087 % (``nfet_01v8`` 4 um at L = 0.16 um, ``python3 -m padweave.bins smooth``), which is the curvature of a smooth model. A jump between two bins leaves half of itself in the first figure and all of it in the second, so a jump of 0.4 % fails the first and one of 0.2 % fails the second. The tests show that a stand-in pair of bins whose threshold differs by 10 mV fails (a 5.4 % jump in current), and that the same pair without the difference passes.

Every device is biased in saturation near its operating point in ``dac8``. The node voltages are those of the bias cell and an MSB stack with ``IREF`` at 16 uA, from the headroom runs of ``doc/sizing.rst`` and one operating point of ``bias``. The decoupling devices of ``bias``, which sit at VDS = 0 V, are run at their own gate voltage in saturation. The devices of ``latch``, ``driver`` and the standard cells switch, and are run at the middle of a transition.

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

Printed by ``python3 -m padweave.bins check --rst --kit-cells`` on the commit that added this page. The departures are signed, the mode differences are magnitudes, and the three figures of each cell are at tt, ss and ff. The bins are given by their number within the model of the row.

.. list-table::
   :header-rows: 1

   * - Device
     - Bias
     - Bin at the edge, plain and hsa
     - Current plain (%), tt / ss / ff
     - Current hsa (%), tt / ss / ff
     - cgg plain (%), tt / ss / ff
     - cgg hsa (%), tt / ss / ff
     - Modes, current (%), tt / ss / ff
     - Modes, cgg (%), tt / ss / ff
     - Result, tt / ss / ff
   * - ``nfet_01v8`` 0.42 x 0.18, L edge
     - logic
     - 48, 47
     - -1.432 / -17.282 / +3.001
     - -1.432 / +11.837 / -4.078
     - +0.048 / +0.540 / -0.051
     - +0.048 / -0.362 / +0.085
     - 0.000 / 35.203 / 6.873
     - 0.000 / 0.897 / 0.136
     - fails / fails / fails
   * - ``nfet_01v8`` 0.84 x 0.18, L edge
     - logic
     - 40, 39
     - +0.010 / +2.584 / +0.294
     - +0.010 / -1.848 / -0.510
     - +0.058 / +0.520 / -0.102
     - +0.058 / -0.359 / +0.156
     - 0.000 / 4.321 / 0.802
     - 0.000 / 0.874 / 0.258
     - passes / fails / fails
   * - ``nfet_01v8`` 1 x 0.18, L edge
     - logic
     - 40, 31
     - -0.039 / +2.511 / +0.442
     - -0.039 / -1.563 / -0.265
     - +0.076 / +0.729 / -0.128
     - +0.076 / -0.582 / +0.175
     - 0.000 / 6.531 / 2.121
     - 0.000 / 1.205 / 0.280
     - passes / fails / fails
   * - ``nfet_01v8`` 1 x 0.18, W edge
     - logic
     - 40, 31
     - -0.065 / +1.448 / -0.786
     - -0.065 / -1.272 / +1.097
     - +0.001 / -0.097 / +0.005
     - +0.001 / +0.011 / -0.020
     - 0.000 / 6.531 / 1.191
     - 0.000 / 1.402 / 0.322
     - passes / fails / fails
   * - ``nfet_01v8`` 1 x 0.5, L edge
     - logic
     - 38, 29
     - -0.094 / -1.184 / +0.209
     - -0.094 / +0.883 / -0.329
     - +0.002 / -0.014 / -0.031
     - +0.002 / +0.008 / +0.039
     - 0.000 / 1.506 / 0.530
     - 0.000 / 0.055 / 0.039
     - passes / fails / fails
   * - ``nfet_01v8`` 1 x 0.5, W edge
     - logic
     - 38, 29
     - -0.019 / +0.727 / -0.274
     - -0.019 / -0.726 / +0.232
     - -0.000 / +0.023 / +0.017
     - -0.000 / -0.028 / -0.019
     - 0.000 / 2.166 / 0.554
     - 0.000 / 0.029 / 0.074
     - passes / fails / fails
   * - ``nfet_01v8`` 1.68 x 0.18, L edge
     - logic
     - 32, 31
     - -0.232 / +0.931 / -2.979
     - -0.232 / -0.733 / +5.436
     - +0.003 / +0.170 / -0.049
     - +0.003 / -0.097 / +0.070
     - 0.000 / 1.649 / 8.674
     - 0.000 / 0.267 / 0.119
     - fails / fails / fails
   * - ``nfet_01v8`` 2 x 0.18, L edge
     - logic
     - 32, 31
     - -0.287 / +0.261 / -3.918
     - -0.287 / -0.258 / +7.360
     - -0.014 / +0.031 / -0.028
     - -0.014 / +0.005 / +0.038
     - 0.000 / 0.518 / 11.739
     - 0.000 / 0.025 / 0.066
     - fails / fails / fails
   * - ``nfet_01v8`` 3.36 x 0.18, L edge
     - logic
     - 24, 23
     - -0.878 / -3.975 / -1.802
     - -0.878 / +3.132 / +3.660
     - -0.046 / -0.184 / +0.025
     - -0.046 / +0.164 / -0.032
     - 0.000 / 7.401 / 5.563
     - 0.000 / 0.349 / 0.056
     - fails / fails / fails
   * - ``nfet_01v8`` 4 x 0.18, L edge
     - logic
     - 24, 23
     - -1.085 / -7.223 / -0.570
     - -1.085 / +5.731 / +1.305
     - -0.047 / -0.161 / +0.052
     - -0.047 / +0.147 / -0.057
     - 0.000 / 13.962 / 1.885
     - 0.000 / 0.308 / 0.109
     - fails / fails / fails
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
   * - ``nfet_01v8`` 6.72 x 0.18, L edge
     - logic
     - 16, 15
     - -1.699 / -20.417 / -0.776
     - -1.699 / +15.340 / +1.798
     - -0.091 / -0.490 / +0.158
     - -0.091 / +0.379 / -0.201
     - 0.000 / 44.931 / 2.594
     - 0.000 / 0.873 / 0.358
     - fails / fails / fails
   * - ``nfet_01v8`` 8 x 0.18, L edge
     - logic
     - 8, 7
     - -1.739 / -21.676 / -0.844
     - -1.739 / +16.239 / +1.931
     - -0.096 / -0.537 / +0.164
     - -0.096 / +0.413 / -0.210
     - 0.000 / 48.409 / 2.798
     - 0.000 / 0.955 / 0.374
     - fails / fails / fails
   * - ``nfet_01v8`` 16 x 0.18, L edge
     - logic
     - 8, 7
     - -1.734 / -21.595 / -0.842
     - -1.734 / +16.178 / +1.930
     - -0.096 / -0.536 / +0.165
     - -0.096 / +0.412 / -0.211
     - 0.000 / 48.177 / 2.796
     - 0.000 / 0.953 / 0.375
     - fails / fails / fails
   * - ``nfet_01v8`` 24 x 0.18, L edge
     - logic
     - 8, 7
     - -1.732 / -21.568 / -0.842
     - -1.732 / +16.158 / +1.930
     - -0.096 / -0.536 / +0.165
     - -0.096 / +0.411 / -0.211
     - 0.000 / 48.100 / 2.795
     - 0.000 / 0.952 / 0.375
     - fails / fails / fails
   * - ``nfet_01v8`` 32 x 0.18, L edge
     - logic
     - 8, 7
     - -1.731 / -21.555 / -0.842
     - -1.731 / +16.148 / +1.929
     - -0.096 / -0.535 / +0.165
     - -0.096 / +0.411 / -0.211
     - 0.000 / 48.062 / 2.795
     - 0.000 / 0.952 / 0.375
     - fails / fails / fails
   * - ``pfet_01v8`` 0.42 x 0.5, L edge
     - logic
     - 46, 45
     - +0.077 / -0.024 / -1.114
     - +0.077 / +0.011 / +1.624
     - -0.007 / -0.040 / -0.013
     - -0.007 / +0.027 / +0.018
     - 0.000 / 0.035 / 2.769
     - 0.000 / 0.067 / 0.031
     - passes / passes / fails
   * - ``pfet_01v8`` 0.84 x 0.5, L edge
     - logic
     - 38, 37
     - +0.183 / +0.621 / -1.343
     - +0.183 / -0.457 / +2.013
     - +0.029 / +0.063 / -0.214
     - +0.029 / -0.045 / +0.312
     - 0.000 / 1.071 / 3.402
     - 0.000 / 0.108 / 0.527
     - passes / fails / fails
   * - ``pfet_01v8`` 1.68 x 0.5, L edge
     - logic
     - 30, 29
     - +0.159 / +1.041 / -0.788
     - +0.159 / -0.756 / +1.164
     - +0.013 / +0.065 / -0.074
     - +0.013 / -0.046 / +0.109
     - 0.000 / 1.779 / 1.967
     - 0.000 / 0.111 / 0.183
     - passes / fails / fails
   * - ``pfet_01v8`` 3.36 x 0.5, L edge
     - logic
     - 22, 21
     - +0.117 / +1.008 / -0.429
     - +0.117 / -0.728 / +0.619
     - -0.015 / -0.071 / +0.065
     - -0.015 / +0.048 / -0.092
     - 0.000 / 1.718 / 1.053
     - 0.000 / 0.119 / 0.157
     - passes / fails / fails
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
   * - ``pfet_01v8`` 6.72 x 0.5, L edge
     - logic
     - 14, 13
     - +0.091 / +0.834 / -0.350
     - +0.091 / -0.607 / +0.501
     - -0.022 / -0.138 / +0.077
     - -0.022 / +0.095 / -0.110
     - 0.000 / 1.429 / 0.854
     - 0.000 / 0.233 / 0.186
     - passes / fails / fails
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
   * - ``pfet_01v8_lvt`` 1 x 0.35, W edge
     - switch
     - 35, 28
     - -0.013 / +0.204 / -0.256
     - -0.013 / -0.224 / +0.234
     - +0.004 / -0.031 / +0.211
     - +0.004 / +0.034 / -0.193
     - 0.000 / 0.427 / 0.490
     - 0.000 / 0.066 / 0.402
     - passes / fails / fails
   * - ``pfet_01v8_lvt`` 2 x 0.5, L edge
     - cascode
     - 28, 27
     - -0.023 / +0.183 / +0.245
     - -0.023 / -0.142 / -0.395
     - -0.013 / -0.015 / +0.119
     - -0.013 / +0.010 / -0.175
     - 0.000 / 0.324 / 0.639
     - 0.000 / 0.025 / 0.294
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

35 of the 90 rows pass. The current sources and the bias pass at every corner: the unit source, the bias copies, the two ``nfet_01v8`` of the bias, its ``pfet_01v8_lvt`` diode and the decoupling devices differ by at most 0.061 % between the modes and by at most 0.036 % from their neighbours. At tt the two bins of every edge give the same current and ``cgg`` at the edge (the modes agree to 0.000 %), so the kit is continuous there. Still, every ``nfet_01v8`` at L = 0.18 um except those of 0.84 um and 1 um fails at tt, because the current has a kink at the edge. At 8 um it falls by 2.1 % from 0.178 um to the edge in the bin below and rises by 1.4 % to 0.182 um in the bin above, and the edges lie 0.23 % to 1.74 % below the mean of their neighbours in both modes. At ss and ff the bins jump, by as much as the table below gives.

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

Only the current sources and the bias therefore take the same model whichever bin ngspice picks. No device has been moved: a move needs ``make sizing`` and the code mapping run again, and is left to the step that plans it.

The check over the 29 sizes and bias points of the project's own cells, three corners and two modes (522 runs, ``python3 -m padweave.bins check``) took 49.8 s of ngspice processor time, 52.0 s with its own Python process, and 27 s of wall time with two runs at a time. ``tests/test_bins.py`` runs it as a live test, so ``make check`` runs it: ``test_source_and_bias_devices_agree_at_their_edges`` requires the rows of the current sources and the bias to pass, and ``test_every_own_device_agrees_at_its_edges`` requires every row to pass and is a listed miss (strict xfail) until the failing devices are moved.

Not covered
-----------

Each figure is a DC operating point at one bias. Transient behaviour, the output conductance and the mismatch draws at the edge were not run. The standard-cell devices are checked only with ``--kit-cells``, and the live test leaves them out, since the project does not size them.
