Design review
=============

The plan of ``dac8`` was read once by three reviewers before any design work, each looking for one kind of failure: ordinary operation; limits, errors and mode changes; budgets. Each finding below was shown by a single-stack ngspice run on the kit's models or by a numpy script, and the plan was corrected for every one of them. The last column names the test or run that now covers the row. Where the part is not built yet, it names the step of the plan that builds it, and that step fills in the row.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``VBC`` taken from a diode to ``VSSA`` runs away at ss, 1.62 V, -40 C (``VBC`` 1.13 V, 3 mV of VSD left on the sources, 12 uA of 64 uA from an MSB source). A diode referred to ``VSSA`` moves the wrong way with temperature, so no size passes all five conditions.
     - blocks sign-off
     - ``VBC`` is taken from a diode-connected ``pfet_01v8_lvt`` (4 um x 2 um) on ``VDDA`` that carries a 16 uA NMOS copy of ``IREF``.
     - The headroom table of ``make sizing`` (``padweave.sizing.headroom``) solves the bias, one MSB source and its 15.92 um switch pair at the five conditions, and ``tests/test_headroom.py::test_every_margin_is_positive_at_every_condition`` fails on a negative source or cascode margin. The least margin is +0.106 V, on the source at ss, 1.62 V, -40 C. The crossings run of step 7 is not built yet.
   * - 2
     - The headroom table placed the switch node 0.15 V too low because it left out body effect from the ``VDDA`` well. At slow and cold this closed the cascode window to 0 V.
     - costs margin
     - The table is rebuilt from operating points with body effect. The switch is 0.995 um wide per unit of current (15.92 um x 0.35 um for an MSB source) and the unit cascode is 2 um x 0.495 um, each 5 nm below a model bin edge (row 17).
     - As row 1, with body effect from the models, since every PMOS bulk is on ``VDDA``. With the 15.92 um switch the switch node lies at 0.58 V to 0.86 V over the five conditions and the cascode margin is at least +0.26 V. ``tests/test_driver.py::test_switch_netlist_holds_the_sizing`` holds the switch at 0.995 um per unit and L = 0.35 um. The unit cascode of 2 um x 0.495 um is drawn in ``padweave/layout/unit_source.py``, held by LVS of ``unit_source_tile`` in ``signoff run`` within its 1 % and exactly by ``tests/test_layout.py::test_drawn_sizes_are_those_of_the_schematic``.
   * - 3
     - The acceptance test "SNR = 6.02N + 1.76 dB within 0.3 dB" fails a correct library on a 256-point record, whose quantisation error is not white (misses of up to 0.36 dB, 1.4 dB over start phases).
     - blocks CI
     - Acceptance records have 4096 points and an odd m, with a tolerance of 0.2 dB. The 256-point record serves the bench only.
     - ``tests/test_metrics.py::test_snr_of_ideal_sine_is_6_02_n_plus_1_76`` takes ideal quantised sines of 6, 8, 10 and 12 bits on 4096-point records with m = 1021 at three start phases, and requires 6.02 N + 1.76 dB within 0.2 dB. The misses are -0.07 dB to +0.15 dB on this version. ``test_bench_codes_give_the_ideal_snr`` does the same with the codes of the bench generator. The 256-point record is used by no SNR test (``doc/metrics.rst``).
   * - 4
     - A DAC with inverted sense, from one lost inversion in the shared latch and driver cell, gives falling levels with DNL and INL of exactly 0. Every row passes and LVS stays clean.
     - costs margin
     - ``inl_dnl`` refuses a transfer whose last level is not above its first. A code-mapping deck on the schematic counts the units steered to ``OUTP`` at every code.
     - The code-mapping check ``python3 -m padweave.codemap`` counts the units steered to ``OUTP`` at every code on the schematic, as 255 V(``OUTP``) / (V(``OUTP``) + V(``OUTN``)), so an inverted DAC reads 255 minus the code. It passes at tt, ss and ff (``tests/test_codemap.py::test_live_mapping_passes``), and ``tests/test_codemap.py::test_inverted_transfer_fails`` and the ``[[fault]]`` ``thermometer_swap_mapping`` in ``signoff run`` show that it fails where it must. ``padweave.metrics.inl_dnl`` refuses a transfer whose last level is not above its first, which ``tests/test_metrics.py::test_reversed_ramp_is_refused`` and ``test_flat_transfer_is_refused`` show. No bench calls it yet (step 4).
   * - 5
     - A crossing that fails outside CI cannot stand on ``signoff/pending``, because nothing fails under that row in a CI run and sign-off then rejects the row.
     - blocks sign-off when used
     - A failing crossing is mended and kept as an extra ``[[corner]]`` in ``signoff/dac8.toml``, or recorded as a miss in ``doc/crossings.rst`` and in the closing note of the step.
     - ``doc/crossings.rst``: the one failing crossing, the switch skew at ff, 1.62 V, 125 C (a stretch row), is recorded there as a miss with its cause and stands as ``tests/test_crossings.py::test_channel_skew_at_fast_and_hot_with_a_low_supply``, marked ``xfail(strict=True)``, not as a row of ``signoff/pending``. No binding row fails at a crossing.
   * - 6
     - "One MSB unit source 10 % narrower", read as one 4 uA unit, moves DNL by only -0.1 LSB, which the 0.5 LSB row cannot catch. The plan had silently widened it to all 16 units (-1.6 LSB).
     - blocks sign-off
     - Both readings are ``[[fault]]`` entries. The one-unit case stands as a listed miss, and the design is not weakened to catch it.
     - Not built yet, step 6: both fault entries in ``signoff/dac8.toml``. The fault of the guard rings is built: ``guard_ring_deleted`` draws ``source_array`` without its N+ and P+ rings in a copy, and the guard-ring check ``python3 -m padweave.substrate rings build/gds/source_array.gds`` fails that copy (``tests/test_substrate.py`` holds its cases, ``doc/primitives.rst`` its rules). Its second half, ``python3 -m padweave.substrate wells``, judges the separation of the analog N-wells from the deep N-well of the decoder row and the standard cells inside it, and ``make check`` runs both halves on ``well_separation``; the check on the whole ``dac8`` waits for its layout.
   * - 7
     - A switch-gate crossing at 40 % of ``VDDD`` turns both PMOS switches off together, because a switch turns off at 18 % to 32 % of ``VDDD`` across the corners. The common node then swings by about 0.5 V at each transition and the cascode leaves saturation at ss.
     - costs margin
     - The crossing is held at or below 15 % of ``VDDD`` at every corner. The ``settle`` bench prints ``crossing_frac``, a stretch row.
     - The driver table of ``make sizing`` (``padweave.sizing.driver``) runs a transient of latch, driver and switch pair for each channel size at tt, ss and ff, and ``tests/test_driver.py::test_crossing_at_every_corner_is_low`` fails above 15 % of ``VDDD``. The highest crossing is 0.41 % of ``VDDD`` (1-unit channel at ff), on netlists with junction areas (row 12). The ``settle`` bench measures ``crossing_frac`` over all 19 channels of ``dac8`` for the stretch row ``switch_crossing``: on the schematic ``signoff run`` gave 0.31 %, 0.11 % and 0.42 % of ``VDDD`` at tt, ss and ff (``doc/benches.rst``).
   * - 8
     - The binding PSRR row at code 128 cannot fail, because only a one-unit imbalance reaches the differential output there (96 dB to 103 dB against 48 dB to 55 dB at code 255 for the same sources).
     - costs margin
     - The row stays as specified. The stretch row ``psrr_full_scale`` at code 255 is printed beside it.
     - The ``psrr`` bench prints ``psrr_db`` (code 128) and ``psrr_fs_db`` (code 255) from one AC point at 1 MHz each. On the schematic with junction areas and an ideal 16 uA sink on ``IREF``, ``signoff run`` gave 96.0 dB to 102.0 dB at code 128 and 46.3 dB to 52.6 dB at code 255 over tt, ss and ff, so with that sink the stretch row has 6.3 dB of margin where the binding row has 56 dB. A real sink lowers both (the datasheet of ``dac8``, Static figures). ``tests/test_dc_benches.py::test_psrr_against_a_transient_ripple`` compares both with a transient of 10 mV of ripple within 1 dB.
   * - 9
     - One ``make check`` was estimated at about 120 CPU-minutes (65 to 173), so 35 to 90 minutes on a 2-core machine against the 60-minute limit of CI.
     - blocks sign-off
     - The budget is 95 CPU-minutes. Every bench is timed on the extracted netlist when it first exists, and ``make check`` is run once on 2 cores. CI extracts with ``parasitics = "c"``, and one ``"rc"`` run is compared outside CI.
     - ``doc/ci_budget.rst`` holds the processor time of every bench run and of ``make check``, measured on this machine. With the three test cells of step 1 and no bench, ``taskset -c 0,1 bash .ci/run`` on a fresh clone took 30 s of wall time and 31 s of processor time. With the sizing runs and the code-mapping check of step 2 (three DC sweeps of the schematic in pytest, and one more on the patched copy of the ``thermometer_swap_mapping`` fault), it took 7 min 12 s of wall time and 10.9 minutes of processor time. With the bias layout and the ``bias_startup`` bench and fault of the second review, the bench at all three corners, it took 8 min 44 s of wall time and 12.1 minutes of processor time (432 tests passed, 1 listed miss). The run before, with the bench at tt and ss only, took 11 min 4 s and 15.7 minutes on the same 2 cores, so the spread between runs is larger than what the ff runs add. With the DC benches of step 4 it took 49 min 15 s and 93.3 CPU-minutes, 78 of them in the 120 ``mc`` samples, so the budget is used up before the transient benches of step 5 exist. With junction areas on every device of the schematic and the DC benches on the default solver (row 12) it took 39 min 41 s and 77.3 CPU-minutes. With the transient benches of step 5 it took 54 min 42 s and 103.9 CPU-minutes on 2 cores (20 min 7 s and 108.0 CPU-minutes for ``make check`` on all 8 cores), about 9 CPU-minutes over the budget of 95 and about 5 minutes inside the 60-minute limit; the 120 ``mc`` samples are about 77 of those CPU-minutes and the four ``fft`` and ``ripple`` runs about 18. This row is therefore not met on its budget: the next step that adds runs must first take CPU time out of ``mc`` or pytest. The three test cells of step 6a add about 11 s of processor time to the ``drc``, ``lvs`` and ``pex`` groups (``doc/ci_budget.rst``, "The source array and the switch pair").
   * - 10
     - The ripple spur is read in bin 29, which already holds -62 dBFS to -79 dBFS of the ideal record's own quantisation, so the figure measures quantisation rather than ripple. Sampling once per period also hides timing modulation.
     - costs margin
     - The spur is taken on the residual after a least-squares fit of gain times code plus offset. ``fft`` and ``ripple`` use the per-period average of the output, which keeps glitch area.
     - ``padweave.metrics.residual`` fits gain times code plus offset. On an ideal 8-bit record of m = 13 and n = 256 with a -70 dBFS tone added in bin 29, ``tests/test_metrics.py::test_residual_recovers_the_ripple_tone`` reads the tone from the residual within 0.5 dB (-70.00 dBFS), and ``test_plain_spectrum_misreads_the_ripple_tone`` shows the plain spectrum reading it more than 0.5 dB off (-64.67 dBFS), because bin 29 of the ideal record holds -71.4 dBFS of quantisation. The bench generator times each sample from one falling ``CLK`` edge to the next (``padweave.benches.falling_edge``). The ``ripple`` bench averages the output over each period (``padweave.waveform.window_means``) and reads bin 29 of the residual: -94.3 dBFS at tt on the schematic in ``signoff run``, against the -60 dBFS of its row. ``tests/test_post_tran.py::test_ripple_spur_by_hand`` reads a -70 dBFS tone added to a staircase of the codes at -70.18 dBFS, which is the average's own loss of 0.18 dB in bin 29, and ``test_ripple_spur_reads_the_ripple_bin_only`` shows the same tone in bin 31 leaving bin 29 below -100 dBFS.

