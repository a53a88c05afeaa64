import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import held_code  # noqa: E402
import model_blocks  # noqa: E402
from model_blocks import model  # noqa: E402

TEMPERATURES = (-20, 27, 85)
SATURATION = 1e-16  # A, one ideal PNP
UNIT = 6000.0


# IDEAL BLOCKS
def ideal_pnp(devices):
    """An exact exponential, written as the fits store it: VEB = VT ln(I / (devices IS))."""
    voltage, log_current, slope = {}, {}, {}
    for temperature in TEMPERATURES:
        vt = float(model.thermal_voltage(temperature))
        offset = vt * math.log(1e-6 / (devices * SATURATION))
        voltage[temperature] = np.array([0.0, 0.0, vt, offset])
        log_current[temperature] = np.array([0.0, 0.0, 1 / vt, -offset / vt])
        slope[temperature] = vt
    return model.Pnp(devices, voltage, log_current, slope, 0.0)


def ideal_mirror():
    """Three equal branches whose current falls linearly with PG and ignores the drain."""
    gate = np.linspace(0.5, 1.5, 401)
    current = 20e-6 * (1.5 - gate) + 1e-9
    currents = np.array([[current, current, current]] * 3)
    return model.Mirror({t: gate for t in TEMPERATURES}, {t: currents for t in TEMPERATURES}, (0.5, 0.65, 0.8))


def ideal_parameters(ratio=8, divider_b=(20, 20), divider_a=(20, 20), r1=4, r3=19):
    counts = {
        "divider_a_top": divider_a[0], "divider_a_bottom": divider_a[1],
        "divider_b_top": divider_b[0], "divider_b_bottom": divider_b[1],
        "r1": r1, "r3": r3, "degeneration1": 7, "degeneration2": 7, "degeneration3": 7,
    }
    return model.Parameters(TEMPERATURES, counts, {t: UNIT for t in TEMPERATURES}, (UNIT, 0.0, 0.0),
                            {"a": ideal_pnp(1), "emitter2": ideal_pnp(ratio)}, ideal_mirror())


# CORE EQUATIONS
def test_ptat_term_is_vt_ln_n_over_r1():
    parameters = ideal_parameters()
    point = model.core_point(parameters, 27)
    vt = float(model.thermal_voltage(27))
    # equal dividers and mirrors give equal emitter currents, so R1 carries exactly VT ln 8
    assert point.emitter_a == pytest.approx(point.emitter_b, rel=1e-6)
    assert point.emitter_b * 4 * UNIT == pytest.approx(vt * math.log(8), rel=1e-6)


def test_ptat_term_doubles_with_n_squared():
    ptat = {}
    for ratio in (8, 64):
        point = model.core_point(ideal_parameters(ratio), 27)
        ptat[ratio] = point.emitter_b * 4 * UNIT
    assert ptat[64] == pytest.approx(2 * ptat[8], rel=1e-6)


def test_vref_is_the_banba_sum():
    parameters = ideal_parameters()
    point = model.core_point(parameters, 27)
    vt = float(model.thermal_voltage(27))
    expected = (19 / 40) * point.va + (19 / 4) * vt * math.log(8)
    assert point.vref == pytest.approx(expected, rel=1e-6)


def test_a_swapped_divider_flips_the_sign_of_va_minus_vb():
    low = model.core_point(ideal_parameters(divider_b=(19, 21)), 27)
    high = model.core_point(ideal_parameters(divider_b=(21, 19)), 27)
    # the loop holds VA / 2 = kB VB
    assert high.va - high.vb < 0 < low.va - low.vb
    assert low.va / 2 == pytest.approx(low.vb * 21 / 40, rel=1e-9)
    assert high.va / 2 == pytest.approx(high.vb * 19 / 40, rel=1e-9)


def test_amplifier_offset_lowers_vref_by_about_ten():
    parameters = ideal_parameters()
    nominal = model.core_point(parameters, 27).vref
    moved = model.core_point(parameters, 27, draw=model.Draw(amplifier=1e-4)).vref
    gain = (moved - nominal) / 1e-4
    # 2 R3 / R1 = 9.5 through the PTAT branch, plus the CTAT share of the divider's move
    assert -12 < gain < -9


