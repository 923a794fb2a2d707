"""Known-answer tests for naikor_rf.cascade."""

import math

import numpy as np
import pytest

from naikor_rf import MeasurementError
from naikor_rf import cascade


def numeric_taylor(function, span=1e-2, count=401):
    x = np.linspace(-span, span, count)
    return cascade.taylor(x, np.array([function(v) for v in x]), 0.0, span, order=7)


def test_taylor_reads_a_known_cubic_about_its_center():
    x = np.linspace(0.2, 0.6, 401)
    u = x - 0.45
    y = 1.0 + 2.0 * u + 3.0 * u ** 2 - 4.0 * u ** 3
    assert np.allclose(cascade.taylor(x, y, 0.45, 0.05), (2.0, 3.0, -4.0), rtol=1e-6)


def test_taylor_fails_with_too_few_points():
    with pytest.raises(MeasurementError):
        cascade.taylor([0.0, 0.01, 0.02], [0.0, 1.0, 2.0], 0.01, 0.04)


def test_cascade_matches_the_equation():
    assert np.allclose(cascade.cascade((2.0, 0.5, -1.0), (3.0, 0.2, 0.1)), (6.0, 2.3, -1.8))


def test_cascade_matches_composed_polynomials():
    first, second = (2.0, 0.5, -1.0), (3.0, -0.2, 0.4)

    def stage(c, x):
        return c[0] * x + c[1] * x ** 2 + c[2] * x ** 3

    found = numeric_taylor(lambda x: stage(second, stage(first, x)))
    assert np.allclose(found, cascade.cascade(first, second), rtol=1e-4)


def test_order_of_stages_matters():
    assert cascade.cascade((2.0, 0.5, -1.0), (3.0, 0.2, 0.1))[2] != \
        cascade.cascade((3.0, 0.2, 0.1), (2.0, 0.5, -1.0))[2]


def test_scale_and_refer_input():
    assert cascade.scale((1.0, 2.0, 3.0), 2.0) == (2.0, 4.0, 6.0)
    assert cascade.refer_input((1.0, 2.0, 3.0), 2.0) == (2.0, 8.0, 24.0)


def test_series_feedback_matches_a_solved_loop():
    device, feedback = (0.06, 0.4, 1.0), 20.0

    def closed(u):
        v = u
        for _ in range(200):
            v = u - feedback * (device[0] * v + device[1] * v ** 2 + device[2] * v ** 3)
            v = 0.5 * v + 0.5 * (u - feedback * (device[0] * v + device[1] * v ** 2 + device[2] * v ** 3))
        return device[0] * v + device[1] * v ** 2 + device[2] * v ** 3

    found = numeric_taylor(closed, span=2e-3)
    assert np.allclose(found, cascade.series_feedback(device, feedback), rtol=1e-3)


def test_series_feedback_without_feedback_is_the_device():
    assert np.allclose(cascade.series_feedback((0.06, 0.4, 1.0), 0.0), (0.06, 0.4, 1.0))


def test_current_stage_matches_a_reverted_series():
    device, shunt = (0.06, 0.3, 0.5), 0.02

    def output(i1):
        v = i1 / (device[0] + shunt)
        for _ in range(100):
            v -= (device[0] * v + device[1] * v ** 2 + device[2] * v ** 3 + shunt * v - i1) / \
                 (device[0] + 2 * device[1] * v + 3 * device[2] * v ** 2 + shunt)
        return device[0] * v + device[1] * v ** 2 + device[2] * v ** 3

    found = numeric_taylor(output, span=2e-3)
    assert np.allclose(found, cascade.current_stage(device, shunt), rtol=1e-3)


def test_current_stage_without_shunt_passes_its_current():
    assert np.allclose(cascade.current_stage((0.06, 0.3, 0.5), 0.0), (1.0, 0.0, 0.0), atol=1e-12)


def test_tuned_gain():
    assert cascade.tuned_gain(0.05, 0.75, 0.004, 0.006) == pytest.approx(3.75)
    with pytest.raises(MeasurementError):
        cascade.tuned_gain(0.05, 0.75, 0.01, -0.01)


