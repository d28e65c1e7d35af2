# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurement scripts
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import enable, idle, mode, step, switching, waveform

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD18 = 1.8


def square(time, frequency, duty, delay=0.0):
    phase = ((time - delay) * frequency) % 1.0
    return np.where(phase < duty, VDD18, 0.0)


def converter(frequency=600e3, duty=0.3, bursts=None, span=100e-6, step=2e-9, trips=()):
    """CLK high for 60 ns at each period's end, gate on from CLK fall for duty.

    OV is high for 1 us from each time in trips.
    """
    time = np.arange(0.0, span, step)
    period = 1.0 / frequency
    phase = (time % period) / period
    clk = np.where(phase > 1 - 60e-9 / period, VDD18, 0.0)
    gate = np.where(phase < duty, VDD18, 0.0)
    osc_en = np.full_like(time, VDD18)
    if bursts:
        osc_en[:] = 0.0
        for start, stop in bursts:
            osc_en[(time >= start) & (time < stop)] = VDD18
        clk = np.where(osc_en > 0, clk, VDD18)
        gate = np.where(osc_en > 0, gate, 0.0)
    vc = np.full_like(time, 0.5)
    ov = np.zeros_like(time)
    for start in trips:
        ov[(time >= start) & (time < start + 1e-6)] = VDD18
    return {"time": time, "v(clk)": clk, "v(gate_on)": gate, "v(osc_en)": osc_en, "v(vc)": vc,
            "v(ov)": ov}


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


# Switching frequency and duty

def test_synthetic_gate_frequency_and_duty():
    figures = switching.measure(converter(600e3, 0.3), VDD18, 10e-6, 90e-6)
    assert figures["fsw_khz"] == pytest.approx(600.0, rel=2e-3)
    assert figures["duty_pct"] == pytest.approx(30.0, abs=0.3)


def test_factor_of_two_and_swapped_edge_are_seen():
    figures = switching.measure(converter(300e3, 0.7), VDD18, 10e-6, 90e-6)
    assert figures["fsw_khz"] == pytest.approx(300.0, rel=2e-3)
    assert figures["duty_pct"] == pytest.approx(70.0, abs=0.3)


def false_pulse(columns, at):
    """An extra 60 ns CLK pulse at at, inside a period, as a false reset gives."""
    time, clk = columns["time"], columns["v(clk)"].copy()
    clk[(time >= at) & (time < at + 60e-9)] = VDD18
    return dict(columns, **{"v(clk)": clk})


def test_period_extremes_show_a_false_pulse():
    period = 1e6 / 600e3
    figures = switching.measure(false_pulse(converter(600e3, 0.3), 50.5e-6), VDD18, 10e-6, 90e-6)
    assert figures["fsw_khz"] == pytest.approx(600.0, rel=2e-3)
    assert figures["period_min_us"] < 0.7 * period
    assert figures["period_max_us"] == pytest.approx(period, rel=2e-3)


def test_period_extremes_of_a_clean_clock():
    figures = switching.measure(converter(300e3, 0.3), VDD18, 10e-6, 90e-6)
    assert figures["period_min_us"] == pytest.approx(1e3 / 300, rel=2e-3)
    assert figures["period_max_us"] == pytest.approx(1e3 / 300, rel=2e-3)


def test_gaps_do_not_count_as_periods():
    bursts = [(5e-6, 15e-6), (40e-6, 50e-6), (90e-6, 100e-6)]
    figures = switching.measure(converter(600e3, 0.2, bursts, span=110e-6), VDD18, 0.0, 108e-6)
    assert figures["fsw_khz"] == pytest.approx(600.0, rel=5e-3)
    assert figures["bursts"] == 3


@pytest.mark.parametrize("wakes, first, last", [
    ([0.0, 50e-6, 130e-6], 50.0, 80.0),
    ([0.0, 80e-6, 130e-6], 80.0, 50.0),
])
def test_burst_spacing_keeps_its_order(wakes, first, last):
    assert switching.burst_spacing_us(np.array(wakes)) == pytest.approx((first, last))


def test_too_few_periods_fail():
    columns = converter(600e3, 0.3, span=3e-6)
    with pytest.raises(waveform.MeasureError):
        switching.frequency_khz(waveform.crossings(columns["time"], columns["v(clk)"], 0.9, +1),
                                [(0.0, 2.9e-6)])


def test_single_cycle_bursts_print_no_frequency():
    bursts = [(start, start + 1.6e-6) for start in np.arange(5e-6, 100e-6, 15e-6)]
    figures = switching.measure(converter(600e3, 0.2, bursts, span=110e-6), VDD18, 0.0, 108e-6)
    assert "fsw_khz" not in figures
    assert figures["bursts"] == len(bursts)


