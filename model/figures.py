# ----------------------------------------------------------------------------
# figures.py  steady state, efficiency, steps and loop margin
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from measure import step as step_measure
from measure import waveform
from model import loop
from model.converter import DIODE, ON, PHASE_CODE, Converter
from model.network import ParameterError


@dataclass
class Efficiency:
    percent: float
    output_w: float
    input_w: float
    losses: dict
    stored_w: float


# ----------------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------------

def _at(record, values, time):
    return float(np.interp(time, record.time, values))


def _interval_sum(record, weights, start, end):
    """Integral of a sampled quantity, held over each step, inside [start, end]."""
    t = np.clip(record.time, start, end)
    return float(np.sum(weights[:-1] * np.diff(t)))


def running_time(record, start, end):
    total = 0.0
    for first, last in record.running:
        total += max(0.0, min(last, end) - max(first, start))
    return total


def efficiency(converter, record, iload, start, end):
    """Output power over input power between two like instants of the cycle.

    Input: VIN times the switch's charge and the gate charge of every pulse,
    and the controller's own supply at its running or idle current. The
    change of stored energy in L and C is taken from the input, so the
    window need not close exactly on the cycle.
    """
    p, board = converter.p, converter.p.board
    span = end - start
    vin = converter.vin
    pulses = sum(1 for t in record.pulses if start <= t < end)
    charge = _at(record, record.charge, end) - _at(record, record.charge, start)
    run = running_time(record, start, end)

    switch_w = vin * charge / span
    gate_w = vin * p.switch.qg * pulses / span
    supply_w = (run * (vin * p.supply.run_vin + p.vdd18 * p.supply.run_vdd18)
                + (span - run) * (vin * p.supply.idle_vin + p.vdd18 * p.supply.idle_vdd18)) / span
    divider_w = converter.divider * p.amplifier.vout_balance
    stored = 0.5 * board.capacitance * (_at(record, record.vcap, end) ** 2
                                        - _at(record, record.vcap, start) ** 2)
    stored += 0.5 * (board.inductance + board.esl) * (_at(record, record.current, end) ** 2
                                                      - _at(record, record.current, start) ** 2)
    output_w = iload * waveform.mean(record.time, record.vout, start, end)
    input_w = switch_w + gate_w + supply_w + divider_w

    current = record.current
    on = (record.phase == PHASE_CODE[ON]).astype(float)
    diode = (record.phase == PHASE_CODE[DIODE]).astype(float)
    drop = p.diode.drop(np.maximum(current, 0.0))
    losses = {
        "switch": p.switch.ron * _interval_sum(record, on * current ** 2, start, end) / span,
        "diode": _interval_sum(record, diode * current * drop, start, end) / span,
        "inductor": board.dcr * _interval_sum(record, current ** 2, start, end) / span,
        "gate": gate_w,
        "controller": supply_w + divider_w,
    }
    percent = 100 * (output_w + stored / span) / input_w
    return Efficiency(percent, output_w, input_w, losses, stored / span)


# ----------------------------------------------------------------------------
# Steady state
# ----------------------------------------------------------------------------

def windows(iload):
    """Settling time and window length for a steady run at one load.

    At 0.5 mA the bursts come about every 100 us and forced PWM skips most
    pulses, so both need milliseconds.
    """
    if iload < 1e-3:
        return 1.0e-3, 2.0e-3
    if iload < 3e-3:
        return 400e-6, 600e-6
    if iload < 10e-3:
        return 300e-6, 300e-6
    return 200e-6, 100e-6


