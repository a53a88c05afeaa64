#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "rtl/tb/amavref_seq_tb.sv"
DESIGN = ROOT / "rtl/amavref_seq.sv"

# BENCH PLAN
# The bench fixes the stuck-comparator cases and the reset phases, so they are repeated here.
STUCK_CASES = 4
RESET_PHASES = 8
CHECKS_PER_CASE = 11


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Plan:
    lsb_uv: float
    half_lsb_uv: float
    steps_per_lsb: int = 8
    sweep_lsb: int = 36
    reset_edges: int = 88

    @property
    def cases(self):
        return 2 * self.sweep_lsb * self.steps_per_lsb + STUCK_CASES + self.reset_edges * RESET_PHASES

    @property
    def checks(self):
        return self.cases * CHECKS_PER_CASE

    def plusargs(self):
        return [
            f"+lsb_uv={self.lsb_uv:.6f}",
            f"+half_lsb_uv={self.half_lsb_uv:.6f}",
            f"+steps_per_lsb={self.steps_per_lsb}",
            f"+sweep_lsb={self.sweep_lsb}",
            f"+reset_edges={self.reset_edges}",
        ]


def trim_step_uv():
    """LSB and half LSB of the trim at the amplifier input, in uV, from the model's DAC-step block at tt."""
    sys.path.insert(0, str(ROOT / "benches"))
    import held_code
    import model_blocks

    try:
        return model_blocks.dac_step_bench(held_code.environment())
    except (held_code.BenchError, model_blocks.model.ModelError) as error:
        raise BenchError(f"the DAC-step block gave no LSB: {error}") from None


# OUTPUT
CODE = r"[+-]\d+|[01xz]{6}"
LINES = {
    "plan": re.compile(r"plan cases=(\d+) checks=(\d+) lsb_uv=(\d+\.\d+) half_lsb_uv=(\d+\.\d+)"),
    "case": re.compile(
        rf"case (\d+) (sweep|stuck|reset) offset_uv=(-?\d+\.\d+) code=({CODE}) expected=({CODE})"
        r" checks=(\d+) failed=(\d+)"),
    "fail": re.compile(r"fail (\d+) (\w+) \S.*"),
    "unknown": re.compile(r"unknown time_ns=\d+\.\d+ rst_n=\S cal=\S strobe=\S sign=\S mag=\S{5} done=\S filter=\S"),
    "end": re.compile(r"end cases=(\d+) checks=(\d+) failed=(\d+) unknown=(\d+)"),
}


def parse(text, plan):
    """Figures from the bench's output; fails unless every case and check the plan holds is there."""
    planned = False
    cases = []
    fails = {}
    end = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(maxsplit=1)
        if not words:
            continue
        keyword = words[0].lower().rstrip(":")
        if keyword in ("error", "fatal"):
            raise BenchError(f"the bench stopped: {line.strip()}")
        if keyword not in LINES:
            continue
        match = LINES[keyword].fullmatch(line.strip())
        if match is None:
            raise BenchError(f"line {number} is garbled: {line.strip()!r}")
        if end is not None:
            raise BenchError(f"line {number} follows the end line")
        if keyword == "case":
            index, checks, failed = int(match.group(1)), int(match.group(6)), int(match.group(7))
            if index != len(cases):
                raise BenchError(f"case {index} arrived where case {len(cases)} was due")
            if checks != CHECKS_PER_CASE or failed > checks:
                raise BenchError(f"case {index} reports {failed} of {checks} checks failed, not of {CHECKS_PER_CASE}")
            if fails.get(index, 0) != failed:
                raise BenchError(f"case {index} reports {failed} failed checks but lists {fails.get(index, 0)}")
            cases.append((checks, failed))
        elif keyword == "fail":
            index = int(match.group(1))
            if index != len(cases):
                raise BenchError(f"line {number} lists a failure of case {index} outside its case")
            fails[index] = fails.get(index, 0) + 1
        elif keyword == "plan":
            if planned or cases or int(match.group(1)) != plan.cases or int(match.group(2)) != plan.checks:
                raise BenchError(f"line {number} plans {match.group(1)} cases, where one plan of {plan.cases} was due")
            if abs(float(match.group(3)) - plan.lsb_uv) > 1e-3 or abs(float(match.group(4)) - plan.half_lsb_uv) > 1e-3:
                raise BenchError(f"the bench took an LSB of {match.group(3)} uV and a half LSB of {match.group(4)} uV")
            planned = True
        elif keyword == "end":
            end = [int(group) for group in match.groups()]

    if not planned:
        raise BenchError("the bench printed no plan")
    if end is None:
        raise BenchError(f"the bench ended after {len(cases)} of {plan.cases} cases, without its end line")
    if len(cases) != plan.cases or end[0] != plan.cases:
        raise BenchError(f"the bench ran {len(cases)} cases and counted {end[0]}, not {plan.cases}")
    checks = sum(case[0] for case in cases)
    failed = sum(case[1] for case in cases)
    if checks != plan.checks or end[1] != checks or end[2] != failed:
        raise BenchError(
            f"the bench counted {end[1]} checks with {end[2]} failed, its cases {checks} with {failed},"
            f" and the plan {plan.checks} checks")
    return {"failures": failed, "unknown_outputs": end[3], "checks": checks}


# RUN
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(plan, folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "amavref_seq_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), str(DESIGN)],
        capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed; see {folder / 'iverilog.log'}")

    result = subprocess.run([tool("vvp"), "-n", str(image), *plan.plusargs()], capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}; see {folder / 'vvp.log'}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/sar_bench"))
    try:
        lsb_uv, half_lsb_uv = trim_step_uv()
        plan = Plan(lsb_uv, half_lsb_uv)
        output = simulate(plan, folder)
        figures = parse(output, plan)
    except (BenchError, OSError) as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith(("fail ", "unknown ")):
            print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"lsb_uv = {lsb_uv:g}")
    print(f"half_lsb_uv = {half_lsb_uv:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
