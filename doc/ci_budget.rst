CI budget
=========

CI must end within 60 minutes on any machine, and some machines have 2 cores, so ``make check`` is held to 95 CPU-minutes of processor time. While every bench runs on the schematic, it is held to 70 CPU-minutes and 40 minutes of wall time on 2 cores, which leaves room for the extracted netlist. ``signoff run`` spreads its simulations over every core it is given, while ``make`` and pytest run mostly on one.

Bench runs
----------

Each bench was run alone on one core of this machine (8 cores, AMD EPYC), on the schematic of ``dac8``, with

::

   taskset -c N signoff sim signoff/dac8.toml BENCH --corner CORNER --samples S --out FOLDER

under ``/usr/bin/time``. The processor time is user plus system time of the command and the ngspice runs it started. ``--samples 2`` was used for ``mc``, because ``signoff sim`` takes no single sample, and the time per sample is half of it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run``
     - tt
     - ss
     - ff
   * - ``static``, nominal
     - 1 at each corner
     - 55 s
     - 45 s
     - 61 s
   * - ``mc``, per sample
     - 40 at each corner
     - 44 s
     - 37 s
     - 35 s
   * - ``psrr``
     - 1 at each corner
     - 24 s
     - 27 s
     - 22 s
   * - ``bias_startup``, both temperatures
     - 2 at each corner
     - 13 s
     -
     -
   * - ``fft``
     - 1 at each corner
     - 281 s
     - 284 s
     - 282 s
   * - ``ripple``
     - 1, at tt
     - 235 s
     -
     -
   * - ``settle``
     - 1 at each corner
     - 41 s
     - 58 s
     - 55 s

About 20 s of every run is ngspice reading the kit's models and expanding the netlist, so the short benches cost about as much as their setup. A mismatch sample of ``mc`` spends the rest on its 36 DC points, of which about ten fall into gmin stepping.

