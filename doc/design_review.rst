==============================================================================
gopiq design review
==============================================================================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation,
with small models of the sign detector and stepper on the exact sample
instants. The table below gives each finding with the fix taken and the
run or test that covers it. Items R12 and R13 come from a second reading of
the plan, before the stepper was built. Item R14 comes from the review of the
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
     - ``trims`` bench (gain change per phase code, at every corner);
       ``model`` bench, all four sign pairs at every corner, which reports
       any run that ends against a code end.
   * - R2
     - Stepping gcode in the direction of the gain count drives it to 63.
     - high
     - One sign table: a positive gain count lowers gcode. The phase
       direction follows the ladder polarity shown by the ``trims`` bench.
     - ``trims`` bench (sign of gain_step_pct and phase_step_deg);
       ``function`` bench log (gain count against the sign of
       ``\|Q\| - \|I\|``); ``tests/test_model.py`` (count signs of known
       errors) and the ``model`` bench, whose runs converge only with the
       right table.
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
     - Saturating codes, end pushes hold the code with fail set, a 5 ms
       time-out and a no-tone detector.
     - ``logic`` bench streams ends_g+p+ and ends_g-p- (each code pushed to
       0 and to 63), no_tone_s3, tone_stops_s1, reset_s1 and timeout_s1;
       ``tests/test_stepper.py``.
   * - R5
     - The 800-phase sample grid gives a null a few codes wide, and a
       freeze at its edge lands below 45 dB.
     - high
     - Windows that are multiples of 800 samples, freeze at the centre of
       the null, a null band of samples/400 against decision noise, and a
       freeze only after a window read at the found pair (design notes,
       section 8.3).
     - ``model`` bench, 32 start phases, four sign pairs, three period
       settings and five offset cases at every corner, with decision noise
       from the preamp run; logic streams null_s1_g+p+ and null_s2_g-p-.
   * - R6
     - A scalar model converges to codes that give 38 to 43 dB on
       transistors while agreeing at mid scale.
     - high
     - A complex, coupled model of Q/I from AC runs of the TIA pair and a
       mixer transient.
     - ``calibration`` bench: the whole circuit on transistors at the
       model's converged codes at every corner, with the model's own
       prediction beside it; ``agreement`` bench at tt. The model fault of
       ``tests/faults/gaintrim_bit4.patch`` is caught by the settle row.
   * - R7
     - The conversion gain reference was undefined, a 6 dB choice.
     - medium
     - Vout,diff over EMF/2 of a 50 ohm source, the lower of I and Q: the
       antenna port in receive mode (gain row), and the calibration port
       in calibration mode at the model's codes (gain_cal row, same limit).
     - ``conversion`` bench for the antenna port, ``calibration`` bench's
       whole-circuit run for the calibration port; known-answer test of
       the 50 ohm load in ``tests/test_conversion.py``, gains from a
       written receiver run in ``tests/test_startup.py``.
   * - R8
     - With Cf fixed, 5% low Q resistors also move the Q pole, so the
       mid-code image rejection depends on the error signs.
     - medium
     - Every Q feedback resistor 5% low with Cf unchanged, and lo90 and
       lo270 delayed 19.25 ps, in every whole-circuit bench.
     - ``function``, ``calibration`` and ``agreement`` benches; the
       ``model`` bench runs all four sign pairs, with a mixer run of each
       skew sign.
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
     - ``model`` bench offset cases (comparators at 4.5 mV, TIA outputs at
       three times their sigma, both signs); logic streams s1 to s3 with
       offsets; ``tests/test_stepper.py``. Adjacent pairs must also be
       small, because a stale end closed a pair at 41.8 dB.
   * - R13
     - The 3200-sample period spends 2.4 ms in coarse steps and cannot find
       both null ends before the 5 ms time-out.
     - high
     - The 3200-sample setting is replaced: coarse windows are 800 samples
       at every setting, and the unit windows 800, 1600 or 2400.
     - ``model`` bench at every period setting. The 2400-sample setting
       still times out in a few runs at ss_85C_1v62 (``signoff/pending``,
       settle).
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
       impedance with its LO ripple) runs at every corner in CI as the
       decisions row of ``gopiq_signdet.toml``.

2. Review of the first landing and the changed plan
===================================================

