# ==============================================================================
# blocks.py  Block runs that set the calibration model
# ==============================================================================
"""Block simulations of the model at the corner that signoff gives.

Each deck under benches/model_*.sp is filled with signoff's header and cell
netlist and run by ngspice in the run folder. A run that fails, or prints
less than the parser expects, raises.

The model, calibration and agreement benches run the same TIA, preamp and
mixer decks at the same corner. A run that ended well is kept in
build/blockruns under a hash of all that decides it: the filled deck, the
text of every file that it includes (comment lines aside, so that the
netlists that signoff writes for two benches hash alike), the kit's files by
path, size and time, ngspice's start-up file and ngspice itself. A later run
with the same hash copies the kept files into its own folder instead of
simulating again, and says so on its output and in reused.txt.
"""

import hashlib
import os
import re
import shutil
import subprocess
import tempfile

import numpy as np

from gopiq.model import TONE_HZ

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = 64


# ------------------------------------------------------------------------------
# Running a deck
# ------------------------------------------------------------------------------
def signoff_paths():
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise RuntimeError(f"{key} is not set: run under signoff")
        paths[key] = value
    return paths


def start_deck(name, folder, header, netlist, values=None):
    """Fill benches/NAME.sp, start ngspice on it in folder, return the run.

    Every @KEY@ of the deck is replaced by values[KEY], besides @HEADER@,
    @NETLIST@ and @ROOT@.
    """
    with open(os.path.join(ROOT, "benches", name + ".sp")) as handle:
        deck = handle.read()
    fill = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
    fill.update(values or {})
    for key, value in fill.items():
        deck = deck.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", re.sub(r"(?m)^\*.*$", "", deck))
    if left:
        raise RuntimeError(f"{name}: placeholders left in the deck: {', '.join(sorted(set(left)))}")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    # ngspice writes its notes to stderr, unbuffered, so they are kept apart
    # from the printed lines that the readers parse
    run = {"name": name, "folder": folder, "deck_path": path, "log_path": os.path.join(folder, name + ".log"),
           "notes_path": os.path.join(folder, name + ".err")}
    run["key"] = run_key(deck, folder)
    kept = os.path.join(store_folder(), run["key"])
    if os.path.isdir(kept):
        run["reused"] = copy_kept(kept, folder, os.path.basename(path))
        return run
    run["log"] = open(run["log_path"], "w")
    run["notes"] = open(run["notes_path"], "w")
    run["process"] = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=run["log"], stderr=run["notes"])
    return run


def finish_deck(run):
    """Wait for a started run and return its log text; raise if it failed."""
    if "reused" in run:
        returncode = 0
        print(f"{run['name']}: the run kept from {run['reused']} had the same inputs, so it was not simulated again")
    else:
        returncode = run["process"].wait()
        run["log"].close()
        run["notes"].close()
    name, log_path, notes_path = run["name"], run["log_path"], run["notes_path"]
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    with open(notes_path, errors="replace") as handle:
        notes_text = handle.read()
    if returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {returncode}, see {log_path}")
    for words in (text, notes_text):
        if (re.search(r"^\s*Error", words, re.MULTILINE) or "doAnalyses: " in words
                or "no such command available" in words):
            raise RuntimeError(f"{name}: ngspice reported an error, see {log_path} and {notes_path}")
    if "reused" not in run:
        keep(run)
    return text


def finish_quietly(run):
    if "reused" in run:
        return
    run["process"].wait()
    run["log"].close()
    run["notes"].close()


def run_deck(name, folder, header, netlist, values=None):
    """Run one deck to its end and return its log text."""
    return finish_deck(start_deck(name, folder, header, netlist, values))


def run_decks(jobs, header, netlist):
    """Run (name, folder, values) jobs side by side, one single-threaded
    ngspice each in its own folder, and return their log texts in order.

    Every run is waited for; the first that failed then raises.
    """
    runs = []
    try:
        for name, folder, values in jobs:
            runs.append(start_deck(name, folder, header, netlist, values))
    except Exception:
        for run in runs:
            if "reused" not in run:
                run["process"].kill()
            finish_quietly(run)
        raise
    texts, failure = [], None
    for run in runs:
        try:
            texts.append(finish_deck(run))
        except RuntimeError as error:
            failure = failure or error
            texts.append(None)
    if failure:
        raise failure
    return texts


# ------------------------------------------------------------------------------
# Runs kept for reuse
# ------------------------------------------------------------------------------
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+[\"']?([^\s\"']+)", re.IGNORECASE | re.MULTILINE)


def store_folder():
    return os.path.join(ROOT, "build", "blockruns")


