# ----------------------------------------------------------------------------
# test_model_blocks.py  known-answer tests of the model's block benches
# ----------------------------------------------------------------------------
import json
import math
import os
import subprocess
import sys
import warnings

import numpy as np
import pytest

from model import blocks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD18 = 1.8

# ngspice runs on ideal stand-ins, each well under a second. The project has
# no pytest configuration to register the mark in, so its warning is dropped.
with warnings.catch_warnings():
    warnings.simplefilter("ignore", pytest.PytestUnknownMarkWarning)
    ngspice = pytest.mark.ngspice


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Log figures
# ----------------------------------------------------------------------------

def test_figures_from_log_excerpt():
    figures = blocks.read_figures(read_case("model_blocks_figures.log"))
    assert blocks.figure(figures, "pwm_offset_v") == pytest.approx(-2.340745e-3)
    assert blocks.figure(figures, "mode_trip_rising_v") == pytest.approx(0.1195138)
    assert blocks.figure(figures, "error_amp_gain_db") == pytest.approx(115.13488372)
    assert blocks.figure_list(figures, "diode_voltage_v") == pytest.approx([0.1676881251, 0.37930752718])


@pytest.mark.parametrize("rising, falling", [(1.5e-7, 1.7e-7), (1.7e-7, 1.5e-7)])
def test_mode_delay_is_the_worse_edge(rising, falling):
    text = (f"mode_trip_rising_v = 0.12\nmode_trip_falling_v = 0.11\n"
            f"mode_delay_rising_s = {rising}\nmode_delay_falling_s = {falling}\n")
    figures = blocks.mode_figures(blocks.read_figures(text))
    assert figures["delay_s"] == pytest.approx(1.7e-7)
    assert figures["trip_rising_v"] == pytest.approx(0.12)
    assert figures["trip_falling_v"] == pytest.approx(0.11)


@pytest.mark.parametrize("text, reason", [
    ("pwm_offset_v = \n", "not a number"),
    ("pwm_offset_v = abc\n", "not a number"),
    ("pwm_offset_v = nan\n", "is nan"),
    ("pwm_offset_v = -nan\n", "is -nan"),
    ("pwm_offset_v = 1e-3\npwm_offset_v = 2e-3\n", "2 times"),
    ("offset_at = 1e-3\n", "0 times"),
])
def test_bad_figure_raises(text, reason):
    with pytest.raises(blocks.BlockError, match=reason):
        blocks.figure(blocks.read_figures(text), "pwm_offset_v")


@pytest.mark.parametrize("line", [
    "Error: no such vector pn_gain",
    "ERROR: MIF-ERROR - unable to find definition of model",
    " meas tran rise_delay trig rise_over val=0.1 rise=1 targ v(out) val=0.9 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21: trouble with node",
    "run simulation(s) aborted",
])
def test_ngspice_error_raises(line):
    with pytest.raises(blocks.BlockError):
        blocks.check_log(read_case("model_blocks_figures.log") + line + "\n")


def test_clean_log_passes():
    blocks.check_log(read_case("model_blocks_figures.log"))


# ----------------------------------------------------------------------------
# Frequency tables
# ----------------------------------------------------------------------------

NETWORK_NAMES = ["frequency", "real(ac1.y1)", "imag(ac1.y1)", "real(ac2.y2)",
                 "imag(ac2.y2)", "real(y0)", "imag(y0)"]


def network_rows(decades=(-1, 8)):
    """1 MOhm, 2 MOhm with 1 pF across, 0.8 MOhm, 10 points a decade."""
    frequency = 10 ** (np.arange(decades[0] * 10, decades[1] * 10 + 1) / 10)
    y2 = 5e-7 + 2j * np.pi * frequency * 1e-12
    return np.column_stack([frequency, np.full_like(frequency, 1e-6), np.zeros_like(frequency),
                            y2.real, y2.imag, np.full_like(frequency, 1.25e-6),
                            np.zeros_like(frequency)])


def test_network_table_from_1_hz(tmp_path):
    write_table(tmp_path / "network.txt", NETWORK_NAMES, network_rows())
    rows = blocks.network_table(str(tmp_path))
    assert len(rows) == 81
    assert rows[0, 0] == pytest.approx(1.0)
    assert rows[-1, 0] == pytest.approx(1e8)
    with open(tmp_path / "network.csv") as handle:
        lines = handle.read().splitlines()
    assert lines[0] == "freq_hz,y1_re,y1_im,y2_re,y2_im,y0_re,y0_im"
    first = [float(value) for value in lines[1].split(",")]
    assert first == pytest.approx([1.0, 1e-6, 0.0, 5e-7, 2 * np.pi * 1e-12, 1.25e-6, 0.0])


