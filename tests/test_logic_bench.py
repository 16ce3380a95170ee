"""Logic bench tests"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "logic.py"

specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)


def run(folder, case, *options):
    print(f"running the logic bench on {case}", flush=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *options, str(CASES / case)],
        capture_output=True, text=True, env=environment,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    return result, figures


# Known counts through iverilog and vvp

def test_counts_are_read(tmp_path):
    result, figures = run(tmp_path, "logic_counts.sv")
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 3, "unknown_outputs": 7}
    assert (tmp_path / "logic.log").is_file()


def test_counts_in_the_other_order_are_read(tmp_path):
    result, figures = run(tmp_path, "logic_counts_reversed.sv")
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 2, "unknown_outputs": 9}


# Runs that must fail

@pytest.mark.parametrize("case, reason", [
    ("logic_summary_missing.sv", "no unknown_outputs line"),
    ("logic_summary_garbled.sv", "garbled summary line"),
    ("logic_syntax_error.sv", "iverilog failed"),
    ("logic_fatal.sv", "vvp failed"),
])
def test_broken_run_fails(tmp_path, case, reason):
    result, figures = run(tmp_path, case)
    assert result.returncode != 0
    assert figures == {}
    assert reason in result.stderr


def test_hanging_run_fails_at_its_cycle_limit(tmp_path):
    result, figures = run(tmp_path, "logic_hang.sv")
    assert result.returncode != 0
    assert figures == {}
    assert "stopped at its cycle limit" in result.stderr
    assert "within 50 clock cycles" in result.stderr
    assert "HANG at 49500 ns" in (tmp_path / "logic.log").read_text()


# Summary lines

def test_hang_line_fails_beside_a_summary():
    text = "failures = 0\nunknown_outputs = 0\nHANG at 4000500 ns: the testbench did not finish\n"
    with pytest.raises(logic_bench.BenchError, match="cycle limit"):
        logic_bench.read_summary(text)


def test_summary_is_read_exactly():
    text = "searching\nFAIL at 5 ns: code 00001\nunknown_outputs = 4\nfailures = 12\n"
    assert logic_bench.read_summary(text) == {"failures": 12, "unknown_outputs": 4}


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = -1\n",
    "failures = 1.5\nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = 0 of 7\n",
    "failures=0\nunknown_outputs = 0\n",
    "failures = 0\nfailures = 2\nunknown_outputs = 0\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_summary(text)
