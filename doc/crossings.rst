Crossings on the schematic
==========================

The locked corners of ``dac8`` pair the slow process with the low supply and heat, and the fast process with the high supply and cold, with resistors and capacitors moving the same way as the transistors. Four crossings that these corners leave out were run once on the schematic of ``dac8``, outside CI:

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Crosses
   * - ``slow_cold``
     - ss
     - 1.62 V
     - -40 C
     - high, as the locked ss corner
     - slow and cold
   * - ``fast_hot``
     - ff
     - 1.62 V
     - 125 C
     - low, as the locked ff corner
     - fast and hot at the low supply
   * - ``slow_rc_low``
     - ss
     - 1.62 V
     - 125 C
     - low
     - passives against transistors, at the supply and temperature of the locked ss corner
   * - ``fast_rc_high``
     - ff
     - 1.98 V
     - -40 C
     - high
     - passives against transistors, at the supply and temperature of the locked ff corner

The corners are defined in ``char/crossings.toml``, which includes ``signoff/dac8.toml`` and adds the four ``[[corner]]`` entries, so the benches keep their one definition in the sign-off configuration. ``signoff validate char/crossings.toml`` accepts the nested include. The locked limits file and the corners of ``signoff/dac8.toml`` are unchanged, and the file is meant for ``signoff sim`` with ``--corner`` only. CI runs ``signoff run`` on ``signoff/dac8.toml`` alone. ``padweave.crossings.corners`` reads the same entries for the project's own decks.

Runs
----

The runs were made on the design of commit ``1f11dea``, three ngspice processes at a time::

   signoff sim char/crossings.toml static psrr settle --corner slow_cold,fast_hot,slow_rc_low,fast_rc_high --samples 0 -j 3 --out /tmp/cross24/crossings
   signoff sim signoff/dac8.toml static psrr settle --corner tt,ss,ff --samples 0 -j 3 --out /tmp/cross24/locked
   signoff sim char/crossings.toml bias_startup --corner slow_cold --schematic --samples 0 -j 2 --out /tmp/cross24/startup

The first took 547 s of processor time (200 s on the clock), the second 360 s (128 s) and the third 9.5 s. ``dac8`` has no layout, so its benches ran on its schematic. ``bias`` has one, so ``--schematic`` was given for ``bias_startup``. The tables give every figure that the benches printed, with the locked corners beside the crossings.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row and figure
     - Limit
     - Worst of tt, ss, ff
     - Worst of the crossings
   * - ``dnl``, ``static.dnl_peak_lsb``
     - at most 0.5 LSB
     - 0.00217 (ff)
     - 0.00217 (``fast_rc_high``)
   * - ``psrr``, ``psrr.psrr_db``
     - at least 40 dB
     - 96.03 dB (ss)
     - 92.74 dB (``slow_cold``)
   * - ``settling``, ``settle.settling_ns``
     - at most 5 ns
     - 2.88 ns (ss)
     - 2.40 ns (``slow_cold``)
   * - ``supply_current``, ``static.ivdda_ma``
     - at most 1.3 mA
     - 1.0688 mA (ff)
     - 1.0688 mA (``fast_rc_high``)
   * - ``bias_startup``, ``bias_startup.startup_us``
     - at most 10 us
     - 0.21 us (ss, -40 C, the same point, with tt and ff not run here)
     - 0.21 us (``slow_cold``, -40 C)
   * - ``switch_skew`` (stretch), ``settle.skew_ps``
     - at most 20 ps
     - 11.9 ps (ss)
     - **23.9 ps** (``fast_hot``), missed
   * - ``switch_crossing`` (stretch), ``settle.crossing_frac``
     - at most 0.15
     - 0.0042 (ff)
     - 0.0043 (``fast_rc_high``)
   * - ``psrr_full_scale`` (stretch), ``psrr.psrr_fs_db``
     - at least 40 dB
     - 46.34 dB (ss)
     - 43.88 dB (``slow_cold``)

