# ==============================================================================
# offset.py  Residual comparator offset from a bisection trace
# ==============================================================================
"""Residual offset of each comparator from the offset bench's bisection.

The bench writes one row per comparator and run: the channel name, the input
it applied to that comparator (the sampled voltage the comparator decides on,
in volts), the decision voltage 10 ns after the rising edge, and the latch
input difference just before that edge. A line "# vdd V" gives the supply.
"""

import os
import sys

import numpy as np

CHANNELS = ("i", "q", "sum", "diff")


def read_trace(path):
    """Return (vdd, {channel: array of rows [input, decision, latch]})."""
    vdd = None
    rows = {channel: [] for channel in CHANNELS}
    with open(path) as trace:
        for number, line in enumerate(trace, start=1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "#":
                if len(fields) == 3 and fields[1] == "vdd":
                    vdd = float(fields[2])
                continue
            if fields[0] == "meas_failed":
                raise ValueError(f"{path}:{number}: the bench lost the clock edge")
            if len(fields) != 4 or fields[0] not in rows:
                raise ValueError(f"{path}:{number}: unreadable row {line.strip()!r}")
            try:
                rows[fields[0]].append([float(field) for field in fields[1:]])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
    if vdd is None:
        raise ValueError(f"{path}: no '# vdd' line")
    for channel, values in rows.items():
        if len(values) < 2:
            raise ValueError(f"{path}: fewer than two runs for channel {channel}")
    return vdd, {channel: np.array(values) for channel, values in rows.items()}


def bracket(inputs, decisions, vdd):
    """Return (low, high): the highest input decided 0 and the lowest decided 1.

    Raises on a decision between 20% and 80% of vdd, on a missing side, and
    on decisions that are not monotonic in the input.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if inputs.shape != decisions.shape or inputs.ndim != 1:
        raise ValueError("inputs and decisions must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(decisions))):
        raise ValueError("trace holds a value that is not finite")
    high_level = decisions > 0.8 * vdd
    low_level = decisions < 0.2 * vdd
    if not np.all(high_level | low_level):
        raise ValueError("a decision did not settle to a logic level")
    if not (high_level.any() and low_level.any()):
        raise ValueError("the runs never crossed the threshold")
    low = inputs[low_level].max()
    high = inputs[high_level].min()
    if not low < high:
        raise ValueError("decisions are not monotonic in the input")
    return low, high


def offset_figures(vdd, trace, resolution=0.05e-3):
    """Offset in mV and effective gain for every channel."""
    figures = {}
    for channel in CHANNELS:
        rows = trace[channel]
        low, high = bracket(rows[:, 0], rows[:, 1], vdd)
        if high - low > resolution:
            raise ValueError(f"channel {channel}: bracket {1e3 * (high - low):.3f} mV is wider than the resolution")
        step = rows[1, 0] - rows[0, 0]
        if step == 0:
            raise ValueError(f"channel {channel}: the first two runs share one input")
        figures[f"offset_{channel}_mv"] = 1e3 * 0.5 * (low + high)
        figures[f"gain_{channel}"] = (rows[1, 2] - rows[0, 2]) / step
    return figures


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset_trace.txt")
    vdd, trace = read_trace(path)
    for name, value in offset_figures(vdd, trace).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
