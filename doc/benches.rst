Testbenches
===========

The testbenches of ``dac8`` are xschem schematics in ``xschem/tb/``. ``make benches`` netlists each one from the ``xschem`` folder, so that the symbols of the cells are found, into ``build/benches/NAME.spice``. Each deck is a plain ngspice deck with a title line, fed from ``{vdd}``, with no models and no corner. ``signoff run`` supplies the models, the supply, the temperature and the extracted cells, and runs the deck at every corner of the rows that use it. Where a figure needs arithmetic, the deck writes its vectors with ``wrdata`` and ``python3 -m padweave.post NAME`` prints the figures from them in the run's folder. A missing, empty, non-numeric or incomplete output file makes the post script exit with status 1 and a message naming the file.

The dynamic benches include the clock, data and ``.tran`` lines that ``python3 -m padweave.benches`` writes, and their post scripts take the sample windows from the same module (``doc/metrics.rst``).

``padweave.spice.bench_deck`` adds the models of one of the project's own conditions to a deck, for the tests that run a bench outside sign-off.

``signoff/dac8.toml`` runs every sign-off simulation in ngspice's ``spe`` mode (``[spice] init``), which keeps only the model bins that each device uses while the netlist is expanded. The project's own decks (``padweave.spice``) run in the default mode, which copies every bin into every device, so pytest's runs of the benches and sign-off's are made in two modes. The two give the same nominal figures, because no device of the project lies on a bin edge where the kit jumps (``doc/bin_edges.rst``), but a seed draws another mismatch sample in each mode. ``doc/ci_budget.rst`` (Model pruning) gives the cause of the slow sweeps that kept sign-off in the default mode before, and the figures of both modes. The kit's hsa mode also prunes the bins, but it solves every point of a DC sweep from a fresh operating point. Without the raised ``gmin``, points of the ``mc`` deck at ff ended in ngspice's transient operating point with wrong levels, in hsa and in the default mode: code 0 drew 1.33 mA from ``VDDA`` in hsa mode, and code 224 drew 1.83 mA in the default mode, against 1.069 mA at every other code.

Static sweep
------------

``static``, ``mc`` and ``psrr`` share one circuit. ``dac8`` is fed from ``VDDA`` and ``VDDD`` at ``{vdd}``, ``CLK`` is held at 0 V so that the latches are transparent, an ideal 16 uA sink draws ``IREF`` and each output has 0.5 pF to ground. The data bits come from the included lines that ``python3 -m padweave.benches NAME`` writes into ``build/stimulus/``. An index source is swept from 0 in steps of 1, a behavioural source maps the index to the code of that step, and one behavioural source per bit gives ``{vdd}`` or 0 V. The lines also set a ``gmin`` of 1e-9 S and a ``reltol`` of 1e-5 for these decks, for the reasons given in the generator.

The decks used ngspice's ``klu`` solver until the netlists gained junction areas. With the areas, ``klu`` accepted sweep points of ``mc`` at ss whose latch nodes lay up to 0.78 V above ``VDDD``: in sample 4 the ``QB`` output of the ``L0`` latch stayed at 0 V after code 1 while its ``Q`` was also at 0 V, so both switches of the 1-unit pair conducted at codes 2, 16, 32 and so on to 128, and the printed ``L1`` current was 10.9 uA instead of 8.1 uA. Four of the 40 samples at ss failed the INL row that way. The same deck with the default sparse solver gives ``L1`` 8.06 uA, and a fresh operating point at code 2 agrees with it. The decks therefore use the default solver; one sample took 17.8 s of processor time either way.

``static`` sweeps all 256 codes. The loads are measured inside the same sweep, at two more points: code 0 is repeated with 1 mA forced into ``OUTP``, and code 255 with 1 mA forced into ``OUTN``, where no source is steered to that output. Each load point continues from the point at the same code without the current, and the chord resistance of each load is taken between the two. The table holds both test currents as two more columns (``v(testoutp)`` and ``v(testoutn)``, 1 V per A). The post script ``python3 -m padweave.post static`` takes the levels from the rows without a test current, and refuses a table in which a test current is not forced at exactly one row, into one output, next to a row at the same code without it. The level of a code is V(OUTP) - V(OUTN). Earlier versions measured the loads with two separate sweeps after the codes, each of which solved its code again from a fresh operating point. Both ways give the same loads and levels (``doc/ci_budget.rst``, section "DC sweep").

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