def test_intercept_of_a_known_cubic():
    amplitude = cascade.iip3_amplitude((10.0, 3.0, -40.0))
    assert amplitude == pytest.approx(math.sqrt(1 / 3))
    assert cascade.dbm(amplitude) == pytest.approx(5.229, abs=1e-3)
    assert cascade.dbm(0.01) == pytest.approx(-30.0)
    with pytest.raises(MeasurementError):
        cascade.iip3_amplitude((10.0, 3.0, 0.0))
    with pytest.raises(MeasurementError):
        cascade.dbm(0.0)


def test_shunt_noise_factor():
    # 10 mS behind 0.1 A per volt of EMF adds 0.01 / (0.01 x 50) = 0.02 at 290 K
    assert cascade.shunt_noise_factor(0.01, 0.1, 290.0) == pytest.approx(0.02)
    assert cascade.shunt_noise_factor(0.01, 0.05, 580.0) == pytest.approx(0.16)
    with pytest.raises(MeasurementError):
        cascade.shunt_noise_factor(0.01, 0.0, 290.0)


def test_real_polynomial_keeps_magnitudes_and_signs():
    assert cascade.real_polynomial((2.0, -1.0, -4.0), 8.0) == (8.0, -4.0, -16.0)
    k = cascade.real_polynomial((2j, 2 - 1.5j, -3 + 4j), 10.0)
    assert k[0] == 10.0
    assert k[1] == pytest.approx(-12.5)  # (2 - 1.5j) / 2j = -0.75 - 1j
    assert k[2] == pytest.approx(25.0)  # (-3 + 4j) / 2j = 2 + 1.5j


def test_tone_amplitude_beside_a_second_tone():
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate([[0.0, 400e-9], rng.uniform(0, 400e-9, 200000)]))
    y = 0.3 * np.sin(2 * np.pi * 1.9e9 * t + 0.4) + 0.1 * np.sin(2 * np.pi * 1.905e9 * t) + 0.05
    assert cascade.tone_amplitude(t, y, 1.9e9, 100e-9, 300e-9) == pytest.approx(0.3, rel=2e-3)


def test_tone_amplitude_refuses_a_bad_window():
    t = np.linspace(0, 400e-9, 40001)
    y = np.sin(2 * np.pi * 1.9e9 * t)
    with pytest.raises(MeasurementError):
        cascade.tone_amplitude(t, y, 1.9e9, 100e-9, 300.1e-9)
    with pytest.raises(MeasurementError):
        cascade.tone_amplitude(t, y, 1.9e9, 300e-9, 500e-9)
    with pytest.raises(MeasurementError):
        cascade.tone_amplitude(t[::-1], y, 1.9e9, 100e-9, 300e-9)


@pytest.mark.parametrize("model, reference, expected", [
    ({0: 10.2, 4: 17.6, 7: 19.4}, {0: 10.0, 4: 18.0, 7: 19.3}, (-0.4, 4)),
    ({0: 10.0, 4: 18.4, 7: 19.3}, {0: 10.2, 4: 18.0, 7: 19.4}, (0.4, 4)),
    ({0: 10.5, 7: 19.0}, {0: 10.0, 7: 19.3}, (0.5, 0)),
    ({0: 10.0, 7: 19.5}, {0: 10.3, 7: 19.0}, (0.5, 7)),
])
def test_worst_error_keeps_its_sign(model, reference, expected):
    error, key = cascade.worst_error(model, reference)
    assert (round(error, 9), key) == expected


def test_worst_error_needs_every_pair():
    with pytest.raises(MeasurementError):
        cascade.worst_error({0: 10.0, 4: 18.0}, {0: 10.0})
    with pytest.raises(MeasurementError):
        cascade.worst_error({}, {})


def two_tone_wave(t, amplitude, k1, k3, first=1.895e9, second=1.905e9):
    x = amplitude * np.sin(2 * np.pi * first * t) + amplitude * np.sin(2 * np.pi * second * t)
    return k1 * x + k3 * x ** 3


