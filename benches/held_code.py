import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CALIBRATION_TEMP = 27.0
# DONE rises about 90.0 us after the ramp starts at every corner, since the sequence counts clock cycles.
CALIBRATION_STOP = "94u"
LEAVES = ("amavref_core", "amavref_pair", "amavref_startup", "amavref_dac", "amavref_comp", "amavref_out")
DRAWN = ("amavref_core", "amavref_pair")

# STARTED POINT
FOUND_VREF_MV = (570.0, 630.0)
FOUND_TAPS_MV = 1.0
HELD_VREF_MV = (500.0, 700.0)
HELD_TAPS_MV = 7.0
# Where source stepping fails, ngspice falls back to a transient operating point of 10 us by default.
# On four held tops at ff with high-value passives, 1.95 V and -20 C that stopped before the amplifier's
# bias and the core had settled; 300 us lands on the started point, which the checks below still hold.
OP_FALLBACK = "optran 1 0 1 1u 300u 0"


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Code:
    sign: int
    magnitude: int
    label: str
    found: bool = False

    @property
    def value(self):
        return self.magnitude if self.sign else -self.magnitude

    @property
    def offset_lsb(self):
        """Trim in LSB with the half LSB that every code carries once CAL is low."""
        return (self.magnitude + 0.5) * (1 if self.sign else -1)


def held(value, label, sign=None):
    """A held code; sign is needed only for a magnitude of 0."""
    if sign is None:
        if value == 0:
            raise ValueError("code 0 needs its sign bit")
        sign = 1 if value > 0 else 0
    if not 0 <= abs(value) <= 31:
        raise ValueError(f"code {value} is outside the DAC's range")
    return Code(sign, abs(value), label)


def distinct(codes):
    """Codes without repeats of the same pin levels, the code found first."""
    kept = []
    for code in codes:
        if not any((code.sign, code.magnitude) == (other.sign, other.magnitude) for other in kept):
            kept.append(code)
    return kept


def alias(values, wanted, kept):
    """Results by label for every code wanted, where distinct() kept one code for equal pin levels."""
    result = {}
    for code in wanted:
        twin = next(other for other in kept if (other.sign, other.magnitude) == (code.sign, code.magnitude))
        result[code.label] = values[twin.label]
    return result


# ENVIRONMENT
def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "supply": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from None


def includes(netlist, extra=()):
    """Leaf cells that signoff did not put in the netlist, then the levels above them."""
    given = Path(netlist).read_text().lower()
    names = [f"cells/{leaf}.spice" for leaf in LEAVES if f".subckt {leaf} " not in given]
    names += ["cells/amavref_amp.spice", *extra]
    return "\n".join(f".include {ROOT / name}" for name in names)


def subckt_body(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    return match.group(0) if match else None


def device_names(body):
    names = set()
    for line in body.splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0][0] in "*+." or fields[0].lower().startswith("cw_"):
            continue
        names.add(fields[0].lower())
    return names


def extracted(netlist_text, cell):
    """1 when the netlist holds the cell with devices other than the schematic's (signoff renumbers
    extracted devices), 0 for the schematic or when the cell comes from cells/."""
    body = subckt_body(netlist_text, cell)
    if body is None:
        return 0
    schematic = subckt_body((ROOT / f"cells/{cell}.spice").read_text(), cell)
    if schematic is None:
        raise BenchError(f"cells/{cell}.spice holds no subcircuit {cell}")
    return int(device_names(body) != device_names(schematic))


# RUNS
SPICEINIT = (
    "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
    f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
)


def run(deck_text, name, folder):
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / name
    path.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=1800
    )
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    if result.returncode != 0 or re.search(r"^Error|fatal|simulation\(s\) aborted", log, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed on {name}; see {name}.log")
    return log


def analysis_temperatures(log):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-0-9.eE+]+)", log)]


def analysis_seconds(log):
    times = measure.analysis_seconds(log)
    if not times:
        raise BenchError("the run log reports no analysis time")
    return sum(times)


