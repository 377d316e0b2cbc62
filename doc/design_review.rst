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

Review of the drawn channel and of the plan for three comparators
-----------------------------------------------------------------

Once the whole channel was drawn and the model, the logic and the flow were
in place, the netlists, benches and documents were read again, single
benches were run on the extraction, and the README was followed from a
fresh clone. The plan's sections on a comparator for three thresholds and
on the flash converter were then checked by hand calculation against the
specification and the landed netlists. Findings 17 to 21 concern the
design, 22 and 23 the product, and 24 to 28 the plan for three comparators.
No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Stage 2 is zeroed at its own trip point and the ``and2`` input rests
       just below its trip through the compare phase, so both draw static
       current (about 5 uW from ``vdda`` in the comparator and 1 to 3.5 uW
       in the ``and2``, with ``vth``). Over eight mismatch samples at tt the
       pixel draws 23.2 to 25.7 uW, so about one pixel in five is over
       25 uW, and three such comparators would need about 40 uW.
     - high
     - The gain after stage 1 comes from a clocked latch or another stage
       without static current at rest, with every node at a rail outside
       its transition. The budget at tt on the extracted layout is 2.5 uW
       for the comparator, 3 uW for the phase generator and 18 uW for the
       pixel.
     - Later, with the comparator redesign (``latch_comparator`` in
       ``signoff/pending``): the ``power`` row, the project
       row ``power_mismatch`` (every one of 20 mismatch samples at tt, at
       one fixed ``vth``, under 25 uW) and the ``comparator`` bench's own
       ``power_uw``. Today the ``power`` row alone covers it.
   * - 18
     - Without trim a matrix at one global 600 e threshold averages its
       occupancy over the threshold dispersion. With 112 e of noise at the
       decision and 63 e of dispersion, Q(600 / sqrt(112^2 + 63^2)) is
       1.6e-6 at tt and about 5e-6 at ff_hot, against 3e-7 for a nominal
       pixel.
     - high
     - Cut kT/C of the two zeros (51 to 60 e) to 35 e or less within the
       follower's load, bring the noise at the decision to 105 e or less at
       ff_hot, and work the dispersion toward 50 e.
     - Covered: the project row ``matrix_occupancy`` on the model's
       ``dispersion_allowed_e`` (at least 70 e rms at every corner), which
       misses today and stands in ``signoff/pending``. The model also prints
       the matrix average ``occupancy_matrix_600`` at the dispersion of the
       last sign-off run.
   * - 19
     - The decision sees only 0.54 to 0.72 of the follower's peak, so the
       threshold follows the chain's speed. At a fixed ``vth`` of 25 mV it
       is 477, 688 and 919 e at Cd 0, 50 and 100 fF, and 873 and 563 e at
       1.08 and 1.32 V, so a supply drop across a matrix moves the
       thresholds.
     - medium
     - The strobe sits as late in the compare phase as the flip-flop allows,
       and the datasheet gives the threshold against ``vth``, Cd, supply and
       temperature with its slope.
     - Covered: ``make characterise`` records the threshold at three
       ``vth`` values with its slope and offset at every corner, and the
       ``hits`` pattern at one fixed ``vth`` over 1.08, 1.2 and 1.32 V at
       tt, beside the sweeps over Cd, temperature and supply.
   * - 20
     - After a 10 ns supply ramp at ss_cold the bias settles 2.06 us after
       the ramp (``vbl`` last), over the 2 us limit. The bench ramps only
       over 1 us, and its stand-in loads no longer match the channel (24 CSA
       load fingers against 16).
     - high
     - The start-up kick stays on until the core nears its operating point.
       The bench takes the ramp time as a parameter and loads the bias as
       the channel does.
     - Later, with the comparator redesign (``latch_comparator`` in
       ``signoff/pending``): the project row ``bias_startup_fast_ramp`` at a 10 ns ramp at every corner. Today the
       ``bias_startup`` row covers the 1 us ramp only.
   * - 21
     - Over 30 samples at ff_hot the return ramp is 101.6 e on average with
       a sigma of 9.6 e and 119.7 e at worst, so 130 e lies 3 sigma out,
       about one pixel in 700. The tail mirror runs from a 1.3-unit diode in
       the bias block to a ten-unit stack in the feedback block.
     - medium
     - Draw the ``vkt`` diode inside the tail array, common-centroid and
       with more area, and judge the ramp at the mean plus 4.5 sigma.
     - Later, with the pixel drawn for a matrix (``matrix_return_ramp`` in
       ``signoff/pending``).
   * - 22
     - In a fresh clone ``make sim`` stopped at once for want of the logic's
       netlist, ``make logic`` exited 0 with 5496 failures under the planted
       mask fault, and a measured S-curve could only be fitted from Python.
     - medium
     - Every make target builds what it needs and fails on a failed bench.
       ``python3 -m model.scurve FILE`` fits a file and fails with the file
       and the line.
     - Covered: ``make sim`` and ``make logic`` from a fresh clone, with
       ``make logic`` failing under the planted ``logic_mask_inverted``
       fault, and the pytest cases of the S-curve command line on a known
       curve, a non-numeric field, a file that is not UTF-8 and a missing
       file.
   * - 23
     - The datasheet cannot place or bias a pixel. It has no pin table or
       abstract, no DC level at ``in``, no threshold slope or offset against
       ``vth``, no load per pixel on ``vth``, ``cal`` and ``clk``, no
       ``clk`` to ``hit`` delay or configuration setup and hold, and power
       per supply at tt only, and the top ``pixel`` is a netlist with 2 fF
       wire estimates.
     - medium
     - An integrator's section in the datasheet and a drawn pixel with an
       abstract view.
     - Later, with the pixel drawn for a matrix (``matrix_integration`` in
       ``signoff/pending``). The threshold's slope and offset against
       ``vth`` are recorded by ``make characterise`` already.
   * - 24
     - A strobe 11 ns into the compare phase would need about 32 kit delay
       cells (about 54 uW), whose delay spreads 2.2 times over the corners.
       Set for tt it lands after ``clk`` rises at ss_cold and both 1 ke hits
       of ``hits`` are lost. Set for ss it strobes only 3.6 ns after the hit
       at ff_hot.
     - high
     - The latch is strobed by the rising edge of ``clk``, the flip-flops
       follow on ``clk_ff`` after the latch's resolve time and setup, and
       the zero switches close and the latch resets after the hold.
     - Later, with the comparator redesign (``latch_comparator`` in
       ``signoff/pending``): the ``comparator`` bench's ``strobe_margin_ns`` (strobe to ``clk_ff``) and ``reset_margin_ns``
       (``clk_ff`` to reset) at every corner and in the crossing runs, and
       the ``adjacent_hits`` row at every corner.
   * - 25
     - In binary mode a disabled comparator clamps node ``a`` and puts its
       Cc whole on the follower, whose time constant goes from 3.25 to about
       8.5 ns, so about 7 % of a hit above 5 to 7 ke is reported again in
       the next, empty crossing. Turning the flash on kicks the follower by
       about +150 mV (about 12 ke lost in that crossing), and turning it off
       from the asynchronous chain by about -180 mV.
     - high
     - The enable gates only the latch, its strobe and the Cth plate, and
       every stage 1 stays biased and zeroed. ``flash`` passes through a
       shadow bit synchronised to ``clk_ff``, and disabled strobes and
       flip-flop clocks are gated.
     - Later, with the flash converter (``flash_adc`` in
       ``signoff/pending``): an empty crossing after 20 ke in binary mode
       at every corner, and ``flash_mode_change`` with hits and empty
       crossings around the change at every corner.
   * - 26
     - Through Cth (4 fF) and Cc each threshold plate step moves the shared
       follower output by about 0.04 of the step, 11 mV at tt and 17 mV at
       ff_hot for a 6 ke ``vth3``. With a 3.5 ns time constant 4 % of it is
       left at the decision, which moves the hit threshold by 60 to 73 e
       against 20 e. A larger Cc for kT/C slows the follower, so sizing
       alone cannot meet every budget.
     - high
     - A capacitor from each comparator's input to a plate switched
       opposite to Cth cancels the kick where it starts.
     - Later, with the flash converter (``flash_adc`` in
       ``signoff/pending``): ``threshold_interaction`` with ``vth3`` up to
       the top of its range on both step edges, at every corner.
   * - 27
     - Stage 1's stored zero removes its own offset but not the latch's,
       which only stage 1's gain of about 10 divides. Small latch devices
       give about 18 mV, 1.8 mV at ``a`` (about 130 e), and a dispersion
       near 145 e against 90 e.
     - high
     - Keep the latch's offset under 0.4 mV referred to ``a``, with an
       auto-zeroed preamplifier biased only from the release of the zero to
       the strobe, or with latch devices large enough.
     - The ``dispersion`` row over 30 mismatch samples with every device
       varied covers it today. Later, with the comparator redesign
       (``latch_comparator`` in ``signoff/pending``): the
       ``comparator`` bench's latch offset ``latch_offset_mv`` at every
       corner.
   * - 28
     - The flash power budget of 23.1 uW was a schematic sum. The drawn
       wiring adds about 2 uW, resetting the latches to a rail switches at
       least 8 fF each (about 0.5 uW) and a faster follower adds 0.4 uW,
       about 26.6 uW in all.
     - high
     - Budgets on the extracted layout: 20 uW in binary mode with three
       comparators, 23.5 uW in flash mode, and every mismatch sample under
       25 uW. Comparators 2 and 3 run stage 1 at a lower current, and
       disabled strobes and clocks are gated.
     - Later, with the flash converter (``flash_adc`` in
       ``signoff/pending``): ``flash_power`` at tt and its run over 20
       mismatch samples.

Note that kT/C alone cannot bring the noise at the decision to 105 e at
ff_hot, where the amplifier's part is already 105 e. The later strobe, which
raises the share of the follower's peak at the decision, is the larger
lever. Three comparators double the devices of every channel bench, so CI is
budgeted at 25 min.

Review after a large hit
------------------------

The drawn channel was run with an empty crossing after a 20 ke hit at every
corner and at Cd 0, 50 and 100 fF. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - A 20 ke hit is reported again in the next crossing, since the
       follower has not settled from the kick of ``az1`` at the next zero.
     - high
     - Follower at a W/L of 4 in weak inversion, 34 fF filter.
     - ``empty_after_large_hit`` rows (Cd 100 fF pending)
