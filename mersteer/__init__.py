"""Measurement code of the mersteer DAC: linearity, settling and burst analysis."""