def kicked(depths, at_edge=True):
    """A flat VC with triangular dips of the given depths, one every period."""
    columns = converter(600e3, 0.3, span=20e-6)
    time = columns["time"]
    rises = waveform.crossings(time, columns["v(clk)"], VDD18 / 2, +1)
    vc = np.full_like(time, 0.5)
    for edge, depth in zip(rises[2:], depths):
        start = edge if at_edge else edge - 0.8e-6
        vc -= np.interp(time, [start, start + 50e-9, start + 150e-9], [0.0, depth, 0.0],
                        left=0.0, right=0.0)
    columns["v(vc)"] = vc
    return columns


@pytest.mark.parametrize("depths", [(0.010, 0.030), (0.030, 0.010)])
def test_kick_is_the_deepest_dip_at_a_reset(depths):
    figures = switching.measure(kicked(depths), VDD18, 1e-6, 19e-6)
    assert figures["vc_kick_mv"] == pytest.approx(30.0, abs=1.0)


def test_kick_scales_with_the_dip():
    figures = switching.measure(kicked((0.060,)), VDD18, 1e-6, 19e-6)
    assert figures["vc_kick_mv"] == pytest.approx(60.0, abs=1.0)


def test_dip_away_from_a_reset_is_not_a_kick():
    figures = switching.measure(kicked((0.030,), at_edge=False), VDD18, 1e-6, 19e-6)
    assert figures["vc_kick_mv"] == pytest.approx(0.0, abs=0.5)


def test_bursts_before_the_window_are_not_counted():
    bursts = [(start, start + 1.6e-6) for start in np.arange(5e-6, 100e-6, 15e-6)]
    figures = switching.measure(converter(600e3, 0.2, bursts, span=110e-6), VDD18, 50e-6, 108e-6)
    assert figures["bursts"] == 4


def test_over_voltage_trips_counted_inside_the_window():
    figures = switching.measure(converter(600e3, 0.3, trips=(5e-6, 30e-6, 60e-6)), VDD18,
                                10e-6, 90e-6)
    assert figures["ov_trips"] == 2


def test_no_over_voltage_trip_counts_zero():
    figures = switching.measure(converter(600e3, 0.3), VDD18, 10e-6, 90e-6)
    assert figures["ov_trips"] == 0


@pytest.mark.parametrize("column", ["v(vc)", "v(ov)"])
def test_script_fails_without_a_column(tmp_path, column):
    columns = converter(600e3, 0.25)
    del columns[column]
    write(tmp_path / "wave.txt", columns)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD18="1.8", PYTHONPATH=ROOT)
    done = subprocess.run([sys.executable, "-m", "measure.switching", "--start-us", "10",
                           "--end-us", "90"], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


# Load step

def dip(time, start, depth, recover):
    """A triangular dip below 1.8 V starting at start, back at recover."""
    middle = (start + recover) / 2
    shape = np.interp(time, [start, middle, recover], [0.0, depth, 0.0], left=0.0, right=0.0)
    return shape


def test_step_undershoot_and_recovery():
    time = np.linspace(0.0, 400e-6, 40001)
    vout = 1.8 - dip(time, 100e-6, 0.1, 200e-6)
    assert step.undershoot_mv(time, vout, 100e-6, 50e-6) == pytest.approx(100.0, abs=0.1)
    # 1.746 is crossed on the way back 54/100 of the half-width before 200 us
    assert step.recovery_us(time, vout, 100e-6) == pytest.approx(100.0 - 27.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.1, 0.06), (0.06, 0.1)])
def test_step_picks_the_deeper_dip_in_either_order(first, second):
    time = np.linspace(0.0, 400e-6, 40001)
    vout = 1.8 - dip(time, 100e-6, first, 140e-6) - dip(time, 200e-6, second, 240e-6)
    assert step.undershoot_mv(time, vout, 100e-6, 50e-6) == pytest.approx(100.0, abs=0.1)
    assert step.recovery_us(time, vout, 100e-6) > 100.0


def test_overshoot_is_not_undershoot():
    time = np.linspace(0.0, 400e-6, 40001)
    vout = 1.8 + dip(time, 100e-6, 0.03, 140e-6)
    assert step.undershoot_mv(time, vout, 100e-6, 50e-6) == pytest.approx(0.0, abs=0.1)
    assert step.recovery_us(time, vout, 100e-6) == 0.0


