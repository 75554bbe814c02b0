==============================================================================
gopiq design review
==============================================================================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation,
with small models of the sign detector and stepper on the exact sample
instants. The table below gives each finding with the fix taken and the
run or test that covers it. Items R12 and R13 come from a second reading of
the plan and were checked against the plan only, because the stepper they
concern is not built yet. Item R14 comes from the review of the
whole-circuit bring-up, with the rerun that located it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The R-2R ladder takes the I output, which lags the I input current by
       the feedback pole, so each phase step also scales Q by about 0.09%
       and the gain trim runs out with 1% resistor mismatch.
     - high
     - A MIM capacitor across every ladder element with R C = Rt Cf, so the
       injected current copies the I input current.
     - ``trims`` bench (gain change per phase code, at every corner). The
       model runs of all four sign pairs come with the model.
   * - R2
     - Stepping gcode in the direction of the gain count drives it to 63.
     - high
     - One sign table: a positive gain count lowers gcode. The phase
       direction follows the ladder polarity shown by the ``trims`` bench.
     - ``trims`` bench (sign of gain_step_pct and phase_step_deg);
       ``function`` bench log (gain count against the sign of
       ``|Q| - |I|``). The model's first-step check comes with the model.
   * - R3
     - The TIA input common mode follows the output through Rf, a positive
       loop that can hold the outputs at the supply with the pair off.
     - high
     - Hold switches clamp both inputs to vcm during reset and 16 clocks
       after, and the CMFB acts on the output stage.
     - ``powerup`` bench at every corner, with 1 us and 100 us ramps, the
       LO running and held, and a start with the outputs at the supply.
   * - R4
     - The code stepper wraps at 64, never finishes at a rail, and runs
       both codes to an end with no tone.
     - high
     - Saturating codes, end pushes count as reversals and set fail, a
       5 ms time-out and a no-tone detector.
     - Not built yet. The logic bench streams are on the pending list.
   * - R5
     - The 800-phase sample grid gives a null a few codes wide, and a
       freeze at its edge lands below 45 dB.
     - high
     - Periods that are multiples of 800 samples, unit steps at twice the
       period, freeze at the centre of the null.
     - Not built yet (model sweep and logic streams, pending).
   * - R6
     - A scalar model converges to codes that give 38 to 43 dB on
       transistors while agreeing at mid scale.
     - high
     - A complex, coupled model of Q/I from AC runs of the TIA pair and a
       mixer transient.
     - Not built yet. The ``calibration`` bench measures the transistors at
       mid-scale codes until the model exists.
   * - R7
     - The conversion gain reference was undefined, a 6 dB choice.
     - medium
     - Vout,diff over EMF/2 of a 50 ohm source, the lower of the antenna
       port in receive mode and the calibration port in calibration mode.
     - ``conversion`` bench; known-answer test of the 50 ohm load in
       ``tests/test_conversion.py``.
   * - R8
     - With Cf fixed, 5% low Q resistors also move the Q pole, so the
       mid-code image rejection depends on the error signs.
     - medium
     - Every Q feedback resistor 5% low with Cf unchanged, and lo90 and
       lo270 delayed 19.25 ps, in every whole-circuit bench.
     - ``function`` and ``calibration`` benches. The model's three other
       sign pairs come with the model.
   * - R9
     - Capacitive divisions cut the preamp gain to about 15, which leaves
       the offset sigma near the 1.5 mV limit.
     - medium
     - Effective gain of 20 or more, coupling caps at least 8 times the
       latch input, a 4/0.3 latch pair, a 1.0 mV design target.
     - ``offset`` bench, 30 samples at tt. The 300-sample run on the
       extracted sign detector comes with the layout.
   * - R10
     - The CPU budget left out the planted faults and the slow corner.
     - medium
     - Faults aim at short benches or at rows at tt alone. The whole-circuit
       deck was timed on a slice before its first full run.
     - CPU times in the README run notes.
   * - R11
     - Two tones clip near -17 dBm each, and applying pi^2/8 to the
       averaged source double counts the folding.
     - low
     - Tones of -25 dBm or less with the IM3 slope printed, pi^2/8 applied
       once.
     - ``linearity`` bench (im3_slope); derivation beside the ``noise``
       bench.
   * - R12
     - A 1 mV offset on sign(I) makes the phase count odd at every code, so
       a null of exactly zero is never seen, pcode toggles and the
       time-out fails a good receiver.
     - high
     - For the stepper: opposite count signs at adjacent unit-step codes
       count as a found null, frozen at the smaller count. The model sweep
       varies comparator and TIA output offsets.
     - Not built yet (stepper, model sweep), listed in ``signoff/pending``.
   * - R13
     - The 3200-sample period spends 2.4 ms in coarse steps and cannot find
       both null ends before the 5 ms time-out.
     - high
     - For the stepper: every period setting must converge within 5 ms in
       the model sweep, or the 3200-sample setting is replaced.
     - Not built yet (stepper, model sweep), listed in ``signoff/pending``.
   * - R14
     - Found at the review of the whole-circuit bring-up. The bottom-plate
       reset, a transmission gate to about 0.94 V, has almost no gate
       drive, so 5 to 18 mV of the previous sample is left when store
       falls, and with about 5 mV of LO ripple on the caps the
       offset-storage preamp stores a lagging copy. Small samples right
       after a large one of the other sign are decided wrong.
     - high
     - PMOS reset switches to a reference about 0.2 V under vdd, a
       14 kOhm anti-alias resistor ahead of every track switch, and probes
       that read the held charge (design notes, sections 2.4 and 2.6).
     - ``function`` bench at every corner in CI. The ``signdet`` bench
       (3 mV after 100 mV of the other sign, through the TIA's output
       impedance with its LO ripple) was run at every corner with
       ``signoff sim``. It joins CI with the sign detector's own
       configuration, which is not written yet.