Smaller points
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Point
     - Fix
     - Covered by
   * - Biased like live units, the 69 dummy units of the array would add 0.28 mA and break the 1.3 mA supply-current row.
     - Every dummy unit has gate, source and drain on ``VDDA``.
     - ``tests/test_layout.py::test_dummy_unit_has_only_vdda_on_its_devices``, ``tests/test_sizing.py::test_supply_budget_with_dummies_off`` (printed by ``make sizing``), and LVS of ``unit_source_tile`` in ``signoff run``, whose 12 dummy units are extracted as pairs with every terminal on ``VDDA``.
   * - The ``IREF`` pin sits at ``VBP``, about 0.26 V at slow and cold.
     - The datasheet states a compliance of at least that for the external current sink.
     - The headroom table of ``make sizing`` gives ``VBP`` of 0.274 V at ss, 1.62 V, -40 C. The datasheet is not built yet (step 7).
   * - The high resistor corner of the loads is +14 %.
     - The full-scale swing is taken as 0.47 V at that corner.
     - The loads are built (``xschem/loads.sch``). With the resistors high and at 125 C, one output of ``loads`` gives 0.485 V at the full-scale current of 1.02 mA, which the headroom table of ``make sizing`` applies at ss.
   * - The decoder-swap fault needs only the schematic and the ``static`` bench, so it comes with them.
     - The ``[[fault]]`` entry ``thermometer_swap`` applies ``tests/faults/thermometer_swap.patch`` (row lines ``X1`` and ``X2`` swapped in ``decoder.sch``) and is judged on ``spec:dnl``.
     - ``signoff run`` caught it on the schematic at tt, ss and ff with a ``dnl_peak_lsb`` of 48.0 at code 128 (``doc/benches.rst``). It is judged on the extracted netlist once ``dac8`` is laid out.

