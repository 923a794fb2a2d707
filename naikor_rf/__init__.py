"""Naikor measurement calculators for ngspice output."""

from .common import MeasurementError

__all__ = ["MeasurementError"]
