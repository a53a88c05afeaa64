import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bias_crossings  # noqa: E402


def pullup_widths(text):
    return {match.group(1): float(match.group(2)) for match in re.finditer(r"^(XMS1\w*) .*? W=([0-9.]+)", text, re.MULTILINE)}


def test_unscaled_amplifier_is_the_netlist(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert bias_crossings.amplifier(1) == (ROOT / "cells/amavref_amp.spice").read_text()


@pytest.mark.parametrize("scale", [4, 0.5])
def test_scale_widens_only_the_pullups(monkeypatch, scale):
    monkeypatch.chdir(ROOT)
    original = (ROOT / "cells/amavref_amp.spice").read_text()
    scaled = bias_crossings.amplifier(scale)
    before, after = pullup_widths(original), pullup_widths(scaled)
    assert before and set(before) == set(after)
    for name, width in before.items():
        assert after[name] == pytest.approx(width * scale, rel=1e-3)
    for match in re.finditer(r"^XMS1\w* .*? W=([0-9.]+) .*?ad=([0-9.]+) as=([0-9.]+) pd=([0-9.]+) ps=([0-9.]+)",
                             scaled, re.MULTILINE):
        width, ad, as_, pd, ps = (float(value) for value in match.groups())
        assert ad == as_ == pytest.approx(0.29 * width, rel=1e-3)
        assert pd == ps == pytest.approx(2 * (width + 0.29), rel=1e-3)
    # every other line is untouched
    changed = [old for old, new in zip(original.splitlines(), scaled.splitlines()) if old != new]
    assert all(line.startswith("XMS1") for line in changed) and len(changed) == len(before)


def test_scale_fails_without_a_pullup(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/amavref_amp.spice").write_text(".subckt amavref_amp VDD VSS\nXMS2 KICK BN VSS VSS n W=1 L=1\n.ends\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError):
        bias_crossings.amplifier(2)


def test_deck_holds_the_corner_and_the_ramp(monkeypatch):
    monkeypatch.chdir(ROOT)
    deck = bias_crossings.deck("ff", "high", -20, 1.95, "100n", "")
    assert "parameters_fet_ff.spice" in deck and "res_high__cap_high.spice" in deck
    assert ".temp -20" in deck and "pwl(0 0 100n 1.95)" in deck


@pytest.mark.parametrize("ramp, points", [("10u", "0 0 10u 1.4"), ("dropout", "0 0 10u 1.4 60u 1.4 60.1u 0 63.1u 0 73.1u 1.4")])
def test_supply_points_follow_the_ramp(ramp, points):
    assert bias_crossings.supply_points(ramp, 1.4) == points
