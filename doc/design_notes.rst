Design notes
============

Each design failure met while the channel was brought up is kept here with
its cause and its fix. Figures come from the schematic, run one bench at a
time with ``signoff sim signoff/pixel.toml BENCH --corner CORNER``, unless a
note says otherwise.

Comparator
----------

Stage 2 zero against the gate trip point
   The first stage 2 was an NMOS common-source stage with a PMOS current
   load from ``vbp``. Its zero sat at 0.41 V at tt while the kit ``and2``
   trips at 0.61 V, and the two moved apart over the corners (zero 0.52 to
   0.60 V against a trip of 0.54 V at ss_cold, 0.30 to 0.43 V against 0.67 V
   at ff_hot). The ``vth`` search of the ``hits`` bench then ran into its
   bracket. Stage 2 is now a self-biased inverter (NMOS w=0.15u l=1u, PMOS
   w=0.45u l=1u) whose zero is its own trip point, which follows the
   ``and2`` trip over the corners.

Closing delay and logic power
   Four stacked kit gates delayed the closing of the zero switches by
   0.74 ns and the phase generator alone drew 7.2 uW from ``vddd``, which
   put the channel at 25.47 uW (``power``, tt). Two stacked gates close
   ``az1`` 0.43 ns after ``clk`` rises, still well after the flip-flop edge
   (0.08 ns), and ``decision`` falls 0.63 ns after ``clk``. The channel draws
   23.96 uW.

Power margin for the layout
   The channel drew 24.04 uW at tt (``power``), which left too little for
   the drawn wiring on the phase lines. Splitting the logic supply showed
   the phase generator at 5.73 uW, the comparator's ``and2`` at 1.85 uW and
   the flip-flop at 1.23 uW, and the ``and2`` alone drew 2.24 uA through the
   compare phase because its input rests near its own trip point. Three
   changes brought the channel to 22.49 uW: the ``az2`` and ``step_n`` gates
   are two-high stacks instead of four-high ones (0.46 uW, comparator offset
   within 0.2 mV at every corner), the follower sink runs at 0.75 uA instead
   of 1 uA (0.5 uW), and the CSA load has 22 fingers instead of 24, so the
   input branch runs at 5.5 uA (0.6 uW). ENC at ff_hot fell from 91.1 e to
   88.5 e, because the follower adds less noise at the lower current, and
   the rise time at ss_cold went from 6.24 ns to 6.68 ns. A longer stage 2
   inverter (l=2u) saved another 1.05 uW, but it doubled the comparator
   offset to 6.4 mV and moved the stored zero by 2.96 mV after a 1 ke
   crossing at ss_cold, so it was not kept. The CSA went down to 4 uA later
   (Power at the operating threshold).

Switching point at the slow corner after extraction
   With every block drawn and the channel extracted whole, the ``hits``
   bench could no longer find a ``vth`` for 600 e at ss_cold (it ran into
   zero), and at ss with 60 C even 1400 e did not trip the comparator at the
   fixed 25 mV of ``leakage``. The switching point at a ``vth`` of zero had
   risen from about 310 e (schematic, tt) to about 540 e (extracted, tt),
   because the extracted CSA, follower and comparator are slower and the
   signal arrives later in the compare phase. Running one extracted block at
   a time at tt put most of it on the comparator (``vth`` 19.7 mV against
   about 32 mV for the others). Shorter wiring on ``out`` (16.3 fF down to
   13.8 fF) and a smaller follower filter each won only 2 to 3 mV. The NMOS
   dummy at ``a`` is now 0.22 um wide instead of half the switch. Its extra
   charge lifts ``a`` when ``az1`` opens, so the switching point at a ``vth``
   of zero falls, and ``vth`` for 600 e is 9.6 mV at ss with 60 C and 21 mV
   at tt on the extracted channel. A full-size dummy (0.3 um) moved it by
   43 mV, which left empty crossings tripping at a ``vth`` of zero.

