# ==============================================================================
# test_function.py  Tests of the whole-circuit decision and tally checks
# ==============================================================================
import numpy as np
import pytest

from gopiq import function

VDD = 1.8
PERIOD = 125e-9
RESET = 100e-9
FIRST_EDGE = 30
SAMPLES = 32
STEP = 0.5e-9


def square(time, rise_times, high_for, edge=1e-9):
    """0/VDD pulses starting at each rise time, held for high_for."""
    volts = np.zeros_like(time)
    for start in rise_times:
        ramp_up = np.clip((time - start) / edge, 0, 1)
        ramp_down = np.clip((time - start - high_for) / edge, 0, 1)
        volts += VDD * (ramp_up - ramp_down)
    return volts


def held(time, change_times, values, swing):
    """A level that takes values[j] from change_times[j] on."""
    volts = np.zeros_like(time)
    for when, value in zip(change_times, values):
        volts[time >= when] = value * swing
    return volts


def make_run(ratio=0.8, skew_deg=3.0, gain_xnor=False, window_shift=0,
             store_edge="falling", flip=None, stop_edges=64):
    """Waveforms of an ideal circuit and logic, with optional slips."""
    time = np.arange(0, (stop_edges + 2) * PERIOD, STEP)
    rises = PERIOD / 2 + PERIOD * np.arange(stop_edges + 2)
    clk = square(time, rises, PERIOD / 2)
    store_rises = rises + 4e-9
    store = square(time, store_rises, PERIOD / 2 - 2e-9)

    omega = 2 * np.pi * function.TONE_HZ
    amplitude = 0.18
    i_diff = amplitude * np.cos(omega * time + 0.3)
    q_diff = ratio * amplitude * np.sin(omega * time + 0.3 + np.radians(skew_deg))
    waves = {"time": time, "clk": clk, "store": store,
             "ip": 0.5 + i_diff / 2, "in": 0.5 - i_diff / 2,
             "qp": 0.5 + q_diff / 2, "qn": 0.5 - q_diff / 2}

    # bench track and hold of each channel at the falling edge of store
    store_falls = store_rises + PERIOD / 2 - 2e-9
    held_i = np.interp(store_falls, time, i_diff)
    held_q = np.interp(store_falls, time, q_diff)
    for name, values in (("hi", held_i), ("hq", held_q), ("hs", (held_i + held_q) / 2),
                         ("hd", (held_i - held_q) / 2)):
        waves[name] = held(time, store_falls, values, 1.0)

    # comparators: latch at each rising edge the sample of the store edge before it
    store_times = store_falls if store_edge == "falling" else store_rises
    latch_times, decisions = [], []
    for edge in rises:
        earlier = store_times[store_times < edge]
        if len(earlier) == 0:
            continue
        when = earlier[-1]
        sample_i = np.interp(when, time, i_diff)
        sample_q = np.interp(when, time, q_diff)
        decisions.append([sample_i > 0, sample_q > 0, sample_i + sample_q > 0, sample_i - sample_q > 0])
        latch_times.append(edge + 3e-9)
    decisions = np.array(decisions, dtype=int)
    if flip is not None:
        row, column = flip
        decisions[row, column] ^= 1
    for column, name in enumerate(("si", "sq", "ssum", "sdiff")):
        waves[name] = held(time, latch_times, decisions[:, column], VDD)

    # logic: counts from FIRST_EDGE after reset for SAMPLES edges
    after_reset = rises[rises > RESET]
    phase, gain = 0, 0
    change_times, phase_values, gain_values = [], [], []
    for number, edge in enumerate(after_reset, start=1):
        read = [np.interp(edge - 1e-9, time, waves[name]) > VDD / 2 for name in ("si", "sq", "ssum", "sdiff")]
        start = FIRST_EDGE + window_shift
        if start <= number < start + SAMPLES:
            phase += 1 if read[0] ^ read[1] else -1
            gain_error = not (read[2] ^ read[3]) if gain_xnor else read[2] ^ read[3]
            gain += 1 if gain_error else -1
        change_times.append(edge + 1e-9)
        phase_values.append(phase)
        gain_values.append(gain)
    for bit in range(function.COUNT_BITS):
        for prefix, values in (("c", phase_values), ("k", gain_values)):
            bits = [(value >> bit) & 1 for value in values]
            waves[f"{prefix}{bit}"] = held(time, change_times, bits, function.COUNTER_SWING)
    waves["hold"] = np.zeros_like(time)
    waves["calmode"] = np.full_like(time, VDD)
    return waves


