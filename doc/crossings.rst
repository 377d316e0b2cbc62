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

The figures below come from the schematic (every block as its SPICE
subcircuit, with estimated wire loads), from one run of ``make crossings``
on the netlists of the channel at 22.5 uW. Each is the worst over the bench's
own sweep where it has one (the loop bench's Cd of 0, 50 and 100 fF).

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold
     - ff_hot_low
     - ss_cold_passive_fast
     - ff_hot_passive_slow
   * - ``hits`` errors (``vth`` found, mV)
     - 0 (15.4)
     - 0 (29.1)
     - 0 (26.4)
     - 0 (24.4)
   * - ``recovery`` errors
     - 0
     - 0
     - 0
     - 0
   * - ``recovery`` return ramp, e (steepest phase)
     - 50.9 (208)
     - 81.5 (135)
     - 69.1 (168)
     - 66.5 (155)
   * - ``rise`` rise time, ns
     - 6.76
     - 5.30
     - 6.45
     - 5.02
   * - ``loop`` amplifier margin, deg
     - 65.5
     - 64.4
     - 65.3
     - 62.6
   * - ``loop`` compensation margin, deg
     - 163.8
     - 180
     - 164.1
     - 180
   * - ``startup`` settling after the ramp, us
     - 1.59
     - 0.88
     - 1.14
     - 1.10
   * - ``bias`` Krummenacher tail, nA
     - 1.43
     - 2.39
     - 1.67
     - 2.23
   * - ``bias`` CSA baseline ``vbl``, V
     - 0.551
     - 0.430
     - 0.500
     - 0.537
   * - ``follower`` output level, V (gain)
     - 0.201 (0.857)
     - 0.198 (0.846)
     - 0.149 (0.854)
     - 0.300 (0.856)
   * - ``comparator`` offset, mV
     - 2.61
     - 3.84
     - 2.84
     - 3.31
   * - ``comparator`` decision time, ns (setup margin)
     - 7.09 (4.03)
     - 6.49 (4.59)
     - 6.96 (4.15)
     - 6.35 (4.72)
   * - ``comparator`` sampling window, ns
     - 0.74
     - 0.46
     - 0.72
     - 0.31
   * - ``comparator`` ``az2`` switch, kOhm (stored zero moved, mV)
     - 283 (0.048)
     - 13.6 (0.001)
     - 283 (0.134)
     - 7.1 (0.011)

Every block works at every crossing, and no row of the specification is
missed there. Two figures sit at the edge of a budget of the plan rather
than of a row. With slow devices and fast passives the follower output rests
at 0.149 V, just under the plan's 0.15 V for its source, while its sink
keeps 0.149 V across it against the 0.1 V that it needs. The ``az2`` switch
measures 283 kOhm at both slow crossings against the plan's 50 kOhm, and the
stored zero still moves by 0.13 mV at most after a 1 ke crossing, about 1 e
at the comparator input, so the budget figure is closed by this run. The
sampling window is narrowest (0.31 ns) with fast devices at the high
supply and slow passives. The project row ``phase_sampling_window`` holds it
above 0.2 ns at the sign-off corners.
