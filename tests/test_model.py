# ----------------------------------------------------------------------------
# test_model.py  the cycle-by-cycle model against known answers
# ----------------------------------------------------------------------------
import copy
import dataclasses
import json
import math
import os

import numpy as np
import pytest

from model import figures, loop, network, params
from model.network import ParameterError
from tests.cases import model_corner as model_cases

LOSSLESS = params.Board(inductance=4.7e-6, dcr=1e-6, capacitance=22e-6, esr=1e-6, esl=0.0)


def near_ideal(tmp_path):
    """The synthetic corner with a switch, diode and controller that lose nothing."""
    case = copy.deepcopy(model_cases.PARAMS)
    case["switch"].update(ron_ohm=1e-6, qg_c=1e-18)
    case["supply"] = {key: 1e-15 for key in case["supply"]}
    case["diode"] = {"current_a": [1e-3, 1e-2, 1e-1, 1.0],
                     "voltage_v": [1e-6, 2e-6, 3e-6, 4e-6]}
    corner = params.load(model_cases.write(str(tmp_path), case))
    return dataclasses.replace(corner, board=LOSSLESS)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return params.load(model_cases.write(str(tmp_path_factory.mktemp("typical"))))


# ----------------------------------------------------------------------------
# Averaged buck
# ----------------------------------------------------------------------------

def test_ccm_duty_of_an_ideal_buck(tmp_path):
    corner = near_ideal(tmp_path)
    point = loop.operating_point(corner.board, corner.switch, corner.diode, 3.6, 1.8, 0.3, 590e3)
    assert point.ccm
    assert point.duty == pytest.approx(0.5, abs=1e-4)


def test_dcm_duty_and_boundary_of_an_ideal_buck(tmp_path):
    corner = near_ideal(tmp_path)
    l, f = corner.board.inductance, 590e3
    boundary = (3.6 - 1.8) * 0.5 / (2 * l * f)
    assert boundary == pytest.approx(0.1623, rel=1e-3)

    above = loop.operating_point(corner.board, corner.switch, corner.diode, 3.6, 1.8,
                                 1.01 * boundary, f)
    below = loop.operating_point(corner.board, corner.switch, corner.diode, 3.6, 1.8,
                                 0.99 * boundary, f)
    assert above.ccm and not below.ccm

    point = loop.operating_point(corner.board, corner.switch, corner.diode, 3.6, 1.8, 0.04, f)
    expected = math.sqrt(2 * l * f * 0.04 * 1.8 / (3.6 * 1.8))
    assert point.duty == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(0.248, abs=1e-3)


def on_fraction(result):
    record = result["record"]
    start, end = result["window"]
    on = (record.phase == 1).astype(float)
    return figures._interval_sum(record, on, start, end) / (end - start)


def test_cycle_model_duty_in_ccm_and_dcm(tmp_path):
    corner = near_ideal(tmp_path)
    ccm = figures.steady(corner, 0.3, mode=1, settle=200e-6, window=50e-6)
    assert ccm["vout_v"] == pytest.approx(1.8, abs=2e-3)
    assert on_fraction(ccm) == pytest.approx(0.5, abs=0.01)

    dcm = figures.steady(corner, 0.04, mode=1, settle=200e-6, window=50e-6)
    assert on_fraction(dcm) == pytest.approx(0.248, abs=0.01)


def test_lossless_converter_is_fully_efficient(tmp_path):
    corner = near_ideal(tmp_path)
    result = figures.steady(corner, 0.15, mode=1, settle=200e-6, window=50e-6)
    assert result["efficiency"].percent == pytest.approx(100, abs=0.3)


def test_losses_add_up(typical):
    result = figures.steady(typical, 50e-3, settle=200e-6, window=50e-6)
    eff = result["efficiency"]
    assert 80 < eff.percent < 95
    lost = eff.input_w - eff.output_w - eff.stored_w
    assert sum(eff.losses.values()) == pytest.approx(lost, rel=0.02)


# ----------------------------------------------------------------------------
# Network and loop
# ----------------------------------------------------------------------------

def test_network_admittance_against_its_formula():
    net = model_cases.NETWORK
    f = 18e3
    s = 2j * np.pi * f
    zc3 = 1 / (s * 8.84e-12)
    assert network.y_input(net, s) == pytest.approx(1 / 1e6 + 1 / (40e3 + zc3), rel=1e-9)
    # the input branch's zero and pole
    zero = 1 / (2 * np.pi * (1e6 + 40e3) * 8.84e-12)
    pole = 1 / (2 * np.pi * 40e3 * 8.84e-12)
    assert zero == pytest.approx(17.3e3, rel=0.01) and pole == pytest.approx(450e3, rel=0.01)


