#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import held_code  # noqa: E402
from held_code import BenchError  # noqa: E402

FREQUENCY = 1e3
BAND = (10.0, 10e6)
SUPPLY_RANGE = (1.4, 1.95)
# One operating point at each supply. A .dc sweep of the supply in steps of 50 mV fell back to gmin and
# source stepping at every point and cost 67 s at tt. A slow supply ramp in a transient is no
# substitute, because the DAC's nA nodes lag it by several mV.
SUPPLIES = ("1.4", "1.6", "1.8", "1.95")


def supply_deck(env, codes):
    tops = "\n\n".join(held_code.held_top(code) for code in codes)
    points = held_code.point_vectors(codes)
    outputs = " ".join(f"v(vref_{code.label})" for code in codes)
    return f"""{held_code.deck_head("Amavref supply rejection with the code held", env)}

* SUPPLY
vsupply vdd 0 dc {{vdd}} ac 1

{tops}

* OUTPUT IMPEDANCE PROBE
iprobe 0 vref_found dc 0 ac 0

.control
set num_threads=1
{held_code.OP_FALLBACK}
set wr_singlescale
set wr_vecnames
save v(vdd) {points}
op
wrdata point.txt {points}
ac dec 20 {BAND[0]:g} {BAND[1]:g}
wrdata rejection.txt {outputs}
alter @vsupply[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 {BAND[0]:g} {BAND[1]:g}
wrdata impedance.txt v(vref_found)
foreach supply {" ".join(SUPPLIES)}
  alter vsupply dc = $supply
  op
  set point = "line_$supply"
  wrdata $point v(vdd) {points}
end
rusage time
.endc
.end
"""


def read_line(folder):
    """Operating points by supply, after checking that each ran at its supply."""
    points = [held_code.read_columns(Path(folder) / f"line_{value}") for value in SUPPLIES]
    supply = np.concatenate([np.atleast_1d(held_code.column(point, "v(vdd)")) for point in points])
    if not np.allclose(supply, [float(value) for value in SUPPLIES], atol=1e-6):
        raise BenchError(f"the line points ran at {list(supply)} V, not at {list(SUPPLIES)} V")
    names = set(points[0])
    if any(set(point) != names for point in points):
        raise BenchError("the line points wrote different vectors")
    return supply, {name: np.concatenate([np.atleast_1d(point[name]) for point in points]) for name in names}


def rejection_db(gain):
    magnitude = np.abs(np.asarray(gain))
    if np.any(magnitude <= 0):
        raise BenchError("the supply gain is zero at some frequency")
    return -20.0 * np.log10(magnitude)


def psrr_at(frequency, gain, at):
    """PSRR at one frequency, interpolated in log frequency between the run's points."""
    frequency = np.real(np.asarray(frequency))
    if at < frequency.min() * (1 - 1e-9) or at > frequency.max() * (1 + 1e-9):
        raise BenchError(f"the AC run does not reach {at:g} Hz")
    return float(np.interp(np.log10(at), np.log10(frequency), rejection_db(gain)))


def psrr_min(frequency, gain, band=BAND):
    frequency = np.real(np.asarray(frequency))
    if frequency.min() > band[0] * (1 + 1e-9) or frequency.max() < band[1] * (1 - 1e-9):
        raise BenchError(f"the AC run does not cover {band[0]:g} to {band[1]:g} Hz")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    return float(rejection_db(np.asarray(gain)[inside]).min())


def lowest_psrr(frequency, gains, labels, band=BAND):
    """The lowest PSRR over the band among the codes labelled, with its frequency and its code's label."""
    frequency = np.real(np.asarray(frequency))
    worst = None
    for label in labels:
        if label not in gains:
            raise BenchError(f"no supply gain for code {label}")
        value = psrr_min(frequency, gains[label], band)
        if worst is None or value < worst[0]:
            inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
            rejection = rejection_db(np.asarray(gains[label])[inside])
            worst = (value, float(frequency[inside][int(np.argmin(rejection))]), label)
    if worst is None:
        raise BenchError("no code to search for the lowest PSRR")
    return worst


