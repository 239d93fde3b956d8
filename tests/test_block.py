# ---------------------------------------------------------------------------
# test_block.py      testbench of scstick_block on its RTL
# ---------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

ROOT   = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def simulate(root, folder):
    """The testbench on the block's RTL and the Verilog model of ddff_1;
    returns the exit status and what vvp printed."""
    folder.mkdir(parents=True, exist_ok=True)
    models = sorted(str(path) for path in (ROOT / "verilog").glob("*.v"))
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(folder / "tb.vvp"),
                               "-s", "tb_scstick_block", str(root / "block" / "tb_scstick_block.v"),
                               str(root / "block" / "scstick_block.v"), *models],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], capture_output=True, text=True)
    return run.returncode, run.stdout


def test_testbench_passes_on_the_rtl(tmp_path):
    status, output = simulate(ROOT, tmp_path)
    assert status == 0
    assert "PASS: 16 counts up and down" in output


def test_testbench_fails_on_a_stuck_up_count(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "block", copy / "block")
    patch = (FAULTS / "block_up_stuck.patch").read_text()
    applied = subprocess.run(["patch", "-p1"], input=patch, cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    status, output = simulate(copy, tmp_path / "run")
    assert status != 0
    assert "FAIL up" in output
    assert "PASS" not in output
