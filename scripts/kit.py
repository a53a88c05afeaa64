import os
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "typical"},
    "slow_cold": {"process": "ss", "vdd": 1.4, "temp": -20, "rescap": "high"},
    "fast_hot": {"process": "ff", "vdd": 1.95, "temp": 85, "rescap": "low"},
}


def combined_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not (path / "continuous" / "models_fet.spice").is_file():
        raise RuntimeError(f"no sky130 combined models under {path}")
    return path


def header(corner, mismatch=False):
    """Model lines for one corner, the same files that signoff loads."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner}")
    spec = CORNERS[corner]
    return corner_header(spec["process"], spec["rescap"], spec["temp"], spec["vdd"], mismatch)


def corner_header(process, rescap, temp, vdd, mismatch=False):
    """Model lines for any process (tt ss ff sf fs) and passives (low typical high)."""
    base = combined_dir()
    res_name = {"typical": "nom", "high": "high", "low": "low"}[rescap]
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{process}.spice",
        f".include {base}/continuous/parameters_res_{res_name}.spice",
        f".include {base}/continuous/parameters_cap_{res_name}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{part}.spice")
    lines += [
        f".include {base}/corners/{process}.spice",
        f".include {base}/corners/{process}/specialized_cells.spice",
        f".include {base}/rescap/res_{rescap}__cap_{rescap}.spice",
        f".include {base}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"
