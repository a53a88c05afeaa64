import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
ROOM = 27.0
COLD, HOT = -20.0, 85.0
PNP_REFERENCE = 30.0  # the kit's tref of the PNP model
PNP_XTI = 5.0  # the kit's XTI, which scales with the IS mismatch draw

# The typical corner's TA and PG at 27 C (model bench at tt), for the DAC-step block run on its own
TYPICAL_POINT = (0.35097, 1.04886)
CODE_LIMIT = 31  # the largest magnitude of the offset code


class ModelError(RuntimeError):
    pass


def thermal_voltage(temperature):
    return BOLTZMANN * (np.asarray(temperature, dtype=float) + KELVIN) / CHARGE


# FITTED PARAMETERS
@dataclass
class Pnp:
    """One emitter group: VEB against ln(I / 1 uA) and back, a cubic at each temperature."""
    devices: int
    voltage: dict  # temperature: coefficients of VEB(x)
    log_current: dict  # temperature: coefficients of x(VEB)
    slope: dict  # temperature: n VT at 1 uA a device, in V
    residual_uv: float


@dataclass
class Mirror:
    gate: dict  # temperature: PG grid
    currents: dict  # temperature: [drain level][branch][gate]
    drains: tuple


@dataclass
class Amplifier:
    """Input TA - TB that holds PG at each temperature, at the code found, with its slopes."""
    point: dict  # temperature: (TA, PG) of the bench
    input: dict  # temperature: TA - TB at the code found
    per_gate: dict  # temperature: d(TA - TB)/dPG, the inverse of the DC gain
    per_common: dict  # temperature: d(TA - TB)/dTA
    found: tuple = (0, 0)  # sign and magnitude of the code found
    trim: dict = field(default_factory=dict)  # temperature: Trim


@dataclass
class Trim:
    offset: float  # V, the amplifier's own offset at code 0 without the half LSB
    lsb: float  # V at the input
    half: float  # V at the input


@dataclass
class Parameters:
    """Blocks read at the fitted temperatures; at any other temperature every block follows its law."""
    temperatures: tuple  # where curves are drawn
    counts: dict
    unit: dict  # temperature: Ohm
    unit_fit: tuple  # R at 27 C, tc1, tc2
    pnp: dict  # emitter net: Pnp
    mirror: Mirror
    amplifier: Amplifier = None
    fitted: tuple = None  # where the blocks ran; the curve's temperatures when None
    cache: dict = field(default_factory=dict, repr=False)  # cleared whenever the amplifier fit is set

    def __post_init__(self):
        if self.fitted is None:
            self.fitted = tuple(self.temperatures)

    def tap(self, side):
        top, bottom = self.counts[f"divider_{side}_top"], self.counts[f"divider_{side}_bottom"]
        return bottom / (top + bottom)

    def divider(self, side, temperature):
        self.ensure(temperature)
        return (self.counts[f"divider_{side}_top"] + self.counts[f"divider_{side}_bottom"]) * self.unit[temperature]

    def ensure(self, temperature):
        """Fills every block's entry at a temperature the blocks did not run at, from its law."""
        if temperature not in self.unit:
            self.unit[temperature] = unit_law(self.unit_fit, temperature)
        for net, pnp in self.pnp.items():
            if temperature not in pnp.voltage:
                self.pnp[net] = pnp_at(pnp, self.fitted, temperature)
        if temperature not in self.mirror.currents:
            mirror_at(self.mirror, self.fitted, temperature)
        if self.amplifier is not None and temperature not in self.amplifier.input:
            amplifier_at(self.amplifier, self.fitted, temperature)


# FITS
def fit_pnp(devices, readings):
    """readings: temperature: (emitter current, VEB) over the sweep."""
    voltage, log_current, slope = {}, {}, {}
    worst = 0.0
    for temperature, (current, veb) in readings.items():
        current, veb = np.asarray(current, dtype=float), np.asarray(veb, dtype=float)
        if current.size < 8 or np.any(current <= 0) or np.any(np.diff(veb) <= 0):
            raise ModelError(f"the PNP sweep at {temperature} C is not a rising VEB against current")
        x = np.log(current / 1e-6)
        voltage[temperature] = np.polyfit(x, veb, 3)
        log_current[temperature] = np.polyfit(veb, x, 3)
        worst = max(worst, float(np.max(np.abs(np.polyval(voltage[temperature], x) - veb))))
        slope[temperature] = float(np.polyval(np.polyder(voltage[temperature]), math.log(devices)))
    return Pnp(devices, voltage, log_current, slope, 1e6 * worst)


