# ==============================================================================
# startup.py  Model, calibration and agreement benches
# ==============================================================================
"""Start-up calibration of gopiq, from block runs at one corner.

    python3 -m gopiq.startup model        sweep of the start-up, settle_ms
    python3 -m gopiq.startup calibration  transistors at the model's codes, irr_db
    python3 -m gopiq.startup agreement    model against transistors at mid scale, delta_db
"""

import argparse
import os
import sys
import time

import numpy as np

from gopiq import blocks
from gopiq.blocks import phasor
from gopiq.calibration import image_rejection
from gopiq.conversion import gain_db, lowest
from gopiq.model import MID_CODE, Receiver, calibrate
from gopiq.stepper import Stepper
from gopiq.wrdata import read_vectors

# ------------------------------------------------------------------------------
# Bench errors and the sweep
# ------------------------------------------------------------------------------
# Pair a has the Q feedback resistance 5% low, pair b the Q/I ratio of the
# feedback resistances 5% high. The drawn feedback network has no scale, so
# the deck puts a poly resistor of 19 Rt across each Q path for a, and one
# of 20 Rt across each I path for b. Skew +1 delays
# lo90 and lo270 by 3 degrees, -1 advances them. The first entry is the
# bench's own case.
SIGN_PAIRS = {
    "r_low_late":   ("a", +1),
    "r_high_late":  ("b", +1),
    "r_low_early":  ("a", -1),
    "r_high_early": ("b", -1),
}
MIXER_RUNS = {+1: "a", -1: "b"}
FEEDBACK_ERRORS = {
    "a": ("xelp bqp qn 0 sky130_fd_pr__res_high_po_0p35 l=56.44\n"
          "xeln bqn qp 0 sky130_fd_pr__res_high_po_0p35 l=56.44"),
    "b": ("xelp bip in 0 sky130_fd_pr__res_high_po_0p35 l=59.46\n"
          "xeln bin ip 0 sky130_fd_pr__res_high_po_0p35 l=59.46"),
}

SETTINGS = (1, 2, 3)
START_PHASES = 32

# Offsets at three times their limits or sigmas, both signs. The comparator
# figure is three times the 1.5 mV limit of the offset rows, so that any
# comparator that passes them is covered. The TIA figures are three times the
# output-offset sigma that the tia_mismatch bench printed in CI run D
# (11.0 and 9.3 mV at tt). With the widened trims, run F printed 11.0 and
# 8.8 mV, so the figures stand.
COMPARATOR_OFFSET_V = 4.5e-3
TIA_OFFSET_V = (3 * 11.0e-3, 3 * 9.3e-3)
OFFSET_CASES = {
    "none":      ((0, 0, 0, 0), (0, 0)),
    "all_plus":  ((+1, +1, +1, +1), (+1, +1)),
    "all_minus": ((-1, -1, -1, -1), (-1, -1)),
    "mixed":     ((+1, -1, +1, -1), (+1, -1)),
    "mixed_neg": ((-1, +1, -1, +1), (-1, +1)),
}

# Mixer run and the window of its one-period fit
MIXER_STOP_S = 1.5e-6
MIXER_START_S = 0.5e-6

# Transistor run of the whole circuit, with the calibration tone at -35 dBm
# available from 50 ohm
RECEIVER_STOP_S = 1.5e-6
RECEIVER_START_S = 0.5e-6
CAL_EMF_V = 11.25e-3

# The bench's own calibration run
BENCH_SETTING = 1
BENCH_START_PHASE = 0.0
BENCH_SEED = 1


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def signoff_environment():
    paths = blocks.signoff_paths()
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise RuntimeError("SIGNOFF_TEMP is not set: run under signoff")
    return paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], float(temp)


def one_period_ratio(path, start_s):
    """Q/I and the I amplitude of a wrdata file of ip, in, qp, qn."""
    waves = read_vectors(path, ("ip", "in", "qp", "qn"))
    a = phasor(waves["time"], waves["ip"] - waves["in"], start_s)
    b = phasor(waves["time"], waves["qp"] - waves["qn"], start_s)
    return b / a, abs(a)


def mixer_folder(folder, skew):
    return os.path.join(folder, f"mixer_{'late' if skew > 0 else 'early'}")


def receiver_job(folder, gcode, pcode):
    """The whole circuit at the given codes, as a run_decks job."""
    run_folder = os.path.join(folder, f"receiver_{gcode}_{pcode}")
    os.makedirs(run_folder, exist_ok=True)
    values = {"STOP": f"{RECEIVER_STOP_S:.6g}", "EMF": f"{CAL_EMF_V:.6g}"}
    values.update(code_bits("G", gcode))
    values.update(code_bits("P", pcode))
    return "receiver", run_folder, values


