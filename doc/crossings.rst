Crossing runs
=============

The sign-off corners put slow devices with a low supply and cold, and fast
devices with a high supply and hot. The ranges of the specification allow
other crossings, so each block's shortest bench is also run, outside CI, at
the four corners below. You can repeat the runs with ``make crossings``,
which calls ``crossings/run.sh`` and leaves every log and a summary in
``build/crossings/``.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold``
     - ss
     - 1.08 V
     - -30 C
     - wcs
   * - ``ff_hot_low``
     - ff
     - 1.08 V
     - 60 C
     - bcs
   * - ``ss_cold_passive_fast``
     - ss
     - 1.08 V
     - -30 C
     - bcs
   * - ``ff_hot_passive_slow``
     - ff
     - 1.32 V
     - 60 C
     - wcs

Results
-------

The figures below come from the extracted layout: the crossing configuration
adds its corners to ``signoff/pixel.toml``, so it simulates the same
extracted netlists as the sign-off. They were made by runs of ``make crossings`` on this
revision, after the follower was resized and the Krummenacher tail lowered,
and the ``startup`` bench is run after supply ramps of 1 us, 10 ns
(``startup@ramp=10n``) and 100 us (``startup@ramp=100u``). Each is the worst over the bench's own sweep where it has one (the
loop bench's Cd of 0, 50 and 100 fF).

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold
     - ff_hot_low
     - ss_cold_passive_fast
     - ff_hot_passive_slow
   * - ``hits`` errors (``vth`` found, mV)
     - 0 (14.6)
     - 0 (20.1)
     - 0 (25.2)
     - 0 (17.4)
   * - ``recovery`` errors
     - 0
     - 0
     - 0
     - 0
   * - ``recovery`` return ramp, e (steepest phase)
     - 61.2 (224)
     - 90.5 (147)
     - 78.7 (181)
     - 76.4 (173)
   * - ``rise`` rise time, ns
     - 9.25
     - 6.99
     - 8.61
     - 7.02
   * - ``loop`` amplifier margin, deg
     - 67.6
     - 66.0
     - 67.0
     - 65.3
   * - ``loop`` compensation margin, deg
     - 163.8
     - 180
     - 164.2
     - 180
   * - ``startup`` settling after a 1 us ramp, us
     - 0.84
     - 1.01
     - 0.56
     - 0.96
   * - ``startup`` settling after a 10 ns ramp, us
     - 1.20
     - 1.07
     - 0.97
     - 0.88
   * - ``startup`` settling after a 100 us ramp, us
     - 0
     - 0
     - 0
     - 0
   * - ``bias`` Krummenacher tail, nA
     - 1.34
     - 2.23
     - 1.56
     - 2.02
   * - ``bias`` CSA baseline ``vbl``, V
     - 0.551
     - 0.425
     - 0.500
     - 0.516
   * - ``follower`` output level, V (gain)
     - 0.222 (0.865)
     - 0.242 (0.856)
     - 0.172 (0.863)
     - 0.331 (0.865)
   * - ``comparator`` offset, mV
     - 1.32
     - 3.19
     - 0.73
     - 2.72
   * - ``comparator`` decision time, ns (setup margin)
     - 7.64 (3.48)
     - 7.05 (4.04)
     - 7.53 (3.59)
     - 6.94 (4.12)
   * - ``comparator`` sampling window, ns
     - 0.89
     - 0.53
     - 0.88
     - 0.36
   * - ``comparator`` ``az2`` switch, kOhm (stored zero moved, mV)
     - 197 (0.070)
     - 12.7 (0.012)
     - 197 (0.127)
     - 6.7 (0.019)
   * - ``injection`` charge ratio, worst of 1000 e and 0.2 V
     - 1.0002
     - 1.0001
     - 1.0002
     - 1.0001
   * - ``injection`` settling, ns
     - 0.73
     - 0.60
     - 0.68
     - 0.58
   * - ``injection`` charge while disabled, e
     - 0.0001
     - 0.017
     - 0.0001
     - 0.017
   * - ``config`` masked and injection errors
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

Every block works at every crossing, and no row of the specification is
missed there. After a 100 us ramp every bias output is already inside its
band when the ramp ends, so the bench prints 0. One figure sits at the edge
of a budget of the plan rather than of a row. The ``az2`` switch
measures 197 kOhm at both slow crossings against the plan's 50 kOhm, and the
stored zero still moves by 0.13 mV at most after a 1 ke crossing, about 1 e
at the comparator input, so the budget figure is closed by this run. The
sampling window is narrowest (0.36 ns) with fast devices at the high supply
and slow passives. The project row ``phase_sampling_window`` holds it above
0.2 ns at the sign-off corners.
