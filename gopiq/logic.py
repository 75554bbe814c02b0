# ==============================================================================
# logic.py  Logic bench and reset test of gopiq_cal
# ==============================================================================
"""Runs gopiq_cal in Icarus against the closed loop in Python.

A stream row holds one clock's inputs, from the plant at the codes in force,
and the outputs that CalLogic expects after the rising edge. Unknowns are
the unknown output bits after reset plus the signals of the design that are
unknown in a VCD snapshot taken just after reset.
"""

import argparse
import copy
import os
import re
import subprocess
import sys

import numpy as np

from gopiq import model
from gopiq.stepper import MID_CODE, SETTLE_CLOCKS, TIMEOUT_CLOCKS, Stepper

HOLD_CLOCKS = 16
IDLE, SETTLE, COUNT, STOPPED, STEP, DONE = range(6)

BUILD = "build/logic"
RTL = "rtl/gopiq_cal.sv"
STREAM_BENCH = "tests/logic/gopiq_cal_stream_tb.sv"
RESET_BENCH = "tests/logic/gopiq_cal_reset_tb.sv"

RESET_ROWS = 4
TAIL_CLOCKS = 24
AMPLITUDE_V = 0.18
NOISE_V = 1e-3
OFFSET_V = 4.5e-3
OUTPUTS = ("gcode", "pcode", "calmode", "hold", "done", "fail", "gain_count", "phase_count")


