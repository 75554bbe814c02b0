# ==============================================================================
# signdet.py  Sign detector decisions against the sampled inputs
# ==============================================================================
"""Counts comparator decisions whose sign differs from the sampled input.

The signdet bench writes one row per sampling instant: the sample number, the
instant, the four sampled inputs (I, Q, (I+Q)/2, (I-Q)/2) in volts, the four
decisions 10 ns after the next rising clock edge, and the four decisions once
more at the rising edge after that (held), all in volts. A line "# vdd V"
gives the supply used for the logic thresholds.
"""

import argparse
import os
import sys

import numpy as np

CHANNELS = ("i", "q", "sum", "diff")
UNSETTLED = -1


def check_decisions(sampled, decided, bound=2e-3):
    """Return (errors, checked) over samples whose magnitude exceeds bound.

    decided holds 1, 0 or UNSETTLED; an unsettled decision on a checked
    sample is an error.
    """
    sampled = np.asarray(sampled, dtype=float)
    decided = np.asarray(decided)
    if sampled.shape != decided.shape:
        raise ValueError(f"shapes differ: sampled {sampled.shape}, decided {decided.shape}")
    if sampled.size == 0:
        raise ValueError("no samples")
    if not np.all(np.isfinite(sampled)):
        raise ValueError("sampled input is not finite")
    if not np.all(np.isin(decided, (0, 1, UNSETTLED))):
        raise ValueError("decisions must be 0, 1 or UNSETTLED")
    if not bound > 0:
        raise ValueError("bound must be positive")

    checked = np.abs(sampled) > bound
    expected = (sampled > 0).astype(int)
    errors = checked & (decided != expected)
    return int(errors.sum()), int(checked.sum())


def logic_levels(volts, vdd, low=0.2, high=0.8):
    """Map voltages to 1 above high*vdd, 0 below low*vdd, else UNSETTLED."""
    volts = np.asarray(volts, dtype=float)
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    if not np.all(np.isfinite(volts)):
        raise ValueError("decision voltage is not finite")
    levels = np.full(volts.shape, UNSETTLED, dtype=int)
    levels[volts > high * vdd] = 1
    levels[volts < low * vdd] = 0
    return levels


def read_samples(path):
    """Read the bench table into a dict of arrays; raise on anything odd."""
    vdd = None
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, start=1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "#":
                if len(fields) == 3 and fields[1] == "vdd":
                    vdd = float(fields[2])
                continue
            if fields[0] == "meas_failed":
                raise ValueError(f"{path}:{number}: the bench lost an edge at sample {fields[1:]}")
            if len(fields) != 14:
                raise ValueError(f"{path}:{number}: expected 14 columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
    if vdd is None:
        raise ValueError(f"{path}: no '# vdd' line")
    if not rows:
        raise ValueError(f"{path}: no samples")

    data = np.array(rows)
    index = data[:, 0]
    if not np.array_equal(index, np.arange(1, len(rows) + 1)):
        raise ValueError(f"{path}: samples are not numbered 1 to {len(rows)}")
    return {
        "vdd": vdd,
        "t_sample": data[:, 1],
        "sampled": data[:, 2:6],
        "decided": data[:, 6:10],
        "held": data[:, 10:14],
    }


def summarize(data, bound=2e-3):
    """Figures of one bench run: errors, checked and hold errors."""
    decided = logic_levels(data["decided"], data["vdd"])
    held = logic_levels(data["held"], data["vdd"])
    errors, checked = check_decisions(data["sampled"], decided, bound)
    hold_errors = int(((held != decided) | (decided == UNSETTLED)).sum())
    return {"decision_errors": errors, "checked": checked, "hold_errors": hold_errors}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", nargs="?", default=None)
    parser.add_argument("--samples", type=int, default=32)
    parser.add_argument("--planned", type=int, required=True,
                        help="samples of the bench's pattern whose input exceeds the bound")
    arguments = parser.parse_args(argv)

    path = arguments.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "signdet_samples.txt")
    data = read_samples(path)
    if len(data["t_sample"]) != arguments.samples:
        raise ValueError(f"{path}: expected {arguments.samples} samples, found {len(data['t_sample'])}")
    figures = summarize(data)
    for name, value in figures.items():
        print(f"{name} = {value}")

    # a held input that falls under the bound hides its decision from the check
    if figures["checked"] < arguments.planned:
        raise ValueError(f"{path}: {figures['checked']} decisions checked, the pattern plans {arguments.planned}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
