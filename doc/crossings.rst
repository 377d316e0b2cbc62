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
revision. The ``startup`` and ``bias`` rows, and the ``follower`` row at the two hot
crossings, come from runs after the start-up circuit of the bias was
changed, and the ``startup`` bench
is run after supply ramps of 1 us, 10 ns (``startup@ramp=10n``) and 100 us
(``startup@ramp=100u``). The ``injection``, ``config``, ``hits``, ``recovery`` and
``comparator`` rows come from runs of those benches after the pixel's top
was added, with the kit flip-flop of the ``comparator`` bench now simulated
from its extracted layout. The other rows come from an earlier run, whose
netlists those changes did not touch. Each is the worst over the bench's own sweep where it has one (the
loop bench's Cd of 0, 50 and 100 fF).

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold
     - ff_hot_low
     - ss_cold_passive_fast
     - ff_hot_passive_slow
   * - ``hits`` errors (``vth`` found, mV)
     - 0 (12.7)
     - 0 (16.6)
     - 0 (21.7)
     - 0 (16.2)
   * - ``recovery`` errors
     - 0
     - 0
     - 0
     - 0
   * - ``recovery`` return ramp, e (steepest phase)
     - 81.0 (206)
     - 86.6 (137)
     - 88.2 (169)
     - 79.3 (156)
   * - ``rise`` rise time, ns
     - 8.83
     - 6.78
     - 8.18
     - 6.62
   * - ``loop`` amplifier margin, deg
     - 66.3
     - 64.2
     - 65.4
     - 63.5
   * - ``loop`` compensation margin, deg
     - 164.2
     - 180
     - 164.5
     - 180
   * - ``startup`` settling after a 1 us ramp, us
     - 0.82
     - 0.96
     - 0.56
     - 0.91
   * - ``startup`` settling after a 10 ns ramp, us
     - 1.18
     - 1.01
     - 0.97
     - 0.87
   * - ``startup`` settling after a 100 us ramp, us
     - 0
     - 0
     - 0
     - 0
   * - ``bias`` Krummenacher tail, nA
     - 1.43
     - 2.36
     - 1.67
     - 2.15
   * - ``bias`` CSA baseline ``vbl``, V
     - 0.551
     - 0.425
     - 0.500
     - 0.516
   * - ``follower`` output level, V (gain)
     - 0.201 (0.856)
     - 0.194 (0.846)
     - 0.149 (0.854)
     - 0.284 (0.855)
   * - ``comparator`` offset, mV
     - 1.32
     - 3.13
     - 0.79
     - 2.61
   * - ``comparator`` decision time, ns (setup margin)
     - 7.64 (3.48)
     - 7.04 (4.05)
     - 7.53 (3.59)
     - 6.90 (4.16)
   * - ``comparator`` sampling window, ns
     - 0.89
     - 0.53
     - 0.88
     - 0.36
   * - ``comparator`` ``az2`` switch, kOhm (stored zero moved, mV)
     - 197 (0.070)
     - 12.7 (0.012)
     - 197 (0.127)
     - 6.7 (0.017)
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
band when the ramp ends, so the bench prints 0. The start-up change lowered
``vbl`` at the hot crossings by 5 and 21 mV, because the old kick device
leaked into ``vbp`` there, and the follower output moved with it. Two figures sit at the edge of a budget of the plan rather
than of a row. With slow devices and fast passives the follower output rests
at 0.149 V, just under the plan's 0.15 V for its source, while its sink
keeps 0.149 V across it against the 0.1 V that it needs. The ``az2`` switch
measures 197 kOhm at both slow crossings against the plan's 50 kOhm, and the
stored zero still moves by 0.13 mV at most after a 1 ke crossing, about 1 e
at the comparator input, so the budget figure is closed by this run. The
sampling window is narrowest (0.36 ns) with fast devices at the high supply
and slow passives. The project row ``phase_sampling_window`` holds it above
0.2 ns at the sign-off corners.
