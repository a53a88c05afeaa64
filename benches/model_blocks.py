import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import amavref_model as model  # noqa: E402
import held_code  # noqa: E402
import noise as noise_bench  # noqa: E402
import tc  # noqa: E402
from held_code import BenchError  # noqa: E402

# The blocks run at the ends and the middle of the range alone. The model is drawn at the circuit
# sweep's temperatures and compared with the circuit only at those the blocks never ran at.
FIT_TEMPERATURES = (-20, 27, 85)
CURVE_TEMPERATURES = tc.TEMPERATURES

# PNP CURRENT SWEEP
# Each emitter group of the core gets the same total current, so the 1 and 8 device groups are read
# at equal total current and their VEB difference at the core's own currents follows from the fits.
EMITTER_CURRENTS = (0.2e-6, 12e-6, 0.1e-6)

# MIRROR SWEEP
MIRROR_GATE = (1.25, 0.35, 0.0025)  # VDD - PG from, to, step
MIRROR_DRAINS = (0.50, 0.65, 0.80)
UNIT_VOLTAGE = 0.6

# AMPLIFIER POINTS
# Each operating point is repeated with PG and TA moved by these steps, which give the amplifier's
# output (gain) and common-mode terms at the core's own levels.
GATE_STEP = 0.02
COMMON_STEP = 0.02
TRIM_CODES = (("plus16", 16, 1), ("minus16", 16, 0), ("plus0", 0, 1), ("minus0", 0, 0))


# NETLIST
@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    line: str


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def core_devices(netlist_text, cell="amavref_core"):
    """The core's devices with lower-case nets; capacitors are left out, since every block bench is DC."""
    body = held_code.subckt_body(netlist_text, cell)
    if body is None:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    devices = []
    for line in logical_lines(body)[1:-1]:
        fields = line.split()
        if fields[0][0].lower() != "x":
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        devices.append(Device(fields[0].lower(), tuple(node.lower() for node in positional[:-1]),
                              positional[-1].lower(), line))
    if not devices:
        raise BenchError(f"the subcircuit {cell} holds no devices")
    ports = tuple(port.lower() for port in logical_lines(body)[0].split()[2:])
    return devices, ports


def resistor_strings(devices, ports=()):
    """Series strings of resistor units between nets that are not inner string nodes, with their
    unit counts. A unit with both ends on one net is a dummy and is left out."""
    resistors = [device for device in devices if "res_" in device.model and device.nodes[0] != device.nodes[1]]
    touching = {}
    for device in resistors:
        for node in device.nodes[:2]:
            touching.setdefault(node, []).append(device)
    other = {node for device in devices if "res_" not in device.model for node in device.nodes} | set(ports)
    inner = {node for node, units in touching.items() if len(units) == 2 and node not in other
             and not node.startswith(("vdd", "vss"))}
    strings = []
    seen = set()
    for start in sorted(set(touching) - inner):
        for first in touching[start]:
            if first.name in seen:
                continue
            units, node, device = [], start, first
            while True:
                seen.add(device.name)
                units.append(device)
                node = device.nodes[1] if device.nodes[0] == node else device.nodes[0]
                if node not in inner:
                    break
                device = next(unit for unit in touching[node] if unit is not device)
            strings.append((start, node, units))
    return strings


def string_units(strings, one, two):
    found = [units for start, end, units in strings if {start, end} == {one, two}]
    if len(found) != 1:
        raise BenchError(f"the core has {len(found)} resistor strings from {one} to {two}, not one")
    return found[0]


@dataclass(frozen=True)
class CoreStructure:
    counts: dict  # units in each string
    pnp_groups: dict
    mirror_lines: list
    unit_line: str  # the reference unit, R3's first
    sizes: dict  # string: the size of each of its units, as size_key gives it
    size_lines: dict  # size: one line of that size, the reference unit's first


def size_key(line):
    """A resistor's model and size parameters, which set its resistance apart from its nets."""
    fields = line.split()
    positional = [field for field in fields[1:] if "=" not in field]
    parameters = sorted(field.lower() for field in fields[1:] if "=" in field)
    return " ".join([positional[-1].lower(), *parameters])