def block_runs(folder, header, netlist, temp, skews=(+1, -1), extra_jobs=()):
    """TIA transfers, comparator noise and mixer factors at this corner.

    The block runs, and any extra jobs, run side by side, each in its own
    folder, because none needs another's result.
    """
    jobs = []
    for name, subfolder in (("model_tia", "tia"), ("model_preamp", "preamp")):
        os.makedirs(os.path.join(folder, subfolder), exist_ok=True)
        jobs.append((name, os.path.join(folder, subfolder), None))
    for skew in skews:
        os.makedirs(mixer_folder(folder, skew), exist_ok=True)
        jobs.append(("model_mixer", mixer_folder(folder, skew),
                     {"SKEW": skew, "ERROR": FEEDBACK_ERRORS[MIXER_RUNS[skew]], "STOP": f"{MIXER_STOP_S:.6g}"}))
    texts = blocks.run_decks(list(jobs) + list(extra_jobs), header, netlist)

    results = {"mixer": {}, "amplitude_v": {}}
    results["tia"] = blocks.parse_tia(texts[0])
    results["noise_v"] = blocks.parse_preamp(texts[1], temp)
    for skew in skews:
        ratio, amplitude = one_period_ratio(os.path.join(mixer_folder(folder, skew), "model_mixer.txt"),
                                            MIXER_START_S)
        transfers = results["tia"][MIXER_RUNS[skew]]
        results["mixer"][skew] = Receiver.mixer_from(
            ratio, transfers["zq"][MID_CODE], transfers["zi"][MID_CODE], transfers["zx"][MID_CODE])
        results["amplitude_v"][skew] = amplitude
    return results


def receiver_for(results, case):
    pair, skew = SIGN_PAIRS[case]
    transfers = results["tia"][pair]
    return Receiver(transfers["zq"], transfers["zi"], transfers["zx"], results["mixer"][skew])


def plant_options(results, skew, start_phase, offset_case, seed):
    comparator_signs, tia_signs = OFFSET_CASES[offset_case]
    return {
        "amplitude_v": results["amplitude_v"][skew],
        "start_phase": start_phase,
        "offsets_v": tuple(COMPARATOR_OFFSET_V * sign for sign in comparator_signs),
        "tia_offsets_v": tuple(volts * sign for volts, sign in zip(TIA_OFFSET_V, tia_signs)),
        "noise_v": results["noise_v"],
        "seed": seed,
    }


def print_blocks(results):
    for skew, mixer in sorted(results["mixer"].items()):
        label = "late" if skew > 0 else "early"
        print(f"mixer_gain_{label} = {abs(mixer):.6g}")
        print(f"mixer_phase_{label}_deg = {np.degrees(np.angle(mixer)):.6g}")
        print(f"amplitude_{label}_mv = {1e3 * results['amplitude_v'][skew]:.6g}")
    print(f"decision_noise_mv = {1e3 * results['noise_v']:.6g}")


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------
def sweep(results, phases=START_PHASES, settings=SETTINGS):
    """Every sign pair, period setting, offset case and start phase."""
    runs = []
    seed = 0
    for case in SIGN_PAIRS:
        receiver = receiver_for(results, case)
        skew = SIGN_PAIRS[case][1]
        for setting in settings:
            for offset_case in OFFSET_CASES:
                for index in range(phases):
                    seed += 1
                    start_phase = 2 * np.pi * (index + 0.5) / phases
                    options = plant_options(results, skew, start_phase, offset_case, seed)
                    run = calibrate(receiver, options, setting, Stepper)
                    runs.append(((case, setting, offset_case, index), run))
    return runs


def summarise(runs):
    settle = np.array([run.settle_ms for _, run in runs])
    freeze_irr = np.array([run.irr_db for _, run in runs])
    worst_key, worst = max(runs, key=lambda item: item[1].settle_ms)
    return {
        "settle_ms": float(settle.max()),
        "runs": len(runs),
        "runs_unsettled": int(sum(1 for _, run in runs if run.fail or run.irr_db < 45)),
        "runs_failed": int(sum(1 for _, run in runs if run.fail)),
        "irr_freeze_min_db": float(freeze_irr.min()),
        "irr_freeze_p1_db": float(np.percentile(freeze_irr, 1)),
        "freeze_max_ms": float(max(run.freeze_ms for _, run in runs)),
    }, worst_key, worst


def model_bench():
    folder, header, netlist, temp = signoff_environment()
    started = time.process_time()
    results = block_runs(folder, header, netlist, temp)
    print_blocks(results)

    for case in SIGN_PAIRS:
        receiver = receiver_for(results, case)
        print(f"irr_mid_{case}_db = {receiver.image_rejection_db(MID_CODE, MID_CODE):.6g}")

    write_trace(results, os.path.join(folder, "model_trace.txt"))
    runs = sweep(results)
    figures, worst_key, worst = summarise(runs)
    case, setting, offset_case, index = worst_key
    print(f"worst run: pair {case}, period setting {setting}, offsets {offset_case}, start phase {index} of "
          f"{START_PHASES}: settle {worst.settle_ms:.4g} ms, freeze {worst.freeze_ms:.4g} ms, "
          f"codes {worst.gcode} {worst.pcode}, {worst.irr_db:.4g} dB, fail {worst.fail}, alarm {worst.alarm}")
    for key, run in runs:
        if run.fail or run.irr_db < 45:
            print(f"unsettled run: {key}: codes {run.gcode} {run.pcode}, {run.irr_db:.4g} dB, "
                  f"fail {run.fail}, alarm {run.alarm}, settle {run.settle_ms:.4g} ms")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model python cpu seconds {time.process_time() - started:.1f}")
    return 0


