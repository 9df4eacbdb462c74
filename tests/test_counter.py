# ------------------------------------------------------------------------------
# test_counter.py      Result parsing of the counter bench
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "counter.py"
SPEC = importlib.util.spec_from_file_location("counter_bench", SCRIPT)
counter = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(counter)

LOG = """count_3125     windows 1, strobes 1, codes 3125, mismatches 0
count_4096     windows 1, strobes 1, codes 0, mismatches 1
  mismatch at 12 ps: code 0 valid 1, model code 4095 valid 1
failures = 3
counter_tb.sv:304: $finish called at 566696164671 (1ps)
"""


def test_known_count():
    assert counter.result(LOG, "failures") == 3
    assert counter.result("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_missing_line_fails():
    with pytest.raises(counter.BenchError):
        counter.result(LOG.replace("failures = 3\n", ""), "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 3 4", "failures = 2.5"])
def test_garbled_line_fails(line):
    with pytest.raises(counter.BenchError):
        counter.result(LOG.replace("failures = 3", line), "failures")


def test_second_line_fails():
    with pytest.raises(counter.BenchError):
        counter.result(LOG + "failures = 0\n", "failures")


def test_lint_warning_fails():
    counter.lint_clean("- V e r i l a t i o n   R e p o r t: Verilator 5.046\n")
    with pytest.raises(counter.BenchError):
        counter.lint_clean("%Warning-WIDTHEXPAND: rtl/window_counter.sv:77:28: Operator ADD\n")