def test_tone_phasors_of_known_sines():
    t = np.arange(0, 300e-9 + 1e-12, 1e-12)
    y = 0.3 + 0.02 * np.cos(2 * np.pi * 1.9e9 * t + 0.5) - 1e-4 * np.sin(2 * np.pi * 10e6 * t)
    found = cascade.tone_phasors(t, y, (0.0, 1.9e9, 10e6, 1.895e9), 100e-9, 300e-9)
    assert found[0.0] == pytest.approx(0.3, abs=1e-9)
    assert found[1.9e9] == pytest.approx(0.02 * np.exp(0.5j), rel=1e-4)
    assert found[10e6] == pytest.approx(1e-4j, abs=1e-9)
    assert abs(found[1.895e9]) < 1e-6


def test_tone_phasors_refuse_a_broken_window():
    t = np.arange(0, 400e-9 + 1e-12, 2e-12)
    with pytest.raises(MeasurementError):
        cascade.tone_phasors(t, np.sin(2 * np.pi * 1.895e9 * t), (1.895e9,), 100e-9, 200e-9)
    with pytest.raises(MeasurementError):
        cascade.tone_phasors(t, np.sin(2 * np.pi * 1.9e9 * t), (1.9e9,), 100e-9, 500e-9)


@pytest.mark.parametrize("k1, k3", [(8.0, -40.0), (3.0, 25.0)])
def test_intermodulation_of_a_known_cubic(k1, k3):
    t = np.arange(0, 300e-9 + 1e-12, 1e-12)
    amplitude = 3e-3
    y = two_tone_wave(t, amplitude, k1, k3)
    found = cascade.tone_phasors(t, y, (1.895e9, 1.905e9, 1.885e9, 1.915e9), 100e-9, 300e-9)
    linear, third = cascade.intermodulation(found, 1.895e9, 1.905e9, amplitude)
    assert linear == pytest.approx(k1 + 9 / 4 * k3 * amplitude ** 2, rel=1e-4)
    assert third == pytest.approx(k3, rel=1e-4)


def test_intermodulation_needs_its_products():
    with pytest.raises(MeasurementError):
        cascade.intermodulation({1.895e9: 1j, 1.905e9: 1j}, 1.895e9, 1.905e9, 1e-3)
    with pytest.raises(MeasurementError):
        cascade.intermodulation({1.895e9: 1j, 1.905e9: 1j, 1.885e9: 0, 1.915e9: 0}, 1.895e9, 1.905e9, 0.0)


def evaluate_sines(lines, t):
    """The sum of ngspice sin(0 VA F 0 0 PHASE) sources and the DC one, as the lines give them."""
    total = np.zeros_like(t)
    for line in lines:
        words = line.replace("(", " ").replace(")", " ").split()
        if "sin" in words:
            at = words.index("sin")
            amplitude, frequency, phase = float(words[at + 2]), float(words[at + 3]), float(words[at + 6])
            total += amplitude * np.sin(2 * np.pi * frequency * t + np.radians(phase))
        else:
            total += float(words[-1])
    return total


@pytest.mark.parametrize("kind", ["v", "i"])
def test_sine_sources_make_their_phasors(kind):
    phasors = {0.0: 1.17, 1.9e9: 0.02 - 0.01j, 10e6: -3e-4j}
    lines = cascade.sine_sources("d2", "top", "0", phasors, kind=kind)
    t = np.arange(0, 100e-9 + 1e-12, 1e-12)
    found = cascade.tone_phasors(t, evaluate_sines(lines, t), (0.0, 1.9e9, 10e6), 0.0, 100e-9)
    for frequency, phasor in phasors.items():
        assert found[frequency] == pytest.approx(phasor, rel=1e-4)


def test_sine_sources_chain_in_series_and_stand_side_by_side():
    series = cascade.sine_sources("d2", "top", "0", {0.0: 1.0, 1e9: 1.0, 2e9: 1.0})
    assert [line.split()[1:3] for line in series] == [["top", "d2_0"], ["d2_0", "d2_1"], ["d2_1", "0"]]
    parallel = cascade.sine_sources("core", "d2", "0", {0.0: 1e-3, 1e9: 1e-4}, kind="i")
    assert all(line.split()[1:3] == ["d2", "0"] for line in parallel)
    with pytest.raises(ValueError):
        cascade.sine_sources("x", "a", "b", {}, kind="r")
