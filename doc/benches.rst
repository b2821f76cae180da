Testbenches
===========

The testbenches of ``dac8`` are xschem schematics in ``xschem/tb/``. ``make benches`` netlists each one from the ``xschem`` folder, so that the symbols of the cells are found, into ``build/benches/NAME.spice``. Each deck is a plain ngspice deck with a title line, fed from ``{vdd}``, with no models and no corner. ``signoff run`` supplies the models, the supply, the temperature and the extracted cells, and runs the deck at every corner of the rows that use it. Where a figure needs arithmetic, the deck writes its vectors with ``wrdata`` and ``python3 -m padweave.post NAME`` prints the figures from them in the run's folder. A missing, empty, non-numeric or incomplete output file makes the post script exit with status 1 and a message naming the file.

The dynamic benches include the clock, data and ``.tran`` lines that ``python3 -m padweave.benches`` writes, and their post scripts take the sample windows from the same module (``doc/metrics.rst``).

``padweave.spice.bench_deck`` adds the models of one of the project's own conditions to a deck, for the tests that run a bench outside sign-off.

``signoff/dac8.toml`` runs every sign-off simulation in plain ngspice (``[spice] init`` unsets ``ngbehavior``), as the project's own decks are run. In the kit's hsa mode the expansion of the netlist took about 5 s instead of 20 s, but the DC sweeps of ``dac8`` fell into gmin stepping at most codes. At ff and -40 C the ``mc`` deck then took 141 s instead of 39 s. Without the raised ``gmin``, points of that deck ended in ngspice's transient operating point with wrong levels, in either mode: code 0 drew 1.33 mA from ``VDDA`` in hsa mode, and code 224 drew 1.83 mA in plain mode, against 1.069 mA at every other code.

Static sweep
------------

``static``, ``mc`` and ``psrr`` share one circuit. ``dac8`` is fed from ``VDDA`` and ``VDDD`` at ``{vdd}``, ``CLK`` is held at 0 V so that the latches are transparent, an ideal 16 uA sink draws ``IREF`` and each output has 0.5 pF to ground. The data bits come from the included lines that ``python3 -m padweave.benches NAME`` writes into ``build/stimulus/``. An index source is swept from 0 in steps of 1, a behavioural source maps the index to the code of that step, and one behavioural source per bit gives ``{vdd}`` or 0 V. The lines also set a ``gmin`` of 1e-9 S and a ``reltol`` of 1e-5 for these decks, for the reasons given in the generator.

The decks used ngspice's ``klu`` solver until the netlists gained junction areas. With the areas, ``klu`` accepted sweep points of ``mc`` at ss whose latch nodes lay up to 0.78 V above ``VDDD``: in sample 4 the ``QB`` output of the ``L0`` latch stayed at 0 V after code 1 while its ``Q`` was also at 0 V, so both switches of the 1-unit pair conducted at codes 2, 16, 32 and so on to 128, and the printed ``L1`` current was 10.9 uA instead of 8.1 uA. Four of the 40 samples at ss failed the INL row that way. The same deck with the default sparse solver gives ``L1`` 8.06 uA, and a fresh operating point at code 2 agrees with it. The decks therefore use the default solver; one sample took 17.8 s of processor time either way.

