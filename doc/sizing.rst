Unit source sizing
==================

The unit current source of ``dac8`` is a ``pfet_01v8`` of 4 um x 2 um at 4 uA, with a ``pfet_01v8_lvt`` cascode of 2 um x 0.495 um. Its size is set by the random mismatch of the unit current, because the INL of the 4 + 4 segmented array grows with the square root of the unit count. ``padweave.sizing`` predicts that mismatch from the project's own characterisation and judges every candidate against the two mismatch rows of the specification at each of their corners.

Characterisation
----------------

One ``pfet_01v8`` with source and bulk on the corner's supply, the drain 0.37 V below it (the source's VSD in the cascoded unit at tt) and the gate at the VSG that gives 4 uA with mismatch off, is run for 40 mismatch samples at eight sizes and three corners (``char/pfet_mismatch.spice``, run by ``python3 -m padweave.characterise``). Every size, sample and corner has its own fixed seed, hashed from one master seed, and each seed reaches the models as ``.option seed`` in that run's deck, because ngspice 45 reseeds after reading ``.spiceinit``. The results are committed in ``tests/cases/pfet_mismatch.csv`` (tt), ``pfet_mismatch_ss.csv`` and ``pfet_mismatch_ff.csv``, each with its command on the first line.

The fit is (sigma(I)/I)^2 = (A_beta^2 + (gm/I)^2 A_vt^2) / (W L), with gm/I at 4 uA fitted as a function of W/L and L. The PDK varies only the threshold, so A_beta is not resolved and the fit falls back to its threshold term.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
     - A_vt (mV um)
     - sigma(I)/I of 4 um x 2 um, measured
     - sigma(I)/I of 4 um x 2 um, fitted
   * - tt
     - tt, 1.8 V, 27 C
     - 5.890
     - 1.78 %
     - 1.61 %
   * - ss
     - ss, 1.62 V, 125 C
     - 5.763
     - 1.52 %
     - 1.33 %
   * - ff
     - ff, 1.98 V, -40 C
     - 5.825
     - 1.96 %
     - 1.86 %

A_vt hardly moves between the corners. The spread comes from gm/I at 4 uA, which is largest at ff and -40 C, so ff is the worst corner for every candidate.

Choice of the unit
------------------

A behavioural Monte Carlo of the segmented DAC (20,000 draws, fixed seed) gives the share of samples with INL within 1 LSB and the chance that all 40 samples of the ``dnl_mismatch`` row hold DNL within 0.5 LSB. Both are taken at the predicted sigma of the worst corner, raised by 20 %, which is the tolerance to which the second simulation below holds the prediction. A unit is accepted when its INL yield is at least 0.999, so that the binding row (38 of 40 samples) passes with near certainty rather than with the probability of about 0.68 that a yield of 0.95 would give. Of the accepted units on the grid of W/L = 2, the smallest whose chance of passing the ``dnl_mismatch`` row is at least 0.9 is chosen.

.. list-table::
   :header-rows: 1

   * - W x L (um)
     - sigma at ff
     - Raised
     - P(INL <= 1 LSB)
     - P(dnl row)
     - Result
   * - 2.5 x 1.25
     - 2.92 %
     - 3.50 %
     - 0.9960
     - 0.016
     - refused, INL yield
   * - 3 x 1.5
     - 2.45 %
     - 2.94 %
     - 0.9999
     - 0.371
     - refused, DNL row
   * - 3.5 x 1.75
     - 2.11 %
     - 2.53 %
     - 1.0000
     - 0.852
     - refused, DNL row
   * - 4 x 2
     - 1.85 %
     - 2.22 %
     - 1.0000
     - 0.970
     - chosen

At tt alone the same rule would choose 3.5 um x 1.75 um. The unit of 4 um x 2 um keeps the ``dnl_mismatch`` row at ff as well.

Second simulation
-----------------

The extracted ``unit_source_tile`` (``signoff extract``, four live units among dummies) is run for 40 mismatch samples at tt with ``VBC`` at 0.79 V, the outputs at 0.4 V and ``VBP`` set for 4 uA per unit (``char/tile_mismatch.spice``, run by ``python3 -m padweave.tile_mismatch``, results in ``tests/cases/tile_mismatch.csv``). The pooled sigma of one unit's current is 1.75 % against the predicted 1.61 %, a difference of -7.6 % (prediction against tile), on the tile with the units' tap strips (``make tile-mismatch`` on the commit that added them). The tile before the tap strips, with the same seeds, gave 1.56 %, a difference of +3.4 %. The extracted netlist orders its devices differently, so each sample draws other values for the same devices, and with 160 unit currents the estimate of sigma itself has a standard error of about 6 %. ``tests/test_sizing.py::test_prediction_agrees_with_tile`` holds it within 20 %, and ``test_tile_and_layout_hold_the_chosen_unit`` requires the tile and the layout generator to carry the chosen unit.

