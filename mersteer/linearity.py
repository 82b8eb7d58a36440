"""Static linearity of the DAC transfer curve"""

import numpy as np

from .records import RecordError

CODES = 256
FULL_SCALE_A = 4e-3
FULL_SCALE_TOLERANCE = 0.10


def transfer(codes, outp, outn):
    """Differential output current against code, checked for a whole, ordered sweep."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) != CODES or not np.array_equal(codes, np.arange(CODES)):
        raise RecordError(f"the sweep must hold codes 0 to {CODES - 1} once each, in order; it has {len(codes)} points")
    return np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)


def full_scale(outp):
    """Swing of the outp current from code 0 to full scale; it must be positive and near 4 mA."""
    swing = float(outp[-1] - outp[0])
    if swing <= 0:
        raise RecordError(f"outp falls by {-swing * 1e3:.3f} mA from code 0 to full scale: the output polarity is swapped")
    if abs(swing - FULL_SCALE_A) > FULL_SCALE_TOLERANCE * FULL_SCALE_A:
        raise RecordError(f"full scale on outp is {swing * 1e3:.3f} mA, not within 10 % of 4 mA")
    return swing


def endpoint(levels):
    """Largest |DNL| and |INL| in LSB against the line through the end points."""
    levels = np.asarray(levels, dtype=float)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise RecordError("the transfer curve does not rise from code 0 to full scale")
    line = levels[0] + lsb * np.arange(len(levels))
    inl = (levels - line) / lsb
    dnl = np.diff(levels) / lsb - 1
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), lsb