def fit_devices(temperatures, pnp, unit, mirror, drains, counts, group_sizes, curve=None):
    """Block results at the fitted temperatures; curve is where VREF is drawn (default the same)."""
    for temperature in temperatures:
        if temperature not in pnp or temperature not in unit or temperature not in mirror:
            raise ModelError(f"a device block has no result at {temperature} C")
    delta = np.asarray(temperatures, dtype=float) - ROOM
    values = np.array([unit[temperature] for temperature in temperatures])
    tc2, tc1, r27 = np.polyfit(delta, values, 2)
    groups = {net: fit_pnp(group_sizes[net], {t: pnp[t][net] for t in temperatures}) for net in group_sizes}
    for temperature in temperatures:
        gate, currents = mirror[temperature]
        if np.any(np.diff(gate) <= 0) or currents.shape != (len(drains), 3, gate.size):
            raise ModelError(f"the mirror sweep at {temperature} C is garbled")
        if np.any(currents <= 0):
            raise ModelError(f"a mirror branch carries no current at {temperature} C")
    unit_fit = (r27, tc1 / r27, tc2 / r27)
    return Parameters(
        tuple(curve or temperatures), dict(counts), {t: unit_law(unit_fit, t) for t in temperatures}, unit_fit,
        groups,
        Mirror({t: mirror[t][0] for t in temperatures}, {t: mirror[t][1] for t in temperatures}, tuple(drains)),
        fitted=tuple(temperatures),
    )


def fit_trim(readings):
    """Offset, LSB and half LSB at the input from codes +16, -16, +0 and -0 of one temperature.

    readings: label: (TA, TB, PG). A code of sign s and magnitude m needs TA - TB of
    offset - s (m + 1/2) LSB, with s = +1 for SIGN = 1, because every code carries its half LSB.
    """
    need = {"plus16", "minus16", "plus0", "minus0"}
    if not need <= set(readings):
        raise ModelError(f"the trim readings lack {sorted(need - set(readings))}")
    vin = {label: readings[label][0] - readings[label][1] for label in need}
    lsb = (vin["minus16"] - vin["plus16"]) / 33
    half = (vin["minus0"] - vin["plus0"]) / 2
    if lsb <= 0 or half <= 0:
        raise ModelError("a positive code does not lower TA - TB: the trim has the wrong sign")
    offset = (vin["plus0"] + vin["minus0"]) / 2
    return Trim(offset, lsb, half)


def fit_amplifier(readings, steps, found):
    """readings: temperature: label: (TA, TB, PG), with the code found, the gate and common steps and
    the trim codes at each temperature. Other temperatures follow a quadratic law (amplifier_at)."""
    gate_step, common_step = steps
    amplifier = Amplifier({}, {}, {}, {}, found)
    if len(readings) < 3:
        raise ModelError(f"the amplifier was read at {len(readings)} temperatures, not 3 or more")
    for temperature, values in readings.items():
        if "gate" not in values or "common" not in values:
            raise ModelError(f"the amplifier's stepped points are missing at {temperature} C")
        ta, tb, pg = values["found"]
        g_ta, g_tb, g_pg = values["gate"]
        c_ta, c_tb, c_pg = values["common"]
        if abs(g_pg - pg) < 0.5 * gate_step or abs(c_ta - ta) < 0.5 * common_step:
            raise ModelError(f"the amplifier's stepped points at {temperature} C did not move")
        amplifier.point[temperature] = (ta, pg)
        amplifier.input[temperature] = ta - tb
        amplifier.per_gate[temperature] = ((g_ta - g_tb) - (ta - tb)) / (g_pg - pg)
        amplifier.per_common[temperature] = ((c_ta - c_tb) - (ta - tb)) / (c_ta - ta)
        amplifier.trim[temperature] = fit_trim(values)
    return amplifier


