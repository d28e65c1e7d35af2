# ----------------------------------------------------------------------------
# network.py  loop network values fitted to simulated admittances
# ----------------------------------------------------------------------------
import csv
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares


class ParameterError(Exception):
    pass


@dataclass
class Network:
    r1: float       # VOUT to FB
    r2: float       # FB to GND
    r3: float       # input branch, in series with C3
    c3: float
    r4: float       # feedback branch, in series with C1
    c1: float
    c2: float       # FB to VC
    cfb: float      # FB to GND


# ----------------------------------------------------------------------------
# Admittances of the type III network
# ----------------------------------------------------------------------------

def y_input(net, s):
    """Current into FB per volt on VOUT: R1 beside R3 in series with C3."""
    return 1 / net.r1 + s * net.c3 / (1 + s * net.r3 * net.c3)


def y_feedback(net, s):
    """Current into FB per volt on VC: C2 beside R4 in series with C1."""
    return s * net.c2 + s * net.c1 / (1 + s * net.r4 * net.c1)


def y_ground(net, s):
    return 1 / net.r2 + s * net.cfb


def amplifier(gain, gbw_hz, s, pole2_hz=None):
    """Two-pole amplifier whose gain falls through 1 at gbw_hz.

    Without a second pole it is the one-pole amplifier A0/(1 + s A0/wu).
    """
    unity = 2 * np.pi * gbw_hz
    if pole2_hz is None:
        return gain / (1 + s * gain / unity)
    pole2 = 2 * np.pi * pole2_hz
    unity *= np.sqrt(1 + (2 * np.pi * gbw_hz / pole2) ** 2)
    return gain / ((1 + s * gain / unity) * (1 + s / pole2))


def compensator(net, gain, gbw_hz, s, pole2_hz=None):
    """VC/VOUT of the amplifier with FB at its inverting input.

    FB = (y1 VOUT + y2 VC)/(y1 + y2 + y0), VC = -A(s) FB for a small signal.
    """
    amp = amplifier(gain, gbw_hz, s, pole2_hz)
    y1, y2, y0 = y_input(net, s), y_feedback(net, s), y_ground(net, s)
    return -amp * y1 / (y1 + y0 + y2 * (1 + amp))


# ----------------------------------------------------------------------------
# Reading and fitting
# ----------------------------------------------------------------------------

def read_columns(path, names):
    """Columns of a comma-separated file with a header line, as float arrays."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    if len(rows) < 3:
        raise ParameterError(f"{path} holds fewer than two data rows")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise ParameterError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(row[header.index(name)]) for name in names]
                         for row in rows[1:] if row], dtype=float)
    except (ValueError, IndexError):
        raise ParameterError(f"{path} holds a line that is not numbers") from None
    if not np.all(np.isfinite(data)):
        raise ParameterError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ParameterError(f"{path}: frequency does not rise")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_admittances(path):
    names = ["freq_hz", "y1_re", "y1_im", "y2_re", "y2_im", "y0_re", "y0_im"]
    columns = read_columns(path, names)
    freq = columns["freq_hz"]
    return (freq,
            columns["y1_re"] + 1j * columns["y1_im"],
            columns["y2_re"] + 1j * columns["y2_im"],
            columns["y0_re"] + 1j * columns["y0_im"])


def read_transfer(path):
    columns = read_columns(path, ["freq_hz", "gc_re", "gc_im"])
    return columns["freq_hz"], columns["gc_re"] + 1j * columns["gc_im"]


def _fit(model, data, s, guess):
    """Least squares on the log of the values, in relative complex error."""
    def residual(log_values):
        error = model(np.exp(log_values), s) / data - 1
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log(guess), method="lm", xtol=1e-12)
    values = np.exp(result.x)
    worst = float(np.max(np.abs(model(values, s) / data - 1)))
    return values, worst


def fit_network(freq, y1, y2, y0, f_max=10e6):
    """Element values from the three admittances, below f_max.

    The poly resistors carry distributed capacitance, so the fit stops a
    decade above the amplifier's bandwidth. Returns the network and the
    worst relative error of the three fits.
    """
    keep = freq <= f_max
    if keep.sum() < 10:
        raise ParameterError("fewer than ten admittance points below the fit limit")
    freq, y1, y2, y0 = freq[keep], y1[keep], y2[keep], y0[keep]
    s = 2j * np.pi * freq
    if y1[0].real <= 0 or y0[0].real <= 0:
        raise ParameterError("the divider's admittance is not a positive conductance")

    # input branch: R1 from DC, R3 from the top, C3 from the corner
    r1 = 1 / y1[0].real
    r3 = 1 / max(y1[-1].real - 1 / r1, 1e-12)
    input_values, input_error = _fit(
        lambda v, s: 1 / v[0] + s * v[2] / (1 + s * v[1] * v[2]),
        y1, s, [r1, r3, 1e-11])

    # feedback branch: C1 from the low end, C2 and R4 from the top
    c1 = y2[0].imag / (2 * np.pi * freq[0])
    feedback_values, feedback_error = _fit(
        lambda v, s: s * v[2] + s * v[1] / (1 + s * v[0] * v[1]),
        y2, s, [1e6, max(c1, 1e-13), 1e-13])

    ground_values, ground_error = _fit(
        lambda v, s: 1 / v[0] + s * v[1], y0, s, [1 / y0[0].real, 1e-14])

    net = Network(r1=input_values[0], r3=input_values[1], c3=input_values[2],
                  r4=feedback_values[0], c1=feedback_values[1], c2=feedback_values[2],
                  r2=ground_values[0], cfb=ground_values[1])
    return net, max(input_error, feedback_error, ground_error)


def fit_second_pole(net, gain, gbw_hz, freq, transfer, f_max=1.5e6):
    """Second pole of the amplifier that best gives the simulated VC/VOUT.

    The amplifier's own loop through the network peaks near 300 kHz, which a
    one-pole amplifier misses by a factor of 1.7. The fit runs from 1 kHz to
    f_max and keeps the measured unity-gain frequency. Returns the pole in Hz
    and the worst relative error of the fitted transfer.
    """
    keep = (freq >= 1e3) & (freq <= f_max)
    if keep.sum() < 10:
        raise ParameterError("fewer than ten compensator points between 1 kHz and the fit limit")
    s = 2j * np.pi * freq[keep]
    data = transfer[keep]

    def residual(log_pole):
        error = compensator(net, gain, gbw_hz, s, np.exp(log_pole[0])) / data - 1
        return np.concatenate([error.real, error.imag])

    # kept between a third and a hundred times the unity-gain frequency
    bounds = (np.log(gbw_hz / 3), np.log(100 * gbw_hz))
    result = least_squares(residual, [np.log(3 * gbw_hz)], bounds=bounds)
    pole = float(np.exp(result.x[0]))
    worst = float(np.max(np.abs(compensator(net, gain, gbw_hz, s, pole) / data - 1)))
    return pole, worst