def test_compensator_with_a_large_gain_is_the_impedance_ratio():
    net = model_cases.NETWORK
    s = 2j * np.pi * np.array([100.0, 18e3, 300e3])
    ideal = -network.y_input(net, s) / network.y_feedback(net, s)
    assert network.compensator(net, 1e9, 1e12, s) == pytest.approx(ideal, rel=1e-4)
    # at 100 Hz it is an integrator of 1/(R1 (C1 + C2)), inverting
    assert abs(ideal[0]) == pytest.approx(1 / (2 * np.pi * 100 * 1e6 * 9.0e-12), rel=0.01)
    assert np.angle(ideal[0], deg=True) == pytest.approx(90, abs=2)


def test_network_fit_returns_the_elements():
    net = model_cases.NETWORK
    freq = np.logspace(0, 8, 81)
    s = 2j * np.pi * freq
    fitted, error = network.fit_network(freq, network.y_input(net, s),
                                        network.y_feedback(net, s), network.y_ground(net, s))
    assert error < 1e-4
    for name in ("r1", "r2", "r3", "r4", "c1", "c2", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(net, name), rel=1e-3)


def test_phase_margin_of_an_integrator_with_delay():
    freq = np.logspace(2, 7, 2001)
    s = 2j * np.pi * freq
    crossing = 50e3
    gain = (2 * np.pi * crossing / s) * np.exp(-s * 1e-6)
    found, margin = loop.phase_margin(freq, gain)
    assert found == pytest.approx(crossing, rel=1e-3)
    assert margin == pytest.approx(90 - 360 * crossing * 1e-6, abs=0.2)
    # a positive loop has no margin
    _, flipped = loop.phase_margin(freq, -gain)
    assert flipped == pytest.approx(margin - 180, abs=0.2)


def test_loop_margin_of_the_drawn_network(typical):
    result = figures.loop_margin(typical, 0.15, vin=2.7)
    assert result["ccm"]
    assert 40e3 < result["crossover_hz"] < 150e3
    assert 45 < result["pm_deg"] < 75
    # a tenth of C3 removes the input zero and the margin with it
    net = dataclasses.replace(model_cases.NETWORK, c3=model_cases.NETWORK.c3 / 10)
    freq = typical.compensator_freq
    weak = dataclasses.replace(typical, compensator=network.compensator(
        net, typical.amplifier.gain, typical.amplifier.gbw, 2j * np.pi * freq))
    assert figures.loop_margin(weak, 0.15, vin=2.7)["pm_deg"] < result["pm_deg"] - 20


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_missing_folder_fails(tmp_path):
    with pytest.raises(ParameterError):
        params.load(str(tmp_path / "absent"))


def test_missing_key_fails(tmp_path):
    case = copy.deepcopy(model_cases.PARAMS)
    del case["pwm_cmp"]["delay_s"]
    with pytest.raises(ParameterError, match="pwm_cmp.delay_s"):
        params.load(model_cases.write(str(tmp_path), case))


@pytest.mark.parametrize("value", [float("nan"), "fast", None, True])
def test_garbled_value_fails(tmp_path, value):
    case = copy.deepcopy(model_cases.PARAMS)
    case["osc"]["freq_hz"] = value
    folder = model_cases.write(str(tmp_path), case)
    with pytest.raises(ParameterError):
        params.load(folder)


def test_garbled_json_fails(tmp_path):
    folder = model_cases.write(str(tmp_path))
    with open(os.path.join(folder, "params.json"), "w") as handle:
        handle.write('{"osc": {"freq_hz": 5')
    with pytest.raises(ParameterError):
        params.load(folder)


def test_garbled_table_fails(tmp_path):
    folder = model_cases.write(str(tmp_path))
    path = os.path.join(folder, "compensator.csv")
    lines = open(path).read().splitlines()
    lines[5] = "1e3,nan?,0"
    open(path, "w").write("\n".join(lines))
    with pytest.raises(ParameterError):
        params.load(folder)


def test_missing_table_fails(tmp_path):
    folder = model_cases.write(str(tmp_path))
    os.remove(os.path.join(folder, "network.csv"))
    with pytest.raises(ParameterError):
        params.load(folder)


def test_inverted_ramp_fails(tmp_path):
    case = copy.deepcopy(model_cases.PARAMS)
    case["ramp"].update(valley_v=0.9, peak_v=0.3)
    with pytest.raises(ParameterError):
        params.load(model_cases.write(str(tmp_path), case))