The landed circuit and its records were reviewed with reruns of single
benches (items F1 to F4), and the changed plan by hand calculation (items
G1 to G4). The table below gives each item with the fix taken and the run
that covers it. Run D is the whole ``.ci/run`` of the commit that closes
the corners, described in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Three decision errors at tt on sampled inputs of 2.7 to 4.5 mV near
       zero crossings of the tone.
     - high
     - As R14: PMOS bottom-plate reset near vdd, anti-alias resistors,
       probes of what the sampler holds. The drawn block then needed
       mirror-image floating nets, latch and clock wiring (design notes,
       sections 2.7 and 2.8).
     - Run D: function rows at every corner on the extracted sign
       detector, and the decisions row of ``gopiq_signdet.toml`` at every
       corner.
   * - F2
     - Noise figure 21.2 dB at ss_85C_1v62 against 10, from the OTA's
       flicker noise.
     - high
     - OTA rework: 640-finger input pair, 1 kOhm fold resistors, 200 um2
       cascodes, compensation into the PMOS cascode sources (design notes,
       sections 3.7 to 3.9).
     - Run D: nf at every corner, with the OTA's input noise and each
       device's share printed.
   * - F3
     - IIP3 measured at one corner of four; the 1 MHz bin held more than
       third-order products.
     - medium
     - One record a level on a fixed grid of 1/64 LO period from its own
       operating point, a no-tone record as floor, an LO-period average
       before the fit (design notes, sections 4.4 and 4.5).
     - Run D: iip3 at every corner, with floor margin and slope printed.
       The grid was checked against 1/128 once outside CI.
   * - F4
     - CI took 70 minutes, with the model, flow and extracted core still
       to come.
     - medium
     - Benches simulate only what their figure needs; linearity runs one
       receiver four times instead of four at once.
     - Run D: the README's run notes give each bench's CPU time.
   * - G1
     - Resistor fold sinks expose the NMOS cascodes' gate noise.
     - high
     - 200 um2 cascodes, sized between noise and phase margin (design
       notes, section 3.7).
     - Run D: noise bench, share of xmcn1 and xmcn2 printed.
   * - G2
     - With resistor sinks the first-stage common-mode loop has little
       range, and the drivers copy its correction.
     - high
     - The loop drives the NMOS cascode gates, which moves the fold voltage
       and so the resistor current; the drivers are biased from their own
       reference (design notes, section 3.8).
     - Run D: pm_cm and startup at every corner; the powerup bench checks
       the output common mode.
   * - G3
     - At ss_n40C_1v62 an NMOS bottom-plate reset is off, and capacitance
       at the TIA outputs cannot cut the LO ripple.
     - high
     - As R14.
     - Run D: function and decisions rows, as F1.
   * - G4
     - The CPU table summed wrongly, so CI would take about 70 minutes.
     - high
     - Per-bench budgets; faults aimed at short benches (stability, LVS,
       the Icarus count check).
     - Run D: total time in the README's run notes.
   * - G5
     - The settle row could pass without convergence, because the time-out
       asserts done by design and a run frozen below 45 dB could print
       5.0 ms.
     - high
     - settle_ms is the time after which the model's image rejection stays
       at 45 dB or more to the end of a run that goes on 1 ms past the
       freeze; a run that ends below 45 dB or with fail set counts with its
       whole length, and every such run is named in the log.
     - ``model`` bench; ``tests/test_model.py`` (a stream that never
       converges, one that converges and drifts out, fail set, garbled
       traces).

3. Findings while closing the corners
=====================================

The items below were found with the runs named in the table, while the
corners and mismatch were closed and the sign detector drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R15
     - The README's table mixed a stopped CI run with single-corner runs,
       and ``.ci/run`` only checked for ngspice and Icarus.
     - medium
     - The table comes from one whole run; ``.ci/run`` installs what it
       uses from Debian's packages and checks the kit.
     - Run D.
   * - R16
     - Devices copied with m draw the mismatch of one copy, so the TIA
       outputs showed 245 mV sigma of offset.
     - high
     - mult equal to m on every copied device outside the drawn block
       (design notes, section 3.12).
     - Run D: ``tia_mismatch`` bench, 30 samples at tt.
   * - R17
     - The gain trim ended 1.6% above the bench error, and TIA mismatch
       alone had 1.0% sigma.
     - high
     - Rt from 2700 to 3300 Ohm and 5.73 um poly pairs in the T network
       (design notes, section 3.11), then 2600 to 3400 Ohm for the model's
       sign pairs (section 8.4).
     - trim_cover_gain; ``model`` bench, best codes inside the range.
   * - R18
     - The TIA's DC noise gain is about 13, so OTA mismatch leaves 9 and
       11 mV sigma of offset at the I and Q outputs, about ten times the
       comparator offset target.
     - medium
     - None in the circuit. The ``tia_mismatch`` bench prints the offsets,
       and the model's sweep applies three times their sigma, both signs,
       at the sampler inputs (R12).
     - ``model`` bench offset cases at every corner.
   * - R19
     - The I and Q tails follow small bias diodes, 4% apart, which moved
       Q/I by 0.4 degrees through the loop gain at 1 MHz.
     - medium
     - 40 uA TIA biases into eight-unit diodes (design notes, section
       3.13).
     - Run D: trim_cover_phase, still pending.
   * - R20
     - The ladder's R*C = Rt*Cf leaves the I TIA's loop lag, so each phase
       code moved \|Q/I\| by up to 0.053% with the reworked OTA.
     - medium
     - R*C = 1.6 Rt*Cf, 0.021% at worst; the row stays pending after three
       attempts (design notes, section 3.14).
     - Run D: trim_rotation.
   * - R21
     - On the first drawing the floating bottom-plate nets carried 93 to
       107 fF, unequal, with 28 fF between them, and the latch and clock
       nets 20 to 70 fF, so held samples fell to 0.72 of the schematic's
       and the latch missed decisions at ss.
     - high
     - Mirror-image sampler array, latch rows and local risers (design
       notes, sections 2.7 and 2.8).
     - Run D: decisions row of ``gopiq_signdet.toml`` and the offset rows
       on the extracted block.
   * - R22
     - The reworked OTA cut IIP3 from above +10 dBm to -3.1 dBm at
       ss_n40C_1v62, 1.9 dB above the limit.
     - medium
     - None: the row is met. The margin is recorded (design notes,
       section 4.5).
     - Run D: iip3 at every corner.