Power at the operating threshold
   The ``power`` bench ran at a fixed ``vth`` of 25 mV. Once the dummy moved
   the switching point, that ``vth`` gave about 620 e instead of the 780 e it
   had given on the extracted channel before, and the channel read
   25.48 uW. The comparator's ``and2`` draws its crossover current while its
   input rests below its trip point in the compare phase, and how far below
   depends on the threshold, so ``power`` now searches ``vth`` for 600 e at
   the corner first. At that point the ``and2`` draws 4.0 uW. Widening the
   stage 2 NMOS to move its zero further under the ``and2`` trip cost more in
   stage 2 than it saved in the ``and2`` (0.45 um: 25.38 uW). The CSA input
   branch now runs at 4 uA (16 load fingers), and stage 2's NMOS is 0.2 um
   wide. The channel draws 24.54 uW at tt, the rise time at ss_cold is
   8.8 ns and the ENC at ff_hot 85.5 e (extracted).

Stretch rows
   The stretch ENC row (90 e) is met at every corner on the extracted
   channel, 85.5 e at ff_hot, because the follower adds less noise at
   0.75 uA. For the stretch dispersion row (50 e) one attempt was made: a
   stage 1 diode of l=2u instead of 1u, which raises the stage 1 gain, so
   that the ``and2`` and stage 2 mismatch counts less at the input. Over the
   same 30 samples at tt on the extracted channel the dispersion went from
   63.2 e to 64.7 e rms, at the same power, so it was not kept and the row
   stays missed.

Stage 2 zero switch at ss_cold
   With w=0.3u devices the ``az2`` switch measures 283 kOhm at its zero
   point at ss_cold (``comparator``), against the 50 kOhm of the ss_cold
   headroom budget. Stage 2's zero sits near 0.50 V on 1.08 V, where both
   devices are close to their threshold. A 1.3u NMOS with a 2u PMOS brought
   it to 35 kOhm, but the threshold dispersion rose from 52.6 e to 79.2 e
   rms (``threshold``, tt) and the and2 and the phase generator drew 2.3 uW
   more, which put the channel at 26.25 uW. Skewing the stage 2 inverter to
   win the power back raised the dispersion to 88.3 e.

   The budget assumed that the switch alone sets the time constant. The
   inverter's own gain A divides it, so the zero settles with R C / (A + 1),
   about 0.6 ns for 283 kOhm and 22 fF. The ``comparator`` bench now prints
   how far the stored zero moves after a 1 ke crossing (``zero_memory_mv``),
   0.25 mV at ss_cold, which is about 2 e at the comparator input. The
   switch stays at w=0.3u, and the budget figure stays open with this
   reason on the pending list.

Comparator with a latch
-----------------------

A comparator rebuilt around a clocked latch was designed and drawn, and
then kept out of the channel, because its threshold dispersion missed the
specification's limit. The channel keeps the auto-zeroed two-stage
comparator with its ``and2``. The latch comparator had stage 1 and its
threshold step, a reference node ``b`` that stores stage 1's zeroed output,
a PMOS-input latch strobed by ``clk``'s rising edge with its inputs isolated
while it evaluates, a kick-cancelling capacitor and an enable, and a phase
generator whose flip-flop clock follows ``clk`` by the latch's resolve time.
On its schematic the pixel drew 15.2 uW at tt (9.09 uW from ``vdda``, 6.14
uW from ``vddd``), ``hits`` gave no errors at the three corners, and the
model put the noise at the decision at 98, 90 and 103 e at tt, ss_cold and
ff_hot (kT/C 32.6, 32.8 and 31.4 e), so 79, 88 and 72 e of dispersion were
allowed for a matrix average of 1e-6. The notes below record what failed.
Figures come from its schematic, with ``signoff sim signoff/pixel.toml BENCH
--corner CORNER --schematic``, unless a note says otherwise.

Threshold dispersion
   At a fixed ``vth`` of 95 mV the ``threshold`` bench over 30 mismatch
   samples at tt gave 148 e rms (124 to 866 e), against 90 e. With the
   earlier bias netlist it gave 110 e over 12 samples, so the bias was not
   the cause. The comparator bench alone gave 0.73 mV rms of offset at a
   ``vth`` of zero over 12 samples (about 55 e). In the channel, stage 1 has
   not settled at the strobe, because the hit is still rising, so its gain
   at the decision is near 10 rather than 19 and the latch's own offset of
   about 11 mV rms reaches the input nearly whole. Stage 1 at 2 uA with 4 fF
   gate capacitors gave 113 e over 12 samples, and a latch with 4u x 0.4u
   inputs and 1u x 0.3u cross-coupled devices (6 to 7 mV rms alone) gave
   87 e, at the limit, while drawing more than the 2.5 uW budget. An
   auto-zeroed preamplifier between stage 1 and the latch, as the plan
   allows, is the fix that remains.

