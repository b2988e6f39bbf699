"""Sizing and verification of the switched-capacitor low-pass filter of the enhanced sigma-delta loop."""

__version__ = "0.1.0"