Second review
-------------

A second reading of the plan, with nothing simulated, raised the case below. It is kept here with the rule that the part follows and the bench that holds it to the rule.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Rule for the part
     - Status
   * - The bias can stay off at power-up. ``IREF`` is sunk from a PMOS diode, so the NMOS copy that feeds the ``VBC`` diode needs a PMOS copy first. If that copy is a ``unit_source`` with a cascode gated by ``VBC``, a ``VDDA`` ramp from 0 V leaves ``VBC`` held at ``VDDA`` by its decoupling capacitors, every cascode stays off, and only leakage can pull ``VBC`` down (1 pA on 10 pF moves it 0.1 V per second at -40 C). No bench ramps the supply, so every row would still pass from a solved operating point.
     - The PMOS copy that feeds the NMOS mirror of the ``VBC`` branch must have no cascode gated by ``VBC``, or the bias must have a start-up device. A bench ramps ``VDDA`` from 0 V with ``VBC`` starting at ``VDDA``, at ss and -40 C, and requires the sources to reach their current.
     - The bias follows the rule: the copy of ``IREF`` that feeds the ``nfet_01v8`` diode of the ``VBC`` branch is four ``pfet_01v8`` on ``VBP`` with no cascode, in ``xschem/bias.sch`` and in the layout ``bias`` (``tests/test_layout.py::test_bias_devices_and_nets``). The bench ``bias_startup`` ramps ``VDDA`` from 0 V in 1 us with the 19 sources of ``dac8`` on the extracted ``bias``, and its row in ``signoff/dac8.toml`` holds every source within 1 % of its current by 10 us after the ramp at tt, ss and ff, each at -40 C and 27 C. ``signoff run`` gave at most 0.23 us (ss, -40 C). The fault ``bias_copy_cascode`` gives the copy a ``VBC``-gated cascode in the schematic and the layout, and ``signoff run`` caught it on that row: the sources stayed off for 15 us after the ramp at -40 C at every corner and at ss and 27 C, and came up through leakage after 8.4 us at tt and 27 C and 1.25 us at ff and 27 C. An operating point at full ``VDDA`` finds the live state even with the fault, so the bench starts its transient from ``VDDA`` at 0 V, where the only solution is the off state (``doc/benches.rst``).

