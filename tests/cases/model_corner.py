# ----------------------------------------------------------------------------
# model_corner.py  synthetic corner for the model tests
# ----------------------------------------------------------------------------
import json
import os

import numpy as np

from model import network

# The loop network's drawn values and round block figures near the typical
# corner's; the tests know these answers.
NETWORK = network.Network(r1=1.0e6, r2=0.8e6, r3=40e3, c3=8.84e-12, r4=1.0e6,
                          c1=8.84e-12, c2=0.16e-12, cfb=20e-15)

PARAMS = {
    "corner":      {"name": "tt", "vin": 3.6, "vdd18": 1.8, "temp": 27.0},
    "osc":         {"freq_hz": 590e3, "clk_high_s": 60e-9, "wake_s": 0.15e-6},
    "ramp":        {"valley_v": 0.30, "peak_v": 0.89, "vlo_v": 0.30, "first_slope_ratio": 0.8},
    "pwm_cmp":     {"offset_v": 0.0, "delay_s": 25e-9, "noise_v": 0.2e-3},
    "mode_cmp":    {"trip_rising_v": 0.105, "trip_falling_v": 0.100, "delay_s": 0.3e-6,
                    "noise_v": 0.2e-3},
    "error_amp":   {"gain_db": 110.0, "gbw_hz": 3.2e6, "vout_balance_v": 1.8},
    "floor":       {"auto_v": 0.07, "forced_v": -0.047},
    "switch":      {"ron_ohm": 0.35, "qg_c": 60e-12, "delay_on_s": 5e-9, "delay_off_s": 4e-9},
    "supply":      {"idle_vin_a": 16e-6, "idle_vdd18_a": 0.5e-6, "run_vin_a": 60e-6,
                    "run_vdd18_a": 5e-6},
    "diode":       {"current_a": [1e-3, 3e-3, 10e-3, 30e-3, 100e-3, 300e-3],
                    "voltage_v": [0.080, 0.110, 0.145, 0.190, 0.270, 0.390]},
    "network":     {"file": "network.csv"},
    "compensator": {"file": "compensator.csv"},
}


def write(folder, params=None, net=NETWORK):
    """Write params.json and the two tables of a synthetic corner."""
    os.makedirs(folder, exist_ok=True)
    params = PARAMS if params is None else params
    with open(os.path.join(folder, "params.json"), "w") as handle:
        json.dump(params, handle, indent=1)

    freq = np.logspace(0, 8, 81)
    s = 2j * np.pi * freq
    y1, y2, y0 = network.y_input(net, s), network.y_feedback(net, s), network.y_ground(net, s)
    with open(os.path.join(folder, "network.csv"), "w") as handle:
        handle.write("freq_hz,y1_re,y1_im,y2_re,y2_im,y0_re,y0_im\n")
        for row in zip(freq, y1, y2, y0):
            handle.write(f"{row[0]:.6e},{row[1].real:.9e},{row[1].imag:.9e},"
                         f"{row[2].real:.9e},{row[2].imag:.9e},"
                         f"{row[3].real:.9e},{row[3].imag:.9e}\n")

    amp = params["error_amp"]
    gc = network.compensator(net, 10 ** (amp["gain_db"] / 20), amp["gbw_hz"], s)
    with open(os.path.join(folder, "compensator.csv"), "w") as handle:
        handle.write("freq_hz,gc_re,gc_im\n")
        for f, g in zip(freq, gc):
            handle.write(f"{f:.6e},{g.real:.9e},{g.imag:.9e}\n")
    return folder
