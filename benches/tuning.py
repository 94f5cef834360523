"""Oscillator tuning curves: frequency from a waveform, band overlap, gain and slope flatness."""

import numpy as np

from benches.waves import crossings

CODES = 1024


def code_grid(points=33):
    """Tuning codes spread evenly from 0 to the top code, ends included."""
    if points < 2:
        raise ValueError("a tuning curve needs two codes or more")
    step = CODES // (points - 1)
    return [min(k * step, CODES - 1) for k in range(points)]


def frequency(time, value, cycles=20):
    """Frequency in Hz from the last `cycles` whole periods of rising zero crossings."""
    value = np.asarray(value, float)
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(np.asarray(time, float))):
        raise ValueError("waveform holds a value that is not a number")
    rising = crossings(time, value, 0.0, +1)
    if len(rising) < cycles + 1:
        raise ValueError(f"only {len(rising)} rising crossings, {cycles + 1} needed")
    last = rising[-(cycles + 1):]
    return cycles / (last[-1] - last[0])


def _curve(codes, freqs):
    codes, freqs = np.asarray(codes, float), np.asarray(freqs, float)
    if codes.ndim != 1 or codes.shape != freqs.shape or codes.size < 2:
        raise ValueError("codes and frequencies must be 1-D and of one length, two points or more")
    if not np.all(np.isfinite(freqs)):
        raise ValueError("a frequency is not a number")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("codes must rise")
    return codes, freqs


def local_slopes(codes, freqs):
    """Slope between neighbouring codes (frequency unit per LSB) and the code span of each."""
    codes, freqs = _curve(codes, freqs)
    return np.diff(freqs) / np.diff(codes), codes[:-1], codes[1:]


def gain_at(codes, freqs, code=CODES // 2):
    """Slope per LSB across the two grid points either side of `code`."""
    codes, freqs = _curve(codes, freqs)
    below, above = codes[codes < code], codes[codes > code]
    if below.size == 0 or above.size == 0:
        raise ValueError(f"code {code} is not inside the curve")
    low, high = below[-1], above[0]
    return (np.interp(high, codes, freqs) - np.interp(low, codes, freqs)) / (high - low)


def slope_ratio(codes, freqs, window=400):
    """Largest ratio of greatest to least local slope over any run of segments within `window` codes.

    A slope of zero or of the wrong sign inside a window makes the ratio infinite.
    """
    slopes, starts, ends = local_slopes(codes, freqs)
    worst = 1.0
    for first in range(len(slopes)):
        inside = ends <= starts[first] + window
        inside[:first] = False
        part = slopes[inside]
        if part.size < 2:
            continue
        if part.min() <= 0:
            return np.inf
        worst = max(worst, part.max() / part.min())
    return worst


def central(codes, freqs, span=800):
    """The points of a curve that lie within the central `span` codes."""
    codes, freqs = _curve(codes, freqs)
    low = (CODES - span) / 2
    keep = (codes >= low) & (codes <= low + span)
    return codes[keep], freqs[keep]


def band_overlap(curves):
    """Least overlap of adjacent bands and the lower band of that pair.

    curves maps band number to (codes, freqs); bands must be consecutive numbers. A gap between
    two bands comes out as a negative overlap.
    """
    bands = sorted(curves)
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError("need two or more consecutive bands")
    worst, where = np.inf, None
    for band in bands[:-1]:
        _, low = _curve(*curves[band])
        _, high = _curve(*curves[band + 1])
        overlap = min(low.max(), high.max()) - max(low.min(), high.min())
        if overlap < worst:
            worst, where = overlap, band
    return worst, where