Every binding row that these benches feed holds at the four crossings. The ``inl_model_agreement`` row is judged on three mismatch samples, which ``--samples 0`` leaves out. Its nominal figure, ``inl_model_error_lsb``, is at most 0.0023 LSB at the crossings. ``mc``, ``fft`` and ``ripple`` were not run at the crossings.

Static sweep
------------

.. csv-table::
   :header: Figure, tt, ss, ff, slow_cold, fast_hot, slow_rc_low, fast_rc_high

   ``gain_mv``, 3.19841, 3.79794, 2.69062, 3.51167, 2.9038, 2.85796, 3.57437
   ``offset_mv``, 0, 0, 0, 0, 0, 0, 0
   ``ivdda_ma``, 1.06823, 1.0678, 1.06882, 1.06592, 1.06846, 1.06782, 1.06881
   ``dnl_peak_lsb``, 0.00182979, 0.001551, 0.00217029, 0.00134061, 0.00188945, 0.00153186, 0.00216584
   ``dnl_peak_code``, 240, 16, 16, 240, 240, 16, 240
   ``inl_peak_lsb``, 0.00146198, 0.00354072, 0.00194172, 0.00101904, 0.00303586, 0.00111111, 0.00173121
   ``inl_peak_code``, 240, 48, 15, 7, 64, 64, 15
   ``inl_model_error_lsb``, 0.000398591, 0.00296573, 0.000149144, 0.000424371, 0.00229652, 0.000698924, 0.000467023
   ``load_p_ohm``, 399.96, 475.056, 336.354, 440.018, 362.998, 357.449, 446.845
   ``load_n_ohm``, 399.96, 475.056, 336.354, 440.018, 362.998, 357.449, 446.845
   ``i_m1_ua``, 63.973, 63.9495, 63.994, 63.8445, 63.9898, 63.9613, 63.9912
   ``i_m2_ua``, 63.9735, 63.9533, 63.9941, 63.845, 63.9922, 63.9622, 63.9918
   ``i_m3_ua``, 63.9739, 63.9561, 63.9943, 63.8454, 63.9942, 63.9628, 63.9922
   ``i_m4_ua``, 63.9741, 63.9581, 63.9944, 63.8457, 63.9958, 63.9632, 63.9925
   ``i_m5_ua``, 63.9743, 63.9594, 63.9944, 63.8459, 63.9971, 63.9636, 63.9927
   ``i_m6_ua``, 63.9744, 63.9603, 63.9945, 63.8461, 63.998, 63.9638, 63.9929
   ``i_m7_ua``, 63.9745, 63.9608, 63.9945, 63.8462, 63.9986, 63.964, 63.993
   ``i_m8_ua``, 63.9746, 63.9611, 63.9946, 63.8463, 63.9989, 63.964, 63.993
   ``i_m9_ua``, 63.9746, 63.9611, 63.9946, 63.8463, 63.9989, 63.964, 63.993
   ``i_m10_ua``, 63.9745, 63.9608, 63.9945, 63.8462, 63.9986, 63.964, 63.993
   ``i_m11_ua``, 63.9744, 63.9603, 63.9945, 63.8461, 63.998, 63.9638, 63.9929
   ``i_m12_ua``, 63.9743, 63.9594, 63.9944, 63.8459, 63.997, 63.9636, 63.9927
   ``i_m13_ua``, 63.9741, 63.958, 63.9944, 63.8457, 63.9957, 63.9632, 63.9925
   ``i_m14_ua``, 63.9738, 63.956, 63.9943, 63.8454, 63.9941, 63.9628, 63.9922
   ``i_m15_ua``, 63.9735, 63.9532, 63.9941, 63.845, 63.9921, 63.9621, 63.9918
   ``i_l3_ua``, 31.9875, 31.975, 31.9983, 31.9227, 31.9957, 31.9814, 31.9968
   ``i_l2_ua``, 15.9951, 15.9885, 16.0006, 15.9626, 15.999, 15.9918, 15.9999
   ``i_l1_ua``, 7.99874, 7.99518, 8.00176, 7.98225, 8.00067, 7.99693, 8.00135
   ``i_l0_ua``, 4.00047, 3.99843, 4.00226, 3.9918, 4.00149, 3.99931, 4.00205
   ``mapping_error_units``, 0.0104431, 0.0110459, 0.0111554, 0.0104327, 0.0109257, 0.00974505, 0.0115178
   ``mapping_worst_code``, 240, 224, 15, 31, 224, 15, 15

