# ----------------------------------------------------------------------------
# run.py  runs the logic testbenches in Icarus
# ----------------------------------------------------------------------------
import collections
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/ruby_ctrl.sv"
OUTPUTS = 3
VALUES = 4
TIMEOUT_S = 120

Bench = collections.namedtuple("Bench", "name sources read")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Final lines
# ----------------------------------------------------------------------------

BENCH_LINE = re.compile(r"FAILURES (\d+) CHECKS (\d+)")
RESET_LINE = re.compile(r"UNKNOWN (\d+) WRONG (\d+) VECTORS (\d+)")


def final_line(text, pattern, what):
    """The counts of the summary, which must be the last line printed."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{what}: printed nothing")
    match = pattern.fullmatch(lines[-1])
    if not match:
        raise BenchError(f"{what}: last line is not its summary: {lines[-1]!r}")
    return tuple(int(group) for group in match.groups())


def bench_failures(text):
    failures, checks = final_line(text, BENCH_LINE, "testbench")
    if checks == 0:
        raise BenchError("testbench: no check was made")
    if failures > checks:
        raise BenchError(f"testbench: {failures} failures in {checks} checks")
    return failures, checks


def reset_counts(text):
    unknown, wrong, vectors = final_line(text, RESET_LINE, "reset test")
    if vectors == 0:
        raise BenchError("reset test: no vector was applied")
    if unknown > OUTPUTS * vectors:
        raise BenchError(f"reset test: {unknown} unknown outputs in {vectors} vectors")
    if wrong > VALUES * vectors:
        raise BenchError(f"reset test: {wrong} wrong values in {vectors} vectors")
    return unknown, wrong, vectors


# Figures of each testbench
# A wrong value after reset counts as a failure, beside the testbench's own.
def bench_figures(text):
    failures, checks = bench_failures(text)
    return {"failures": failures}, f"{failures} failures in {checks} checks"


def reset_figures(text):
    unknown, wrong, vectors = reset_counts(text)
    return ({"unknown_outputs": unknown, "failures": wrong},
            f"{unknown} unknown outputs and {wrong} wrong values in {vectors} vectors")


BENCHES = [
    Bench("ruby_ctrl_tb", ["verif/analog_model.sv", "verif/ruby_ctrl_tb.sv", RTL], bench_figures),
    Bench("ruby_ctrl_reset_tb", ["verif/ruby_ctrl_reset_tb.sv", RTL], reset_figures),
]

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(bench, folder, iverilog, vvp):
    image = os.path.join(folder, bench.name + ".vvp")
    log = os.path.join(folder, bench.name + ".log")

    try:
        compiled = subprocess.run([iverilog, "-g2012", "-o", image] + bench.sources,
                                  cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench.name}: iverilog ran past {TIMEOUT_S} s") from None
    with open(os.path.join(folder, bench.name + ".compile.log"), "w") as handle:
        handle.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{bench.name}: iverilog failed\n{compiled.stderr.strip()}")

    # A hung bench never ends by itself, since the ramp's free-running step
    # keeps Icarus busy, so it is stopped and fails.
    started = time.monotonic()
    try:
        run = subprocess.run([vvp, "-n", image], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        with open(log, "w") as handle:
            handle.write(f"stopped after {TIMEOUT_S} s\n")
        raise BenchError(f"{bench.name}: vvp ran past {TIMEOUT_S} s") from None
    seconds = time.monotonic() - started
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench.name}: vvp exited with {run.returncode}, see {log}")

    figures, summary = bench.read(run.stdout)
    for line in run.stdout.strip().splitlines()[:-1]:
        print(line, file=sys.stderr)
    print(f"{bench.name}: {summary} in {seconds:.2f} s", file=sys.stderr)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    try:
        iverilog = tool("iverilog")
        vvp = tool("vvp")
        os.makedirs(folder, exist_ok=True)
        figures = collections.Counter()
        for bench in BENCHES:
            figures.update(simulate(bench, folder, iverilog, vvp))
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
