"""Taylor cascades, the tuned load and tone amplitudes for the real-number model."""

import math

import numpy as np

from .common import MeasurementError

R_SOURCE = 50.0


def taylor(x, y, center, span, order=5):
    """Return (y1, y2, y3), the Taylor coefficients of y(x) about center from a polynomial fit."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    near = np.abs(x - center) <= span
    if np.count_nonzero(near) < order + 3:
        raise MeasurementError(
            f"only {np.count_nonzero(near)} sweep points within {span:g} of {center:g}")
    if not np.all(np.isfinite(y[near])):
        raise MeasurementError("sweep holds a value that is not finite")
    coefficients = np.polyfit(x[near] - center, y[near], order)[::-1]
    return coefficients[1], coefficients[2], coefficients[3]


def cascade(first, second):
    """Eq. 15 composition of two stages y = b(a(x)): returns (c1, c2, c3)."""
    a1, a2, a3 = first
    b1, b2, b3 = second
    c1 = a1 * b1
    c2 = a2 * b1 + a1 ** 2 * b2
    c3 = a3 * b1 + 2 * a1 * a2 * b2 + a1 ** 3 * b3
    return c1, c2, c3


def scale(stage, factor):
    """A linear gain after a stage: every coefficient times factor."""
    return tuple(factor * c for c in stage)


def refer_input(stage, factor):
    """A linear gain ahead of a stage, x = factor * u: coefficient n times factor^n."""
    c1, c2, c3 = stage
    return c1 * factor, c2 * factor ** 2, c3 * factor ** 3


def series_feedback(device, feedback):
    """Closed-loop coefficients of a transconductor whose current feeds back, v = u - f i."""
    d1, d2, d3 = device
    loop = d1 * feedback
    a1 = d1 / (1 + loop)
    a2 = d2 / (1 + loop) ** 3
    a3 = (d3 * (1 + loop) - 2 * d2 ** 2 * feedback) / (1 + loop) ** 5
    return a1, a2, a3


def current_stage(device, shunt):
    """A cascode passing its input current i1 with a shunt admittance at its source.

    The device gives g(v) and the source node takes h(v) = g(v) + shunt v, so the output
    current is g(h^-1(i1)), expanded by series reversion.
    """
    g1, g2, g3 = device
    h1, h2, h3 = g1 + shunt, g2, g3
    b1 = g1 / h1
    b2 = g2 / h1 ** 2 - g1 * h2 / h1 ** 3
    b3 = g3 / h1 ** 3 - 2 * g2 * h2 / h1 ** 4 + g1 * (2 * h2 ** 2 - h1 * h3) / h1 ** 5
    return b1, b2, b3


def tuned_gain(transconductance, transfer, *admittances):
    """Voltage gain of a transconductance into a node of summed admittances, then a transfer."""
    total = sum(admittances)
    if total == 0:
        raise MeasurementError("the node's admittances sum to zero")
    return transconductance * transfer / total


def iip3_amplitude(stage):
    """Input amplitude at the third-order intercept, 4/3 |c1 / c3| under the root."""
    c1, _, c3 = stage
    if c3 == 0:
        raise MeasurementError("third-order coefficient is zero, no intercept")
    return math.sqrt(4.0 / 3.0 * abs(c1 / c3))


def dbm(amplitude, resistance=R_SOURCE):
    """Available power in dBm of a matched input with this peak voltage (half the EMF)."""
    if amplitude <= 0:
        raise MeasurementError(f"amplitude must be positive, got {amplitude:g}")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


def shunt_noise_factor(conductance, transconductance, temperature, resistance=R_SOURCE, reference=290.0):
    """Noise factor added by a thermal conductance at a node fed by transconductance x EMF."""
    if transconductance == 0 or temperature <= 0:
        raise MeasurementError("need a nonzero transconductance and a positive temperature")
    return temperature / reference * conductance / (abs(transconductance) ** 2 * resistance)


def real_polynomial(stage, gain):
    """Real coefficients (k1, k2, k3) with k1 = gain and the stage's ratios c2/c1, c3/c1.

    Each ratio keeps its magnitude and the sign of its real part, so the intercept of the
    real polynomial equals that of the complex cascade.
    """
    c1, c2, c3 = stage
    if c1 == 0:
        raise MeasurementError("linear coefficient is zero")

    def signed(ratio):
        return math.copysign(abs(ratio), ratio.real if isinstance(ratio, complex) else ratio)

    return gain, gain * signed(c2 / c1), gain * signed(c3 / c1)


def time_series(t, y):
    """t and y as float arrays, of one length of at least two, with t strictly increasing."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size != y.size or t.size < 2:
        raise MeasurementError("need matching time and value arrays")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return t, y


