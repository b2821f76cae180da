Unit source sizing
==================

The unit current source of ``dac8`` is a ``pfet_01v8`` of 4 um x 2 um at 4 uA, with a ``pfet_01v8_lvt`` cascode of 2 um x 0.5 um. Its size is set by the random mismatch of the unit current, because the INL of the 4 + 4 segmented array grows with the square root of the unit count. ``padweave.sizing`` predicts that mismatch from the project's own characterisation and judges every candidate against the two mismatch rows of the specification at each of their corners.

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

The extracted ``unit_source_tile`` (``signoff extract``, four live units among dummies) is run for 40 mismatch samples at tt with ``VBC`` at 0.79 V, the outputs at 0.4 V and ``VBP`` set for 4 uA per unit (``char/tile_mismatch.spice``, run by ``python3 -m padweave.tile_mismatch``, results in ``tests/cases/tile_mismatch.csv``). The pooled sigma of one unit's current is 1.56 % against the predicted 1.61 %, a difference of +3.4 %. ``tests/test_sizing.py::test_prediction_agrees_with_tile`` holds it within 20 %, and ``test_tile_and_layout_hold_the_chosen_unit`` requires the tile and the layout generator to carry the chosen unit.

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

Every switch pair runs at the same current density. Each ``pfet_01v8_lvt`` switch is 1 um wide per unit of current at L = 0.35 um, so an MSB pair is 16 um x 0.35 um and the 1-unit pair 1 um x 0.35 um. The driver of each pair scales with it. Per unit of current it has, for each switch gate, a pre-driver of 0.42 um / 0.84 um (nmos / pmos) and a final inverter of 2 um (nmos) against 0.42 um x 0.5 um (pmos). The final pull-down is about ten times as strong as the pull-up, so the gate that turns its switch on falls in about 13 ps while the other one rises in about 160 ps, and the two gates cross close to ``VSSD``. Both switches then conduct through each transition, and the common node never loses its path to the outputs.

Every nmos of the latch and the drivers is 0.18 um long and every pmos 0.15 um (0.5 um for the final pull-up). At L = 0.15 um and from W = 0.84 um, the kit's ``nfet_01v8`` needs several hundred Newton iterations to settle in triode at -40 C, and a DC sweep of the whole DAC at ff then fell into gmin stepping at every code. At 0.18 um it settles in about ten iterations at every width tried from 0.42 um to 32 um, at ff, tt and ss and -40 C.

All 19 latches are one cell. Because the drivers scale with their switches, the latch outputs see between 1.7 fF (1 unit) and 26.5 fF (16 units). Each latch output therefore ends in a buffer of 4 um / 8 um and 24 um / 48 um, whose delay changes by 0.27 ps per fF of load.

``padweave.sizing.driver`` runs one channel of each size (latch, driver and switch pair, with an ideal source current and the outputs held at 0.2 V) at tt, ss and ff with the clock and data timing of the specification. At both output changes it measures the delay from the falling clock to the crossing of the two gates, the crossing voltage and the gate edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest crossing (share of ``VDDD``)
     - Crossing delay, 16 units
     - Crossing delay, 1 unit
     - Spread over the five sizes
     - Gate rise, 16 and 1 units
   * - tt
     - 0.33 %
     - 369.1 ps
     - 354.1 ps
     - 15.0 ps
     - 163 ps and 139 ps
   * - ss
     - 0.22 %
     - 518.7 ps
     - 507.6 ps
     - 16.6 ps
     - 217 ps and 197 ps
   * - ff
     - 0.48 %
     - 276.9 ps
     - 262.4 ps
     - 14.6 ps
     - 116 ps and 97 ps

The crossing stays far below the 15 % of ``VDDD`` at which both switches could turn off together. The spread of the crossing delays is the switch-gate skew between channels, against the stretch limit of 20 ps. Half of it comes from the latch load and half from the drivers themselves, whose 1-unit size is about 6 ps faster than the larger ones.

The skew is also predicted stage by stage. The latch delay grows by the slope measured with two ideal capacitive loads (5 fF and 60 fF) times the input capacitance of each driver (the charge its inputs draw over a full swing), and each driver adds its own delay from an ideal 50 ps input edge. At tt this gives 12.9 ps against 15.0 ps from the channel transients. ``tests/test_driver.py::test_skew_prediction_agrees_with_the_channel_transients`` holds the two within 35 % of each other, so a factor of 2 in either would fail.

Headroom
--------

``padweave.sizing.headroom`` solves the bias (``IREF`` 16 uA), one MSB source and its 16 um switch pair at five conditions, with the on-switch gate at 0 V and its drain first at 0 V and then at the full-scale voltage, which is one output of ``loads`` at that condition carrying 255 x 4 uA. Margins are VSD less the saturation voltage that the models give, the least of the 16 units. The bias column is the current that the bias cell draws from ``VDDA``, ``IREF`` included.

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
     - 0.784
     - 0.548
     - 0.717
     - +0.166
     - +0.508
     - 63.98
     - -0.008 %
     - 0.408
     - 48.5
   * - ss, 1.62 V, 125 C, passives high
     - 0.616
     - 0.476
     - 0.697
     - +0.157
     - +0.264
     - 63.96
     - -0.019 %
     - 0.485
     - 48.3
   * - ff, 1.98 V, -40 C, passives low
     - 0.982
     - 0.661
     - 0.713
     - +0.179
     - +0.747
     - 63.99
     - -0.006 %
     - 0.343
     - 48.8
   * - ss, 1.62 V, -40 C
     - 0.497
     - 0.274
     - 0.857
     - +0.104
     - +0.314
     - 63.86
     - -0.014 %
     - 0.395
     - 48.2
   * - ff, 1.62 V, 125 C
     - 0.747
     - 0.504
     - 0.574
     - +0.216
     - +0.323
     - 63.99
     - -0.022 %
     - 0.433
     - 48.4

Every margin is positive, and the least is the source at slow and cold. The switch node lies 0.15 V to 0.20 V below the single-stack study of the plan at every condition, which widens the cascode margins. At full scale the on-switch leaves saturation at ss (VSD 0.06 V below its saturation voltage) and at ff, 1.62 V, 125 C (0.21 V below), seen in a separate run of the same deck. The cascode keeps the source current, which moves by at most 0.022 % from 0 V to full scale. The bias draws 48.2 uA to 48.8 uA against the 50 uA allowed to it in the supply budget, so a start-up device or another bias branch would need a new budget.

The tables of this page from "Switches, latch and drivers" on were printed by ``make sizing`` on the commit that added them.