Third reading
-------------

Two readers with no part in the design worked cases through the landed schematic of ``dac8``, one on operating points and logic, one on transients and readiness for layout, with short ngspice runs on netlisted copies. The first found no fault. The second found the four below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Every simulation of the schematic used the LVS netlist, whose devices carry no source and drain areas, so the models took those junctions as zero. A 16-unit channel at tt: gate-crossing delay 369 ps without and 428 ps with junctions, gate rise 163 ps against 239 ps, and about 100 fF of switch drain junction missing on each output.
     - costs margin
     - ``make netlist`` writes one netlist per cell with ``top_is_subckt`` and without ``lvs_netlist``, so every MOS device keeps the areas and perimeters of the kit's symbols, and the top cell stays a subcircuit. The same netlists serve LVS, since the kit's netgen set-up ignores those parameters (``doc/schematic.rst``).
     - ``tests/test_schematic_areas.py`` fails on a netlist of ``switch_pair`` or ``dac8`` that has a MOS device without ``ad``, ``as``, ``pd`` or ``ps``, or whose top cell is written flat; on the netlists written with ``lvs_netlist`` it names 2 and 53 devices. ``make sizing`` and the code-mapping check were run again on the new netlists (``doc/sizing.rst``, ``doc/schematic.rst``): at tt the 16-unit crossing delay is 428.4 ps and the gate rise 239 ps, the highest crossing 0.41 % of ``VDDD`` and the greatest skew 13.7 ps (ss), both within their stretch limits. LVS of ``bias``, ``unit_source_tile`` and the guard rings passes in ``signoff run`` with these netlists. Found on the way: with the areas, ngspice's ``klu`` solver returned DC points of ``mc`` at ss with latch nodes 0.78 V above ``VDDD`` and a 1-unit switch pair half on, which failed the INL row in 4 of 40 samples; the DC benches now use the default solver (``doc/benches.rst``). Not mended: the kit's ``sky130_fd_sc_hd`` netlists, which the decoder's cells come from, carry no areas either, so the decoder still simulates without junctions. Its delay only has to fit in the half period before the latches open, and the latches retime every line. Nor does the lone ``pfet_01v8`` of the mismatch characterisation deck (``char/pfet_mismatch.spice``), whose results in ``tests/cases/`` were not re-run: it measures a DC drain current, to which the junctions add only their leakage.
   * - 13
     - ``crossing_frac`` and ``skew_ps`` read gate voltages only. At tt, 16 units, data rising, the gates cross at 0.17 % of ``VDDD``, yet the common node falls from 0.70 V to 0.49 V and the summed output current drops to 34.5 uA of 64 uA.
     - costs margin
     - The channel deck of ``make sizing`` prints ``common_node_dip_v``, ``current_dip_frac`` and the zero crossing of the differential output current, with ``current_skew_ps`` over the channel sizes, each defined once in ``padweave.switching`` for the ``settle`` bench to reuse.
     - ``make sizing`` prints the three figures at tt, ss and ff (``doc/sizing.rst``): the dip is 0.15 V to 0.23 V, the least summed current 0.30 of the channel current at ss and -0.04 at ff (gate-drain feed-through of the 13 ps edges), and ``current_skew_ps`` 9.9 ps to 10.9 ps. ``tests/test_driver.py::test_common_node_dip_against_a_hand_estimate`` compares the dip of a pair driven by ideal gate ramps with a hand estimate from the on-state gate-source capacitance, the overdrive and the node's capacitance (0.056 V against 0.057 V), and ``test_current_crossing_lies_within_the_gate_edge`` holds the current's zero crossing within the slower gate's edge of the gate crossing. Found on the way: with the real driver the dip is 0.206 V, and most of it comes from the gate of the switch that stays on, which its own driver pulls 0.28 V below ``VSSD`` before the other gate falls, not from the falling gate. The ``settle`` bench prints ``common_node_dip_v`` over all 19 channels of ``dac8`` (0.146 V, 0.128 V and 0.170 V at tt, ss and ff on the schematic). Inside ``dac8`` ngspice gives only the conduction currents of the switches, as device vectors that an extracted netlist lacks. The bench printed them as ``conduction_dip_frac`` (0.76, 0.96 and 0.51) and ``conduction_skew_ps`` (9.9 ps, 17.9 ps and 9.2 ps) until row 21 took every device vector out of it, and the current figures now come from the channel deck of ``make sizing`` alone.
   * - 14
     - The latch output stage (48 um / 24 um inverters, sized for the largest driver) and the drivers need about 2 mm of standard-cell row for 19 channels, 22 to 25 rows, against a channel pitch of 4.3 um to 4.9 um and an array 73 um tall.
     - costs area
     - Every latch sees the same load through a pre-driver of one size or dummy gate load, so its output stage is small. The digital strip is no wider than the source array with its rings.
     - In part. The source array is built at 107.69 um x 98.895 um with its rings, which gives 19 channels a pitch of 5.65 um, and the switch pair is 3.005 um wide at every size (``doc/primitives.rst``, ``signoff run`` with DRC, LVS and pex passing on ``source_array``, ``switch_pair_16`` and ``switch_pair_1``). Every channel has a pre-driver of one size (6.72 um / 13.44 um), so every latch output sees 26.3 fF, and the latch ends in inverters of 0.995 um / 2 um and 4 um / 8 um instead of 4 um / 8 um and 24 um / 48 um (``doc/sizing.rst``). The latch and the driver are drawn as cells 5.65 um wide, the pitch of the switch row, and 25.645 um and 26.47 um tall, so 19 channels in one row are 107.35 um wide against 107.44 um for the source array with its rings (``doc/primitives.rst``). ``signoff run`` passes DRC, LVS and pex on ``latch_cell``, ``driver_16``, ``driver_1`` and ``channel``, and ``tests/test_latch_driver.py::test_nineteen_channels_fit_the_source_array`` holds the width.
   * - 15
     - Driver scaling ignores the gate wire. 15 um to 75 um of ``GP`` and ``GN`` wire (1.5 fF to 15 fF) is as large as or larger than the 1-unit switch's own gate load, so its edge would roughly double while the 16-unit channel moves a few percent.
     - costs margin
     - The final driver stage is sized for its switch plus the routed wire, and ``GP`` and ``GN`` of a channel are routed with equal length.
     - The final inverter of a channel of u units is sized for u + 2.5 units of load, the switch and 30 um of planned wire (4.5 fF), and pads give every pre-driver the same load. ``make sizing`` gives a gate-crossing skew of 1.8 ps, 2.5 ps and 1.2 ps at tt, ss and ff with the wire in the channel deck, and ``tests/test_driver.py::test_gate_slopes_match_between_channels`` holds the gate edges of the five sizes within 25 % of each other. The test cell ``channel`` draws ``GP`` and ``GN`` 30 um long, within one grid step of each other. ``make channel-cell`` compares its extracted netlist with the schematic at tt, ss and ff (``doc/sizing.rst``, "Extracted channel"): each gate carries 26.8 fF of wiring there, about six times the planned 4.5 fF, and its edges are about 30 % slower, while the crossing stays at or below 0.25 % of ``VDDD``.

