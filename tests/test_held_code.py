import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import held_code  # noqa: E402

SUPPLY = 1.8
FOUND = held_code.Code(1, 0, "found", found=True)
PLUS31 = held_code.held(31, "plus31")


# CODES
def test_held_code_keeps_the_sign_of_zero():
    assert held_code.held(0, "plus0", sign=1).offset_lsb == 0.5
    assert held_code.held(0, "minus0", sign=0).offset_lsb == -0.5
    assert held_code.held(-16, "minus16").offset_lsb == -16.5
    with pytest.raises(ValueError):
        held_code.held(0, "zero")
    with pytest.raises(ValueError):
        held_code.held(32, "over")


def test_distinct_and_alias_share_equal_pins():
    wanted = [FOUND, held_code.held(0, "plus0", sign=1), held_code.held(0, "minus0", sign=0)]
    kept = held_code.distinct(wanted)
    assert [code.label for code in kept] == ["found", "minus0"]
    values = held_code.alias({"found": 1.0, "minus0": 2.0}, wanted, kept)
    assert values == {"found": 1.0, "plus0": 1.0, "minus0": 2.0}


def test_held_top_drives_the_code_pins():
    lines = held_code.held_top(held_code.held(5, "found")).splitlines()
    assert "rsign_found vdd sign_found 1k" in lines
    assert "rmag4_found 0 mag4_found 1k" in lines
    assert "rmag2_found vdd mag2_found 1k" in lines
    assert "rmag1_found 0 mag1_found 1k" in lines
    assert "rmag0_found vdd mag0_found 1k" in lines
    assert "rcal_found cal_found 0 1k" in lines
    assert "rfilter_found vdd filter_found 1k" in lines
    assert lines[-2].split()[-3:] == ["cmp_found", "filter_found", "amavref_analog"]
    negative = held_code.held_top(held_code.held(-5, "minus")).splitlines()
    assert "rsign_minus 0 sign_minus 1k" in negative


# CODE FOUND
def calibration_columns(sign, bits, done=True):
    time = np.linspace(0, 94e-6, 941)
    columns = {
        "time": time,
        "done": np.where(time > 90e-6, SUPPLY, 0.0) if done else np.zeros_like(time),
        "sign": np.full_like(time, SUPPLY * sign),
    }
    for name, bit in zip(("mag4", "mag3", "mag2", "mag1", "mag0"), bits):
        columns[name] = np.full_like(time, SUPPLY * bit)
    return columns


def test_code_found_reads_sign_and_magnitude():
    code = held_code.code_found(calibration_columns(0, (0, 1, 0, 1, 1)), SUPPLY)
    assert (code.sign, code.magnitude, code.value, code.found) == (0, 11, -11, True)
    zero = held_code.code_found(calibration_columns(1, (0, 0, 0, 0, 0)), SUPPLY)
    assert (zero.sign, zero.magnitude) == (1, 0)


def test_code_found_without_done_fails():
    with pytest.raises(held_code.BenchError):
        held_code.code_found(calibration_columns(1, (0, 0, 0, 1, 0), done=False), SUPPLY)


def test_code_found_with_a_missing_bit_fails():
    columns = calibration_columns(1, (0, 0, 0, 1, 0))
    del columns["mag2"]
    with pytest.raises(Exception):
        held_code.code_found(columns, SUPPLY)