def run(waves):
    return function.analyse(waves, VDD, RESET, FIRST_EDGE, SAMPLES)


def test_clean_run_has_no_errors():
    figures = run(make_run())
    assert figures["decision_errors"] == 0
    assert figures["tally_errors"] == 0
    assert 100 <= figures["checked"] <= 128


def test_counts_match_direct_tally():
    figures = run(make_run(ratio=0.8))
    assert figures["gain_count"] < 0
    assert figures["amplitude_q_mv"] == pytest.approx(0.8 * figures["amplitude_i_mv"], rel=1e-3)
    assert figures["amplitude_i_mv"] == pytest.approx(180, rel=1e-3)


def test_gain_xnor_fails_every_gain_step():
    figures = run(make_run(gain_xnor=True))
    assert figures["tally_errors"] == SAMPLES
    assert figures["decision_errors"] == 0


def test_window_off_by_one_is_caught():
    assert run(make_run(window_shift=1))["tally_errors"] >= 2
    assert run(make_run(window_shift=-1))["tally_errors"] >= 2


def test_one_wrong_decision_is_counted_once():
    clean = make_run()
    figures_clean = run(clean)
    # the latch row that the logic reads at edge FIRST_EDGE + 5
    rises = PERIOD / 2 + PERIOD * np.arange(66)
    after_reset = rises[rises > RESET]
    edge = after_reset[FIRST_EDGE + 5 - 1]
    row = int(np.nonzero(rises + 3e-9 < edge - 2e-9)[0][-1]) - 1
    sample = np.interp(edge, clean["time"], clean["ip"] - clean["in"])
    assert abs(sample) > 2e-3
    figures = run(make_run(flip=(row, 0)))
    assert figures["decision_errors"] == figures_clean["decision_errors"] + 1


def test_decisions_from_the_wrong_store_edge_are_caught():
    figures = run(make_run(store_edge="rising"))
    assert figures["decision_errors"] > 0


def test_gain_sign_check_in_both_orders():
    low = run(make_run(ratio=0.8))
    high = run(make_run(ratio=1.25))
    assert low["gain_count"] < 0 < high["gain_count"]
    assert low["gain_sign_check"] == 1
    assert high["gain_sign_check"] == 1
    wrong = run(make_run(ratio=0.8, gain_xnor=True))
    assert wrong["gain_sign_check"] == -1


def test_short_run_fails():
    with pytest.raises(ValueError):
        run(make_run(stop_edges=40))


def test_reader_round_trip_and_garbled_input(tmp_path):
    waves = make_run()
    columns = []
    for name in function.VECTORS:
        columns += [waves["time"], waves[name]]
    path = tmp_path / "function_waves.txt"
    np.savetxt(path, np.column_stack(columns))
    assert run(function.read_waves(str(path))) == run(waves)

    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack(columns[:-2]))
    with pytest.raises(ValueError):
        function.read_waves(str(short))

    garbled = tmp_path / "garbled.txt"
    text = path.read_text().splitlines()
    text[10] = text[10].replace(" ", " x", 1)
    garbled.write_text("\n".join(text))
    with pytest.raises(ValueError):
        function.read_waves(str(garbled))

    not_finite = tmp_path / "nan.txt"
    data = np.column_stack(columns)
    data[5, 3] = np.nan
    np.savetxt(not_finite, data)
    with pytest.raises(ValueError):
        function.read_waves(str(not_finite))

    with pytest.raises(FileNotFoundError):
        function.read_waves(str(tmp_path / "missing.txt"))
