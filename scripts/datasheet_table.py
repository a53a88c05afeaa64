#!/usr/bin/env python3
import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")
CROSSINGS = ("fast_passives_high_cold", "fast_passives_high_hot")
BEGIN = "<!-- BEGIN TABLE: written by scripts/datasheet_table.py from one sign-off run; do not edit by hand -->"
END = "<!-- END TABLE -->"
EXTRACTED = "extracted core and pair, other blocks schematic"


class TableError(RuntimeError):
    pass


@dataclass
class Line:
    parameter: str
    conditions: str
    unit: str
    source: str
    low: float = None
    typical: float = None
    high: float = None


# READING A RUN
def row_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    rows = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return rows


def printed(run, bench, corner, figure):
    """A figure a bench printed at one corner, read from its log in the run folder."""
    folder = run / "spec" / bench / corner
    for name in ("command.log", "post.log", "run.log"):
        log = folder / name
        if log.is_file():
            found = re.findall(rf"^{re.escape(figure)}\s*=\s*([-0-9.eE+]+)\s*$", log.read_text(), re.MULTILINE)
            if found:
                return float(found[-1])
    raise TableError(f"{bench} printed no {figure} at {corner} in {folder}")


def over_corners(run, bench, figure, corners=CORNERS):
    values = {corner: printed(run, bench, corner, figure) for corner in corners}
    return min(values.values()), values.get("tt"), max(values.values())


def row_over_corners(rows, name):
    if name not in rows:
        raise TableError(f"the run holds no row {name}")
    by_corner = {where: value for where, value in rows[name] if where in CORNERS}
    if not by_corner:
        raise TableError(f"row {name} has no value at a corner")
    return min(by_corner.values()), by_corner.get("tt"), max(by_corner.values())


def row_range(rows, name):
    """The least and greatest value of a row over every corner and sample it was judged at."""
    if name not in rows:
        raise TableError(f"the run holds no row {name}")
    values = [value for _, value in rows[name]]
    return min(values), None, max(values)


def row_spread(rows, name):
    """The low and high 3-sigma points of a mismatch row, with the mean between them."""
    if name not in rows or len(rows[name]) != 2:
        raise TableError(f"row {name} does not hold a low and a high point")
    low, high = sorted(value for _, value in rows[name])
    return low, (low + high) / 2, high


def model_spread(run):
    """The model's trimmed 3-sigma points: the lowest and highest over the corners, the tt mean."""
    low = over_corners(run, "model", "vref_trimmed_3sigma_low_mv")
    high = over_corners(run, "model", "vref_trimmed_3sigma_high_mv")
    return low[0], (low[1] + high[1]) / 2, high[2]


def area_um2(path):
    if not path.is_file():
        raise TableError(f"{path} is missing")
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise TableError(f"{path} has {len(tops)} top cells")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


