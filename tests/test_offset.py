# ==============================================================================
# test_offset.py  Residual comparator offset from a bisection trace
# ==============================================================================
import numpy as np
import pytest

from gopiq import offset

CASES = __import__("pathlib").Path(__file__).parent / "cases"
VDD = 1.8


def bisect(true_offset, gain, span=8e-3, steps=9):
    """Rows [input, decision, latch] as the bench's bisection writes them."""
    low, high = -span, span
    rows = []
    for _ in range(steps):
        middle = 0.5 * (low + high)
        latch = gain * (middle - true_offset)
        decision = VDD if latch > 0 else 0.0
        rows.append([middle, decision, latch])
        if latch > 0:
            high = middle
        else:
            low = middle
    return np.array(rows)


# ------------------------------------------------------------------------------
# bracket
# ------------------------------------------------------------------------------
def test_bracket_known_answer():
    inputs = [0.0, 4e-3, 2e-3, 1e-3, 1.5e-3]
    decisions = [0.0, 1.8, 1.8, 0.01, 1.79]
    assert offset.bracket(inputs, decisions, VDD) == (1e-3, 1.5e-3)


def test_bracket_in_either_order():
    inputs = [1.5e-3, 1e-3, 2e-3, 4e-3, 0.0]
    decisions = [1.79, 0.01, 1.8, 1.8, 0.0]
    assert offset.bracket(inputs, decisions, VDD) == (1e-3, 1.5e-3)


@pytest.mark.parametrize("inputs, decisions", [
    ([0.0, 1e-3], [1.8, 0.0]),
    ([0.0, 1e-3], [0.0, 0.9]),
    ([0.0, 1e-3], [0.0, 0.0]),
    ([0.0, 1e-3], [1.8, 1.8]),
    ([0.0, np.nan], [0.0, 1.8]),
    ([0.0, 1e-3], [0.0]),
])
def test_bracket_rejects(inputs, decisions):
    with pytest.raises(ValueError):
        offset.bracket(inputs, decisions, VDD)


# ------------------------------------------------------------------------------
# offset_figures
# ------------------------------------------------------------------------------
def test_figures_find_each_offset_and_sign():
    truth = {"i": 1.2e-3, "q": -1.2e-3, "sum": 0.37e-3, "diff": -2.9e-3}
    trace = {channel: bisect(value, 30.0) for channel, value in truth.items()}
    figures = offset.offset_figures(VDD, trace)
    for channel, value in truth.items():
        assert figures[f"offset_{channel}_mv"] == pytest.approx(1e3 * value, abs=0.016)
        assert figures[f"gain_{channel}"] == pytest.approx(30.0)


def test_figures_reject_a_coarse_bracket():
    trace = {channel: bisect(0.5e-3, 30.0, steps=6) for channel in offset.CHANNELS}
    with pytest.raises(ValueError):
        offset.offset_figures(VDD, trace)


def test_figures_reject_an_offset_outside_the_span():
    trace = {channel: bisect(0.0, 30.0) for channel in offset.CHANNELS}
    trace["q"] = bisect(9e-3, 30.0)
    with pytest.raises(ValueError):
        offset.offset_figures(VDD, trace)


# ------------------------------------------------------------------------------
# read_trace
# ------------------------------------------------------------------------------
def test_read_case():
    vdd, trace = offset.read_trace(CASES / "offset_trace.txt")
    assert vdd == pytest.approx(1.8)
    figures = offset.offset_figures(vdd, trace)
    assert figures["offset_i_mv"] == pytest.approx(-0.0469, abs=1e-3)
    assert figures["offset_diff_mv"] == pytest.approx(0.0469, abs=1e-3)
    assert figures["gain_q"] == pytest.approx(35.25, abs=0.05)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        offset.read_trace(tmp_path / "absent.txt")


@pytest.mark.parametrize("cut", ["vdd", "channel", "garble", "failed"])
def test_garbled_trace_raises(tmp_path, cut):
    lines = (CASES / "offset_trace.txt").read_text().splitlines()
    if cut == "vdd":
        lines = [line for line in lines if not line.startswith("# vdd")]
    elif cut == "channel":
        lines = [line for line in lines if not line.startswith("sum ")]
    elif cut == "garble":
        lines[5] = lines[5] + " 7"
    else:
        lines.append("meas_failed")
    path = tmp_path / "trace.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        offset.read_trace(path)
