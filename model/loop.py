# ----------------------------------------------------------------------------
# loop.py  averaged small-signal loop and its phase margin
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from model.network import ParameterError


@dataclass
class OperatingPoint:
    duty: float
    ccm: bool
    vin: float
    vout: float
    iload: float


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def operating_point(board, switch, diode, vin, vout, iload, fsw):
    """Duty and conduction mode of the averaged buck with its losses.

    CCM: D (Vin - I Ron) - (1 - D)(Vd + I Rd) = Vout + I Rdcr.
    DCM: the inductor's charge balance, D = sqrt(2 L fs Iload (Vout + Vd) /
    ((Vin - Vout) Vin')) with the diode's drop at the mean current.
    """
    vd, rd = diode.line(iload)
    duty_ccm = (vout + iload * board.dcr + vd + iload * rd) / (
        vin - iload * switch.ron + vd + iload * rd)
    ripple = (vin - vout) * duty_ccm / (board.inductance * fsw)
    if iload >= ripple / 2:
        return OperatingPoint(duty_ccm, True, vin, vout, iload)
    k = 2 * board.inductance * fsw
    duty_dcm = np.sqrt(k * iload * (vout + vd) / ((vin - vout) * (vin + vd)))
    return OperatingPoint(float(duty_dcm), False, vin, vout, iload)


# ----------------------------------------------------------------------------
# Control-to-output transfer
# ----------------------------------------------------------------------------

def output_impedance(board, iload, vout, s):
    """Output capacitor branch beside the load resistance."""
    capacitor = board.esr + 1 / (s * board.capacitance) + s * board.esl
    load = vout / max(iload, 1e-9)
    return capacitor * load / (capacitor + load)


def plant(board, switch, diode, point, fsw, s):
    """VOUT per unit duty.

    CCM: the averaged switch node gives Vin + Vd + I (Rd - Ron) per unit duty
    into the LC filter with its losses. DCM: the reduced-order model of the
    averaged switch (Fundamentals of Power Electronics, Erickson and
    Maksimovic, chapter 15), Gd0 = 2 Vout (1 - M)/(D (2 - M)) with the pole
    (2 - M)/((1 - M) R C) and the capacitor's ESR zero.
    """
    vd, rd = diode.line(point.iload)
    if point.ccm:
        source = point.vin + vd + point.iload * (rd - switch.ron)
        z_out = output_impedance(board, point.iload, point.vout, s)
        r_series = board.dcr + point.duty * switch.ron + (1 - point.duty) * rd
        return source * z_out / (z_out + s * board.inductance + r_series)
    ratio = point.vout / point.vin
    resistance = point.vout / point.iload
    gain = 2 * point.vout * (1 - ratio) / (point.duty * (2 - ratio))
    pole = (2 - ratio) / ((1 - ratio) * resistance * board.capacitance)
    zero = 1 / (board.esr * board.capacitance)
    high = 2 * fsw * np.pi / max(point.duty, 1e-3)
    return gain * (1 + s / zero) / ((1 + s / pole) * (1 + s / high))


# ----------------------------------------------------------------------------
# Loop gain and margin
# ----------------------------------------------------------------------------

def loop_gain(freq, compensator, modulator_gain, plant_values, delay):
    """Loop gain with the compensator's simulated VC/VOUT.

    VC falls as VOUT rises, so the loop gain is minus the product.
    """
    return -compensator * modulator_gain * plant_values * np.exp(-2j * np.pi * freq * delay)


def phase_margin(freq, gain):
    """Crossover frequency and phase margin at the last unity-gain crossing."""
    magnitude = np.abs(gain)
    above = magnitude >= 1
    if above.all() or not above.any():
        raise ParameterError("the loop gain never crosses unity inside the sweep")
    last = np.nonzero(above[:-1] & ~above[1:])[0][-1]
    log_f = np.log(freq[last:last + 2])
    log_m = np.log(magnitude[last:last + 2])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    crossover = float(np.exp(log_f[0] + fraction * (log_f[1] - log_f[0])))
    phase = np.unwrap(np.angle(gain))
    phase_at = phase[last] + fraction * (phase[last + 1] - phase[last])
    margin = 180 + np.degrees(phase_at)
    margin = (margin + 180) % 360 - 180
    return crossover, float(margin)