Phase generator on the extraction
   The drawn phase generator with the rhigh delay drew 9.4 uW at tt against
   3.6 uW on the schematic. The delayed clock rose in 2.8 ns (10 to 90 %)
   with the extracted wiring, and the ``nand2`` that takes it conducted
   through both halves for about a nanosecond on each edge, about 50 fC of
   the 108 fC drawn at the rising edge. The extracted phase lines to the
   comparator account for most of the rest.

Latch outputs on the first drawing
   The first drawing of the latch coupled its two outputs by 2.72 fF and
   loaded ``o2`` with 2 fF more than ``o1``, and every crossing was reported
   as a hit, even with 22 mV against it at the latch inputs. Outputs drawn
   apart with shields between them gave 0.15 fF of coupling and matched
   loads within 0.02 fF, and the comparator bench then passed on its
   extraction, with 3.9 uW in the comparator.

Latch resolve time against the flip-flop clock
   With the flip-flop clock two stacked gates after ``clk`` (0.43 ns at tt),
   the latch had resolved an empty crossing 24 ps before the sampling edge,
   inside the flip-flop's setup time, and every crossing was reported as a
   hit. At ss_cold the latch takes 0.7 to 0.9 ns for 5 to 12 mV at its
   inputs, so the clock needs about 1.4 ns there. Four stacked gates gave
   0.73 ns at tt and six gave 1.68 ns at ss_cold, but the six-stage chain
   drew 7.4 uW, each stacked gate 0.7 uW. The delay became an rhigh
   resistor of about 130 kOhm on the clock line into a ``nand2``: the clock
   edge is 1.06 ns late at tt, the strobe margin is 0.68, 0.97 and 0.45 ns
   at tt, ss_cold and ff_hot, and the phase generator drew 3.59 uW at tt on
   its schematic. The resistance rises at cold and at the slow resistor
   corner, which follows the latch's own slowing.

Latch offset
   A PMOS-input latch with 2u x 0.13u input devices and minimum cross-coupled
   devices showed 11 mV rms of offset over 16 mismatch seeds in a deck of
   the latch alone, and 4u x 0.2u inputs still 10 mV, because the short
   cross-coupled pairs dominate (the kit's length mismatch is 2 nm rms,
   1.5 % of a 0.13 um gate). Larger devices brought 6 to 7 mV but drew
   2.3 uW. Stage 1 with its weak diode load had a gain of only 5.7 at
   1.5 uA, which would have put the latch's offset at 1.8 mV at ``a``. The
   diode was removed and the input device made 2u x 0.5u, for a gain near
   19 when settled, and the latch used 2u x 0.2u inputs and 0.5u x 0.2u cross-coupled devices,
   about 10 mV rms, so about 0.5 mV rms at ``a``.

Kickback onto out1 and b
   When the latch is strobed its tail rises by about 0.6 V and kicks both
   input gates. ``out1`` (a high-impedance stage output with a few fF) moved
   by 245 mV and ``b`` (20 fF) by 110 mV, so a hit that had put ``out1``
   43 mV below ``b`` before the strobe was read as an empty crossing. Equal
   capacitance on ``b`` did not track the stage's output. The latch gates
   were then isolated from ``out1`` and ``b`` by NMOS switches on ``strobe_n``
   while the latch evaluates, each gate holding its sample on 8 fF, so the
   kick lands on two equal nodes. The offset at a ``vth`` of zero went from
   9.3 mV to 0.26 mV at the follower output at tt.

Three comparators on the follower
   The follower bench loaded by three held comparators gave a time constant
   of 5.75 ns at tt, against 3.5 ns. A sink of 1.1 uA instead of 0.75 uA
   and a filter capacitor of 18 fF instead of 30 fF gave 3.41 ns, and ENC at
   Cd 50 fF rose from 76.0 to 84.2 e at tt. The drawn comparator loaded the
   follower more, 6.09 ns with three. The channel's follower is unchanged.

