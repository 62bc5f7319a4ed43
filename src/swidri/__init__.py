"""Swidri: a segmented modulator driver cell library for IHP SG13G2."""

__version__ = "0.1.0"
