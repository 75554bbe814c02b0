# ==============================================================================
# model.py  Calibration model of the gopiq front end
# ==============================================================================
"""Calibration model of the gopiq front end.

Q/I at the tone is the complex, coupled ratio

    r(g, p) = j (H_Q(g) / H_I) e^(j theta) + k(p) H_Q(g)

where H_I and H_Q(g) are the transimpedances of the I and Q TIAs, k(p) the
share of the I output that the phase ladder drives into the Q summing node,
and theta the phase error of the mixer's Q current against +90 degrees. With
a tone above the LO, Q leads I, so r = j for a perfect receiver.
"""

import numpy as np

CLOCK_HZ = 8e6
TONE_HZ = 1.01e6
CODES = 64
MID_CODE = 32


# ------------------------------------------------------------------------------
# Image rejection
# ------------------------------------------------------------------------------
def image_rejection_db(ratio):
    """Wanted over image power for Q/I = ratio, tone above the LO."""
    ratio = np.asarray(ratio, dtype=complex)
    wanted = np.abs(1 - 1j * ratio) ** 2
    image = np.abs(1 + 1j * ratio) ** 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(wanted / image)


# ------------------------------------------------------------------------------
# Sign detector on the sample instants
# ------------------------------------------------------------------------------
class Plant:
    """Comparator decisions of the receiver at each 8 MHz sample.

    ratio(gcode, pcode) gives Q/I at the tone. I is amplitude_v at the
    sampler, and start_phase the tone's phase at sample 0. Offsets are in
    volts at each comparator's own input (I, Q, (I+Q)/2, (I-Q)/2), TIA
    offsets at the I and Q outputs, and noise_v the sigma of each decision's
    input-referred noise.
    """

    def __init__(self, ratio, amplitude_v, start_phase=0.0, offsets_v=(0, 0, 0, 0),
                 tia_offsets_v=(0, 0), noise_v=0.0, seed=1):
        self.ratio = ratio
        self.amplitude_v = amplitude_v
        self.start_phase = start_phase
        self.offsets_v = np.asarray(offsets_v, dtype=float)
        self.tia_offsets_v = np.asarray(tia_offsets_v, dtype=float)
        self.noise_v = noise_v
        self.seed = seed

    def inputs(self, gcode, pcode, first_sample, count):
        """Comparator input voltages, one row a sample: I, Q, sum, diff."""
        n = np.arange(first_sample, first_sample + count)
        phasor = self.amplitude_v * np.exp(1j * (2 * np.pi * TONE_HZ / CLOCK_HZ * n + self.start_phase))
        i = phasor.real + self.tia_offsets_v[0]
        q = (self.ratio(gcode, pcode) * phasor).real + self.tia_offsets_v[1]
        volts = np.column_stack([i, q, (i + q) / 2, (i - q) / 2]) + self.offsets_v
        if self.noise_v > 0:
            # one fixed stream a sample index, so a rerun of any stretch repeats
            generator = np.random.default_rng([self.seed, first_sample])
            volts = volts + generator.normal(0.0, self.noise_v, volts.shape)
        return volts

    def decisions(self, gcode, pcode, first_sample, count):
        """Boolean decisions si, sq, ssum, sdiff, one row a sample."""
        return self.inputs(gcode, pcode, first_sample, count) > 0


def counts(decisions):
    """Phase and gain counts of a window, +1 for each set XOR, -1 otherwise."""
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.ndim != 2 or decisions.shape[1] != 4:
        raise ValueError("decisions must have four columns: si, sq, ssum, sdiff")
    phase = decisions[:, 0] ^ decisions[:, 1]
    gain = decisions[:, 2] ^ decisions[:, 3]
    return int(2 * phase.sum() - len(phase)), int(2 * gain.sum() - len(gain))


def linear_ratio(gain_error=0.0, phase_error_deg=0.0, gain_step=0.0022, phase_step_deg=-0.16):
    """Q/I of an ideal trim pair: |Q/I| - 1 and phase error at mid scale, steps per code."""
    def ratio(gcode, pcode):
        magnitude = (1 + gain_error) * (1 + gain_step * (gcode - MID_CODE))
        phase = np.radians(90 + phase_error_deg + phase_step_deg * (pcode - MID_CODE))
        return magnitude * np.exp(1j * phase)
    return ratio


