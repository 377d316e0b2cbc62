Pixel readout channel
=====================

The pixel reads one diode of a hybrid pixel sensor at the 40 MHz crossing
clock with no dead time. It is built in IHP SG13G2 on 1.2 V sg13_lv devices.
A charge-sensitive amplifier (CSA) with a regulated cascode integrates the
electrons of a hit on a 10 fF feedback capacitor, and a Krummenacher network
returns its output to the baseline at a constant current and absorbs the
sensor's leakage. A source follower in weak inversion drives an AC-coupled
two-stage comparator. The comparator stores a new zero while ``clk`` is high
(the 12.5 ns reset phase), and when ``clk`` falls a capacitive threshold step
of one tenth of ``vth`` pushes its input down, so that only a hit above the
threshold trips it during the compare phase. The kit flip-flop
``sg13g2_dfrbpq_1`` latches the decision on the next rising edge of ``clk``.
Because the comparator takes a new zero in every crossing while the CSA keeps
integrating, a hit does not blind the next crossing. A self-biased reference
in weak inversion biases every block.

Each pixel also holds a two-bit configuration register, which masks its
hits or connects the chip's calibration line to its 11 fF injection
capacitor through an analog switch.

::

    sensor   cal (global)                                         clk
      |        |                                                   |
      |   [injection]--Cinj 11f                                    |
      |        |                                                   v
      +--------+-> in -> [csa] -> [follower] -> [comparator] -> [dfrbpq] --+
      |  Cd, leakage      ^   |                    ^   ^                   |
      |             [feedback]+                  vth  phases               |
      |                                                                    |
      |   cfg_in -> [pixel_logic: mask, inject] -> cfg_out     hit <-------+
      |                   (masks hit, drives the switch)

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Port
     - Direction
     - Function
   * - ``in``
     - input
     - sensor bump, the sensor's electrons are collected here
   * - ``cal``
     - input
     - global calibration line, passed to ``Cinj`` when injection is enabled
   * - ``clk``
     - input
     - 40 MHz crossing clock, high for the reset phase
   * - ``rst_n``
     - input
     - active-low reset of the decision flip-flop and of the configuration
   * - ``vth``
     - input
     - global threshold voltage for the capacitive step
   * - ``cfg_clk``
     - input
     - configuration shift clock, rising edge, 10 MHz or slower
   * - ``cfg_in``
     - input
     - configuration data from the previous pixel
   * - ``cfg_out``
     - output
     - configuration data to the next pixel
   * - ``hit``
     - output
     - decision of the previous crossing, high for a hit, low when masked
   * - ``vdda``, ``vddd``
     - supply
     - analog and logic supplies
   * - ``vss``
     - supply
     - ground

Configuration register
----------------------

Two bits are shifted in on rising edges of ``cfg_clk``. ``cfg_in`` enters
the mask bit, the mask bit moves on into the injection enable, and
``cfg_out`` is the injection enable. To load a pixel, you shift its enable
bit first and its mask bit second. ``rst_n`` low clears both bits, so a pixel
leaves reset unmasked with its injection disabled.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 60

   * - Bit
     - Name
     - Reset
     - Function
   * - 0
     - ``mask``
     - 0
     - 1 holds ``hit`` low whatever the comparator decides
   * - 1
     - ``inject``
     - 0
     - 1 connects ``cal`` to ``Cinj``, 0 holds ``Cinj`` at ``vss``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Quantity
     - Range
   * - ``vdda`` and ``vddd``
     - 1.08 to 1.32 V, the same value
   * - Temperature
     - -30 to 60 C
   * - Crossing clock
     - 40 MHz, 50 % duty cycle
   * - Detector capacitance
     - 0 to 100 fF (rows at 50 fF)
   * - Detector leakage
     - up to 0.5 nA
   * - ``vth`` for a 600 e threshold
     - 15 to 31 mV over the corners, for a hit whose charge arrives 1.5 ns
       after ``clk`` falls; an earlier hit trips at less charge and needs a
       higher ``vth``
   * - Calibration step on ``cal``
     - 0 to 0.2 V, 14.6 mV for 1000 e

The Krummenacher slow node charges at nanoamperes, so the baseline settles
about 100 us after power-up. The bias itself settles within 2 us of the end
of the supply ramp.

Results
-------

