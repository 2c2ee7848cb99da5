import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def run_module(*argv):
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run(
        [sys.executable, "-m", "witness_pulse", *map(str, argv)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def test_module_prints_only_figures():
    result = run_module("tester", CASES / "tester_nominal.txt", CASES / "tester_constants_nominal.txt")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = ["gain_est_db", "gain_est_raw_db", "gain_ac_db", "error_db", "signed_error_db", "det_out_step_mv"]
    assert [line.split(" = ")[0] for line in lines] == names
    for line in lines:
        assert re.fullmatch(r"\w+ = -?\d+(\.\d+)?(e[+-]\d+)?", line), line


def test_module_failure_goes_to_stderr():
    result = run_module("fp", CASES / "noise_garbled.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 2" in result.stderr


def test_unknown_command_fails():
    result = run_module("nokit", CASES / "tester_nominal.txt")
    assert result.returncode != 0
    assert result.stdout == ""