def test_output_left_outside_band_fails():
    time = np.linspace(0.0, 400e-6, 401)
    vout = np.where(time < 100e-6, 1.8, 1.7)
    with pytest.raises(waveform.MeasureError):
        step.recovery_us(time, vout, 100e-6)


# Idle current

def idle_record(gaps_ua):
    """Bursts 10 us long, then gaps of 50 us drawing the given currents."""
    time = np.arange(0.0, 60e-6 * len(gaps_ua) + 10e-6, 10e-9)
    osc_en = np.zeros_like(time)
    current = np.zeros_like(time)
    for index, level in enumerate(gaps_ua):
        start = index * 60e-6
        osc_en[(time >= start) & (time < start + 10e-6)] = VDD18
        current[(time >= start + 10e-6) & (time < start + 60e-6)] = level * 1e-6
        current[(time >= start) & (time < start + 10e-6)] = 2e-3
    osc_en[time >= 60e-6 * len(gaps_ua)] = VDD18
    return {"time": time, "v(osc_en)": osc_en, "v(gate_on)": np.zeros_like(time),
            "i(vmvin)": current * 0.5, "i(vmpvin)": current * 0.3, "i(vmvdd18)": current * 0.2}


@pytest.mark.parametrize("levels, answer", [([40.0, 20.0], 20.0), ([20.0, 40.0], 40.0)])
def test_idle_takes_the_last_whole_gap(levels, answer):
    iq, gap = idle.idle_ua(idle_record(levels), VDD18 / 2, 40e-6)
    assert iq == pytest.approx(answer, rel=5e-3)
    assert gap == pytest.approx(50.0, rel=1e-3)


def test_idle_without_long_gap_fails():
    with pytest.raises(waveform.MeasureError):
        idle.idle_ua(idle_record([20.0, 20.0]), VDD18 / 2, 60e-6)


# Bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.MeasureError):
        waveform.read(str(tmp_path / "none.txt"), ["v(vout)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, {"time": np.arange(5.0), "v(sw)": np.zeros(5)})
    with pytest.raises(waveform.MeasureError):
        waveform.read(str(path), ["v(vout)"])


@pytest.mark.parametrize("body", [
    "time v(vout)\n0 1.8\n1e-6 garbage\n",
    "time v(vout)\n0 1.8\n1e-6\n",
    "time v(vout)\n0 1.8\n1e-6 nan\n",
    "0 1.8\n1e-6 1.8\n",
    "",
])
def test_garbled_file_fails(tmp_path, body):
    path = tmp_path / "wave.txt"
    path.write_text(body)
    with pytest.raises(waveform.MeasureError):
        waveform.read(str(path), ["v(vout)"])


def test_script_exits_non_zero_without_its_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD18="1.8", PYTHONPATH=ROOT)
    done = subprocess.run([sys.executable, "-m", "measure.step", "--step-us", "100",
                           "--before-us", "50"], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_script_prints_figures(tmp_path):
    columns = converter(600e3, 0.25)
    write(tmp_path / "wave.txt", columns)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD18="1.8", PYTHONPATH=ROOT)
    done = subprocess.run([sys.executable, "-m", "measure.switching", "--start-us", "10",
                           "--end-us", "90"], env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["fsw_khz"]) == pytest.approx(600.0, rel=2e-3)
    assert float(figures["duty_pct"]) == pytest.approx(25.0, abs=0.3)


# Mode threshold

def mode_record(rise_at, fall_at, valley=0.3, peak=0.9):
    """Sawtooth at 600 kHz, VC a triangle from 0.3 to 0.6 V and back, HEAVY by levels."""
    time = np.arange(0.0, 120e-6, 5e-9)
    ramp = valley + (peak - valley) * ((time * 600e3) % 1.0)
    vc = np.interp(time, [0.0, 60e-6, 120e-6], [0.3, 0.6, 0.3])
    rising = time < 60e-6
    heavy = np.where(rising, vc > rise_at, vc > fall_at) * VDD18
    return {"time": time, "v(ramp)": ramp, "v(vc)": vc, "v(heavy)": heavy}


@pytest.mark.parametrize("rise_at, fall_at", [(0.42, 0.40), (0.40, 0.42)])
def test_mode_threshold_both_senses(rise_at, fall_at):
    rising, falling, valley, peak = mode.thresholds_pct(mode_record(rise_at, fall_at), VDD18 / 2, 1e-6)
    assert valley == pytest.approx(0.3, abs=1e-3)
    assert peak == pytest.approx(0.9, abs=1e-3)
    assert rising == pytest.approx(100 * (rise_at - 0.3) / 0.6, abs=0.1)
    assert falling == pytest.approx(100 * (fall_at - 0.3) / 0.6, abs=0.1)


def test_mode_threshold_uses_the_measured_swing():
    rising, _, _, _ = mode.thresholds_pct(mode_record(0.42, 0.42, 0.3, 0.6), VDD18 / 2, 1e-6)
    assert rising == pytest.approx(40.0, abs=0.2)


def test_mode_chatter_takes_first_rise_and_last_fall():
    columns = mode_record(0.42, 0.40)
    time, vc = columns["time"], columns["v(vc)"]
    # a second rise and fall just after the first trip, while VC still climbs
    chatter = (vc > 0.43) & (vc < 0.44) & (time < 60e-6)
    columns["v(heavy)"] = np.where(chatter, 0.0, columns["v(heavy)"])
    rising, falling, _, _ = mode.thresholds_pct(columns, VDD18 / 2, 1e-6)
    assert rising == pytest.approx(100 * 0.12 / 0.6, abs=0.1)
    assert falling == pytest.approx(100 * 0.10 / 0.6, abs=0.1)


def test_mode_without_trip_fails():
    columns = mode_record(0.7, 0.7)
    with pytest.raises(waveform.MeasureError):
        mode.thresholds_pct(columns, VDD18 / 2, 1e-6)


# Switch on-times after CE

def enable_record(pulses, vdd=5.5):
    time = np.arange(0.0, 100e-6, 5e-9)
    ce = np.where((time < 10e-6) | (time >= 30e-6), VDD18, 0.0)
    gate = np.full_like(time, vdd)
    for start, width in pulses:
        gate[(time >= start) & (time < start + width)] = 0.0
    vout = np.full_like(time, 1.8)
    return {"time": time, "v(ce)": ce, "v(xdrv.pg)": gate, "v(vout)": vout}


@pytest.mark.parametrize("pulses, longest", [
    ([(40e-6, 0.4e-6), (60e-6, 1.2e-6)], 1.2e-6),
    ([(40e-6, 1.2e-6), (60e-6, 0.4e-6)], 1.2e-6),
])
def test_enable_finds_pulses_after_the_last_ce_rise(pulses, longest):
    columns = enable_record([(5e-6, 2e-6)] + pulses)
    release, found = enable.on_times(columns, 5.5, VDD18)
    assert release == pytest.approx(30e-6, abs=1e-8)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(40e-6, abs=1e-8)
    assert max(b - a for a, b in found) == pytest.approx(longest, abs=1e-8)


def test_enable_sees_no_pulse():
    release, found = enable.on_times(enable_record([(5e-6, 2e-6)]), 5.5, VDD18)
    assert found == []


def test_enable_without_ce_rise_fails():
    columns = enable_record([])
    columns["v(ce)"] = np.zeros_like(columns["time"])
    with pytest.raises(waveform.MeasureError):
        enable.on_times(columns, 5.5, VDD18)


@pytest.mark.parametrize("high, low", [(0.018, 0.009), (0.009, 0.018)])
def test_output_excursion_both_ways(high, low):
    columns = enable_record([])
    time = columns["time"]
    columns["v(vout)"] = (1.8 + high * np.exp(-((time - 50e-6) / 2e-6) ** 2)
                          - low * np.exp(-((time - 70e-6) / 2e-6) ** 2))
    rise, drop = enable.output_excursion_pct(columns, VDD18, 5e-6)
    assert rise == pytest.approx(100 * high / 1.8, abs=0.01)
    assert drop == pytest.approx(100 * low / 1.8, abs=0.01)


def test_output_excursion_is_taken_from_the_level_at_ce_rise():
    columns = enable_record([])
    time = columns["time"]
    # 1.82 V until CE rises at 30 us, then 1.80 V: a 1.1 % drop and a
    # negative rise. The dip while CE is low (10 to 30 us) is not counted.
    columns["v(vout)"] = np.where(time < 30e-6, 1.82, 1.80)
    columns["v(vout)"][(time > 12e-6) & (time < 20e-6)] = 1.70
    rise, drop = enable.output_excursion_pct(columns, VDD18, 5e-6)
    assert drop == pytest.approx(100 * 0.02 / 1.82, abs=0.01)
    assert rise == pytest.approx(-100 * 0.02 / 1.82, abs=0.01)


def test_output_excursion_without_ce_rise_fails():
    columns = enable_record([])
    columns["v(ce)"] = np.zeros_like(columns["time"])
    with pytest.raises(waveform.MeasureError):
        enable.output_excursion_pct(columns, VDD18, 5e-6)


# ----------------------------------------------------------------------------
# Row parameters and the light-load window
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("5m", 5e-3), ("0.5m", 5e-4), ("150m", 0.15),
                                         ("2.7", 2.7), ("20u", 2e-5), ("1meg", 1e6)])