Supply current
--------------

Every dummy unit has gate, source and drain on ``VDDA`` and draws no current. The 255 live units draw 1.020 mA and the bias is allowed 0.050 mA, for 1.070 mA against the 1.3 mA limit. Biased like live units, the 69 dummies would add 0.28 mA and exceed the limit.

The figures of this section were printed by ``make sizing`` on the commit that added the unit sizing.

Known gaps
----------

With one seed for every size and sample, the measured sigma of each size is an independent 40-sample estimate with a standard error of about 11 %. The fit misses single sizes by up to 22 % (2 um x 4 um at ss), so ``tests/test_sizing.py::test_committed_fit_reproduces_each_size``, which asks for 5 % at every size, is kept as a listed miss (strict xfail). At every corner the fit lies within three standard errors of each size and passes a chi-square test at 99.9 % (``test_fit_of_each_corner_agrees_with_each_size_within_sampling_error``).

The headroom of the cascoded stack is in the section "Headroom" below.

Switches, latch and drivers
---------------------------

Every switch pair runs at the same current density. Each ``pfet_01v8_lvt`` switch is 0.995 um wide per unit of current at L = 0.35 um, so an MSB pair is 15.92 um x 0.35 um and the 1-unit pair 0.995 um x 0.35 um. Each switch gate has a driver of two inverters. The pre-driver is the same in every channel, 6.72 um / 13.44 um (nmos / pmos), so every latch sees the same load. The final inverter is sized per unit of its load, 2 um (nmos) against 0.42 um x 0.495 um (pmos) per unit, and its load is the switch gate plus the planned gate wire. That wire runs from the digital strip across the separation band and the rings to the switch row, about 30 um of met2 at 0.15 fF/um (4.5 fF). A switch gate loads its final inverter with about 1.8 fF per unit, a figure read from the ratio of the gate rise times of the 1-unit and 16-unit channels in a first run with the wire counted as 1.25 units, so the wire counts as 2.5 units and a channel of u units has a final inverter of u + 2.5 units. Every final nmos is drawn 5 nm narrower, because the 1-unit one would otherwise lie on the bin edge at W = 7 um. On the pre-driver output of each channel, pad devices (an nmos and a pmos with source, drain and body on their supply) add the gate load of the final inverter that the channel lacks against the 16-unit one, plus 0.42 um, so every pre-driver sees the same load. The final pull-down is about ten times as strong as the pull-up, so the gate that turns its switch on falls in about 18 ps while the other one rises in 253 ps to 310 ps (tt), and the two gates cross close to ``VSSD``. Both switches then conduct through each transition, and the common node never loses its path to the outputs.

.. list-table::
   :header-rows: 1

   * - Units
     - Final nmos (um)
     - Final pmos (um)
     - Pad nmos (um)
     - Pad pmos (um)
   * - 16
     - 36.995 x 0.175
     - 7.77 x 0.495
     - 0.42 x 0.175
     - 0.42 x 0.495
   * - 8
     - 20.995 x 0.175
     - 4.41 x 0.495
     - 16.42 x 0.175
     - 3.78 x 0.495
   * - 4
     - 12.995 x 0.175
     - 2.73 x 0.495
     - 24.42 x 0.175
     - 5.46 x 0.495
   * - 2
     - 8.995 x 0.175
     - 1.89 x 0.495
     - 28.42 x 0.175
     - 6.3 x 0.495
   * - 1
     - 6.995 x 0.175
     - 1.47 x 0.495
     - 30.42 x 0.175
     - 6.72 x 0.495

Every nmos of the latch and the drivers is 0.175 um long and every pmos 0.15 um (0.495 um for the final pull-up). At L = 0.15 um and from W = 0.84 um, the kit's ``nfet_01v8`` needs several hundred Newton iterations to settle in triode at -40 C, and a DC sweep of the whole DAC at ff then fell into gmin stepping at every code. At 0.18 um it settled in about ten iterations at every width tried from 0.42 um to 32 um, at ff, tt and ss and -40 C. The sizes 0.18 um and 0.5 um in length and 1 um in width are edges between two bins of the kit's models, which disagree there at ss and ff, so each device that lay on one was moved 5 nm into the bin below (``doc/bin_edges.rst``). The iterations of a single device at 0.175 um were not counted again. After the moves, the ``mc`` bench at ff fell into gmin stepping at 12 and 17 of the 40 points of its three DC sweeps on two mismatch samples, against 6 and 13 before, and took about as long (``doc/bin_edges.rst``).

