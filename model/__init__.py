"""Behavioural model of Soltrack, for calibration statistics and the logic's testbench."""
from .dac import (CODES, MSBS, TRIM_MID, Parameters, Sample, centring_offset, dnl, endpoint_inl, mean_residue,
                  residues)

__all__ = ["CODES", "MSBS", "TRIM_MID", "Parameters", "Sample", "centring_offset", "dnl", "endpoint_inl",
           "mean_residue", "residues"]
