import numpy as np
import pytest

from benches.phase import (cycle_counts, differential_correction, edge_offsets, paired_offsets, pattern_offset, phase_error,
                           window_means)

PERIOD = 8e-9


def test_offsets_follow_lag_sign():
    reference = np.arange(10) * PERIOD
    late = edge_offsets(reference, reference + 30e-12, PERIOD)
    early = edge_offsets(reference, reference - 30e-12, PERIOD)
    assert np.allclose(late, 30e-12)
    assert np.allclose(early, -30e-12)


def test_nearest_edge_is_taken_with_extra_divider_edges():
    reference = np.arange(1, 6) * PERIOD
    divider = np.sort(np.concatenate([reference + 10e-12, reference + 3.9e-9]))
    assert np.allclose(edge_offsets(reference, divider, PERIOD), 10e-12)


def test_slip_raises():
    reference = np.arange(10) * PERIOD
    divider = reference[::2] + 1e-12
    with pytest.raises(ValueError):
        edge_offsets(reference, divider, PERIOD)


@pytest.mark.parametrize("reference, divider", [([], [0.0]), ([0.0, 0.0], [0.0]), ([[0.0]], [0.0])])
def test_garbled_edges_raise(reference, divider):
    with pytest.raises(ValueError):
        edge_offsets(reference, divider, PERIOD)


def test_window_means_count_back_from_the_end():
    offsets = np.concatenate([[100.0] * 3, [1.0] * 16, [2.0] * 16])
    assert window_means(offsets, 16).tolist() == [1.0, 2.0]


def test_phase_error_picks_largest_magnitude_in_either_order():
    windows = [0.0] * 16 * 4 + [5.0] * 16 + [-12.0] * 16 + [3.0] * 16 + [1.0] * 16
    assert phase_error(windows) == -12.0
    swapped = [0.0] * 16 * 4 + [12.0] * 16 + [-5.0] * 16 + [3.0] * 16 + [1.0] * 16
    assert phase_error(swapped) == 12.0


def test_phase_error_ignores_windows_before_the_last_four():
    offsets = [50.0] * 16 + [1.0] * 64
    assert phase_error(offsets) == 1.0


def test_too_few_windows_raise():
    with pytest.raises(ValueError):
        phase_error([0.0] * 63)


def test_cycle_counts_and_frequency():
    period = 1 / 3.7e9
    oscillator = np.arange(200) * period + 1e-12
    divider = np.array([0.0, 29 * period, 59 * period, 88 * period])
    counts, frequencies = cycle_counts(oscillator, divider)
    assert counts.tolist() == [29, 30, 29]
    assert np.allclose(frequencies, 3.7e9)


def test_cycle_counts_raise_on_empty_period():
    with pytest.raises(ValueError):
        cycle_counts([0.5, 0.6], [0.0, 1.0, 2.0])


SPEEDING = np.array([3.700e9, 3.700e9, 3.702e9, 3.704e9, 3.705e9, 3.705e9])
STEADY = np.full(6, 3.700e9)


def test_correction_sign_follows_error_and_response():
    # the late divider speeds the oscillator up by 5 MHz, the early one leaves it
    assert differential_correction([300e-12, 250e-12], SPEEDING, [-300e-12, -250e-12], STEADY) == \
        (1, pytest.approx(4e6), pytest.approx(550e-12))
    # runs given in the other order: both differences change sign, the verdict does not
    assert differential_correction([-300e-12, -250e-12], STEADY, [300e-12, 250e-12], SPEEDING)[0] == 1
    # an oscillator that slows down after a late divider is the wrong sign
    slowing = 2 * 3.7e9 - SPEEDING
    assert differential_correction([300e-12, 250e-12], slowing, [-300e-12, -250e-12], STEADY)[0] == -1


def test_common_drift_cancels():
    drift = np.linspace(0.0, 3e6, 6)
    sign, change, _ = differential_correction([100e-12] * 2, STEADY + drift + 2e6 * (np.arange(6) >= 2),
                                              [-100e-12] * 2, STEADY + drift - 2e6 * (np.arange(6) >= 2))
    assert sign == 1 and change == pytest.approx(4e6)


def test_correction_raises_on_short_flat_or_garbled_input():
    with pytest.raises(ValueError):
        differential_correction([1e-10, 1e-10], [3.7e9] * 5, [-1e-10, -1e-10], [3.7e9] * 5)
    with pytest.raises(ValueError):
        differential_correction([1e-10, 1e-10], STEADY, [-1e-10, -1e-10], STEADY)
    with pytest.raises(ValueError):
        differential_correction([1e-10, float("nan")], SPEEDING, [-1e-10, -1e-10], STEADY)


def test_paired_offsets_skip_a_missing_divider_edge():
    reference = np.arange(1, 9) * PERIOD
    divider = np.delete(reference + 20e-12, 4)
    kept, offsets, missing = paired_offsets(reference, divider, PERIOD)
    assert missing == 1
    assert kept.size == 7 and np.allclose(offsets, 20e-12)
    assert reference[4] not in kept


def test_paired_offsets_raise_on_too_few_edges():
    with pytest.raises(ValueError):
        paired_offsets([1.0], [1.0], PERIOD)


# MASH 1-1 at 28 + 3/8 from its restart, as the RTL gives it
MODULI = [28, 29, 28, 29, 28, 28, 29, 28, 29, 27, 30, 27, 29, 29, 27, 30]
CHANNEL = 28.375 * 125e6


def edges_on_channel(count, offset):
    """Divider edge offsets of an oscillator exactly on the channel, edge 0 at offset."""
    ends = np.concatenate([[0.0], np.cumsum(MODULI[:count - 1])]) / CHANNEL
    return offset + ends - np.arange(count) * PERIOD


def test_pattern_offset_gives_the_mean_over_the_pattern_from_a_few_edges():
    whole = edges_on_channel(16, 40e-12)
    # the pattern alone swings by about 250 ps, and six edges carry part of it
    assert np.ptp(whole) > 400e-12
    assert pattern_offset(whole[:6], MODULI, CHANNEL, 1 / PERIOD) == pytest.approx(np.mean(whole), abs=1e-15)
    assert pattern_offset(whole, MODULI, CHANNEL, 1 / PERIOD) == pytest.approx(np.mean(whole), abs=1e-15)


def test_pattern_offset_follows_the_sign_and_size_of_the_offset():
    zero = pattern_offset(edges_on_channel(6, 0.0), MODULI, CHANNEL, 1 / PERIOD)
    late = pattern_offset(edges_on_channel(6, 30e-12), MODULI, CHANNEL, 1 / PERIOD)
    early = pattern_offset(edges_on_channel(6, -60e-12), MODULI, CHANNEL, 1 / PERIOD)
    assert late - zero == pytest.approx(30e-12, abs=1e-15)
    assert early - zero == pytest.approx(-60e-12, abs=1e-15)


def test_pattern_offset_of_an_integer_channel_is_the_plain_mean():
    offsets = np.array([10e-12, -20e-12, 40e-12])
    assert pattern_offset(offsets, [29] * 16, 29 / PERIOD, 1 / PERIOD) == pytest.approx(np.mean(offsets), abs=1e-18)


@pytest.mark.parametrize("offsets, moduli", [([], MODULI), ([0.0, np.nan], MODULI), ([0.0], MODULI[:8]),
                                             ([[0.0]], MODULI), ([0.0], [0] * 16)])
def test_pattern_offset_refuses_garbled_input(offsets, moduli):
    with pytest.raises(ValueError):
        pattern_offset(offsets, moduli, CHANNEL, 1 / PERIOD)