The transient benches were timed the same way on the version that added them, each with up to four other ngspice runs on other cores of the machine. Runs side by side vary by 10 % to 25 % between repeats: ``settle`` took 47 s to 48 s at ss and ff with the default solver beside two other runs, and 55 s to 58 s with ``klu`` beside four. ``fft`` spends most of its time in the transient: at tt it takes 17,636 time points and 80,341 Newton iterations over its 2.59 us, and with the default solver, 320 s of analysis were 213 s evaluating the devices, 63 s factoring the matrix and 26 s solving it (ngspice's ``rusage all`` on a copy of the sign-off deck). With ``klu`` the same copy, run beside it on another core, factored in 29 s and solved in 9 s, and the whole run took 258 s of processor time against 346 s, with the same averages (``doc/benches.rst``). The transient benches use ``klu`` since then; the table gives their times with it.

Other changes were tried on copies of the decks and not kept:

- ``method=gear``: 432 s against 297 s for the ``fft`` copy.
- ``trtol=20``: 293 s against 297 s, and averages up to 0.28 LSB away.
- ``reltol=2e-3`` with ``vntol=1e-5`` and ``abstol=1e-10``: 256 s, and averages up to 0.23 LSB away (SFDR 59.17 dBc against 59.61 dBc). ``vntol`` or ``abstol`` alone saved nothing.
- ``itl2`` of 200 or 500 on a ``mc`` sample at ff: 30 s and 32 s against 28 s of ngspice time.
- ngspice's hsa mode: the netlist expands in 5 s instead of 15 s, with the same operating point at tt to ten digits, but a ``mc`` sample at ff then ran for more than 4 minutes before it was stopped, against 36 s. The cause is given under Model pruning below.

From the table, one ``signoff run`` holds about 77 CPU-minutes of ``mc`` (120 samples), 6 of ``static`` (three corners and the three samples of ``inl_model_agreement`` at tt), 3 for the ``static`` runs of the ``thermometer_swap`` fault, 1 of ``psrr``, 2 of ``bias_startup`` with its fault, 14 of ``fft``, 4 of ``ripple`` and 3 of ``settle``.

make check
----------

``.ci/run`` was run on a fresh clone of commit ``b420572``, with an empty ``HOME`` and restricted to 2 cores:

::

   env -i PATH="$PATH" PDK_ROOT=/opt/pdk HOME=EMPTY taskset -c 0,1 bash .ci/run

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time on 2 cores
   * - ``make`` and pytest (736 passed, 1 listed miss)
     - about 8 min (pytest alone 5 min 46 s)
   * - ``signoff run``, of which the ``spec`` group
     - 40 min 38 s
   * - ``signoff run``, the ``faults`` group
     - 2 min 33 s
   * - Whole run
     - 49 min 15 s

The whole run took 93.3 CPU-minutes (5,413 s user and 182 s system time), against the budget of 95, and 49 min 15 s against the 60-minute limit. The ``mc`` bench alone is about 78 of those CPU-minutes. After that run, ``tests/test_dc_benches.py`` starts its five ngspice runs together instead of one after another. The same command on commit ``ecc099c`` then took 42 min 35 s and 82.3 CPU-minutes, with pytest at 5 min 3 s. The ``spec`` group took 35 min 1 s there against 40 min 38 s, so most of the 11 CPU-minutes between the two runs is spread between runs of the same benches, not the change.

With the netlists carrying junction areas and the DC benches on ngspice's default solver instead of ``klu``, the same command on commit ``ee86df3`` took 39 min 41 s and 77.3 CPU-minutes (4,474 s user and 163 s system time), with 805 tests passed and 1 listed miss, pytest at 4 min 41 s and the ``spec`` group at 32 min 17 s.

With the transient benches of step 5
------------------------------------

The same command was run twice on fresh clones after the transient benches were added. Both times other simulations of this work ran on the other six cores of the machine, so the two runs share its memory and caches with them.

.. list-table::
   :header-rows: 1

   * - Part
     - Commit ``5d30a1a``, transient benches on the default solver
     - Commit ``8994528``, transient benches on ``klu``
   * - pytest
     - 5 min 23 s (909 passed, 1 listed miss)
     - 5 min 26 s (913 passed, 1 listed miss)
   * - ``lvs`` and ``pex`` groups
     - 44 s each
     - 55 s each
   * - ``spec`` group
     - 46 min 49 s
     - 46 min 31 s
   * - ``faults`` group
     - 2 min 32 s
     - 2 min 29 s
   * - Whole run, wall time
     - 54 min 59 s
     - 54 min 42 s
   * - Whole run, processor time
     - 103.0 CPU-minutes (6,004 s user, 179 s system)
     - 103.9 CPU-minutes (6,055 s user, 176 s system)

On all 8 cores, ``/usr/bin/time make check`` in the working tree of commit ``8994528`` (with ``build/`` already made, and with the documentation changes of the commit after it) took 20 min 7 s of wall time and 108.0 CPU-minutes (6,283 s user, 198 s system): pytest 3 min 11 s (913 passed, 1 listed miss), the ``spec`` group 14 min 20 s and the ``faults`` group 2 min 29 s. Eight simulations at once share the memory of the machine, which makes each of them slower than on 2 cores.

``make check`` is therefore over the budget of 95 CPU-minutes by about 9 CPU-minutes, and within the 60-minute limit by about 5 minutes of wall time on 2 cores. The largest run by far is ``mc``: its 120 mismatch samples are about 77 of the CPU-minutes, and about 15 s of each sample is ngspice expanding the netlist before any analysis. The four runs of ``fft`` and ``ripple`` are the next, about 18 CPU-minutes. ``klu`` made the transient benches' matrix work less than half as long, but the two runs differ by less than their spread. No cheaper ``mc`` sample had been found then (the changes tried are listed above). The sections that follow take that time out of ``mc`` and pytest.

Model pruning
-------------

The kit wraps each FET in a subcircuit that holds every binned model card of the device, 48 for ``nfet_01v8``, ``pfet_01v8`` and ``pfet_01v8_hvt`` and 42 for ``pfet_01v8_lvt``. In ngspice's default mode every instance copies all of them while the netlist is expanded. In the compatibility modes ``hs``, ``hsa`` and ``spe``, ngspice keeps only the cards whose limits hold the instance's L and W, where both are numbers on the instance line. On a copy of the ``mc`` deck at ff the expansion took 5.0 s in ``spe`` mode against 41.1 s in the default mode (``rusage all``, with other runs on the machine). Sign-off ran in the default mode until the devices of the project that lay on bin edges where the kit jumps were moved 5 nm inside a bin (``doc/bin_edges.rst``). It now runs in ``spe`` mode (``[spice] init`` of ``signoff/dac8.toml`` sets ``ngbehavior=spe``). The first subsections below give the cause of the slow convergence that kept the default mode before the move, the last two the equivalence of the modes after it.

Unless stated otherwise, the runs of the next three subsections were made on commit ``3c03c84``, before the move, and are copies of the ff deck of ``signoff sim signoff/dac8.toml mc --corner ff --samples 2``, with ``MC_MM_SWITCH=0`` (mismatch off) and the control block cut to the sweep of the 36 codes (``dc vindex 0 35 1``, ``wrdata``, ``rusage all``), each run alone in its folder as ``ngspice -b run.sp`` with the ``.spiceinit`` of sign-off and ``set ngbehavior=MODE`` in place of ``unset ngbehavior``. Processor times are user plus system time of ``/usr/bin/time``, taken with up to eight other ngspice runs on the machine, so only their ratios within a table count.

What the modes change
~~~~~~~~~~~~~~~~~~~~~

The pruning picks another bin for a device that lies exactly on an edge between two bins, where ``lmax`` or ``wmax`` of one card is ``lmin`` or ``wmin`` of the next. The default mode takes the lower bin there and keeps it up to 1 nm above the edge: a single ``pfet_01v8`` of W = 4 um at tt took the lower bin up to L = 2.0005 um and the upper one from 2.001 um, and ``dac8`` kept every bin of the default mode with each such L and W moved up by 1e-4 of its value (at most 0.8 nm). The pruning keeps only the card with ``lmin`` <= L < ``lmax`` and ``wmin`` <= W < ``wmax``, the upper bin. ``showmod`` of every FET of ``dac8`` after an operating point at code 128 (``showmod DEVICE : lmin lmax wmin wmax``) gave these differences. ``spe`` and ``hsa`` picked the same bin for every FET.

.. list-table::
   :header-rows: 1

   * - Devices
     - L x W (um)
     - Default mode, range of L x W (um)
     - Pruned modes, range of L x W (um)
   * - Every ``nfet_01v8`` of the 19 latches (285)
     - 0.18 x 0.42, 1, 4 and 24
     - 0.15 to 0.18 (W 0.55 to 1 for W = 1)
     - 0.18 to 0.25 (W 1 to 3 for W = 1)
   * - ``pfet_01v8`` of the unit sources (255) and the bias (8), ``nfet_01v8`` of the bias (2)
     - 2 x 4
     - 1 to 2
     - 2 to 4
   * - ``pfet_01v8_lvt`` cascodes of the sources (255) and the bias (4)
     - 0.5 x 2
     - 0.35 to 0.5
     - 0.5 to 1
   * - ``pfet_01v8_hvt`` of the kit's ``a21o_1`` cells in the decoder (100)
     - 0.15 x 1 (``w=1e+06u`` with ``scale=1.0u``)
     - W 0.55 to 1
     - W 1 to 3
   * - The bias cell's ``pfet_01v8`` of 8 x 8 (4) and ``pfet_01v8_lvt`` of 2 x 4 (1)
     - 8 x 8, 2 x 4
     - L 4 to 8, L 1.5 to 2
     - L 8 to 20.2, L 2 to 4

That is 914 of the 1,489 FETs. The latches' pfets, the decoder's nfets (0.15 um x 0.65 um) and the drivers and switches keep their bins. The W of a driver or switch device is an expression of ``units``, and the pruning leaves every card of such an instance in place. The kit is not continuous at every one of these edges: at ff, -40 C the conducting ``pfet_01v8_hvt`` of a ``sky130_fd_sc_hd__inv_1`` had a threshold of 0.9338 V in the default mode and 0.9287 V pruned, and an off latch ``nfet_01v8`` of 0.18 um x 0.42 um in ``dac8`` at code 128 had 0.7266 V against 0.7399 V (``show all`` after ``op``). The analog devices stay close at DC: the 36 levels at ff differ by at most 0.00019 LSB.

The ``hs`` modes (``hs``, ``hsa``) also solve a fresh operating point at every point of a DC sweep, where the default mode and ``spe`` continue from the previous point and start a fresh one only when that fails. A chain of four ``sky130_fd_sc_hd__inv_1`` at ff with its input swept from 0 V to 1.98 V in 1 mV steps took 5,048 Newton iterations in the default mode, 5,042 in ``spe`` and 25,003 in ``hs`` (``rusage totiter``).

Nothing else of these decks depends on the mode. With every project device on an edge moved 1 ppm below it (and the kit's ``pfet_01v8_hvt`` to ``w=999999u``), so that ``spe`` picks the default mode's bins, ``spe`` gave the same 36 levels and ``VDDA`` currents as the default mode to the last digit written, and every FET the same operating point in ``show all`` at code 128 apart from rounding at 0 V. ngspice's listing of options (``option``) was the same in the default mode, ``hs`` and ``spe`` on a chain of three such inverters. The levels of the ``hsa`` run with those bins lay within 0.000001 LSB.

The cause at ff
~~~~~~~~~~~~~~~

The slow convergence at ff follows the latches' output stages into their upper bin, in either mode. ``XM16``/``XM28`` (4 um) pull down ``PA``/``PB`` and ``XM18``/``XM30`` (24 um) pull down ``Q``/``QB`` of each latch, all at L = 0.18 um. With those four devices of every latch in the default mode's bin, ``spe`` started gmin stepping twice in the 36 points. With the same four devices moved 2 nm up into the upper bin (L = 0.182 um), the default mode started it 36 times and took three times as long. Moving the other latch nfets or the decoder's ``pfet_01v8_hvt`` alone leaves the sweep slow.

.. list-table::
   :header-rows: 1

   * - Mode
     - Devices moved off their edge
     - Starts of gmin stepping
     - Newton iterations
     - Processor time
     - Levels against the default mode
   * - default
     - none
     - 3
     - 3,493
     - 59 s
     -
   * - ``spe``
     - none
     - 34
     - 52,457
     - 355 s
     - 0.00019 LSB
   * - ``spe``
     - every project device 1 ppm down, ``pfet_01v8_hvt`` to 0.999999 um
     - 4
     - 3,592
     - 32 s
     - 0
   * - ``spe``
     - latch ``nfet_01v8`` of 4 um and 24 um, 1 ppm down
     - 2
     - 3,042
     - 30 s
     - 0.00019 LSB
   * - ``spe``
     - every latch ``nfet_01v8``, 1 ppm down
     - 6
     - 4,147
     - 38 s
     - 0.00019 LSB
   * - ``spe``
     - latch ``nfet_01v8`` of 24 um only
     - 16
     - 7,558
     - 59 s
     - 0.00019 LSB
   * - ``spe``
     - latch ``nfet_01v8`` of 4 um only
     - 34
     - 50,637
     - 409 s
     - 0.00019 LSB
   * - ``spe``
     - latch ``nfet_01v8`` of 0.42 um only, or of 1 um only
     - 36, 34
     - 45,521, 53,431
     - 317 s, 372 s
     - 0.00019 LSB
   * - ``spe``
     - ``pfet_01v8_hvt`` only, to 0.999999 um
     - 34
     - 49,628
     - 378 s
     - 0.00019 LSB
   * - default
     - every device with L or W on an edge 2 nm up (the pruned modes' bins, and the upper bin also for 114 driver devices that the pruned modes leave in the lower one)
     - 35
     - 97,274
     - 528 s
     - 0.00016 LSB
   * - default
     - latch ``nfet_01v8`` of 4 um and 24 um, 2 nm up
     - 36
     - 41,301
     - 191 s
     - 0.000001 LSB
   * - ``hsa``
     - every project device 1 ppm down, ``pfet_01v8_hvt`` to 0.999999 um
     - 25
     - 7,657
     - 80 s
     - 0.000001 LSB

ngspice 45 names no node when a point of a DC sweep fails Newton (``set ngdebug`` prints only the gmin steps, which stall near 1.2e-5 S at many points), so the fault was located by device. An operating point from the start at code 128 with Newton alone (``optran 1 0 0 0 0 0`` before ``op``) failed in ``spe`` mode and printed the last two iterates of all 470 nodes. They differ by at most about 10 uV (the printout has six digits), the most at the mid nodes of the ``L3`` source's units, and no latch node moves, so the dump does not show where Newton fails. The same operating point converged in the default mode, and in ``spe`` mode with only the four output devices of every latch moved 1 ppm down. The moved devices were moved in copies of the deck only.

Mismatch samples and nominal figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/dac8.toml mc --corner CORNER --samples 2 -j 1``, with ``[spice] init`` set to ``set ngbehavior=spe`` for the pruned runs, gave these times per sample (half the processor time of the command):

.. list-table::
   :header-rows: 1

   * - Corner
     - Default mode
     - ``spe``
   * - tt
     - 65 s (6 and 6 starts of gmin stepping)
     - 50 s (2 and 12)
   * - ss
     - 45 s (0 and 0)
     - 16 s (0 and 0)
   * - ff
     - 78 s (6 and 13)
     - 643 s (39 and 40)

The same seed gives another sample in a pruned mode, because the random draws are taken in another order: sample 1 at tt gave ``i_m1_ua`` 63.649 and ``i_l0_ua`` 3.998 in the default mode and 63.260 and 3.983 in ``spe``, sample 2 gave 64.785 and 4.055 against 64.516 and 4.100, and ``msb_sigma_pct`` 0.286 and 0.396 against 0.374 and 0.430. Each sample stays fixed, so this alone would not rule the mode out.

The nominal runs (``signoff sim signoff/dac8.toml BENCH --corner CORNER --samples 0``) gave:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Default mode
     - ``spe``
   * - ``static`` tt
     - all 29 figures (``dnl_peak_lsb`` 0.0018294, ``ivdda_ma`` 1.0682)
     - the same to every printed digit
   * - ``static`` ss
     - ``dnl_peak_lsb`` 0.0015519, ``inl_peak_lsb`` 0.0035384, ``inl_model_error_lsb`` 0.0029636, ``i_m1_ua`` 63.950
     - 0.0015529, 0.0035767, 0.0029978, 63.949; ``ivdda_ma`` and the loads the same
   * - ``static`` ff
     - ``dnl_peak_lsb`` 0.0021694, ``ivdda_ma`` 1.0688, 105 s of processor time
     - stopped by the bench's time-out of 30 minutes, after 154 starts of gmin stepping, so ``dnl`` and ``supply_current`` at ff had no value
   * - ``psrr`` tt, ss, ff
     - ``psrr_db`` 99.473, 96.011, 102; ``psrr_fs_db`` 50.111, 46.322, 52.598
     - 99.473, 95.942, 102.06; 50.111, 46.263, 52.653
   * - ``settle`` tt
     - ``settling_ns`` 2.1073, ``skew_ps`` 11.136, ``crossing_frac`` 0.0030663
     - the same to every printed digit
   * - ``bias_startup`` tt, -40 C and 27 C
     - ``startup_us`` 0.07 and 0.006
     - the same, with every current

``fft`` at tt gave the same figures in both modes (``sfdr_dbc`` 59.61, ``enob_bits`` 7.9996, 295 s and 312 s of processor time), and so did ``ripple`` (``spur_dbfs`` -94.273, 319 s and 308 s). ``settle``, ``fft`` and ``bias_startup`` were not run at ss and ff in ``spe`` mode, and no corner was run with 40 mismatch samples in either mode for this comparison.

After the move
~~~~~~~~~~~~~~

The move put every ``nfet_01v8`` of the latches and drivers at L = 0.175 um, the drivers' final pull-ups and the cascodes at L = 0.495 um, and the switches at 0.995 um per unit, in the bin that the default mode took at the edge. Only the unit sources and the bias (L = 2 um and 8 um), where the kit is continuous within 0.061 %, and the kit's ``a21o_1`` pull-ups (W = 1 um) still lie on an edge, so ``spe`` and the default mode now use the same card for every device except those. The runs below were made on commit ``b88f5c7``, which holds the move, with a copy of ``signoff/dac8.toml`` whose ``[spice] init`` was ``set ngbehavior=spe`` beside the file itself in the default mode:

::

   signoff sim CONFIG static psrr settle --corner tt,ss,ff --samples 0 -j 2 --out FOLDER
   signoff sim CONFIG mc --corner tt,ss,ff --samples 40 -j 3 --out FOLDER

The two commands of each kind ran at the same time, so their processor times compare with each other. The nominal figures agree to within the convergence of the benches:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - ``spe``
     - Default mode
   * - ``static`` tt
     - ``dnl_peak_lsb`` 0.00182979, ``inl_model_error_lsb`` 0.000398592, ``ivdda_ma`` 1.06823, ``mapping_error_units`` 0.0104431, ``load_p_ohm`` 399.96
     - the same to every printed digit, and so are the other 26 figures
   * - ``static`` ss
     - ``dnl_peak_lsb`` 0.001551, ``inl_peak_lsb`` 0.00354072, ``inl_model_error_lsb`` 0.00296573, ``ivdda_ma`` 1.0678, ``i_l0_ua`` 3.99843
     - 0.0015511, 0.00354431, 0.00296898, 1.0678, 3.99842
   * - ``static`` ff
     - ``dnl_peak_lsb`` 0.00217029, ``inl_model_error_lsb`` 0.000149142, ``ivdda_ma`` 1.06882, ``mapping_error_units`` 0.0111554
     - 0.00217003, 0.000147949, 1.06882, 0.0111541
   * - ``psrr`` tt, ss, ff
     - ``psrr_db`` 99.4894, 96.0343, 102.016; ``psrr_fs_db`` 50.1243, 46.341, 52.6142
     - 99.4894, 96.0282, 102.025; 50.1243, 46.3355, 52.6223
   * - ``settle`` tt, ss, ff
     - ``settling_ns`` 2.09998, 2.87691, 1.67353; ``skew_ps`` 11.0643, 11.8945, 10.193; ``crossing_frac`` 0.00296556, 0.00155306, 0.00424312
     - the same, apart from ``crossing_frac`` at ss and ff (0.00155304 and 0.00424315) and the sixth digit of three other figures

The largest difference in a static figure is 3.6e-6 LSB (``inl_peak_lsb`` at ss), against a ``reltol`` of 1e-5. The nine nominal runs took 353 s of processor time in ``spe`` mode and 492 s in the default mode.

The same seed draws another sample in each mode, so the 40 samples of the two modes are compared by their spread. ``python3 -m padweave.spread SPE DEFAULT`` reads the currents of the 19 sources that the post script of every sample printed, divides each source by its own sample's mean unit current, which takes out the shift that the bias gives every source of a sample alike, and prints the relative sigma over the samples beside the sigma that the sizing predicts for a source of n units, sigma_u (1/n - 1/255)^0.5 with sigma_u fitted at the corner (1.61 %, 1.33 % and 1.85 % at tt, ss and ff). Pooled over the 15 MSB sources:

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted
     - ``spe``
     - Default mode
     - ``spe`` over default
   * - tt
     - 0.391 %
     - 0.383 % (0.980 of the prediction)
     - 0.400 % (1.023)
     - 0.957
   * - ss
     - 0.321 %
     - 0.324 % (1.010)
     - 0.338 % (1.053)
     - 0.957
   * - ff
     - 0.448 %
     - 0.443 % (0.988)
     - 0.463 % (1.033)
     - 0.957

With 40 samples, a pooled sigma of the 15 MSB sources lies within 0.943 to 1.057 of the true sigma with 95 % confidence, and the ratio of two such sigmas within 0.922 to 1.084 (chi-square and F distributions with 585 degrees of freedom each, ``padweave.spread.sigma_band`` and ``ratio_band``). Every pooled figure lies inside its band. Of the single sources, whose bands are 0.779 to 1.221 for a sigma and 0.727 to 1.375 for a ratio, two lie just outside at every corner: the 1-unit source ``l0`` in ``spe`` mode at 1.24, 1.27 and 1.25 of its prediction, and the ratio of ``m3`` between the modes at 0.70. With 19 sources, one or more outside a 95 % band is expected in about 60 % of such runs. The three corners use the same 40 seeds, so their draws are alike and the corners are not independent trials. Every sample passed the ``inl`` and ``dnl_mismatch`` rows in both modes.

The 120 samples took 4,027 s of processor time in ``spe`` mode (34 s a sample) and 5,646 s in the default mode (47 s a sample). ``fft``, ``settle`` and ``bias_startup`` at ss and ff in ``spe`` mode (``signoff sim signoff/dac8.toml settle bias_startup fft --corner ss,ff --samples 0``, after the change) gave ``sfdr_dbc`` 60.17 and 59.55, ``enob_bits`` 8.04 and 7.98, the ``settle`` figures of the table above, and ``startup_us`` of at most 0.23 us, each within its row.

Decision
~~~~~~~~

Sign-off runs in ``spe`` mode. ``hs`` and ``hsa`` are not used, because they solve a fresh operating point at every sweep point, which costs more than the expansion saves at ff even with the default mode's bins (80 s against 59 s above). ``spe`` gives the nominal figures of the default mode, and mismatch samples whose spread agrees with the default mode's and with the prediction, as long as no device of the project lies on a bin edge where the kit jumps. ``tests/test_bins.py`` fails ``make check`` when one does. The kit's ``a21o_1`` pull-ups still take the upper bin in ``spe`` mode. They switch the decoder, whose delay only has to fit in the half period before the latches open.

The project's own runs through ``padweave.spice`` stay in the default mode (its ``SPICEINIT`` sets no ``ngbehavior``), so the hand values and second simulations of pytest are made in the other mode than sign-off. ``padweave.characterise``, which measures the pfet mismatch for the sizing, runs its decks in ``hsa`` mode, so its sizes on an edge (among them the unit source's 4 um x 2 um) took the upper bin, which sign-off in ``spe`` mode now takes as well.

DC sweep
--------

``static`` and ``mc`` run one ``dc`` sweep of the index source over their codes. Before the change below, two more sweeps of a test current measured the loads afterwards, at code 0 and at code 255, and each solved its code again from a fresh operating point. Three changes to the sweep were measured on copies of the sign-off decks of the version before them (commit ``3c03c84``), made with

::

   signoff sim signoff/dac8.toml mc --corner CORNER --samples 2 -j 2 --out FOLDER

Each copy of a sample's ``run.sp`` had its ``.option seed`` set to the seed of the row (sign-off's sample N has seed N), one change applied to the included lines, and ``rusage totiter time`` after each analysis. The ``static`` copies are the ``mc`` deck of the same corner with the included lines of ``static``. Two copies at a time ran as

::

   OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=SPICE /usr/bin/time ngspice -b run.sp

where ``SPICE`` holds the run's own ``.spiceinit`` (plain mode, ``unset ngbehavior``). Other simulations ran on the other six cores throughout, and the processor time of the same work varied by a factor of two or more: the expansion of the netlist, which is the same for every seed, took 16 s to 47 s in the unchanged ``mc`` decks at tt. The table therefore gives the Newton iterations of each sample beside its processor time, since they do not depend on the load of the machine. The iteration difference is taken against the unchanged deck on the same seed, as a mean with the least and greatest value. The level difference is the greatest, over the codes and the seeds, of the change in V(OUTP) - V(OUTN), in LSB of the sample's endpoint line. The unchanged deck has ``reltol`` 1e-5 and measures the loads by the two separate sweeps.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Change
     - Seeds
     - Processor time per sample
     - Newton iterations per sample
     - Iterations against the unchanged deck
     - Level difference
   * - ``mc``, tt
     - none
     - 1 to 10
     - 51.9 s
     - 4,020
     -
     -
   * - ``mc``, tt
     - ``noopiter``
     - 1 to 6
     - 54.3 s
     - 3,903
     - +60 (-293 to +460)
     - below 1e-6 LSB
   * - ``mc``, tt
     - loads in the sweep
     - 1 to 10
     - 49.3 s
     - 3,598
     - -422 (-836 to +144)
     - below 1e-6 LSB
   * - ``mc``, tt
     - ``reltol`` 1e-4
     - 1 to 3
     - 65.5 s
     - 4,007
     - -61 (-94 to -15)
     - 0.00002 LSB
   * - ``mc``, tt
     - ``reltol`` 1e-3
     - 1 to 3
     - 62.0 s
     - 3,974
     - -94 (-113 to -61)
     - 0.00016 LSB
   * - ``mc``, ss
     - none
     - 1 to 3
     - 43.2 s
     - 1,230
     -
     -
   * - ``mc``, ss
     - ``noopiter``
     - 1 to 3
     - 43.5 s
     - 1,294
     - +64 (0 to +192)
     - below 1e-6 LSB
   * - ``mc``, ss
     - loads in the sweep
     - 1 to 3
     - 29.9 s
     - 1,140
     - -90 (-121 to -48)
     - below 1e-6 LSB
   * - ``mc``, ss
     - ``reltol`` 1e-4
     - 1 to 3
     - 42.2 s
     - 1,232
     - +2 (-66 to +51)
     - 0.00002 LSB
   * - ``mc``, ss
     - ``reltol`` 1e-3
     - 1 to 3
     - 49.2 s
     - 1,175
     - -54 (-111 to -19)
     - 0.00049 LSB
   * - ``mc``, ff
     - none
     - 1 to 10
     - 59.6 s
     - 6,056
     -
     -
   * - ``mc``, ff
     - ``noopiter``
     - 1 to 6
     - 53.1 s
     - 5,567
     - -421 (-770 to +317)
     - below 1e-6 LSB
   * - ``mc``, ff
     - loads in the sweep
     - 1 to 10
     - 51.1 s
     - 5,480
     - -575 (-1,153 to +27)
     - below 1e-6 LSB
   * - ``mc``, ff
     - ``reltol`` 1e-4
     - 1 to 3
     - 58.6 s
     - 5,652
     - +8 (-124 to +188)
     - 0.00001 LSB
   * - ``mc``, ff
     - ``reltol`` 1e-3
     - 1 to 3
     - 62.2 s
     - 5,758
     - +114 (-395 to +464)
     - 0.00003 LSB
   * - ``static`` with mismatch, tt
     - none
     - 1 to 3
     - 85.3 s
     - 8,408
     -
     -
   * - ``static`` with mismatch, tt
     - loads in the sweep
     - 1 to 3
     - 64.6 s
     - 8,165
     - -243 (-303 to -191)
     - below 1e-6 LSB
   * - ``static`` with mismatch, tt
     - ``reltol`` 1e-4
     - 1 to 3
     - 78.6 s
     - 8,287
     - -121 (-158 to -87)
     - 0.00002 LSB
   * - ``static`` with mismatch, tt
     - ``reltol`` 1e-3
     - 1 to 3
     - 88.5 s
     - 8,060
     - -348 (-468 to -142)
     - 0.00037 LSB
   * - ``static`` with mismatch, ff
     - none
     - 1 to 3
     - 124.6 s
     - 18,242
     -
     -
   * - ``static`` with mismatch, ff
     - loads in the sweep
     - 1
     - 84.4 s
     - 16,005
     - -688
     - below 1e-6 LSB
   * - ``static`` with mismatch, ff
     - ``reltol`` 1e-4
     - 1 to 3
     - 137.2 s
     - 17,789
     - -453 (-633 to -197)
     - 0.00001 LSB
   * - ``static`` with mismatch, ff
     - ``reltol`` 1e-3
     - 1 to 3
     - 127.3 s
     - 17,843
     - -399 (-626 to -21)
     - 0.00003 LSB

The iteration count of a sample changes by a few hundred with any change that perturbs the path of the sweep, because at tt and ff between 2 and 15 solutions of each sample fail to continue from the point before and fall into gmin stepping, and a small change in the starting point decides which ones. The same ``mc`` sweep with the two test-current sources added but held at zero took -327 to +101 iterations against the unchanged deck at ff (seeds 1 to 3) and +97 at tt (seed 1). Only means over several seeds therefore show a change.

The loads are now measured inside the sweep (``doc/benches.rst``). The sweep repeats code 0 with 1 mA into ``OUTP`` right after code 0, and code 255 with 1 mA into ``OUTN`` at its end. ``load_p_ohm`` and ``load_n_ohm`` agreed with the separate sweeps in every digit of the tables (11 significant digits) for every sample above, and every figure that ``static`` and ``mc`` print agreed within 0.000002 of its unit (uA, ohm or LSB). At the time per iteration of the unchanged decks (5.4 ms at tt, 6.0 ms at ss and 4.9 ms at ff) the saved iterations are about 2.3 s, 0.5 s and 2.8 s of processor time per ``mc`` sample, or about 3.7 CPU-minutes over the 120 samples of ``signoff run``. The measured processor times above differ by more than that, but by less than their spread between seeds. The other order, with the ``OUTP`` load point as the first and fresh point of the sweep, saved 182 iterations at tt, 2 at ss and 419 at ff on the seeds (1 to 6 at tt and ff, 1 to 3 at ss) where the order kept saved 333, 90 and 463. The fresh operating point therefore stays at code 0 without a test current, as before.

``noopiter`` goes straight to gmin stepping when a point fails its continuation, instead of trying Newton from the previous solution first. It gave the same levels, cost iterations at tt and ss and saved them at ff, and it doubled the starts of gmin stepping. It is not used: the saving is smaller than the spread between seeds, and at ss (seed 3) it sent a point into gmin stepping that Newton solved directly.

``reltol`` stays at 1e-5. At 1e-4 and 1e-3 the levels moved by at most 0.00002 LSB and 0.00049 LSB, and ``inl_model_error_lsb`` of the three ``static`` samples at tt by at most 0.00001 LSB and 0.00035 LSB (0.00039, 0.00042 and 0.00038 LSB at 1e-5), which is within 1 % of its 0.1 LSB limit. Either value saved less than 1 % of the iterations of a ``mc`` sample over the three corners (1e-3 saved 94 at tt and 54 at ss, and cost 114 at ff), and at most 4 % of a ``static`` sample, which does not pay for the change in the levels. The 0.058 LSB that one of these samples gave at the default ``reltol`` of 1e-3 on an earlier netlist (``doc/benches.rst``) did not appear on the current one.

make check after the pruning
----------------------------

``.ci/run`` was run twice on a fresh clone of ``main`` with an empty ``HOME``, restricted to 2 cores, with nothing else running on the machine, after ``make`` had been run once in the clone as a new user would (with pytest and scipy uninstalled first, so that ``make`` installed them):

::

   env -i PATH="$PATH" PDK_ROOT=/opt/pdk HOME=EMPTY taskset -c 0,1 make
   env -i PATH="$PATH" PDK_ROOT=/opt/pdk HOME=EMPTY CI=true taskset -c 0,1 bash .ci/run

.. list-table::
   :header-rows: 1

   * - Part
     - Commit ``374ce3c``
     - Commit ``db12c49``
   * - ``make`` in the fresh clone, with the install of pytest and scipy
     - 12 s
     - 12 s
   * - pytest
     - 3 min 28 s (1,020 passed, 1 listed miss)
     - 5 min 46 s (1,024 passed, 1 listed miss)
   * - ``lvs`` and ``pex`` groups
     - 44 s each
     - 4 s each
   * - ``spec`` group
     - 39 min 43 s
     - 48 min 31 s
   * - ``faults`` group
     - 3 min 9 s
     - 2 min 56 s
   * - Whole run, wall time
     - 46 min 24 s
     - 57 min 15 s
   * - Whole run, processor time
     - 86.8 CPU-minutes (5,068 s user, 143 s system)
     - 105.3 CPU-minutes (6,171 s user, 148 s system)
   * - Verdict
     - ``SIGNOFF FAIL``, on a row ``code_mapping`` that this commit had added
     - ``SIGNOFF OPEN``, every figure within its row

Commit ``374ce3c`` took the code-mapping check from the sweep of the ``static`` bench as a row of sign-off, in place of the three live runs of pytest. That row failed because ``dac8`` has no layout yet, and ``signoff/pending`` cannot take a new row of that kind, so ``db12c49`` runs the check in pytest again (``doc/schematic.rst``). That is the only difference between the two commits that reaches a simulation. It adds the three runs of 29 s to 58 s that head the list below, about 2 minutes of wall time. Every bench took longer in the second run, by 10 % to 52 % (``fft`` at ff 264 s against 387 s), with nothing else running on the machine. The machine is a virtual one whose host is shared, and the two runs differ by more than their change, so both are given.

The processor time of each bench is the sum over its runs of the time from the start of the run's deck to its last output file, which on 2 cores with two runs at a time is close to the processor time of the run:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ``374ce3c``
     - ``db12c49``
   * - ``mc``, tt / ss / ff
     - 40 at each corner
     - 16.5 / 8.0 / 25.4 CPU-minutes (24.8 s, 11.9 s, 38.1 s a sample)
     - 18.3 / 9.1 / 29.7 CPU-minutes (27.4 s, 13.7 s, 44.6 s a sample)
   * - ``fft``
     - 1 at each corner
     - 12.9 CPU-minutes
     - 17.7 CPU-minutes
   * - ``ripple``
     - 1 at tt
     - 4.4 CPU-minutes
     - 6.4 CPU-minutes
   * - ``static``
     - 1 at each corner, and the 3 samples of ``inl_model_agreement`` at tt
     - 6.2 CPU-minutes
     - 7.0 CPU-minutes
   * - ``settle``, ``psrr``, ``bias_startup``
     - 1 at each corner, ``bias_startup`` at two temperatures
     - 2.5 CPU-minutes
     - 2.9 CPU-minutes

The slowest tests of the second run, as ``pytest --durations=15`` of ``make check`` printed them, are the fixtures that start the simulations. The first starts the six ngspice runs of ``tests/test_dc_benches.py`` together (``static`` and ``mc`` at tt, ``mc`` at ss with seed 4, ``psrr`` and two transient PSRR runs); the three code-mapping runs follow.

.. list-table::
   :header-rows: 1

   * - Time
     - Test
   * - 133.0 s
     - setup of ``tests/test_dc_benches.py::test_supply_current_against_the_sized_branches``
   * - 58.3 s, 57.6 s, 28.7 s
     - ``tests/test_codemap.py::test_live_mapping_passes`` at ff, tt and ss
   * - 15.2 s
     - setup of ``tests/test_driver.py::test_crossing_at_every_corner_is_low``
   * - 6.3 s
     - setup of ``tests/test_bins.py::test_source_and_bias_devices_agree_at_their_edges``
   * - 5.1 s
     - setup of ``tests/test_post.py::test_bench_startup_agrees_with_ngspice_measure``
   * - 1.6 s, 1.6 s
     - setup of two cases of ``tests/test_sizing.py`` that fit the unit to the committed characterisation
   * - 1.5 s to 1.6 s (7 tests)
     - cases of ``tests/test_post_tran.py`` that read synthetic records of the ``settle`` bench

The live tests were read for runs that only repeat a run of sign-off or of another test. The ``psrr`` run of ``tests/test_dc_benches.py`` at tt is the run that sign-off makes, but it is the partner of the transient PSRR runs, the second simulation of that figure, and sign-off runs after pytest. The ``static`` and ``mc`` runs at tt carry the hand values and the same-seed comparison of ``mc`` with ``static``, and the ``mc`` run at ss the regression case of the ``klu`` solver, whose sample sign-off does not draw in its own mode. The code-mapping runs were the only ones that sign-off repeats, and they stay for the reason above.

The budget of 70 CPU-minutes and 40 minutes on the schematic is not met. The best run took 86.8 CPU-minutes and 46 min 24 s, against 96.0 CPU-minutes and 51 min 10 s on an idle machine before this work (commit ``3c03c84``). What each change saved:

.. list-table::
   :header-rows: 1

   * - Change
     - Saving
   * - Sign-off in ``spe`` mode, after the move of the devices off the bin edges
     - 34 s against 47 s a ``mc`` sample, side by side (about 26 CPU-minutes over the 120 samples at that load), and 353 s against 492 s for the nominal ``static``, ``psrr`` and ``settle`` runs
   * - Loads measured inside the code sweep
     - about 3.7 CPU-minutes over the 120 samples, from the Newton iterations saved
   * - Code-mapping check taken from the ``static`` sweep
     - about 3 CPU-minutes, taken back
   * - ``noopiter``, ``reltol`` of 1e-4 and 1e-3
     - nothing measurable, not kept
   * - The bin-edge check, added
     - costs 13 s

What is left is the DC sweep of the mismatch samples and the transient benches. With the expansion pruned, a ``mc`` sample at ff still takes 38 s to 45 s, half of the ``mc`` bench, because several of its 36 points fall into gmin stepping at -40 C (12 to 20 starts of gmin stepping in each of the four ff samples that were counted, against 8 with mismatch off). ``fft`` and ``ripple`` take 17 to 24 CPU-minutes, most of it in their transients, whose step is bounded by the maximum step of the metric library. A start of each ``mc`` sweep from the nominal operating point, or an order of the codes that crosses fewer logic stages at once, was not tried. The second run came within 3 minutes of the 60-minute limit on 2 cores, so the next step that adds runs must first take time out of ``mc`` at ff or out of the transient benches.

The bench repair
----------------

The repair of the ripple spur, the FFT windows, the Monte Carlo pass figures and the ``settle`` deck adds little to a run. Each ``fft`` and ``ripple`` transient plays two more samples, the full-scale step that gives ``window_delay_ns``, and runs one period past its last edge, 262 periods instead of 259 (1.2 %). The ``settle`` deck saves 57 nets and four ports instead of those and 38 device currents. pytest gains the synthetic cases of the windows, the ripple bins, the merged pass figures and the deck check, and one live case of the crossings, ``tests/test_crossings.py::test_channel_skew_at_fast_and_hot_with_a_low_supply`` (3.2 s). The synthetic records of ``tests/test_post_tran.py`` were then put on coarser grids, which took that file from 36 s to 21 s on an idle core with no change of its results.

The same two commands as above, on a fresh clone of commit ``5ab14ac`` on 2 cores, took 75 min 34 s and 140.3 CPU-minutes (8,247 s user, 171 s system): ``make`` 18 s, pytest 7 min 43 s (1,155 passed, 2 listed misses), the ``spec`` group 62 min 54 s and the ``faults`` group 4 min 51 s, ending ``SIGNOFF OPEN`` with every figure within its row. That is over the 60-minute limit. The benches that this work did not touch took as much longer as the whole run:

.. list-table::
   :header-rows: 1

   * - Bench
     - ``db12c49``
     - ``5ab14ac``
   * - ``mc``, a sample at tt / ss / ff
     - 27.4 s, 13.7 s, 44.6 s
     - 34.0 s, 14.6 s, 59.6 s
   * - ``mc``, all 120 samples
     - 57.1 CPU-minutes
     - 72.1 CPU-minutes
   * - ``static``, 6 runs
     - 7.0 CPU-minutes
     - 9.2 CPU-minutes
   * - ``fft``, 3 runs
     - 17.7 CPU-minutes
     - 24.9 CPU-minutes
   * - ``ripple``, 1 run
     - 6.4 CPU-minutes
     - 8.4 CPU-minutes

The ``mc`` and ``static`` decks are the same in both commits, and they took 26 % and 31 % longer. After the run, the tt sample of seed 1 took 38.6 s alone on an idle core of the same machine, against 24.8 s to 27.4 s a sample with two runs at a time in the earlier measurements, so the host ran about half as fast again as then. On all 8 cores a fresh clone of the same benches (commit ``9973b08``, with other simulations running on two of the cores) took 26 min 47 s, pytest 5 min 27 s. The earlier margin of 3 minutes on 2 cores is therefore within the spread of the host, and the limit of 60 minutes on a 2-core machine as slow as this one is not met. Nothing was taken out of ``mc`` at ff or out of the transients in this work. One attempt to cut the gmin stepping of ``mc`` at ff, ``itl2=400`` on the deck of the ff sample of seed 1, took 126.9 s against 85.8 s for the unchanged deck side by side, with 9 starts of gmin stepping against 20, and was not kept.

The source array and the switch pair
------------------------------------

Step 6a adds three test cells (``source_array``, ``switch_pair_16`` and ``switch_pair_1``) to the ``drc``, ``lvs`` and ``pex`` groups, the ``guard_ring_deleted`` fault, and the tests of the array, the switch pair, the substrate check, the gradient study and the picture script. ``signoff run signoff/dac8.toml --only drc,lvs,pex``, run three times on 8 cores after ``make layout netlist``, took 5.0 s to 5.2 s of wall time and 7.8 s to 8.0 s of user time on a clone of ``468161d`` (four layouts), and 8.2 s to 9.6 s of wall time and 18.2 s to 20.9 s of user time with the three new cells, so they add about 11 s of processor time. ``make layout`` writes the 13 Magic cells of the array (the dummy unit and 12 live units, one for each drain track in use) and the array itself in about 5 s. The new pytest files take about 4 s together.

``bash .ci/run`` on a fresh clone of ``9b2f414``, which holds step 6a, on all 8 cores with an empty ``HOME``, took 26 min 30 s of wall time and 133.1 CPU-minutes of user time (1,243 tests passed, 2 listed misses, ``faults`` 6 of 6 in 167 s, ``SIGNOFF OPEN``). The ``guard_ring_deleted`` fault rebuilds the layouts of its copy and runs the guard-ring check, a few seconds of the 167 s. The run before step 6a, on ``468161d``, took 27 min 54 s and 124.5 CPU-minutes; the difference lies within the spread between runs of the benches on a shared machine.

The decoder row
---------------

Step 6b adds the test cells ``decoder`` and ``well_separation``, the ``substrate`` target of ``make check`` and the tests of the row and of the well half of the substrate check. ``signoff run signoff/dac8.toml --only drc,lvs,pex`` with all nine cells, run three times on an otherwise idle machine, took 6.6 s to 7.0 s of wall time and 17.3 s to 18.3 s of user time. That is inside the spread of the runs with seven cells above, which ran beside other jobs, so the two cells add at most a few seconds. ``make substrate`` takes 0.6 s, and ``tests/test_stdcell_row.py`` with ``tests/test_wells.py`` 1.6 s.

``bash .ci/run`` on a fresh clone of ``9f3c140``, which holds steps 6a and 6b, on all 8 cores with an empty ``HOME``, took 24 min 45 s of wall time and 116.4 CPU-minutes of user time (1,295 tests passed, 2 listed misses, ``faults`` 6 of 6 in 166 s, ``SIGNOFF OPEN``).

The latch and driver cells
--------------------------

Step 6c adds the test cells ``latch_cell``, ``driver_16``, ``driver_1`` and ``channel``, the substrate check on ``channel``, the pad devices of every driver (four more devices in each of the 19 drivers of ``dac8``), and the tests of the cells and of the channel comparison. ``signoff run signoff/dac8.toml --only drc,lvs,pex`` with the four cells took 12.4 s of wall time and 28.2 s of processor time for twelve cells, and about as long with ``channel`` as the thirteenth. The full pytest suite took 4 min 43 s in a worktree (1,337 passed, 1 listed miss). ``make channel-cell``, which is not part of ``make check``, takes about 35 s of processor time with its extraction.

``bash .ci/run`` on a fresh clone of the commit that added the CI budget of step 6c, on all 8 cores with an empty ``HOME``, took 22 min 13 s of wall time and 103.3 CPU-minutes of user time (1,337 tests passed, 1 listed miss, ``spec`` 818 s, ``faults`` 6 of 6 in 188 s, ``SIGNOFF OPEN``). The machine was less loaded than in the runs above, so the drop from 116.4 CPU-minutes is not a saving of the step.