def read_columns(path):
    """Columns of a wrdata file; a complex vector fills two columns under one name.

    With wr_singlescale and 'all' the scale is written twice, as two equal columns under one name.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path} has rows that do not match its header")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            if np.array_equal(data[:, index], data[:, index + 1]):
                columns[name] = data[:, index]
            else:
                columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name):
    if name not in columns:
        raise BenchError(f"the run wrote no {name}")
    return columns[name]


# CALIBRATION
CALIBRATION_VECTORS = (
    "v(vref) v(done) i(vsupply) v(xdut.xanalog.pg) v(xdut.cal) v(xdut.sign) v(xdut.mag4) v(xdut.mag3)"
    " v(xdut.mag2) v(xdut.mag1) v(xdut.mag0) v(xdut.xanalog.ta) v(xdut.xanalog.tb)"
)


def linked(folder, text):
    """text with every "$ROOT/PATH" string replaced by a link to PATH in the run folder, as signoff
    does for decks. ngspice lowercases the strings of a .model line, so an absolute path there fails
    in a clone whose path holds a capital letter; the link's name is lowercase and relative."""
    def link(match):
        target = ROOT / match.group(1)
        if not target.is_file():
            raise BenchError(f"{target} is missing; run make build")
        name = "root_" + match.group(1).replace("/", "_").lower()
        path = Path(folder) / name
        if path.is_symlink() or path.exists():
            path.unlink()
        path.symlink_to(target)
        return f'"./{name}"'
    return re.sub(r'"\$ROOT/([^"]+)"', link, text)


def chip_top(folder):
    """The chip testbench with the sequencer linked into the run folder."""
    text = linked(folder, (ROOT / "benches/amavref_top.spice").read_text())
    if "$ROOT" in text:
        raise BenchError("benches/amavref_top.spice names $ROOT outside a quoted path")
    text = text.replace(".include build/", f".include {ROOT}/build/")
    path = folder / "amavref_top.spice"
    path.write_text(text)
    return path


def calibration_deck(header, netlist, folder):
    """benches/calibrate.sp at 27 C, stopped after DONE, with its includes made absolute.

    The header carries the corner's temperature; the .temp card after it wins, so the calibration
    runs at 27 C with the corner's process and supply. Its own measurements are left out, since
    they may reach past the shortened run.
    """
    lines = [
        "Amavref calibration before a held-code bench",
        f".include {header}",
        f".temp {CALIBRATION_TEMP:g}",
        f".include {netlist}",
        includes(netlist, ["cells/amavref_analog.spice"]),
    ]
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
        elif line.startswith("save "):
            line = f"save {CALIBRATION_VECTORS}"
        elif line.startswith("wrdata "):
            line = f"wrdata calibration.txt {CALIBRATION_VECTORS}"
        elif line.split()[:1] in (["meas"], ["let"], ["echo"], ["print"]):
            continue
        lines.append(line)
    if not any(line.startswith("tran ") for line in lines):
        raise BenchError("benches/calibrate.sp has no tran line")
    return "\n".join(lines) + "\n"


def code_found(columns, supply):
    """Sign and magnitude on the code pins after DONE."""
    time, done = measure.need(columns, "time", "done")
    if measure.first_rise(time, done, supply / 2) is None or measure.logic_level(done[-1], supply) != 1:
        raise BenchError("DONE did not rise in the calibration transient")
    measure.need(columns, "sign", *measure.CODE_BITS)
    sign = measure.logic_level(columns["sign"][-1], supply)
    magnitude = 0
    for bit in measure.CODE_BITS:
        magnitude = 2 * magnitude + measure.logic_level(columns[bit][-1], supply)
    return Code(sign, magnitude, "found", found=True)


def check_calibration_log(log):
    temperatures = analysis_temperatures(log)
    if not temperatures:
        raise BenchError("the calibration log names no analysis temperature")
    if any(abs(value - CALIBRATION_TEMP) > 1e-6 for value in temperatures):
        raise BenchError(f"the calibration ran at {temperatures} C, not at {CALIBRATION_TEMP:g} C")


def calibrate(env):
    """The code that the calibration transient finds at 27 C, and the run's analysis time."""
    log = run(calibration_deck(env["header"], env["netlist"], env["folder"]), "calibration.sp", env["folder"])
    check_calibration_log(log)
    columns = measure.load(env["folder"] / "calibration.txt")
    return code_found(columns, env["supply"]), analysis_seconds(log)