The figures come from one run of ``make check`` on this revision, which simulates the
Magic extraction of the drawn channel and of the injection switch, with the
logic's kit cells extracted from the kit's own layouts. The worst corner of
tt (1.2 V, 27 C), ss_cold (1.08 V, -30 C) and ff_hot (1.32 V, 60 C) is
given. Noise figures are estimates from ``.noise``, because ngspice devices
are silent in transient.

.. list-table::
   :header-rows: 1
   :widths: 44 14 16 12 14

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - 1 ke hits in adjacent crossings, empty crossings silent, 600 e
     - 0 errors
     - 0 errors
     - every
     - extracted
   * - 1 ke hit in the crossing after a 20 ke hit
     - 0 errors
     - 0 errors
     - tt
     - extracted
   * - Return ramp across one compare phase
     - 130 e
     - 99.7 e
     - ff_hot
     - extracted
   * - Rise time, 10 to 90 %, 750 e, Cd 50 fF
     - 10 ns
     - 9.25 ns
     - ss_cold
     - extracted
   * - ENC at Cd 50 fF, 1 MHz to 1 GHz
     - 120 e rms
     - 87.9 e rms
     - ff_hot
     - extracted
   * - Phase margin, amplifier loop, Cd 0 to 100 fF
     - 55 deg
     - 65.1 deg
     - ff_hot
     - extracted
   * - Phase margin, compensation loop, Cd 0 to 100 fF
     - 55 deg
     - 163.8 deg
     - ss_cold
     - extracted
   * - Threshold dispersion, 30 mismatch samples
     - 90 e rms
     - 78.1 e rms
     - tt
     - extracted
   * - Threshold shift with 0.5 nA leakage at 60 C
     - 100 e
     - 6.3 e
     - ss_cold
     - extracted
   * - Power at 40 MHz, 600 e threshold
     - 25 uW
     - 24.35 uW
     - tt
     - extracted
   * - Bias settled after the supply ramp
     - 2 us
     - 0.84 us
     - ss_cold
     - extracted
   * - Model S-curve 50 % point against the transistor switching charge
     - 40 e
     - 6.2 e
     - tt
     - model and extracted
   * - Noise occupancy per crossing at 600 e
     - 1e-6
     - 7.4e-7
     - ff_hot
     - model
   * - Crossings after a 20 ke hit silent, Cd 0 and 50 fF
     - 0 errors
     - 0 errors
     - every
     - extracted
   * - Crossings after a 20 ke hit silent, Cd 100 fF
     - 0 errors
     - 1 error, missed
     - every
     - extracted
   * - Masked pixel, 1 ke hits reported
     - 0 errors
     - 0 errors
     - every
     - extracted
   * - 1 ke step on ``cal``, enabled pixel reports it, disabled one does not
     - 0 errors
     - 0 errors
     - every
     - extracted
   * - Logic testbench failures and unknown outputs after reset
     - 0
     - 0
     - RTL
     - Icarus
   * - Routed logic, setup and hold slack, slow and fast, 5 % derate
     - 0 ns
     - 3.90 ns, 0.137 ns
     - slow, fast
     - routed
   * - Routed logic, routing and antenna violations
     - 0
     - 0
     -
     - routed

The stretch ENC row (90 e) is met at every corner, and the stretch
dispersion row (50 e) is missed.

Noise occupancy
---------------

At a 600 e threshold an empty crossing reports a hit with the probability
0.5 erfc(600 / (sqrt(2) sigma)), where sigma is the noise at the decision.
The model takes sigma from the ``.noise`` spectrum of the extracted
amplifier, weighted by the comparator's response at the decision minus the
zero that ``az1`` stored 12.4 ns earlier, and adds the comparator's own noise
and kT/C of both zeros.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 22 18

   * - Corner
     - ENC at 50 fF
     - Noise at the decision
     - Occupancy at 600 e
     - Limit
   * - tt
     - 80.2 e
     - 114.7 e
     - 8.4e-8
     - 1e-6
   * - ss_cold
     - 70.0 e
     - 104.4 e
     - 4.5e-9
     - 1e-6
   * - ff_hot
     - 87.7 e
     - 124.7 e
     - 7.4e-7
     - 1e-6

Every corner is under 1e-6. Source: model, parameters from the extracted
blocks, the ``model`` bench of one ``make check`` run at each corner. At
ff_hot, where the margin is smallest, the noise at the decision is made of
111.1 e of amplifier noise seen through the comparator, 26.5 e of the
comparator's own and 49.9 e of kT/C from the two zeros.