def bench_run(results):
    """The bench's own case from mid-scale codes: setting 1, no offsets."""
    case = next(iter(SIGN_PAIRS))
    receiver = receiver_for(results, case)
    options = plant_options(results, SIGN_PAIRS[case][1], BENCH_START_PHASE, "none", BENCH_SEED)
    return case, receiver, calibrate(receiver, options, BENCH_SETTING, Stepper)


def write_trace(results, path):
    """Codes and image rejection of the bench's case at each step, for plots."""
    _, _, run = bench_run(results)
    with open(path, "w") as handle:
        handle.write("# time_ms gcode pcode irr_db\n")
        for time_ms, gcode, pcode, irr in run.steps:
            handle.write(f"{time_ms:.6f} {gcode} {pcode} {irr:.4f}\n")
        handle.write(f"{run.end_ms:.6f} {run.gcode} {run.pcode} {run.irr_db:.4f}\n")


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------
def code_bits(prefix, code):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(6)}


def receiver_phasors(folder, header, netlist, gcode, pcode, run=True):
    """Whole circuit at the given codes: the I and Q phasors of the
    calibration tone. With run=False the receiver job has already run."""
    name, run_folder, values = receiver_job(folder, gcode, pcode)
    if run:
        blocks.run_deck(name, run_folder, header, netlist, values)
    waves = read_vectors(os.path.join(run_folder, "receiver_waves.txt"), ("ip", "in", "qp", "qn"))
    a = phasor(waves["time"], waves["ip"] - waves["in"], RECEIVER_START_S)
    b = phasor(waves["time"], waves["qp"] - waves["qn"], RECEIVER_START_S)
    return a, b


def cal_port_gains(a, b, emf_v=CAL_EMF_V):
    """Conversion gain of the calibration port to the I and Q outputs, over
    the available voltage EMF/2, and the lower of the two."""
    gains = {"gain_cal_i_db": gain_db(abs(a), emf_v), "gain_cal_q_db": gain_db(abs(b), emf_v)}
    gains["gain_cal_db"] = lowest(gains)[1]
    return gains


def print_ratio(label, ratio):
    print(f"{label}_gain_ratio = {abs(ratio):.6g}")
    print(f"{label}_phase_error_deg = {np.degrees(np.angle(ratio)) - 90:.6g}")


def calibration_bench():
    folder, header, netlist, temp = signoff_environment()
    results = block_runs(folder, header, netlist, temp, skews=(+1,))
    print_blocks(results)
    case, receiver, run = bench_run(results)
    print(f"model run: pair {case}, period setting {BENCH_SETTING}, freeze {run.freeze_ms:.4g} ms, "
          f"fail {run.fail}, alarm {run.alarm}")
    print(f"gcode = {run.gcode}")
    print(f"pcode = {run.pcode}")
    print(f"model_irr_db = {run.irr_db:.6g}")
    print(f"model_settle_ms = {run.settle_ms:.6g}")
    a, b = receiver_phasors(folder, header, netlist, run.gcode, run.pcode)
    print_ratio("transistor", b / a)
    print_ratio("model", receiver.ratio(run.gcode, run.pcode))
    # the calibration port's conversion gain, in calibration mode
    for name, value in cal_port_gains(a, b).items():
        print(f"{name} = {value:.6g}")
    print(f"irr_db = {image_rejection(a, b):.6g}")
    return 0


def agreement_bench():
    folder, header, netlist, temp = signoff_environment()
    # The receiver at mid-scale codes needs no block result, so it runs
    # beside the block runs
    results = block_runs(folder, header, netlist, temp, skews=(+1,),
                         extra_jobs=[receiver_job(folder, MID_CODE, MID_CODE)])
    print_blocks(results)
    receiver = receiver_for(results, next(iter(SIGN_PAIRS)))
    model_irr = receiver.image_rejection_db(MID_CODE, MID_CODE)
    a, b = receiver_phasors(folder, header, netlist, MID_CODE, MID_CODE, run=False)
    irr, ratio = image_rejection(a, b), b / a
    print_ratio("transistor", ratio)
    print_ratio("model", receiver.ratio(MID_CODE, MID_CODE))
    print(f"model_irr_db = {model_irr:.6g}")
    print(f"transistor_irr_db = {irr:.6g}")
    print(f"delta_db = {abs(model_irr - irr):.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("model", "calibration", "agreement"))
    arguments = parser.parse_args(argv)
    bench = {"model": model_bench, "calibration": calibration_bench, "agreement": agreement_bench}
    return bench[arguments.bench]()


if __name__ == "__main__":
    sys.exit(main())
