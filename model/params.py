# ----------------------------------------------------------------------------
# params.py  block parameters of one corner, from params.json
# ----------------------------------------------------------------------------
import json
import math
import os
from dataclasses import dataclass, field

import numpy as np

from model import network
from model.network import ParameterError


# ----------------------------------------------------------------------------
# Board parts, as in the benches
# ----------------------------------------------------------------------------

@dataclass
class Board:
    inductance: float
    dcr: float
    capacitance: float
    esr: float
    esl: float


BOARD = Board(inductance=4.7e-6, dcr=0.15, capacitance=22e-6, esr=5e-3, esl=0.5e-9)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

@dataclass
class Oscillator:
    freq: float
    clk_high: float
    wake: float


@dataclass
class Ramp:
    valley: float
    peak: float
    vlo: float
    first_ratio: float          # first ramp of a burst against a settled one


@dataclass
class PwmComparator:
    offset: float
    delay: float
    noise: float


@dataclass
class ModeComparator:
    trip_rising: float
    trip_falling: float
    delay: float
    noise: float


@dataclass
class Amplifier:
    gain: float
    gbw: float
    vout_balance: float
    pole2: float = None         # Hz, fitted to the simulated compensator
    pole2_error: float = 0.0


@dataclass
class Floor:
    auto: float
    forced: float


@dataclass
class Switch:
    ron: float
    qg: float
    delay_on: float
    delay_off: float


@dataclass
class Supply:
    idle_vin: float
    idle_vdd18: float
    run_vin: float
    run_vdd18: float


class Diode:
    """Forward drop as straight segments between the simulated points."""

    def __init__(self, current, voltage):
        current = np.asarray(current, dtype=float)
        voltage = np.asarray(voltage, dtype=float)
        if current.size < 4 or current.size != voltage.size:
            raise ParameterError("the diode curve needs four or more matching points")
        if np.any(np.diff(current) <= 0) or np.any(np.diff(voltage) <= 0):
            raise ParameterError("the diode curve does not rise")
        self.current = current
        self.voltage = voltage

    def segment(self, current):
        """Index of the segment that holds the current (end segments extend)."""
        index = int(np.searchsorted(self.current, current)) - 1
        return min(max(index, 0), self.current.size - 2)

    def line(self, current):
        """Drop at zero current and slope of the segment: V = v0 + r I."""
        index = self.segment(current)
        slope = (self.voltage[index + 1] - self.voltage[index]) / (
            self.current[index + 1] - self.current[index])
        return float(self.voltage[index] - slope * self.current[index]), float(slope)

    def drop(self, current):
        """Forward drop at one current or an array of them."""
        current = np.asarray(current, dtype=float)
        index = np.clip(np.searchsorted(self.current, current) - 1, 0, self.current.size - 2)
        slope = (self.voltage[index + 1] - self.voltage[index]) / (
            self.current[index + 1] - self.current[index])
        return self.voltage[index] + slope * (current - self.current[index])


@dataclass
class Params:
    corner: dict
    vin: float
    vdd18: float
    osc: Oscillator
    ramp: Ramp
    pwm: PwmComparator
    mode: ModeComparator
    amplifier: Amplifier
    floor: Floor
    switch: Switch
    supply: Supply
    diode: Diode
    network: network.Network
    network_error: float
    compensator_freq: np.ndarray
    compensator: np.ndarray
    board: Board = field(default_factory=lambda: BOARD)


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def _number(section, data, key, positive=False):
    try:
        value = data[section][key]
    except (KeyError, TypeError):
        raise ParameterError(f"params.json has no {section}.{key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{section}.{key} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{section}.{key} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{section}.{key} must be positive, is {value}")
    return value


def load(folder):
    """Parameters of one corner from folder/params.json and its two tables."""
    path = os.path.join(folder, "params.json")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path} does not hold an object")

    osc = Oscillator(*(_number("osc", data, key, True)
                       for key in ("freq_hz", "clk_high_s", "wake_s")))
    ramp = Ramp(*(_number("ramp", data, key, True)
                  for key in ("valley_v", "peak_v", "vlo_v", "first_slope_ratio")))
    if ramp.peak <= ramp.valley + 0.1:
        raise ParameterError(f"ramp peak {ramp.peak} V is not above its valley {ramp.valley} V")
    if osc.clk_high >= 0.5 / osc.freq:
        raise ParameterError("the clock's high time is half a period or more")
    pwm = PwmComparator(_number("pwm_cmp", data, "offset_v"),
                        _number("pwm_cmp", data, "delay_s", True),
                        _number("pwm_cmp", data, "noise_v", True))
    mode = ModeComparator(*(_number("mode_cmp", data, key, True) for key in
                            ("trip_rising_v", "trip_falling_v", "delay_s", "noise_v")))
    if mode.trip_falling > mode.trip_rising:
        raise ParameterError("the mode comparator's falling trip lies above its rising trip")
    amplifier = Amplifier(10 ** (_number("error_amp", data, "gain_db", True) / 20),
                          _number("error_amp", data, "gbw_hz", True),
                          _number("error_amp", data, "vout_balance_v", True))
    floor = Floor(_number("floor", data, "auto_v"), _number("floor", data, "forced_v"))
    switch = Switch(*(_number("switch", data, key, True)
                      for key in ("ron_ohm", "qg_c", "delay_on_s", "delay_off_s")))
    supply = Supply(*(_number("supply", data, key, True) for key in
                      ("idle_vin_a", "idle_vdd18_a", "run_vin_a", "run_vdd18_a")))
    try:
        diode = Diode(data["diode"]["current_a"], data["diode"]["voltage_v"])
    except (KeyError, TypeError, ValueError):
        raise ParameterError("params.json has no usable diode curve") from None

    tables = {}
    for name in ("network", "compensator"):
        try:
            tables[name] = os.path.join(folder, data[name]["file"])
        except (KeyError, TypeError):
            raise ParameterError(f"params.json names no {name} file") from None
    freq, y1, y2, y0 = network.read_admittances(tables["network"])
    net, error = network.fit_network(freq, y1, y2, y0)
    compensator_freq, compensator = network.read_transfer(tables["compensator"])
    amplifier.pole2, amplifier.pole2_error = network.fit_second_pole(
        net, amplifier.gain, amplifier.gbw, compensator_freq, compensator)

    return Params(corner=data.get("corner", {}),
                  vin=_number("corner", data, "vin", True),
                  vdd18=_number("corner", data, "vdd18", True),
                  osc=osc, ramp=ramp, pwm=pwm, mode=mode, amplifier=amplifier,
                  floor=floor, switch=switch, supply=supply, diode=diode,
                  network=net, network_error=error,
                  compensator_freq=compensator_freq, compensator=compensator)