# LAWS IN TEMPERATURE
def law_weights(known, temperature, basis):
    """Weights w with f(temperature) = sum w_i f(known_i) for any f in the span of basis(T), by least
    squares over the known temperatures (exact for as many temperatures as basis functions)."""
    known = np.asarray(known, dtype=float)
    if known.size < len(basis(known[0])):
        raise ModelError(f"a law of {len(basis(known[0]))} terms needs as many temperatures, not {known.size}")
    matrix = np.array([basis(value) for value in known])
    return np.asarray(basis(float(temperature))) @ np.linalg.pinv(matrix)


def quadratic_basis(temperature):
    delta = temperature - ROOM
    return [1.0, delta, delta * delta]


def junction_basis(temperature):
    """VEB at a fixed current of an ideal junction, VG0 + T (VT/T ln(I/IS0) - ...) - XTI k/q T ln T."""
    kelvin = temperature + KELVIN
    return [1.0, kelvin, kelvin * math.log(kelvin)]


def unit_law(unit_fit, temperature):
    r27, tc1, tc2 = unit_fit
    delta = temperature - ROOM
    return r27 * (1 + tc1 * delta + tc2 * delta * delta)


PNP_GRID = np.linspace(math.log(0.2), math.log(12.0), 60)  # ln(I / 1 uA) over the emitter sweep


def pnp_at(pnp, known, temperature):
    """The group's fits at a new temperature: at each current, VEB follows the junction law through
    the fitted temperatures."""
    known = [value for value in known if value in pnp.voltage]
    weights = law_weights(known, temperature, junction_basis)
    voltage = sum(weight * np.asarray(pnp.voltage[value]) for weight, value in zip(weights, known))
    veb = np.polyval(voltage, PNP_GRID)
    if np.any(np.diff(veb) <= 0):
        raise ModelError(f"the PNP law gives no rising VEB at {temperature:g} C")
    group = Pnp(pnp.devices, dict(pnp.voltage), dict(pnp.log_current), dict(pnp.slope), pnp.residual_uv)
    group.voltage[temperature] = voltage
    group.log_current[temperature] = np.polyfit(veb, PNP_GRID, 3)
    group.slope[temperature] = float(np.polyval(np.polyder(voltage), math.log(pnp.devices)))
    return group


def mirror_at(mirror, known, temperature):
    """Branch currents at each gate level and drain, quadratic in temperature through the fitted ones."""
    known = [value for value in known if value in mirror.currents]
    grids = [mirror.gate[value] for value in known]
    if any(grid.shape != grids[0].shape or not np.allclose(grid, grids[0]) for grid in grids):
        raise ModelError("the mirror sweeps ran on different gate levels")
    weights = law_weights(known, temperature, quadratic_basis)
    mirror.gate[temperature] = grids[0]
    mirror.currents[temperature] = sum(weight * mirror.currents[value] for weight, value in zip(weights, known))
    if np.any(mirror.currents[temperature] <= 0):
        raise ModelError(f"the mirror law gives no current at {temperature:g} C")


def amplifier_at(amplifier, known, temperature):
    """Offset, operating point, slopes and trim, each quadratic in temperature through the fitted ones."""
    known = [value for value in known if value in amplifier.input]
    weights = law_weights(known, temperature, quadratic_basis)

    def law(values):
        return float(sum(weight * values[value] for weight, value in zip(weights, known)))

    amplifier.point[temperature] = tuple(law({value: amplifier.point[value][index] for value in known})
                                         for index in range(2))
    amplifier.input[temperature] = law(amplifier.input)
    amplifier.per_gate[temperature] = law(amplifier.per_gate)
    amplifier.per_common[temperature] = law(amplifier.per_common)
    amplifier.trim[temperature] = Trim(*(law({value: getattr(amplifier.trim[value], name) for value in known})
                                         for name in ("offset", "lsb", "half")))


# EXPORT FOR THE SEQUENCER BENCH
def trim_lsb_uv(trim):
    """(LSB, half LSB) at the amplifier's input in uV, from a fitted Trim."""
    return 1e6 * trim.lsb, 1e6 * trim.half


# DEVICE LAWS
def emitter_voltage(pnp, current, temperature, shift=0.0):
    """VEB of a group at its total emitter current; shift is a mismatch move of VEB."""
    x = np.log(np.maximum(current, 1e-12) / 1e-6)
    return np.polyval(pnp.voltage[temperature], x) + shift