Threshold step kick
   A cancelling capacitor sized by charge balance alone (Cth times Cc over
   the capacitance at ``a``) left 0.73 mV on the follower output at the
   strobe for a ``vth`` of 0.35 V (``kick``, tt). The step drives stage 1's
   output up by several hundred mV, which pulls ``a`` further through the
   Miller capacitance of the input device. Sweeping the capacitor gave 1.04,
   0.87, 0.61, 0.37 and 0.10 mV for 1.2, 1.35, 1.58, 1.8 and 2.1 um squares,
   and 2.1 um was drawn. On the extraction the same capacitor left 1.16 mV.

Echo of a large hit
   A 20 ke hit was reported again in the next, empty crossing at tt and
   ss_cold at Cd 0, 50 and 100 fF, and at ff_hot at Cd 100 fF (``echo``,
   extracted). In the hit's compare phase ``a``
   floats about 150 mV above its zero. When ``az1`` closes, stage 1 pulls
   ``a`` back and about 6 fC goes through ``Cc`` into the follower output,
   which dropped by 57 mV at tt. The follower, at 0.75 uA in moderate
   inversion with its 30 fF filter and ``Cc`` as load, had not settled
   when ``az1`` opened, and its output still rose by about 3 mV through the
   next compare phase, more than the threshold step at ``a``.

   The follower is now w=4u l=1u in two fingers, the same gate area at a
   W/L of 4, which puts it in weak inversion and raises its gm at the same
   current. Its compare-phase time constant fell from 3.25 to 2.33 ns
   (``follower``, tt). The filter grew from 30 to 34 fF to hold the ENC at
   ff_hot under 90 e. Every crossing after the hit is silent at Cd 0 and
   50 fF at every corner. The faster follower raised the share of the
   peak seen at the decision, so ``vth`` for 600 e rose, the comparator's
   ``and2`` draws less, and the power at tt fell from 24.69 to 24.38 uW.
   It also made the CSA output's slow rise after a 1 ke hit, not its first
   peak, the maximum that ``ramp`` takes as the charge gain, which read
   0.9 % lower and put sample 9 of ``return_ramp_mismatch`` at 130.6 e
   against 130 e. The Krummenacher tail reference diode is therefore 1.4
   tail units wide instead of 1.3, which sets the tail to 1.79 nA at tt
   and that sample to 122.7 e.

   Cd 100 fF still echoes at every corner. There the CSA's response to a
   20 ke hit rises for about 25 ns and still creeps by 2 to 3 mV through
   the next compare phase, and the kick at ``az1`` reaches the CSA output
   through the follower's gate capacitance (9 to 14 mV at tt), from which
   the CSA recovers at its own slow closed-loop rate. Three attempts were
   measured on the extracted channel with the follower devices resized in
   the extracted netlist, each reading the lowest ``vth`` that keeps the
   crossing after the hit silent, against ``vth`` for 600 e (margins in mV
   of ``vth`` at tt, ss_cold and ff_hot, Cd 100 fF):

   * the present follower and filter: -30.7, -35.4 and -8.8 mV;
   * with the 30 fF filter and an NMOS clamp (w=2u l=0.3u) from ``a`` to
     stage 1's output, which halves the kick: -19.3, -22.5 and -2.5 mV, and its Miller
     capacitance at ``a`` cost 4 to 5 mV of ``vth`` for 600 e;
   * with the sink at 1.5 uA and a 54 fF filter: -12.3 mV at ss_cold and
     +6.8 mV at ff_hot, for 0.9 uW and an ENC of 92.7 e at ff_hot; with a
     3 uA sink and the 30 fF filter, -1.8 mV at ss_cold for 2.7 uW.

   None was kept, and the row ``empty_after_large_hit_100f`` stays on the
   pending list with one error at each corner.

Return ramp window
   ``recovery`` took the fall of the CSA output from 1 ns after ``clk``
   falls, where the kick of the clock edge on the CSA output is deepest
   (about 0.2 mV at ff_hot). In an empty crossing that window read a rise
   of about 12 e, so the steepest compare phase read about 15 e low
   (88.6 e printed at ff_hot). The window now runs from the falling to the
   next rising ``clk``.

Krummenacher feedback
---------------------

