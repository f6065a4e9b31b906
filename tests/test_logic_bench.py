import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import logic_bench  # noqa: E402
import run_model  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "dout_middle_bits.patch"


def bench_figures(tmp_path, tree=ROOT):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is missing")
    command = [sys.executable, str(ROOT / "model" / "logic_bench.py"), "--tree", str(tree), "--out", str(tmp_path / "out")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return logic_bench.read_figures(result.stdout)


def test_controller_passes(tmp_path):
    assert bench_figures(tmp_path) == {"failures": 0, "reset_unknowns": 0}


def test_middle_bits_fault_fails(tmp_path):
    tree = tmp_path / "tree"
    for folder in ["rtl", "model"]:
        shutil.copytree(ROOT / folder, tree / folder)
    subprocess.run(["git", "apply", str(PATCH)], cwd=tree, check=True)
    assert "{code_1, code_2, sar}" in (tree / "rtl" / "tracyc_ctrl.sv").read_text()
    assert bench_figures(tmp_path, tree)["failures"] > 0


def test_missing_figure_fails():
    with pytest.raises(run_model.BenchError):
        logic_bench.read_figures("info: 20 resets\nfailures = 0\n")


def test_stray_line_fails():
    with pytest.raises(run_model.BenchError):
        logic_bench.read_figures("failures = 0\nreset_unknowns = 0\nVCD warning: no dump\n")