def emitter_current(pnp, voltage, temperature, shift=0.0):
    return 1e-6 * np.exp(np.polyval(pnp.log_current[temperature], voltage - shift))


def mirror_current(mirror, branch, gate, drain, temperature):
    """Branch current (0: A, 1: B, 2: VREF) at a gate level and drain voltage, quadratic in the drain."""
    grid = mirror.gate[temperature]
    levels = np.array([np.interp(gate, grid, mirror.currents[temperature][level][branch])
                       for level in range(len(mirror.drains))])
    weights = lagrange_weights(mirror.drains, drain)
    return np.sum(levels * weights, axis=0)


def lagrange_weights(nodes, x):
    x = np.asarray(x, dtype=float)
    weights = []
    for i, xi in enumerate(nodes):
        weight = np.ones_like(x)
        for j, xj in enumerate(nodes):
            if i != j:
                weight = weight * (x - xj) / (xi - xj)
        weights.append(weight)
    return np.array(weights)


def gate_for_current(mirror, branch, current, drain, temperature):
    """The PG level that gives a branch its current, by bisection (current falls as PG rises)."""
    grid = mirror.gate[temperature]
    low = np.full_like(np.asarray(current, dtype=float), grid[0])
    high = np.full_like(low, grid[-1])
    for _ in range(40):
        middle = 0.5 * (low + high)
        above = mirror_current(mirror, branch, middle, drain, temperature) > current
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


# MISMATCH AND NOISE MOVES
@dataclass
class Draw:
    """Moves of one part from the nominal; every field is zero for the nominal part."""
    saturation_a: float = 0.0  # relative IS of Q1; the kit scales XTI by the same draw
    saturation_b: float = 0.0  # the same, mean of the Q2 group
    veb_a: float = 0.0  # V, a direct move of VEB
    veb_b: float = 0.0
    divider_a_top: float = 0.0  # relative resistance of each string
    divider_a_bottom: float = 0.0
    divider_b_top: float = 0.0
    divider_b_bottom: float = 0.0
    r1: float = 0.0
    r3: float = 0.0
    mirror_a: float = 0.0  # relative current of a branch at a given PG
    mirror_b: float = 0.0
    mirror_vref: float = 0.0
    amplifier: float = 0.0  # V at the input


DRAW_FIELDS = tuple(Draw.__dataclass_fields__)
RELATIVE_STEP = 1e-4
VOLTAGE_STEP = 1e-5


def pnp_shift(pnp, temperature, saturation, direct):
    """VEB move from a relative IS draw, with the kit's XTI = 5 (1 + draw), plus a direct move."""
    log_ratio = math.log((temperature + KELVIN) / (PNP_REFERENCE + KELVIN))
    return direct - pnp.slope[temperature] * saturation * (1 + PNP_XTI * log_ratio)


# CORE EQUATIONS
@dataclass
class Point:
    vref: float
    va: float
    vb: float
    pg: float
    current: float  # M1
    emitter_a: float
    emitter_b: float
    vin: float


