"""Noise figure from ngspice .noise output, with a noiseless source resistor and the source referred to 290 K."""

import math
import re

import numpy as np

from .common import MeasurementError, Parser, check_increasing, finite_float, read_wrdata, run_cli

K_BOLTZMANN = 1.380649e-23  # J/K, exact (SI 2019)
T0 = 290.0  # K, IEEE reference temperature


def read_noise(path):
    """Return (freq, onoise, inoise) arrays from a wrdata file."""
    data, names = read_wrdata(path, (4, 3))
    ncols = data.shape[1]
    if ncols == 4:
        if not np.allclose(data[:, 0], data[:, 2], rtol=1e-7, atol=0):
            raise MeasurementError(f"{path}: the two frequency columns differ")
        freq, onoise, inoise = data[:, 0], data[:, 1], data[:, 3]
    else:
        freq, onoise, inoise = data[:, 0], data[:, 1], data[:, 2]
    if names is not None:
        _check_names(path, names[1:2] + names[-1:])
    check_increasing(freq, "frequency", path)
    if np.any(freq <= 0) or np.any(onoise < 0) or np.any(inoise < 0):
        raise MeasurementError(f"{path}: negative frequency or noise density")
    return freq, onoise, inoise


def _check_names(path, names):
    if not (names[0].startswith("onoise") and names[1].startswith("inoise")):
        raise MeasurementError(
            f"{path}: columns are {names}, expected onoise_spectrum then inoise_spectrum")


def noise_factor(inoise, rs=50.0):
    """Noise factor F (linear) from input-referred noise density in V/sqrt(Hz)."""
    return 1.0 + np.asarray(inoise) ** 2 / (4.0 * K_BOLTZMANN * T0 * rs)


def nf_db_at(freq, inoise, f, rs=50.0):
    """NF in dB at frequency f, interpolating F (i.e. inoise^2) linearly."""
    freq = np.asarray(freq, dtype=float)
    tol = 1e-9 * f
    if not freq[0] - tol <= f <= freq[-1] + tol:
        raise MeasurementError(
            f"frequency {f:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    if rs <= 0:
        raise MeasurementError(f"source resistance must be positive, got {rs:g}")
    factor = np.interp(f, freq, noise_factor(inoise, rs))
    return 10.0 * math.log10(factor)


def nf_db_from_file(path, f=1.9e9, rs=50.0):
    """NF in dB at f from an ngspice wrdata noise file."""
    freq, _, inoise = read_noise(path)
    return nf_db_at(freq, inoise, f, rs)


def main(argv=None):
    parser = Parser(prog="naikor_rf.nf", description="Noise figure from ngspice .noise wrdata output.")
    parser.add_argument("file", help="wrdata FILE onoise_spectrum inoise_spectrum output")
    parser.add_argument("--freq", type=finite_float, default=1.9e9, help="frequency in Hz (default 1.9e9)")
    parser.add_argument("--rs", type=finite_float, default=50.0, help="source resistance in ohm (default 50)")
    parser.add_argument("--name", default="nf_db", help="name of the printed figure (default nf_db)")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", args.name):
        parser.error(f"bad figure name {args.name!r}")
    return run_cli(parser.prog, lambda: {args.name: nf_db_from_file(args.file, args.freq, args.rs)})


if __name__ == "__main__":
    raise SystemExit(main())