``static`` sweeps all 256 codes. After the sweep it forces 0 and 1 mA into ``OUTP`` at code 0 and into ``OUTN`` at code 255, where no source is steered to that output, and takes the chord resistance of each load. The post script ``python3 -m padweave.post static`` reads the three tables. The level of a code is V(OUTP) - V(OUTN).

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``dnl_peak_lsb``, ``dnl_peak_code``
     - Greatest magnitude of DNL against the endpoint line, and the upper code of that step
   * - ``inl_peak_lsb``, ``inl_peak_code``
     - Greatest magnitude of INL against the endpoint line, and its code
   * - ``ivdda_ma``
     - Greatest current drawn from ``VDDA`` over the sweep
   * - ``gain_mv``, ``offset_mv``
     - Slope of the endpoint line per code, with its sign, and the line at code 127.5
   * - ``i_m1_ua`` to ``i_m15_ua``, ``i_l3_ua`` to ``i_l0_ua``
     - Source currents. A binary source is the step from code 0 to its own code, MSB source k the step from code 16 (k - 1) to code 16 k, each divided by the sum of the two loads
   * - ``inl_model_error_lsb``
     - Greatest difference between the INL of the sweep and the INL of the 256 levels that the 19 source steps predict, each against its own endpoint line
   * - ``load_p_ohm``, ``load_n_ohm``
     - Chord resistance of each load from 0 to 1 mA

An inverted transfer is refused by ``inl_dnl``, and the post script then exits with status 1 and names the negative gain.

Mismatch
--------

``mc`` runs the same circuit at 36 codes: 0, 1, 2, 4, 8, every multiple of 16, the code below each multiple, and 255. Sign-off draws its 40 samples at each corner. From the levels at 0, 1, 2, 4, 8 and the multiples of 16 the post script takes the 19 source steps, predicts all 256 levels as their sums, and computes INL and DNL of the prediction. The levels below each thermometer boundary are measured only to check the prediction there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``inl_pass``, ``inl_peak_lsb``
     - 1 when the predicted INL stays within 1 LSB at every code, else 0, and its greatest magnitude
   * - ``dnl_pass``, ``dnl_peak_lsb``
     - 1 when the predicted DNL stays within 0.5 LSB at every step, else 0, and its greatest magnitude
   * - ``carry_error_lsb``, ``carry_error_code``
     - Greatest magnitude over the 15 boundaries of the measured step from code 16 k - 1 to 16 k less the predicted step, in LSB of the prediction, and the upper code of that boundary
   * - ``msb_sigma_pct``
     - Standard deviation of the 15 MSB currents over their mean (n - 1 in the denominator)
   * - ``i_m1_ua`` to ``i_l0_ua``, ``load_p_ohm``, ``load_n_ohm``
     - As in ``static``
   * - ``out_1_ua`` to ``out_255_ua``
     - The 35 levels other than code 0, less the level at code 0, over the sum of the loads: the current steered to ``OUTP`` above code 0

PSRR
----

``psrr`` gives the ``VDDA`` source an AC magnitude of 1 and runs one AC point at 1 MHz at code 128 and one at code 255. The deck prints ``psrr_db`` and ``psrr_fs_db``, each -20 log10 |V(OUTP) - V(OUTN)|, and needs no post script.

Results on the schematic
------------------------

``signoff run signoff/dac8.toml`` measured every DC row on the schematic of ``dac8``, since the layout does not exist yet, and met each of them. The figures below are from the run on the version whose netlists carry junction areas, with the default sparse solver, on 8 cores. Against the run before, without junction areas and with ``klu``, the static and INL figures are the same to the digits shown, PSRR is 1.3 dB to 1.5 dB lower at both codes (the drain junctions of the switches couple ``VDDA`` into the outputs), and the greatest carry error fell from 0.011 LSB to 0.0005 LSB at tt. The rows stay on ``signoff/pending`` until they hold on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``static.dnl_peak_lsb`` (at most 0.5)
     - 0.0018
     - 0.0016
     - 0.0022
   * - ``static.inl_peak_lsb``
     - 0.0015
     - 0.0035
     - 0.0019
   * - ``static.ivdda_ma`` (at most 1.3)
     - 1.068
     - 1.068
     - 1.069
   * - ``static.gain_mv``
     - 3.198
     - 3.798
     - 2.691
   * - ``static.load_p_ohm``
     - 400.0
     - 475.1
     - 336.4
   * - ``mc.inl_pass``, mean of 40 (at least 0.95)
     - 1
     - 1
     - 1
   * - ``mc.inl_peak_lsb``, greatest of 40
     - 0.55
     - 0.47
     - 0.63
   * - ``mc.dnl_pass``, mean of 40 (stretch, at least 1.0)
     - 1
     - 1
     - 1
   * - ``mc.dnl_peak_lsb``, greatest of 40
     - 0.33
     - 0.28
     - 0.38
   * - ``mc.msb_sigma_pct``, mean of 40
     - 0.41
     - 0.34
     - 0.47
   * - ``mc.carry_error_lsb``, greatest of 40
     - 0.0005
     - 0.0036
     - 0.0002
   * - ``psrr.psrr_db`` (at least 40)
     - 99.5
     - 96.0
     - 102.0
   * - ``psrr.psrr_fs_db`` (stretch, at least 40)
     - 50.1
     - 46.3
     - 52.6