def core_point(parameters, temperature, vin=None, draw=None, code=None):
    """The core's operating point at one temperature.

    The loop holds kA VA - kB VB at the amplifier's input voltage vin(TA, PG). Node A carries
    I1 = VA/RA + IE1(VA). Node B carries I2 = m2 I1 = VB/RB + IE2, with VB = VEB2(IE2) + R1 IE2, so
    R1 IE2 = VEB1 - VEB2 - (VA - VB), the VT ln N term. VREF = m3 I1 R3. VA is found by bisection.
    """
    parameters.ensure(temperature)
    draw = draw or Draw()
    counts = parameters.counts
    unit = parameters.unit[temperature]
    top_a = counts["divider_a_top"] * unit * (1 + draw.divider_a_top)
    bottom_a = counts["divider_a_bottom"] * unit * (1 + draw.divider_a_bottom)
    top_b = counts["divider_b_top"] * unit * (1 + draw.divider_b_top)
    bottom_b = counts["divider_b_bottom"] * unit * (1 + draw.divider_b_bottom)
    r1 = counts["r1"] * unit * (1 + draw.r1)
    r3 = counts["r3"] * unit * (1 + draw.r3)
    ra, rb = top_a + bottom_a, top_b + bottom_b
    ka, kb = bottom_a / ra, bottom_b / rb
    q1, q2 = parameters.pnp["a"], parameters.pnp["emitter2"]
    shift_a = pnp_shift(q1, temperature, draw.saturation_a, draw.veb_a)
    shift_b = pnp_shift(q2, temperature, draw.saturation_b, draw.veb_b)
    mirror = parameters.mirror
    if vin is None:
        vin = input_voltage(parameters, temperature, code)

    def branch_b(va):
        emitter_a = emitter_current(q1, va, temperature, shift_a)
        current = va / ra + emitter_a
        pg = gate_for_current(mirror, 0, current / (1 + draw.mirror_a), va, temperature)
        amplifier = vin(ka * va, pg) + draw.amplifier
        vb = (ka * va - amplifier) / kb
        current_b = mirror_current(mirror, 1, pg, vb, temperature) * (1 + draw.mirror_b)
        emitter_b = current_b - vb / rb
        return vb, emitter_b, current, pg, emitter_a, amplifier

    def mismatch(va):
        vb, emitter_b, *_ = branch_b(va)
        return emitter_voltage(q2, np.maximum(emitter_b, 1e-12), temperature, shift_b) + r1 * emitter_b - vb

    # bracket between the PNP's VEB at 0.2 and 12 uA, where the sweep holds
    low = float(np.polyval(q1.voltage[temperature], math.log(0.3)))
    high = float(np.polyval(q1.voltage[temperature], math.log(11.0)))
    if not mismatch(low) * mismatch(high) < 0:
        raise ModelError(f"the core equations have no operating point at {temperature} C with VA between"
                         f" {low:.3f} and {high:.3f} V")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if mismatch(middle) * mismatch(low) > 0:
            low = middle
        else:
            high = middle
    va = 0.5 * (low + high)
    vb, emitter_b, current, pg, emitter_a, amplifier = branch_b(va)

    vref = r3 * current
    for _ in range(6):
        vref = r3 * mirror_current(mirror, 2, pg, vref, temperature) * (1 + draw.mirror_vref)
    return Point(float(vref), float(va), float(vb), float(pg), float(current), float(emitter_a),
                 float(emitter_b), float(amplifier))


def input_voltage(parameters, temperature, code=None):
    """TA - TB that the amplifier needs to hold PG, as a function of (TA, PG).

    Without an amplifier fit the loop is ideal. With code=None the bench's code found is used;
    otherwise the trim fit moves the input by the code's step from the code found.
    """
    amplifier = parameters.amplifier
    if amplifier is None:
        return lambda ta, pg: 0.0
    ta0, pg0 = amplifier.point[temperature]
    base = amplifier.input[temperature]
    per_gate = amplifier.per_gate.get(temperature, 0.0)
    per_common = amplifier.per_common.get(temperature, 0.0)
    if code is not None:
        trim = amplifier.trim[temperature]
        base = base + trim_input(trim, code) - trim_input(trim, amplifier.found)
    return lambda ta, pg: base + per_common * (ta - ta0) + per_gate * (pg - pg0)


def trim_input(trim, code):
    """TA - TB contributed by a signed code (sign, magnitude) with its half LSB, as fitted."""
    sign, magnitude = code
    direction = np.where(np.asarray(sign) == 1, 1.0, -1.0)
    return -direction * (np.asarray(magnitude) * trim.lsb + trim.half)


def vref_curve(parameters, code=None, draw=None):
    return np.array([core_point(parameters, temperature, draw=draw, code=code).vref
                     for temperature in parameters.temperatures])


# FIGURES
def box_tc_ppm(temperatures, vref):
    temperatures = np.asarray(temperatures, dtype=float)
    vref = np.asarray(vref, dtype=float)
    room = vref[..., int(np.argmin(np.abs(temperatures - ROOM)))]
    return 1e6 * (vref.max(axis=-1) - vref.min(axis=-1)) / (room * (temperatures.max() - temperatures.min()))


def largest_difference_mv(model_vref, circuit_vref):
    model_vref = np.asarray(model_vref, dtype=float)
    circuit_vref = np.asarray(circuit_vref, dtype=float)
    if model_vref.shape != circuit_vref.shape or model_vref.size == 0:
        raise ModelError("the model and the circuit have different temperature points")
    if not np.all(np.isfinite(model_vref)) or not np.all(np.isfinite(circuit_vref)):
        raise ModelError("a VREF value is not finite")
    return float(1e3 * np.max(np.abs(model_vref - circuit_vref)))


