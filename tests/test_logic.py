# ==============================================================================
# test_logic.py  Tests of the clocked model and the logic bench's readers
# ==============================================================================
import pathlib

import numpy as np
import pytest

from gopiq import logic, model
from gopiq.stepper import Stepper

CASES = pathlib.Path(__file__).parent / "cases"
FIRST_CLOCK = logic.RESET_ROWS + logic.HOLD_CLOCKS


def period_run(plant, setting):
    """The stepper fed window by window, as the model's sweep runs it."""
    steps = Stepper(setting)
    while steps.running:
        first = FIRST_CLOCK + steps.first_sample()
        phase, gain = model.counts(plant.decisions(steps.gcode, steps.pcode, first, steps.window_samples()))
        steps.update(gain, phase)
    return steps


# ------------------------------------------------------------------------------
# Clocked model against the stepper alone
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("setting, gain_error, phase_error, noise", [
    (1, 0.05, 3.0, 1e-3),
    (2, -0.05, 3.0, 0.0),
    (1, -0.10, -8.0, 0.0),
])
def test_clocked_model_matches_the_window_model(setting, gain_error, phase_error, noise):
    plant = model.Plant(model.linear_ratio(gain_error, phase_error), 0.18, 0.7, noise_v=noise, seed=3)
    rows, clocked = logic.closed_loop(plant, setting)
    alone = period_run(plant, setting)

    assert clocked.done and alone.done
    assert (clocked.gcode, clocked.pcode, clocked.fail) == (alone.gcode, alone.pcode, alone.fail)
    assert (clocked.clock, clocked.windows) == (alone.clock, alone.windows)
    done_column = logic.OUTPUTS.index("done") + 7
    first_done = next(row for row, values in enumerate(rows) if values[done_column])
    assert first_done == FIRST_CLOCK + alone.clock


def test_test_setting_counts_32_samples_and_holds():
    plant = model.Plant(model.linear_ratio(0.2, 20.0), 0.18, 0.2)
    rows, steps = logic.closed_loop(plant, 0)
    phase, gain = model.counts(plant.decisions(32, 32, FIRST_CLOCK + 9, 32))
    assert (gain, phase) == (14, 16)
    last = dict(zip(logic.OUTPUTS, rows[-1][7:]))
    assert (last["gain_count"], last["phase_count"]) == (gain, phase)
    assert last == dict(last, gcode=32, pcode=32, calmode=1, hold=0, done=0, fail=0)
    assert steps.stopped


def test_hold_and_calmode_after_reset():
    calibration = logic.CalLogic()
    for clock in range(1, 18):
        calibration.clock(1, 1, 0, 0, 0, 0)
        assert calibration.hold == (clock < 16)
        assert calibration.calmode
    assert calibration.state == logic.SETTLE


def test_time_out_on_clock_40000():
    calibration = logic.CalLogic()
    calibration.stepper = Stepper(3)
    calibration.state = logic.SETTLE
    calibration.hold = False
    calibration.run_clocks = 39998
    calibration.clock(1, 3, 0, 0, 0, 0)
    assert calibration.state == logic.SETTLE and calibration.run_clocks == 39999
    calibration.clock(1, 3, 0, 0, 0, 0)
    assert calibration.state == logic.DONE
    assert calibration.outputs()["done"] == 1 and calibration.outputs()["fail"] == 1
    assert calibration.outputs()["calmode"] == 0


def test_stream_plants():
    silent = logic.StoppingPlant(model.Plant(model.linear_ratio(), 0.18, offsets_v=(1e-3, -1e-3, 1e-3, -1e-3)), 50)
    decided = silent.decisions(32, 32, 0, 100)
    assert len(set(map(tuple, decided[50:]))) == 1
    assert len(set(map(tuple, decided[:50]))) > 1
    drifting = logic.DriftingPlant(model.linear_ratio(), 0.18, swing_deg=0.0, period_samples=3200)
    still = model.Plant(model.linear_ratio(), 0.18)
    assert np.array_equal(drifting.decisions(30, 40, 5, 64), still.decisions(30, 40, 5, 64))
    assert logic.ConstantPlant().decisions(0, 0, 0, 3).all()


