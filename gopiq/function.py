# ==============================================================================
# function.py  Decision and tally checks of the whole-circuit run
# ==============================================================================
"""Checks the whole-circuit run against its own waveforms.

The function bench writes, with wrdata, one (time, value) column pair per
vector in the order of VECTORS. The counters come through DAC bridges at a
1 V swing, the rest at the supply swing. hi, hq, hs and hd are the bench's
ideal track and hold of each channel's bottom-plate difference while share
joins the top plates, which is minus the charge taken when the bottom plates
floated (storeb rising just ahead of the fall of store). They hold from the
fall of share, at the rising clock edge where the comparators latch, until
share rises again.

At every rising clock edge after reset the logic reads the four decisions.
They were latched at the previous rising edge from the sample taken at the
falling edge of the sampler's store phase before that. Inside the counting
window each counter must step by +1 where its XOR is set and by -1 where it
is clear, and outside the window it must hold.
"""

import argparse
import os
import sys

import numpy as np

from gopiq.signdet import UNSETTLED, check_decisions, logic_levels
from gopiq.wrdata import read_vectors

VECTORS = (
    ["clk", "store", "ip", "in", "qp", "qn", "hi", "hq", "hs", "hd",
     "si", "sq", "ssum", "sdiff", "hold", "calmode"]
    + [f"c{bit}" for bit in range(13, -1, -1)]
    + [f"k{bit}" for bit in range(13, -1, -1)]
)
COUNT_BITS = 14
COUNTER_SWING = 1.0
TONE_HZ = 1.01e6
READ_BEFORE = 2e-9
HELD_AFTER = 5e-9


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_waves(path):
    """Return a dict of arrays, one per vector, plus 'time'."""
    return read_vectors(path, VECTORS)


# ------------------------------------------------------------------------------
# Edges and values
# ------------------------------------------------------------------------------
def crossings(time, volts, level, rising):
    """Times where volts crosses level upward (rising) or downward."""
    above = volts > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(waves, name, when):
    return np.interp(when, waves["time"], waves[name])


def counter_at(waves, prefix, when):
    """Two's-complement counter value read from its bit vectors."""
    value = np.zeros(np.shape(when), dtype=int)
    for bit in range(COUNT_BITS):
        level = value_at(waves, f"{prefix}{bit}", when) > COUNTER_SWING / 2
        weight = -(1 << bit) if bit == COUNT_BITS - 1 else (1 << bit)
        value = value + weight * level.astype(int)
    return value


def tone_amplitude(time, volts, frequency=TONE_HZ):
    """Least-squares amplitude of a tone of known frequency."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    coefficients = np.linalg.lstsq(basis, volts, rcond=None)[0]
    return float(np.hypot(coefficients[0], coefficients[1]))


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def tally_errors(deltas, expected):
    """Edges at which a counter stepped otherwise than expected."""
    deltas = np.asarray(deltas)
    expected = np.asarray(expected)
    if deltas.shape != expected.shape:
        raise ValueError("deltas and expected steps differ in length")
    return int(np.count_nonzero(deltas != expected))


def analyse(waves, vdd, reset_s, first_edge, samples, bound=2e-3):
    """Figures of one run; raises where the run is too short to judge."""
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    half = vdd / 2
    time = waves["time"]

    edges = crossings(time, waves["clk"], half, rising=True)
    edges = edges[edges > reset_s]
    if len(edges) < 2:
        raise ValueError("fewer than two clock edges after reset")
    period = float(np.median(np.diff(edges)))
    last = first_edge + samples - 1
    # every edge of the window must be judged
    judged = edges[edges + period / 2 <= time[-1]]
    if len(judged) < last:
        raise ValueError(f"run ends after {len(judged)} judged edges, the window needs {last}")

    stores = crossings(time, waves["store"], half, rising=False)

    # counter steps at every judged edge
    before = judged - READ_BEFORE
    after = judged + period / 2
    phase_delta = counter_at(waves, "c", after) - counter_at(waves, "c", before)
    gain_delta = counter_at(waves, "k", after) - counter_at(waves, "k", before)

    # decisions as the logic reads them
    read = {name: value_at(waves, name, before) > half for name in ("si", "sq", "ssum", "sdiff")}
    phase_xor = read["si"] ^ read["sq"]
    gain_xor = read["ssum"] ^ read["sdiff"]

    number = np.arange(1, len(judged) + 1)
    inside = (number >= first_edge) & (number <= last)
    phase_expected = np.where(inside, np.where(phase_xor, 1, -1), 0)
    gain_expected = np.where(inside, np.where(gain_xor, 1, -1), 0)
    errors_tally = tally_errors(phase_delta, phase_expected) + tally_errors(gain_delta, gain_expected)

    # sampled inputs of the counted decisions
    counted = judged[inside]
    previous = judged[np.nonzero(inside)[0] - 1]
    instants = []
    for edge in previous:
        earlier = stores[stores < edge]
        if len(earlier) == 0:
            raise ValueError(f"no sampling instant before the edge at {edge:.4g} s")
        instants.append(earlier[-1])
    instants = np.array(instants)
    sampled = np.column_stack([value_at(waves, name, previous + HELD_AFTER) for name in ("hi", "hq", "hs", "hd")])
    decided = np.column_stack([
        logic_levels(value_at(waves, name, counted - READ_BEFORE), vdd)
        for name in ("si", "sq", "ssum", "sdiff")
    ])
    errors_decision, checked = check_decisions(sampled, decided, bound)

    # counts at the end of the window
    end = judged[last - 1] + period / 2
    phase_count = int(counter_at(waves, "c", np.array([end]))[0])
    gain_count = int(counter_at(waves, "k", np.array([end]))[0])

    # gain count sign against the tone amplitudes
    span = (time >= instants[0]) & (time <= instants[-1])
    amplitude_i = tone_amplitude(time[span], waves["ip"][span] - waves["in"][span])
    amplitude_q = tone_amplitude(time[span], waves["qp"][span] - waves["qn"][span])
    sign_check = int(np.sign(gain_count) * np.sign(amplitude_q - amplitude_i))

    return {
        "decision_errors": errors_decision,
        "tally_errors": errors_tally,
        "checked": checked,
        "unsettled": int(np.count_nonzero(decided == UNSETTLED)),
        "phase_count": phase_count,
        "gain_count": gain_count,
        "amplitude_i_mv": 1e3 * amplitude_i,
        "amplitude_q_mv": 1e3 * amplitude_q,
        "gain_sign_check": sign_check,
    }


def describe_sign_check(figures):
    check = figures["gain_sign_check"]
    difference = figures["amplitude_q_mv"] - figures["amplitude_i_mv"]
    if check > 0:
        verdict = "has the sign of |Q| - |I|"
    elif check < 0:
        verdict = "has the sign opposite to |Q| - |I|"
    else:
        verdict = "does not resolve the sign of |Q| - |I| (zero count)"
    return f"gain count {figures['gain_count']} {verdict} ({difference:+.2f} mV)"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--waves", default=None)
    parser.add_argument("--reset-ns", type=float, required=True)
    parser.add_argument("--first-edge", type=int, required=True)
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args(argv)

    path = arguments.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "function_waves.txt")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if vdd_text is None:
        raise RuntimeError("SIGNOFF_VDD is not set")

    figures = analyse(read_waves(path), float(vdd_text), arguments.reset_ns * 1e-9,
                      arguments.first_edge, arguments.samples)
    print(describe_sign_check(figures))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
