"""Wake-up time from a transient of the output: when the tone's gain stays within a band."""

import math

import numpy as np

from .cascade import time_series, tone_amplitude
from .common import MeasurementError, Parser, finite_float, read_wrdata, run_cli

SAMPLES_PER_PERIOD = 64


def sliding_amplitude(t, y, frequency, start, stop, periods=4):
    """Tone amplitude over windows of whole periods that slide by one period.

    Returns the end time of each window and its amplitude. The data is resampled on a
    uniform grid of 64 points a period, so every window holds whole periods exactly.
    """
    t, y = time_series(t, y)
    if periods < 1 or frequency <= 0:
        raise MeasurementError("need a positive frequency and at least one period a window")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasurementError(f"span {start:g} to {stop:g} s is outside the data")
    whole = int(math.floor((stop - start) * frequency + 1e-9))
    if whole < periods:
        raise MeasurementError(f"span holds {whole} periods, fewer than one window of {periods}")

    step = 1.0 / (frequency * SAMPLES_PER_PERIOD)
    grid = start + step * np.arange(whole * SAMPLES_PER_PERIOD)
    product = np.interp(grid, t, y) * np.exp(-2j * np.pi * frequency * grid)
    cumulative = np.concatenate(([0.0], np.cumsum(product)))
    width = periods * SAMPLES_PER_PERIOD
    ends = np.arange(width, grid.size + 1, SAMPLES_PER_PERIOD)
    amplitude = 2.0 * np.abs(cumulative[ends] - cumulative[ends - width]) / width
    return start + ends * step, amplitude


def settled_amplitude(t, y, frequency, start, stop, band_db=0.5, periods=4):
    """Tone amplitude over [start, stop), which must hold whole periods.

    The first and last windows of that span must agree within a fifth of the band, or the
    run had not settled and no figure is given.
    """
    settled = tone_amplitude(t, y, frequency, start, stop)
    if settled <= 0:
        raise MeasurementError("no tone in the settling window")
    ends, amplitude = sliding_amplitude(t, y, frequency, start, stop, periods)
    if ends.size < 2:
        raise MeasurementError("the settling window holds fewer than two windows")
    with np.errstate(divide="ignore"):
        error_db = 20 * np.log10(amplitude / settled)
    drift = abs(error_db[-1] - error_db[0])
    if not drift <= band_db / 5:
        raise MeasurementError(f"the gain still drifts {drift:.3f} dB across the settling window")
    return settled


def last_outside(t, y, frequency, enable, stop, settled, band_db=0.5, periods=4):
    """Time from enable to the end of the last window whose amplitude is outside the band."""
    ends, amplitude = sliding_amplitude(t, y, frequency, enable, stop, periods)
    with np.errstate(divide="ignore"):
        error_db = 20 * np.log10(amplitude / settled)
    outside = ~(np.abs(error_db) <= band_db)
    if not outside.any():
        return ends[0] - enable
    return ends[np.flatnonzero(outside)[-1]] - enable


def wake_time(t, y, frequency, enable, settle_start, settle_stop, band_db=0.5, periods=4):
    """Time from enable until the windowed tone amplitude stays within band_db of its settled value.

    The settled value is the amplitude over [settle_start, settle_stop) of the same run.
    """
    if not settle_start > enable:
        raise MeasurementError("the settling window must open after enable")
    settled = settled_amplitude(t, y, frequency, settle_start, settle_stop, band_db, periods)
    return last_outside(t, y, frequency, enable, settle_stop, settled, band_db, periods), settled


def wake_time_against(t, y, frequency, enable, settled, hold, band_db=0.5, periods=4):
    """Wake time against a settled amplitude from another run.

    The run must go on for at least hold after the wake point, so that the gain is seen to
    stay within the band.
    """
    stop = t[-1] - 1e-15
    whole = math.floor((stop - enable) * frequency + 1e-9)
    wake = last_outside(t, y, frequency, enable, enable + whole / frequency, settled, band_db, periods)
    if not stop - enable - wake >= hold:
        raise MeasurementError(f"the run ends {(stop - enable - wake) * 1e9:.1f} ns after the wake point, "
                               f"under the {hold * 1e9:.0f} ns that show the gain staying in the band")
    return wake