def core_structure(devices, ports):
    """Unit counts, PNP groups by emitter and the mirror with its degeneration, read from the netlist."""
    strings = resistor_strings(devices, ports)
    ends = {
        "divider_a_top": ("a", "ta"), "divider_a_bottom": ("ta", "vss"),
        "divider_b_top": ("b", "tb"), "divider_b_bottom": ("tb", "vss"),
        "r1": ("b", "emitter2"), "r3": ("vref", "vss"),
    }
    ends.update({f"degeneration{index}": ("vdd", f"source{index}") for index in (1, 2, 3)})
    units = {name: string_units(strings, *nets) for name, nets in ends.items()}
    counts = {name: len(string) for name, string in units.items()}
    sizes = {name: tuple(size_key(unit.line) for unit in string) for name, string in units.items()}
    size_lines = {size_key(units["r3"][0].line): units["r3"][0].line}
    for string in units.values():
        for unit in string:
            size_lines.setdefault(size_key(unit.line), unit.line)
    degeneration = [unit for index in (1, 2, 3) for unit in units[f"degeneration{index}"]]

    groups = {}
    for device in devices:
        if "pnp" in device.model:
            collector, base, emitter = device.nodes[:3]
            if collector == base == emitter:
                continue  # a dummy of the array's ring, dropped by the LVS as well
            if collector != "vss" or base != "vss":
                raise BenchError(f"PNP {device.name} has its base or collector off VSS")
            groups.setdefault(emitter, []).append(device)
    if set(groups) != {"a", "emitter2"}:
        raise BenchError(f"the PNP emitters sit on {sorted(groups)}, not on a and emitter2")
    transistors = [device for device in devices if "fet" in device.model and device.nodes[1] == "pg"]
    if not transistors:
        raise BenchError("the core has no transistor gated by PG")
    mirror = [device.line for device in transistors + degeneration]
    return CoreStructure(counts, {net: [device.line for device in group] for net, group in groups.items()},
                         mirror, units["r3"][0].line, sizes, size_lines)


def effective_counts(structure, resistance):
    """Each string's resistance in reference units, from the resistance of each size at one temperature.
    A resized unit counts by its own resistance, so the model sees it."""
    reference = resistance[size_key(structure.unit_line)]
    counts = dict(structure.counts)
    for name, string in structure.sizes.items():
        missing = [key for key in string if key not in resistance]
        if missing:
            raise BenchError(f"no resistance was read for the size {missing[0]!r} of {name}")
        counts[name] = float(sum(resistance[key] for key in string) / reference)
    return counts



def renamed(line, mapping, prefix):
    """A device line with its instance name prefixed and its nets mapped (unmapped nets prefixed)."""
    fields = line.split()
    positional = [index for index, field in enumerate(fields[1:], start=1) if "=" not in field]
    for index in positional[:-1]:
        net = fields[index].lower()
        fields[index] = mapping.get(net, f"{prefix}_{net}")
    fields[0] = f"{fields[0][0]}{prefix}_{fields[0][1:]}"
    return " ".join(fields)


# DEVICE DECK
def devices_deck(env, structure):
    """PNP groups, one resistor unit and the mirror at each temperature, from the netlist's own lines."""
    lines = [
        "Amavref model blocks: PNP groups, resistor unit and mirror",
        f".include {env['header']}",
        "",
        "* PNP GROUPS",
        "imaster 0 sense dc 1u",
        "vsense sense 0 dc 0",
    ]
    for net, group in sorted(structure.pnp_groups.items()):
        lines.append(f"f{net} 0 e_{net} vsense 1")
        lines += [renamed(line, {"vss": "0", net: f"e_{net}"}, f"q{net}") for line in group]

    lines += ["", "* RESISTOR SIZES", "* The reference unit is size 0; any other size the strings hold follows it."]
    sizes = structure.size_lines
    for index, line in enumerate(sizes.values()):
        lines.append(f"vunit{index} unit{index}_top 0 dc {UNIT_VOLTAGE}")
        lines.append(unit_line(line, index))

    lines += ["", "* MIRROR", "vdd vdd 0 dc {vdd}", "vpg pg 0 dc 1.0"]
    for level, drain in enumerate(MIRROR_DRAINS):
        mapping = {"vdd": "vdd", "pg": "pg", "vss": "0"}
        for net in ("a", "b", "vref"):
            mapping[net] = f"d{level}_{net}"
            lines.append(f"vd{level}_{net} d{level}_{net} 0 dc {drain}")
        lines += [renamed(line, mapping, f"m{level}") for line in structure.mirror_lines]

    pnp_vectors = " ".join(f"v(e_{net})" for net in sorted(structure.pnp_groups))
    mirror_vectors = " ".join(f"i(vd{level}_{net})" for level in range(len(MIRROR_DRAINS)) for net in ("a", "b", "vref"))
    unit_vectors = " ".join(f"i(vunit{index})" for index in range(len(sizes)))
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for temperature in FIT_TEMPERATURES:
        lines += [
            f"option temp={temperature}",
            f"dc imaster {EMITTER_CURRENTS[0]:g} {EMITTER_CURRENTS[1]:g} {EMITTER_CURRENTS[2]:g}",
            f"wrdata pnp_{temperature} i(vsense) {pnp_vectors}",
            f"dc vpg {env['supply'] - MIRROR_GATE[0]:.4f} {env['supply'] - MIRROR_GATE[1]:.4f} {MIRROR_GATE[2]:g}",
            f"wrdata mirror_{temperature} v(pg) {unit_vectors} {mirror_vectors}",
        ]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def unit_line(line, index=0):
    """One resistor of a size between its own top node and ground, body on ground."""
    fields = line.split()
    positional = [position for position, field in enumerate(fields[1:], start=1) if "=" not in field]
    fields[0] = f"xunit{index}"
    for position, net in zip(positional[:-1], (f"unit{index}_top", "0", "0")):
        fields[position] = net
    return " ".join(fields)


