"""S11, Rollett K and |Delta| from a two-port touchstone file."""

import warnings

import numpy as np

from .common import MeasurementError, Parser, check_increasing, finite_float, run_cli

S11_BAND = (1.85e9, 1.95e9)
STAB_BAND = (0.1e9, 10e9)
Z0 = 50.0


def read_s2p(path, z0=Z0):
    """Return (freq in Hz, S array of shape (n, 2, 2)) from a touchstone .s2p."""
    import skrf  # imported here: it is slow to load and only this module needs it

    try:
        with warnings.catch_warnings():  # we check what it warns about ourselves
            warnings.simplefilter("ignore")
            net = skrf.Network(str(path))
    except OSError as exc:
        raise MeasurementError(f"cannot read {path}: {exc.strerror}") from None
    except Exception as exc:  # scikit-rf raises many kinds on a garbled file
        raise MeasurementError(f"{path}: not a readable touchstone file ({exc})") from None
    if net.nports != 2 or len(net.f) == 0:
        raise MeasurementError(f"{path}: expected a two-port with data, got {net.nports} ports")
    # Touchstone 1.x takes a line whose frequency goes down as the start of a
    # noise-parameter block and scikit-rf drops it silently: count the lines.
    if _count_data_lines(path) != len(net.f):
        raise MeasurementError(f"{path}: frequencies not increasing (or extra data lines)")
    check_increasing(net.f, "frequency", path)
    if not np.all(np.isfinite(net.s)):
        raise MeasurementError(f"{path}: NaN or infinite S-parameter")
    if not np.allclose(net.z0, z0, rtol=1e-9, atol=0):
        raise MeasurementError(f"{path}: reference impedance {net.z0[0]} ohm, expected {z0:g}")
    return net.f, net.s


def _count_data_lines(path):
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = (line.split("!", 1)[0].strip() for line in fh)
        return sum(1 for line in lines if line and not line.startswith(("#", "[")))


def delta(s):
    """Determinant D = S11 S22 - S12 S21 at each frequency."""
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(s):
    """Rollett stability factor K at each frequency (inf where S12 S21 = 0)."""
    num = 1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(delta(s)) ** 2
    den = 2 * abs(s[:, 0, 1] * s[:, 1, 0])
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(den > 0, num / np.where(den > 0, den, 1), np.inf)


def in_band(freq, band):
    """Boolean mask of the points inside band; the data must cover the band."""
    lo, hi = band
    if not 0 <= lo < hi:
        raise MeasurementError(f"bad band {lo:g} to {hi:g} Hz")
    tol = 1e-9 * hi
    if freq[0] > lo + tol or freq[-1] < hi - tol:
        raise MeasurementError(
            f"band {lo:g} to {hi:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    mask = (freq >= lo - tol) & (freq <= hi + tol)
    if not mask.any():
        raise MeasurementError(f"no data point in band {lo:g} to {hi:g} Hz")
    return mask


def figures(freq, s, s11_band=S11_BAND, stab_band=STAB_BAND):
    """Return {s11_max_db, k_min, delta_max}."""
    m11, mk = in_band(freq, s11_band), in_band(freq, stab_band)
    k_min = float(np.min(rollett_k(s[mk])))
    if not np.isfinite(k_min):
        raise MeasurementError("K undefined: S12 S21 = 0 at every point in the band")
    return {
        "s11_max_db": float(20 * np.log10(np.max(abs(s[m11, 0, 0])))),
        "k_min": k_min,
        "delta_max": float(np.max(abs(delta(s[mk])))),
    }


def main(argv=None):
    parser = Parser(prog="naikor_rf.sparam", description="S11, Rollett K and |Delta| from a .s2p file.")
    parser.add_argument("file", help="touchstone .s2p, e.g. from ngspice wrs2p")
    parser.add_argument("--s11-band", nargs=2, type=finite_float, default=S11_BAND,
                        metavar=("LO", "HI"), help="band for s11_max_db, Hz (default 1.85e9 1.95e9)")
    parser.add_argument("--stab-band", nargs=2, type=finite_float, default=STAB_BAND,
                        metavar=("LO", "HI"), help="band for k_min and delta_max, Hz (default 1e8 1e10)")
    args = parser.parse_args(argv)

    def compute():
        freq, s = read_s2p(args.file)
        return figures(freq, s, tuple(args.s11_band), tuple(args.stab_band))

    return run_cli(parser.prog, compute)


if __name__ == "__main__":
    raise SystemExit(main())