# ------------------------------------------------------------------------------
# Receiver Q/I over the codes
# ------------------------------------------------------------------------------
class Receiver:
    """Q/I of the receiver from its block runs.

    zq[g] is the Q output for a Q drive over the gain codes, zi[p] and zx[p]
    the I and Q outputs for an I drive over the phase codes, and mixer the
    mixer's Q/I drive ratio over +j. The ladder current is amplified by the
    Q TIA, so zx scales with zq[g] / zq[mid].
    """

    def __init__(self, zq, zi, zx, mixer):
        self.zq = np.asarray(zq, dtype=complex)
        self.zi = np.asarray(zi, dtype=complex)
        self.zx = np.asarray(zx, dtype=complex)
        if not len(self.zq) == len(self.zi) == len(self.zx) == CODES:
            raise ValueError(f"transfers must cover {CODES} codes")
        self.mixer = complex(mixer)

    def ratio(self, gcode, pcode):
        h_q = self.zq[gcode]
        return (1j * self.mixer * h_q + self.zx[pcode] * h_q / self.zq[MID_CODE]) / self.zi[pcode]

    def image_rejection_db(self, gcode, pcode):
        return float(image_rejection_db(self.ratio(gcode, pcode)))

    @staticmethod
    def mixer_from(ratio_at_mid, zq_mid, zi_mid, zx_mid):
        """Mixer factor that makes ratio(mid, mid) equal a measured Q/I."""
        return (ratio_at_mid * zi_mid - zx_mid) / (1j * zq_mid)


# ------------------------------------------------------------------------------
# Start-up calibration
# ------------------------------------------------------------------------------
IRR_TARGET_DB = 45.0
HOLD_AFTER_FREEZE_MS = 1.0
TIMEOUT_MS = 5.0


def settle_ms(trace, end_ms, fail, target_db=IRR_TARGET_DB):
    """Time after which the image rejection stays at target_db to end_ms.

    trace holds (time_ms, irr_db) at each code change, starting at 0. A run
    that ends below the target, or with fail set, counts with its whole
    length.
    """
    if not trace or trace[0][0] != 0:
        raise ValueError("the trace must start at time 0")
    times = [time for time, _ in trace]
    if any(later < earlier for earlier, later in zip(times, times[1:])) or end_ms < times[-1]:
        raise ValueError("trace times must rise and end by end_ms")
    if fail or not trace[-1][1] >= target_db:
        return float(end_ms)
    settled = trace[-1][0]
    for time, irr in reversed(trace):
        if not irr >= target_db:
            break
        settled = time
    return float(settled)


class Run:
    """One start-up: codes, image rejection at each step, freeze and fail."""

    def __init__(self, trace, freeze_ms, gcode, pcode, fail, alarm):
        self.trace = trace
        # Every run lasts at least to 1 ms past the time-out, so a run that
        # freezes early below the target still counts past the limit
        self.freeze_ms = freeze_ms
        self.end_ms = max(freeze_ms, TIMEOUT_MS) + HOLD_AFTER_FREEZE_MS
        self.gcode = gcode
        self.pcode = pcode
        self.fail = fail
        self.alarm = alarm
        self.irr_db = trace[-1][1]
        self.settle_ms = settle_ms(trace, self.end_ms, fail)


def calibrate(receiver, plant_options, setting, stepper_class):
    """Run the stepper against the plant from mid-scale codes to its freeze."""
    plant = Plant(receiver.ratio, **plant_options)
    steps = stepper_class(setting)
    trace = [(0.0, receiver.image_rejection_db(steps.gcode, steps.pcode))]
    codes = [(0.0, steps.gcode, steps.pcode, trace[0][1])]
    while steps.running:
        window = plant.decisions(steps.gcode, steps.pcode, steps.first_sample(), steps.window_samples())
        phase_count, gain_count = counts(window)
        steps.update(gain_count, phase_count)
        time_ms = 1e3 * steps.clock / CLOCK_HZ
        irr = receiver.image_rejection_db(steps.gcode, steps.pcode)
        if irr != trace[-1][1]:
            trace.append((time_ms, irr))
            codes.append((time_ms, steps.gcode, steps.pcode, irr))
    run = Run(trace, 1e3 * steps.clock / CLOCK_HZ, steps.gcode, steps.pcode, steps.fail, steps.alarm)
    run.steps = codes
    return run
