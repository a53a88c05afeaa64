import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def settle_lines():
    """The startup bench's own settling measurement and the echo lines that print it."""
    text = (ROOT / "benches/startup.sp").read_text()
    block = re.search(r"^\* SETTLING AT THE HELD CODES\n(.*?)^let vref_end", text, re.MULTILINE | re.DOTALL)
    prints = re.search(r"^if end_plus = 0\n.*?^end\n^if end_minus = 0\n.*?^end\n", text, re.MULTILINE | re.DOTALL)
    assert block and prints, "benches/startup.sp lost its settling measurement"
    return block.group(1) + prints.group(0)


def run(tmp_path, plus, minus):
    """The measurement on two known VREF waveforms given as PWL points."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the measurement cannot be checked")
    deck = f"""Settling measurement on known waveforms
vplus vref_plus 0 pwl({plus})
vminus vref_minus 0 pwl({minus})
.control
set num_threads=1
tran 100n 100u 0 100n
{settle_lines()}
.endc
.end
"""
    (tmp_path / "settle.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(settle_code_\w+_us) = (\S+)", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures


# A ramp to 0.55 V at 40 us crosses 0.5% below it at 39.8 us; a fall from 0.66 V at 20 us to 0.65 V at
# 30 us crosses 0.5% above it at 26.75 us.
RAMP = "0 0 40u 0.55 100u 0.55"
FALL = "0 0 10u 0.66 20u 0.66 30u 0.65 100u 0.65"


def test_known_settle_times(tmp_path):
    figures = run(tmp_path, FALL, RAMP)
    assert figures["settle_code_plus31_us"] == pytest.approx(26.75, abs=0.15)
    assert figures["settle_code_minus31_us"] == pytest.approx(39.8, abs=0.15)


def test_known_settle_times_swapped(tmp_path):
    figures = run(tmp_path, RAMP, FALL)
    assert figures["settle_code_plus31_us"] == pytest.approx(39.8, abs=0.15)
    assert figures["settle_code_minus31_us"] == pytest.approx(26.75, abs=0.15)


def test_a_late_kick_counts(tmp_path):
    kicked = "0 0 40u 0.55 67.5u 0.55 67.6u 0.56 68u 0.55 100u 0.55"
    figures = run(tmp_path, kicked, RAMP)
    assert figures["settle_code_plus31_us"] == pytest.approx(67.9, abs=0.15)


def test_an_unsettled_waveform_prints_nothing(tmp_path):
    drifting = "0 0 40u 0.55 99u 0.55 99.1u 0.60 100u 0.60"
    figures = run(tmp_path, drifting, RAMP)
    assert "settle_code_plus31_us" not in figures
    assert figures["settle_code_minus31_us"] == pytest.approx(39.8, abs=0.15)
