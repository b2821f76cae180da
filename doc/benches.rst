Testbenches
===========

The testbenches of ``dac8`` are xschem schematics in ``xschem/tb/``. ``make benches`` netlists each one from the ``xschem`` folder, so that the symbols of the cells are found, into ``build/benches/NAME.spice``. Each deck is a plain ngspice deck with a title line, fed from ``{vdd}``, with no models and no corner. ``signoff run`` supplies the models, the supply, the temperature and the extracted cells, and runs the deck at every corner of the rows that use it. Where a figure needs arithmetic, the deck writes its vectors with ``wrdata`` and ``python3 -m padweave.post NAME`` prints the figures from them in the run's folder. A missing, empty, non-numeric or incomplete output file makes the post script exit with status 1 and a message naming the file.

The dynamic benches include the clock, data and ``.tran`` lines that ``python3 -m padweave.benches`` writes, and their post scripts take the sample windows from the same module (``doc/metrics.rst``).

``padweave.spice.bench_deck`` adds the models of one of the project's own conditions to a deck, for the tests that run a bench outside sign-off.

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

The fault ``bias_copy_cascode`` (``tests/faults/bias_copy_cascode.patch``) gives the copy of ``IREF`` that feeds the ``VBC`` branch a cascode gated by ``VBC``, in the schematic and in the layout. The operating point at the full ``VDDA`` still finds the live state, with every source at its current, which is why the transient does not start from an operating point. ``signoff run`` caught the fault on the row:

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
     - 1.25

In the four runs that did not start, every source stayed off for the whole 15 us after the ramp, while the operating point gave 62.0 uA to 63.8 uA per MSB source. At 27 C the faulted bias starts through leakage 8.4 us (tt) and 1.25 us (ff) after the ramp, inside the limit, so those points alone would not catch the fault. The cold points are the ones that the row is for.

``tests/test_post.py`` checks the post script on hand-made waveforms and runs the bench once at ss, 1.62 V, -40 C on the schematic. In that run, ngspice's own measure of the last time that the current of ``M1`` leaves the 1 % band agrees with ``startup_us`` within one output step, the final currents equal those at the end of the transient within 0.1 %, and the MSB over the sink current is 4 within 3 %.