The loads follow the resistor corner, so the gain is highest with high resistors and lowest with low ones. The source currents lie within 0.25 % of 64 uA and 4 uA at every condition, the lowest at ``slow_cold``.

Source and cascode margins
~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m padweave.crossings headroom tt ss ff slow_cold fast_hot slow_rc_low fast_rc_high --runs /tmp/cross24/runs`` runs the headroom deck of ``make sizing`` (``padweave.sizing.headroom``, ``doc/sizing.rst``) at each condition, with the resistor corner of the condition in the loads (3.3 s of ngspice time):

.. csv-table::
   :header: Condition, Switch node (V), Source margin (V), Cascode margin (V), Full scale (V)

   tt, 0.719, +0.169, +0.505, 0.408
   ss, 0.699, +0.160, +0.261, 0.485
   ff, 0.715, +0.182, +0.743, 0.343
   slow_cold, 0.863, +0.106, +0.307, 0.449
   fast_hot, 0.545, +0.220, +0.349, 0.370
   slow_rc_low, 0.674, +0.161, +0.285, 0.365
   fast_rc_high, 0.727, +0.182, +0.731, 0.456

Every source and cascode stays in saturation at full scale. The least margin is the source at ``slow_cold``, +0.106 V.

PSRR
----

Both figures are taken with an ideal 16 uA sink on ``IREF``, as in every DC bench.

.. csv-table::
   :header: Figure, tt, ss, ff, slow_cold, fast_hot, slow_rc_low, fast_rc_high

   ``psrr_db``, 99.4894, 96.0343, 102.016, 92.7421, 101.25, 98.6197, 99.4995
   ``psrr_fs_db``, 50.1243, 46.341, 52.6142, 43.8794, 51.2278, 49.2724, 50.0602

Both figures are lowest at ``slow_cold``, 3.3 dB and 2.5 dB below ss.

Settle
------

.. csv-table::
   :header: Figure, tt, ss, ff, slow_cold, fast_hot, slow_rc_low, fast_rc_high

   ``settling_ns``, 2.09998, 2.87691, 1.67353, 2.40198, 2.38433, 2.19727, 2.12894
   ``skew_ps``, 11.0643, 11.8945, 10.193, 9.40071, **23.8514**, 11.9467, 10.3582
   ``crossing_frac``, 0.00296556, 0.00155306, 0.00424312, 0.00230618, 0.00398843, 0.00167435, 0.00426784
   ``common_node_dip_v``, 0.143727, 0.126345, 0.168294, 0.14861, 0.135588, 0.133715, 0.156016
   ``conduction_dip_frac``, 0.77215, 0.957673, 0.524418, 0.647642, 0.93773, 0.824011, 0.765367
   ``conduction_skew_ps``, 9.5698, 19.262, 9.1284, 12.0924, 19.7521, 13.9776, 9.46065
   ``gate_delay_ps``, 422.503, 591.301, 317.155, 595.926, 444.221, 589.949, 317.515

The settling time stays below that of ss at every crossing, the longest being 2.40 ns at ``slow_cold``. The two ``conduction`` rows come from the deck of that commit, which still saved the switches' device currents; the ``settle`` deck of sign-off no longer prints them (``doc/benches.rst``), and the other figures of the deck without device vectors are the same at tt, ss and ff.

Bias start-up
-------------

The row runs ``bias_startup`` at -40 C and 27 C at each corner, so at ``slow_cold`` it runs the same two points as at the locked ss corner. The decks of ``signoff sim signoff/dac8.toml bias_startup --corner ss --schematic --samples 0 -j 2 --out /tmp/cross24/startup_ss`` are the same as those of the third run above apart from their comment lines, and print the same figures. Without ``--schematic`` (``--out /tmp/cross24/startup_extracted``) the extracted ``bias`` was used.