``mc`` runs the same circuit at 36 codes: 0, 1, 2, 4, 8, every multiple of 16, the code below each multiple, and 255. Sign-off draws its 40 samples at each corner. From the levels at 0, 1, 2, 4, 8 and the multiples of 16 the post script takes the 19 source steps and predicts all 256 levels as their sums.

Each sample is judged on the simulated levels wherever they exist and on the prediction elsewhere, and no value mixes the two (``padweave.linearity.judged_inl_dnl``). A simulated code takes its INL against the line through the simulated levels at codes 0 and 255. A step whose two codes were both simulated (0 to 1, 1 to 2 and the 15 thermometer boundaries) takes the simulated step as its DNL, in LSB of that line. Every other code and step keeps the INL and DNL of the prediction against its own endpoint line. The prediction equals the simulated level at 0, 1, 2, 4, 8 and the multiples of 16 by construction, so the simulated levels change the figures only through the 15 codes below the boundaries and full scale. The pass and peak figures are taken over these two merged curves.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``inl_pass``, ``inl_peak_lsb``
     - 1 when the merged INL stays within 1 LSB at every code, else 0, and its greatest magnitude
   * - ``inl_peak_code``, ``inl_peak_simulated``
     - The code of that greatest INL, and 1 when the code was simulated, 0 when it was predicted
   * - ``dnl_pass``, ``dnl_peak_lsb``
     - 1 when the merged DNL stays within 0.5 LSB at every step, else 0, and its greatest magnitude
   * - ``dnl_peak_code``, ``dnl_peak_simulated``
     - The upper code of the step with that greatest DNL, and 1 when both codes of the step were simulated
   * - ``carry_error_lsb``, ``carry_error_code``
     - Greatest magnitude over the 15 boundaries of the measured step from code 16 k - 1 to 16 k less the predicted step, in LSB of the prediction, and the upper code of that boundary
   * - ``msb_sigma_pct``
     - Standard deviation of the 15 MSB currents over their mean (n - 1 in the denominator)
   * - ``i_m1_ua`` to ``i_l0_ua``, ``load_p_ohm``, ``load_n_ohm``
     - As in ``static``
   * - ``out_1_ua`` to ``out_255_ua``
     - The 35 levels other than code 0, less the level at code 0, over the sum of the loads: the current steered to ``OUTP`` above code 0

``tests/test_linearity.py`` holds a sample whose simulated step from 127 to 128 is 1.6 LSB over an ideal prediction, which fails ``dnl_pass``, and one whose prediction reaches 1.2 LSB of INL at code 12 while every simulated code lies within 0.6 LSB, which fails ``inl_pass``.

Four samples at tt on the schematic (``signoff sim signoff/dac8.toml mc --corner tt --samples 4 -j 2``) gave the same ``inl_peak_lsb`` as the prediction alone, 0.161 LSB to 0.309 LSB, each at a predicted code. The greatest DNL of every sample lay at a thermometer boundary and was simulated, 0.0895 LSB to 0.158 LSB, within 0.0005 LSB of the prediction's figure. Every sample passed both rows either way. The 40-sample figures of the table under "Results on the schematic" were made from the prediction alone; the run of the merged version is given below that table.

PSRR
----

``psrr`` gives the ``VDDA`` source an AC magnitude of 1 and runs one AC point at 1 MHz at code 128 and one at code 255. The deck prints ``psrr_db`` and ``psrr_fs_db``, each ``-20 log10 |V(OUTP) - V(OUTN)|``, and needs no post script.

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

