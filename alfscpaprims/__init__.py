"""Layout primitives for switched-capacitor power amplifiers on IHP SG13G2."""

__version__ = "0.1.0"