All 19 latches are one cell, and every latch output drives one pre-driver of the same size, 26.3 fF at tt (the charge its inputs draw over a full swing). Each latch output therefore ends in a buffer of 0.995 um / 2 um and an output inverter of 4 um / 8 um, where the sizes before rows 14 and 15 of ``doc/design_review.rst`` were 4 um / 8 um and 24 um / 48 um for loads of 1.7 fF to 26.3 fF. The latch delay now grows by 0.84 ps per fF of load, but the load is the same in every channel.

``padweave.sizing.driver`` runs one channel of each size (latch, driver and switch pair, with 4.5 fF of wire on each gate, an ideal source current and the outputs held at 0.2 V) at tt, ss and ff with the clock and data timing of the specification. At both output changes it measures the delay from the falling clock to the crossing of the two gates, the crossing voltage and the gate edges. Every device of these runs has the source and drain areas and perimeters that the kit's symbols compute from W and nf (``doc/schematic.rst``). Before that change the same runs took the junctions as zero, and gave a 16-unit crossing delay of 369.1 ps and a gate rise of 163 ps at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest crossing (share of ``VDDD``)
     - Crossing delay, 16 units
     - Crossing delay, 1 unit
     - Spread over the five sizes
     - Gate rise, 16 and 1 units
   * - tt
     - 0.24 %
     - 377.0 ps
     - 377.3 ps
     - 1.8 ps
     - 253 ps and 310 ps
   * - ss
     - 0.14 %
     - 531.3 ps
     - 531.5 ps
     - 2.5 ps
     - 346 ps and 421 ps
   * - ff
     - 0.43 %
     - 278.8 ps
     - 279.3 ps
     - 1.2 ps
     - 175 ps and 215 ps

The crossing stays far below the 15 % of ``VDDD`` at which both switches could turn off together. The spread of the crossing delays is the switch-gate skew between channels, against the stretch limit of 20 ps, which every corner meets with 1.2 ps to 2.5 ps. Before the resize it was 10.1 ps to 12.1 ps, about half of it from the latch load, which differed from channel to channel, and the rest from the 1-unit driver, which was faster than the larger ones. The gate rise of the 1-unit channel is 23 % longer than that of the 16-unit channel at tt, because the switch and the wire do not load the final inverters in exact proportion to their sizes; ``tests/test_driver.py::test_gate_slopes_match_between_channels`` holds the ratio under 1.25 at every corner.

The skew is also predicted stage by stage. The latch delay grows by the slope measured with two ideal capacitive loads (5 fF and 60 fF) times the input capacitance of each driver (the charge its inputs draw over a full swing), and each driver adds its own delay from an ideal 50 ps input edge. At tt this gives 1.8 ps against 1.8 ps from the channel transients, with the planned wire in both decks. ``tests/test_driver.py::test_skew_prediction_agrees_with_the_channel_transients`` holds the two within 35 % of each other, so a factor of 2 in either would fail. The ``settle`` bench measured the skew of all 19 channels inside ``dac8`` at 11.1 ps, 12.5 ps and 8.5 ps at tt, ss and ff on the schematic with the devices on the bin edges, and at 11.1 ps, 11.9 ps and 10.2 ps after they were moved, both before the resize (``doc/benches.rst``); the ``dac8`` schematic has no gate wire. After the resize, the ``signoff run`` of ``bash .ci/run`` on a fresh clone of the commit that added the channel cell gave ``skew_ps`` of 7.5 ps, 8.6 ps and 3.8 ps and ``crossing_frac`` of 0.17 %, 0.10 % and 0.50 % at tt, ss and ff, ``settling_ns`` of 2.06 ns, 2.82 ns and 1.64 ns, and a ripple spur of -81.0 dBFS at tt (-72.1 dBFS before).

Extracted channel
-----------------

