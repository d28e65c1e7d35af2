# ----------------------------------------------------------------------------
# test_logic_bench.py  final lines and failures of the logic bench
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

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


def test_reset_line_gives_unknowns_wrong_values_then_vectors():
    text = "UNKNOWN after release, state 0011101: gate_on x\nUNKNOWN 3 WRONG 5 VECTORS 288\n"
    assert run.reset_counts(text) == (3, 5, 288)


def test_wrong_values_after_reset_count_as_failures():
    figures, _ = run.reset_figures("UNKNOWN 0 WRONG 2 VECTORS 288\n")
    assert figures == {"unknown_outputs": 0, "failures": 2}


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
    "UNKNOWN 0 WRONG 0 VECTORS 288\n",
])
def test_bad_bench_output_fails(text):
    with pytest.raises(run.BenchError):
        run.bench_failures(text)


@pytest.mark.parametrize("text", [
    "",
    "UNKNOWN 0 VECTORS 288\n",
    "UNKNOWN 0 WRONG 0 VECTORS\n",
    "UNKNOWN 0 WRONG 0 VECTORS 6.4\n",
    "UNKNOWN 0 WRONG x VECTORS 288\n",
    "FAILURES 0 CHECKS 64\n",
])
def test_bad_reset_output_fails(text):
    with pytest.raises(run.BenchError):
        run.reset_counts(text)


def test_zero_checks_fail():
    with pytest.raises(run.BenchError):
        run.bench_failures("FAILURES 0 CHECKS 0\n")


def test_zero_vectors_fail():
    with pytest.raises(run.BenchError):
        run.reset_counts("UNKNOWN 0 WRONG 0 VECTORS 0\n")


def test_more_failures_than_checks_fail():
    with pytest.raises(run.BenchError):
        run.bench_failures("FAILURES 141 CHECKS 140\n")


def test_more_unknowns_than_outputs_fail():
    with pytest.raises(run.BenchError):
        run.reset_counts("UNKNOWN 193 WRONG 0 VECTORS 64\n")


def test_more_wrong_values_than_checked_fail():
    with pytest.raises(run.BenchError):
        run.reset_counts("UNKNOWN 0 WRONG 257 VECTORS 64\n")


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
    monkeypatch.setattr(run, "BENCHES", [run.Bench("broken_tb", [str(broken)], run.bench_figures)])
    assert run.main() != 0
    assert figures(capsys.readouterr().out) == {}


def test_simulation_without_summary_fails(tmp_path, monkeypatch, capsys):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module silent_tb;\n  initial $finish(0);\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "BENCHES", [run.Bench("silent_tb", [str(silent)], run.bench_figures)])
    assert run.main() != 0
    assert figures(capsys.readouterr().out) == {}


def test_simulation_error_fails(tmp_path, monkeypatch, capsys):
    fatal = tmp_path / "fatal_tb.sv"
    fatal.write_text('module fatal_tb;\n  initial begin\n    $display("FAILURES 0 CHECKS 1");\n'
                     '    $fatal(1, "stopped");\n  end\nendmodule\n')
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "BENCHES", [run.Bench("fatal_tb", [str(fatal)], run.bench_figures)])
    assert run.main() != 0
    assert figures(capsys.readouterr().out) == {}


def test_simulation_past_its_time_fails(tmp_path, monkeypatch, capsys):
    endless = tmp_path / "endless_tb.sv"
    endless.write_text("`timescale 1ns / 1ps\nmodule endless_tb;\n  logic tick = 0;\n"
                       "  always #1 tick = !tick;\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "TIMEOUT_S", 2)
    monkeypatch.setattr(run, "BENCHES", [run.Bench("endless_tb", [str(endless)], run.bench_figures)])
    assert run.main() != 0
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert "ran past 2 s" in captured.err


def test_wrong_reset_value_makes_failures_nonzero(tmp_path, monkeypatch, capsys):
    reset = tmp_path / "wrong_tb.sv"
    reset.write_text('module wrong_tb;\n  initial $display("UNKNOWN 0 WRONG 3 VECTORS 288");\nendmodule\n')
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "BENCHES", [run.Bench("wrong_tb", [str(reset)], run.reset_figures)])
    assert run.main() == 0
    assert figures(capsys.readouterr().out) == {"failures": 3, "unknown_outputs": 0}


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------

PATCH = os.path.join(run.ROOT, "tests", "faults", "osc_en_falling_edge.patch")


@pytest.fixture
def patched_copy(tmp_path):
    for folder in ("rtl", "verif"):
        shutil.copytree(os.path.join(run.ROOT, folder), tmp_path / folder)
    return tmp_path


def test_falling_edge_patch_applies_exactly(patched_copy):
    with open(PATCH) as handle:
        applied = subprocess.run(["patch", "-p1", "--dry-run"], stdin=handle, cwd=patched_copy,
                                 capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "offset" not in applied.stdout and "fuzz" not in applied.stdout


def test_falling_edge_patch_fails_the_bench(patched_copy, monkeypatch, capsys):
    with open(PATCH) as handle:
        subprocess.run(["patch", "-p1"], stdin=handle, cwd=patched_copy, check=True, capture_output=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(patched_copy / "out"))
    monkeypatch.setattr(run, "ROOT", str(patched_copy))
    assert run.main() == 0
    assert figures(capsys.readouterr().out)["failures"] > 0