def sar_search(offset, lsb):
    """The sequencer's search in calibration: sign first, then magnitude bits 4 to 0. A bit stays set
    while the trimmed offset keeps its sign, so the magnitude truncates; the half LSB that each code
    carries once CAL is low makes the result round. Returns (sign, magnitude) arrays."""
    offset = np.asarray(offset, dtype=float)
    sign = (offset > 0).astype(int)
    direction = np.where(sign == 1, 1.0, -1.0)
    magnitude = np.zeros_like(sign)
    for bit in (16, 8, 4, 2, 1):
        trial = magnitude + bit
        keep = direction * (offset - direction * trial * lsb) > 0
        magnitude = np.where(keep, trial, magnitude)
    return sign, magnitude


# POPULATION
def sensitivities(parameters, code=None):
    """dVREF/d(field) at every temperature, by one-sided differences of the core equations."""
    key = ("sensitivities", code)
    if key in parameters.cache:
        return parameters.cache[key]
    nominal = vref_curve(parameters, code)
    result = {}
    for name in DRAW_FIELDS:
        step = VOLTAGE_STEP if name in ("veb_a", "veb_b", "amplifier") else RELATIVE_STEP
        moved = vref_curve(parameters, code, Draw(**{name: step}))
        result[name] = (moved - nominal) / step
    parameters.cache[key] = (nominal, result)
    return nominal, result


def mismatch_sigmas(parameters, kit):
    """Sigma of each Draw field from the kit's mismatch of one device, for the core's counts.

    kit: unit (relative sigma of one resistor unit), saturation (relative sigma of one PNP's IS),
    threshold (V, sigma of one mirror finger), fingers (per mirror branch), amplifier (V at the input).
    """
    counts = parameters.counts
    unit = kit["unit"]
    sigmas = {
        "saturation_a": kit["saturation"] / math.sqrt(parameters.pnp["a"].devices),
        "saturation_b": kit["saturation"] / math.sqrt(parameters.pnp["emitter2"].devices),
        "amplifier": kit["amplifier"],
    }
    for name in ("divider_a_top", "divider_a_bottom", "divider_b_top", "divider_b_bottom", "r1", "r3"):
        sigmas[name] = unit / math.sqrt(counts[name])
    for branch, name in enumerate(("mirror_a", "mirror_b", "mirror_vref")):
        per_gate, per_source = mirror_gains(parameters, branch, ROOM)
        threshold = per_gate * kit["threshold"] / math.sqrt(kit["fingers"])
        resistors = per_source * unit / math.sqrt(counts[f"degeneration{branch + 1}"])
        sigmas[name] = math.hypot(threshold, resistors)
    return sigmas


def mirror_gains(parameters, branch, temperature):
    """(G/I, G Rs) of a degenerated branch at the core's point, G = -dI/dPG from the mirror sweep."""
    point = core_point(parameters, temperature)
    drain = (point.va, point.vb, point.vref)[branch]
    step = 1e-3
    current = float(mirror_current(parameters.mirror, branch, point.pg, drain, temperature))
    slope = float(mirror_current(parameters.mirror, branch, point.pg - step, drain, temperature)
                  - mirror_current(parameters.mirror, branch, point.pg + step, drain, temperature)) / (2 * step)
    source = parameters.counts[f"degeneration{branch + 1}"] * parameters.unit[temperature]
    return slope / current, slope * source


def population(parameters, sigmas, count=1000, seed=1):
    """VREF over temperature of count parts, each trimmed by the model's own SAR search at 27 C.

    Returns (VREF [part, temperature], codes (sign, magnitude)). The amplifier's offset draw adds to
    its fitted offset; the search sees it alone, since calibration ties both inputs to TA, so the
    divider, mirror and PNP draws stay in VREF.
    """
    amplifier = parameters.amplifier
    if amplifier is None:
        raise ModelError("the population needs the amplifier's fit")
    temperatures = list(parameters.temperatures)
    nominal, slopes = sensitivities(parameters)
    rng = np.random.default_rng(seed)
    draws = {name: rng.standard_normal(count) * sigmas.get(name, 0.0) for name in DRAW_FIELDS}
    room = amplifier.trim[ROOM]
    sign, magnitude = sar_search(room.offset + draws["amplifier"], room.lsb)

    vref = np.tile(nominal, (count, 1))
    for name in DRAW_FIELDS:
        if name != "amplifier":
            vref += np.outer(draws[name], slopes[name])
    for index, temperature in enumerate(temperatures):
        trim = amplifier.trim[temperature]
        moved = draws["amplifier"] + trim_input(trim, (sign, magnitude)) - trim_input(trim, amplifier.found)
        vref[:, index] += slopes["amplifier"][index] * moved
    return vref, (sign, magnitude)


