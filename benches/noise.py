#!/usr/bin/env python3
"""Output noise at 10 kHz with the trim code found by a calibration transient.

A signoff command bench: it writes two decks into $SIGNOFF_DIR around $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, a calibration transient that stops after DONE and a .noise run of the analog top
with that code held, and prints vn_10k_uv and the poly resistors' share of it.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

FREQUENCY = 1e4
CALIBRATION_STOP = "60u"


class BenchError(RuntimeError):
    pass


def includes(netlist):
    """Leaf cells that signoff did not put in the netlist, then the levels above them."""
    given = Path(netlist).read_text().lower()
    names = [f"cells/{leaf}.spice" for leaf in LEAVES if f".subckt {leaf} " not in given]
    names += ["cells/amavref_amp.spice", "cells/amavref_analog.spice"]
    return "\n".join(f".include {ROOT / name}" for name in names)


def chip_top(folder):
    """The chip testbench with the sequencer's path filled in, as signoff does for decks."""
    text = (ROOT / "benches/amavref_top.spice").read_text().replace("$ROOT", str(ROOT))
    text = text.replace(".include build/", f".include {ROOT}/build/")
    path = folder / "amavref_top.spice"
    path.write_text(text)
    return path


def calibration_deck(header, netlist, folder):
    """The calibrate deck, stopped after DONE, with its includes made absolute."""
    lines = ["Amavref calibration for the noise bench", f".include {header}", f".include {netlist}", includes(netlist)]
    for line in (ROOT / "benches/calibrate.sp").read_text().splitlines()[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and match.group(1).startswith("cells/"):
            continue
        if match and match.group(1) == "benches/amavref_top.spice":
            line = f".include {chip_top(folder)}"
        elif match:
            line = f".include {ROOT / match.group(1)}"
        elif line.startswith("tran "):
            line = f"tran 100n {CALIBRATION_STOP}"
        elif line.startswith("wrdata calibrate.txt"):
            line = line.replace("calibrate.txt", "calibration.txt")
        lines.append(line)
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, sign, magnitude):
    bits = [(magnitude >> shift) & 1 for shift in (4, 3, 2, 1, 0)]
    code_lines = []
    for name, bit in zip(["sign", "mag4", "mag3", "mag2", "mag1", "mag0"], [sign] + bits):
        code_lines.append(f"r{name} {'vdd' if bit else '0'} {name} 1k")
    code = "\n".join(code_lines)
    return f"""Amavref output noise with the code held
.include {header}
.include {netlist}
{includes(netlist)}

* SUPPLY AND HELD CODE
vsupply vdd 0 dc {{vdd}} ac 1
rcal cal 0 1k
rstrobe strobe 0 1k
{code}

xanalog vdd 0 vref cal strobe sign mag4 mag3 mag2 mag1 mag0 cmp amavref_analog
cload vref 0 2p

.control
set num_threads=1
op
print v(vref)
noise v(vref) vsupply dec 10 1k 100k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt all
.endc
.end
"""


SPICEINIT = f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n"
LEAVES = ("amavref_core", "amavref_pair", "amavref_startup", "amavref_dac", "amavref_comp")


def run(deck_text, name, folder):
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / name
    path.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=1800
    )
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|fatal", result.stdout + result.stderr, re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}; see {name}.log")
    return result.stdout


def spectrum_at(columns, frequency):
    frequencies = columns.get("frequency")
    if frequencies is None:
        raise BenchError("the noise spectrum has no frequency column")
    index = int(abs(frequencies - frequency).argmin())
    if abs(frequencies[index] / frequency - 1) > 1e-6:
        raise BenchError(f"the noise run has no point at {frequency:g} Hz")
    return {name: values[index] for name, values in columns.items()}


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from None

    run(calibration_deck(header, netlist, folder), "calibration.sp", folder)
    figures, undefined = measure.calibrate_figures(measure.load(folder / "calibration.txt"), supply)
    if figures["done"] != 1:
        raise BenchError("DONE did not rise in the calibration transient")
    code = figures["code"]

    run(noise_deck(header, netlist, 1 if code > 0 else 0, abs(code)), "noise.sp", folder)
    point = spectrum_at(measure_columns(folder / "spectrum.txt"), FREQUENCY)
    total = point.get("onoise_spectrum")
    if total is None or total <= 0:
        raise BenchError("the noise run gave no output spectrum")
    poly = [value for name, value in point.items() if re.search(r"^onoise_r\..*thermal$", name)]
    if not poly:
        raise BenchError("no poly resistor thermal noise in the output: the resistors are silent")
    poly_rss = sum(value * value for value in poly) ** 0.5

    print(f"code = {code}")
    print(f"vn_10k_uv = {1e6 * total:.6g}")
    print(f"poly_resistor_noise_10k_uv = {1e6 * poly_rss:.6g}")
    print(f"poly_resistor_noise_share = {poly_rss / total:.4g}")
    return 0


def measure_columns(path):
    """noise1 columns: frequency, onoise_spectrum, inoise_spectrum and one per noise source."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    names = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path} has rows that do not match its header")
    import numpy as np

    data = np.array(rows)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
