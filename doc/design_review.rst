Design review
=============

The plan was reviewed before any circuit was drawn, and reviewed again later by reading the plan and
the specification. Rows M1 to M4 are findings measured on the first whole circuit, and V1 to V5 the
review of the second version of the plan. Each finding below was worked as a concrete case. The table keeps the failing case,
its severity, what the design does about it and the run that now covers it. Figures named in the last
column are printed by the benches under ``signoff``. Figures quoted in the table are from the sign-off run
named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - When the gate closes, VIN falls at 17 to 90 mV/us, while TAIL can only follow as fast as its own
       picoamp diode current discharges it. Release then lands 24 to 47% below fire.
     - Blocks the function
     - A MIM capacitor across each string device (C_D, equal to TAIL's capacitance) makes a VIN step
       divide down the string at once. The hysteresis and boost legs keep their gates on TAIL and switch
       their drains. The gate closes as a ramp, so VIN falls slowly at the release threshold.
     - ``release`` block bench (VIN stepped 25% down in 2 us), ``cycle.hyst_l_pct`` and ``hyst_h_pct``
   * - R2
     - The mirror's input diode was left out of the device count, so both fire levels came out 0.24 to
       0.27 V high.
     - Misses locked rows
     - The string counts the mirror diode. Range L is a pMOS diode, an nMOS diode and the mirror diode;
       range H adds one wide nMOS diode that RSEL bypasses.
     - ``string`` block bench, ``cycle.fire_l_v`` and ``fire_h_v``
   * - R3
     - A trip current rising only 1 to 2.5 %/K leaves the fire level falling with temperature and
       release above 20% at fast_hot.
     - Misses locked rows
     - The trip current comes from long nMOS devices biased by a threshold-difference reference. The
       measured slope is below the 3.5 to 4.5 %/K target, which is recorded as open in the design notes.
     - ``latch`` block bench (trip current at 0, 27 and 70 C), ``cycle`` hysteresis rows, ``idle`` rows
   * - R4
     - The gate was sized as if both stacked devices saw the full gate drive. The lower device's source
       sits at the middle node, so 2 x 100 um needs 0.98 V at ss 0 C.
     - Misses a locked row
     - Two stacked pfet_01v8 at L = 0.35 um, sized from the stacked-pair current at the lowest release
       level. At 150 um the pair could not carry 20 uA at ss 0 C and 0.96 V, so each device is 500 um.
       The range L drop is still missed at slow_cold and fast_hot, where the release comes too low.
     - ``drop`` bench, ``gate`` block bench
   * - R5
     - With 2 nA of block current and the top fire levels, range H fires only once before a fixed stop
       at 6 s, so a good circuit prints ``cycles_h = 0``.
     - Margin risk
     - Each range runs until 50 ms after its second release, capped at 7 s (L) and 9 s (H), and the bench
       prints why it stopped.
     - ``cycle`` bench, ``tests/test_stop_logic.py``
   * - R6
     - With the second stage already charged, the gate never releases and a boosted bias of a few nA
       drains more than the harvest.
     - Blocks the function in the two-stage use
     - BOOST is a one-shot from FIRED's rise. A fired state that outlasts it falls back to idle bias
       with the gate still closed. Open: the gate driver's own bias keeps running while DRV is high,
       so the second and third fires of the accumulate case draw about 2.5 nC each until VIN has
       fallen to the release level.
     - ``accumulate`` bench (3.3 nF and no resistor, three fires), ``charge_fired_full_stage`` row
   * - R7
     - The fired-state charge was stated both as 7% and as 200 pC of a 1.3 nC hand-over.
     - Margin risk
     - Stated as charge, at most 60 pC a fire.
     - ``charge_fired`` row on ``cycle.charge_fired_pc``
   * - R8
     - Off currents in the device lookup had no junction areas, so drain leakage was missing.
     - Margin risk
     - Every device carries ``ad as pd ps``.
     - ``idle`` rows
   * - C1
     - Range L, accumulate case. The third fire settles above the release level, BOOST ends after
       about 100 us, and a load applied later finds an unboosted latch that releases far too low.
       A 2.2 uF to 0.7 uF hand-over also outlasts the one-shot.
     - Misses a locked row in the two-stage use
     - The second version releases on a sampled capacitor ratio, biased after the one-shot by a fall
       detector and a trickle (findings M1 and V2 below).
     - ``late_release``, ``late_hold_release``, ``two_stage_release``
   * - C2
     - The start-up VOUT row reads a 47 kOhm load, so a gate that leaks 2 nA during the ramp shows only
       0.1 mV there.
     - Hides a fault
     - The accumulate bench has no resistor on VOUT and reads the peak VOUT before the first fire and
       how far PG lags VIN, at every corner.
     - ``startup_vout_no_load`` and ``startup_gate_follows_vin`` rows
   * - C3
     - In range H at fast_hot the release reverses the closing edge before it reaches VSS, so an edge
       time taken on the swing reached would pass a driver that is too slow.
     - Hides a fault
     - The drop bench, with VIN forced, times every closing edge on the full VIN-to-VSS swing and
       fails an incomplete one, so a slow driver is caught there. In the second version every
       closing edge of the cycle bench reverses at the release by design, so the cycle bench times
       an edge that turns back on its own swing, 10 to 90% of the fall from VIN to the lowest PG.
     - ``gate_edge_forced`` row, ``gate_edge``, ``tests/test_cycle.py``, ``tests/test_events.py``
   * - M1
     - Cycle bench at tt. VIN falls 11 mV/us as the gate closes, and the boosted picoamp latch lets
       the gate open only when the one-shot ends, 31% (L) and 39 to 40% (H) below fire.
     - Blocks the function
     - The release no longer goes through the picoamp path. VIN is sampled onto C_S at the fire and
       C_K is then switched onto it, so S = 0.88 of the fire level. A release comparator biased only
       while fired resets FIRED once VIN falls below S. The boost and hysteresis legs and C_D are gone.
     - ``release_l``, ``release_h``, ``release_step_l``, ``release_step_h``,
       ``comparator_release_delay``, ``sampler_ratio``, ``overshoot_l``, ``overshoot_h``
   * - M2
     - Slow_cold. The comparator's first stage, fed by femtoamp copies of the latch loads, fired 0 to
       0.17 s after the latch swapped, and in range H drew the whole 5 nA harvest at 1.506 V.
     - Blocks the function
     - A first stage whose every current path is bounded, with positive feedback so that DEC snaps.
     - ``comparator_decision``, ``comparator_ramp_current``, ``ramp_current_l``, ``ramp_current_h``,
       ``fire_repeat_l``, ``fire_repeat_h`` and every ``_corners`` row of the cycle bench
   * - M3
     - Accumulate bench. The gate driver's bias ran for as long as DRV was high, 2.4 to 4 nC a fire
       with a full second stage.
     - Misses a project row
     - The driver draws bias only while BOOST is high. After it the gates are held at VSS by a
       static pull-down.
     - ``charge_fired_full_stage``, ``hold_current``
   * - M4
     - A row with samples is judged on the tt samples only, so ``cycles_h`` passed while range H
       never fired at slow_cold.
     - Hides a fault
     - The cycle bench's figures are held again at every corner by the ``_corners`` rows. The cycle
       post script prints every figure it can, so a range with no fire leaves the other range's
       figures in the report.
     - ``cycles_l_corners`` to ``startup_fire_corners``, ``tests/test_cycle.py``
   * - V1
     - Range L at tt. A microsecond RST ends while DEC is still high and the sense copy is still 0.6
       to 0.97 of the trip current, so FIRED sets again and the gate closes 1 to 5 more times.
     - Blocks the function
     - RST lasts 1 to 10 ms and resets both the latch and DEC. FIRED cannot set while it is high.
       During RST the latch's OUT1 is held at VIN and its cascode stays off for a delay after RST,
       so the latch restarts on its reset side before the sense current joins.
     - ``latch_reset_l``, ``latch_reset_h`` (latch bench, VIN from the fire level to 88% of it in
       20 us, a 1 ms RST, the latch held reset for 100 ms after it, and 0 ms if still swapped when
       RST ends), ``chatter``, ``chatter_corners``, ``fire_repeat_l``, ``fire_repeat_h``
   * - V2
     - A full second stage holds the gate closed. The off nMOS that held C_K at VSS leaks S down by
       up to 1.4 V/s at ff 70 C, and a radio load after 0.3 s finds no release.
     - Blocks the function in two-stage use
     - C_K sits between S and a driven plate KBOT, so S carries no n+ diffusion. The one diffusion
       on S is the inner sample switch, whose well and source a follower holds a few millivolts
       above S while fired, so S drifts upward by femtoamps (+2% in 10 s at fast_hot). One
       mismatch sample in 100 of a follower probe puts the well 1.2 mV below S, which would miss
       ``hold_drift`` on that die.
     - ``hold_drift``, ``late_hold_release`` (late bench, 10 s hold), ``late_release``,
       ``two_stage_release``
   * - V3
     - 2 x 500 um cannot carry 20 uA at the slow_cold range L release of 0.871 V.
     - Misses a locked row
     - The pair is sized from the ss 0 C column at L = 0.35 um: the upper device 1170 um in 0.9 um
       fingers, the lower one 2800 um in 40 um fingers in a well of its own on the middle node.
       ``gate_off`` reads 17.7 pA at fast_hot with it, against 10, and stays open.
     - ``gate_drop_l``, ``gate_drop_h``, the drop bench in ``doc/crossings.md``
   * - V4
     - In range H a closing ramp referenced to VSS lets VIN fall 40 to 210 mV/us through the
       release level.
     - Misses a locked row
     - The closing ramp is set through a Miller capacitor from the gates to VOUT, so that VIN's slope
       at the release level stays near 10 to 20 mV/us.
     - ``overshoot_l``, ``overshoot_h``, ``release_h``, gate block bench
       (``gate_vin_slope_h_mv_us``)
   * - V5
     - The idle bench, worded as a single run, would have read the fired state at 90% of the fire
       level, which lies above S.
     - Wording
     - The 90% point is a second run from 0 V, and the bench stops with an error unless FIRE is low
       and VOUT under 20 mV in its window.
     - ``iq_l``, ``iq_h`` and their typical and hot rows
   * - D1
     - VIN ramped fast from zero fires the gate below the fire level; the extracted comparator
       releases over 20% below fire at slow_cold when VIN falls slowly after the one-shot.
     - Wording
     - Datasheet and pending list say so.
     - No bench
