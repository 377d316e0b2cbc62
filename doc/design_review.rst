Design review
=============

The plan of the channel was reviewed against the specification before any
design work, and a second reading of the plan followed. The table keeps each
fault that was shown with a failing case, its severity, the fix that the plan
or the design took, and the bench or run that covers it. "Covered" means that
the bench exists and prints the figure in every ``signoff run``; "later" names
the part of the work that is still to cover it, and that part is listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two common-source stages and a NOR gate invert the decision, so every
       crossing of the hits pattern is wrong.
     - high
     - Non-inverting path: stage 2 rises on a hit, and a kit ``and2`` with
       ``az2_n`` gates it and holds D low in reset without crowbar current.
     - Covered: ``comparator`` bench (``pattern_errors`` over the first
       crossing after reset, an empty crossing and a 1 ke crossing), ``hits``
       and ``recovery`` rows.
   * - 2
     - High-gain stages saturate on the wrong side of the threshold step and
       recover too late for the clock edge.
     - high
     - Stages of moderate gain (about 10) with time constants near 1 ns; the
       ``and2`` and the flip-flop give the final gain.
     - Covered: ``comparator`` bench (``decision_ns``, ``setup_margin_ns``)
       and the ``adjacent_hits`` row at every corner.
   * - 3
     - A falling return ramp, a negative threshold shift or a negative model
       disagreement fails a lone maximum.
     - high
     - ``ramp_e``, ``shift_e`` and ``agreement_e`` are printed as magnitudes.
     - Covered: ``recovery``, ``leakage`` and ``model`` benches. The model's
       tests take a model above and below the transistors and expect the same
       ``agreement_e``.
   * - 4
     - A strong-inversion reference gives a 3.2 nA tail and a 138 e return
       ramp at ff_hot.
     - medium
     - Reference core in weak inversion over rppd, so the tail scales as T/R.
     - Covered: ``bias`` bench (``i_kt_na``) and the ``return_ramp`` row at
       every corner, which takes the steepest compare phase over the whole
       return of a 20 ke pile-up. The ff, 60 C, 1.08 V crossing run comes
       with the corner work.
   * - 5
     - The auto-zero's two samples double the white noise at the decision, so
       the occupancy at 600 e is near 3e-6.
     - medium
     - The model weights the ``.noise`` spectrum by the two-sample difference
       and adds kT/C; the CSA input branch runs at 6 uA in the plan (4 uA
       in the design, see the design notes).
     - Covered: the ``model`` bench prints ``sigma_decision_e`` beside its
       ``enc_e``, with the single-sample figure ``sigma_unfiltered_e`` and
       ``ktc_e`` apart, and the project's ``noise_occupancy`` row holds the
       occupancy at 600 e under 1e-6 at every corner. The model's tests check
       that a white spectrum gives the square root of 2 and that a garbled or
       negative spectrum fails. The planted fault
       ``follower_filter_missing`` moves the occupancy past the row.
   * - 6
     - The compensation loop's gain is near one at DC and never crosses 0 dB,
       so its margin is undefined.
     - medium
     - The ``loop`` bench prints 180 degrees when the gain never reaches one,
       with the DC gain and the peak, worse of 0 and 0.5 nA leakage.
     - Covered: ``loop`` bench at Cd 0, 50 and 100 fF.
   * - 7
     - ``az1`` injection is not stored by stage 2 and the hit started while the
       switches were closed.
     - medium
     - Systematic offset absorbed by the global ``vth``, kept small with a
       CMOS switch and half-size dummies; hits arrive 1.5 ns into the compare
       phase.
     - Covered: ``comparator`` bench (``offset_mv``, ``offset_e``,
       ``vth_600_mv``), and the ``model_agreement`` row, for which the model
       takes the offset from its own comparator deck.
   * - 8
     - The Cth plate's step kicks the follower output near the 10 % level of
       a 750 e signal.
     - medium
     - ``rise`` holds the comparator in its compare state and reads the CSA
       output.
     - Covered: ``rise`` row.
   * - 9
     - A regular-Vt follower and an NMOS az switch have no headroom at
       ss_cold.
     - medium
     - Long-channel follower and CMOS switches with complementary phases.
     - Covered: ``follower`` bench (``sf_v``, ``sink_vds_v``, ``gain``) and
       ``comparator`` bench (``r_az1_kohm``, ``r_az2_kohm``,
       ``zero_memory_mv``). At ss_cold ``az2`` measures 197 kOhm on the
       extracted comparator, over the 50 kOhm budget, but its stored zero
       moves only 0.07 mV after a 1 ke crossing, because the inverter's gain
       divides the time constant (crossing runs).
   * - 10
     - Counted from the start of the supply ramp, the settling uses the whole
       2 us.
     - medium
     - ``start_us`` counts from the end of the ramp.
     - Covered: ``bias_startup`` row.
   * - 11
     - At ss_cold with Cd 100 fF the signal reaches the threshold too late.
     - medium
     - Function rows stand at Cd 50 fF; the datasheet shows threshold and
       timing over Cd 0 to 100 fF.
     - Covered: ``make characterise`` runs ``threshold`` at Cd 0, 50 and
       100 fF and ``hits`` at Cd 0 and 100 fF at tt and ss_cold, and the ENC
       over Cd 0 to 100 fF at every corner. Its results, failures included,
       are in ``doc/characterisation.csv`` and the datasheet.
   * - 12
     - Bisection benches on extracted netlists approach the CI time target.
     - medium
     - Brackets bounded near the expected switching point, nine to twelve
       samples each.
     - Covered: the wall time of the whole CI run on the extracted channel is
       given in the README.
   * - 13
     - Delay cells and the flip-flop clock switch about 140 fF at 40 MHz.
     - low
     - No delay cells. The closing delay comes from two stacked kit gates,
       whose slow edge runs one way only.
     - Covered: ``power`` bench prints ``vdda`` and ``vddd`` power apart.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Only the core is drawn, so a 0.1 fF coupling from ``az2`` to ``in`` in
       the top-level wiring would inject about 750 e in every empty crossing
       unseen.
     - high
     - Draw ``pixel_channel`` whole, with every block and its wiring, and run
       the binding rows on its extracted netlist.
     - Covered: ``pixel_channel`` is drawn whole, clean in DRC and LVS under
       ``signoff/pixel_channel.toml``, and every channel bench of
       ``signoff/pixel.toml`` simulates its extraction with every coupling
       between blocks. The extraction has no coupling from ``az2`` or
       ``az2_n`` to ``in``.
   * - 2
     - A routed clock tree can move the decision register's edge past the
       fall of D, and no constraint bounds it.
     - high
     - Constrain the decision input by the comparator's earliest fall against
       ``clk_ff`` at each corner, and simulate the routed netlist with its
       clock buffers.
     - Closed by the design: the decision flip-flop stays the kit cell inside
       the drawn channel, clocked by ``clk_ff`` from the phase generator, so
       no routed clock tree stands between the comparator and its sampling
       edge. The routed ``pixel_logic`` only gates ``hit`` into ``hit_out``,
       a combinational path that the flow times against a virtual
       ``clk_ff`` (``flow_setup_slack`` and ``flow_hold_slack`` rows). The
       transistor runs use the Yosys netlist of the flow, whose kit cells are
       simulated from the kit's own layouts. The routed netlist's port and
       hold buffers are not simulated at transistor level.
   * - 3
     - A dead reference leaves its outputs at their own final values, so a
       voltage-based settling time reads near zero.
     - high
     - ``startup`` times the currents that the outputs set against the live
       operating point and fails when they never get there.
     - Covered: ``bias_startup`` row, the project's ``bias_live_after_ramp``
       row on the core current at the end of the ramp, and the planted
       start-up fault.
   * - 4
     - ENC read with the comparator in reset is filtered by Cc into the
       self-biased first stage, about 20 % low.
     - medium
     - ``noise`` holds the comparator in its compare state, its floating
       inputs held through a bench resistance too large to matter above
       1 MHz, for both the noise and the charge gain.
     - Covered: ``enc`` and ``rise_time`` rows. Both benches print how far
       the held nodes sit from their zeros (``held_a_mv``, ``held_b_mv``) and
       fail their figure beyond 5 mV.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The busier pattern drew 24.9 uW at tt and the ``power`` bench
       24.0 uW, so 2 fF of drawn wiring on each of the six phase nets would
       put the extracted channel at or over 25 uW.
     - high
     - The schematic came to 22.49 uW before the layout: two-high stacks for
       ``az2`` and ``step_n``, a 0.75 uA follower sink and a 5.5 uA CSA
       input branch.
     - Covered: ``power`` row on the extracted channel. The ``power`` bench
       prints the phase generator, the comparator's ``and2`` and the
       flip-flop apart (``power_phase_uw``, ``power_gate_uw``,
       ``power_latch_uw``) from a copy of the logic blocks on supplies of
       their own.
   * - 15
     - The logic's netlist in every bench adds about 58 % to each time step,
       which takes CI past its target once the channel is extracted.
     - medium
     - Bisections run on ``pixel_channel``, and only the final pattern runs
       instantiate ``pixel``. CI is budgeted at 20 min.
     - Covered: the searches of ``hits``, ``recovery``, ``power`` and
       ``config`` run on ``pixel_channel`` and their pattern runs on
       ``pixel`` (``bench/pixel_dut.spice`` switches between the two). The
       wall time of the whole CI run is given in the README.
   * - 16
     - With the ``and2`` in a far logic row, 4 fF on ``out2`` costs about
       1 ns at ss_cold and the second 1 ke hit of the ``hits`` row is lost.
     - medium
     - The ``and2`` is drawn inside the comparator beside stage 2, and the
       phase generator and the flip-flop sit in one row under the
       comparator, never past the bias block.
     - Covered: the drawn comparator, the ``adjacent_hits`` row at ss_cold on
       the extracted channel and the ``comparator`` bench's
       ``setup_margin_ns`` and ``window_ns``.
