"""Divider-to-reference phase offsets and the lock figure taken from them."""

import numpy as np


def edge_offsets(reference, divider, period):
    """For each reference edge, the time of the nearest divider edge less the reference edge's time.

    Reference edges with no divider edge within half a period are an error: the loop has slipped or stopped.
    """
    reference, divider = np.asarray(reference, float), np.asarray(divider, float)
    if reference.ndim != 1 or divider.ndim != 1 or reference.size == 0 or divider.size < 2:
        raise ValueError("edge lists must be 1-D arrays, with two divider edges or more")
    if period <= 0:
        raise ValueError("period must be positive")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(divider) <= 0):
        raise ValueError("edge times must rise")
    kept, offsets, missing = paired_offsets(reference, divider, period)
    if missing:
        lost = reference[~np.isin(reference, kept)]
        raise ValueError(f"{missing} reference edges have no divider edge within half a period, first at {lost[0]:.4g} s")
    return offsets


def window_means(offsets, window):
    """Means of consecutive whole windows of offsets, counted back from the last one."""
    offsets = np.asarray(offsets, float)
    whole = offsets.size // window
    if window < 1 or whole == 0:
        raise ValueError(f"need at least one window of {window} offsets, have {offsets.size}")
    return offsets[offsets.size - whole * window:].reshape(whole, window).mean(axis=1)


def phase_error(offsets, window=16, count=4):
    """Largest magnitude of the mean offset over the last count windows."""
    means = window_means(offsets, window)
    if means.size < count:
        raise ValueError(f"need {count} windows of {window}, have {means.size}")
    last = means[-count:]
    return float(last[np.argmax(np.abs(last))])


def cycle_counts(oscillator, divider):
    """Oscillator edges in each divider period, and the oscillator's mean frequency over it."""
    oscillator, divider = np.asarray(oscillator, float), np.asarray(divider, float)
    if divider.size < 2 or oscillator.size < 2:
        raise ValueError("need two divider edges and two oscillator edges or more")
    counts, frequencies = [], []
    for start, end in zip(divider[:-1], divider[1:]):
        inside = oscillator[(oscillator > start) & (oscillator <= end)]
        if inside.size < 2:
            raise ValueError(f"divider period from {start:.4g} s holds {inside.size} oscillator edges")
        counts.append(inside.size)
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(counts), np.array(frequencies)


def step_change(offsets, frequencies, early=2, late=4):
    """Error seen after a step and the frequency change it caused, from one run.

    The mean offset of the first early periods is the error the loop sees; the frequency change is the
    mean of the last late periods less the mean of the first early ones, before the correction acts.
    """
    offsets, frequencies = np.asarray(offsets, float), np.asarray(frequencies, float)
    if offsets.ndim != 1 or frequencies.ndim != 1:
        raise ValueError("offsets and frequencies must be 1-D")
    if offsets.size < early or frequencies.size < early + late:
        raise ValueError(f"need {early + late} periods or more, have {frequencies.size}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(frequencies))):
        raise ValueError("offsets and frequencies must be numbers")
    return offsets[:early].mean(), frequencies[-late:].mean() - frequencies[:early].mean()


def differential_correction(offsets_a, frequencies_a, offsets_b, frequencies_b, early=2, late=4):
    """Sign and size of the loop's correction from two runs with opposite reference steps.

    Taking the difference of the two responses cancels any drift the runs share. The sign is +1 when
    the run whose divider lags more speeds its oscillator up more. Returns the sign, the difference of
    the frequency changes (a less b) and the difference of the errors.
    """
    error_a, change_a = step_change(offsets_a, frequencies_a, early, late)
    error_b, change_b = step_change(offsets_b, frequencies_b, early, late)
    error, change = error_a - error_b, change_a - change_b
    if error == 0 or change == 0:
        raise ValueError("the two runs saw the same error or gave the same change, so the correction has no sign")
    return (1 if error * change > 0 else -1), float(change), float(error)


def paired_offsets(reference, divider, period):
    """Offsets for the reference edges that have a divider edge within half a period.

    Returns the kept reference edges, their offsets, and how many reference edges had none.
    """
    reference, divider = np.asarray(reference, float), np.asarray(divider, float)
    if reference.size == 0 or divider.size < 2:
        raise ValueError("need reference edges and two divider edges or more")
    place = np.clip(np.searchsorted(divider, reference), 1, divider.size - 1)
    earlier, later = divider[place - 1], divider[place]
    nearest = np.where(np.abs(earlier - reference) <= np.abs(later - reference), earlier, later)
    offsets = nearest - reference
    kept = np.abs(offsets) <= period / 2
    return reference[kept], offsets[kept], int(np.count_nonzero(~kept))


def pattern_offset(offsets, moduli, channel_hz, reference_hz, window=16):
    """Mean divider offset over the MASH pattern, from the offsets of the first edges after the release.

    With the oscillator on the channel, edge k lands sum(moduli[:k]) / channel_hz - k / reference_hz after edge
    0, relative to its own reference edge. That pattern is taken out of each offset and its mean over
    the first window periods put back, so a few edges give the mean offset that the whole pattern holds.
    moduli[k] is the modulus of the period that follows edge k.
    """
    offsets, moduli = np.asarray(offsets, float), np.asarray(moduli, float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets must be a 1-D list of numbers")
    if moduli.ndim != 1 or moduli.size < max(window, offsets.size) or np.any(moduli < 16):
        raise ValueError(f"need {max(window, offsets.size)} moduli of 16 or more, have {moduli.size}")
    if channel_hz <= 0 or reference_hz <= 0:
        raise ValueError("the channel and reference frequencies must be positive")
    count = max(window, offsets.size)
    pattern = np.concatenate([[0.0], np.cumsum(moduli[:count - 1])]) / channel_hz - np.arange(count) / reference_hz
    return float(np.mean(offsets - pattern[:offsets.size]) + np.mean(pattern[:window]))
