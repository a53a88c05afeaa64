import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise  # noqa: E402


def write_spectrum(path, rows, names=("frequency", "onoise_spectrum", "onoise_r.xcore.xr3.rbody_thermal")):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spectrum_at_picks_the_exact_point(tmp_path):
    rows = [(1e3, 3e-6, 1e-7), (1e4, 0.9e-6, 0.4e-6), (1e5, 0.5e-6, 0.3e-6)]
    columns = noise.measure_columns(write_spectrum(tmp_path / "s.txt", rows))
    point = noise.spectrum_at(columns, 1e4)
    assert point["onoise_spectrum"] == pytest.approx(0.9e-6)
    assert point["onoise_r.xcore.xr3.rbody_thermal"] == pytest.approx(0.4e-6)


def test_spectrum_without_the_frequency_fails(tmp_path):
    rows = [(1e3, 3e-6, 1e-7), (2e4, 0.9e-6, 0.4e-6)]
    columns = noise.measure_columns(write_spectrum(tmp_path / "s.txt", rows))
    with pytest.raises(noise.BenchError):
        noise.spectrum_at(columns, 1e4)


def test_garbled_spectrum_fails(tmp_path):
    path = write_spectrum(tmp_path / "s.txt", [(1e3, 3e-6, 1e-7), (1e4, 0.9e-6, 0.4e-6)])
    path.write_text(path.read_text().replace("9.000000e-07", "nine"))
    with pytest.raises(ValueError):
        noise.measure_columns(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("frequency onoise_spectrum\n1e3 2e-6\n1e4\n")
    with pytest.raises(noise.BenchError):
        noise.measure_columns(path)


def test_empty_spectrum_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("frequency onoise_spectrum\n")
    with pytest.raises(noise.BenchError):
        noise.measure_columns(path)


def test_held_code_deck_drives_the_code_pins():
    deck = noise.noise_deck("header.spice", __file__, 1, 5)
    assert "rsign vdd sign 1k" in deck
    assert "rmag4 0 mag4 1k" in deck
    assert "rmag2 vdd mag2 1k" in deck
    assert "rmag0 vdd mag0 1k" in deck
    assert "rmag1 0 mag1 1k" in deck
