import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import kit  # noqa: E402

PATCH = ROOT / "tests/faults/dac_msb_inverted.patch"
STEP = (
    "import held_code, model_blocks\n"
    "lsb, half = model_blocks.dac_step_bench(held_code.environment())\n"
    "print(f'{lsb} {half}')\n"
)

def dac_step(copy, folder):
    """The model's LSB and half LSB (uV) from the DAC-step block of one copy of the design, at tt."""
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(kit.header("tt"))
    netlist = folder / "netlist.spice"
    netlist.write_text("* no drawn cells: every block from cells/\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-c", STEP], cwd=copy / "benches", env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    lsb, half = (float(value) for value in result.stdout.split()[-2:])
    return lsb, half


def design_copy(path):
    for folder in ("cells", "benches", "model"):
        shutil.copytree(ROOT / folder, path / folder)
    return path


# The fault's row in signoff (vref_typical) shows that the chip fails. This shows that the model's
# fitted trim step moves with it.
def test_the_model_sees_the_inverted_dac_msb(tmp_path):
    clean = design_copy(tmp_path / "clean")
    faulty = design_copy(tmp_path / "faulty")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=faulty, check=True)

    lsb, half = dac_step(clean, tmp_path / "run_clean")
    lsb_fault, half_fault = dac_step(faulty, tmp_path / "run_faulty")

    # the design step is 0.10 mV at the amplifier input (benches/measure.py DESIGN_LSB_MV)
    assert 70.0 < lsb < 140.0
    assert 0.4 < half / lsb < 0.7
    assert lsb_fault < 0.2 * lsb
    assert half_fault > 5 * half