def read_devices(folder, structure, log):
    held_code_temperatures(log, "the device blocks")
    pnp, mirror, unit, sizes = {}, {}, {}, {}
    for temperature in FIT_TEMPERATURES:
        columns = held_code.read_columns(Path(folder) / f"pnp_{temperature}")
        current = held_code.column(columns, "i(vsense)")
        pnp[temperature] = {net: (current, held_code.column(columns, f"v(e_{net})")) for net in structure.pnp_groups}

        columns = held_code.read_columns(Path(folder) / f"mirror_{temperature}")
        resistance = {}
        for index, key in enumerate(structure.size_lines):
            size_current = -held_code.column(columns, f"i(vunit{index})")
            if np.any(size_current <= 0):
                raise BenchError(f"the resistor {key!r} carries no current at {temperature} C")
            resistance[key] = float(np.median(UNIT_VOLTAGE / size_current))
        sizes[temperature] = resistance
        unit[temperature] = resistance[next(iter(structure.size_lines))]
        gate = held_code.column(columns, "v(pg)")
        currents = np.array([[held_code.column(columns, f"i(vd{level}_{net})") for net in ("a", "b", "vref")]
                             for level in range(len(MIRROR_DRAINS))])
        mirror[temperature] = (gate, currents)
    return model.fit_devices(FIT_TEMPERATURES, pnp, unit, mirror, MIRROR_DRAINS,
                             effective_counts(structure, sizes[model.ROOM]),
                             {net: len(group) for net, group in structure.pnp_groups.items()},
                             curve=CURVE_TEMPERATURES)


def held_code_temperatures(log, what, wanted=FIT_TEMPERATURES):
    ran = sorted(set(held_code.analysis_temperatures(log)))
    if ran != sorted(float(value) for value in wanted):
        raise BenchError(f"{what} ran at {ran} C, not at {list(wanted)} C")


# AMPLIFIER DECK
def amplifier_instance(name, code, gate_offset=0.0, common_offset=0.0):
    """The analog top's amplifier, DAC, comparator and start-up, with TB closing a DC loop that holds
    PG at the core's level. The loop is the bench's own and sets only the operating point."""
    bits = [(code.magnitude >> shift) & 1 for shift in (4, 3, 2, 1, 0)]
    pins = " ".join(f"{'vdd' if bit else '0'}" for bit in bits)
    sign = "vdd" if code.sign else "0"
    return "\n".join([
        f"* {name.upper()}, CODE {code.value:+d} (SIGN = {code.sign})",
        f"vta_{name} ta_{name} ta_level dc {common_offset:g}",
        f"vpg_{name} pgset_{name} pg_level dc {gate_offset:g}",
        f"etb_{name} tb_{name} ta_{name} pgset_{name} pg_{name} 1",
        f"xamp_{name} vdd 0 ta_{name} tb_{name} pg_{name} x1_{name} x2_{name} ref_{name} 0 rdy_{name} amavref_amp",
        f"xdac_{name} vdd 0 pg_{name} 0 {sign} {pins} x1_{name} x2_{name} amavref_dac",
        f"xcomp_{name} vdd 0 ref_{name} x2_{name} 0 cmp_{name} rdy_{name} amavref_comp",
        f"xstartup_{name} vdd 0 pg_{name} amavref_startup",
    ])


