"""Matched analog arrays for IHP SG13G2, drawn with klayout.db."""

__version__ = "0.1.0"