Return current after a large hit
   After a 20 ke hit the 1 ke hit of the next crossing was missed and the
   return ramp read 361 e (``recovery``, tt). The 0.3 V step at ``out``
   drove charge through the gate of ``XMsense`` into the pair's own well,
   which lifted the tail node by 0.1 V. ``XMreturn`` then carried up to
   25 nA into ``in`` for about 100 ns, ten times the tail current. The pair
   now uses w=0.5u l=1u devices and the tail node is held by 96 fF to
   ``vdda``. The 1 ke hit is reported and the tail stays within 10 mV.

Return ramp read too early
   The first ``recovery`` bench read the slope over the two crossings after
   the 1 ke hit and printed 29 e. The return current grows as ``Ck`` droops,
   so the steepest compare phase comes about 3.3 us after the hit, near the
   end of the pile-up's return. The bench now runs 5 us and takes the
   largest fall over every compare phase, and fails when the steepest phase
   is the last one.

Charge gain read across a clock edge
   ``recovery`` converts the ramp to electrons with the gain of a lone 1 ke
   hit. Its peak search ran past the rising ``clk`` at 50 ns, where the
   closing zero switches kick the follower and, through it, the CSA output.
   It read 18.1 uV/e instead of 16.6 uV/e and understated the ramp by 9 %.
   The search now ends at 49.5 ns. The ramp is 82.2 e at tt, 76.2 e at
   ss_cold and 110.6 e at ff_hot.

Return ramp over mismatch
   The ``ramp`` bench runs the amplifier alone, with no clock, and takes the
   steepest fall of the CSA output over consecutive 12.5 ns windows
   after a 20 ke hit. It read 124 e at ff_hot with the 2.4 nA tail, and 116 to 152 e over ten
   mismatch samples. The ``recovery`` bench read 114 e for the same corner,
   because its charge gain (18.0 uV/e at ff_hot) still carries some of the
   phase switching, while the amplifier alone gives 16.8 uV/e. Three changes
   were tried at ff_hot over mismatch samples on the schematic: Ck of 200 fF
   (112 to 146 e), tail units of w=2u l=2u with a longer Krummenacher
   reference (105 to 136 e, the spread hardly changed, so the tail units do
   not set it), and a tail reference diode 1.3 units wide, which sets the
   tail to 1.9 nA at tt, 1.43 nA at ss_cold and 2.57 nA at ff_hot (88 to
   124 e over 20 samples). The last one is kept, and the project rows
   ``return_ramp_mismatch`` and ``leakage_absorbed_mismatch`` hold it over
   20 samples. The return of a 20 ke pile-up now takes longer at ss_cold, so
   ``recovery`` runs for 6 us instead of 5 us. The plan's budget of 0.85 nA
   on each side of the pair is no longer met at ss_cold (0.72 nA), so the
   bias block's own row on the tail now asks for 1.2 nA, 0.6 nA on each side
   against the 0.5 nA of leakage, and the absorption itself is held by
   ``leakage_absorbed_mismatch`` at 60 C.

Slow mirror out of saturation
   With w=1u l=10u the mirror diode carried 1.2 nA at a VGS of 54 mV at
   60 C, about 2 UT, so the mirror gave more than the diode's current. It is
   now w=0.3u l=20u, with a VGS near 0.1 V. This costs about 5 e of ENC at
   tt (78.9 e before, 83.9 e after, ``noise``).

Bias
----

Core current
   The first core resistor (rppd, b=12) gave a 0.68 uA core and an 11.7 nA
   tail. With b=30 the core runs at 0.25 uA.

Start-up time
   The first reference filtered ``vbp`` and ``vbn`` through 2 MOhm and
   150 fF and held ``vkt`` with 150 fF to ``vdda`` at 2.3 nA. Its currents
   took more than 20 us to come within 2 % (``startup`` printed 1000 us).
   The outputs are now the diode gates themselves with hold capacitors, and
   the tail reference is one unit of the tail's ten-unit stack at ten times
   its current, which keeps ``vkt`` fast. A filter resistor would have
   added as much noise as the diode it filters.

Start-up kick that stopped itself
   ``XMs3`` first kicked current from the PMOS diode into the NMOS diode.
   That raised ``vbn`` before the PMOS side conducted, so ``XMs2`` pulled
   ``s`` low and throttled the kick with the core still at 10 nA when the
   ramp ended. ``XMs3`` now sinks to ``vss``, so ``s`` falls only once
   current flows in the core. The currents settle 1.19 us after the end of
   the ramp at tt, 1.51 us at ss_cold and 0.79 us at ff_hot.

