# ==============================================================================
# powerup.py  Settling time of the TIA pair after the supply ramp
# ==============================================================================
"""Reads the waveforms written by benches/powerup.sp and prints settle_us."""

import os
import sys

import numpy as np

CASES = ("ramp10", "ramp100", "preset", "lorun")
COLUMNS = ("v(vdd)", "v(ip)", "v(in)", "v(qp)", "v(qn)", "v(vcm)")

# With the LO running, the differential outputs carry about 14 mV p-p of LO
# ripple, wider than the 5 mV window. The check is on the operating point, so
# that case is averaged over one LO period first.
LO_FREQUENCY = 432.92e6
AVERAGED_CASES = {"lorun": 1 / LO_FREQUENCY}

CM_TOLERANCE = 0.020
DIFF_TOLERANCE = 0.005
FINAL_WINDOW = 200e-9
MIN_SETTLED_TAIL = 500e-9


class SettleError(ValueError):
    """Raised when a record cannot give a settling time."""


def read_wrdata(path):
    """Return the time vector and a dict of named columns from a wrdata file."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "time":
        raise SettleError(f"{path}: no wrdata header")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise SettleError(f"{path}: missing columns {missing}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SettleError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or data.shape[0] < 10:
        raise SettleError(f"{path}: malformed table")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(header)}


def ramp_end(time, supply):
    """Time at which the supply first reaches 99.9% of its final value."""
    final = np.mean(supply[time >= time[-1] - FINAL_WINDOW])
    if final <= 0:
        raise SettleError("supply never rises")
    reached = np.nonzero(supply >= 0.999 * final)[0]
    return time[reached[0]]


def settle_time(time, cm_i, cm_q, vcm, diff_i, diff_q, t_start):
    """Time after t_start from which both common modes stay within 20 mV of
    the final vcm and both differential outputs within 5 mV of their final
    values. The final vcm is used, not its trace, because the clamps pull
    vcm itself around while hold is asserted."""
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(a, dtype=float) for a in (cm_i, cm_q, vcm, diff_i, diff_q)]
    if any(a.shape != time.shape for a in arrays) or time.size < 10:
        raise SettleError("waveforms of unequal or too short length")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(np.concatenate([time] + arrays))):
        raise SettleError("time not monotonic or values not finite")
    cm_i, cm_q, vcm, diff_i, diff_q = arrays

    tail = time >= time[-1] - FINAL_WINDOW
    final_i = np.mean(diff_i[tail])
    final_q = np.mean(diff_q[tail])
    final_vcm = np.mean(vcm[tail])

    good = ((np.abs(cm_i - final_vcm) <= CM_TOLERANCE)
            & (np.abs(cm_q - final_vcm) <= CM_TOLERANCE)
            & (np.abs(diff_i - final_i) <= DIFF_TOLERANCE)
            & (np.abs(diff_q - final_q) <= DIFF_TOLERANCE))
    good &= time >= t_start

    bad = np.nonzero(~good)[0]
    if bad.size == 0:
        return 0.0
    last_bad = bad[-1]
    if last_bad == time.size - 1:
        raise SettleError("not settled at the end of the record")
    settled_from = time[last_bad + 1]
    if time[-1] - settled_from < MIN_SETTLED_TAIL:
        raise SettleError("settled too close to the end of the record to judge")
    return max(0.0, settled_from - t_start)


def period_average(time, values, period):
    """Running mean of values over the period before each point, taken from
    the trapezoidal integral. The first period of the record is dropped."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape or period <= 0:
        raise SettleError("bad input to the period average")
    keep = time >= time[0] + period
    if np.count_nonzero(keep) < 10:
        raise SettleError("record too short for the period average")
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    integral = np.concatenate(([0.0], np.cumsum(steps)))
    earlier = np.interp(time[keep] - period, time, integral)
    return time[keep], (integral[keep] - earlier) / period


def case_settle(path, period=None):
    time, columns = read_wrdata(path)
    start = ramp_end(time, columns["v(vdd)"])
    if period is not None:
        averaged = {}
        for name in COLUMNS:
            averaged_time, averaged[name] = period_average(time, columns[name], period)
        time, columns = averaged_time, averaged
    cm_i = (columns["v(ip)"] + columns["v(in)"]) / 2
    cm_q = (columns["v(qp)"] + columns["v(qn)"]) / 2
    diff_i = columns["v(ip)"] - columns["v(in)"]
    diff_q = columns["v(qp)"] - columns["v(qn)"]
    return settle_time(time, cm_i, cm_q, columns["v(vcm)"], diff_i, diff_q, start)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("powerup: SIGNOFF_DIR is not set")
    results = {}
    for case in CASES:
        path = os.path.join(folder, f"powerup_{case}.txt")
        if not os.path.exists(path):
            raise SystemExit(f"powerup: {path} is missing")
        results[case] = case_settle(path, AVERAGED_CASES.get(case))
    for case, value in results.items():
        print(f"settle_{case}_us = {value * 1e6:.4f}")
    print(f"settle_us = {max(results.values()) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except SettleError as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)