A matrix with one global ``vth`` and no trim spreads its thresholds by the
pixels' dispersion, so its average occupancy is that of a pixel whose noise
is the noise at the decision and the dispersion added in quadrature. The
table gives the average at the measured dispersion of 78.1 e rms (the
``dispersion`` row of the same run) and the largest dispersion that still
holds the average at 1e-6. The project row ``matrix_occupancy`` asks for at
least 70 e rms and is missed at tt and ff_hot; the measured dispersion is
above what either corner allows. Source: model, parameters from the
extracted blocks, the ``model`` bench of one ``make check`` run at each
corner.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30

   * - Corner
     - Matrix average at 78.1 e rms
     - Dispersion allowed for 1e-6
   * - tt
     - 7.6e-6
     - 52.7 e rms
   * - ss_cold
     - 2.1e-6
     - 71.0 e rms
   * - ff_hot
     - 2.3e-5
     - 19.8 e rms

Curves
------

.. figure:: scurve.png

   S-curves at the ``vth`` that the model sets for 600 e at each corner,
   with the transistor switching charge at tt. Source: model, parameters
   from the extracted blocks, ``make characterise``.

.. figure:: enc_cd.png

   ENC against detector capacitance. The points are ``.noise`` runs of the
   extracted blocks (``noise`` bench at each Cd), the lines the model's fit
   of white and 1/f series noise and parallel noise. Source: extracted
   blocks and model, ``make characterise``.

.. figure:: threshold_temp_supply.png

   Switching charge at a fixed ``vth`` of 25 mV over temperature and supply,
   typical devices, no mismatch. Source: extracted channel, ``threshold``
   bench in ``make characterise``.

.. figure:: hit_transient.png

   A 1 ke hit 1.5 ns into a compare phase at tt, with ``vth`` set for
   600 e. Source: extracted channel and injection switch, the logic's kit
   cells from their layouts, ``transient`` deck in ``make characterise``.

.. figure:: pixel_channel_layout.png

   The drawn channel, 68.0 x 93.3 um. Source: ``make plots`` from the GDS
   that ``make layout`` builds.

Every point of the characterisation, including the runs at Cd 0 and 100 fF
that no row holds, is recorded in ``characterisation.csv`` beside this
document, failures too. At a fixed ``vth`` of 25 mV the switching charge
grows with Cd, from 477 e at 0 fF to 919 e at 100 fF at tt, because a larger
Cd slows the rise and the decision sees less of the signal. At ss_cold with
Cd 100 fF it lies beyond the search's 1400 e bracket, which the file records
as a failed point. With ``vth`` set for 600 e, the ``hits`` pattern has no
error at Cd 0 and 100 fF at tt and at ss_cold. Because the threshold in
electrons also moves with the supply (873 e at 1.08 V and 563 e at 1.32 V at
tt), you must set ``vth`` at the operating supply and temperature.

Calibration
-----------

To measure a pixel's threshold in electrons, you enable its injection, raise
``cal`` by a step V at least one whole crossing before the compare phase in
which it falls, and lower it 1.5 ns into that compare phase. A rise in the
reset phase just before that compare phase leaves the step unreported,
because the CSA is still moving from the rise when the comparator takes its
zero; the ``config`` bench raises ``cal`` 34 ns before the fall. The fall
injects Cinj times V, 1000 e for 14.6 mV, as electrons. The rise injects the opposite charge, which moves the CSA output
away from a hit and returns within a few microseconds. Repeating the pattern
over a range of steps gives the calibration S-curve, whose 50 % point is the
threshold and whose width is the noise at the decision. You can fit a
measured S-curve with ``python3 -m model.scurve FILE``, as the README
describes. The ``config`` bench
runs one such pattern with a 1 ke step at every corner. Note that ``Cinj``
follows the capacitor corner by about 10 %.

Design
------

Bias currents
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 16 50

   * - Branch
     - Current at tt
     - Reason
   * - CSA input branch
     - 4 uA
     - sets the input device's gm, and with it the ENC and the rise time
   * - CSA booster
     - 0.5 uA
     - keeps the cascode node near 0.3 V at every corner
   * - Follower sink
     - 0.75 uA
     - follower output near 0.25 V, time constant about 2.3 ns into its loads
   * - Comparator stage 1
     - 2 uA
     - gain near 10 and a time constant near 1 ns
   * - Krummenacher tail
     - 1.8 nA (1.3 to 2.4 nA)
     - ramp under 130 e at ff_hot, 0.5 nA leakage absorbed at ss_cold
   * - Bias core
     - 0.25 uA
     - weak-inversion beta multiplier, current as T/R