def spice_text(text):
    """The lines of a SPICE file that a simulation reads: comment lines go."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def file_identity(path, digest, seen):
    """Add a file, and every file it includes, to the digest."""
    path = os.path.realpath(path)
    if path in seen:
        return
    seen.add(path)
    kit = os.environ.get("PDK_ROOT")
    if kit and path.startswith(os.path.realpath(kit) + os.sep):
        # the kit is installed read-only, so its files are known by name
        status = os.stat(path)
        digest.update(f"kit {path} {status.st_size} {status.st_mtime_ns}\n".encode())
        return
    try:
        with open(path, errors="replace") as handle:
            text = spice_text(handle.read())
    except OSError as error:
        raise RuntimeError(f"an included file can't be read: {error}") from None
    digest.update(f"file {hashlib.sha256(text.encode()).hexdigest()}\n".encode())
    for included in INCLUDE.findall(text):
        file_identity(os.path.join(os.path.dirname(path), included), digest, seen)


def run_key(deck, folder):
    """Hash of all that decides a run of the filled deck in folder."""
    digest = hashlib.sha256()
    # included files are known by their text, not by the path in the deck,
    # which names the bench's own folder
    text = spice_text(deck)
    digest.update(INCLUDE.sub(".include", text).encode())
    seen = set()
    for included in INCLUDE.findall(text):
        file_identity(os.path.join(folder, included), digest, seen)
    startup = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if os.path.isfile(startup):
        with open(startup) as handle:
            digest.update(f"spiceinit {handle.read()}\n".encode())
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise RuntimeError("ngspice is not on PATH")
    status = os.stat(os.path.realpath(simulator))
    digest.update(f"ngspice {os.path.realpath(simulator)} {status.st_size} {status.st_mtime_ns}\n".encode())
    return digest.hexdigest()[:32]


def keep(run):
    """Keep the files of a run that ended well, under its key."""
    store = store_folder()
    kept = os.path.join(store, run["key"])
    if os.path.isdir(kept):
        return
    os.makedirs(store, exist_ok=True)
    staging = tempfile.mkdtemp(prefix="staging-", dir=store)
    for entry in os.scandir(run["folder"]):
        if entry.is_file() and entry.path != run["deck_path"]:
            shutil.copy2(entry.path, staging)
    with open(os.path.join(staging, "origin.txt"), "w") as handle:
        handle.write(run["folder"] + "\n")
    try:
        os.rename(staging, kept)
    except OSError:
        # an identical run kept it first
        shutil.rmtree(staging, ignore_errors=True)


def copy_kept(kept, folder, deck_name):
    """Copy a kept run into folder beside its own deck; return where it ran."""
    with open(os.path.join(kept, "origin.txt")) as handle:
        origin = handle.read().strip()
    for entry in os.scandir(kept):
        if entry.is_file() and entry.name not in ("origin.txt", deck_name):
            shutil.copy2(entry.path, folder)
    with open(os.path.join(folder, "reused.txt"), "w") as handle:
        handle.write(f"not simulated: the run in {origin} had the same inputs (key {os.path.basename(kept)})\n")
    return origin


# ------------------------------------------------------------------------------
# TIA pair over the codes
# ------------------------------------------------------------------------------
def parse_tia(text):
    """Transfers of pairs a (Q resistors 5% low) and b (5% high).

    Returns {pair: {'zq': zq[g], 'zi': zi[p], 'zx': zx[p]}}: zq is the Q
    output for a Q drive over the gain codes at mid phase code, zi and zx the
    I and Q outputs for an I drive over the phase codes at mid gain code.
    """
    rows = {}
    for line in text.splitlines():
        if not line.startswith("tia "):
            continue
        fields = line.split()
        if len(fields) != 11:
            raise ValueError(f"model_tia: garbled line {line!r}")
        sweep, code = int(float(fields[1])), int(float(fields[2]))
        values = np.array([float(field) for field in fields[3:]])
        rows[(sweep, code)] = values[0::2] + 1j * values[1::2]
    missing = [(sweep, code) for sweep in (0, 1) for code in range(CODES) if (sweep, code) not in rows]
    if missing:
        raise ValueError(f"model_tia: {len(missing)} codes missing, first {missing[0]}")
    transfers = {}
    for pair, base in (("a", 0), ("b", 2)):
        transfers[pair] = {
            "zq": np.array([rows[(0, code)][base + 1] for code in range(CODES)]),
            "zi": np.array([rows[(1, code)][base + 0] for code in range(CODES)]),
            "zx": np.array([rows[(1, code)][base + 1] for code in range(CODES)]),
        }
    return transfers


# ------------------------------------------------------------------------------
# Preamp noise
# ------------------------------------------------------------------------------
BOLTZMANN = 1.380649e-23
SAMPLING_FARAD = 200e-15


def parse_preamp(text, temp_c):
    """Input-referred sigma of one decision, in volts.

    The preamp's output noise is stored at the end of the store phase and
    met again, uncorrelated, when the latch fires, so its power counts twice.
    The sampling caps add kT/C on each plate of the pair.
    """
    gain = re.search(r"^preamp gain\s+(\S+)", text, re.MULTILINE)
    noise = re.search(r"^preamp onoise_total\s+(\S+)", text, re.MULTILINE)
    if not gain or not noise:
        raise ValueError("model_preamp: gain or output noise missing")
    gain, noise = float(gain.group(1)), float(noise.group(1))
    if not gain > 1 or not noise > 0:
        raise ValueError(f"model_preamp: gain {gain} or noise {noise} out of range")
    sampled = 2 * BOLTZMANN * (temp_c + 273.15) / SAMPLING_FARAD
    return float(np.sqrt(2 * (noise / gain) ** 2 + sampled))


# ------------------------------------------------------------------------------
# Mixer and TIA transient
# ------------------------------------------------------------------------------
MIXER_VECTORS = ("ipa", "ina", "qpa", "qna", "ipb", "inb", "qpb", "qnb")


def phasor(time, values, start_s, frequency=TONE_HZ):
    """Complex amplitude over one period from start_s, with offset and drift."""
    stop_s = start_s + 1 / frequency
    if time[0] > start_s or time[-1] < stop_s * (1 - 1e-9):
        raise ValueError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not {start_s:.3g} to {stop_s:.3g} s")
    window = (time >= start_s) & (time <= stop_s)
    t = time[window]
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * t), np.sin(omega * t), np.ones_like(t), t - t.mean()])
    cosine, sine = np.linalg.lstsq(basis, values[window], rcond=None)[0][:2]
    return complex(cosine, -sine)