def test_mirror_ratio_scales_vref():
    parameters = ideal_parameters()
    nominal = model.core_point(parameters, 27).vref
    moved = model.core_point(parameters, 27, draw=model.Draw(mirror_vref=1e-3)).vref
    assert moved / nominal == pytest.approx(1.001, rel=1e-6)


def test_pnp_saturation_draw_moves_veb_with_the_kit_xti():
    pnp = ideal_pnp(1)
    vt = float(model.thermal_voltage(85))
    log_ratio = math.log((85 + model.KELVIN) / (model.PNP_REFERENCE + model.KELVIN))
    shift = model.pnp_shift(pnp, 85, 0.01, 0.0)
    assert shift == pytest.approx(-vt * 0.01 * (1 + 5 * log_ratio), rel=1e-9)


def test_no_operating_point_fails():
    parameters = ideal_parameters()
    parameters.mirror.currents = {t: value * 1e-4 for t, value in parameters.mirror.currents.items()}
    with pytest.raises(model.ModelError):
        model.core_point(parameters, 27)


# TRIM AND SEARCH
def trim_readings(offset=20e-6, lsb=150e-6, half=75e-6):
    readings = {}
    for label, magnitude, sign in model_blocks.TRIM_CODES:
        direction = 1 if sign else -1
        readings[label] = (0.35 + offset - direction * (magnitude * lsb + half), 0.35, 1.0)
    return readings


def test_trim_fit_of_known_codes():
    trim = model.fit_trim(trim_readings())
    assert trim.offset == pytest.approx(20e-6)
    assert trim.lsb == pytest.approx(150e-6)
    assert trim.half == pytest.approx(75e-6)
    assert model.trim_lsb_uv(trim) == pytest.approx((150.0, 75.0))


def test_trim_fit_with_swapped_codes_fails():
    readings = trim_readings()
    readings["plus16"], readings["minus16"] = readings["minus16"], readings["plus16"]
    with pytest.raises(model.ModelError):
        model.fit_trim(readings)


def test_trim_fit_without_a_code_fails():
    readings = trim_readings()
    del readings["minus0"]
    with pytest.raises(model.ModelError):
        model.fit_trim(readings)


@pytest.mark.parametrize("offset_lsb, code", [(5.3, (1, 5)), (-5.3, (0, 5)), (0.2, (1, 0)),
                                               (-0.2, (0, 0)), (40.0, (1, 31)), (-17.9, (0, 17))])
def test_sar_search_truncates_sign_magnitude(offset_lsb, code):
    sign, magnitude = model.sar_search(offset_lsb * 150e-6, 150e-6)
    assert (int(sign), int(magnitude)) == code


def test_search_and_half_lsb_round():
    lsb = 150e-6
    trim = model.Trim(0.0, lsb, lsb / 2)
    for offset in np.linspace(-20, 20, 81) * lsb:
        code = model.sar_search(offset, lsb)
        left = offset + model.trim_input(trim, code)
        assert abs(left) <= lsb / 2 + 1e-12


# FIGURES
def test_largest_difference_in_both_orders():
    model_vref = np.array([0.6000, 0.6001, 0.5995])
    circuit_vref = np.array([0.6002, 0.6001, 0.5990])
    assert model.largest_difference_mv(model_vref, circuit_vref) == pytest.approx(0.5)
    assert model.largest_difference_mv(circuit_vref, model_vref) == pytest.approx(0.5)


def test_largest_difference_of_unequal_curves_fails():
    with pytest.raises(model.ModelError):
        model.largest_difference_mv(np.ones(3), np.ones(4))
    with pytest.raises(model.ModelError):
        model.largest_difference_mv(np.array([0.6, np.nan]), np.array([0.6, 0.6]))


def test_box_tc_of_a_population():
    temperatures = np.array([-20.0, 27.0, 85.0])
    vref = np.array([[0.6, 0.6, 0.6], [0.6 - 0.00063, 0.6, 0.6]])
    assert model.box_tc_ppm(temperatures, vref) == pytest.approx([0.0, 1e6 * 0.00063 / (0.6 * 105)])