``make channel-cell`` extracts the test cell ``channel`` (``signoff extract signoff/dac8.toml channel``) and runs ``python3 -m padweave.sizing.cell`` on it: the deck ``char/channel_cell.spice`` drives the extracted cell with the clock, data, source current and output voltages of the channel deck, and reads the same figures through the same functions (``padweave.sizing.driver.channel_edges``). The cell carries its own drawn gate wire, so the deck adds none. Beside each figure stands the schematic's 16-unit channel with 4.5 fF of planned wire on each gate, and the skew is that of the extracted 16-unit channel against the schematic's 1-unit channel. The table gives the output change with the data rising; the falling one differs by less than 3 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic / extracted
     - ss, schematic / extracted
     - ff, schematic / extracted
   * - Crossing delay
     - 377.0 / 577.8 ps
     - 531.3 / 807.0 ps
     - 278.8 / 422.9 ps
   * - Crossing
     - 0.24 / 0.12 % of ``VDDD``
     - 0.14 / 0.10 %
     - 0.43 / 0.25 %
   * - Gate fall
     - 18.6 / 24.3 ps
     - 25.0 / 32.7 ps
     - 15.0 / 19.8 ps
   * - Gate rise
     - 252.8 / 322.9 ps
     - 345.7 / 432.9 ps
     - 174.5 / 225.6 ps
   * - ``common_node_dip_v``
     - 0.188 / 0.217 V
     - 0.167 / 0.159 V
     - 0.211 / 0.248 V
   * - ``current_dip_frac``
     - 0.649 / -2.699
     - 0.758 / -1.347
     - 0.207 / -3.013
   * - Skew against the schematic's 1 unit
     - 0.5 / 200.4 ps
     - 0.4 / 275.5 ps
     - 0.5 / 143.6 ps

Only the crossing, which stays far below its 15 % limit, and the common-node dip lie within 20 %, and the differences above that have these causes, as far as they were traced. The extracted latch is slow: with the same deck, its node ``PA`` (the input of the output inverter) switches 328 ps after the falling clock against 183 ps in the schematic netlist of the same cell, and ``Q`` 395 ps against 234 ps. The six met2 tracks that run the height of each column of the latch and driver put 5 fF to 9.5 fF of wiring capacitance on the small internal nodes, much of it between neighbours (9.5 fF between ``FA`` and ``OA``, the input and output of a keeper, 9.3 fF between ``DD`` and ``SB``), where the schematic has only the devices. That delay is common to every channel, because the latch is one cell, so it moves the crossing delay and not the skew between extracted channels; the skew against the schematic's 1-unit channel therefore measures the latch's wiring, not the channels' spread, and no extracted 1-unit channel was run. The gate edges are about 30 % slower, because each gate carries 26.8 fF of wiring in the extraction (the 30 um wire, the driver's own routing, and 8.8 fF to ``VSSD`` and 4.2 fF each to ``VDDA`` and the pre-driver output) against the 4.5 fF planned. The least summed output current falls below zero in the extraction, to -2.7 times the channel current at tt at the moment the falling gate crosses. The extraction adds 1.5 fF of wiring between each gate and its own output and 1.2 fF to ``COM``, but the size of the swing was not traced further, so the figure is reported and not explained. The rows of the specification are judged on the whole ``dac8``, which has no layout yet.

The comparison took 31.5 s of processor time for its nine runs (three extracted cells and six schematic channels), on the commit that added the channel cell. ``tests/test_channel_cell.py`` checks the comparison on hand-made channels: the share of each difference, the skew in both orders of the edges, and a missing netlist or one without the ``channel`` subcircuit, which fail.

Common node and output currents
-------------------------------

The gate figures alone miss what the common node does. The same channel runs also give, for each output change until 100 ps before the next rising clock edge, three figures defined once in ``padweave.switching``. The ``settle`` bench prints the common-node dip of all 19 channels of ``dac8``, and it prints no current figure, because a switch current inside ``dac8`` exists only as a device vector, which an extracted netlist lacks (``doc/benches.rst``):

- ``common_node_dip_v``, the greatest distance of the common node from its voltage at the falling clock edge;
- ``current_dip_frac``, the least of I(``OUTP``) + I(``OUTN``) as a share of the channel current;
- the delay from the falling clock edge to the zero crossing of I(``OUTP``) - I(``OUTN``), whose spread over the five channel sizes is ``current_skew_ps``.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``common_node_dip_v``, greatest (size)
     - ``current_dip_frac``, least (size)
     - ``current_dip_frac`` at 16 units, data rising
     - ``current_skew_ps``
   * - tt
     - 0.188 V (16 units)
     - 0.611 (8 units)
     - 0.649
     - 5.7 ps
   * - ss
     - 0.167 V (16 units)
     - 0.587 (2 units)
     - 0.758
     - 6.0 ps
   * - ff
     - 0.211 V (16 units)
     - 0.207 (16 units)
     - 0.207
     - 9.7 ps

The differential current crosses zero 1.5 ps to 25 ps after the gates cross, well inside the rising gate's edge, and ``tests/test_driver.py::test_current_crossing_lies_within_the_gate_edge`` holds every channel and corner to that; the same test shows that the crossing of the other output change, 20 ns away, fails it. At ff the least summed current of the 16-unit channel falls to 0.207 of the channel current (it was negative before the resize): the 15 ps gate edges drive current back out of the outputs through the switches' gate-drain capacitance, which the ideal 0.2 V output sources of these runs absorb. The figure is the least value on the 5 ps maximum step of these runs, so it shows the size of that feed-through, not its exact peak.