def steady(params, iload, mode=0, vin=None, settle=None, window=None, seed=1):
    """Run to a settled state and measure a window that starts on a cycle.

    In pseudo-PFM the window runs from a burst's start to a later burst's
    start, otherwise from one falling CLK edge to another. Settling and
    window default to those of windows().
    """
    settle = windows(iload)[0] if settle is None else settle
    window = windows(iload)[1] if window is None else window
    converter = Converter(params, vin=vin, mode=mode, seed=seed)
    record = converter.run(lambda t: iload, settle + window)
    wakes = [t for t in record.wakes if t >= settle]
    falls = [t for t in record.clock_falls if t >= settle]
    bursts = len(wakes) >= 3
    if bursts:
        start, end = wakes[0], wakes[-1]
    elif len(falls) >= 3:
        start, end = falls[0], falls[-1]
    else:
        raise ParameterError(f"no switching inside the window at {iload * 1e3:g} mA")

    inside = (record.time >= start) & (record.time <= end)
    vout = record.vout[inside]
    rises = np.array([t for t in record.clock_rises if start <= t <= end])
    periods = np.diff(rises)
    running = periods[periods < 1.5 / params.osc.freq]
    result = {
        "converter": converter,
        "record": record,
        "window": (start, end),
        "vout_v": waveform.mean(record.time, record.vout, start, end),
        "ripple_mv": 1e3 * float(vout.max() - vout.min()),
        "fsw_khz": 1e-3 / float(np.median(running)) if running.size >= 3 else float("nan"),
        "bursts": len(wakes),
        "burst_spacing_us": 1e6 * float(np.mean(np.diff(wakes))) if bursts else float("nan"),
        "vc_mean_v": waveform.mean(record.time, record.vc, start, end),
        "efficiency": efficiency(converter, record, iload, start, end),
    }
    return result


# ----------------------------------------------------------------------------
# Load steps
# ----------------------------------------------------------------------------

def load_step(params, first, second, at=200e-6, after=150e-6, rise=1e-6, vin=None, seed=1):
    """Load from first to second in a straight ramp; undershoot and recovery."""
    def load(t):
        if t <= at:
            return first
        if t >= at + rise:
            return second
        return first + (second - first) * (t - at) / rise

    converter = Converter(params, vin=vin, seed=seed)
    record = converter.run(load, at + after)
    time, vout = record.time, record.vout
    result = {
        "record": record,
        "vout_max_v": float(vout[time >= at].max()),
        "vout_min_v": float(vout[time >= at].min()),
        "undershoot_mv": step_measure.undershoot_mv(time, vout, at, 30e-6),
    }
    try:
        result["recovery_us"] = step_measure.recovery_us(time, vout, at)
    except waveform.MeasureError:
        result["recovery_us"] = float("nan")
    return result


# ----------------------------------------------------------------------------
# Loop margin
# ----------------------------------------------------------------------------

def fine_transfer(freq, values, points_per_decade=200):
    """Simulated transfer on a finer grid: splines of log magnitude and phase."""
    log_f = np.log10(freq)
    grid = np.arange(log_f[0], log_f[-1], 1 / points_per_decade)
    magnitude = CubicSpline(log_f, np.log(np.abs(values)))(grid)
    phase = CubicSpline(log_f, np.unwrap(np.angle(values)))(grid)
    return 10 ** grid, np.exp(magnitude + 1j * phase)


def loop_margin(params, iload, vin=None, vout=1.8):
    """Crossover and phase margin of the averaged loop at one load."""
    vin = params.vin if vin is None else vin
    freq, gc = fine_transfer(params.compensator_freq, params.compensator)
    point = loop.operating_point(params.board, params.switch, params.diode, vin, vout,
                                 iload, params.osc.freq)
    s = 2j * np.pi * freq
    plant = loop.plant(params.board, params.switch, params.diode, point, params.osc.freq, s)
    modulator = 1 / (params.ramp.peak - params.ramp.valley)
    delay = params.pwm.delay + params.switch.delay_off
    gain = loop.loop_gain(freq, gc, modulator, plant, delay)
    crossover, margin = loop.phase_margin(freq, gain)
    return {"crossover_hz": crossover, "pm_deg": margin, "ccm": point.ccm, "duty": point.duty}