Fourth reading
--------------

One reader with no part in the benches worked cases through the benches of steps 4 and 5 with runs at tt on the schematic. A profile of one ``mc`` sample and a probe of the crossings ran beside it. Rows 16 to 22 are covered as below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - One ``mc`` sample spends 56 s of 96 s (on a loaded machine) expanding the netlist, because in ngspice's default mode each of the 1,450 FET instances copies and evaluates all of its wrapper's 42 to 48 binned model cards. The 120 samples are about 77 of the 104 CPU-minutes of ``make check``, which is over its budget before extraction. The modes that prune unused bins (``hsa``, ``spe``) expand in 6.5 s, but at ff they did not converge, with mismatch off as well.
     - blocks sign-off (CI time)
     - The cause of the slow convergence is found, and a pruning mode is used with its equivalence to the default mode shown, or the reason why not is recorded. ``noopiter`` and the load measurements inside the main sweep are measured. ``make check`` is held to 70 CPU-minutes on the schematic.
     - ``doc/ci_budget.rst`` (Model pruning, DC sweep, make check after the pruning). The cause is the bin that the pruning modes take at a shared edge: 914 of the 1,489 FETs of ``dac8`` lay on edges, the pruning put them in the upper bin, and there the output nfets of the latches made the sweep at ff start gmin stepping 34 times instead of 3. ``hs`` and ``hsa`` also solve every sweep point afresh, ``spe`` does not. With the devices of row 17 moved off their edges, sign-off runs in ``spe`` mode: the nominal ``static``, ``psrr`` and ``settle`` figures at tt, ss and ff agree with the default mode's to 3.6e-6 LSB and 0.01 dB, and the spread of the 15 MSB sources over 40 samples at each corner lies within 2 % of the sizing's prediction and within 5 % of the default mode's, inside the 95 % bands of 40 samples (``python3 -m padweave.spread``). ``tests/test_bins.py`` fails ``make check`` when a device of the project lies on an edge where the kit jumps. The loads are measured inside the code sweep, and ``noopiter`` and a looser ``reltol``, which saved nothing, were not kept. Not met: the budget of 70 CPU-minutes. Two fresh-clone runs of ``.ci/run`` on 2 cores took 86.8 and 105.3 CPU-minutes and 46 min 24 s and 57 min 15 s, against 96.0 CPU-minutes and 51 min 10 s before, and the doc gives what each change saved and what is left.
   * - 17
     - Devices of the project sit exactly on interior bin edges of the kit's models, where the ``lmax`` or ``wmax`` of one bin is the ``lmin`` or ``wmin`` of the next (the unit source and bias at L = 2 um, the cascode at L = 0.5 um, the 1-unit switch at W = 1 um), and a four-device deck reported different bins for the switch in two ngspice modes.
     - costs margin if the model jumps there
     - ``python3 -m padweave.bins`` lists every device of the project's cells and of the decoder's standard cells on an interior edge, and runs each of the project's devices alone at the edge and 2 nm to either side, at tt, ss and ff, in the default and the hsa mode. The edge value must lie within 0.2 % of the mean of its neighbours, and the modes within 0.2 % of each other, in current and ``cgg``. Only a device that fails is moved, with ``make sizing`` and the code mapping run again.
     - ``tests/test_bins.py``: the stand-in cases of the parser (a garbled or unparsed limit line, a missing limit, a model without bins, a missing file), interior and outer edges in both orders of the cards, a device outside every bin, and a live stand-in pair whose bins differ by 10 mV in threshold, which fails. The live run over the kit (``doc/bin_edges.rst``) passes the unit source, the bias and its decoupling devices at every corner (at most 0.061 % between the modes). It found devices of 29 sizes and bias points on edges, against the four named here, and the kit continuous at every edge at tt but jumping at ss and ff: the ``nfet_01v8`` of the latch and drivers at L = 0.18 um by up to 48 % in current between the modes at ss, the drivers' final pull-ups at L = 0.5 um by up to 3.4 %, the cascode by 0.64 % and the 1-unit switch by 0.49 % at ff. The ``nfet_01v8`` at L = 0.18 um also fail at tt through a kink of the current at the edge. Each failing device was then moved 5 nm into the bin that the default mode took at the edge (the ``nfet_01v8`` of the latch and drivers to L = 0.175 um, the final pull-ups and the cascode to L = 0.495 um, the switches to 0.995 um per unit, the 1 um nmos of the latch and the probe of ``guard_ring_p`` to W = 0.995 um), with ``make sizing`` and the code mapping run again. The check now passes every own device at every corner, and ``test_every_own_device_agrees_at_its_edges`` is no longer a listed miss. Only the pull-ups of ``sky130_fd_sc_hd__a21o_1`` at W = 1 um still fail, at ss and ff, and cannot be moved.
   * - 18
     - The ripple spur is read in bin 29, but ripple on ``VDDD`` modulates the edge delay and lands at the ripple frequency plus and minus the tone: bins 16 and 42 at -69.8 dBFS at tt, against -94.3 dBFS reported.
     - costs margin (stretch row, 10 dB of margin instead of 34)
     - ``spur_dbfs`` is the greatest residual bin among the ripple bin and its products with the tone (bins 3, 16, 29, 42 and 55), printed with its bin; the greatest harmonic residual is printed as its own figure.
     - ``padweave.post.residual_figures`` and ``padweave.benches.tran.ripple_bins``, with ``tests/test_post_tran.py``: the greater of two sidebands in either order, a -57 dBc third harmonic with no ripple that reads in ``harmonic_dbfs`` (bin 39) and never in ``spur_dbfs``, and a ripple bin whose products fall on a harmonic, refused. The ``ripple`` bench on the schematic (``doc/benches.rst``, Ripple sidebands) reads -72.07 dBFS in bin 16 at tt, -64.91 dBFS at ss and -65.58 dBFS at ff, and the ``fft`` residual in the same bins lies near -90 dBFS. The hand estimate from the delay at ``VDDD`` plus and minus 50 mV (``python3 -m padweave.sideband``) gives -69.61 dBFS at tt and -65.41 dBFS at ss, within 2.5 dB; at ff the bench reads 10 dB above it. There the binary channels' steps move 1.6 times as much with ``VDDD`` as the full-scale step (``--code 15`` gives -71.76 dBFS), and a copy of the ff deck with a 50 ps maximum step reads -71.14 dBFS, so the bench's 0.5 ns step reads the spur high, on the safe side.
   * - 19
     - The per-period average starts at the falling ``CLK`` edge, but the output moves 0.7 ns later, so each average holds about 7 % of the previous code. SFDR 59.61 dBc and ENOB 8.00 at tt read above the ideal 8-bit record (58.88 dBc, 7.905).
     - costs margin (the figures are optimistic)
     - Each window starts at the falling edge plus the clock-to-output delay measured in the same run, the transient ends one period later, and a delay outside one period is refused.
     - A full-scale step ahead of the warm-up gives ``window_delay_ns`` in every ``fft`` and ``ripple`` run (0.611, 0.808 and 0.502 ns at tt, ss and ff), and the transient runs one period past the last falling edge. ``tests/test_post_tran.py``: the shifted averages of a record with a pure delay and a known pulse after each step hold their own code and pulse and the unshifted ones do not; a delay and one pole leave 1.35 % and 0.52 % of the neighbours, within 0.1 %; delays just inside and just past one period, before the edge, a missing step and a transient that ends at the last edge. ``fft`` on the schematic: 59.12, 59.30 and 59.11 dBc and 7.931, 7.941 and 7.926 bits at tt, ss and ff, against 59.61, 60.17 and 59.55 dBc with the old windows and the ceiling of 58.88 dBc (``doc/benches.rst``, Window delay).
   * - 20
     - ``mc.inl_pass`` and ``mc.dnl_pass`` judge the levels predicted from the 19 currents only. The transistor-level levels at the 36 codes feed ``carry_error_lsb`` alone, so a carry error at transistor level cannot fail the binding INL row.
     - blocks sign-off (a fault the binding row cannot see)
     - Each sample is judged on the simulated INL at simulated codes and the simulated step where both codes were simulated, and on the prediction elsewhere; no step mixes the two.
     - ``padweave.linearity.judged_inl_dnl``, with ``tests/test_linearity.py`` and ``tests/test_post_dc.py``: a simulated 127 to 128 step of 1.6 LSB over a clean prediction fails ``dnl_pass``, a prediction that misses by 1.2 LSB at code 12, which was not simulated, fails ``inl_pass`` while every simulated code passes, the worst taken in both orders, each limit just inside and just past, and the INL at code 127 of the tt fixture sample against a hand calculation (0.018975 LSB). Nine of these tests fail on the old code with a wrong figure. Four samples at tt on the schematic pass both rows either way (``doc/benches.rst``, Mismatch).
   * - 21
     - The ``settle`` deck saves device currents and internal nets of the schematic. On an extracted netlist the devices are renumbered and only nets labelled in the top cell keep their names, and one missing vector voids the run with ``settling_ns``.
     - blocks sign-off after extraction
     - The deck saves no device vector, and reads ports and a fixed list of nets held in one module by their schematic names; the device-current figures stay in the project's own channel runs on the schematic.
     - ``padweave.benches.nets`` holds the 57 gate and common nets of ``dac8`` by their schematic names, and ``settle_bench`` refuses a deck that names a device vector or another net. ``tests/test_nets.py`` refuses a deck with a device vector and one with a net outside the list, and a list that names a net the netlist of ``dac8`` lacks; the old deck fails the check. The ``settle`` bench without device vectors gives the same ``settling_ns``, ``skew_ps`` and ``crossing_frac`` at tt, ss and ff to every printed digit (``doc/benches.rst``). It has not run on an extracted netlist, because ``dac8`` has no layout yet.
   * - 22
     - At ff, 1.62 V, 125 C the switch skew is 31.8 ps (stretch limit 20 ps). The L0 channel is 31.8 ps early: about 7 ps from the latch and 21 ps from the driver's turn-off edge, set by one 0.42 um pfet whose current per width is 1.44 times that of a wide device there.
     - costs margin (stretch row at a crossing)
     - The small channels' final stages use devices of the large channels' finger width; the skew is held at this crossing when the drivers are resized.
     - ``doc/crossings.rst``: ``static``, ``psrr`` and ``settle`` at four crossings on the schematic (``char/crossings.toml``), with ``bias_startup`` at slow and cold. Every binding row holds at every crossing. After the resize of rows 14 and 15 the channel deck gives 3.7 ps of skew at ff, 1.62 V, 125 C, and ``tests/test_crossings.py::test_channel_skew_at_fast_and_hot_with_a_low_supply`` passes; ``settle`` was not run again at the crossings. Before the resize the skew there was a listed miss, 23.85 ps in ``settle`` on today's devices (the 31.8 ps of the probe came from the final pull-ups at L = 0.5 um, before the move to 0.495 um, and the difference was not traced). ``python3 -m padweave.crossings channel fast_hot`` splits the channel deck's 25.8 ps into 6.9 ps from the latch and 18.9 ps from the driver, and ``python3 -m padweave.crossings pfet`` gives the 0.42 um final pfet 1.43 times the current per width of a 6.72 um one there, against 1.20 to 1.29 elsewhere. ``tests/test_crossings.py::test_channel_skew_at_fast_and_hot_with_a_low_supply`` runs the channel deck there and is marked ``xfail(strict=True)`` until the resized drivers of issue 18 hold it. The static ``VDDD`` current there, 111.5 uA, is the leakage of the off ``pfet_01v8`` devices of the latches (93.6 uA) and drivers (17.9 uA), and the decoder's cells give 0.02 uA.
