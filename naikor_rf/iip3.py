"""IIP3 from a two-tone transient, worst of the two IM3 products."""

import math
from fractions import Fraction

import numpy as np

from .common import MeasurementError, Parser, check_increasing, finite_float, read_wrdata, run_cli

SAMPLES_PER_PERIOD = 32  # resampling density, per period of the highest IM3 product
MIN_STEPS_PER_PERIOD = 20  # coarser transient steps make linear resampling too noisy


def read_transient(path):
    """Return (time, value) arrays from ``wrdata FILE v(out)``."""
    data, _ = read_wrdata(path, 2)
    check_increasing(data[:, 0], "time", path)
    return data[:, 0], data[:, 1]


def base_period(f1, f2):
    """Shortest window holding whole periods of f1 and f2: 1 / gcd(f1, f2)."""
    a, b = Fraction(repr(float(f1))), Fraction(repr(float(f2)))
    den = a.denominator * b.denominator // math.gcd(a.denominator, b.denominator)
    gcd = Fraction(math.gcd(int(a * den), int(b * den)), den)
    return float(1 / gcd)


def choose_window(t, start, stop, period):
    """Return (start, stop): a whole number of periods inside the data."""
    tol = 1e-6 * period
    if start < t[0] - tol:
        raise MeasurementError(f"start {start:g} s is before the data ({t[0]:g} s)")
    if stop is None:
        count = math.floor((t[-1] - start + tol) / period)
        if count < 1:
            raise MeasurementError(
                f"window too short: data after start span {t[-1] - start:g} s, "
                f"need a multiple of {period:g} s")
        return start, start + count * period
    count = round((stop - start) / period)
    if count < 1 or abs(stop - start - count * period) > tol:
        raise MeasurementError(
            f"window {stop - start:g} s is not a whole multiple of {period:g} s "
            f"(1/gcd of the tone frequencies)")
    if stop > t[-1] + tol:
        raise MeasurementError(f"stop {stop:g} s is after the data ({t[-1]:g} s)")
    return start, stop


def spectrum(t, y, start, stop, fmax):
    """Uniformly resample [start, stop) and return (bin width, amplitude spectrum)."""
    around = slice(max(np.searchsorted(t, start) - 1, 0), np.searchsorted(t, stop) + 1)
    step = np.max(np.diff(t[around]))
    if step > 1 / (MIN_STEPS_PER_PERIOD * fmax):
        raise MeasurementError(
            f"time step up to {step:g} s in the window is too coarse for {fmax:g} Hz: "
            f"limit the transient step to {1 / (MIN_STEPS_PER_PERIOD * fmax):g} s")
    inside = np.count_nonzero((t >= start) & (t < stop))
    n = max(2 * inside, math.ceil(SAMPLES_PER_PERIOD * fmax * (stop - start)))
    grid = start + (stop - start) * np.arange(n) / n
    amp = np.abs(np.fft.rfft(np.interp(grid, t, y))) * 2.0 / n
    return 1.0 / (stop - start), amp


def two_tone(t, y, f1, f2, start, stop=None, min_snr_db=20.0):
    """Return the amplitudes of fund_low, fund_high, im3_low and im3_high."""
    if f1 <= 0 or f2 <= 0 or f1 == f2:
        raise MeasurementError(f"need two different positive tones, got {f1:g} and {f2:g} Hz")
    flo, fhi = sorted((f1, f2))
    start, stop = choose_window(t, start, stop, base_period(flo, fhi))
    df, amp = spectrum(t, y, start, stop, 2 * fhi - flo)
    tones = {"fund_low": flo, "fund_high": fhi, "im3_low": 2 * flo - fhi, "im3_high": 2 * fhi - flo}
    if tones["im3_low"] <= 0:
        raise MeasurementError("IM3 product 2*flo - fhi is not a positive frequency")
    bins = {k: int(round(f / df)) for k, f in tones.items()}
    # noise floor: median bin from DC to the third harmonic, tones left out
    floor = np.median(np.delete(amp[: int(round(3 * fhi / df))], [0, *bins.values()]))
    levels = {}
    for key, b in bins.items():
        if not amp[b] > floor * 10 ** (min_snr_db / 20):
            margin = _db(amp[b] / floor) if amp[b] > 0 and floor > 0 else -math.inf
            raise MeasurementError(
                f"{key} at {tones[key]:g} Hz not found: {margin:.1f} dB above "
                f"the noise floor, need {min_snr_db:g} dB")
        levels[key] = amp[b]
    return levels


def iip3(t, y, f1, f2, pin_dbm, start, stop=None, min_snr_db=20.0):
    """Return {iip3_dbm, im3_low_dbc, im3_high_dbc} from a two-tone waveform."""
    lv = two_tone(t, y, f1, f2, start, stop, min_snr_db)
    low = _db(lv["im3_low"] / lv["fund_low"])
    high = _db(lv["im3_high"] / lv["fund_high"])
    return {"iip3_dbm": pin_dbm - max(low, high) / 2, "im3_low_dbc": low, "im3_high_dbc": high}


def _db(ratio):
    return 20.0 * math.log10(ratio)


def main(argv=None):
    parser = Parser(prog="naikor_rf.iip3", description="IIP3 from an ngspice two-tone transient.")
    parser.add_argument("file", help="wrdata FILE v(out) output")
    parser.add_argument("--f1", type=finite_float, required=True, help="first tone, Hz")
    parser.add_argument("--f2", type=finite_float, required=True, help="second tone, Hz")
    parser.add_argument("--pin-dbm", type=finite_float, required=True,
                        help="available input power of each tone, dBm")
    parser.add_argument("--start", type=finite_float, required=True, help="window start, s")
    parser.add_argument("--stop", type=finite_float, default=None,
                        help="window stop, s (default: longest whole window in the data)")
    parser.add_argument("--min-snr-db", type=finite_float, default=20.0,
                        help="each tone must stand this far above the noise floor (default 20)")
    args = parser.parse_args(argv)

    def compute():
        t, y = read_transient(args.file)
        return iip3(t, y, args.f1, args.f2, args.pin_dbm, args.start, args.stop, args.min_snr_db)

    return run_cli(parser.prog, compute)


if __name__ == "__main__":
    raise SystemExit(main())