def test_short_network_table_raises(tmp_path):
    write_table(tmp_path / "network.txt", NETWORK_NAMES, network_rows((-1, 7)))
    with pytest.raises(blocks.BlockError, match="expected 81"):
        blocks.network_table(str(tmp_path))


def test_missing_table_raises(tmp_path):
    with pytest.raises(blocks.BlockError, match="no waveform file"):
        blocks.network_table(str(tmp_path))


@pytest.mark.parametrize("damage, reason", [
    (lambda text: text.replace("1.2500000000e-06", "1.25e-06x", 1), "unreadable"),
    (lambda text: text.replace("1.2500000000e-06", "nan", 1), "not a number"),
    (lambda text: text.replace("  real(y0)", "", 1), "columns"),
    (lambda text: text.replace("real(ac2.y2)", "real(y2)", 1), "no column"),
    (lambda text: text.split("\n", 1)[0] + "\n", "columns"),
])
def test_garbled_table_raises(tmp_path, damage, reason):
    write_table(tmp_path / "network.txt", NETWORK_NAMES, network_rows())
    path = tmp_path / "network.txt"
    path.write_text(damage(path.read_text()))
    with pytest.raises(blocks.BlockError, match=reason):
        blocks.network_table(str(tmp_path))


# ----------------------------------------------------------------------------
# Controller waveform
# ----------------------------------------------------------------------------

def controller_run(offset=0.005, delay=30e-9, period=1.7e-6, high=60e-9, wake=3e-9,
                   enable=2e-6, span=18e-6, step=1e-9):
    """OSC_EN at 2 us, a 0.3 to 0.9 V sawtooth reset while CLK is high, VC 0.5 V,
    PWM_OFF rising delay after RAMP - VC reaches offset, 10 uA idle and 50 uA running."""
    time = np.arange(0.0, span, step)
    osc_en = np.where(time > enable, VDD18, 0.0)
    start = enable + wake
    phase = np.where(time > start, (time - start) % period, 0.0)
    running = time > start
    charge = period - high
    clk = np.where(running & (phase < charge), 0.0, VDD18)
    ramp = np.where(running & (phase < charge), 0.3 + 0.6 * phase / charge, 0.3)
    vc = np.full_like(time, 0.5)
    crossing = (0.5 + offset - 0.3) / 0.6 * charge
    pwm_off = np.where(running & (phase > crossing + delay) & (phase < charge), VDD18, 0.0)
    vin = np.where(running, 40e-6, 8e-6)
    pvin = np.full_like(time, 2e-6)
    vdd18 = np.where(running, 3e-7, 1e-7)
    return {"time": time, "v(osc_en)": osc_en, "v(clk)": clk, "v(ramp)": ramp, "v(vlo)": ramp * 0 + 0.29,
            "v(vc)": vc, "v(pwm_off)": pwm_off, "i(vmvin)": vin, "i(vmpvin)": pvin, "i(vmvdd18)": vdd18}


def test_controller_known_answers():
    figures = blocks.controller(controller_run(), VDD18, 0.005)
    assert figures["osc"]["freq_hz"] == pytest.approx(1 / 1.7e-6, rel=1e-3)
    assert figures["osc"]["clk_high_s"] == pytest.approx(60e-9, abs=2e-9)
    assert figures["osc"]["wake_s"] == pytest.approx(3e-9, abs=1e-9)
    assert figures["ramp"]["valley_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["ramp"]["peak_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["ramp"]["vlo_v"] == pytest.approx(0.29)
    assert figures["pwm_delay_s"] == pytest.approx(30e-9, abs=2e-9)
    assert figures["supply"]["idle_vin_a"] == pytest.approx(10e-6, rel=1e-3)
    assert figures["supply"]["run_vin_a"] == pytest.approx(42e-6, rel=1e-3)
    assert figures["supply"]["idle_vdd18_a"] == pytest.approx(1e-7, rel=1e-3)
    assert figures["supply"]["run_vdd18_a"] == pytest.approx(3e-7, rel=1e-3)


@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_pwm_delay_counts_from_ramp_less_vc_at_the_offset(offset):
    # 10 mV of wrong sign moves the start by 27 ns on the 0.37 V/us sawtooth
    figures = blocks.controller(controller_run(offset=offset), VDD18, offset)
    assert figures["pwm_delay_s"] == pytest.approx(30e-9, abs=2e-9)
    wrong = blocks.controller(controller_run(offset=offset), VDD18, -offset)
    assert abs(wrong["pwm_delay_s"] - 30e-9) > 20e-9


def test_stopped_oscillator_raises():
    run = controller_run()
    run["v(clk)"] = np.full_like(run["time"], VDD18)
    with pytest.raises(blocks.BlockError, match="CLK never fell"):
        blocks.controller(run, VDD18, 0.005)


def test_short_run_raises():
    with pytest.raises(blocks.BlockError, match="rising edges"):
        blocks.controller(controller_run(span=9e-6), VDD18, 0.005)


def test_pwm_output_stuck_raises():
    run = controller_run()
    run["v(pwm_off)"] = np.zeros_like(run["time"])
    with pytest.raises(blocks.BlockError, match="PWM_OFF"):
        blocks.controller(run, VDD18, 0.005)


# ----------------------------------------------------------------------------
# Environment and parameters file
# ----------------------------------------------------------------------------

def corner_environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt",
            "SIGNOFF_VDD": "3.6", "SIGNOFF_VDD18": "1.8", "SIGNOFF_TEMP": "27"}