# HELD-CODE DECKS
def held_top(code, subckt="amavref_analog", extra_ports=""):
    """An analog top with its code pins held through 1 kOhm to the rails, CAL and STROBE low, and FILTER
    high, as the sequencer leaves them once the output filter is in."""
    name = code.label
    bits = [(code.magnitude >> shift) & 1 for shift in (4, 3, 2, 1, 0)]
    lines = [f"* CODE {code.value:+d} (SIGN = {code.sign}), {name.upper()}"]
    lines.append(f"rcal_{name} cal_{name} 0 1k")
    lines.append(f"rstrobe_{name} strobe_{name} 0 1k")
    lines.append(f"rfilter_{name} vdd filter_{name} 1k")
    for pin, bit in zip(["sign", "mag4", "mag3", "mag2", "mag1", "mag0"], [code.sign] + bits):
        lines.append(f"r{pin}_{name} {'vdd' if bit else '0'} {pin}_{name} 1k")
    pins = " ".join(f"{pin}_{name}" for pin in ["cal", "strobe", "sign", "mag4", "mag3", "mag2", "mag1", "mag0", "cmp", "filter"])
    ports = f" {extra_ports}" if extra_ports else ""
    lines.append(f"xheld_{name} vdd 0 vref_{name} {pins}{ports} {subckt}")
    lines.append(f"cload_{name} vref_{name} 0 2p")
    return "\n".join(lines)


def point_vectors(codes):
    return " ".join(f"v(vref_{code.label}) v(xheld_{code.label}.ta) v(xheld_{code.label}.tb)" for code in codes)


def check_point(code, vref_mv, taps_mv, where=""):
    """Fails unless the held analog top sits on its started point."""
    low, high = FOUND_VREF_MV if code.found else HELD_VREF_MV
    limit = FOUND_TAPS_MV if code.found else HELD_TAPS_MV
    vref_mv = np.atleast_1d(vref_mv)
    taps_mv = np.atleast_1d(taps_mv)
    at = f" {where}" if where else ""
    if vref_mv.size == 0 or vref_mv.size != taps_mv.size:
        raise BenchError(f"no operating point for code {code.label}{at}")
    if np.any(vref_mv < low) or np.any(vref_mv > high):
        raise BenchError(
            f"code {code.label} ({code.value:+d}){at}: VREF {vref_mv.min():.1f} to {vref_mv.max():.1f} mV lies outside"
            f" {low:g} to {high:g} mV, so the analysis did not land on the started point")
    if np.any(np.abs(taps_mv) > limit):
        raise BenchError(
            f"code {code.label} ({code.value:+d}){at}: TA - TB reaches {taps_mv[np.argmax(np.abs(taps_mv))]:.2f} mV,"
            f" beyond {limit:g} mV, so the analysis did not land on the started point")


def check_points(columns, codes, where=""):
    """Checks every code at every point of a run written with point_vectors; returns VREF in mV by label."""
    vref = {}
    taps = taps_mv(columns, codes)
    for code in codes:
        vref[code.label] = 1e3 * np.real(column(columns, f"v(vref_{code.label})"))
        check_point(code, vref[code.label], taps[code.label], where)
    return vref


def taps_mv(columns, codes):
    taps = {}
    for code in codes:
        difference = column(columns, f"v(xheld_{code.label}.ta)") - column(columns, f"v(xheld_{code.label}.tb)")
        taps[code.label] = 1e3 * np.real(difference)
    return taps


def deck_head(title, env, extra_includes=()):
    return "\n".join([
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        includes(env["netlist"], ["cells/amavref_analog.spice", *extra_includes]),
        "",
        "* Source stepping alone. Gmin stepping fails on the held analog top and cost about 8 s of each",
        "* .op at tt, before source stepping found the same point.",
        ".options gminsteps=0",
    ])


def emit(figures):
    measure.emit(figures)


def provenance(env):
    text = Path(env["netlist"]).read_text()
    return {f"{cell.split('_')[1]}_extracted": extracted(text, cell) for cell in DRAWN}


def finish(figures, env, calibration_seconds, log):
    """Prints a bench's figures with the netlist's provenance and the run times."""
    figures.update(provenance(env))
    figures["calibration_s"] = calibration_seconds
    figures["analysis_s"] = analysis_seconds(log)
    emit(figures)
    return 0


def main(bench, name):
    """Runs a bench function with its errors turned into an exit code."""
    try:
        sys.exit(bench())
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