def test_stream_file(tmp_path):
    listed = logic.write_streams(tmp_path, only=r"^s0_g\+p\+_noise$")
    assert [(name, clocks) for name, _, clocks in listed] == [("s0_g+p+_noise", 85)]
    lines = pathlib.Path(listed[0][1]).read_text().splitlines()
    assert lines[0] == "# s0_g+p+_noise 85" and len(lines) == 86
    assert all(len(line.split()) == 15 for line in lines[1:])
    assert (tmp_path / "streams.lst").read_text().split()[2] == "85"


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
LISTED = [("s0_g+p+_noise", "", 85), ("s1_g+p+_noise", "", 12944), ("s1_g-p-_noise", "", 11344)]


def test_read_stream_results():
    # the case came from an RTL whose null search probed upward first
    text = (CASES / "logic_bench_output.txt").read_text()
    assert logic.read_stream_results(text, LISTED) == {
        "s0_g+p+_noise": 0, "s1_g+p+_noise": 0, "s1_g-p-_noise": 6470}


@pytest.mark.parametrize("listed, damage", [
    (LISTED + [("reset_s1", "", 100)], None),
    ([("s0_g+p+_noise", "", 86)], None),
    (LISTED, "logic bench:"),
])
def test_read_stream_results_refuses_gaps(listed, damage):
    text = (CASES / "logic_bench_output.txt").read_text()
    if damage:
        text = text.replace(damage, "")
    with pytest.raises(ValueError):
        logic.read_stream_results(text, listed)


def test_read_output_unknowns():
    assert logic.read_output_unknowns("reset test: checks 45001 output unknowns 3, gcode 1\n") == 3
    with pytest.raises(ValueError):
        logic.read_output_unknowns("reset test: checks 0 output unknowns 0\n")
    with pytest.raises(ValueError):
        logic.read_output_unknowns("")


# A snapshot in the shape Icarus writes, typed in for the test: one register
# of each code search left without reset, a wide bus with one unknown bit,
# and signals that reset cleanly.
SNAPSHOT = """$timescale 1ps $end
$scope module gopiq_cal_reset_tb $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 6 " gcode [5:0] $end
$scope begin trim[0] $end
$var reg 12 # below_size [11:0] $end
$var reg 6 $ below_code [5:0] $end
$upscope $end
$scope begin trim[1] $end
$var reg 12 % below_size [11:0] $end
$var reg 6 & below_code [5:0] $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b100000 "
bx #
b0 $
b10x1 %
b0 &
$end
#100
bx $
"""


def test_vcd_unknowns(tmp_path):
    snapshot = tmp_path / "reset.vcd"
    snapshot.write_text(SNAPSHOT)
    names = logic.vcd_unknowns(snapshot)
    assert names == ["gopiq_cal_reset_tb.dut.trim[0].below_size", "gopiq_cal_reset_tb.dut.trim[1].below_size"]


def test_vcd_without_values_raises(tmp_path):
    damaged = tmp_path / "damaged.vcd"
    damaged.write_text(SNAPSHOT.split("$dumpvars")[0])
    with pytest.raises(ValueError):
        logic.vcd_unknowns(damaged)


# ------------------------------------------------------------------------------
# Benches in Icarus
# ------------------------------------------------------------------------------
def test_stream_bench_counts_a_wrong_output(tmp_path):
    listed = logic.write_streams(tmp_path, only=r"^s0_g\+p-_offset$")
    path = pathlib.Path(listed[0][1])
    lines = path.read_text().splitlines()
    fields = lines[60].split()
    fields[7] = "33"
    lines[60] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    text = logic.icarus([logic.RTL, logic.STREAM_BENCH], str(tmp_path / "stream.vvp"),
                        [f"+streams={tmp_path / 'streams.lst'}"])
    assert logic.read_stream_results(text, listed) == {"s0_g+p-_offset": 1}


def test_reset_test_finds_a_register_without_reset(tmp_path):
    rtl = pathlib.Path(logic.RTL).read_text()
    dropped = "                below_size    <= '0;\n"
    assert rtl.count(dropped) == 1
    (tmp_path / "unreset.sv").write_text(rtl.replace(dropped, ""))
    for source, expected in ((logic.RTL, []), (tmp_path / "unreset.sv", ["below_size", "below_size"])):
        vcd = tmp_path / "reset.vcd"
        text = logic.icarus([str(source), logic.RESET_BENCH], str(tmp_path / "reset.vvp"),
                            [f"+vcd={vcd}", "+clocks=200"])
        assert logic.read_output_unknowns(text) == 0
        assert [name.split(".")[-1] for name in logic.vcd_unknowns(vcd)] == expected
