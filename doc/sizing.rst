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

All figures on this page were printed by ``make sizing`` on the commit that added this page.

Known gaps
----------

With one seed for every size and sample, the measured sigma of each size is an independent 40-sample estimate with a standard error of about 11 %. The fit misses single sizes by up to 22 % (2 um x 4 um at ss), so ``tests/test_sizing.py::test_committed_fit_reproduces_each_size``, which asks for 5 % at every size, is kept as a listed miss (strict xfail). At every corner the fit lies within three standard errors of each size and passes a chi-square test at 99.9 % (``test_fit_of_each_corner_agrees_with_each_size_within_sampling_error``).

The headroom of the cascoded unit over the five conditions of the plan is not part of this sizing. It comes with the switch and bias sizing of step 2.
