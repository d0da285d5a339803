"""Behavioural model of Soltrack, for calibration statistics and the logic's testbench."""
from .dac import (CODES, MSBS, TRIM_MID, Parameters, Sample, dnl, endpoint_inl, residues)

__all__ = ["CODES", "MSBS", "TRIM_MID", "Parameters", "Sample", "dnl", "endpoint_inl", "residues"]