.. csv-table::
   :header: Figure, "-40 C", "27 C", "-40 C, extracted bias", "27 C, extracted bias"

   ``startup_us``, 0.21, 0, 0.23, 0
   ``startup_settled``, 1, 1, 1, 1
   ``iref_ua``, 15.53, 15.711, 15.5304, 15.7114
   ``i_m1_ua`` to ``i_m15_ua`` (each), 62.1684, 62.8959, 62.0068, 62.7518
   ``i_l3_ua``, 31.0842, 31.4479, 31.0034, 31.3759
   ``i_l2_ua``, 15.5421, 15.724, 15.5017, 15.688
   ``i_l1_ua``, 7.77105, 7.86198, 7.75085, 7.84398
   ``i_l0_ua``, 3.88553, 3.93099, 3.87543, 3.92199

Switch skew at fast and hot with a low supply
---------------------------------------------

Before the resize of the drivers, the skew at ``fast_hot`` was a listed miss. The ``switch_skew`` stretch row read 23.85 ps there against its limit of 20 ps, because the 1-unit channel ``L0`` switched early. The row holds at the locked corners and at the other three crossings.

``python3 -m padweave.crossings delays FOLDER`` prints the delay from each falling clock edge to the crossing of the two gates of every channel from the table that a ``settle`` run leaves in its folder (``/tmp/cross24/crossings/spec/settle/fast_hot`` and so on). It takes the edges from ``padweave.post.channel_edges``, the function behind ``skew_ps``, and prints the same skew. First the 0 to 255 step, then the 255 to 0 step, in ps:

.. csv-table::
   :header: Channel, tt, ss, ff, slow_cold, fast_hot, slow_rc_low, fast_rc_high

   M1 to M15, 421.3 / 422.5, 588.7 / 591.3, 316.4 / 317.2, 586.1 / 592.1, 443.0 / 444.2, 587.5 / 589.9, 316.7 / 317.5
   L3, 417.3 / 416.9, 581.8 / 585.1, 315.3 / 314.0, 586.6 / 589.7, 439.0 / 440.5, 580.5 / 583.8, 315.6 / 314.3
   L2, 415.1 / 414.6, 579.8 / 583.0, 313.9 / 312.9, 586.7 / 589.4, 436.5 / 438.1, 578.5 / 581.6, 314.2 / 313.2
   L1, 414.0 / 413.7, 576.8 / 579.8, 312.0 / 311.4, 586.6 / 590.5, 433.4 / 435.2, 575.5 / 578.4, 312.3 / 311.7
   L0, 411.0 / 411.4, 583.7 / 586.1, 307.1 / 307.0, 595.5 / 595.9, 419.2 / 420.4, 582.5 / 584.9, 307.2 / 307.2
   ``skew_ps``, 11.1, 11.9, 10.2, 9.4, 23.9, 11.9, 10.4

The fifteen MSB channels agree within 0.001 ps. At ``fast_hot`` every LSB channel is early, and ``L0`` is 14.2 ps and 14.8 ps earlier than ``L1``.

``python3 -m padweave.crossings channel CONDITION --runs /tmp/cross24/runs`` runs the channel deck of ``make sizing`` (``char/channel.spice``: latch, driver and switch pair with an ideal source) at one condition for each channel size, and splits each gate crossing delay into the latch delay (falling clock to the middle of the latch outputs, read from the same run) and the rest, which is the driver. The delays are means of the two output changes. ``python3 -m padweave.crossings pfet --runs /tmp/cross24/runs`` solves the final pfet of the drivers (L = 0.495 um, gate at 0 V, drain at 0 V) at the width of the 1-unit driver, 0.42 um, and of the 16-unit driver, 6.72 um, and prints the current per width of the narrow device over that of the wide one:

