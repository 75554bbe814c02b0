# ==============================================================================
# extract.py  Capacitance extraction with parallel fingers merged
# ==============================================================================
"""Write build/pex/CELL.spice from build/layout/CELL.gds with Magic.

Magic extracts capacitance only and merges parallel fingers into one device
with m, so a drawn array of 640 fingers simulates as one device, as the
schematic does. Each merged device also gets mult = m, because the kit's
mismatch of a device scales with 1/sqrt(mult). Dummies with every terminal
on one net carry no current and no capacitance, and are left out; Magic
gives a merged dummy the diffusion of its whole strip.

    python3 layout/extract.py CELL
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
flatten flat
load flat
select top cell
port makeall
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o {spice}
quit -noprompt
"""


class ExtractError(RuntimeError):
    """Raised when Magic gives no usable netlist."""


def schematic_ports(cell):
    """Port order of the cell's .subckt line in spice/CELL.spice."""
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", text)
    if not match:
        raise ExtractError(f"spice/{cell}.spice has no .subckt {cell}")
    words = match[1].replace("\n+", " ").split()
    return [word for word in words if "=" not in word and word.lower() != "params:"]


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def rewrite(text, cell, ports):
    """The flat netlist as .subckt CELL with the schematic's ports, m and mult."""
    body, found = [], None
    for line in joined_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            found = {word.lower() for word in words[2:]}
            continue
        if head in (".ends", ".end"):
            continue
        if head.startswith("x"):
            nets = words[1:next(n for n, word in enumerate(words) if word.startswith("sky130_"))]
            if len(set(nets)) == 1:
                continue
            count = next((word.split("=", 1)[1] for word in words if word.lower().startswith("m=")), None)
            words = [word for word in words if not word.lower().startswith("m=")]
            if count is not None and "cap_mim" not in line:
                words += [f"m={count}", f"mult={count}"]
            elif count is not None:
                words += [f"m={count}"]
        body.append(" ".join(words))
    if found is None:
        raise ExtractError("Magic's netlist has no .subckt line")
    missing = [port for port in ports if port.lower() not in found]
    if missing:
        raise ExtractError(f"ports not labelled in the layout: {' '.join(missing)}")
    return "\n".join([f"* {cell}, extracted by Magic with parallel fingers merged (layout/extract.py)",
                      f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""])


def extract(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.exists():
        raise ExtractError(f"there is no {gds.relative_to(ROOT)}")
    out = ROOT / "build" / "pex" / f"{cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "flat.spice"
        script = Path(folder) / "extract.tcl"
        script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, spice=raw))
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                                cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if result.returncode != 0 or not raw.exists():
            raise ExtractError(f"Magic failed on {cell}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        out.write_text(rewrite(raw.read_text(), cell, schematic_ports(cell)))
    return out


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/extract.py CELL")
    try:
        print(f"wrote {extract(sys.argv[1]).relative_to(ROOT)}")
    except ExtractError as error:
        sys.exit(f"extract: {error}")


if __name__ == "__main__":
    main()
