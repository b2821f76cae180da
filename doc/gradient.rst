Gradients across the source array
=================================

The core of the source array holds 16 x 16 units at the pitch of the unit plan, 5.6 um wide and 4.585 um high, so it measures 89.6 um x 73.36 um. Every MSB source has 4 units in each quadrant, mirrored about both axes through the centre. The 8-unit source has 2 units in each quadrant and the 4-unit source one. The 2-unit source is a diagonal pair about the centre, and the 1-unit source (``l0``) and the dummy of the core sit next to the centre, ``l0`` below and left of it and the dummy above and right. The placement map and the thermometer order ``GEFMDNHCLIBOKAJ`` are data of ``padweave.layout.source_array`` (*Padweave architecture*, section "Common-centroid source array").

``padweave.gradient`` gives each unit a relative current of 1 plus the deviation of a gradient at the unit's centre, sums the units of each of the 19 sources, predicts the levels of all 256 codes with ``padweave.segments.predict``, and takes INL and DNL in LSB from ``padweave.metrics.inl_dnl`` with its endpoint line. The command prints the table of peaks, the centroid of every source, the offset of ``l0`` under each linear gradient and the ratio rule below::

   python3 -m padweave.gradient

It exits with status 1 if the ratio rule fails, or if a map is not 16 x 16, holds an unknown symbol or gives a source the wrong number of units.

Gradients
---------

Coordinates x and y are measured in um from the centre of the core, to the centre of each unit.

.. list-table::
   :header-rows: 1

   * - Gradient
     - Deviation of a unit
     - Scale
   * - Linear at angle a (0, 45 and 90 degrees)
     - 0.01 (x cos a + y sin a) / E(a)
     - E(a) = 16 (5.6 um |cos a| + 4.585 um |sin a|), the extent of the core along the direction, edge to edge: 89.6 um at 0 degrees, 115.23 um at 45 degrees and 73.36 um at 90 degrees
   * - Quadratic, centre-symmetric
     - 0.01 r^2 / r_c^2
     - r_c = 57.90 um, from the centre to a corner of the core

Each gradient therefore moves the current by 1 % across the core. At 45 degrees the extent runs from corner to corner. Measured instead along a line through the centre from edge to edge (103.75 um), the 45-degree figures would be 1.111 times larger. A part of a gradient that is the same for every unit only scales the full-scale current, which the endpoint line removes, so the quadratic gradient acts through its spread alone.

Placements
----------

.. list-table::
   :header-rows: 1

   * - Placement
     - Content
   * - Map, thermometer order
     - The placement map, with MSB source k the k-th letter of ``GEFMDNHCLIBOKAJ``
   * - Map, plain order
     - The same map, with MSB source k the k-th letter of ``ABCDEFGHIJKLMNO``
   * - Row by row
     - MSB source k (thermometer order) fills core row k - 1 from the bottom. The top row holds the 8-unit source, the 4-unit source, the 2-unit source, the 1-unit source and the dummy, in that order from the left

Results
-------

All figures were printed by ``python3 -m padweave.gradient``. Each peak is signed and given with its code (INL) or with the upper code of its step (DNL), in LSB.

.. list-table::
   :header-rows: 1

   * - Placement
     - Figure
     - Linear, 0 degrees
     - Linear, 45 degrees
     - Linear, 90 degrees
     - Quadratic
   * - Map, thermometer order
     - INL
     - +0.00031 (254)
     - +0.00031 (254)
     - +0.00031 (254)
     - +0.01357 (224)
   * - Map, thermometer order
     - DNL
     - +0.00031 (66)
     - +0.00031 (66)
     - +0.00031 (66)
     - +0.01788 (224)
   * - Map, plain order
     - INL
     - +0.00031 (254)
     - +0.00031 (254)
     - +0.00031 (254)
     - +0.01984 (112)
   * - Map, plain order
     - DNL
     - +0.00031 (66)
     - +0.00031 (66)
     - +0.00031 (66)
     - +0.01788 (16)
   * - Row by row
     - INL
     - +0.01985 (247)
     - -0.14170 (128)
     - -0.31765 (128)
     - +0.09590 (63)
   * - Row by row
     - DNL
     - -0.03529 (136)
     - -0.06282 (16)
     - -0.14530 (16)
     - -0.05053 (128)

The command printed every MSB centroid, and the centroids of the 8-, 4- and 2-unit sources, as 0.000000 um in x and y. The tests hold them at the centre within 1e-9 um. The centroid of ``l0`` is at x = -2.8 um and y = -2.2925 um, half a pitch left of and below the centre.

A linear gradient therefore leaves every source but ``l0`` at its nominal current, and the map's linear figures come from ``l0`` alone. Its offset is -0.0003125 of its current (-1.25 nA of 4 uA) at all three angles, because it lies half a pitch off the centre in both directions and the extent is 16 pitches in both. For the same reason the switching order has no effect under a linear gradient, and the two orders of the map give equal linear figures. Under the quadratic gradient every MSB source carries its own error. The thermometer order takes next, at each step, the source that keeps the running sum of the quadratic errors nearest zero, and it lowers the INL peak from 0.01984 LSB in plain order to 0.01357 LSB. The DNL peak is the step at which source ``A`` turns on, which has the greatest quadratic error, in either order.

Hand calculations
-----------------

Under the 0-degree gradient, ``l0`` is half a pitch left of the centre of a core 16 pitches wide, so its current is 1 - 0.01 x 0.5 / 16 = 0.9996875 of the nominal current. The tests compare the computed current with this value to 1e-12 and the printed offset with it to 1e-9.

Under the 90-degree gradient, core row r of the row-by-row placement is centred (r - 7.5) pitches from the middle of a core 16 pitches high, so its units deviate by (r - 7.5) / 1600. MSB source k lies on row k - 1 and deviates by (k - 8.5) / 1600, and the binary sources on row 15 by 7.5 / 1600. Code 128 turns on sources 1 to 8, which carry 128 + 16 x (36 - 68) / 1600 = 127.68 units. Code 255 carries 255 + 16 x (120 - 127.5) / 1600 + 15 x 7.5 / 1600 = 254.9953125 units. The INL at code 128 is 127.68 x 255 / 254.9953125 - 128 = -0.31765 LSB, which is the printed peak.

Ratio rule
----------

The worst linear INL of the map, over the three angles, must be at most a quarter of that of the row-by-row placement. The command printed 0.000311 LSB for the map, the same at all three angles (a tie goes to the first angle, 0 degrees), against 0.317653 LSB row by row (at 90 degrees), a ratio of 0.000980. The tests also run two copies of the map with blocks of units exchanged between lines, at ratios just above and just below 0.25, and require the first to fail and the second to pass.

Limits of the study
-------------------

The study covers only the linear and the centre-symmetric quadratic gradients defined above, on the unit centres of the map. It does not cover random mismatch between units, IR drop along the ``VDDA`` and gate straps, or edge effects that reach past the dummy ring. An off-centre quadratic term and gradients across the switches and their routing are also not modelled.
