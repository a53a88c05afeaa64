#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import held_code  # noqa: E402
import measure  # noqa: E402
import supply_step as step_bench  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
# A sweep keeps the rest of its corner
AT_SUPPLY = {"tt": "tt, 1.8 V", "slow_cold": "ss, high R, 1.4 V", "fast_hot": "ff, low R, 1.95 V"}
AT_TEMPERATURE = {"tt": "tt, 27 C", "slow_cold": "ss, high R, -20 C", "fast_hot": "ff, low R, 85 C"}
SIZE = (6.4, 3.6)


class PlotError(RuntimeError):
    pass


def folder(run, bench, corner):
    path = run / "spec" / bench / corner
    if not path.is_dir():
        raise PlotError(f"{path} is missing")
    return path


def numbered(path, prefix):
    """Files named PREFIX_VALUE, sorted by value."""
    found = []
    for item in path.glob(f"{prefix}_*"):
        try:
            found.append((float(item.name[len(prefix) + 1:]), item))
        except ValueError:
            continue
    if not found:
        raise PlotError(f"{path} holds no {prefix}_* files")
    return sorted(found)


def save(figure, out, name):
    figure.tight_layout()
    path = out / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# CURVES
def vref_sweep(run, out, bench, prefix, labels, xlabel, title, name):
    """VREF at the code found over the operating points a held-code bench wrote as PREFIX_VALUE."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = numbered(folder(run, bench, corner), prefix)
        swept = [value for value, _ in points]
        vref = [1e3 * float(held_code.read_columns(path)["v(vref_found)"][0]) for _, path in points]
        axes.plot(swept, vref, "o-", color=COLOURS[corner], label=labels[corner], markersize=3)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("VREF (mV)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, out, name)


def vref_temperature(run, out):
    vref_sweep(run, out, "tc", "sweep", AT_SUPPLY, "temperature (C)",
               "VREF with the code found at 27 C held (extracted core and pair)", "vref_temperature.png")


def vref_supply(run, out):
    vref_sweep(run, out, "psrr", "line", AT_TEMPERATURE, "VDD (V)",
               "VREF against supply, code found held (extracted core and pair)", "vref_supply.png")


def psrr(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        columns = held_code.read_columns(folder(run, "psrr", corner) / "rejection.txt")
        frequency = np.real(columns["frequency"])
        axes.semilogx(frequency, -20 * np.log10(np.abs(columns["v(vref_found)"])), color=COLOURS[corner],
                      label=f"{corner}, code found")
        axes.semilogx(frequency, -20 * np.log10(np.abs(columns["v(vref_plus31)"])), color=COLOURS[corner],
                      linestyle="--", linewidth=0.8, label=f"{corner}, code +31")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at the VREF pin, 2 pF load, filter in (extracted core and pair)", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    save(figure, out, "psrr.png")


def noise(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        columns = held_code.read_columns(folder(run, "noise", corner) / "spectrum.txt")
        axes.loglog(np.real(columns["frequency"]), 1e9 * np.real(columns["onoise_spectrum"]), "o",
                    color=COLOURS[corner], markersize=4, label=f"{corner}, .noise")
        modelled = held_code.read_columns(folder(run, "model", corner) / "model_noise.txt")
        axes.loglog(modelled["frequency"], 1e9 * modelled["vref_noise"], color=COLOURS[corner], linewidth=1,
                    label=f"{corner}, model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at VREF (nV/rtHz)")
    axes.set_title("Output noise, code held (extracted core and pair; model above 0.2 MHz is a bound)",
                   fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    save(figure, out, "noise.png")


def model_agreement(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        columns = held_code.read_columns(folder(run, "model", corner) / "model_vref.txt")
        axes.plot(columns["temperature"], 1e3 * (columns["model"] - columns["circuit"]), "o-",
                  color=COLOURS[corner], markersize=3, label=AT_SUPPLY[corner])
    axes.axhline(0.5, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(-0.5, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("model - circuit (mV)")
    axes.set_title("Model against the extracted core and pair, code found held")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out, "model_agreement.png")


def supply_step(run, out):
    """VREF's move from its level before each step of the supply_step bench, up and down."""
    figure, (rise, fall) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in CORNERS:
        columns = held_code.read_columns(folder(run, "supply_step", corner) / "step.txt")
        time = np.real(columns["time"])
        vref = np.real(columns["v(vref)"])
        for axes, start in ((rise, step_bench.RISE_AT_S), (fall, step_bench.FALL_AT_S)):
            window = (time >= start - 5e-6) & (time <= start + 20e-6)
            before = vref[(time >= start - 2e-6) & (time < start)]
            if before.size == 0 or not np.any(window):
                raise PlotError(f"the supply_step run at {corner} holds no points around {start:g} s")
            axes.plot(1e6 * (time[window] - start), 1e3 * (vref[window] - before.mean()), color=COLOURS[corner],
                      label=AT_SUPPLY[corner])
    rise.set_title("VDD up by 100 mV in 1 us", fontsize=9)
    fall.set_title("VDD down by 100 mV in 1 us", fontsize=9)
    for axes in (rise, fall):
        axes.set_xlabel("time from the step (us)")
        axes.grid(alpha=0.3)
    rise.set_ylabel("VREF change (mV)")
    rise.legend(fontsize=7)
    figure.suptitle("Supply step after calibration, clock stopped at DONE (extracted core and pair)", fontsize=9)
    save(figure, out, "supply_step.png")