Start-up after a fast supply ramp
   After a 10 ns supply ramp the bias settled 2.06 us after the end of the
   ramp at ss_cold, over the 2 us of ``bias_startup``, while the ``startup``
   bench itself only ramped over 1 us. Its stand-in loads no longer matched
   the channel either: 24 CSA load fingers against 16, an 8 um comparator
   load, a 4 um follower sink and nothing on ``vbl``. The bench now takes
   the ramp time as the parameter ``ramp`` and loads each bias line with a
   replica of every gate that the channel puts on it. With those loads the
   old circuit settled in 1.79 us after a 10 ns ramp at ss_cold (extracted).

   Two effects set that time. ``XMs2`` sensed ``vbn``, which carries about
   0.3 pF of gates and charges only through ``XMp2``, so ``XMs3`` kept
   pulling ``vbp`` down for about 100 ns after the core had passed its
   operating point. The core overshot tenfold and came back with its own
   time constant of about 0.3 us, ``vbl`` last. Besides, ``vkt`` rose with
   the supply to near ``vdda`` and, on its way down, dragged the inner nodes
   of the ten-unit tail stack down through their gate capacitance. The
   stack then refilled at nanoamperes, and the tail replica carried almost
   no current for about 1 us with ``vkt`` already at its final value.

   ``XMs4`` now copies the current of the PMOS diode onto the light node
   ``sn``, and ``XMs2`` compares it with ``XMs1``, so the kick backs off
   within tens of nanoseconds once the diode carries about 60 % of its
   operating current. ``XMs3`` sinks into ``vbn``, which it lifts at the
   same time, and ``XMs6`` pulls ``vkt`` down during the kick, so the stack
   fills early and ``vkt`` rises into its final value. Both kick devices
   have ``vbn`` as their source, which holds them off with ``s`` at 15 to
   25 mV. With its source at ``vss``, ``XMs6`` leaked 5.5 nA into ``vkt`` at
   ff_hot and raised the tail by 15 %. The old ``XMs3`` leaked the same way
   into ``vbp`` and put the core 3 % high at ff_hot, so the core now reads
   0.329 uA there instead of 0.339 uA, the tail 2.51 nA instead of 2.57 nA
   and ``vbl`` 0.441 V instead of 0.451 V. At tt and ss_cold the operating
   point is unchanged. The settling times after the end of the ramp are
   below (``signoff sim signoff/pixel.toml startup --corner CORNER --at
   ramp=RAMP``, extracted bias).

   .. list-table::
      :header-rows: 1

      * - Ramp
        - tt
        - ss_cold
        - ff_hot
      * - 10 ns
        - 0.84 us
        - 1.18 us
        - 0.65 us
      * - 1 us
        - 0.77 us
        - 0.82 us
        - 0.64 us
      * - 100 us
        - 0
        - 0
        - 0

   After a 100 us ramp every output is inside its band before the ramp
   ends. The project row ``bias_startup_fast_ramp`` holds the 10 ns case at
   every corner. Over ten mismatch samples after a 10 ns ramp the bias
   settles in 0.96 to 1.27 us at ss_cold and 0.63 to 0.85 us at ff_hot
   (``--samples 10``, extracted).

   The static start-up current is not tens of nanoamperes. ``XMs1`` alone
   draws 0.22 to 0.38 uA over the corners. That current tracks the core,
   which is why it can set the threshold, and the sense branch adds half the
   core current. The
   ``bias`` bench reads 1.08 uA and 1.30 uW at tt, against 0.95 uA and
   1.14 uW before. The ``power`` row was not run again after this change,
   because its bench needs the routed logic of ``make flow``, so the
   channel's 24.51 uW at tt should be read as about 24.67 uW. Putting the gate of ``XMs1`` on ``sn`` cut it to 52 to
   282 nA, but the threshold then spread so far over the corners that the
   bias took 2.3 us at ss_cold (schematic), so it was not kept. A weaker
   pull-up needs several 20 um devices in series, for which the block has
   no room.

