import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sar_bench  # noqa: E402
from sar_bench import BenchError, Plan  # noqa: E402

SMALL = Plan(150.0, 75.0, steps_per_lsb=1, sweep_lsb=1, reset_edges=1)
NEEDS_ICARUS = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


def output(failed=None, unknown=0, end=True):
    """Bench output for SMALL, with failed checks by case index."""
    failed = failed or {}
    lines = [f"plan cases={SMALL.cases} checks={SMALL.checks} lsb_uv=150.000 half_lsb_uv=75.000"]
    lines += [f"unknown time_ns={1000.001 + index:.3f} rst_n=1 cal=x strobe=0 sign=0 mag=00000 done=0 filter=0"
              for index in range(unknown)]
    for index in range(SMALL.cases):
        names = failed.get(index, [])
        lines += [f"fail {index} {name} found +3, expected +4" for name in names]
        lines.append(f"case {index} sweep offset_uv=-75.000 code=-0 expected=-0 checks=11 failed={len(names)}")
    total = sum(len(names) for names in failed.values())
    if end:
        lines.append(f"end cases={SMALL.cases} checks={SMALL.checks} failed={total} unknown={unknown}")
    lines.append("rtl/tb/amavref_seq_tb.sv:476: $finish called at 65885750000 (1ps)")
    return "\n".join(lines) + "\n"


# PLAN
def test_plan_counts_cases_and_checks():
    assert SMALL.cases == 2 + 4 + 8
    assert SMALL.checks == 154
    assert Plan(150.0, 75.0).cases == 576 + 4 + 704
    assert "+half_lsb_uv=75.000000" in SMALL.plusargs()


# PARSING
def test_parse_counts_failed_checks_and_unknown_outputs():
    figures = sar_bench.parse(output({3: ["code", "trials"], 9: ["wait"]}, unknown=2), SMALL)
    assert figures == {"failures": 3, "unknown_outputs": 2, "checks": 154}
    assert sar_bench.parse(output(), SMALL) == {"failures": 0, "unknown_outputs": 0, "checks": 154}


def test_parse_fails_without_the_end_line():
    with pytest.raises(BenchError, match="without its end line"):
        sar_bench.parse(output(end=False), SMALL)


def test_parse_fails_on_a_missing_case():
    lines = [line for line in output().splitlines() if not line.startswith("case 13 ")]
    with pytest.raises(BenchError):
        sar_bench.parse("\n".join(lines), SMALL)
    lines = [line for line in output().splitlines() if not line.startswith("case 5 ")]
    with pytest.raises(BenchError, match="case 6 arrived"):
        sar_bench.parse("\n".join(lines), SMALL)


def test_parse_fails_on_garbled_lines():
    with pytest.raises(BenchError, match="garbled"):
        sar_bench.parse(output().replace("case 4 sweep offset_uv=-75.000", "case 4 sweep offset_uv=-7S.000"), SMALL)
    with pytest.raises(BenchError, match="garbled"):
        sar_bench.parse(output().replace(f"end cases={SMALL.cases}", "end cases="), SMALL)


def test_parse_fails_when_counts_disagree():
    text = output({2: ["code"]})
    with pytest.raises(BenchError, match="lists 1"):
        sar_bench.parse(text.replace("checks=11 failed=1", "checks=11 failed=0"), SMALL)
    with pytest.raises(BenchError, match="counted"):
        sar_bench.parse(text.replace("failed=1 unknown=0", "failed=0 unknown=0"), SMALL)
    with pytest.raises(BenchError, match="not of 11"):
        sar_bench.parse(output().replace("case 7 sweep offset_uv=-75.000 code=-0 expected=-0 checks=11",
                                         "case 7 sweep offset_uv=-75.000 code=-0 expected=-0 checks=10"), SMALL)


def test_parse_fails_on_another_plan_and_on_a_fatal_stop():
    with pytest.raises(BenchError, match="plans"):
        sar_bench.parse(output(), Plan(150.0, 75.0))
    with pytest.raises(BenchError, match="half LSB of 85.000"):
        sar_bench.parse(output().replace("half_lsb_uv=75.000", "half_lsb_uv=85.000"), SMALL)
    with pytest.raises(BenchError, match="stopped"):
        sar_bench.parse("FATAL: rtl/tb/amavref_seq_tb.sv:400: error: the plan is missing\n", SMALL)


# TOOLS
def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog is not on PATH"):
        sar_bench.simulate(SMALL, tmp_path / "run")


def fake_tools(folder, vvp_exit, vvp_output=""):
    folder.mkdir()
    iverilog = folder / "iverilog"
    iverilog.write_text('#!/bin/sh\nwhile [ "$1" != "-o" ]; do shift; done\n: > "$2"\n')
    vvp = folder / "vvp"
    vvp.write_text(f"#!/bin/sh\nprintf '{vvp_output}'\nexit {vvp_exit}\n")
    for path in (iverilog, vvp):
        path.chmod(0o755)


def test_failing_simulator_fails(tmp_path, monkeypatch):
    fake_tools(tmp_path / "bin", 1)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(BenchError, match="vvp exited with 1"):
        sar_bench.simulate(SMALL, tmp_path / "run")


def test_silent_simulator_fails(tmp_path, monkeypatch):
    fake_tools(tmp_path / "bin", 0, "plan cases=14 checks=154 lsb_uv=150.000 half_lsb_uv=75.000\\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    text = sar_bench.simulate(SMALL, tmp_path / "run")
    with pytest.raises(BenchError, match="after 0 of 14 cases"):
        sar_bench.parse(text, SMALL)


# ICARUS
@NEEDS_ICARUS
def test_bench_passes_the_sequencer(tmp_path):
    figures = sar_bench.parse(sar_bench.simulate(SMALL, tmp_path), SMALL)
    assert figures == {"failures": 0, "unknown_outputs": 0, "checks": 154}


@NEEDS_ICARUS
def test_bench_catches_a_late_comparator(tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/amavref_seq.sv", copy / "rtl")
    patch = (ROOT / "tests/faults/cmp_registered_late.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=copy, check=True)
    monkeypatch.setattr(sar_bench, "DESIGN", copy / "rtl/amavref_seq.sv")
    figures = sar_bench.parse(sar_bench.simulate(SMALL, tmp_path / "run"), SMALL)
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


@NEEDS_ICARUS
def test_bench_catches_an_early_filter(tmp_path, monkeypatch):
    copy = tmp_path / "amavref_seq.sv"
    text = (ROOT / "rtl/amavref_seq.sv").read_text()
    assert "localparam int FILTER_CYCLES = 16;" in text
    copy.write_text(text.replace("localparam int FILTER_CYCLES = 16;", "localparam int FILTER_CYCLES = 8;"))
    monkeypatch.setattr(sar_bench, "DESIGN", copy)
    output = sar_bench.simulate(SMALL, tmp_path / "run")
    assert sar_bench.parse(output, SMALL)["failures"] == SMALL.cases
    assert all(line.split()[2] == "filter" for line in output.splitlines() if line.startswith("fail "))