# THE TABLE
def lines(run, layout):
    rows = row_values(run)
    table = []

    def add(parameter, conditions, unit, source, values):
        low, typical, high = values
        table.append(Line(parameter, conditions, unit, source, low, typical, high))

    add("VREF after calibration", "corners", "mV", f"calibrate; {EXTRACTED}",
        row_over_corners(rows, "vref_corners"))
    add("VREF after calibration, mean and 3 sigma", "tt, 40 mismatch runs", "mV",
        f"calibrate; {EXTRACTED}", row_spread(rows, "vref_trimmed_3sigma"))
    add("VREF after calibration, mean and 3 sigma", "1000 mismatch draws, each trimmed by the model's search",
        "mV", "model, fitted from block benches at each corner",
        model_spread(run))
    add("VREF before calibration, mean and 3 sigma", "tt, reset held, code 0, 40 mismatch runs", "mV",
        f"untrimmed; {EXTRACTED}", row_spread(rows, "vref_untrimmed_3sigma"))
    add("Temperature coefficient, box", "-20 to 85 C, code found at 27 C held", "ppm/C",
        "tc; extracted core and pair", row_over_corners(rows, "tc"))
    add("Temperature coefficient, box, 3 sigma", "1000 mismatch draws, trimmed at 27 C", "ppm/C",
        "model", row_over_corners(rows, "tc_mismatch"))
    add("Temperature coefficient, box, worst draw", "1000 mismatch draws, trimmed at 27 C", "ppm/C",
        "model", over_corners(run, "model", "tc_mismatch_worst_ppm"))
    add("Temperature coefficient, box", "codes +16 and -16 held, the worse", "ppm/C",
        "tc; extracted core and pair", row_over_corners(rows, "tc_code16"))
    add("Trim step drift", "-20 to 85 C against 27 C, codes +16 and -16", "%",
        "tc; extracted core and pair", row_over_corners(rows, "trim_drift"))
    add("Line sensitivity", "1.4 to 1.95 V, code found, 0 and +-31, the worst", "mV/V",
        "psrr; extracted core and pair", row_over_corners(rows, "line_sensitivity"))
    add("VREF at 1.4 V against 1.8 V", "slow_cold process and temperature, 40 mismatch runs", "%",
        f"lowv; {EXTRACTED}", (min(v for _, v in rows["lowv_shift"]), None, max(v for _, v in rows["lowv_shift"])))
    add("PSRR at 1 kHz", "code found", "dB", "psrr; extracted core and pair", row_over_corners(rows, "psrr"))
    add("PSRR at 1 kHz", "codes +31 and -31, the worse", "dB", "psrr; extracted core and pair",
        row_over_corners(rows, "psrr_code31"))
    add("PSRR at 1 kHz", "codes +31 and -31, the worse; ff, high passives, 1.95 V, -20 and 85 C", "dB",
        "psrr; extracted core and pair", over_corners(run, "psrr", "psrr_code31_db", CROSSINGS))
    add("Amplifier offset left after trim", "nominal part; ff, high passives, 1.95 V, -20 and 85 C", "mV",
        f"calibrate; {EXTRACTED}", over_corners(run, "calibrate", "offset_left_mv", CROSSINGS))
    add("PSRR, lowest from 10 Hz to 10 MHz", "code found and +-31, the worst", "dB", "psrr; extracted core and pair",
        row_over_corners(rows, "psrr_min"))
    add("Frequency of the lowest PSRR", "code found and +-31", "kHz", "psrr; extracted core and pair",
        tuple(value / 1e3 for value in over_corners(run, "psrr", "psrr_min_hz")))
    add("VREF excursion on a supply step", "100 mV up and down in 1 us, clock stopped at DONE", "mV",
        "supply_step; extracted core and pair", row_over_corners(rows, "supply_step"))
    add("Recovery from a supply step", "back within 0.1%", "us", "supply_step; extracted core and pair",
        over_corners(run, "supply_step", "step_recover_us"))
    add("Output resistance at VREF", "10 Hz, code found, filter in", "kOhm", "psrr; extracted core and pair",
        over_corners(run, "psrr", "vref_rout_10hz_kohm"))
    add("Output noise density", "10 kHz, code held", "uV/rtHz", ".noise in noise; extracted core and pair",
        row_over_corners(rows, "noise"))
    add("Output noise density", "10 Hz, code held", "uV/rtHz", "model", over_corners(run, "model", "vn_10_uv"))
    add("Output noise density", "10 kHz, code held", "uV/rtHz", "model", over_corners(run, "model", "vn_10k_uv"))
    add("Output noise density", "1 MHz, code held, loop roll-off left out", "uV/rtHz", "model",
        over_corners(run, "model", "vn_1m_uv"))
    add("Model against circuit", "VREF from -20 to 85 C, largest difference", "mV",
        "model against tc's sweep; extracted core and pair", row_over_corners(rows, "model_agreement"))
    add("Trim step at VREF", "one LSB at 27 C", "mV", "tc; extracted core and pair",
        over_corners(run, "tc", "trim_step_mv"))
    add("Trim step at the amplifier input", "one LSB at 27 C", "uV", "model's DAC-step block",
        over_corners(run, "model", "model_lsb_uv"))
    add("Phase margin", "reference loop, the worst of code found and +-31", "deg", "loop; extracted core and pair",
        row_over_corners(rows, "loop_phase_margin"))
    add("Gain margin", "reference loop, the worst of code found and +-31", "dB", "loop; extracted core and pair",
        row_over_corners(rows, "loop_gain_margin"))
    add("Supply current", "after calibration", "uA", f"calibrate; {EXTRACTED}",
        over_corners(run, "calibrate", "idd_ua"))
    add("Ramp start to VREF within 0.5%, DONE high", "10 us ramp", "us", f"calibrate; {EXTRACTED}",
        row_over_corners(rows, "settle"))
    add("Ramp start to VREF within 0.5%, DONE high", "10 us ramp, tt, 40 mismatch runs", "us",
        f"calibrate; {EXTRACTED}", row_range(rows, "settle_mismatch"))
    add("VREF peak on power-up", "10 us ramp", "mV", f"calibrate; {EXTRACTED}", row_over_corners(rows, "vref_peak"))
    add("VREF peak on power-up", "10 us ramp, tt, 40 mismatch runs", "mV", f"calibrate; {EXTRACTED}",
        row_range(rows, "vref_peak_mismatch"))
    add("Offset left after calibration", "at the amplifier input, tt, 40 mismatch runs", "mV",
        f"calibrate; {EXTRACTED}", row_range(rows, "offset_left_tt"))
    add("Offset left after calibration", "fast_hot, 40 mismatch runs", "mV",
        f"calibrate; {EXTRACTED}", row_range(rows, "offset_left_fast_hot"))
    add("Offset left after calibration", "1.4 V, slow, -20 C, 40 mismatch runs", "mV",
        f"lowv; {EXTRACTED}", row_range(rows, "offset_left_lowv"))
    add("Offset left after calibration", "the same parts at 1.8 V", "mV",
        f"lowv; {EXTRACTED}", row_range(rows, "offset_left_lowv_nominal"))
    add("Offset left after calibration", "100 ns supply ramp", "mV", f"fast_ramp; {EXTRACTED}",
        row_over_corners(rows, "fast_ramp_offset_left"))
    add("Largest trim step at the amplifier input", "between neighbouring codes", "mV",
        f"trim_step; {EXTRACTED}", row_over_corners(rows, "trim_step_max"))
    add("Largest trim step at the amplifier input", "slow_cold, 40 mismatch runs", "mV",
        f"trim_step; {EXTRACTED}", row_range(rows, "trim_step_max_mismatch"))
    add("Decision error of the calibration", "at the amplifier input", "mV", f"decision; {EXTRACTED}",
        row_over_corners(rows, "decision_error"))
    add("Offset seen in calibration against the closed loop", "at the amplifier input", "mV",
        f"decision; {EXTRACTED}", row_over_corners(rows, "calibration_offset"))
    add("VREF peak on power-up", "100 ns ramp", "mV", f"fast_ramp; {EXTRACTED}",
        row_over_corners(rows, "fast_ramp_peak"))
    add("VREF peak after a supply dropout", "3 us at 0 V, then a 10 us ramp", "mV", f"dropout; {EXTRACTED}",
        row_over_corners(rows, "dropout_peak"))
    add("Area, core", "drawn", "um2", "layout script", (None, area_um2(layout / "amavref_core.gds"), None))
    add("Area, input pair", "drawn", "um2", "layout script", (None, area_um2(layout / "amavref_pair.gds"), None))
    add("Area, sequencer", "placed and routed, sky130hd", "um2", "sar_flow",
        (None, area_um2(run / "spec/sar_flow/tt/flow/results/sky130hd/amavref_seq/base/6_final.gds"), None))
    return table


def number(value):
    if value is None:
        return ""
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def markdown(table, label):
    out = [
        f"Run: {label}.",
        "",
        "| Parameter | Conditions | Min | Typ | Max | Unit | Run and netlist |",
        "|---|---|---|---|---|---|---|",
    ]
    for line in table:
        out.append(f"| {line.parameter} | {line.conditions} | {number(line.low)} | {number(line.typical)} | "
                   f"{number(line.high)} | {line.unit} | {line.source} |")
    return "\n".join(out)


def replace_between_markers(text, table_text):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError("the datasheet must hold the table's two markers exactly once")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{table_text}\n{END}{tail}"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/amavref")
    parser.add_argument("--layout", type=Path, default=ROOT / "build/layout")
    parser.add_argument("--label", required=True, help="which run this is, for example the commit and date")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md")
    arguments = parser.parse_args(argv)
    try:
        table_text = markdown(lines(arguments.run, arguments.layout), arguments.label)
        arguments.datasheet.write_text(replace_between_markers(arguments.datasheet.read_text(), table_text))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
