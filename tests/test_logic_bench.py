"""Logic bench parsing tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Known answers

def test_clean_bench_has_no_failures():
    assert logic_bench.parse_icarus(case("logic_pass.log")) == 0


def test_swapped_bit_fails_reset_and_every_code():
    assert logic_bench.parse_icarus(case("logic_swap.log")) == 65


# Missing or garbled output

def test_output_cut_before_summary_fails():
    with pytest.raises(BenchError, match="0 summary lines"):
        logic_bench.parse_icarus(case("logic_cut.log"))


def test_empty_output_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_icarus("")


def test_unparsed_count_fails():
    with pytest.raises(BenchError, match="unparsed summary"):
        logic_bench.parse_icarus(case("logic_garbled.log"))


def test_summary_that_hides_printed_failures_fails():
    with pytest.raises(BenchError, match="65 FAIL lines"):
        logic_bench.parse_icarus(case("logic_uncounted.log"))


def test_bench_that_stopped_early_fails():
    text = case("logic_pass.log").replace("SUMMARY checks 66", "SUMMARY checks 40")
    with pytest.raises(BenchError, match="made 40 checks"):
        logic_bench.parse_icarus(text)


def test_two_summaries_fail():
    text = case("logic_pass.log")
    with pytest.raises(BenchError, match="2 summary lines"):
        logic_bench.parse_icarus(text + text)


# Tools and compilation

def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module code_decoder (input logic [5:0] CODE\nendmodule\n")
    with pytest.raises(BenchError, match="iverilog exited"):
        logic_bench.run(tmp_path / "work", [ROOT / "rtl" / "code_decoder_tb.sv", broken])


def test_missing_simulator_exits_nonzero(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_bench.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "missing tool" in result.stderr
    assert "failures =" not in result.stdout