def test_spread_of_a_known_sample():
    values = np.array([0.599, 0.601])
    sigma = np.std(1e3 * values, ddof=1)
    assert model.spread_mv(values) == pytest.approx((600 - 3 * sigma, 600 + 3 * sigma))


# BLOCK RESULTS
def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_pnp_fit_of_a_garbled_sweep_fails():
    current = np.linspace(1e-7, 1e-5, 20)
    veb = 0.6 + 0.026 * np.log(current / 1e-6)
    veb[5] = veb[4] - 0.01
    with pytest.raises(model.ModelError):
        model.fit_pnp(1, {27: (current, veb)})


def test_missing_block_result_fails(tmp_path):
    structure = model_blocks.CoreStructure({}, {"a": ["x"], "emitter2": ["y"]}, [], "", {}, {})
    log = "\n".join(f"Doing analysis at TEMP = {t:.6f} and TNOM = 27.000000" for t in model_blocks.FIT_TEMPERATURES)
    with pytest.raises(held_code.BenchError):
        model_blocks.read_devices(tmp_path, structure, log)


def test_amplifier_block_off_its_point_fails(tmp_path):
    instances = model_blocks.found_instances(held_code.Code(0, 0, "found", found=True))
    write(tmp_path / "amplifier_27", ["v(ta_found)", "v(tb_found)", "v(pg_found)"], [[0.35, 0.30, 1.0]])
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    with pytest.raises(held_code.BenchError):
        model_blocks.read_amplifier(tmp_path, {27: (0.35, 1.0)}, instances, log, "amplifier")
    write(tmp_path / "amplifier_27", ["v(ta_found)", "v(tb_found)", "v(pg_found)"], [[0.35, 0.34994, 1.0]])
    readings = model_blocks.read_amplifier(tmp_path, {27: (0.35, 1.0)}, instances, log, "amplifier")
    assert readings[27]["found"][0] - readings[27]["found"][1] == pytest.approx(60e-6)


def test_amplifier_block_at_other_temperatures_fails(tmp_path):
    instances = model_blocks.found_instances(held_code.Code(0, 0, "found", found=True))
    write(tmp_path / "amplifier_27", ["v(ta_found)", "v(tb_found)", "v(pg_found)"], [[0.35, 0.35, 1.0]])
    with pytest.raises(held_code.BenchError):
        model_blocks.read_amplifier(tmp_path, {27: (0.35, 1.0)}, instances, "", "amplifier")


# LAWS IN TEMPERATURE
def junction_veb(temperature, x, saturation=1e-16, xti=3.0, gap=1.12):
    """An ideal Gummel-Poon junction: VEB at I = exp(x) uA with IS(T) of the kit's form, tref 27 C."""
    kelvin, reference = temperature + model.KELVIN, model.ROOM + model.KELVIN
    vt = float(model.thermal_voltage(temperature))
    log_saturation = (math.log(saturation) + xti * math.log(kelvin / reference)
                      - gap / vt * (1 - kelvin / reference))
    return vt * (x + math.log(1e-6) - log_saturation)


def test_junction_law_interpolates_an_ideal_pnp():
    voltage = {t: np.array([0.0, 0.0, float(model.thermal_voltage(t)), junction_veb(t, 0.0)]) for t in TEMPERATURES}
    pnp = model.Pnp(1, voltage, {t: np.zeros(4) for t in TEMPERATURES}, {}, 0.0)
    for temperature in (-10, 40, 60):
        moved = model.pnp_at(pnp, TEMPERATURES, temperature)
        for x in (-1.0, 0.0, 2.0):
            assert model.emitter_voltage(moved, 1e-6 * math.exp(x), temperature) == pytest.approx(
                junction_veb(temperature, x), abs=1e-9)
        assert moved.slope[temperature] == pytest.approx(float(model.thermal_voltage(temperature)), rel=1e-9)
    # a straight line in T alone would miss the T ln T curvature by tens of uV
    straight = np.interp(40, [-20, 85], [junction_veb(-20, 0.0), junction_veb(85, 0.0)])
    assert abs(straight - junction_veb(40, 0.0)) > 50e-6


