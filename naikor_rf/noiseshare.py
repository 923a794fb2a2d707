"""Shares of the output noise from groups of noise sources, read from an ngspice ASCII rawfile of a .noise run."""

import re

import numpy as np

from .common import MeasurementError, Parser, check_increasing, finite_float, run_cli


def read_ascii_raw(path):
    """Return {name: array} from an ngspice ASCII rawfile with one real plot."""
    try:
        with open(path, encoding="ascii", errors="strict") as handle:
            lines = handle.read().splitlines()
    except OSError as exc:
        raise MeasurementError(f"cannot read {path}: {exc.strerror}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not an ASCII rawfile") from None

    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, sep, value = lines[index].partition(":")
        if sep:
            header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count in the header") from None
    if "complex" in header.get("Flags", ""):
        raise MeasurementError(f"{path}: complex data, expected a noise plot")
    if index + 1 + count >= len(lines) or lines[index + 1 + count] != "Values:":
        raise MeasurementError(f"{path}: variable list is cut short")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise MeasurementError(f"{path}: bad variable line {line.strip()!r}")
        names.append(fields[1])

    tokens = " ".join(lines[index + 2 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if any(table[row, 0] != str(row) for row in range(points)):
        raise MeasurementError(f"{path}: point numbers out of order")
    try:
        data = table[:, 1:].astype(float)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    return dict(zip(names, data.T))


def sources(vectors, freq, path="rawfile"):
    """The output noise power at freq, and {source: its power there}.

    Only sources count (onoise_<device>_<source>), so a device's total is never added to its
    own parts."""
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in vectors:
            raise MeasurementError(f"{path}: no {needed} vector")
    frequency = vectors["frequency"]
    check_increasing(frequency, "frequency", path)
    if not frequency[0] * (1 - 1e-9) <= freq <= frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"frequency {freq:g} Hz is outside the data")
    total = np.interp(freq, frequency, vectors["onoise_spectrum"] ** 2)
    if total <= 0:
        raise MeasurementError(f"{path}: no output noise at {freq:g} Hz")

    # a source is a contribution with no finer parts of its own
    named = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    parents = {name[:cut] for name in named for cut in range(len(name)) if name[cut] == "_"}
    return total, {name: np.interp(freq, frequency, vectors[name] ** 2) for name in named if name not in parents}


def shares(vectors, freq, groups, path="rawfile"):
    """Per cent of the output noise power at freq from each group of sources.

    groups maps a figure name to a regular expression on the source's name. A group that
    matches nothing is an error, never a zero."""
    total, powers = sources(vectors, freq, path)
    figures = {}
    for figure, pattern in groups.items():
        matched = [name for name in powers if re.search(pattern, name)]
        if not matched:
            raise MeasurementError(f"{path}: no noise source matches {pattern!r} for {figure}")
        figures[figure] = 100.0 * sum(powers[name] for name in matched) / total
    return figures


def main(argv=None):
    parser = Parser(prog="naikor_rf.noiseshare", description=__doc__)
    parser.add_argument("file", help="ASCII rawfile written by 'write' in the noise1 plot")
    parser.add_argument("--freq", type=finite_float, default=1.9e9, help="frequency in Hz (default 1.9e9)")
    parser.add_argument("--group", action="append", required=True, metavar="NAME=REGEX",
                        help="figure name and the pattern of the noise sources it sums")
    args = parser.parse_args(argv)
    groups = {}
    for item in args.group:
        name, sep, pattern = item.partition("=")
        if not sep or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) or not pattern:
            parser.error(f"bad group {item!r}, expected NAME=REGEX")
        try:
            re.compile(pattern)
        except re.error as exc:
            parser.error(f"bad pattern in {item!r}: {exc}")
        groups[name] = pattern
    return run_cli(parser.prog, lambda: shares(read_ascii_raw(args.file), args.freq, groups, args.file))


if __name__ == "__main__":
    raise SystemExit(main())