# CALIBRATION AT 27 C
def test_calibration_deck_overrides_the_corner_temperature(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    deck = held_code.calibration_deck("/run/header.spice", str(netlist), tmp_path).splitlines()
    assert deck.index(".temp 27") == deck.index(".include /run/header.spice") + 1
    assert "tran 100n 94u" in deck
    assert any(line.startswith("wrdata calibration.txt v(vref) v(done)") for line in deck)
    assert not any(line.strip() == ".include cells/amavref_analog.spice" for line in deck)
    assert not any(line.split()[:1] in (["meas"], ["echo"]) for line in deck)


def test_calibration_log_at_27_c_passes():
    held_code.check_calibration_log("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")


@pytest.mark.parametrize("log", ["Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\n", "no analysis\n"])
def test_calibration_log_elsewhere_fails(log):
    with pytest.raises(held_code.BenchError):
        held_code.check_calibration_log(log)


# STARTED POINT
def test_started_point_passes():
    held_code.check_point(FOUND, 600.2, 0.05)
    held_code.check_point(PLUS31, [655.0, 664.8], [-4.9, -5.9])


@pytest.mark.parametrize("vref, taps", [
    (12.0, 0.05),        # core off
    (600.0, 1.5),        # amplifier not balancing at the code found
    (600.0, -1.5),
    (640.0, 0.0),        # VREF far from 600 mV at the code found
])
def test_point_off_the_started_one_fails_at_the_code_found(vref, taps):
    with pytest.raises(held_code.BenchError):
        held_code.check_point(FOUND, vref, taps)


@pytest.mark.parametrize("vref, taps", [(450.0, 0.0), (720.0, 0.0), (660.0, 7.5), (660.0, -7.5)])
def test_point_off_the_started_band_fails_at_a_held_code(vref, taps):
    with pytest.raises(held_code.BenchError):
        held_code.check_point(PLUS31, vref, taps)


def test_one_bad_point_of_a_sweep_fails():
    with pytest.raises(held_code.BenchError):
        held_code.check_point(FOUND, [600.0, 601.0, 3.0], [0.0, 0.0, 0.0])


def test_empty_point_fails():
    with pytest.raises(held_code.BenchError):
        held_code.check_point(FOUND, [], [])


def test_check_points_reads_each_code(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(
        " vdd v(vref_found) v(xheld_found.ta) v(xheld_found.tb)\n"
        " 1.8 0.6001 0.35010 0.35000\n")
    vref = held_code.check_points(held_code.read_columns(path), [FOUND])
    assert vref["found"][0] == pytest.approx(600.1)
    with pytest.raises(held_code.BenchError):
        held_code.check_points(held_code.read_columns(path), [FOUND, PLUS31])


# READING
def test_read_columns_pairs_complex_vectors(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency v(out) v(out) v(in)\n"
        " 1.0e3 0.5 -0.25 1.0\n"
        " 1.0e4 0.1 -0.50 1.0\n")
    columns = held_code.read_columns(path)
    assert columns["v(out)"][1] == pytest.approx(0.1 - 0.5j)
    assert columns["v(in)"][0] == 1.0


def test_read_columns_keeps_a_repeated_scale_real(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency frequency onoise_spectrum\n 1e3 1e3 2e-6\n 1e4 1e4 1e-6\n")
    columns = held_code.read_columns(path)
    assert not np.iscomplexobj(columns["frequency"])
    assert columns["onoise_spectrum"][1] == 1e-6


@pytest.mark.parametrize("text", ["", " a b\n", " a b\n 1 2\n 3\n", " a b\n 1 x\n", " a b\n 1 nan\n"])
def test_read_columns_fails_on_bad_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(held_code.BenchError):
        held_code.read_columns(path)


def test_read_columns_fails_on_a_missing_file(tmp_path):
    with pytest.raises(held_code.BenchError):
        held_code.read_columns(tmp_path / "absent.txt")


# EXTRACTED OR SCHEMATIC
def test_schematic_core_is_not_extracted():
    text = (ROOT / "cells/amavref_core.spice").read_text().replace("W=200", "w=200")
    assert held_code.extracted(text, "amavref_core") == 0


def test_renumbered_core_is_extracted():
    body = (".subckt amavref_core VDD VSS PG TA TB VREF\n"
            "X0 A PG S1 VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=4\nC0 A PG 1.2f\n.ends\n")
    assert held_code.extracted(body, "amavref_core") == 1


def test_cell_absent_from_the_netlist_is_the_schematic():
    assert held_code.extracted("* nothing\n", "amavref_pair") == 0


def test_analysis_seconds_sums_every_run_and_fails_without_one():
    log = "Total analysis time (seconds) = 2.5\nTotal analysis time (seconds) = 1.25\n"
    assert held_code.analysis_seconds(log) == pytest.approx(3.75)
    with pytest.raises(held_code.BenchError):
        held_code.analysis_seconds("no time here")


# SEQUENCER LINK
def sequencer_instance():
    """The sequencer's d_cosim instance of the chip testbench, continuation lines joined."""
    lines = []
    for line in (ROOT / "benches/amavref_top.spice").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    instance = next(line for line in lines if line.lower().startswith("asequencer"))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", instance)
    return inputs.split(), outputs.split()


def test_the_sequencer_runs_from_a_folder_with_capitals(tmp_path):
    folder = tmp_path / "Clone" / "Run"
    folder.mkdir(parents=True)
    inputs, outputs = sequencer_instance()
    analog_out = [name.replace("_digital", "") for name in outputs]
    sources = {"clk_digital": "pulse(0 1.8 0.5u 5n 5n 0.495u 1u)", "rst_n_digital": "pwl(0 0 2u 0 2.005u 1.8)"}
    deck = ["Sequencer co-simulation from a folder with capitals"]
    for name in inputs:
        deck.append(f"v{name} {name}_analog 0 {sources.get(name, 'dc 0')}")
    deck.append(f"abridge_in [{' '.join(name + '_analog' for name in inputs)}] [{' '.join(inputs)}] bridge_in")
    deck.append(f"asequencer [{' '.join(inputs)}] [{' '.join(outputs)}] amavref_seq_model")
    deck.append(f"abridge_out [{' '.join(outputs)}] [{' '.join(analog_out)}] bridge_out")
    deck.append(".model bridge_in adc_bridge in_low=0.9 in_high=0.9")
    deck.append(".model bridge_out dac_bridge out_low=0 out_high=1.8")
    deck.append(held_code.linked(folder, '.model amavref_seq_model d_cosim simulation="ivlng" '
                                         'sim_args=["$ROOT/build/amavref_seq"]'))
    deck += [".control", "set num_threads=1", "tran 10n 88u", "set wr_singlescale", "set wr_vecnames",
             "wrdata done.txt v(done)", ".endc", ".end", ""]
    (folder / "cosim.sp").write_text("\n".join(deck))
    assert any(character.isupper() for character in str(folder))
    result = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    columns = held_code.read_columns(folder / "done.txt")
    rise = columns["time"][np.argmax(columns["v(done)"] > 0.9)]
    assert columns["v(done)"][-1] > 0.9
    assert 80e-6 < rise < 84e-6


def test_linked_path_fails_without_the_target(tmp_path):
    with pytest.raises(held_code.BenchError):
        held_code.linked(tmp_path, 'sim_args=["$ROOT/build/no_such_model"]')