def test_si_number(text, value):
    assert waveform.si_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "fast", "5mm", "m"])
def test_garbled_si_number_fails(text):
    with pytest.raises(waveform.MeasureError):
        waveform.si_number(text)


def test_parameter_from_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_ILOAD", "50m")
    monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    assert waveform.parameter("ILOAD") == pytest.approx(0.05)
    assert waveform.parameter("MODE", 0.0) == 0.0
    with pytest.raises(waveform.MeasureError):
        waveform.parameter("MODE")


def test_light_load_window_only_in_automatic_mode():
    assert switching.light_load(5e-3, 0)
    assert not switching.light_load(50e-3, 0)
    assert not switching.light_load(0.5e-3, 1)


def test_step_window_ends_before_a_later_release(tmp_path):
    # A dip of 100 mV 20 us after the step, then a deeper one after the
    # window's end, which the step's figures must not see.
    time = np.arange(0.0, 300e-6, 0.1e-6)
    vout = np.full_like(time, 1.8)
    vout[(time > 120e-6) & (time < 130e-6)] = 1.7
    vout[(time > 250e-6) & (time < 260e-6)] = 1.6
    write(tmp_path / "wave.txt", {"time": time, "v(vout)": vout})
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD18="1.8", PYTHONPATH=ROOT)
    done = subprocess.run([sys.executable, "-m", "measure.step", "--step-us", "100",
                           "--before-us", "50", "--end-us", "200"],
                          env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["undershoot_mv"]) == pytest.approx(100.0, abs=0.1)
    assert float(figures["recovery_us"]) == pytest.approx(30.0, abs=0.2)


def test_step_window_past_the_record_fails(tmp_path):
    time = np.arange(0.0, 150e-6, 0.1e-6)
    write(tmp_path / "wave.txt", {"time": time, "v(vout)": np.full_like(time, 1.8)})
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD18="1.8", PYTHONPATH=ROOT)
    done = subprocess.run([sys.executable, "-m", "measure.step", "--step-us", "100",
                           "--before-us", "50", "--end-us", "200"],
                          env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_osc_en_runt_starts_no_burst():
    # A 4 ns OSC_EN runt 4 ns before a real wake, as a one-point jump of the
    # solver gave at ff and 5 mA, counts as a runt and not as a burst.
    bursts = [(20e-6, 21.6e-6), (60e-6, 60.004e-6), (60.008e-6, 61.6e-6), (90e-6, 91.6e-6)]
    figures = switching.measure(converter(600e3, 0.2, bursts, span=110e-6), VDD18, 10e-6, 108e-6)
    assert figures["bursts"] == 3
    assert figures["osc_en_runts"] == 1
    wakes, runts = switching.wakes_and_runts(*[converter(600e3, 0.2, bursts, span=110e-6)[k]
                                               for k in ("time", "v(osc_en)")], VDD18 / 2)
    assert list(np.round(np.diff(wakes) * 1e6, 3)) == [40.008, 29.992]
    assert runts.size == 1


def test_no_runt_in_clean_bursts():
    bursts = [(start, start + 1.6e-6) for start in np.arange(5e-6, 100e-6, 15e-6)]
    figures = switching.measure(converter(600e3, 0.2, bursts, span=110e-6), VDD18, 0.0, 108e-6)
    assert figures["osc_en_runts"] == 0


def test_periods_outside_the_band_are_counted():
    # One short cycle among the running ones, as a false reset gives
    columns = converter(600e3, 0.3, span=60e-6)
    time = columns["time"]
    extra = (time > 30.5e-6) & (time < 30.56e-6)
    columns["v(clk)"] = np.where(extra, VDD18, columns["v(clk)"])
    figures = switching.measure(columns, VDD18, 1e-6, 59e-6, band=(1.45, 1.96))
    assert figures["periods_outside"] == 2
    clean = switching.measure(converter(600e3, 0.3, span=60e-6), VDD18, 1e-6, 59e-6, band=(1.45, 1.96))
    assert clean["periods_outside"] == 0
    assert clean["running_periods"] > 30


def test_single_cycle_bursts_have_no_period_outside():
    bursts = [(start, start + 1.6e-6) for start in np.arange(5e-6, 100e-6, 15e-6)]
    figures = switching.measure(converter(600e3, 0.2, bursts, span=110e-6), VDD18, 0.0, 108e-6,
                                band=(1.45, 1.96))
    assert figures["periods_outside"] == 0
    assert figures["running_periods"] == 0