The dip does not come mainly from the falling gate. ``tests/test_driver.py::test_common_node_dip_against_a_hand_estimate`` drives a 16-unit switch pair at tt from ideal gate ramps (the on-switch's gate held at 0 V, the other gate falling in 20 ps, then the first gate rising in 240 ps). There the switch that turns on takes its channel charge, its on-state gate-source capacitance (16.2 fF from the model at the operating point) times its overdrive (0.699 V less 0.543 V), from the common node, whose capacitance is both on-state gate-source capacitances and both source junctions (44.4 fF). That hand estimate gives 0.057 V, and the run 0.057 V; the test holds them within 30 %. With the real driver the same channel dipped by 0.203 V before the resize, and dips by 0.188 V after it. In that run the gate of the switch that stays on falls 0.28 V below ``VSSD`` while its own driver's input swings, before the other gate has started to fall, and the common node follows that gate as a source follower. The driver's coupling from its input to its output is therefore about three quarters of the dip. The resize of rows 14 and 15 of ``doc/design_review.rst`` took the dip from 0.203 V to 0.188 V at tt; the undershoot itself was not read again.

``make sizing`` (``python3 -m padweave.sizing``) printed every table of this page from "Switches, latch and drivers" on, on the commit that resized the latch and the drivers for rows 14 and 15. It took 37 s of user and 2.5 s of system time, 16 s of wall time on 8 cores shared with other work, most of it the 15 channel runs, three at a time. The hand estimate of the dip comes from the deck of ``test_common_node_dip_against_a_hand_estimate``, run on the same commit. The undershoot of 0.28 V below ``VSSD`` was read before the move and not read again.

Headroom
--------

``padweave.sizing.headroom`` solves the bias (``IREF`` 16 uA), one MSB source and its 15.92 um switch pair at five conditions, with the on-switch gate at 0 V and its drain first at 0 V and then at the full-scale voltage, which is one output of ``loads`` at that condition carrying 255 x 4 uA. Margins are VSD less the saturation voltage that the models give, the least of the 16 units. The bias column is the current that the bias cell draws from ``VDDA``, ``IREF`` included.

.. list-table::
   :header-rows: 1

   * - Condition
     - ``VBC`` (V)
     - ``VBP`` (V)
     - Switch node (V)
     - Source margin (V)
     - Cascode margin (V)
     - MSB current (uA)
     - Change, 0 V to full scale
     - Full scale (V)
     - Bias (uA)
   * - tt, 1.8 V, 27 C
     - 0.783
     - 0.547
     - 0.719
     - +0.169
     - +0.505
     - 63.97
     - -0.008 %
     - 0.408
     - 48.5
   * - ss, 1.62 V, 125 C, passives high
     - 0.615
     - 0.476
     - 0.699
     - +0.160
     - +0.261
     - 63.96
     - -0.019 %
     - 0.485
     - 48.3
   * - ff, 1.98 V, -40 C, passives low
     - 0.980
     - 0.660
     - 0.715
     - +0.182
     - +0.743
     - 63.99
     - -0.006 %
     - 0.343
     - 48.8
   * - ss, 1.62 V, -40 C
     - 0.496
     - 0.274
     - 0.858
     - +0.106
     - +0.311
     - 63.86
     - -0.014 %
     - 0.395
     - 48.2
   * - ff, 1.62 V, 125 C
     - 0.746
     - 0.503
     - 0.576
     - +0.219
     - +0.319
     - 63.99
     - -0.022 %
     - 0.433
     - 48.4

Every margin is positive, and the least is the source at slow and cold. The switch node lies 0.15 V to 0.20 V below the single-stack study of the plan at every condition, which widens the cascode margins. At full scale the on-switch leaves saturation at ss (VSD 0.06 V below its saturation voltage) and at ff, 1.62 V, 125 C (0.21 V below), seen in a separate run of the same deck before the moves. The cascode keeps the source current, which moves by at most 0.022 % from 0 V to full scale. The bias draws 48.2 uA to 48.8 uA against the 50 uA allowed to it in the supply budget, so a start-up device or another bias branch would need a new budget.

The headroom table was printed by ``make sizing`` on the commit that moved the devices off the model bin edges. The shorter cascode raised the source margins by 2 mV to 3 mV and lowered the cascode margins by 1 mV to 2 mV (``doc/bin_edges.rst``).
