import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import held_code  # noqa: E402
import noise  # noqa: E402

FOUND = held_code.Code(1, 3, "found", found=True)


RESISTOR = "onoise_r.xheld_found.xcore.xr3_1.x0.rbody_thermal"


def write_spectrum(path, rows, names=("frequency", "onoise_spectrum", RESISTOR)):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spectrum_at_picks_the_exact_point(tmp_path):
    # the load term makes up the rest of the total at 10 kHz: 0.9^2 = 0.4^2 + 0.65
    rows = [(1e3, 3e-6, 1e-7, 2e-6), (1e4, 0.9e-6, 0.4e-6, 0.65 ** 0.5 * 1e-6), (1e5, 0.5e-6, 0.3e-6, 0.4e-6)]
    names = ("frequency", "onoise_spectrum", RESISTOR, "onoise.m.xheld_found.xamp.xml1a.msky130_fd_pr__nfet_01v8")
    columns = held_code.read_columns(write_spectrum(tmp_path / "s.txt", rows, names))
    point = noise.spectrum_at(columns, 1e4)
    assert point["onoise_spectrum"] == pytest.approx(0.9e-6)
    figures = noise.noise_figures(point)
    assert figures["vn_10k_uv"] == pytest.approx(0.9)
    assert figures["poly_resistor_noise_share"] == pytest.approx(0.4 / 0.9)
    assert figures["noise_share_amplifier_load"] == pytest.approx(0.65 / 0.81)
    assert figures["noise_share_core_resistors"] == pytest.approx(0.16 / 0.81)


def test_spectrum_without_the_frequency_fails(tmp_path):
    rows = [(1e3, 3e-6, 1e-7), (2e4, 0.9e-6, 0.4e-6)]
    columns = held_code.read_columns(write_spectrum(tmp_path / "s.txt", rows))
    with pytest.raises(held_code.BenchError):
        noise.spectrum_at(columns, 1e4)


def test_silent_resistors_fail(tmp_path):
    rows = [(1e4, 0.9e-6, 0.4e-6)]
    path = write_spectrum(tmp_path / "s.txt", rows, ("frequency", "onoise_spectrum", "onoise_m.x1"))
    columns = held_code.read_columns(path)
    with pytest.raises(held_code.BenchError):
        noise.noise_figures(noise.spectrum_at(columns, 1e4))


def test_garbled_spectrum_fails(tmp_path):
    path = write_spectrum(tmp_path / "s.txt", [(1e3, 3e-6, 1e-7), (1e4, 0.9e-6, 0.4e-6)])
    path.write_text(path.read_text().replace("9.000000e-07", "nine"))
    with pytest.raises(held_code.BenchError):
        held_code.read_columns(path)


def test_noise_deck_holds_the_code_found():
    env = {"header": "header.spice", "netlist": __file__}
    deck = noise.noise_deck(env, held_code.Code(1, 5, "found", found=True)).splitlines()
    assert "rsign_found vdd sign_found 1k" in deck
    assert "rmag4_found 0 mag4_found 1k" in deck
    assert "rmag2_found vdd mag2_found 1k" in deck
    assert "rmag0_found vdd mag0_found 1k" in deck
    assert "noise v(vref_found) vsupply dec 10 1k 100k 1" in deck
    positive_zero = noise.noise_deck(env, held_code.Code(1, 0, "found", found=True)).splitlines()
    assert "rsign_found vdd sign_found 1k" in positive_zero


# OPERATING POINT (review C4)
def write_point(folder, vref, tap_a, tap_b):
    (folder / "point.txt").write_text(
        " vdd v(vref_found) v(xheld_found.ta) v(xheld_found.tb)\n"
        f" 1.8 {vref} {tap_a} {tap_b}\n")


def test_started_operating_point_passes(tmp_path):
    write_point(tmp_path, 0.6012, 0.35010, 0.35002)
    assert noise.operating_point_mv(tmp_path, FOUND) == pytest.approx(601.2)


