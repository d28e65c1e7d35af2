# ----------------------------------------------------------------------------
# blocks.py  block simulations that set the model's parameters
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from measure import waveform

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK_FOLDER = os.path.join(ROOT, "model", "decks")
DECKS = ["small_signal", "comparators", "controller", "power", "floor"]

SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
    f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
]

# Frequency grid of the two tables, 10 points a decade
TABLE_START_HZ = 1.0
TABLE_STOP_HZ  = 100e6
TABLE_POINTS   = 81

# Settled cycles of the running oscillator
SKIPPED_CYCLES  = 3
MEASURED_CYCLES = 3

ERROR_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"^\s*fatal\b", re.IGNORECASE),
    re.compile(r"^\s*meas\b.*\bfailed", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BlockError(Exception):
    pass


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

def environment(environ=None):
    """The corner as signoff sets it; every entry must be present."""
    environ = os.environ if environ is None else environ
    values = {}
    for name in ["HEADER", "NETLIST", "CORNER"]:
        text = environ.get(f"SIGNOFF_{name}", "").strip()
        if not text:
            raise BlockError(f"SIGNOFF_{name} is not set")
        values[name.lower()] = text
    for name in ["VDD", "VDD18", "TEMP"]:
        values[name.lower()] = to_number(f"SIGNOFF_{name}",
                                         environ.get(f"SIGNOFF_{name}", "").strip())
    for name in ["header", "netlist"]:
        if not os.path.isfile(values[name]):
            raise BlockError(f"SIGNOFF_{name.upper()}: no file {values[name]}")
    return values


# ----------------------------------------------------------------------------
# Running the decks
# ----------------------------------------------------------------------------

def write_deck(name, out_dir, header, netlist):
    with open(os.path.join(DECK_FOLDER, f"{name}.sp")) as handle:
        text = handle.read()
    for token in ["@HEADER@", "@NETLIST@"]:
        if token not in text:
            raise BlockError(f"{name}.sp has no {token}")
    text = text.replace("@HEADER@", header).replace("@NETLIST@", netlist)
    path = os.path.join(out_dir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def write_spiceinit(out_dir):
    with open(os.path.join(out_dir, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")


def check_log(text, name="ngspice"):
    """Raise on the first line that reports an ngspice error."""
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise BlockError(f"{name}: {line.strip()}")


def run_deck(name, out_dir):
    """Run one deck in out_dir; returns its log and wall time."""
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=out_dir,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BlockError(f"{name}: ngspice did not start ({error})") from None
    seconds = time.monotonic() - start
    with open(os.path.join(out_dir, f"{name}.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}")
    check_log(result.stdout, name)
    return result.stdout, seconds


# ----------------------------------------------------------------------------
# Parsers
# ----------------------------------------------------------------------------

def read_figures(text):
    """Every 'name = value' line of a log, as name: [value text, ...]."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def to_number(name, text):
    try:
        number = float(text)
    except ValueError:
        raise BlockError(f"{name}: {text!r} is not a number") from None
    if not math.isfinite(number):
        raise BlockError(f"{name} is {text}")
    return number


def figure(figures, name):
    """The one value printed under name."""
    values = figures.get(name, [])
    if len(values) != 1:
        raise BlockError(f"{name}: printed {len(values)} times, expected once")
    return to_number(name, values[0])


def figure_list(figures, name):
    values = figures.get(name, [])
    if not values:
        raise BlockError(f"{name}: never printed")
    return [to_number(name, value) for value in values]


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        columns = waveform.read(path, names, scale=names[0])
    except waveform.MeasureError as error:
        raise BlockError(str(error)) from None
    if np.any(np.diff(columns[names[0]]) <= 0):
        raise BlockError(f"{path}: the scale does not rise")
    return columns


# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------

crossings = waveform.crossings


def mean(time, value, start, end):
    try:
        return waveform.mean(time, value, start, end)
    except waveform.MeasureError as error:
        raise BlockError(str(error)) from None


def oscillator(columns, vdd18):
    """Wake, settled period and CLK-high width, and the window of whole cycles."""
    time = columns["time"]
    half = vdd18 / 2
    enable = crossings(time, columns["v(osc_en)"], half, +1)
    if len(enable) != 1:
        raise BlockError(f"OSC_EN rose {len(enable)} times, expected once")
    enable = enable[0]

    falls = crossings(time, columns["v(clk)"], half, -1)
    rises = crossings(time, columns["v(clk)"], half, +1)
    falls, rises = falls[falls > enable], rises[rises > enable]
    if len(falls) == 0:
        raise BlockError("CLK never fell after OSC_EN rose")
    wake = falls[0] - enable

    needed = SKIPPED_CYCLES + MEASURED_CYCLES + 1
    if len(rises) < needed:
        raise BlockError(f"{len(rises)} CLK rising edges after wake, {needed} needed")
    edges = rises[-(MEASURED_CYCLES + 1):]
    period = (edges[-1] - edges[0]) / MEASURED_CYCLES
    widths = []
    for rise in edges[:-1]:
        after = falls[falls > rise]
        if len(after) == 0:
            raise BlockError("CLK stayed high at the end of the record")
        widths.append(after[0] - rise)
    return {"freq_hz": float(1.0 / period), "clk_high_s": float(np.mean(widths)),
            "wake_s": float(wake), "enable_s": float(enable),
            "window": (float(edges[0]), float(edges[-1]))}


def pwm_delay(columns, vdd18, offset, window):
    """Mean delay from RAMP crossing VC + offset to PWM_OFF rising, per cycle."""
    time = columns["time"]
    overdrive = columns["v(ramp)"] - columns["v(vc)"]
    starts = crossings(time, overdrive, offset, +1)
    outputs = crossings(time, columns["v(pwm_off)"], vdd18 / 2, +1)
    start, end = window
    delays = []
    for crossing in starts[(starts >= start) & (starts < end)]:
        after = outputs[outputs > crossing]
        if len(after) == 0:
            raise BlockError("PWM_OFF did not rise after RAMP crossed VC")
        delays.append(after[0] - crossing)
    if not delays:
        raise BlockError("RAMP never crossed VC in the settled cycles")
    return float(np.mean(delays))


def first_ramp_ratio(columns, offset, window):
    """Settled over first-cycle time from a CLK fall to RAMP crossing VC.

    The ramp's current source is off while the oscillator is stopped, so the
    first ramp of a burst is slower than the settled ones.
    """
    time = columns["time"]
    half = columns["v(clk)"].max() / 2
    falls = crossings(time, columns["v(clk)"], half, -1)
    starts = crossings(time, columns["v(ramp)"] - columns["v(vc)"], offset, +1)

    def lag(fall):
        after = starts[starts > fall]
        if len(after) == 0:
            raise BlockError("RAMP never crossed VC after a CLK fall")
        return after[0] - fall

    enable = crossings(time, columns["v(osc_en)"], half, +1)[0]
    falls = falls[falls > enable]
    settled = [lag(fall) for fall in falls if window[0] <= fall < window[1]]
    if not settled:
        raise BlockError("no settled cycle to compare the first ramp with")
    return float(np.mean(settled) / lag(falls[0]))


def controller(columns, vdd18, offset):
    """Oscillator, ramp, PWM delay and supply figures of the controller run."""
    osc = oscillator(columns, vdd18)
    time = columns["time"]
    start, end = osc["window"]
    inside = (time >= start) & (time <= end)
    ramp = columns["v(ramp)"][inside]

    # idle window: the last three quarters of the stop, short of the edge
    enable = osc["enable_s"]
    idle = (enable / 4, enable - 0.05 * enable)
    vin = columns["i(vmvin)"] + columns["i(vmpvin)"]
    vdd18_current = columns["i(vmvdd18)"]
    return {
        "osc": {"freq_hz": osc["freq_hz"], "clk_high_s": osc["clk_high_s"], "wake_s": osc["wake_s"]},
        "ramp": {"valley_v": float(ramp.min()), "peak_v": float(ramp.max()),
                 "vlo_v": mean(time, columns["v(vlo)"], start, end),
                 "first_slope_ratio": first_ramp_ratio(columns, offset, osc["window"])},
        "pwm_delay_s": pwm_delay(columns, vdd18, offset, osc["window"]),
        "supply": {"idle_vin_a": mean(time, vin, *idle),
                   "idle_vdd18_a": mean(time, vdd18_current, *idle),
                   "run_vin_a": mean(time, vin, start, end),
                   "run_vdd18_a": mean(time, vdd18_current, start, end)},
    }


# ----------------------------------------------------------------------------
# Frequency tables
# ----------------------------------------------------------------------------

def table_rows(columns, names):
    """Rows from 1 Hz to 100 MHz of an AC table, checked against the grid."""
    frequency = columns["frequency"]
    keep = frequency >= TABLE_START_HZ * (1 - 1e-6)
    rows = np.column_stack([frequency[keep]] + [columns[name][keep] for name in names])
    if len(rows) != TABLE_POINTS:
        raise BlockError(f"{len(rows)} frequencies from 1 Hz, expected {TABLE_POINTS}")
    if not math.isclose(rows[0, 0], TABLE_START_HZ, rel_tol=1e-6) or \
       not math.isclose(rows[-1, 0], TABLE_STOP_HZ, rel_tol=1e-6):
        raise BlockError(f"table runs from {rows[0, 0]:g} to {rows[-1, 0]:g} Hz")
    return rows


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.10g}" for value in row) + "\n")


def network_table(out_dir):
    names = ["real(ac1.y1)", "imag(ac1.y1)", "real(ac2.y2)", "imag(ac2.y2)", "real(y0)", "imag(y0)"]
    columns = read_table(os.path.join(out_dir, "network.txt"), ["frequency"] + names)
    rows = table_rows(columns, names)
    write_csv(os.path.join(out_dir, "network.csv"),
              ["freq_hz", "y1_re", "y1_im", "y2_re", "y2_im", "y0_re", "y0_im"], rows)
    return rows


def compensator_table(out_dir):
    names = ["real(gc)", "imag(gc)"]
    columns = read_table(os.path.join(out_dir, "compensator.txt"), ["frequency"] + names)
    rows = table_rows(columns, names)
    write_csv(os.path.join(out_dir, "compensator.csv"), ["freq_hz", "gc_re", "gc_im"], rows)
    return rows


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def servo_check(name, value, target, tolerance=0.1):
    if abs(value - target) > tolerance:
        raise BlockError(f"{name} = {value:.4g} V, its servo missed {target:.4g} V")


def mode_figures(figures):
    """Trip points and the worse of the two step delays of mode_cmp."""
    return {"trip_rising_v": figure(figures, "mode_trip_rising_v"),
            "trip_falling_v": figure(figures, "mode_trip_falling_v"),
            "delay_s": max(figure(figures, "mode_delay_rising_s"),
                           figure(figures, "mode_delay_falling_s"))}


def parameters(corner, logs, controller_columns, runs):
    """params.json content from the decks' logs and the controller waveform."""
    small = read_figures(logs["small_signal"])
    comparators = read_figures(logs["comparators"])
    power = read_figures(logs["power"])
    floor = read_figures(logs["floor"])
    vdd18 = corner["vdd18"]

    # operating points held by the bench servos
    servo_check("balance_vc_v", figure(small, "balance_vc_v"), 0.5, 0.01)
    servo_check("pwm_noise_o2_v", figure(small, "pwm_noise_o2_v"), vdd18 / 2)
    servo_check("mode_noise_o2_v", figure(small, "mode_noise_o2_v"), vdd18 / 2)
    for name in ["pwm_gain_hz", "mode_gain_hz"]:
        if not math.isclose(figure(small, name), 1e3, rel_tol=1e-6):
            raise BlockError(f"{name} is not 1 kHz")

    offset = figure(comparators, "pwm_offset_v")
    running = controller(controller_columns, vdd18, offset)

    # comparator noise, output rms over the band referred by the 1 kHz gain
    pwm_noise = figure(small, "pwm_onoise_v") / figure(small, "pwm_gain")
    mode_noise = figure(small, "mode_onoise_v") / figure(small, "mode_gain")

    currents = figure_list(power, "diode_current_a")
    voltages = figure_list(power, "diode_voltage_v")
    if len(currents) != len(voltages):
        raise BlockError(f"{len(currents)} diode currents against {len(voltages)} voltages")

    params = {
        "corner": {"name": corner["corner"], "vin": corner["vdd"],
                   "vdd18": corner["vdd18"], "temp": corner["temp"]},
        "osc": running["osc"],
        "ramp": running["ramp"],
        "pwm_cmp": {"offset_v": offset,
                    "delay_s": running["pwm_delay_s"],
                    "noise_v": pwm_noise},
        "mode_cmp": dict(mode_figures(comparators), noise_v=mode_noise),
        "error_amp": {"gain_db": figure(small, "error_amp_gain_db"),
                      "gbw_hz": figure(small, "error_amp_gbw_hz"),
                      "vout_balance_v": figure(small, "vout_balance_v")},
        "floor": {"auto_v": figure(floor, "floor_auto_v"),
                  "forced_v": figure(floor, "floor_forced_v")},
        "network": {"file": "network.csv"},
        "compensator": {"file": "compensator.csv"},
        "switch": {"ron_ohm": figure(power, "switch_ron_ohm"),
                   "qg_c": figure(power, "switch_qg_c"),
                   "delay_on_s": figure(power, "switch_delay_on_s"),
                   "delay_off_s": figure(power, "switch_delay_off_s")},
        "supply": running["supply"],
        "diode": {"current_a": currents, "voltage_v": voltages},
        "runs": runs,
    }
    check_parameters(params)
    return params


def check_parameters(params):
    """Every number finite and every float a float."""
    def walk(value, path):
        if isinstance(value, dict):
            for key, item in value.items():
                walk(item, f"{path}.{key}" if path else key)
        elif isinstance(value, list):
            for index, item in enumerate(value):
                walk(item, f"{path}[{index}]")
        elif isinstance(value, bool) or value is None:
            raise BlockError(f"{path} has no value")
        elif isinstance(value, (int, float)):
            if not math.isfinite(value):
                raise BlockError(f"{path} is {value}")
    walk(params, "")


def write_params(path, params):
    check_parameters(params)
    with open(path, "w") as handle:
        json.dump(params, handle, indent=2)
        handle.write("\n")


def flat_figures(params):
    """name = number pairs of the scalar parameters, for --print."""
    pairs = []
    for group, values in params.items():
        if group in ("corner", "runs", "diode") or not isinstance(values, dict):
            continue
        for key, value in values.items():
            if isinstance(value, (int, float)):
                pairs.append((f"{group}_{key}", value))
    return pairs


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def measure(out_dir):
    corner = environment()
    os.makedirs(out_dir, exist_ok=True)
    write_spiceinit(out_dir)
    logs, runs = {}, []
    for name in DECKS:
        write_deck(name, out_dir, corner["header"], corner["netlist"])
        logs[name], seconds = run_deck(name, out_dir)
        runs.append({"deck": name, "seconds": round(seconds, 2)})

    network_table(out_dir)
    compensator_table(out_dir)
    columns = read_table(os.path.join(out_dir, "controller.txt"),
                         ["time", "v(osc_en)", "v(clk)", "v(ramp)", "v(vlo)", "v(vc)",
                          "v(pwm_off)", "i(vmvin)", "i(vmpvin)", "i(vmvdd18)"])
    params = parameters(corner, logs, columns, runs)
    write_params(os.path.join(out_dir, "params.json"), params)
    return params


def main(argv):
    parser = argparse.ArgumentParser(description="block parameters of the converter model")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--print", action="store_true", dest="show",
                        help="print the scalar parameters as 'name = number'")
    args = parser.parse_args(argv)
    try:
        params = measure(args.out)
    except BlockError as error:
        print(f"model.blocks: {error}", file=sys.stderr)
        return 1
    if args.show:
        for name, value in flat_figures(params):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