``inl_model_agreement`` takes the three mismatch samples of ``static`` at tt, which gave 0.00038 LSB to 0.00042 LSB against the 0.1 LSB limit. In those samples ``ivdda_ma`` ranged from 1.063 to 1.080. An MSB spread of 0.41 % is a unit spread of about 1.6 %, since an MSB source averages 16 units, which agrees with the unit sizing.

The fault ``thermometer_swap`` (the patch of ``thermometer_swap_mapping``, rebuilt with ``make netlist benches``) was caught on the schematic at every corner with a ``dnl_peak_lsb`` of 48.0 at code 128. The step from code 79 to 80 is +16 LSB of DNL, and the step from 127 to 128, where the three extra MSB sources turn off again, is the larger one.

Before ``reltol`` was set to 1e-5, one of the three samples at tt gave an ``inl_model_error_lsb`` of 0.058 LSB, all of it at single codes (14, 12 and their mirror images near 243). The same deck with ``reltol`` 1e-4 or 1e-5 gave 0.0004 LSB in the same processor time, so the error was Newton's tolerance and not the circuit.

Checks against hand values and second simulations
-------------------------------------------------

``tests/test_dc_benches.py`` runs the three decks at tt outside sign-off, ``static`` and ``mc`` with the same mismatch seed (11), and compares each kind of figure that sign-off does not simulate again:

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Tolerance
   * - ``ivdda_ma``
     - 255 unit currents and three bias branches of 16 uA, 1.068 mA
     - 2 %
   * - ``load_p_ohm``, ``i_l0_ua``
     - 400 ohm, 4 uA
     - 3 %, 10 %
   * - ``gain_mv``
     - Twice the measured load times the 4 uA unit current
     - 2 %
   * - ``carry_error_lsb``, and the step from 127 to 128
     - The same step and the same prediction from the 256 codes of ``static``
     - 0.001 LSB for the step; 20 % or 0.0002 LSB for the carry error
   * - ``inl_pass``, ``inl_peak_lsb``, ``dnl_peak_lsb``
     - ``padweave.metrics.inl_dnl`` on the 256 levels built from the 35 printed ``out_*_ua`` currents (each code from its upper nibble's output plus the binary outputs)
     - 1e-4
   * - ``psrr_db``, ``psrr_fs_db``
     - A transient with 10 mV of 1 MHz sine on ``VDDA``, the 1 MHz part of the differential output fitted over the second period
     - 1 dB

The same seed gives the same 19 source currents in both decks within 1e-4, which is the precondition of the carry comparison. In the run for this version the transient gave 98.75 dB at code 128 against 99.47 dB from the AC point, and 50.30 dB at code 255 against 50.11 dB.

``tests/test_linearity.py`` and ``tests/test_post_dc.py`` check the arithmetic on synthetic transfers: an MSB source 10 % narrow gives its DNL at code 112, INL and DNL just inside and just past their bounds give ``inl_pass`` and ``dnl_pass`` of 1 and 0, the greatest carry error and the greatest supply current are found in either order, and a missing, empty, garbled or short output file, or a load table that is missing, short or negative, makes the post script exit with status 1 and a message.

Bias start-up
-------------

``bias_startup`` holds the ``bias`` cell and the 19 sources of ``dac8`` (15 ``msb_source``, ``binary_source8``, ``binary_source4``, ``binary_source2`` and one ``unit_source``), so that ``VBP`` and ``VBC`` carry the gate load of the whole array. Each source drains into its own 0 V source at ``VSSA``, which measures its current. ``VDDA`` ramps from 0 V to ``{vdd}`` in 1 us. ``VDDD`` is at ``{vdd}`` from the start and feeds the ``IREF`` sink outside the block, a 1:1 ``nfet_01v8`` mirror (32 um x 4 um) of an ideal 16 uA.

The transient starts from the solution at 0 s, where ``VDDA`` is 0 V, so every node starts off and ``VBC`` rises with ``VDDA`` through its decoupling. The deck first solves the operating point at the full ``VDDA`` and writes the source currents there as the final values. It then runs 16 us of transient with 20 ns output steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``startup_us``
     - Time after the end of the ramp (``VDDA`` at 99.9 % of its final value) from which every one of the 19 source currents stays within 1 % of its value at the operating point. A current still outside that band at the end of the run gives the length of the run after the ramp, 15 us, as a lower bound.
   * - ``startup_settled``
     - 1 when every current is inside the band at the end of the run, else 0
   * - ``iref_ua``
     - Current of the ``IREF`` sink at the operating point
   * - ``i_m1_ua`` to ``i_m15_ua``, ``i_l3_ua`` to ``i_l0_ua``
     - Source currents at the operating point

The row ``bias_startup`` of ``signoff/dac8.toml`` holds ``startup_us`` to at most 10 us at tt, ss and ff, each at -40 C and 27 C. It is the project's own row and is judged on the extracted ``bias``, with the sources from their schematics. ``signoff run`` gave these values on this version:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``startup_us`` at -40 C
     - ``startup_us`` at 27 C
   * - tt
     - 0.07
     - 0.006
   * - ss
     - 0.23
     - 0.0
   * - ff
     - 0.0
     - 0.03

At ss and -40 C an MSB source gives 62.17 uA from a sink current of 15.53 uA, four times the sink as its 16 units against the 4 of the reference make it. The sink falls short of 16 uA because its output sits at ``VBP`` (0.28 V) and its diode at about 0.8 V.

The fault ``bias_copy_cascode`` (``tests/faults/bias_copy_cascode.patch``) gives the copy of ``IREF`` that feeds the ``VBC`` branch a cascode gated by ``VBC``, in the schematic and in the layout. The operating point at the full ``VDDA`` still finds the live state, with every source at its current, which is why the transient does not start from an operating point. ``signoff run`` caught the fault on the row. The table is from the run of the DC benches' version, in which sign-off first ran ngspice without a compatibility mode. Only the ff point at 27 C moved, from 1.25 us to 1.42 us:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``startup_us`` at -40 C
     - ``startup_us`` at 27 C
   * - tt
     - 15 (not started)
     - 8.40
   * - ss
     - 15 (not started)
     - 15 (not started)
   * - ff
     - 15 (not started)
     - 1.42

In the four runs that did not start, every source stayed off for the whole 15 us after the ramp, while the operating point gave 62.0 uA to 63.8 uA per MSB source. At 27 C the faulted bias starts through leakage 8.4 us (tt) and 1.42 us (ff) after the ramp, inside the limit, so those points alone would not catch the fault. The cold points are the ones that the row is for.

``tests/test_post.py`` checks the post script on hand-made waveforms and runs the bench once at ss, 1.62 V, -40 C on the schematic. In that run, ngspice's own measure of the last time that the current of ``M1`` leaves the 1 % band agrees with ``startup_us`` within one output step, the final currents equal those at the end of the transient within 0.1 %, and the MSB over the sink current is 4 within 3 %.
