# ==============================================================================
# calibration.py  Image rejection from the I and Q outputs
# ==============================================================================
"""Image rejection of the receiver from one tone at the wanted frequency.

With I = Re{a e^(jwt)} and Q = Re{b e^(jwt)}, the complex output I + jQ holds
(a + jb)/2 at +w and conj(a - jb)/2 at -w. A tone above the LO makes Q lead I
by 90 degrees, so the wanted sideband is a - jb and the image a + jb. A
receiver wired the other way round reads below 0 dB.
"""

import argparse
import os
import sys

import numpy as np

from gopiq.wrdata import read_vectors

TONE_HZ = 1.01e6
VECTORS = ("ip", "in", "qp", "qn")


def read_waves(path):
    return read_vectors(path, VECTORS)


def phasor(time, volts, frequency=TONE_HZ):
    """Complex amplitude a with volts = Re{a e^(jwt)} + offset."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    cosine, sine, _ = np.linalg.lstsq(basis, volts, rcond=None)[0]
    return complex(cosine, -sine)


def image_rejection(a, b):
    """Wanted over image power, in dB, for I and Q phasors a and b."""
    wanted = abs(a - 1j * b) ** 2
    image = abs(a + 1j * b) ** 2
    if wanted == 0:
        raise ValueError("no wanted signal")
    if image == 0:
        return float("inf")
    return 10 * np.log10(wanted / image)


def analyse(waves, start_s, periods, frequency=TONE_HZ):
    time = waves["time"]
    stop_s = start_s + periods / frequency
    if time[0] > start_s or time[-1] < stop_s * (1 - 1e-9):
        raise ValueError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, the window {start_s:.3g} to {stop_s:.3g} s")
    window = (time >= start_s) & (time <= stop_s)
    a = phasor(time[window], waves["ip"][window] - waves["in"][window], frequency)
    b = phasor(time[window], waves["qp"][window] - waves["qn"][window], frequency)
    return {
        "irr_db": image_rejection(a, b),
        "gain_ratio": abs(b) / abs(a),
        "phase_error_deg": float(np.degrees(np.angle(b / a)) - 90.0),
        "amplitude_i_mv": 1e3 * abs(a),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--waves", default=None)
    parser.add_argument("--start-us", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    arguments = parser.parse_args(argv)
    path = arguments.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "calibration_waves.txt")
    figures = analyse(read_waves(path), arguments.start_us * 1e-6, arguments.periods)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