@pytest.mark.parametrize("vref, tap_a, tap_b", [
    (0.0021, 0.0004, 0.0003),   # the core did not start
    (0.6012, 0.3520, 0.3480),   # the amplifier is not balancing the taps
    (0.6700, 0.3501, 0.3500),   # VREF away from the started band
])
def test_operating_point_off_the_started_one_fails(tmp_path, vref, tap_a, tap_b):
    write_point(tmp_path, vref, tap_a, tap_b)
    with pytest.raises(held_code.BenchError):
        noise.operating_point_mv(tmp_path, FOUND)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(held_code.BenchError):
        noise.operating_point_mv(tmp_path, FOUND)


# CONTRIBUTORS
# Names as ngspice writes them: a MOS device's total after "onoise.", other devices' after "onoise_",
# and each part of it after a further dot or underscore.
LOAD_A = "onoise.m.xheld_found.xamp.xml1a.msky130_fd_pr__nfet_01v8"
LOAD_B = "onoise.m.xheld_found.xamp.xml2b.msky130_fd_pr__nfet_01v8"
PAIR = "onoise.m.xheld_found.xamp.xpair.x4.msky130_fd_pr__pfet_01v8_lvt"
CORE_R1 = "onoise_r.xheld_found.xcore.x17.rsky130_fd_pr__res_high_po_5p73"
CORE_R3 = "onoise_r.xheld_found.xcore.xr3_2.rsky130_fd_pr__res_high_po_5p73"
TAIL = "onoise.m.xheld_found.xamp.xmt3.msky130_fd_pr__pfet_01v8_lvt"
MIRROR = "onoise.m.xheld_found.xcore.x40.msky130_fd_pr__pfet_01v8_lvt"
PNP = "onoise_q.xheld_found.xcore.x25.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
BENCH = "onoise_rcal_found"


def spectrum_point(terms, parts=True):
    """A 10 kHz point whose total is the devices' root-sum-square, each device with two parts."""
    point = {"frequency": 1e4, "onoise_spectrum": sum(value * value for value in terms.values()) ** 0.5}
    for name, value in terms.items():
        point[name] = value
        if parts:
            separator = "." if name.startswith("onoise.") else "_"
            point[f"{name}{separator}1overf"] = 0.6 * value
            point[f"{name}{separator}{'id' if separator == '.' else 'thermal'}"] = 0.8 * value
    return point


def test_contributors_group_units_and_rank_by_power():
    # load 0.6 and 0.8 (power 1.0), core resistors 0.5 and 0.5 (0.5), pair 0.6 (0.36), tail 0.2 (0.04)
    terms = {LOAD_A: 0.6e-6, LOAD_B: 0.8e-6, CORE_R1: 0.5e-6, CORE_R3: 0.5e-6, PAIR: 0.6e-6, TAIL: 0.2e-6}
    ranked = noise.largest_contributors(spectrum_point(terms))
    assert [label for label, _ in ranked[:3]] == ["amplifier_load", "core_resistors", "amplifier_pair"]
    assert ranked[0][1] == pytest.approx(1.0 / 1.9)
    assert ranked[1][1] == pytest.approx(0.5 / 1.9)
    assert ranked[2][1] == pytest.approx(0.36 / 1.9)
    figures = noise.noise_figures(spectrum_point(terms))
    assert figures["noise_share_amplifier_load"] == pytest.approx(1.0 / 1.9)
    assert "noise_share_amplifier_tail" not in figures


def test_contributors_rank_the_other_way_round():
    terms = {LOAD_A: 0.1e-6, CORE_R1: 0.9e-6, MIRROR: 0.4e-6, PAIR: 0.3e-6, PNP: 0.05e-6}
    ranked = noise.largest_contributors(spectrum_point(terms))
    assert [label for label, _ in ranked[:3]] == ["core_resistors", "core_mirrors", "amplifier_pair"]
    assert ranked[0][1] == pytest.approx(0.81 / 1.0725)


def test_parts_are_not_counted_twice():
    terms = {LOAD_A: 0.6e-6, CORE_R1: 0.5e-6}
    point = spectrum_point(terms)
    assert set(noise.device_totals(point)) == {LOAD_A, CORE_R1}
    ranked = dict(noise.largest_contributors(point))
    assert ranked["amplifier_load"] == pytest.approx(0.36 / 0.61)


def test_groups_of_each_kind_of_name():
    assert noise.group_of("onoise.m.xheld_found.xamp.xmtp1.msky130_fd_pr__pfet_01v8_lvt") == "xamp_xmtp1"
    assert noise.group_of(LOAD_B) == "amplifier_load"
    assert noise.group_of(CORE_R3) == "core_resistors"
    assert noise.group_of(PNP) == "core_pnp"
    assert noise.group_of(BENCH) == "bench_sources"


