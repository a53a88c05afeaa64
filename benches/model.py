#!/usr/bin/env python3
import os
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
    for temperature in parameters.fitted:
        point = model.core_point(parameters, temperature)
        points[temperature] = (parameters.tap("a") * point.va, point.pg)
    readings, amplifier_seconds = model_blocks.run_amplifier(env, points, found)
    parameters.amplifier = model.fit_amplifier(
        readings, (model_blocks.GATE_STEP, model_blocks.COMMON_STEP), (found.sign, found.magnitude))
    parameters.cache.clear()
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


def population_figures(env, structure, parameters, count=1000):
    """The mismatch population's TC and trimmed spread, each part trimmed by the model's own search."""
    sigmas = model.mismatch_sigmas(parameters, model_blocks.kit_mismatch(env, structure))
    vref, (sign, magnitude) = model.population(parameters, sigmas, count)
    tc_ppm = model.box_tc_ppm(parameters.temperatures, vref)
    low, high = model.spread_mv(vref[:, list(parameters.temperatures).index(model.ROOM)])
    codes = np.where(sign == 1, magnitude, -magnitude)
    figures = {
        "tc_mismatch_ppm": float(tc_ppm.mean() + 3 * tc_ppm.std(ddof=1)),
        "tc_mismatch_worst_ppm": float(tc_ppm.max()),
        "tc_mismatch_mean_ppm": float(tc_ppm.mean()),
        "vref_trimmed_3sigma_low_mv": low,
        "vref_trimmed_3sigma_high_mv": high,
        "population_code_low": int(codes.min()),
        "population_code_high": int(codes.max()),
        "population_code_spare": int(model.CODE_LIMIT - np.max(np.abs(codes))),
        "population_offset_saturated": int(np.count_nonzero(magnitude == model.CODE_LIMIT)),
        "population_parts": count,
    }
    for name, sigma in sigmas.items():
        figures[f"sigma_{name}"] = sigma
    return figures


def corner_temperature(parameters):
    """The corner's temperature, which the noise estimate uses, as the noise bench does."""
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a number") from None
    for value in parameters.temperatures:
        if abs(value - temperature) < 1e-6:
            return value
    raise BenchError(f"the corner's {temperature:g} C is not one of the model's temperatures")


def noise_figures(env, structure, parameters, found):
    temperature = corner_temperature(parameters)
    frequency, density, seconds = model_blocks.run_noise(env, parameters.amplifier.point[temperature], found,
                                                         temperature)
    point = model.core_point(parameters, temperature)
    current = point.vref / (parameters.counts["r3"] * parameters.unit[temperature])
    output_frequency, shaping, own, output_seconds = model_blocks.run_output(
        env, structure, (current, point.pg), temperature, point.vref)
    if not np.allclose(output_frequency, frequency):
        raise BenchError("the output block and the amplifier's noise ran at different frequencies")
    total, terms = model.noise_spectrum(parameters, frequency, density, temperature, model.Output(shaping, own))
    seconds += output_seconds
    write_columns(env["folder"] / "model_noise.txt", {"frequency": frequency, "vref_noise": total,
                                                      **{f"term_{name}": term for name, term in terms.items()}})
    figures = {}
    for value, label in ((10, "10"), (1e3, "1k"), (1e4, "10k"), (1e5, "100k"), (1e6, "1m")):
        index = int(np.argmin(np.abs(frequency - value)))
        if abs(frequency[index] / value - 1) > 1e-6:
            raise BenchError(f"the noise run has no point at {value:g} Hz")
        figures[f"vn_{label}_uv"] = 1e6 * total[index]
        if label == "10k":
            figures["amplifier_input_noise_10k_nv"] = 1e9 * density[index]
            for name, term in terms.items():
                figures[f"noise_share_{name}"] = float((term[index] / total[index]) ** 2)
    return figures, seconds


def write_columns(path, columns):
    """A table for plots, one column a name, as ngspice's wrdata writes them."""
    names = list(columns)
    rows = np.column_stack([np.real(np.asarray(columns[name], dtype=float)) for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.8e")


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

    unseen = [index for index, value in enumerate(temperature) if value not in parameters.fitted]
    if not unseen:
        raise BenchError("the circuit sweep holds no temperature that the model was not fitted at")
    figures = {
        "vref_error_mv": model.largest_difference_mv(model_vref[unseen], circuit_vref[unseen]),
        "vref_error_fitted_mv": model.largest_difference_mv(
            np.delete(model_vref, unseen), np.delete(circuit_vref, unseen)),
        "compared_temperatures": len(unseen),
        "code": found.value,
        "code_sign": found.sign,
        "model_vref_27_mv": 1e3 * model_vref[list(parameters.temperatures).index(27)],
        "circuit_vref_27_mv": 1e3 * circuit_vref[list(parameters.temperatures).index(27)],
        "model_tc_ppm": float(model.box_tc_ppm(temperature, model_vref)),
        "circuit_tc_ppm": float(model.box_tc_ppm(temperature, circuit_vref)),
    }
    figures.update(parameter_figures(parameters))
    trim = parameters.amplifier.trim[model.ROOM]
    sign, magnitude = model.sar_search(trim.offset, trim.lsb)
    figures["model_code"] = int(magnitude if sign else -magnitude)
    figures["model_code_sign"] = int(sign)
    figures.update(population_figures(env, structure, parameters))
    noise, noise_seconds = noise_figures(env, structure, parameters, found)
    figures.update(noise)
    write_columns(env["folder"] / "model_vref.txt",
                  {"temperature": temperature, "model": model_vref, "circuit": circuit_vref})
    for value, model_value, circuit_value in zip(temperature, model_vref, circuit_vref):
        figures[f"difference_{int(value)}_mv".replace("-", "minus")] = 1e3 * (model_value - circuit_value)
    figures.update(held_code.provenance(env))
    figures["calibration_s"] = calibration_seconds
    figures["blocks_s"] = block_seconds + noise_seconds
    figures["analysis_s"] = sweep_seconds
    held_code.emit(figures)
    return 0


if __name__ == "__main__":
    held_code.main(bench, "model")