Capacitors
~~~~~~~~~~

Every capacitor is a ``cap_cmim`` (about 1.5 fF/um2, 10 % corner spread).

.. list-table::
   :header-rows: 1
   :widths: 20 14 60

   * - Capacitor
     - Value
     - Reason
   * - ``Cf``
     - 10 fF
     - keeps a 20 ke hit within the CSA output range
   * - ``Cinj``
     - 11 fF
     - test charge of 1000 e for 14.6 mV on ``cal``
   * - ``Ck``
     - 150 fF
     - holds the slow mirror through a compare phase after a large hit
   * - tail hold
     - 96 fF
     - keeps a large output step from lifting the Krummenacher tail node
   * - follower filter
     - 34 fF
     - band-limits the follower output, and no larger, so that the output settles before the next zero after a large hit
   * - ``Cc``
     - 40 fF
     - ten units of ``Cth``'s size, so the threshold step ratio tracks
   * - ``Cth``
     - 4 fF
     - threshold step of one tenth of ``vth`` at the comparator input
   * - stage 2 coupling
     - 20 fF
     - several times the inverter's gate load
   * - bias filters
     - 215, 55, 37 fF
     - hold ``vbp``, ``vbn`` and ``vbl`` against the switching of the loads

Device sizes
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 18 60

   * - Device
     - W / L (um)
     - Reason
   * - CSA input
     - 10 / 0.3, 4 fingers
     - weak inversion at 4 uA with a gate load of about 7 fF against Ct
   * - CSA cascode
     - 4 / 1
     - low Vt from the longer channel, small cascode node
   * - CSA load
     - 16 / 2, 16 fingers
     - 4 uA from ``vbp`` with the reference's unit size
   * - Krummenacher pair
     - 0.5 / 1 each
     - small gates, so a large step couples little charge into the tail
   * - Krummenacher tail
     - ten 1 / 1 in series
     - nanoampere tail from the ``vkt`` diode, 1.4 units wide
   * - slow mirror
     - 0.3 / 20 each
     - VGS near 0.1 V, so the diode saturates at nanoamperes
   * - follower
     - 4 / 1, two fingers
     - W/L of 4 keeps it in weak inversion, so it settles fast at 0.75 uA
   * - comparator stage 1
     - 2 / 0.3 with a 0.15 / 1 diode
     - gain near 10, the diode clamps the wrong side of the step
   * - comparator stage 2
     - 0.2 / 1 and 0.45 / 1
     - self-biased inverter at the ``and2``'s trip point
   * - zero switches
     - 0.3 / 0.13, CMOS
     - under 50 kOhm at the zero point, dummies on the floating nodes
   * - injection switch
     - 0.3 / 0.13, CMOS, 0.15 / 0.13 hold
     - 11 fF settles in under 1 ns, little charge on the enable edges

Layout
------

The channel is drawn by one klayout.db script per block (``layout/``), on
the kit's PCells and standard-cell layouts. The analog blocks form one
column from the bump side, with the comparator's ``and2`` beside stage 2 and
the phase generator and decision flip-flop in one row under the comparator.
The injection switch is drawn as its own block of 5.2 x 3.8 um. The pixel's
logic is placed and routed by the kit's OpenROAD flow (``flow/``), whose
routed block measures about 29 x 29 um with its own supply grid.

Known limits
------------

- The stretch dispersion row is missed (78.1 e rms against 50 e rms).
- After a 20 ke hit at Cd 100 fF the next, empty crossing reports a hit at
  every corner (``echo`` bench). At Cd 0 and 50 fF it stays silent.
- The characterisation points and the curves above were recorded before the
  follower was resized and the Krummenacher tail lowered, and have not been
  run again since.
- The occupancy rests on the model's weighting at the decision. Weighting
  the follower's spectrum by the two-sample difference alone, with no
  response of the comparator, gives 152 to 165 e over the corners and an
  occupancy above 1e-6 (``sigma_unfiltered_e``).
- The transistor runs use the logic's Yosys netlist. The port and hold
  buffers that the flow adds are timed by the flow but not simulated.
- An edge of the injection enable puts 34 to 89 e on the input for a moment
  (``injection`` bench, ``edge_peak_e``). Change the configuration outside
  data taking.
