#!/usr/bin/env python3
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "scripts/crossings.toml"
CORNERS = ("fast_hot_lowv", "slow_passives_low")
BENCHES = {
    "startup": ("started", "started_code_plus31", "started_code_minus31", "vref_mv"),
    "untrimmed": ("vref_mv",),
    "dac_settle": ("trim_settle_lsb",),
    "calibrate": ("vref_mv", "done", "code", "residual_mv", "settle_us", "pg_kick_mv", "pg_hold_mv"),
}
PARALLEL = 2


def run(bench, corner):
    folder = Path("build/crossings") / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path("build/crossings") / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    match = re.search(rf"^{bench} {corner}: (.*)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        return bench, corner, None
    figures = dict(pair.split("=", 1) for pair in match.group(1).split(", "))
    return bench, corner, figures


def main():
    Path("build/crossings").mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    failed = 0
    print("| Bench | Figure | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for bench, names in BENCHES.items():
        for name in names:
            cells = []
            for corner in CORNERS:
                figures = next(found for b, c, found in results if b == bench and c == corner)
                if figures is None or name not in figures:
                    cells.append("failed to run")
                    failed += 1
                else:
                    cells.append(figures[name].strip())
            print(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