Threshold dispersion after the start-up change
   The first sign-off run with the new start-up circuit measured 84.6 e rms
   of threshold dispersion over 30 mismatch samples at tt (extracted), where
   the run before it measured 63.2 e rms, and the amplifier's return ramp
   over 20 samples at ff_hot reached 129.4 e where it had reached 119.7 e.
   The samples of the two runs are not the same pixels, because the netlist
   gained devices that draw their own mismatch. On the schematic, the
   threshold at a ``vth`` of 25 mV was searched over 30 samples with the
   earlier bias netlist and with the present one. In 10 and 5 of the samples
   the pixel switched below the search's 100 e bracket, so neither run gives
   a spread over all 30 samples, and this comparison decides nothing about
   the dispersion. The return ramp over 20 samples at ff_hot reached 124.1 e
   and 119.1 e (sigma 8.0 e both), so the ramp was not worsened by the
   start-up circuit. The dispersion over all of its samples is the
   ``dispersion`` row of each sign-off run. The ramp's margin over a matrix
   is finding 21 of the design review and stays open
   (``matrix_return_ramp``).

CSA baseline over the corners
   The first baseline reference stacked the follower replica on a second
   NMOS diode. It put ``vbl`` at 0.54 V at tt and 0.70 V at ss_cold
   (``bias``), and a 20 ke pile-up took the CSA output to 0.98 V on the
   1.08 V supply. The second diode is now an rhigh resistor that carries
   half the core current, whose drop rises with temperature as the
   follower's VGS falls. ``vbl`` is 0.503, 0.551 and 0.451 V at tt, ss_cold
   and ff_hot, and the follower output is 0.199, 0.185 and 0.197 V
   (``follower``).

Tail current
   The first ten-unit tail reference gave 4.56 nA, because the reference
   NMOS was twice too wide for its length. With w=0.3u l=19u the tail is
   2.40 nA at tt, 1.83 nA at ss_cold. It was lowered to 1.9 nA at tt later
   (Return ramp over mismatch).

Benches
-------

Vectors lost to ``destroy``
   ``recovery`` computed the return ramp from a gain that ``destroy`` had
   removed with its plot. Figures that outlive an analysis are now kept in
   ngspice variables.

Fixed threshold too high
   With ``vth`` at 80 mV the ``power`` bench saw none of its two hits. The
   fixed ``vth`` of ``power``, ``threshold`` and ``leakage`` is now 25 mV,
   near the 26.4 mV that the ``hits`` search finds for 600 e at tt.

Search that never ended
   The ``leakage`` bench measured an operating point before its bisection,
   which left the bisection's vectors in the operating-point plot. The
   ``while`` loop then tested an invalid vector and ran for ever. Every
   search is now a ``repeat`` loop with a fixed count, and a bench returns
   to the constant plot before a search.

Compare-phase operating point
   After the mirror change the compare-phase operating point of ``rise``
   and ``noise`` no longer converged with 10 GOhm holds. ngspice fell back
   to a transient operating point with the CSA at the rail, and ``noise``
   printed a false 28.9 e. Both benches now print how far the held nodes
   sit from their zeros and fail their figure beyond 5 mV. With 1 GOhm the
   operating point still fell back at ss_cold after the held comparator
   load moved into a shared include, whose ``vth`` source is 25 mV instead
   of 80 mV, and both rows failed in the sign-off run. The holds of ``rise``, ``noise`` and ``loop`` are now
   100 MOhm, whose corner near 35 kHz is far below the band, and the
   operating point converges at every corner.

Loop gain at a fallback operating point
   At ss_cold with 0.5 nA leakage the compare-phase operating point of
   ``loop`` did not converge with 1 GOhm holds either. ngspice fell back to a
   transient operating point off the comparator's zero, and the bench
   printed a compensation-loop gain of 70 at 1 Hz and a margin of 59.6
   degrees, with only a note. The holds of ``loop`` are now 100 MOhm, which
   converges at every corner (149 degrees at ss_cold), and the bench fails
   both margins when the held node leaves its zero by more than 5 mV. The
   comparator lies outside both loops, so the lower hold resistance does
   not touch them.

Compare-phase operating point at Cd 0
   After the power changes the compare-phase operating point of ``loop`` at
   ss_cold with Cd 0 fell back to a transient one, and both margins were
   failed (-1000 deg). The held comparator load now gives ngspice the held
   voltages of ``a`` and ``b`` as a ``.nodeset``, and the point converges at
   every corner (65.3 deg at ss_cold, Cd 0).