def calibration(run, out):
    columns = measure.load(folder(run, "calibrate", "tt") / "calibrate.txt")
    time = 1e6 * columns["time"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(time, columns["vdd"], color="tab:gray", label="VDD")
    upper.plot(time, columns["cal"], color="tab:orange", label="CAL")
    upper.plot(time, columns["done"], color="tab:purple", label="DONE")
    upper.plot(time, columns["filter"], color="tab:green", label="FILTER")
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="right")
    upper.grid(alpha=0.3)
    lower.plot(time, 1e3 * columns["vcore"], color="tab:gray", linewidth=0.8, label="core output")
    lower.plot(time, 1e3 * columns["vref"], color="tab:blue", label="VREF pin")
    lower.legend(fontsize=7, loc="lower right")
    lower.set_ylim(560, 640)
    lower.set_ylabel("VREF (mV)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    upper.set_title("Power-up and calibration at tt, 10 us ramp (schematic blocks, extracted core and pair)",
                    fontsize=9)
    save(figure, out, "calibration.png")


# SPREAD
def sample_values(run, bench, log_name, figure_name, corner="tt"):
    values = []
    for path in sorted((run / "spec" / bench).glob(f"{corner}_sample_*")):
        log = path / log_name
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        found = re.findall(rf"^{figure_name}\s*=\s*([-0-9.eE+]+)", log.read_text(), re.MULTILINE)
        if not found:
            raise PlotError(f"{log} prints no {figure_name}")
        values.append(float(found[-1]))
    if not values:
        raise PlotError(f"{run / 'spec' / bench} holds no mismatch samples at {corner}")
    return np.array(values)


# The four sets of 40 parts whose offset left after trim the offset-left rows hold
OFFSET_SETS = (
    ("calibrate", "tt", "residual_mv", "tt, 1.8 V, 27 C"),
    ("calibrate", "fast_hot", "residual_mv", "ff, 1.95 V, 85 C"),
    ("lowv", "slow_cold", "residual_low_mv", "ss, 1.4 V, -20 C"),
    ("lowv", "slow_cold", "residual_nominal_mv", "ss, 1.8 V, -20 C"),
)
OFFSET_LIMIT_MV = 0.12


def offset_left(run, out):
    """The amplifier offset left after trim of every mismatch part in the four sets, against the 0.12 mV of
    the offset-left rows and the 0.15 mV that counts as calibrated."""
    figure, axes = plt.subplots(figsize=SIZE)
    for row, (bench, corner, name, _) in enumerate(OFFSET_SETS):
        values = 1e3 * sample_values(run, bench, "post.log", name, corner)
        jitter = np.linspace(-0.25, 0.25, values.size)
        axes.plot(values, row + jitter, "o", markersize=3)
    for limit, style in ((OFFSET_LIMIT_MV, "--"), (measure.CALIBRATED_MV, ":")):
        for sign in (-1, 1):
            axes.axvline(sign * 1e3 * limit, color="tab:gray", linestyle=style, linewidth=0.8)
    axes.set_yticks(range(len(OFFSET_SETS)))
    axes.set_yticklabels([label for *_, label in OFFSET_SETS], fontsize=8)
    axes.set_xlabel("offset left at the amplifier input (uV)")
    axes.set_xlim(-160, 160)
    axes.set_title("Offset left after the power-up trim, 40 mismatch parts a set\n"
                   "(dashed: 120 uV of the offset-left rows, dotted: 150 uV, calibrated)", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, out, "offset_left.png")


def spread(run, out):
    trimmed = sample_values(run, "calibrate", "post.log", "vref_mv")
    untrimmed = sample_values(run, "untrimmed", "run.log", "vref_mv")
    figure, axes = plt.subplots(figsize=SIZE)
    bins = np.arange(570, 631, 1.0)
    axes.hist(untrimmed, bins=bins, color="tab:gray", alpha=0.7, label=f"reset held, code 0 ({len(untrimmed)} runs)")
    axes.hist(trimmed, bins=bins, color="tab:blue", alpha=0.8, label=f"after calibration ({len(trimmed)} runs)")
    axes.set_xlabel("VREF (mV)")
    axes.set_ylabel("runs")
    axes.set_title("VREF over mismatch at tt, 1.8 V, 27 C")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out, "spread.png")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/amavref",
                        help="signoff's run folder of signoff/amavref.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        vref_temperature(arguments.run, arguments.out)
        vref_supply(arguments.run, arguments.out)
        psrr(arguments.run, arguments.out)
        noise(arguments.run, arguments.out)
        model_agreement(arguments.run, arguments.out)
        calibration(arguments.run, arguments.out)
        supply_step(arguments.run, arguments.out)
        spread(arguments.run, arguments.out)
        offset_left(arguments.run, arguments.out)
    except (PlotError, held_code.BenchError, measure.MeasureError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