def line_mv_per_v(supply, vref_mv, span=SUPPLY_RANGE):
    """(max - min) of VREF over the supply sweep, per volt of the sweep."""
    supply = np.real(np.asarray(supply))
    if supply.min() > span[0] + 1e-9 or supply.max() < span[1] - 1e-9:
        raise BenchError(f"the supply sweep does not cover {span[0]:g} to {span[1]:g} V")
    vref_mv = np.asarray(vref_mv)
    return float((vref_mv.max() - vref_mv.min()) / (supply.max() - supply.min()))


def impedance_kohm(frequency, impedance, at):
    """|Z| at one frequency from the probe's 1 A, interpolated in log frequency."""
    frequency = np.real(np.asarray(frequency))
    if at < frequency.min() * (1 - 1e-9) or at > frequency.max() * (1 + 1e-9):
        raise BenchError(f"the impedance run does not reach {at:g} Hz")
    magnitude = np.abs(np.asarray(impedance))
    if np.any(magnitude <= 0):
        raise BenchError("the output impedance is zero at some frequency")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(magnitude))) / 1e3


def supply_figures(frequency, gains, supply, vref_mv, found):
    """gains and vref_mv are keyed by code label: found, zero, plus31, minus31."""
    for label in ("found", "zero", "plus31", "minus31"):
        if label not in gains or label not in vref_mv:
            raise BenchError(f"no result for code {label}")
    figures = {"code": found.value, "code_sign": found.sign}
    figures["psrr_db"] = psrr_at(frequency, gains["found"], FREQUENCY)
    figures["psrr_code_plus31_db"] = psrr_at(frequency, gains["plus31"], FREQUENCY)
    figures["psrr_code_minus31_db"] = psrr_at(frequency, gains["minus31"], FREQUENCY)
    figures["psrr_code31_db"] = min(figures["psrr_code_plus31_db"], figures["psrr_code_minus31_db"])
    for label in ("found", "plus31", "minus31"):
        figures[f"psrr_min_code_{label}_db"] = psrr_min(frequency, gains[label])
    value, where, label = lowest_psrr(frequency, gains, ("found", "plus31", "minus31"))
    figures["psrr_min_db"] = value
    figures["psrr_min_hz"] = where
    figures["psrr_min_code"] = {"found": found.value, "plus31": 31, "minus31": -31}[label]
    lines = {label: line_mv_per_v(supply, vref_mv[label]) for label in ("found", "zero", "plus31", "minus31")}
    figures["line_code_found_mv_per_v"] = lines["found"]
    figures["line_code0_mv_per_v"] = lines["zero"]
    figures["line_code_plus31_mv_per_v"] = lines["plus31"]
    figures["line_code_minus31_mv_per_v"] = lines["minus31"]
    figures["line_mv_per_v"] = max(lines.values())
    return figures


def bench():
    env = held_code.environment()
    found, calibration_seconds = held_code.calibrate(env)
    wanted = [
        found,
        held_code.held(0, "zero", sign=0),
        held_code.held(31, "plus31"),
        held_code.held(-31, "minus31"),
    ]
    codes = held_code.distinct(wanted)
    log = held_code.run(supply_deck(env, codes), "supply.sp", env["folder"])
    folder = env["folder"]

    point = held_code.read_columns(folder / "point.txt")
    vref_point = held_code.alias(held_code.check_points(point, codes, "at the AC operating point"), wanted, codes)
    supply, line = read_line(folder)
    vref_line = held_code.alias(held_code.check_points(line, codes, "in the supply sweep"), wanted, codes)

    rejection = held_code.read_columns(folder / "rejection.txt")
    frequency = np.real(held_code.column(rejection, "frequency"))
    gains = held_code.alias(
        {code.label: held_code.column(rejection, f"v(vref_{code.label})") for code in codes}, wanted, codes)

    figures = supply_figures(frequency, gains, supply, vref_line, found)
    impedance = held_code.read_columns(folder / "impedance.txt")
    for at, name in ((BAND[0], "vref_rout_10hz_kohm"), (FREQUENCY, "vref_rout_1khz_kohm")):
        figures[name] = impedance_kohm(held_code.column(impedance, "frequency"),
                                       held_code.column(impedance, "v(vref_found)"), at)
    figures["vref_mv"] = float(vref_point["found"][0])
    return held_code.finish(figures, env, calibration_seconds, log)


if __name__ == "__main__":
    held_code.main(bench, "psrr")