.. csv-table::
   :header: Condition, Skew (ps), Slowest and fastest channel (units), Latch part (ps), Driver part (ps), Narrow over wide pfet

   tt, 10.7, 16 and 1, +6.3, +4.4, 1.263
   ss, 10.1, 16 and 2, +7.4, +2.7, 1.203
   ff, 12.1, 16 and 1, +5.2, +6.8, 1.286
   slow_cold, 5.2, 16 and 2, +6.1, -0.9, 1.237
   fast_hot, **25.8**, 16 and 1, +6.9, +18.9, 1.434

The channel deck has no resistor or capacitor, so ``slow_rc_low`` and ``fast_rc_high`` give the figures of ss and ff. Each condition took about 8 s of ngspice time for its five runs, and the pfet command about 1 s of processor time with its seven runs. At ``fast_hot`` the channel deck gives 443.4 ps for 16 units and 417.6 ps for 1 unit.

The latch part, 5 ps to 7 ps at every condition, comes from the latch, which is the same cell in every channel, carrying the larger input of the 16-unit driver. The driver part grows from 4.4 ps at tt to 18.9 ps at ``fast_hot``, and makes the miss. The edge of the gate that turns its switch off comes from the final pfet, one 0.42 um device in the 1-unit driver. At ``fast_hot`` that narrow device gives 1.43 times the current per width of the 6.72 um device, against 1.20 to 1.29 at the other conditions (1.41 against 1.18 to 1.27 with the drain at half the supply), so the 1-unit driver pulls its gate up early there. No run changed that device alone, and the 0.42 um nfet of the 1-unit pre-driver was not compared with a wide one. Why ``settle`` reads about 2 ps less skew than the channel deck was not traced.

Row 22 of the design review gives 31.8 ps and gate delays of 458.9 ps for the MSB channels and 427.1 ps for ``L0`` from an earlier probe, with the final pfet at L = 0.5 um. That pfet is 0.495 um long since commit ``9004d63`` (``doc/bin_edges.rst``). The runs here give 23.9 ps, and the difference from the probe was not traced.

``tests/test_crossings.py::test_channel_skew_at_fast_and_hot_with_a_low_supply`` runs the channel deck for 16 units and 1 unit at ``fast_hot`` and asserts a skew of at most 20 ps. It is marked ``live`` and ``xfail(strict=True)``, so the test suite fails once the skew passes and the mark must come off. It takes about 6 s of processor time with its two ngspice runs. The drivers are not resized here. When issue 18 resizes them, the skew must also hold at this crossing, and building the final stages of the small channels from devices of the finger width of the large channels is the first thing to try.

After the resize of the drivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures above are those of the drivers before rows 14 and 15 of ``doc/design_review.rst``. Since then every channel has a pre-driver of one size and a final inverter per unit of load with the planned gate wire (``doc/sizing.rst``), and the final pfet of the 1-unit driver is 1.47 um wide against 7.77 um in the 16-unit one. The same two commands, run again on the commit of that resize with ``--runs /tmp/crossruns``, give the following.

.. csv-table::
   :header: Condition, Skew (ps), Latch part (ps), Driver part (ps), Narrow over wide pfet

   tt, 1.8, +0.0, +1.7, 1.045
   ss, 2.5, +0.0, +2.4, 1.036
   ff, 1.2, -0.0, +1.2, 1.062
   slow_cold, 2.2, -0.0, +2.1, 1.059
   fast_hot, 3.7, +0.0, +3.6, 1.081

The latch part is gone, because every latch drives the same load, and the narrow and wide final pfets now differ by 4 % to 8 % in current per width. ``tests/test_crossings.py::test_channel_skew_at_fast_and_hot_with_a_low_supply`` passes and is no longer a listed miss. The channel deck carries 4.5 fF of planned wire on each gate. The ``settle`` runs at the crossings were not made again: the table of ``settle`` figures above, with 23.85 ps at ``fast_hot``, is that of the drivers before the resize, and the schematic of ``dac8`` has no gate wire.

Digital supply current at fast and hot
--------------------------------------