# ------------------------------------------------------------------------------
# Clocked model of the RTL
# ------------------------------------------------------------------------------
class CalLogic:
    """gopiq_cal clock by clock: hold timer, sequencer, accumulators, stepper."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.hold = True
        self.hold_timer = 0
        self.state = IDLE
        self.calmode = False
        self.settle_timer = 0
        self.sample_count = 0
        self.run_clocks = 0
        self.gain_count = 0
        self.phase_count = 0
        self.stepper = None

    def outputs(self):
        stepper = self.stepper
        return {
            "gcode": stepper.gcode if stepper else MID_CODE,
            "pcode": stepper.pcode if stepper else MID_CODE,
            "calmode": int(self.calmode),
            "hold": int(self.hold),
            "done": int(bool(stepper and stepper.done)),
            "fail": int(bool(stepper and stepper.fail)),
            "gain_count": self.gain_count,
            "phase_count": self.phase_count,
        }

    def counting(self):
        """True when the next rising edge takes a sample."""
        return self.state == COUNT

    def clock(self, start, period, si, sq, ssum, sdiff):
        """One rising edge with reset released."""
        hold = self.hold
        if self.hold:
            if self.hold_timer == HOLD_CLOCKS - 1:
                self.hold = False
            else:
                self.hold_timer += 1

        state = self.state
        if state == COUNT:
            self.phase_count += 1 if si != sq else -1
            self.gain_count += 1 if ssum != sdiff else -1
        elif state == SETTLE:
            self.phase_count = 0
            self.gain_count = 0

        if state == IDLE:
            if start:
                self.calmode = True
                if not hold:
                    self.state = SETTLE
                    self.stepper = Stepper(period)
                    self.settle_timer = 0
                    self.run_clocks = 0
            return
        if state not in (SETTLE, COUNT, STEP):
            return

        stepper = self.stepper
        if self.run_clocks == TIMEOUT_CLOCKS - 1:
            stepper.expire()
            self.state = DONE
            self.calmode = False
            return
        self.run_clocks += 1

        if state == SETTLE:
            if self.settle_timer == SETTLE_CLOCKS - 1:
                self.state = COUNT
                self.sample_count = 0
            else:
                self.settle_timer += 1
        elif state == COUNT:
            if self.sample_count == stepper.window_samples() - 1:
                if stepper.setting == 0:
                    stepper.update(self.gain_count, self.phase_count)
                    self.state = STOPPED
                else:
                    self.state = STEP
            self.sample_count += 1
        else:
            if self.run_clocks != stepper.step_clock():
                raise AssertionError(f"step on clock {self.run_clocks}, stepper expects {stepper.step_clock()}")
            stepper.update(self.gain_count, self.phase_count)
            if stepper.done:
                self.state = DONE
                self.calmode = False
            else:
                self.state = SETTLE
                self.settle_timer = 0


# ------------------------------------------------------------------------------
# Plants of the streams
# ------------------------------------------------------------------------------
class DriftingPlant(model.Plant):
    """A plant whose phase error swings by swing_deg over period_samples."""

    def __init__(self, ratio, amplitude_v, swing_deg, period_samples, **options):
        super().__init__(ratio, amplitude_v, **options)
        self.swing_deg = swing_deg
        self.period_samples = period_samples

    def inputs(self, gcode, pcode, first_sample, count):
        n = np.arange(first_sample, first_sample + count)
        phasor = self.amplitude_v * np.exp(1j * (2 * np.pi * model.TONE_HZ / model.CLOCK_HZ * n
                                                  + self.start_phase))
        swing = self.swing_deg * np.sin(2 * np.pi * n / self.period_samples)
        ratio = self.ratio(gcode, pcode) * np.exp(1j * np.radians(swing))
        i = phasor.real + self.tia_offsets_v[0]
        q = (ratio * phasor).real + self.tia_offsets_v[1]
        return np.column_stack([i, q, (i + q) / 2, (i - q) / 2]) + self.offsets_v


class StoppingPlant:
    """A plant whose tone falls to zero amplitude from sample stop on."""

    def __init__(self, plant, stop):
        self.plant = plant
        self.silent = copy.copy(plant)
        self.silent.amplitude_v = 0.0
        self.stop = stop

    def decisions(self, gcode, pcode, first_sample, count):
        decided = self.plant.decisions(gcode, pcode, first_sample, count)
        quiet = np.arange(first_sample, first_sample + count) >= self.stop
        if quiet.any():
            decided[quiet] = self.silent.decisions(gcode, pcode, first_sample, count)[quiet]
        return decided


class ConstantPlant:
    """Every decision set, whatever the codes: no tone and no noise."""

    def decisions(self, gcode, pcode, first_sample, count):
        return np.ones((count, 4), dtype=bool)


# ------------------------------------------------------------------------------
# Streams
# ------------------------------------------------------------------------------
def closed_loop(plant, setting, resets=(), max_clocks=60000):
    """Rows of one stream: inputs and expected outputs on every clock.

    The stream starts with RESET_ROWS clocks of reset and ends TAIL_CLOCKS
    after done (or after the 32-sample setting stops). resets lists
    (clock, length) of further resets. The plant's sample index is the row.
    """
    logic = CalLogic()
    rows = []
    batch = None
    tail = None
    resets = dict(resets)
    reset_left = RESET_ROWS
    row = 0
    while tail is None or tail > 0:
        if row >= max_clocks:
            raise RuntimeError(f"stream did not finish within {max_clocks} clocks")
        if row in resets:
            reset_left = resets[row]
        outputs = logic.outputs()
        gcode, pcode = outputs["gcode"], outputs["pcode"]

        if logic.counting():
            if logic.sample_count == 0:
                batch = plant.decisions(gcode, pcode, row, logic.stepper.window_samples())
            decided = batch[logic.sample_count]
        else:
            decided = plant.decisions(gcode, pcode, row, 1)[0]
        si, sq, ssum, sdiff = (int(bit) for bit in decided)
        start, period = 1, setting

        if reset_left > 0:
            reset_left -= 1
            logic.reset()
            rst_n = 0
        else:
            logic.clock(start, period, si, sq, ssum, sdiff)
            rst_n = 1
        expected = logic.outputs()
        rows.append((rst_n, start, period, si, sq, ssum, sdiff) + tuple(expected[name] for name in OUTPUTS))

        if tail is None and logic.state in (DONE, STOPPED):
            tail = TAIL_CLOCKS
        elif tail is not None:
            tail -= 1
        row += 1
    if any(clock >= row for clock in resets):
        raise RuntimeError(f"stream ended on clock {row}, ahead of a planned reset")
    return rows, logic.stepper


def sign_pairs():
    for gain_error in (0.05, -0.05):
        for phase_error in (3.0, -3.0):
            yield gain_error, phase_error


def pair_name(gain_error, phase_error):
    return ("g+" if gain_error > 0 else "g-") + ("p+" if phase_error > 0 else "p-")


def streams():
    """(name, plant, setting, resets, check) of every stream.

    check(stepper) returns an empty string when the stream did what it is
    there for, else a reason.
    """
    plans = []
    index = 0
    for setting in range(4):
        for pair_index, (gain_error, phase_error) in enumerate(sign_pairs()):
            ratio = model.linear_ratio(gain_error, phase_error)
            name = f"s{setting}_{pair_name(gain_error, phase_error)}"
            offsets = OFFSET_V * np.array([1, -1, 1, -1]) * (1 if pair_index % 2 == 0 else -1)
            plans.append((f"{name}_noise",
                          model.Plant(ratio, AMPLITUDE_V, 0.37 * index, noise_v=NOISE_V, seed=index + 1),
                          setting, (), None))
            plans.append((f"{name}_offset",
                          model.Plant(ratio, AMPLITUDE_V, 0.37 * index + 0.2, offsets_v=offsets),
                          setting, (), None))
            index += 1

    # Counts of exactly zero over a null
    for setting, gain_error, phase_error, start_phase in ((1, 0.05, 3.0, 0.1), (2, -0.05, -3.0, 1.3)):
        plans.append((f"null_s{setting}_{pair_name(gain_error, phase_error)}",
                      model.Plant(model.linear_ratio(gain_error, phase_error), AMPLITUDE_V, start_phase),
                      setting, (), found_by_null))

    # Nulls beyond the ends
    for gain_error, phase_error in ((0.10, 8.0), (-0.10, -8.0)):
        plans.append((f"ends_{pair_name(gain_error, phase_error)}",
                      model.Plant(model.linear_ratio(gain_error, phase_error), AMPLITUDE_V, 0.5, noise_v=NOISE_V),
                      1, (), pushed_to_ends))

    # Tone loss, reset and time-out
    plans.append(("no_tone_s3", ConstantPlant(), 3, (), alarm("no tone")))
    stopping = StoppingPlant(model.Plant(model.linear_ratio(0.05, 3.0), AMPLITUDE_V, 0.9,
                                         offsets_v=OFFSET_V * np.array([1, -1, -1, 1])), stop=3000)
    plans.append(("tone_stops_s1", stopping, 1, (), alarm("no tone")))
    plans.append(("reset_s1", model.Plant(model.linear_ratio(-0.05, 3.0), AMPLITUDE_V, 2.1, noise_v=NOISE_V),
                  1, ((7000, 3),), None))
    # A phase error that swings by 2.5 degrees every 0.4 ms never holds still
    # for the window that confirms a found pair
    plans.append(("timeout_s1", DriftingPlant(model.linear_ratio(0.05, 0.0), AMPLITUDE_V, 2.5, 3200,
                                              start_phase=0.4),
                  1, (), alarm("time-out")))
    return plans


def found_by_null(stepper):
    if "null" in (stepper.gain.found_by, stepper.phase.found_by):
        return ""
    return "no code closed on a null of zero counts"


def pushed_to_ends(stepper):
    if stepper.fail and stepper.gcode in (0, 63) and stepper.pcode in (0, 63):
        return ""
    return f"codes {stepper.gcode}, {stepper.pcode} not both at an end with fail"


def alarm(reason):
    def check(stepper):
        return "" if stepper.alarm == reason else f"ended with {stepper.alarm}, not {reason}"
    return check


def write_stream(path, name, rows):
    with open(path, "w") as stream:
        stream.write(f"# {name} {len(rows)}\n")
        for row in rows:
            stream.write(" ".join(str(value) for value in row) + "\n")


def write_streams(folder, only=None):
    """Write every stream and the list file; return the list of (name, path, clocks)."""
    os.makedirs(folder, exist_ok=True)
    listed = []
    for name, plant, setting, resets, check in streams():
        if only and not re.search(only, name):
            continue
        rows, stepper = closed_loop(plant, setting, resets)
        if check is not None:
            reason = check(stepper)
            if reason:
                raise RuntimeError(f"stream {name}: {reason}")
        path = os.path.join(folder, f"{name}.txt")
        write_stream(path, name, rows)
        listed.append((name, path, len(rows)))
    with open(os.path.join(folder, "streams.lst"), "w") as listing:
        for name, path, clocks in listed:
            listing.write(f"{name} {path} {clocks}\n")
    return listed


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------
def icarus(sources, target, plusargs):
    subprocess.run(["iverilog", "-g2012", "-o", target] + list(sources), check=True)
    run = subprocess.run(["vvp", "-N", target] + list(plusargs), capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"vvp {target} exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def read_stream_results(text, listed):
    """Failures of each listed stream from the stream bench's output."""
    found = {}
    for match in re.finditer(r"^stream (\S+) clocks (\d+) failures (\d+)$", text, re.MULTILINE):
        found[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    if not re.search(r"^logic bench: streams \d+ clocks \d+ failures \d+$", text, re.MULTILINE):
        raise ValueError("the stream bench did not finish")
    results = {}
    for name, _, clocks in listed:
        if name not in found:
            raise ValueError(f"stream {name} missing from the bench output")
        if found[name][0] != clocks:
            raise ValueError(f"stream {name}: bench read {found[name][0]} of {clocks} clocks")
        results[name] = found[name][1]
    return results


def read_output_unknowns(text):
    match = re.search(r"^reset test: checks (\d+) output unknowns (\d+)\b", text, re.MULTILINE)
    if not match or int(match.group(1)) == 0:
        raise ValueError("the reset test did not finish")
    return int(match.group(2))


def vcd_unknowns(path):
    """Signals holding X or Z in the first $dumpvars block of a VCD."""
    names = {}
    scopes = []
    values = None
    with open(path) as vcd:
        for line in vcd:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "$scope" and len(fields) >= 3:
                scopes.append(fields[2])
            elif fields[0] == "$upscope":
                scopes.pop()
            elif fields[0] == "$var" and len(fields) >= 5:
                names.setdefault(fields[3], ".".join(scopes + [fields[4]]))
            elif fields[0] == "$dumpvars" and values is None:
                values = {}
            elif fields[0] == "$end" and values is not None:
                break
            elif values is not None:
                if fields[0][0] in "bB" and len(fields) == 2:
                    values[fields[1]] = fields[0][1:]
                elif fields[0][0] in "01xzXZ":
                    values[fields[0][1:]] = fields[0][0]
    if not names or not values:
        raise ValueError(f"{path}: no signals dumped")
    return sorted({names[code] for code, value in values.items()
                   if code in names and re.search("[xzXZ]", value)})


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=BUILD)
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--only", help="regular expression of the stream names to run")
    arguments = parser.parse_args(argv)
    build = arguments.build

    listed = write_streams(build, arguments.only)
    text = icarus([arguments.rtl, STREAM_BENCH], os.path.join(build, "stream.vvp"),
                  [f"+streams={os.path.join(build, 'streams.lst')}"])
    results = read_stream_results(text, listed)
    for name, _, clocks in listed:
        print(f"stream {name:18} {clocks:6d} clocks  {results[name]:5d} failing")

    vcd = os.path.join(build, "reset.vcd")
    if os.path.exists(vcd):
        os.remove(vcd)
    text = icarus([arguments.rtl, RESET_BENCH], os.path.join(build, "reset.vvp"), [f"+vcd={vcd}"])
    output_unknowns = read_output_unknowns(text)
    unknown_signals = vcd_unknowns(vcd)
    for name in unknown_signals:
        print(f"unknown after reset: {name}")

    print(f"streams = {len(listed)}")
    print(f"clocks = {sum(clocks for _, _, clocks in listed)}")
    print(f"failures = {sum(results.values())}")
    print(f"unknowns = {output_unknowns + len(unknown_signals)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
