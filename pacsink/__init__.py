"""Sizing of current-sink video DACs and their bias generators on IHP SG13G2."""

__version__ = "0.1.0"
