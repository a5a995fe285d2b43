"""Sizing and layout of bridge-DAC SAR converters on IHP SG13G2."""

__version__ = "0.1.0"