def found_instances(found):
    return [("found", found, 0.0, 0.0)]


def step_instances(found, with_slopes=True):
    instances = []
    if with_slopes:
        instances += [("gate", found, GATE_STEP, 0.0), ("common", found, 0.0, COMMON_STEP)]
    for label, magnitude, sign in TRIM_CODES:
        instances.append((label, held_code.Code(sign, magnitude, label), 0.0, 0.0))
    return instances


def amplifier_deck(env, points, instances, prefix):
    """points: by temperature, the core's TA and PG levels."""
    vectors = " ".join(f"v(ta_{name}) v(tb_{name}) v(pg_{name})" for name, *_ in instances)
    lines = [
        "Amavref model blocks: amplifier offset, gain and trim step",
        f".include {env['header']}",
        f".include {env['netlist']}",
        held_code.includes(env["netlist"]),
        "",
        ".options gminsteps=0",
        "vsupply vdd 0 dc {vdd}",
        "vtalevel ta_level 0 dc 0.35",
        "vpglevel pg_level 0 dc 1.0",
        "",
    ]
    lines += [amplifier_instance(name, code, gate, common) + "\n" for name, code, gate, common in instances]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for temperature in sorted(points):
        ta, pg = points[temperature]
        lines += [
            f"option temp={temperature}",
            f"alter vtalevel dc = {ta:.9f}",
            f"alter vpglevel dc = {pg:.9f}",
            "op",
            f"wrdata {prefix}_{temperature} {vectors}",
        ]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def read_amplifier(folder, points, instances, log, prefix):
    ran = sorted(set(held_code.analysis_temperatures(log)))
    if ran != sorted(float(value) for value in points):
        raise BenchError(f"the amplifier block ran at {ran} C, not at {sorted(points)} C")
    result = {}
    for temperature in sorted(points):
        columns = held_code.read_columns(Path(folder) / f"{prefix}_{temperature}")
        values = {}
        for name, *_ in instances:
            ta = float(np.real(held_code.column(columns, f"v(ta_{name})"))[0])
            tb = float(np.real(held_code.column(columns, f"v(tb_{name})"))[0])
            pg = float(np.real(held_code.column(columns, f"v(pg_{name})"))[0])
            if abs(ta - tb) > 0.02:
                raise BenchError(f"amplifier {name} at {temperature} C needs {1e3 * (ta - tb):.1f} mV at its"
                                 " input, so it is not at its operating point")
            values[name] = (ta, tb, pg)
        result[temperature] = values
    return result


# RUNS
def run_devices(env):
    text = Path(env["netlist"]).read_text()
    structure = core_structure(*core_devices(text))
    log = held_code.run(devices_deck(env, structure), "devices.sp", env["folder"])
    return structure, read_devices(env["folder"], structure, log), held_code.analysis_seconds(log)


def run_amplifier_points(env, points, instances, prefix):
    log = held_code.run(amplifier_deck(env, points, instances, prefix), f"{prefix}.sp", env["folder"])
    return read_amplifier(env["folder"], points, instances, log, prefix), held_code.analysis_seconds(log)


def run_amplifier(env, points, found):
    """The code found, the slopes and the trim codes at each of the points' temperatures."""
    return run_amplifier_points(env, points, found_instances(found) + step_instances(found), "amplifier")


def dac_step_bench(env, point=None):
    """The trim LSB and the half LSB at the amplifier's input (uV) at 27 C from the DAC-step block alone.

    point is the core's (TA, PG) at 27 C. Without it, the typical point of the model bench is used,
    which suits the typical corner only.
    """
    point = point or model.TYPICAL_POINT
    instances = step_instances(held_code.Code(0, 0, "found", found=True), with_slopes=False)
    readings, _ = run_amplifier_points(env, {27: point}, instances, "dac_step")
    return model.trim_lsb_uv(model.fit_trim(readings[27]))


# AMPLIFIER NOISE
NOISE_SWEEP = "dec 10 10 1meg"


