"""Sizing, netlists and layout of the source-coupled CMOS multivibrator reference."""

__version__ = "0.1.0"
