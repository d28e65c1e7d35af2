# ----------------------------------------------------------------------------
# test_logic_bench.py  final lines and failures of the logic bench
# ----------------------------------------------------------------------------
import re

import pytest

from verif import run

BENCH_LOG = """FAIL 268073.3 ns  CE cut: OSC_EN 0, expected 1
FAIL 274862.9 ns  CE cut: CE returned with HEAVY high: 0 cycles of 4
FAILURES 2 CHECKS 140
"""

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------


def test_bench_line_gives_failures_then_checks():
    assert run.bench_failures(BENCH_LOG) == (2, 140)


def test_reset_line_gives_unknowns_then_vectors():
    assert run.reset_unknowns("UNKNOWN after release, state 01110: gate_on x\nUNKNOWN 3 VECTORS 64\n") == (3, 64)


def test_trailing_blank_lines_are_ignored():
    assert run.bench_failures("FAILURES 0 CHECKS 2478\n\n  \n") == (0, 2478)


# ----------------------------------------------------------------------------
# Missing and garbled lines
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("text", [
    "",
    "FAIL 10.0 ns  start: HOLD 0 with CE 0 and BIAS_OK 0\n",
    "FAILURES two CHECKS 140\n",
    "FAILURES 0 CHECKS\n",
    "FAILURES -1 CHECKS 140\n",
    "FAILURES 0 CHECKS 140 extra\n",
    "FAILURES 0 CHECKS 140\nFAIL 10.0 ns  start: late line\n",
    "UNKNOWN 0 VECTORS 64\n",
])
def test_bad_bench_output_fails(text):
    with pytest.raises(run.BenchError):
        run.bench_failures(text)


@pytest.mark.parametrize("text", [
    "",
    "UNKNOWN 0 VECTORS\n",
    "UNKNOWN 0 VECTORS 6.4\n",
    "FAILURES 0 CHECKS 64\n",
])
def test_bad_reset_output_fails(text):
    with pytest.raises(run.BenchError):
        run.reset_unknowns(text)


def test_zero_checks_fail():
    with pytest.raises(run.BenchError):
        run.bench_failures("FAILURES 0 CHECKS 0\n")


def test_zero_vectors_fail():
    with pytest.raises(run.BenchError):
        run.reset_unknowns("UNKNOWN 0 VECTORS 0\n")


def test_more_failures_than_checks_fail():
    with pytest.raises(run.BenchError):
        run.bench_failures("FAILURES 141 CHECKS 140\n")


def test_more_unknowns_than_outputs_fail():
    with pytest.raises(run.BenchError):
        run.reset_unknowns("UNKNOWN 193 VECTORS 64\n")


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------


def figures(text):
    return {name: int(number) for name, number in re.findall(r"^(\w+) = (-?\d+)$", text, re.MULTILINE)}


def test_runner_prints_both_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run.main() == 0
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"failures", "unknown_outputs"}
    assert all(number >= 0 for number in printed.values())
    assert (tmp_path / "ruby_ctrl_tb.log").exists()
    assert (tmp_path / "ruby_ctrl_reset_tb.log").exists()


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run.main() != 0
    assert figures(capsys.readouterr().out) == {}


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n  initial begin\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "BENCHES", [run.Bench("broken_tb", [str(broken)], "failures", run.bench_failures)])
    assert run.main() != 0
    assert figures(capsys.readouterr().out) == {}


def test_simulation_without_summary_fails(tmp_path, monkeypatch, capsys):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module silent_tb;\n  initial $finish(0);\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "BENCHES", [run.Bench("silent_tb", [str(silent)], "failures", run.bench_failures)])
    assert run.main() != 0
    assert figures(capsys.readouterr().out) == {}


def test_simulation_error_fails(tmp_path, monkeypatch, capsys):
    fatal = tmp_path / "fatal_tb.sv"
    fatal.write_text('module fatal_tb;\n  initial begin\n    $display("FAILURES 0 CHECKS 1");\n'
                     '    $fatal(1, "stopped");\n  end\nendmodule\n')
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "BENCHES", [run.Bench("fatal_tb", [str(fatal)], "failures", run.bench_failures)])
    assert run.main() != 0
    assert figures(capsys.readouterr().out) == {}