4. Findings while building the model
====================================

The items below were found with the model's sweep and the block runs named
in the table. Each is described in the design notes, section 8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - One-period fits of Q/I in receiver runs without a step limit moved
       by 1 to 2% and 0.5 degree between windows, the whole budget of a
       45 dB calibration.
     - high
     - A 20 ps step limit and the default tolerances in every run that
       reads Q/I (section 8.1).
     - ``model``, ``calibration`` and ``agreement`` benches;
       ``tests/test_model.py`` (phasor of a known tone with drift).
   * - M2
     - The skewed mixer's Q/I phase moved from 0.7 to 3.3 degrees with the
       stand-in load at its outputs.
     - high
     - The model's mixer run is the receive path with the real TIA pair
       (section 8.2).
     - ``agreement`` bench at tt.
   * - M3
     - With decision noise, coupled codes and 3200-sample windows, 12% of
       the planned stepper's runs timed out or froze below 45 dB at tt.
     - high
     - The stepper rules of section 8.3, in the model and the logic alike.
     - ``model`` bench at every corner; ``logic`` bench; ``tests/test_stepper.py``.
   * - M4
     - Q resistors 5% low with lo90 early needed gcode 63 and more, and the
       best image rejection within the range was 48.8 dB at ff_n40C_1v98.
     - high
     - Gain trim Rt 2600 to 3400 Ohm and phase trim 6.5 degrees each way
       (section 8.4).
     - ``model`` bench, all four sign pairs; ``trims`` bench.


5. Findings on the drawn TIA pair
=================================

The items below come from the review of the model and stepper landing and
from drawing the TIA pair. Each is described in the design notes, section 9.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The receive path kept little margin at its worst corner (gain 0.5 dB,
       nf 0.45 dB, pm_dm 2.4 degrees), and the TIA pair was a schematic
       whose drawn parasitics would take it.
     - high
     - The OTA, gain trim and phase trim are drawn, each with DRC, LVS and
       its pm_dm row extracted at every corner. Six attempts on pm_dm and one
       on gain and nf are recorded (section 9.4); none was taken, because
       the pm_dm fixes cost the locked IIP3 and the mixer change was not run
       on the whole circuit. The whole-circuit rows still run the leaves as
       schematics (section 9.6), and the drawn ladder raises the gain
       change per phase code (section 9.5).
     - ``signoff run`` of gopiq_ota.toml, gopiq_gaintrim.toml and
       gopiq_phasetrim.toml in run I; margins table in the README.
   * - V5
     - The crossed corners were not rerun after the trims were widened, and
       the function bench ran over its CPU budget.
     - low
     - Stability, noise, trims and powerup rerun at the six crossed corners
       with the drawn blocks (section 5.1); nothing failed but
       trim_rotation. The whole circuit still runs the leaves as
       schematics, because its benches already run past the CI budget on
       this machine (section 9.6).
     - design notes, section 5.1; run notes in the README.
   * - V6
     - Source noise at the circuit temperature hid nf of 10.35 to
       10.76 dB hot at 1.62 V.
     - high
     - Source at 290 K; 0.2 um input pair, 150 uA top branch, 9 Miller
       units (section 9.9).
     - nf rows of both configurations.
