"""Aubry: a sizing tool and array compiler for low-noise sub-1 V references on IHP SG13G2."""

__version__ = "0.1.0"