The ``signoff run`` of ``make check`` on the version with the merged pass figures (a fresh clone, ``spe`` mode, after the devices on model bin edges were moved) judged the 40 samples at each corner as follows. Every sample passed both rows. The samples differ from those of the table, which came from the default mode before the move.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``mc.inl_peak_lsb``, greatest of 40
     - 0.358
     - 0.301
     - 0.414
   * - ``mc.dnl_peak_lsb``, greatest of 40
     - 0.327
     - 0.277
     - 0.377
   * - Samples whose INL peak / DNL peak lies at a simulated code / step
     - 6 / 40
     - 6 / 40
     - 6 / 40
   * - ``mc.carry_error_lsb``, greatest of 40
     - 0.00048
     - 0.0035
     - 0.00018

``inl_model_agreement`` takes the three mismatch samples of ``static`` at tt, which gave 0.00038 LSB to 0.00042 LSB against the 0.1 LSB limit. In those samples ``ivdda_ma`` ranged from 1.063 to 1.080. An MSB spread of 0.41 % is a unit spread of about 1.6 %, since an MSB source averages 16 units, which agrees with the unit sizing.

The fault ``thermometer_swap`` (the patch of ``thermometer_swap_mapping``, rebuilt with ``make netlist benches``) was caught on the schematic at every corner with a ``dnl_peak_lsb`` of 48.0 at code 128. The step from code 79 to 80 is +16 LSB of DNL, and the step from 127 to 128, where the three extra MSB sources turn off again, is the larger one.