def test_quadratic_law_interpolates_the_amplifier_offset():
    def offset(t):
        return 60e-6 - 0.2e-6 * (t - 27) + 1e-9 * (t - 27) ** 2
    amplifier = model.Amplifier({t: (0.35, 1.0) for t in TEMPERATURES}, {t: offset(t) for t in TEMPERATURES},
                                {t: -1e-4 for t in TEMPERATURES}, {t: 0.0 for t in TEMPERATURES}, (0, 0),
                                {t: model.Trim(offset(t), 150e-6, 75e-6) for t in TEMPERATURES})
    model.amplifier_at(amplifier, TEMPERATURES, 50)
    assert amplifier.input[50] == pytest.approx(offset(50), rel=1e-9)
    assert amplifier.trim[50].offset == pytest.approx(offset(50), rel=1e-9)
    assert amplifier.trim[50].lsb == pytest.approx(150e-6)


def test_a_law_needs_three_temperatures():
    with pytest.raises(model.ModelError):
        model.law_weights((-20, 85), 27, model.quadratic_basis)


def test_the_unit_law_sets_vref_between_the_fitted_temperatures():
    flat = ideal_parameters()
    steep = ideal_parameters()
    steep.unit_fit = (UNIT, 2e-3, 0.0)
    assert model.core_point(flat, 27).vref == pytest.approx(model.core_point(steep, 27).vref, abs=1e-9)
    moved = model.core_point(steep, 50).vref - model.core_point(flat, 50).vref
    assert abs(moved) > 1e-4


def test_resized_unit_moves_the_model_vref():
    text = core_text().replace("XR3_19 D3_18 VSS VSS sky130_fd_pr__res_high_po_5p73 L=110",
                               "XR3_19 D3_18 VSS VSS sky130_fd_pr__res_high_po_5p73 L=220")
    structure = model_blocks.core_structure(*model_blocks.core_devices(text))
    assert len(structure.size_lines) == 2
    resistance = {key: UNIT * (2 if "l=220" in key else 1) for key in structure.size_lines}
    counts = model_blocks.effective_counts(structure, resistance)
    assert counts["r3"] == pytest.approx(20.0)
    assert counts["r1"] == pytest.approx(4.0)
    nominal = model.core_point(ideal_parameters(), 27).vref
    resized = model.core_point(ideal_parameters(r3=counts["r3"]), 27).vref
    assert resized / nominal == pytest.approx(20 / 19, rel=1e-6)
    with pytest.raises(held_code.BenchError):
        model_blocks.effective_counts(structure, {next(iter(structure.size_lines)): UNIT})


# NETLIST
def core_text():
    return (ROOT / "cells/amavref_core.spice").read_text()


def test_structure_of_the_core():
    structure = model_blocks.core_structure(*model_blocks.core_devices(core_text()))
    assert structure.counts == {
        "divider_a_top": 21, "divider_a_bottom": 21, "divider_b_top": 20, "divider_b_bottom": 20,
        "r1": 4, "r3": 19, "degeneration1": 7, "degeneration2": 7, "degeneration3": 7,
    }
    assert {net: len(lines) for net, lines in structure.pnp_groups.items()} == {"a": 1, "emitter2": 8}
    assert sum(1 for line in structure.mirror_lines if "fet" in line) == 12


def test_netlist_without_the_core_fails():
    with pytest.raises(held_code.BenchError):
        model_blocks.core_devices(".subckt other A B\nR1 A B 1k\n.ends other\n")


def test_core_with_a_pnp_off_its_nets_fails():
    text = core_text().replace("XQ9 VSS VSS EMITTER2", "XQ9 VSS VSS B")
    with pytest.raises(held_code.BenchError):
        model_blocks.core_structure(*model_blocks.core_devices(text))


def test_core_leaves_out_a_tied_off_dummy_pnp():
    text = core_text().replace("XQ9 VSS VSS EMITTER2", "XQ9 VSS VSS EMITTER2 sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
                               "XQ10 VSS VSS VSS", 1)
    structure = model_blocks.core_structure(*model_blocks.core_devices(text))
    assert {net: len(lines) for net, lines in structure.pnp_groups.items()} == {"a": 1, "emitter2": 8}


