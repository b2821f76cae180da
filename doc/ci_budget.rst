CI budget
=========

CI must end within 60 minutes on any machine, and some machines have 2 cores, so ``make check`` is held to 95 CPU-minutes of processor time. ``signoff run`` spreads its simulations over every core it is given, while ``make`` and pytest run mostly on one.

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
     - 285 s
     - 291 s
     - 312 s
   * - ``ripple``
     - 1, at tt
     - 298 s
     -
     -
   * - ``settle``
     - 1 at each corner
     - 48 s
     - 48 s
     - 47 s

About 20 s of every run is ngspice reading the kit's models and expanding the netlist, so the short benches cost about as much as their setup. A mismatch sample of ``mc`` spends the rest on its 36 DC points, of which about ten fall into gmin stepping.

The transient benches were timed the same way on the version that added them. An ``fft`` run at tt took 17,636 time points and 80,341 Newton iterations over its 2.59 us, 283 s of analysis: 185 s evaluating the devices, 59 s factoring the matrix and 25 s solving it (ngspice's ``rusage all`` on a copy of the sign-off deck). Three changes were tried on that copy and none was kept: ``method=gear`` took 432 s, ``trtol=20`` 293 s against 297 s, and ``itl2`` of 200 or 500 on a ``mc`` sample 30 s and 32 s against 28 s. In ngspice's hsa mode the netlist expands in 5 s instead of 15 s, with the same operating point at tt to ten digits, but a ``mc`` sample at ff then ran for more than 4 minutes before it was stopped, against 36 s.

From these, one ``signoff run`` holds about 78 CPU-minutes of ``mc`` (120 samples), 6 of ``static`` (three corners and the three samples of ``inl_model_agreement`` at tt), 3 for the ``static`` runs of the ``thermometer_swap`` fault, 1 of ``psrr`` and 2 of ``bias_startup`` with its fault.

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

The budget is therefore spent before the transient benches of step 5 (``fft``, ``settle`` and ``ripple``) exist. Each ``mc`` sample costs about 20 s of model loading and netlist expansion and about 15 s for its 36 DC points, about ten of which need gmin stepping. A cheaper ``mc`` run, or fewer runs of the other benches, is needed before step 5 can add its runs.
