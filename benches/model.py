#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import held_code  # noqa: E402
import model_blocks  # noqa: E402
import tc  # noqa: E402
from held_code import BenchError  # noqa: E402
from model_blocks import model  # noqa: E402


def circuit_curve(env, found):
    """VREF of the analog top over temperature with the code found held, as the tc bench runs it."""
    log = held_code.run(tc.sweep_deck(env, [found]), "sweep.sp", env["folder"])
    temperature, columns = tc.read_sweep(env["folder"], log)
    vref = held_code.check_points(columns, [found], "over temperature")[found.label]
    return temperature, 1e-3 * vref, held_code.analysis_seconds(log)


def fitted_parameters(env, found):
    """Device blocks, then the amplifier block at the core's own TA and PG from a first pass."""
    structure, parameters, devices_seconds = model_blocks.run_devices(env)
    points = {}
    for temperature in parameters.temperatures:
        point = model.core_point(parameters, temperature)
        points[temperature] = (parameters.tap("a") * point.va, point.pg)
    readings, amplifier_seconds = model_blocks.run_amplifier(env, points, found)
    parameters.amplifier = model.fit_amplifier(
        readings, (model_blocks.GATE_STEP, model_blocks.COMMON_STEP), (found.sign, found.magnitude))
    return structure, parameters, devices_seconds + amplifier_seconds


def parameter_figures(parameters):
    room = model.ROOM
    q1, q2 = parameters.pnp["a"], parameters.pnp["emitter2"]
    point = model.core_point(parameters, room)
    trim = parameters.amplifier.trim[room]
    lsb_uv, half_uv = model.trim_lsb_uv(trim)
    cold = parameters.amplifier.trim[model.COLD].lsb
    hot = parameters.amplifier.trim[model.HOT].lsb
    figures = {
        "model_unit_kohm": 1e-3 * parameters.unit_fit[0],
        "model_unit_tc1_ppm": 1e6 * parameters.unit_fit[1],
        "model_q1_devices": q1.devices,
        "model_q2_devices": q2.devices,
        "model_q1_veb_mv": 1e3 * point.va,
        "model_q1_current_ua": 1e6 * point.emitter_a,
        "model_q2_current_ua": 1e6 * point.emitter_b,
        "model_vt_ln_n_mv": 1e3 * float(model.emitter_voltage(q1, point.emitter_a, room)
                                        - model.emitter_voltage(q2, point.emitter_b, room)),
        "model_branch_current_ua": 1e6 * point.current,
        "model_pg_mv": 1e3 * point.pg,
        "model_offset_uv": 1e6 * parameters.amplifier.input[room],
        "model_gain_db": -20 * np.log10(abs(parameters.amplifier.per_gate[room])),
        "model_lsb_uv": lsb_uv,
        "model_half_lsb_uv": half_uv,
        "model_lsb_drift_pct": 100 * (hot - cold) / trim.lsb,
        "model_pnp_fit_uv": max(q1.residual_uv, q2.residual_uv),
    }
    for name, count in parameters.counts.items():
        figures[f"model_{name}_units"] = count
    return figures


def bench():
    env = held_code.environment()
    if not Path(env["netlist"]).is_file():
        raise BenchError(f"the netlist {env['netlist']} is missing")
    found, calibration_seconds = held_code.calibrate(env)
    structure, parameters, block_seconds = fitted_parameters(env, found)
    model_vref = model.vref_curve(parameters)

    temperature, circuit_vref, sweep_seconds = circuit_curve(env, found)
    if tuple(float(value) for value in temperature) != tuple(float(value) for value in parameters.temperatures):
        raise BenchError("the circuit sweep and the model blocks ran at different temperatures")

    figures = {
        "vref_error_mv": model.largest_difference_mv(model_vref, circuit_vref),
        "code": found.value,
        "code_sign": found.sign,
        "model_vref_27_mv": 1e3 * model_vref[list(parameters.temperatures).index(27)],
        "circuit_vref_27_mv": 1e3 * circuit_vref[list(parameters.temperatures).index(27)],
        "model_tc_ppm": float(model.box_tc_ppm(temperature, model_vref)),
        "circuit_tc_ppm": float(model.box_tc_ppm(temperature, circuit_vref)),
    }
    figures.update(parameter_figures(parameters))
    for value, model_value, circuit_value in zip(temperature, model_vref, circuit_vref):
        figures[f"difference_{int(value)}_mv".replace("-", "minus")] = 1e3 * (model_value - circuit_value)
    figures.update(held_code.provenance(env))
    figures["calibration_s"] = calibration_seconds
    figures["blocks_s"] = block_seconds
    figures["analysis_s"] = sweep_seconds
    held_code.emit(figures)
    return 0


if __name__ == "__main__":
    held_code.main(bench, "model")
