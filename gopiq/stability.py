# ==============================================================================
# stability.py  Phase margins of the TIA loop gains
# ==============================================================================
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

RECORD = "stability_loops.txt"
MODES  = ("dm", "cm")

# The deck writes the return ratio T, which is real and positive at low
# frequency under negative feedback, and the closed loop goes as 1/(1 + T).
# The loop is unstable at T = -1, so the margin is 180 + phase(T) at |T| = 1,
# with the phase unwrapped from the low-frequency end. A record starting more
# than 90 degrees away from zero has lost that sign and is refused.
LOW_FREQUENCY_PHASE_LIMIT = 90.0


class StabilityError(ValueError):
    """Raised when a loop record cannot give a phase margin."""


@dataclass
class Loop:
    case: str
    mode: str
    frequency: np.ndarray = None
    gain: np.ndarray = None


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def parse_loops(lines, source="record"):
    """Return the loops of a record as written by benches/stability.sp."""
    loops = []
    rows = None
    closing = None

    def close_block():
        if rows is None:
            return
        if len(rows) < 2:
            raise StabilityError(f"{source}: {loops[-1].case} {loops[-1].mode} has no data")
        data = np.array(rows, dtype=float)
        loops[-1].frequency = data[:, 0]
        loops[-1].gain = data[:, 1] + 1j * data[:, 2]

    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{source}:{number}"
        if closing is not None:
            raise StabilityError(f"{where}: text after the closing line")

        if words[0] == "case":
            if len(words) < 3 or words[-1] not in MODES:
                raise StabilityError(f"{where}: bad case line {line.strip()!r}")
            close_block()
            case = " ".join(words[1:-1])
            mode = words[-1]
            if any(loop.case == case and loop.mode == mode for loop in loops):
                raise StabilityError(f"{where}: {case} {mode} given twice")
            loops.append(Loop(case, mode))
            rows = []
            continue

        if words[0] == "end":
            if len(words) != 2:
                raise StabilityError(f"{where}: bad closing line {line.strip()!r}")
            try:
                closing = int(float(words[1]))
            except ValueError:
                raise StabilityError(f"{where}: bad closing line {line.strip()!r}") from None
            close_block()
            rows = None
            continue

        if rows is None or len(words) != 3:
            raise StabilityError(f"{where}: unparsed line {line.strip()!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StabilityError(f"{where}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise StabilityError(f"{where}: non-finite value")
        rows.append(values)

    if closing is None:
        raise StabilityError(f"{source}: no closing line, record truncated")
    if closing != len(loops):
        raise StabilityError(f"{source}: closing line counts {closing} loops, record holds {len(loops)}")
    if not loops:
        raise StabilityError(f"{source}: no loops")
    return loops


def read_loops(path):
    if not os.path.isfile(path):
        raise StabilityError(f"{path} is missing")
    with open(path) as handle:
        return parse_loops(handle, source=path)


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------
def phase_margin(frequency, gain):
    """Return (margin in degrees, crossover in Hz) at the first fall of |T|
    through 1, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise StabilityError("frequency and loop gain of unequal or too short length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise StabilityError("non-finite frequency or loop gain")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise StabilityError("frequency not positive and rising")
    if np.any(gain == 0):
        raise StabilityError("loop gain of zero")

    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > LOW_FREQUENCY_PHASE_LIMIT:
        raise StabilityError(f"low-frequency phase {phase[0]:.1f} deg, not a negative-feedback return ratio")

    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falls.size == 0:
        raise StabilityError("no unity-gain crossing")
    index = falls[0]

    log_frequency = np.log10(frequency)
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_crossover = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
    crossover_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 180.0 + crossover_phase, 10 ** log_crossover


def worst_margins(loops):
    """Return the smallest margin of each mode and one result per loop."""
    results = []
    worst = {}
    for loop in loops:
        try:
            margin, crossover = phase_margin(loop.frequency, loop.gain)
        except StabilityError as error:
            raise StabilityError(f"{loop.case} {loop.mode}: {error}") from None
        results.append((loop, margin, crossover))
        worst[loop.mode] = min(margin, worst.get(loop.mode, math.inf))
    missing = [mode for mode in MODES if mode not in worst]
    if missing:
        raise StabilityError(f"no {' or '.join(missing)} loop in the record")
    return worst, results


def describe(loop, margin, crossover):
    low_db = 20 * math.log10(abs(loop.gain[0]))
    low_phase = math.degrees(np.angle(loop.gain[0]))
    return (f"{loop.case} {loop.mode}: {low_db:.2f} dB and {low_phase:.2f} deg at "
            f"{loop.frequency[0]:.4g} Hz, crossover {crossover:.4g} Hz, margin {margin:.2f} deg")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("stability: SIGNOFF_DIR is not set")
        path = os.path.join(folder, RECORD)

    try:
        worst, results = worst_margins(read_loops(path))
    except StabilityError as error:
        raise SystemExit(f"stability: {error}") from None

    for loop, margin, crossover in results:
        print(describe(loop, margin, crossover))
    print(f"pm_dm_deg = {worst['dm']:.4f}")
    print(f"pm_cm_deg = {worst['cm']:.4f}")


if __name__ == "__main__":
    main()