Before ``reltol`` was set to 1e-5, one of the three samples at tt gave an ``inl_model_error_lsb`` of 0.058 LSB, all of it at single codes (14, 12 and their mirror images near 243). The same deck with ``reltol`` 1e-4 or 1e-5 gave 0.0004 LSB in the same processor time, so the error was Newton's tolerance and not the circuit. On the netlists with junction areas, the three samples at tt (seeds 1 to 3) give 0.00041, 0.00077 and 0.00048 LSB at a ``reltol`` of 1e-3, against 0.00039, 0.00042 and 0.00038 LSB at 1e-5 (``doc/ci_budget.rst``, section "DC sweep").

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
     - ``padweave.metrics.inl_dnl`` on the 256 levels built from the 35 printed ``out_*_ua`` currents (each code from its upper nibble's output plus the binary outputs), with the printed currents themselves at the 36 codes of the bench
     - 1e-4
   * - ``psrr_db``, ``psrr_fs_db``
     - A transient with 10 mV of 1 MHz sine on ``VDDA``, the 1 MHz part of the differential output fitted over the second period
     - 1 dB

The same seed gives the same 19 source currents in both decks within 1e-4, which is the precondition of the carry comparison. In the run for this version the transient gave 98.75 dB at code 128 against 99.47 dB from the AC point, and 50.30 dB at code 255 against 50.11 dB.

``tests/test_linearity.py`` and ``tests/test_post_dc.py`` check the arithmetic on synthetic transfers: an MSB source 10 % narrow gives its DNL at code 112, INL and DNL just inside and just past their bounds give ``inl_pass`` and ``dnl_pass`` of 1 and 0, the greatest carry error and the greatest supply current are found in either order, and a missing, empty, garbled or short output file, a table without its load row or its test-current columns, with two load rows or with a negative load, makes the post script exit with status 1 and a message. A table that ngspice wrote for a ``mc`` sample at tt (seed 1) gives the load resistances and levels of the same sample run with the earlier separate load sweeps.

Transient benches
-----------------

``fft``, ``ripple`` and ``settle`` use the circuit of the DC benches, except that the included lines, written by ``python3 -m padweave.benches fft`` (and ``ripple``, ``settle``) from ``padweave.benches.tran``, bring the PWL sources of ``CLK`` and ``D7`` to ``D0``, so the testbenches have no ``CLK`` source of their own. ``ripple`` also takes its ``VDDD`` source from the included lines. Each bench saves only the vectors that its post script reads and writes them with ``wrdata``.

``fft`` first plays a full-scale step, code 0 from the operating point and then code 255 for one period, then the last 2 codes of the record as a warm-up, so that the first sample of the record follows the last one as in a periodic record, and then the 256 codes of the coherent sine (m = 13, 100 MS/s, 5.078125 MHz). The transient runs one period past the last falling ``CLK`` edge, with the last code held, to 2.62 us, with a maximum step of 0.5 ns, 1 / (20 fs).

The post script ``python3 -m padweave.post fft`` first measures the clock-to-output delay of the full-scale step, ``window_delay_ns``: the time from the falling ``CLK`` edge that passes the step to the crossing of V(``OUTP``) - V(``OUTN``) through the middle of its levels half a period before and one period after that edge (``padweave.post.step_delay``). A delay outside 0 to one clock period is refused. It then averages the differential output over each sample, from the falling edge that starts it to the next, both shifted by that delay (``padweave.benches.tran.record_windows``). The average is the exact integral of the output taken as straight between ngspice's points (``padweave.waveform.window_means``). It writes the 256 averages to ``fft_samples.txt``, removes their mean, and prints ``sfdr_dbc``, ``snr_db``, ``thd_db``, ``sndr_db`` and ``enob_bits`` from ``padweave.metrics``. It also prints the residual figures of ``ripple`` (below) for its own record, as ``residual_spur_dbfs``, ``residual_spur_bin``, ``residual_harmonic_dbfs`` and ``residual_harmonic_bin``, which are the reference without ripple.

``ripple`` is ``fft`` with ``VDDD`` at ``{vdd}`` plus 50 mV of sine at 29 / 256 x 100 MHz (11.328125 MHz), so the ripple falls in bin 29 of the record, with the same windows. Ripple on ``VDDD`` mostly moves the delay of each step, so its error is the tone's slope times the delay change and lands at the ripple frequency plus and minus the tone. The post script fits the 256 averages as gain times code plus offset (``padweave.metrics.residual``) and reads the residual against a full-scale sine of the fitted gain (gain x 127.5). It prints ``spur_dbfs``, the greatest of the ripple bin and its products with the tone up to the second order, bins 29 + 13 j for j from -2 to 2, folded (3, 16, 29, 42 and 55, ``padweave.benches.tran.ripple_bins``), with its bin as ``spur_bin``. The greatest of harmonics 2 to 7 of the residual is printed as its own figure, ``harmonic_dbfs`` with ``harmonic_bin``, because the greatest bin over all the rest would read the DAC's own distortion as ripple. None of the ripple bins is a harmonic of bin 13, and the bench generator refuses a ripple bin whose products fall on DC, the tone or a harmonic. The post script also prints the fitted ``gain_mv`` and ``window_delay_ns``.

``settle`` holds code 0, then 255, then 0, each for two clock periods (20 ns), and runs to 70 ns with a maximum step of 20 ps. It saves and writes only nets on ports of ``dac8`` (``CLK``, ``VDDD``, ``OUTP`` and ``OUTN``) and, for each of the 19 channels, the two switch gates and the common node (``GPM1``, ``GNM1`` and ``CM1`` to ``GPL0``, ``GNL0`` and ``CL0``). The deck saves no device vector. The post script ``python3 -m padweave.post settle`` prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``settling_ns``
     - The larger, over the step up (at 30 ns) and the step down (at 50 ns), of the time from the 50 % point of the falling ``CLK`` edge until V(``OUTP``) - V(``OUTN``) stays within half an LSB of its value at the end of the 20 ns hold. The LSB is the full-scale step over 255. An output that moved by more than half that band over the last 2 ns of a hold, or that moves the wrong way, is refused
   * - ``skew_ps``
     - The larger, over the two steps, of the spread of the 19 delays from the falling ``CLK`` edge to the crossing of each channel's two gate signals (``padweave.switching.skew``)
   * - ``crossing_frac``
     - The highest gate crossing voltage over the 19 channels and both steps, as a share of ``VDDD``
   * - ``common_node_dip_v``
     - The greatest distance of a common node from its value at the clock edge, until 100 ps before the next rising edge
   * - ``gate_delay_ps``
     - The longest delay from the clock edge to a gate crossing

The gate and common-node figures come from ``padweave.sizing.driver.gate_edges``, the function that the channel deck of ``make sizing`` also uses, given the settle bench's clock edges. The channel deck adds its current figures (``current_dip_frac`` and ``current_skew_ps``, ``doc/sizing.rst``) in ``padweave.sizing.driver.channel_edges`` from the terminal currents into its ideal output sources. Inside ``dac8`` a switch current exists only as a device vector, and an extracted netlist renumbers its devices, so one such vector would void the run there. The current figures are therefore taken on the schematic by ``make sizing`` only, and the sign-off bench no longer prints ``conduction_dip_frac`` and ``conduction_skew_ps``.

The internal nets that a sign-off bench may read are held as data in ``padweave.benches.nets``, by their names in the schematic hierarchy of ``dac8`` as seen from its testbench instance ``xdac``. A net below a subcircuit of ``dac8`` is written with its instance path (for example ``xcore.CM1``), so the step that redraws ``dac8`` as an analog core and its digital part changes the names in that one module. Two checks hold the bench to the list:

.. list-table::
   :header-rows: 1

   * - Check
     - Refuses
   * - ``padweave.benches.nets.check_deck``, called by the settle generator before it writes
     - A deck that names a device vector (``@...``), saves or writes a net ``v(xdac.X)`` with X outside the list or anything else but a net on a port of ``dac8``, saves nothing (ngspice would then keep every node), or holds a line of a kind that the check does not read
   * - ``padweave.benches.nets.check_netlist``
     - A list that names a net missing from the ``.subckt dac8`` body of the netlist (``build/netlist/dac8.spice``) or from the subcircuit on the instance path, and a missing or garbled netlist

``tests/test_nets.py`` runs both on the built deck and netlist, on decks and netlists spoiled by one line each, on lists with one net too many, and on a small netlist of ``dac8`` drawn with an analog core (``tests/cases/dac8_core.spice``).

Results of the transient benches on the schematic
-------------------------------------------------

The figures below come from ``signoff sim signoff/dac8.toml fft ripple --corner tt,ss,ff --samples 0 -j 3`` and ``signoff sim signoff/dac8.toml settle --corner tt,ss,ff --samples 0 -j 3`` on the schematic, after the devices on model bin edges were moved (``doc/bin_edges.rst``). ``ripple`` runs at tt only in sign-off, as its row says. The ss and ff figures of ``ripple`` come from the same command and are given for the margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``fft.sfdr_dbc`` (at least 50)
     - 59.12
     - 59.30
     - 59.11
   * - ``fft.snr_db``
     - 49.88
     - 49.97
     - 49.82
   * - ``fft.thd_db``
     - 60.33
     - 60.02
     - 60.62
   * - ``fft.sndr_db``
     - 49.51
     - 49.56
     - 49.47
   * - ``fft.enob_bits`` (stretch, at least 7.0)
     - 7.931
     - 7.941
     - 7.926
   * - ``fft.window_delay_ns``
     - 0.611
     - 0.808
     - 0.502
   * - ``fft.residual_spur_dbfs`` (bin), no ripple
     - -90.7 (55)
     - -90.1 (29)
     - -89.5 (42)
   * - ``fft.residual_harmonic_dbfs`` (bin), no ripple
     - -78.3 (39)
     - -71.4 (39)
     - -82.1 (39)
   * - ``ripple.spur_dbfs`` (bin) (stretch, at most -60)
     - -72.07 (16)
     - -64.91 (16)
     - -65.58 (16)
   * - ``ripple.harmonic_dbfs`` (bin)
     - -79.4 (39)
     - -70.5 (39)
     - -80.8 (39)
   * - ``ripple.gain_mv``
     - 3.1946
     - 3.7908
     - 2.6880
   * - ``settle.settling_ns`` (at most 5)
     - 2.100
     - 2.877
     - 1.674
   * - ``settle.skew_ps`` (stretch, at most 20)
     - 11.06
     - 11.89
     - 10.19
   * - ``settle.crossing_frac`` (stretch, at most 0.15)
     - 0.0030
     - 0.0016
     - 0.0042
   * - ``settle.common_node_dip_v``
     - 0.144
     - 0.126
     - 0.168
   * - ``settle.gate_delay_ps``
     - 422.5
     - 591.3
     - 317.2

``settling_ns``, ``skew_ps`` and ``crossing_frac`` of the deck that reads only the ports and the listed nets equal to every printed digit those of the deck with device vectors after the move, in the same ``spe`` mode (``doc/ci_budget.rst``), so dropping the device vectors changed none of them. The three ``settle`` runs took 90 s of wall time and about 3 minutes of processor time side by side. Before the move, the deck that still saved the conduction currents also printed ``conduction_dip_frac`` (0.76, 0.96 and 0.51 at tt, ss and ff) and ``conduction_skew_ps`` (9.9, 17.9 and 9.2 ps). Its conduction dip was shallowest at ss and deepest at ff, whereas the terminal currents of the channel deck put ss between the two (0.507, 0.300 and -0.040). The two figures are of different currents, and the order over the corners was not traced.

Window delay
~~~~~~~~~~~~

The output of a code moves about 0.6 ns after the falling ``CLK`` edge that passes it. Averages taken from the edge itself held that share of the previous code, about 7 % at tt, which is a filter of 0.93 plus 0.07 times the previous sample that the DAC output does not have. It lowers the quantisation noise near half the sample rate, where most of it lies, so those figures read above the ideal ceiling of the quantised codes. The windows now start at the edge plus the delay measured in the same run. The first row below is from the last runs with the windows at the edges, on the schematic after the move in ``spe`` mode (``doc/ci_budget.rst``), and the second from the runs of the table above.

.. list-table::
   :header-rows: 1

   * - SFDR (dBc) / ENOB (bit)
     - tt
     - ss
     - ff
   * - Windows from the falling edge
     - 59.61 / 8.000
     - 60.17 / 8.04
     - 59.55 / 7.98
   * - Windows shifted by ``window_delay_ns``
     - 59.12 / 7.931
     - 59.30 / 7.941
     - 59.11 / 7.926
   * - Ideal quantised codes (``tests/test_post_tran.py::test_ideal_record_gives_the_8_bit_ceiling``)
     - 58.88 / 7.905
     - 58.88 / 7.905
     - 58.88 / 7.905

The shifted figures still read above the ceiling, as expected. A linear model of the output, 0.44 ns of delay and a 0.27 ns pole, crosses the middle of a step 0.63 ns after the edge, and a window from there still holds 1.35 % of the previous code and 0.52 % of the next (``test_delay_and_one_pole_leave_a_stated_share_of_the_neighbours``). That model predicts about 59.2 dBc and 7.94 bits at tt, close to the 59.12 dBc and 7.931 bits measured. A figure at or below the ceiling would therefore not prove the fix. What the tests show is that the shifted averages of a record with a pure delay and a known glitch area hold their own code and their own glitch, and that the unshifted ones do not (``test_shifted_windows_hold_their_own_code_and_glitch``).

Ripple sidebands
~~~~~~~~~~~~~~~~

With the spur read over bins 3, 16, 29, 42 and 55, the ripple spur at tt is -72.07 dBFS in bin 16, 12 dB inside its row, where bin 29 alone had read -94.3 dBFS. At ss it is -64.91 dBFS, 5 dB inside the limit. The ``fft`` residual in the same bins, without ripple, lies at -89.5 dBFS to -90.7 dBFS at the three corners. The greatest harmonic residual is in bin 39, the third harmonic, and is of the same size with ripple and without (-78.3 and -79.4 dBFS at tt).

``python3 -m padweave.sideband --corner CORNER`` gives the hand estimate. It runs the ``fft`` testbench with ``VDDD`` 50 mV low and 50 mV high and only a full-scale step up and back down, at a maximum step of 20 ps, and measures both delays with ``padweave.post.step_delay``. The delay modulation is half the change of the mean delay. Each step of a full-scale tone then moves by that modulation times sin(2 pi f_ripple t), so the error is the tone's slope times the modulation, 2 pi f A x, shared by the two sidebands. Against a full-scale sine each sideband lies at 20 log10(pi f x), with f the tone frequency of 5.078125 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Delay at ``VDDD`` - 50 mV, rising / falling (ps)
     - 637.70 / 640.44
     - 840.70 / 841.84
     - 501.27 / 502.24
   * - Delay at ``VDDD`` + 50 mV, rising / falling (ps)
     - 597.45 / 597.80
     - 773.35 / 774.62
     - 480.54 / 481.90
   * - Delay modulation (ps)
     - 20.72
     - 33.64
     - 10.27
   * - Sideband estimate (dBFS)
     - -69.61
     - -65.41
     - -75.71
   * - ``ripple.spur_dbfs`` (dBFS)
     - -72.07
     - -64.91
     - -65.58

The estimate lies 2.5 dB above the bench at tt and 0.5 dB below it at ss, within a factor of 2 in amplitude. At ff the bench reads 10 dB, a factor of 3.2, above the estimate. Two further runs account for most of that gap:

* Steps of the binary channels alone move more with ``VDDD`` at ff than the full-scale step. ``python3 -m padweave.sideband --corner ff --code 15`` gives 16.18 ps of modulation and -71.76 dBFS, against 10.27 ps for the full-scale step. At tt and ss the two steps agree within 4 % (19.92 ps and 34.02 ps with ``--code 15``).
* The bench's maximum step of 0.5 ns, 1 / (20 fs), inflates the sideband at ff. A copy of the ff ``ripple`` deck of the run above with ``.tran 5e-11 2.62e-06 0 5e-11``, run once by ngspice with the same ``.spiceinit`` and not kept, reads -71.14 dBFS in bin 16, 5.6 dB below the bench, and the same copy of ``fft`` reads -94.6 dBFS in the ripple bins and 59.09 dBc (59.11 dBc at 0.5 ns). At tt the same pair of copies reads -72.69 dBFS against -72.07 dBFS, and 59.12 dBc against 59.12 dBc.

A least-squares fit of the ripple's share of the record (the ``ripple`` residual less the ``fft`` residual) to the code step of each sample times the sine and cosine of the ripple phase gives the delay modulation that the record itself holds: 13.4 ps at tt and 16.5 ps at ff with the 50 ps step, 13.2 ps and 32.4 ps with the bench's 0.5 ns step. That fit was made once with numpy on the samples files of these runs and is not a command of the project. At ff the record follows the binary channels' modulation, and at tt it holds about two thirds of what a static shift of ``VDDD`` gives for either step; why was not traced. With the 0.5 ns step the bench reads the ripple spur at least as high as the 50 ps step at tt and ff, on the safe side of its row.

Checks of the transient figures
-------------------------------

The comparisons of ``settling_ns``, ``skew_ps``, ``crossing_frac``, ``common_node_dip_v`` and ``gate_delay_ps`` below, and the ``make sizing`` figures they are compared with, were taken before the devices on model bin edges were moved 5 nm into a bin (``doc/bin_edges.rst``), and were not made again. After the moves, ``make sizing`` gives 10.7, 10.1 and 12.1 ps of channel skew, 9.3 ps predicted, and 419.6 ps for 16 units at tt.

``tests/test_tran_benches.py`` and ``tests/test_post_tran.py`` check the generator, the averaging, the settling time and the three post scripts on hand-made waveforms, without ngspice. A missing, empty, garbled, too short or headless output file, and a settle file without one channel's gate or common node, make each post script exit with status 1 and a message that names the file.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Result
   * - ``sfdr_dbc``, ``enob_bits``
     - The ideal ceiling of the record, from a staircase of the 256 codes that steps at each falling ``CLK`` edge (``test_ideal_record_gives_the_8_bit_ceiling``)
     - 58.9 dBc and 7.90 bits, within 0.05 dB and 0.005 bit
   * - ``window_delay_ns`` and the five ``fft`` figures
     - Staircases that step 0.07, 0.5 and 0.98 of a period after each edge (``test_windows_follow_a_pure_delay``); a step 0.99 of a period late passes and one 1.01 late, one before the edge, a record without the full-scale step and a transient that ends at the last edge are refused
     - the delay to 1 fs, and the ideal ceiling within 0.001 dB
   * - Windows shifted by the delay
     - A pure delay of 0.3 of a period and a pulse of known area after each step (``test_shifted_windows_hold_their_own_code_and_glitch``); windows from the edge on a step 0.2 of a period late, against 0.8 of each code plus 0.2 of the code before, built by hand (``test_unshifted_windows_mix_neighbouring_codes_by_hand``)
     - each shifted average equals its own code plus its own pulse within 2e-7 V, and the unshifted ones miss by more than 2e-5 V; the unshifted mix within 1e-9 V
   * - Windows after a delay and one pole
     - 0.44 ns of delay and a 0.27 ns pole, by hand: the delay 0.44 + 0.27 ln 2 ns, and a least-squares fit of each average to the previous, own and next code (``test_delay_and_one_pole_leave_a_stated_share_of_the_neighbours``)
     - the delay within 2 ps, and 1.35 % and 0.52 % of the previous and next code within 0.1 % of the code (7.1 % of the previous code from the edge)
   * - ``sfdr_dbc``
     - ``scipy.signal.periodogram`` on ``fft_samples.txt``, which the post script wrote
     - within 0.001 dB. On the tt run of the table above, the metric library and ``scipy.signal.periodogram`` on that run's ``fft_samples.txt`` both gave 59.1160 dBc, and the library gave 7.9311 bits, as printed
   * - ``spur_dbfs``, ``harmonic_dbfs``
     - A -70 dBFS tone in bin 29 added to the staircase; the average over one period scales a tone by sin(pi f / fs) / (pi f / fs), -0.18 dB in bin 29. Tones of -68 and -72 dBFS in bins 16 and 42, and in 3 and 55, in both orders; a third harmonic at -57 dBc with no ripple; two harmonics in either order
     - -70.18 dBFS within 0.1 dB. The greater sideband with its bin in either order. The same tone in bin 31 leaves the ripple bins below -100 dBFS, and the third harmonic reads in ``harmonic_dbfs`` (bin 39), never in ``spur_dbfs``
   * - ``spur_dbfs`` on the schematic
     - The hand estimate of the sidebands from the delay modulation (``python3 -m padweave.sideband``, above)
     - within 2.5 dB at tt and ss; 10 dB above it at ff
   * - ``settling_ns``
     - One pole after a delay, by hand: delay + tau ln 510 (``test_settling_of_one_pole_by_hand``, ``test_settle_figures_by_hand``), with the slower of two steps taken in either order
     - within 0.1 % and 5 ps
   * - ``settling_ns`` at tt
     - ``python3 -m padweave.pole --corner tt --delay 428e-12``: an AC run of the static bench with a unit current into ``OUTP`` gives 400.0 ohm with a -3 dB point at 671 MHz at code 0 (tau 0.237 ns, 593 fF on ``OUTP``) and 555 MHz at code 255 (tau 0.287 ns, 717 fF). One pole of the slower tau after the 428 ps gate delay settles to half an LSB in 2.22 ns
     - 2.11 ns measured, 5 % below the estimate. A fit to the tail of the measured step gives 0.274 ns, between the two time constants, because ``OUTP`` and ``OUTN`` settle with their own
   * - ``skew_ps``
     - The predicted skew of ``make sizing`` (10.3 ps at tt) and the skew of its channel transients (11.7, 13.7 and 12.4 ps at tt, ss and ff)
     - 11.1, 12.5 and 8.5 ps, within 30 % of the channel deck at each corner. At ff the skew inside ``dac8`` is 3.9 ps below the channel deck's, and the cause was not traced. After the move the gap at ff is 1.9 ps (10.2 ps inside ``dac8`` against 12.1 ps), and it lies in the smallest channel: from the ff run above, L0 crosses 3.2 ps to 3.7 ps later inside ``dac8`` than the 1-unit channel deck, and the 16-unit channels 0.9 ps to 1.3 ps later. Why L0 is later inside ``dac8`` was not traced
   * - ``crossing_frac``, ``common_node_dip_v``, ``gate_delay_ps``
     - The channel deck of ``make sizing`` (0.41 % of ``VDDD`` at most; 0.206, 0.182 and 0.228 V; 428.4 ps for 16 units at tt) and the hand cases of ``tests/test_post_tran.py``, with the worst channel found in either order
     - 0.42 % at most, 0.128 to 0.170 V, 428.1 ps. The dip inside ``dac8`` is 20 % to 30 % smaller. The channel deck feeds its common node from an ideal current source, while in ``dac8`` the node also holds the drain capacitance of the cascode devices, the likely reason; no run has separated the two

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