def test_environment_values(tmp_path):
    corner = blocks.environment(corner_environment(tmp_path))
    assert corner["corner"] == "tt"
    assert corner["vdd"] == 3.6 and corner["vdd18"] == 1.8 and corner["temp"] == 27.0


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                  "SIGNOFF_VDD", "SIGNOFF_VDD18", "SIGNOFF_TEMP"])
def test_missing_environment_raises(tmp_path, name):
    environ = corner_environment(tmp_path)
    del environ[name]
    with pytest.raises(blocks.BlockError, match=name):
        blocks.environment(environ)


def test_garbled_environment_raises(tmp_path):
    environ = corner_environment(tmp_path)
    environ["SIGNOFF_VDD"] = "3.6V"
    with pytest.raises(blocks.BlockError, match="SIGNOFF_VDD"):
        blocks.environment(environ)


def test_cli_without_corner_exits_nonzero(tmp_path):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.blocks", "--out", str(tmp_path), "--print"],
                          cwd=ROOT, env=environ, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert not (tmp_path / "params.json").exists()


def sample_params():
    return {"corner": {"name": "tt", "vin": 3.6, "vdd18": 1.8, "temp": 27.0},
            "osc": {"freq_hz": 590e3, "clk_high_s": 68e-9, "wake_s": 2.3e-9},
            "diode": {"current_a": [1e-3, 0.4], "voltage_v": [0.17, 0.38]},
            "runs": [{"deck": "power", "seconds": 0.3}]}


def test_params_written_as_json(tmp_path):
    path = tmp_path / "params.json"
    blocks.write_params(str(path), sample_params())
    assert json.loads(path.read_text()) == sample_params()


@pytest.mark.parametrize("damage", [
    lambda params: params["osc"].update(freq_hz=math.nan),
    lambda params: params["diode"]["voltage_v"].append(math.inf),
    lambda params: params["osc"].update(wake_s=None),
])
def test_params_with_a_bad_value_raise(tmp_path, damage):
    params = sample_params()
    damage(params)
    with pytest.raises(blocks.BlockError):
        blocks.write_params(str(tmp_path / "params.json"), params)
    assert not (tmp_path / "params.json").exists()


def test_flat_figures_skip_lists_and_corner():
    names = dict(blocks.flat_figures(sample_params()))
    assert names == {"osc_freq_hz": 590e3, "osc_clk_high_s": 68e-9, "osc_wake_s": 2.3e-9}


# ----------------------------------------------------------------------------
# Decks on ideal stand-ins
# ----------------------------------------------------------------------------

def run_stand_in(tmp_path, name):
    blocks.write_spiceinit(str(tmp_path))
    blocks.write_deck(name, str(tmp_path), os.path.join(CASES, "model_blocks_header.spice"),
                      os.path.join(CASES, "model_blocks_stand_ins.spice"))
    log, _ = blocks.run_deck(name, str(tmp_path))
    return blocks.read_figures(log)


@ngspice
def test_network_admittances_of_resistors_are_positive(tmp_path):
    run_stand_in(tmp_path, "small_signal")
    rows = blocks.network_table(str(tmp_path))
    assert rows[0, 1:] == pytest.approx([1e-6, 0.0, 5e-7, 0.0, 1.25e-6, 0.0], abs=1e-12)


@ngspice
def test_compensator_falls_as_vout_rises(tmp_path):
    run_stand_in(tmp_path, "small_signal")
    rows = blocks.compensator_table(str(tmp_path))
    # 1 mS into 10 MOhm, R4/R1 = 2 with a loop gain near 2e3
    assert rows[0, 1] == pytest.approx(-2.0, rel=0.01)
    assert abs(rows[0, 2]) < 1e-3


@ngspice
def test_offset_is_ramp_less_vc(tmp_path):
    figures = run_stand_in(tmp_path, "comparators")
    assert blocks.figure(figures, "pwm_offset_v") == pytest.approx(0.005, abs=2e-4)
    assert blocks.figure(figures, "mode_trip_rising_v") == pytest.approx(0.12, abs=1e-3)
    assert blocks.figure(figures, "mode_trip_falling_v") == pytest.approx(0.12, abs=1e-3)