def tone_amplitude(t, y, frequency, start, stop):
    """Peak amplitude of one tone over [start, stop), a whole number of its periods."""
    t, y = time_series(t, y)
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"window holds {periods:g} periods, need a whole number")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the data")
    count = max(64 * int(round(periods)), 2 * np.count_nonzero((t >= start) & (t < stop)))
    grid = start + (stop - start) * np.arange(count) / count
    values = np.interp(grid, t, y)
    phase = 2 * np.pi * frequency * grid
    return 2.0 * abs(np.mean(values * np.exp(-1j * phase)))


def worst_error(model, reference):
    """The difference model - reference of largest magnitude, with its sign, and its key."""
    keys = sorted(set(model) | set(reference))
    missing = [k for k in keys if k not in model or k not in reference]
    if missing or not keys:
        raise MeasurementError(f"no pair of figures for {missing or 'any key'}")
    errors = {k: model[k] - reference[k] for k in keys}
    if not all(math.isfinite(e) for e in errors.values()):
        raise MeasurementError("an error is not finite")
    key = max(keys, key=lambda k: abs(errors[k]))
    return errors[key], key


def tone_phasors(t, y, frequencies, start, stop):
    """Phasors c of y = sum Re(c exp(j w t)) over [start, stop), a whole number of periods of each tone.

    A frequency of 0 gives the mean, as a real number.
    """
    t, y = time_series(t, y)
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the data")
    span = stop - start
    highest = max(frequencies)
    for frequency in frequencies:
        periods = span * frequency
        if abs(periods - round(periods)) > 1e-6:
            raise MeasurementError(f"window holds {periods:g} periods of {frequency:g} Hz, need a whole number")
    count = max(64 * int(round(span * highest)), 2 * np.count_nonzero((t >= start) & (t < stop)), 64)
    grid = start + span * np.arange(count) / count
    values = np.interp(grid, t, y)
    found = {}
    for frequency in frequencies:
        if frequency == 0:
            found[frequency] = float(np.mean(values))
        else:
            found[frequency] = complex(2.0 * np.mean(values * np.exp(-2j * np.pi * frequency * grid)))
    return found


def intermodulation(phasors, first, second, amplitude):
    """(C1, C3) of a two-tone response, each tone amplitude * sin(w t) at the input.

    C1 is the response at the first tone per input phasor, C3 the worse third-order product
    per (3/4) u^2 conj(u), so a memoryless k1 x + k3 x^3 gives (k1, k3).
    """
    if amplitude <= 0:
        raise MeasurementError(f"amplitude must be positive, got {amplitude:g}")
    u = -1j * amplitude
    low, high = 2 * first - second, 2 * second - first
    missing = [f for f in (first, second, low, high) if f not in phasors]
    if missing:
        raise MeasurementError(f"no phasor at {missing} Hz")
    linear = phasors[first] / u
    product = max((phasors[low], phasors[high]), key=abs)
    third = product / (0.75 * u * u * np.conj(u))
    if linear == 0:
        raise MeasurementError("no response at the first tone")
    return complex(linear), complex(third)


def sine_sources(prefix, plus, minus, phasors, kind="v"):
    """SPICE lines for a chain of sine sources from plus to minus that together make the phasors.

    A voltage chain puts the sources in series (kind "v"); current sources (kind "i") are
    placed side by side. A frequency of 0 is the DC value.
    """
    if kind not in ("v", "i"):
        raise ValueError(f"kind must be v or i, got {kind}")
    tones = [(f, c) for f, c in sorted(phasors.items()) if f != 0]
    dc = float(np.real(phasors.get(0, 0.0)))
    lines = []
    nodes = [plus] + [f"{prefix}_{index}" for index in range(len(tones))] + [minus]
    if kind == "i":
        nodes = [plus] * (len(tones) + 1) + [minus]
    # Re(c exp(j w t)) = |c| sin(w t + arg c + 90 degrees)
    for index, (frequency, phasor) in enumerate(tones):
        low = nodes[index + 1] if kind == "v" else minus
        lines.append(f"{kind}{prefix}{index} {nodes[index]} {low} dc 0 "
                     f"sin(0 {abs(phasor):.9g} {frequency:.9g} 0 0 {math.degrees(np.angle(phasor)) + 90:.9g})")
    last = nodes[len(tones)] if kind == "v" else plus
    lines.append(f"{kind}{prefix}dc {last} {minus} dc {dc:.9g}")
    return lines