No bench prints the current from ``VDDD``, and no row limits it. ``python3 -m padweave.crossings vddd CONDITION [--code N] [--gmin G] --runs /tmp/cross24/runs2`` solves one operating point of ``dac8`` with the inputs of the static sweep (``CLK`` low, the data bits of code N, an ideal 16 uA sink on ``IREF``) and feeds ``VDDD`` to every instance of ``dac8``, of ``decoder``, of ``latch`` and of ``driver`` through a zero-volt source of its own, in a copy of the netlist. It prints the total, each block, and each device or cell summed over the instances of its block. The sum of the blocks equals the total at every condition. Each run took 27 s to 47 s of ngspice time. Currents in uA, at code 0:

.. csv-table::
   :header: Condition, Total, Latches (19), Drivers (19), Decoder, "Total, gmin 1e-9 S"

   tt, 0.1487, 0.125, 0.02346, 0.00019, 1.079
   ss, 2.114, 1.77, 0.343, 0.00055, 2.952
   ff, 0.05191, 0.04332, 0.008272, 0.00031, 1.076
   slow_cold, 0.0009287, 0.000655, 0.000135, 0.000139,
   fast_hot, **111.5**, 93.64, 17.89, 0.0213, 112.4
   slow_rc_low, 2.114, 1.77, 0.343, 0.00055,
   fast_rc_high, 0.05191, 0.04332, 0.008272, 0.00031,

The drivers' column is the sum of the five sizes that the command prints. At code 255 ``fast_hot`` gives the same 111.5 uA, with the two halves of every latch and driver exchanged.

The current at ``fast_hot`` is the subthreshold leakage of the ``pfet_01v8`` devices of the latch and the driver that are off. They are 0.15 um long. At code 0 these are, summed over the 19 instances:

.. list-table::
   :header-rows: 1

   * - Device
     - Width
     - Off because
     - Current
     - Per um of width
   * - Latch ``XM17``, pull-up of output ``Q``
     - 48 um
     - ``Q`` is low
     - 73.1 uA
     - 80 nA
   * - Driver ``XM1``, pre-driver pull-up on ``QB``
     - 0.84 um per unit, 214 um in all
     - ``QB`` is high
     - 17.85 uA
     - 83 nA
   * - Latch ``XM27``, pull-up of ``PB``
     - 8 um
     - ``OB`` is high
     - 13.06 uA
     - 86 nA
   * - Latch ``XM9`` and ``XM5``, pull-ups of ``OA`` and ``DD``
     - 2 um each
     - their inputs are high
     - 3.61 uA each
     - 95 nA

The nfets, 0.175 um long, leak about a thousand times less per width: the 24 um nfet under ``QB``, off at code 0, passes 0.028 uA in all 19 latches (0.06 nA per um), read as the current of ``XM29`` above it. The final pfets of the drivers, 0.495 um long, draw 0.032 uA in all. The kit's standard cells of the decoder (``sky130_fd_sc_hd__a21o_1`` and ``sky130_fd_sc_hd__conb_1``), whose pull-ups are ``pfet_01v8_hvt`` devices in the kit's cell netlists, draw 0.02 uA, so the current is not leakage of the kit's cells. The same devices draw 2.1 uA at ss, 125 C, and 0.05 uA at ff, -40 C.

With ``--gmin 1e-9``, the ``gmin`` of the static benches, the same operating points give about 1 uA more at every condition: 1.08 uA at tt and ff, 2.95 uA at ss and 112.4 uA at ``fast_hot``. The 0.8 uA to 3 uA that the earlier probe gave at the other conditions are of the size of these figures, so they are most likely the current through ngspice's ``gmin`` conductances rather than a current of the devices. The probe's options are not recorded.

Not run
-------

The crossings were not run on the extracted netlist of ``dac8``, which does not exist yet, and they follow its extraction (``signoff/pending``, ``padweave:study:crossings``). ``mc``, ``fft`` and ``ripple`` were not run at the crossings, and neither were mismatch samples.
