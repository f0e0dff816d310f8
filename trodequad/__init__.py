"""Sizing tool for the gate-drain compensated triode quad on IHP SG13G2."""

__version__ = "0.1.0"