def spread_mv(values):
    """(mean - 3 sigma, mean + 3 sigma) in mV."""
    values = 1e3 * np.asarray(values, dtype=float)
    return float(values.mean() - 3 * values.std(ddof=1)), float(values.mean() + 3 * values.std(ddof=1))


# NOISE
@dataclass
class Output:
    """The path from the core's output node to the VREF pin, read from the output block at the
    noise run's frequencies: |Z(f)| / Z(0) of a current into the core's node, and the output cell's
    own noise at the pin."""
    shaping: np.ndarray
    own: np.ndarray


def noise_spectrum(parameters, frequency, amplifier_noise, temperature=ROOM, output=None, load=2e-12):
    """Output noise density at VREF (V/rtHz) by term, at one of the model's temperatures.

    amplifier_noise: input-referred density of the amplifier block at the same frequencies. The
    resistor strings give 4kTR in series, the mirrors' degeneration moves their currents by G/I of
    it, and each PNP group gives shot noise 2qIE as a VEB noise of n VT / IE. Every term reaches
    the core's output through the core equations' DC sensitivity, and the pin through the output
    block's shaping, where the output cell adds its own noise. Without an output block the pin is
    the core's output with the load alone. The reference loop's own roll-off above its crossover is
    left out, so above about 0.2 MHz the loop-borne terms are an upper bound.
    """
    frequency = np.asarray(frequency, dtype=float)
    room = temperature
    kt = BOLTZMANN * (room + KELVIN)
    point = core_point(parameters, room)
    nominal, slopes = sensitivities(parameters)
    index = list(parameters.temperatures).index(room)
    unit = parameters.unit[room]
    counts = parameters.counts
    ka = parameters.tap("a")
    kb = parameters.tap("b")
    across = {
        "divider_a_top": point.va * (1 - ka), "divider_a_bottom": point.va * ka,
        "divider_b_top": point.vb * (1 - kb), "divider_b_bottom": point.vb * kb,
        "r1": point.emitter_b * counts["r1"] * unit, "r3": point.vref,
    }
    white = {}
    for name, voltage in across.items():
        density = math.sqrt(4 * kt * counts[name] * unit)
        white[f"resistor_{name}"] = abs(slopes[name][index]) / voltage * density
    for branch, name in enumerate(("mirror_a", "mirror_b", "mirror_vref")):
        per_gate, _ = mirror_gains(parameters, branch, room)
        density = math.sqrt(4 * kt * counts[f"degeneration{branch + 1}"] * unit)
        white[f"degeneration_{name}"] = abs(slopes[name][index]) * per_gate * density
    for name, group, current in (("veb_a", "a", point.emitter_a), ("veb_b", "emitter2", point.emitter_b)):
        slope = parameters.pnp[group].slope[room]
        white[f"pnp_{name}"] = abs(slopes[name][index]) * slope * math.sqrt(2 * CHARGE / current)

    if output is None:
        pole = 1 / (2 * math.pi * counts["r3"] * unit * load)
        shaping = 1 / np.sqrt(1 + (frequency / pole) ** 2)
    else:
        shaping = np.asarray(output.shaping, dtype=float)
        if shaping.shape != frequency.shape:
            raise ModelError("the output block ran at other frequencies than the noise run")
    terms = {name: value * shaping for name, value in white.items()}
    terms["amplifier"] = abs(slopes["amplifier"][index]) * np.asarray(amplifier_noise, dtype=float) * shaping
    if output is not None:
        terms["output_cell"] = np.asarray(output.own, dtype=float)
    total = np.sqrt(sum(term ** 2 for term in terms.values()))
    return total, terms