def enable_edge(t, en):
    """Time at which en first rises through half its final level."""
    final = en[-1]
    if not final > 0:
        raise MeasurementError("en is not high at the end of the run")
    above = np.flatnonzero(en >= 0.5 * final)
    if above.size == 0 or above[0] == 0:
        raise MeasurementError("en never rises during the run")
    i = above[0]
    return t[i - 1] + (0.5 * final - en[i - 1]) * (t[i] - t[i - 1]) / (en[i] - en[i - 1])


def main(argv=None):
    parser = Parser(prog="naikor_rf.wake", description=__doc__)
    parser.add_argument("file", help="wrdata FILE v(rf_out) v(en): time, output, time, en")
    parser.add_argument("--f0", type=finite_float, default=1.9e9, help="tone frequency in Hz (default 1.9e9)")
    parser.add_argument("--emf", type=finite_float, required=True,
                        help="peak source EMF in V; the gain is taken from half of it")
    parser.add_argument("--settle-ns", type=finite_float, default=100.0,
                        help="the settled value is read over the last whole periods of this span (default 100)")
    parser.add_argument("--band-db", type=finite_float, default=0.5, help="band in dB (default 0.5)")
    parser.add_argument("--periods", type=int, default=4, help="periods a window (default 4)")
    parser.add_argument("--reference", help="wrdata FILE v(rf_out) of a run that was awake throughout; "
                        "its last --settle-ns give the settled value in place of the run's own")
    parser.add_argument("--hold-ns", type=finite_float, default=100.0,
                        help="with --reference, the least run after the wake point (default 100)")
    args = parser.parse_args(argv)
    if args.emf <= 0 or args.settle_ns <= 0 or args.hold_ns <= 0:
        parser.error("--emf, --settle-ns and --hold-ns must be positive")

    def compute():
        data, _ = read_wrdata(args.file, 4)
        t, out, en = data[:, 0], data[:, 1], data[:, 3]
        if not np.array_equal(t, data[:, 2]):
            raise MeasurementError("the two vectors have different time points")
        enable = enable_edge(t, en)
        count = math.floor(args.settle_ns * 1e-9 * args.f0)
        if args.reference:
            awake, _ = read_wrdata(args.reference, 2)
            stop = awake[-1, 0] - 1e-15
            settled = settled_amplitude(awake[:, 0], awake[:, 1], args.f0, stop - count / args.f0, stop,
                                        args.band_db, args.periods)
            wake = wake_time_against(t, out, args.f0, enable, settled, args.hold_ns * 1e-9,
                                     args.band_db, args.periods)
        else:
            stop = t[-1] - 1e-15
            settle = (stop - count / args.f0, stop)
            wake, settled = wake_time(t, out, args.f0, enable, *settle, band_db=args.band_db, periods=args.periods)
        # the last whole periods before the edge give the gain while asleep
        asleep_count = math.floor(min(args.settle_ns * 1e-9, 0.5 * (enable - t[0])) * args.f0)
        if asleep_count < args.periods:
            raise MeasurementError("too little of the run before en rises")
        asleep = tone_amplitude(t, out, args.f0, enable - asleep_count / args.f0, enable)
        reference = 0.5 * args.emf
        return {"wake_ns": wake * 1e9, "settled_gain_db": 20 * math.log10(settled / reference),
                "asleep_gain_db": 20 * math.log10(asleep / reference) if asleep > 0 else -math.inf,
                "isolation_db": 20 * math.log10(settled / asleep) if asleep > 0 else math.inf}

    return run_cli(parser.prog, compute)


if __name__ == "__main__":
    raise SystemExit(main())