def block_deck(title, env, temperature, circuit, analyses):
    """A block deck at one temperature with the corner's models and netlists, and its control block."""
    return "\n".join([
        f"Amavref model blocks: {title}",
        f".include {env['header']}",
        f".temp {temperature:g}",
        f".include {env['netlist']}",
        held_code.includes(env["netlist"]),
        "",
        *circuit,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *analyses,
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def noise_deck(env, point, found, temperature):
    """The code found, with a source in series with TB as the input of .noise."""
    instance = amplifier_instance("found", found).replace(
        "etb_found tb_found ", "vtbn_found tb_found tb_loop dc 0 ac 1\netb_found tb_loop ")
    ta, pg = point
    circuit = [
        ".options gminsteps=0",
        "vsupply vdd 0 dc {vdd}",
        f"vtalevel ta_level 0 dc {ta:.9f}",
        f"vpglevel pg_level 0 dc {pg:.9f}",
        instance,
    ]
    analyses = [f"noise v(pg_found) vtbn_found {NOISE_SWEEP} 1", "setplot noise1",
                "wrdata amplifier_noise inoise_spectrum"]
    return block_deck("amplifier input noise", env, temperature, circuit, analyses)


def run_noise(env, point, found, temperature):
    log = held_code.run(noise_deck(env, point, found, temperature), "amplifier_noise.sp", env["folder"])
    held_code_temperatures(log, "the amplifier's noise run", [temperature])
    columns = held_code.read_columns(Path(env["folder"]) / "amplifier_noise")
    frequency = np.real(held_code.column(columns, "frequency"))
    density = np.real(held_code.column(columns, "inoise_spectrum"))
    if np.any(density <= 0):
        raise BenchError("the amplifier's input noise is not positive")
    return frequency, density, held_code.analysis_seconds(log)


# OUTPUT BLOCK
def output_deck(env, structure, point, temperature):
    """The output cell with its filter in, fed by a current into the core's node as M3 feeds it, over
    the core's own R3 string and the pin's load. point is M3's current and PG at the core's point."""
    current, pg = point
    chain = ["vcore"] + [f"r3_{index}" for index in range(1, len(structure.sizes["r3"]))] + ["0"]
    string = []
    for index, key in enumerate(structure.sizes["r3"]):
        fields = unit_line(structure.size_lines[key], index).split()
        fields[0] = f"xr3_{index}"
        fields[1], fields[2] = chain[index], chain[index + 1]
        string.append(" ".join(fields))
    circuit = [
        "vsupply vdd 0 dc {vdd}",
        f"vpg pg 0 dc {pg:.6f}",
        "rfilter vdd filter 1k",
        "* R3 and the current that holds the core's node at VREF",
        *string,
        f"iin 0 vcore dc {current:.6e} ac 1",
        "xout vdd 0 vcore vref filter pg amavref_out",
        "* the pin's load, as benches/stimulus.spice gives it",
        "cload vref 0 2p",
        "xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ]
    analyses = ["op", "wrdata output_point v(vcore) v(vref)", f"ac {NOISE_SWEEP}", "wrdata output_gain v(vref)",
                f"noise v(vref) iin {NOISE_SWEEP} 1", "setplot noise1", "wrdata output_noise all"]
    return block_deck("output cell", env, temperature, circuit, analyses)


def run_output(env, structure, point, temperature, expected):
    """The output block: returns (frequency, shaping |Z(f)|/Z(0), the output cell's own noise at the pin).
    expected is the core's VREF, where the node must sit once the power-up hold is off."""
    log = held_code.run(output_deck(env, structure, point, temperature), "output.sp", env["folder"])
    held_code_temperatures(log, "the output block", [temperature])
    return (*read_output(env["folder"], expected), held_code.analysis_seconds(log))


def read_output(folder, expected):
    folder = Path(folder)
    levels = held_code.read_columns(folder / "output_point")
    core = float(np.real(held_code.column(levels, "v(vcore)"))[0])
    pin = float(np.real(held_code.column(levels, "v(vref)"))[0])
    if abs(pin - core) > 1e-3 or abs(core - expected) > 0.02 * expected:
        raise BenchError(f"the output block's pin sits at {pin:.4f} V and the core's node at {core:.4f} V against"
                         f" {expected:.4f} V, so the power-up hold is still on")
    gain = held_code.read_columns(folder / "output_gain")
    frequency = np.real(held_code.column(gain, "frequency"))
    impedance = np.abs(held_code.column(gain, "v(vref)"))
    if not impedance[-1] < 0.1 * impedance[0]:
        raise BenchError("the output block's pin follows the core's node at the top of the sweep, so the filter"
                         " is bypassed")
    noise = held_code.read_columns(folder / "output_noise")
    if not np.allclose(np.real(held_code.column(noise, "frequency")), frequency):
        raise BenchError("the output block's noise and gain ran at different frequencies")
    own = [values for name, values in noise_bench.device_totals(noise).items() if ".xout." in name]
    if not own:
        raise BenchError("the output block's noise names no device of the output cell")
    own_density = np.sqrt(sum(np.real(values) ** 2 for values in own))
    return frequency, impedance / impedance[0], own_density


# KIT MISMATCH
# The amplifier's NMOS loads work at gm/ID 20 against 17 for the pair (their size notes in
# cells/amavref_amp.spice and cells/amavref_pair.spice), so a load threshold counts 20/17 at the input.
LOAD_GM_RATIO = 20 / 17


def header_files(header):
    files = re.findall(r"^\s*\.include\s+(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    return [Path(name.strip("'\"")) for name in files]


def kit_number(files, pattern, what):
    for path in files:
        if path.is_file():
            match = re.search(pattern, path.read_text(), re.IGNORECASE | re.DOTALL)
            if match:
                return float(match.group(1))
    raise BenchError(f"the kit's model files give no {what}")


def size(line, key):
    match = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", line, re.IGNORECASE)
    if not match:
        raise BenchError(f"no {key} on the line {line!r}")
    return float(match.group(1))


def kit_mismatch(env, structure):
    """Sigmas of one device of each kind, from the kit's mismatch parameters in the corner's model files.

    signoff sets the seed and the mismatch switch of a run, and this bench runs without mismatch, so no
    sample is drawn here: each sigma is the kit's mismatch coefficient over the square root of the
    device's area, as the kit's model files write it, and the model draws from those with its own seed.
    """
    files = header_files(env["header"])
    number = r"=\s*\{?\s*([0-9.eE+-]+)"
    resistor = kit_number(files, r"sw_mm_sky130_fd_pr__res_high_po\s" + number, "poly resistor mismatch")
    saturation = kit_number(files, r"sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is\s" + number, "PNP IS mismatch")
    scale = kit_number(files, r"subckt\s+sky130_fd_pr__pnp_05v5_W3p40L3p40\s.*?mm_is\s*=\s*\{([0-9.]+)\*",
                       "PNP W3p40L3p40 IS scale")
    lvt = kit_number(files, r"sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt\s" + number, "pfet_01v8_lvt threshold mismatch")
    nfet = kit_number(files, r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s" + number, "nfet_01v8 threshold mismatch")

    unit = structure.unit_line
    width = re.search(r"res_high_po_(\d+)p(\d+)", unit, re.IGNORECASE)
    if not width:
        raise BenchError(f"the resistor unit {unit!r} names no width")
    area = float(f"{width.group(1)}.{width.group(2)}") * size(unit, "l")
    transistors = [line for line in structure.mirror_lines if "fet" in line.lower()]
    finger = transistors[0]
    fingers = sum(1 for line in transistors if "a" in [field.lower() for field in line.split()[1:4:2]])

    pair = held_code.subckt_body(Path(env["netlist"]).read_text(), "amavref_pair")
    if pair is None:
        raise BenchError("the netlist holds no amavref_pair")
    side = [line for line in logical_lines(pair)[1:-1] if "fet" in line and "d1" in [f.lower() for f in line.split()[1:4:2]]]
    if not side:
        raise BenchError("the pair has no device on D1")
    pair_sigma = lvt / math.sqrt(size(side[0], "w") * size(side[0], "l")) / math.sqrt(len(side))
    amp = held_code.subckt_body((ROOT / "cells/amavref_amp.spice").read_text(), "amavref_amp")
    loads = [line for line in logical_lines(amp) if re.match(r"XML1", line, re.IGNORECASE)]
    if not loads:
        raise BenchError("the amplifier has no mirror load")
    load_sigma = nfet / math.sqrt(size(loads[0], "w") * size(loads[0], "l")) / math.sqrt(len(loads))
    return {
        "unit": resistor / math.sqrt(area),
        "saturation": scale * saturation,
        "threshold": lvt / math.sqrt(size(finger, "w") * size(finger, "l")),
        "fingers": fingers,
        "amplifier": math.sqrt(2) * math.hypot(pair_sigma, LOAD_GM_RATIO * load_sigma),
    }