def test_terms_that_miss_the_total_fail():
    point = spectrum_point({LOAD_A: 0.6e-6, CORE_R1: 0.5e-6})
    point["onoise_spectrum"] *= 1.2
    with pytest.raises(held_code.BenchError):
        noise.largest_contributors(point)


def test_no_device_terms_fail():
    with pytest.raises(held_code.BenchError):
        noise.largest_contributors({"frequency": 1e4, "onoise_spectrum": 1e-6})


# HEADROOM (review P4)
EXTRACTED_PAIR = """.subckt amavref_pair S G1 G2 D1 D2 BODY
X0 D2 G2 S BODY sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=6
X1 BODY BODY BODY BODY sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=0 ps=0 w=24 l=6
X4 D1 G1 S BODY sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=6
.ends
"""


def test_pair_devices_skip_dummies():
    assert noise.pair_devices(EXTRACTED_PAIR) == ["x0", "x4"]
    schematic = noise.pair_devices("")
    assert len(schematic) == 8 and "xm1a" in schematic and "xm2d" in schematic


def test_pair_without_a_side_fails():
    with pytest.raises(held_code.BenchError):
        noise.pair_devices(EXTRACTED_PAIR.replace("X4 D1 G1", "X4 D1 BODY"))


def headroom_columns(tail_vds, tail_vdsat, pair_vds, pair_vdsat):
    pfet = noise.PFET
    columns = {}
    values = {"xcomp.xmp0": (tail_vds[0], tail_vdsat[0]), "xcomp.xmq0": (tail_vds[1], tail_vdsat[1]),
              "xamp.xpair.x0": (pair_vds[0], pair_vdsat[0]), "xamp.xpair.x4": (pair_vds[1], pair_vdsat[1])}
    for path, (vds, vdsat) in values.items():
        columns[f"@m.xheld_found.{path}.{pfet}[vds]"] = np.array([vds])
        columns[f"@m.xheld_found.{path}.{pfet}[vdsat]"] = np.array([vdsat])
    return columns


def test_headroom_is_the_smallest_vsd_minus_vdsat():
    # PMOS values come out negative; the figure takes their sizes
    columns = headroom_columns((-0.150, -0.400), (-0.083, -0.090), (-0.300, -0.250), (-0.060, -0.070))
    figures = noise.headroom_mv(columns, FOUND, ["x0", "x4"])
    assert figures["comparator_tail_headroom_mv"] == pytest.approx(67.0)
    assert figures["pair_headroom_mv"] == pytest.approx(180.0)
    swapped = headroom_columns((-0.400, -0.150), (-0.090, -0.083), (-0.250, -0.300), (-0.070, -0.060))
    figures = noise.headroom_mv(swapped, FOUND, ["x0", "x4"])
    assert figures["comparator_tail_headroom_mv"] == pytest.approx(67.0)
    assert figures["pair_headroom_mv"] == pytest.approx(180.0)


def test_device_out_of_saturation_reads_negative():
    columns = headroom_columns((-0.05, -0.4), (-0.09, -0.09), (-0.3, -0.3), (-0.06, -0.06))
    assert noise.headroom_mv(columns, FOUND, ["x0", "x4"])["comparator_tail_headroom_mv"] == pytest.approx(-40.0)


def test_missing_headroom_vector_fails():
    columns = headroom_columns((-0.15, -0.4), (-0.08, -0.09), (-0.3, -0.3), (-0.06, -0.06))
    del columns[f"@m.xheld_found.xamp.xpair.x4.{noise.PFET}[vdsat]"]
    with pytest.raises(held_code.BenchError):
        noise.headroom_mv(columns, FOUND, ["x0", "x4"])


def test_noise_deck_writes_the_headroom_vectors():
    env = {"header": "header.spice", "netlist": __file__}
    deck = noise.noise_deck(env, FOUND, ["x0", "x4"])
    assert f"@m.xheld_found.xcomp.xmp0.{noise.PFET}[vdsat]" in deck
    assert f"@m.xheld_found.xamp.xpair.x4.{noise.PFET}[vds]" in deck