Power read at the last search point
   ``power`` ran its ten crossings straight after the ``vth`` search with no
   ``reset``, so the run kept the last bisection point's ``vth`` and its
   600 e hit in the first crossing, and read 24.54 uW at tt. The pattern run
   now resets onto the found ``vth`` and the whole pixel, and reads 24.51 uW
   with the logic included.

Pixel under test
   With the ``pixel`` and ``pixel_channel`` instances in one ``.if`` block
   of the channel fixture, the benches that never include ``pixel`` stopped
   with an unknown subcircuit even when the other branch was taken, because
   ngspice expands both. The switch now sits in ``bench/pixel_dut.spice``,
   which only the benches with a pattern run on ``pixel`` include. Probes
   inside the channel of the pixel are written ``xpixel.xchannel.NET``. With
   the pixel instance named ``Xdut``, sign-off took ``xdut`` for the drawn
   channel and rewrote ``xdut.xchannel.sf`` to ``xdut.xchannel_sf``, a node
   that does not exist, and ``power`` failed its operating point.

Model
-----

Signal at the decision
   The first model took the follower's peak as the signal and was about
   90 e away from the transistor bisection at tt. Three causes were found
   with its block decks and a run of the whole channel. The comparator lags
   the follower by about 3.2 ns, so the decision sees only 0.64 of the peak,
   and the model's comparator deck is now driven with the amplifier's own
   pulse shape. The channel's wiring couples the ``az1``, ``az2`` and
   ``step`` lines onto the comparator's floating node, about 75 e at tt (the
   blocks alone switched at 526 e where the extracted channel switched at
   602 e), so the model places every capacitor that the extracted channel
   has beyond its blocks in its own decks. The decision gain depends on the
   threshold, and extrapolating from a second ``vth`` of 25 mV left the
   schematic case 96 e off, so the comparator deck now searches ``vth`` for
   a 600 e hit directly. The agreement is 6.7 e at tt on the extracted
   channel (``signoff sim signoff/pixel.toml model --corner tt``).

Noise weighting at the decision
   Weighting the follower's spectrum by the two-sample difference alone
   gives 152 to 166 e at the decision and an occupancy at 600 e of 4e-5 to
   1.5e-4. The flip-flop samples stage 2, whose response falls to 0.64 at
   32 MHz, while the zero that ``az1`` stores keeps the follower's noise in
   full. The model weights the spectrum by the held comparator's measured
   response at the decision minus the stored sample, and adds the
   comparator's own noise and kT/C of both zeros. Both figures are printed
   (``sigma_decision_e`` and ``sigma_unfiltered_e``), and the occupancy row
   judges the first.

Pixel top
---------

Injection switch drawing
   The first drawing of the injection switch placed its n-well tie beside
   the NMOS pass device. The tie's PCell draws a buried layer that must
   stay 1 um from other N+ diffusion, and DRC failed. The tie now sits above
   the PMOS, its well joined to the PMOS well by one rectangle at least
   0.62 um wide. A narrower strip under the tie's well had failed the
   n-well width rule.

Enable edges on the injection capacitor
   A 1.2 V enable edge in 1 ns couples through the switches' overlap onto
   ``cal``, and the held node of the ``injection`` bench sees a passing
   34 to 89 e before the hold switch returns it (``edge_peak_e``). A wider
   hold switch made the glitch larger at ss_cold, and a 0.15 um PMOS in the
   transmission gate doubled it, because the PMOS's overlap charge partly
   cancels the NMOS's. The net charge is under 0.02 e at every corner, so
   the configuration must only change outside data taking, which the
   datasheet states.

Logic cells simulated from their schematics
   With the pixel's logic in the pattern runs, the sign-off printed the
   function rows as met on the schematic, because the logic's kit cells
   were taken from the kit's SPICE netlists. The configuration now names
   each of the logic's kit cells with the kit's SPICE and GDS, so that they
   are simulated from their extracted layouts like the drawn blocks.

Build
-----

Parallel layout builds
   The planted faults ``startup_sense_wrong_node`` and
   ``follower_filter_missing`` each rebuild the layout, and sign-off ran the
   two builds at once. The kit's PCell library preprocesses its via code into
   a fixed file name in the temporary folder and deletes it afterwards, so
   one build found the file gone and failed, and the fault was not judged.
   ``make layout`` now gives each build a temporary folder of its own.
