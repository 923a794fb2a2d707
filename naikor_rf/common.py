"""Shared helpers: reading ngspice ``wrdata`` text files and the CLI plumbing."""

import argparse
import math
import sys

import numpy as np


class MeasurementError(ValueError):
    """The input cannot give a trustworthy figure."""


def read_wrdata(path, ncols):
    """Read an ngspice ``wrdata`` file as an (nrows, n) float array.

    ``ncols`` is the column count, or a tuple of allowed counts (the first
    data line decides).  An optional first line of vector names
    (``set wr_vecnames``) is returned as a list; otherwise names is None.
    Every data line must hold the same number of finite numbers.
    """
    allowed = (ncols,) if isinstance(ncols, int) else tuple(ncols)
    try:
        with open(path, encoding="ascii", errors="strict") as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasurementError(f"cannot read {path}: {exc.strerror}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    rows, names = [], None
    for lineno, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        if not rows and names is None and not any(_is_number(t) for t in tokens):
            names = tokens
            continue
        if not rows and len(tokens) in allowed:
            ncols = len(tokens)
        if len(tokens) != ncols:
            want = ncols if isinstance(ncols, int) else " or ".join(map(str, allowed))
            raise MeasurementError(
                f"{path}:{lineno}: expected {want} columns, found {len(tokens)}")
        try:
            rows.append([float(t) for t in tokens])
        except ValueError:
            raise MeasurementError(f"{path}:{lineno}: not a number in {line.strip()!r}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasurementError(f"{path}: NaN or infinite value in data row {bad + 1}")
    if names is not None and len(names) != ncols:
        raise MeasurementError(f"{path}: header has {len(names)} names for {ncols} columns")
    return data, names


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def check_increasing(x, what, path):
    """Raise unless x is strictly increasing."""
    if np.any(np.diff(x) <= 0):
        i = int(np.argmax(np.diff(x) <= 0))
        raise MeasurementError(f"{path}: {what} not strictly increasing at data row {i + 2}")


class Parser(argparse.ArgumentParser):
    """argparse with a one-line error message."""

    def error(self, message):
        sys.exit(f"{self.prog}: error: {message}")


def finite_float(text):
    """argparse type: a finite float."""
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text}")
    return value


def run_cli(prog, compute):
    """Run ``compute()`` -> {name: value}; print figures or a one-line error."""
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite ({value})")
    except MeasurementError as exc:
        sys.exit(f"{prog}: error: {exc}")
    for name, value in figures.items():
        print(f"{name} = {format(float(value), '.10g')}")
    return 0