def test_kit_mismatch_without_model_files_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n.param vdd=1.8\n")
    structure = model_blocks.core_structure(*model_blocks.core_devices(core_text()))
    with pytest.raises(held_code.BenchError):
        model_blocks.kit_mismatch({"header": str(header), "netlist": str(header)}, structure)


# PLANTED FAULT
def test_dac_fault_moves_the_most_significant_bit(tmp_path):
    """The patch drives the MSB's switches from the wrong phase, which the trim fit sees as a code
    of +0 that carries 16 LSB more than it should."""
    copy = tmp_path / "project"
    (copy / "cells").mkdir(parents=True)
    (copy / "cells/amavref_dac.spice").write_text((ROOT / "cells/amavref_dac.spice").read_text())
    patch = ROOT / "tests/faults/dac_msb_inverted.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    text = (copy / "cells/amavref_dac.spice").read_text()
    assert "XSON4 BRANCH4 MAG4B POLE" in text and "XSOFF4 BRANCH4 MAG4 PARK" in text


# OUTPUT BLOCK
def test_output_block_shapes_every_term_and_adds_its_own():
    parameters = ideal_parameters()
    parameters.amplifier = None
    frequency = np.array([10.0, 1e4])
    amplifier = np.array([50e-9, 50e-9])
    flat, flat_terms = model.noise_spectrum(parameters, frequency, amplifier, 27,
                                            model.Output(np.ones(2), np.zeros(2)))
    shaped, shaped_terms = model.noise_spectrum(parameters, frequency, amplifier, 27,
                                                model.Output(np.array([1.0, 0.5]), np.array([0.0, 3e-7])))
    assert shaped_terms["amplifier"][1] == pytest.approx(0.5 * flat_terms["amplifier"][1])
    assert shaped_terms["resistor_r3"][1] == pytest.approx(0.5 * flat_terms["resistor_r3"][1])
    assert shaped[1] ** 2 == pytest.approx(0.25 * flat[1] ** 2 + 9e-14)
    assert shaped[0] == pytest.approx(flat[0])
    with pytest.raises(model.ModelError):
        model.noise_spectrum(parameters, frequency, amplifier, 27, model.Output(np.ones(3), np.zeros(3)))


def write_output_block(folder, core=0.6, pin=0.6, top_gain=0.01):
    write(folder / "output_point", ["v(vcore)", "v(vref)"], [[core, pin]])
    frequency = [10.0, 1e4, 1e6]
    write(folder / "output_gain", ["frequency", "v(vref)"], [[f, g] for f, g in zip(frequency, [1.2e5, 6e4, 1.2e5 * top_gain])])
    write(folder / "output_noise", ["frequency", "onoise_spectrum", "onoise_r.xout.xrf1.x0.rbody",
                                    "onoise_r.xout.xrf1.x0.rbody_thermal", "onoise_r.xcore.xr3.x0.rbody"],
          [[f, 5e-7, 3e-7, 3e-7, 4e-7] for f in frequency])


def test_output_block_reads_its_shaping_and_own_noise(tmp_path):
    write_output_block(tmp_path)
    frequency, shaping, own = model_blocks.read_output(tmp_path, 0.6)
    assert list(shaping) == pytest.approx([1.0, 0.5, 0.01])
    assert list(own) == pytest.approx([3e-7] * 3)


def test_output_block_with_the_hold_on_or_the_filter_bypassed_fails(tmp_path):
    write_output_block(tmp_path, core=0.3, pin=0.3)
    with pytest.raises(held_code.BenchError):
        model_blocks.read_output(tmp_path, 0.6)
    write_output_block(tmp_path, top_gain=0.9)
    with pytest.raises(held_code.BenchError):
        model_blocks.read_output(tmp_path, 0.6)
    (tmp_path / "output_noise").unlink()
    write_output_block(tmp_path)
    (tmp_path / "output_noise").write_text("frequency onoise_spectrum\n10 5e-7\n1e4 5e-7\n1e6 5e-7\n")
    with pytest.raises(held_code.BenchError):
        model_blocks.read_output(tmp_path, 0.6)
