import numpy as np
import pytest

from benches.tuning import band_overlap, central, code_grid, frequency, gain_at, local_slopes, slope_ratio
from benches.vco import BenchError, figures, plot_tuning, read_curves, write_table


def sine(freq, cycles=30, steps=50, phase=0.3):
    time = np.arange(cycles * steps + 1) / (freq * steps)
    return time, 0.4 * np.sin(2 * np.pi * freq * time + phase)


def test_code_grid_ends():
    grid = code_grid(33)
    assert len(grid) == 33
    assert grid[:3] == [0, 32, 64]
    assert grid[-2:] == [992, 1023]
    with pytest.raises(ValueError):
        code_grid(1)


def test_frequency_of_sine():
    time, value = sine(3.67e9)
    assert frequency(time, value) == pytest.approx(3.67e9, rel=1e-5)


def test_frequency_uses_last_cycles():
    # first half at 3.5 GHz, second half at 3.8 GHz: only the end counts
    time_a, value_a = sine(3.5e9, cycles=20, phase=0.0)
    time_b, value_b = sine(3.8e9, cycles=25, phase=0.0)
    time = np.concatenate([time_a, time_a[-1] + time_b[1:]])
    value = np.concatenate([value_a, value_b[1:]])
    assert frequency(time, value, cycles=20) == pytest.approx(3.8e9, rel=1e-4)


def test_frequency_too_few_cycles_raises():
    time, value = sine(3.67e9, cycles=15)
    with pytest.raises(ValueError):
        frequency(time, value, cycles=20)


def test_frequency_garbled_raises():
    time, value = sine(3.67e9)
    value[100] = np.nan
    with pytest.raises(ValueError):
        frequency(time, value)
    with pytest.raises(ValueError):
        frequency(time[:-5], value)


def test_gain_at_mid_code():
    codes = np.array(code_grid(33))
    freqs = 3.6e9 + 100e3 * codes + 20.0 * (codes - 512.0) ** 2
    # the quadratic term cancels in a centred difference
    assert gain_at(codes, freqs, 512) == pytest.approx(100e3, rel=1e-9)
    assert gain_at(codes, -freqs, 512) == pytest.approx(-100e3, rel=1e-9)
    with pytest.raises(ValueError):
        gain_at(codes, freqs, 1023)


def test_local_slopes_known():
    slopes, starts, ends = local_slopes([0, 10, 30], [0.0, 20.0, 30.0])
    assert slopes.tolist() == [2.0, 0.5]
    assert starts.tolist() == [0, 10] and ends.tolist() == [10, 30]


def test_slope_ratio_flat_and_stepped():
    codes = np.array(code_grid(33))
    assert slope_ratio(codes, 100.0 * codes) == pytest.approx(1.0)
    # slope 100 below code 512 and 150 above: a window across the kink sees 1.5
    freqs = np.where(codes < 512, 100.0 * codes, 100.0 * 512 + 150.0 * (codes - 512))
    assert slope_ratio(codes, freqs) == pytest.approx(1.5)
    # the same kink in the other order gives the same ratio
    freqs = np.where(codes < 512, 150.0 * codes, 150.0 * 512 + 100.0 * (codes - 512))
    assert slope_ratio(codes, freqs) == pytest.approx(1.5)


def test_slope_ratio_window_limits_reach():
    codes = np.array(code_grid(33))
    # slope 100 up to 160, 120 up to 864, 160 above: 160/100 never share a 400-code window
    slope = np.where(codes[:-1] < 160, 100.0, np.where(codes[:-1] < 864, 120.0, 160.0))
    freqs = np.concatenate([[0.0], np.cumsum(slope * np.diff(codes))])
    assert slope_ratio(codes, freqs, window=400) == pytest.approx(160 / 120)
    assert slope_ratio(codes, freqs, window=1024) == pytest.approx(1.6)


def test_slope_ratio_reversal_is_infinite():
    codes = np.array([0, 32, 64, 96])
    assert slope_ratio(codes, [0.0, 1.0, 0.9, 2.0]) == np.inf


def test_band_overlap_picks_least():
    codes = [0, 1023]
    curves = {0: (codes, [3.40, 3.50]), 1: (codes, [3.42, 3.52]), 2: (codes, [3.50, 3.60])}
    overlap, band = band_overlap(curves)
    assert overlap == pytest.approx(0.02) and band == 1
    # the narrow pair first
    curves = {0: (codes, [3.40, 3.50]), 1: (codes, [3.48, 3.58]), 2: (codes, [3.50, 3.60])}
    overlap, band = band_overlap(curves)
    assert overlap == pytest.approx(0.02) and band == 0


def test_band_overlap_gap_is_negative():
    codes = [0, 1023]
    overlap, band = band_overlap({3: (codes, [3.40, 3.50]), 4: (codes, [3.55, 3.65])})
    assert overlap == pytest.approx(-0.05) and band == 3


def test_band_overlap_bad_input_raises():
    codes = [0, 1023]
    with pytest.raises(ValueError):
        band_overlap({0: (codes, [3.4, 3.5]), 2: (codes, [3.5, 3.6])})
    with pytest.raises(ValueError):
        band_overlap({0: (codes, [3.4, 3.5])})
    with pytest.raises(ValueError):
        band_overlap({0: (codes, [3.4, np.nan]), 1: (codes, [3.5, 3.6])})


def test_central_keeps_middle_codes():
    codes = np.array(code_grid(33))
    kept, freqs = central(codes, 2.0 * codes, span=800)
    assert kept[0] == 128 and kept[-1] == 896
    assert np.array_equal(freqs, 2.0 * kept)


def synthetic_rows(step_hz=15e6, gain_hz=100e3, short_gain_hz=None):
    rows = []
    for band in range(32):
        codes = code_grid(33) if band in (0, 8, 12, 16, 20, 24, 31) else [0, 512, 1023]
        gain = gain_hz if short_gain_hz is None or band != 5 else short_gain_hz
        for code in codes:
            rows.append((band, code, 0.0, 3.4e9 + step_hz * band + gain * code))
    return rows


def test_figures_known_curves():
    result = figures(synthetic_rows())
    assert result["f_low_ghz"] == pytest.approx(3.4)
    assert result["f_high_ghz"] == pytest.approx(3.4 + 0.465 + 0.1023)
    assert result["overlap_mhz"] == pytest.approx(102.3 - 15.0)
    assert result["gain_khz_lsb"] == pytest.approx(100.0)
    assert result["slope_ratio_400"] == pytest.approx(1.0)


def test_figures_narrow_band_sets_overlap():
    # band 5 tunes only 40 MHz, so band 5 to 6 is the worst pair
    result = figures(synthetic_rows(short_gain_hz=40e3))
    assert result["overlap_mhz"] == pytest.approx(40.92 - 15.0)


def test_figures_missing_band_raises():
    rows = [row for row in synthetic_rows() if row[0] != 7]
    with pytest.raises(BenchError):
        figures(rows)


def test_table_round_trip(tmp_path):
    path = tmp_path / "tuning.csv"
    write_table(path, [(0, 0, 0.02, 3.4e9), (0, 1023, 0.47, 3.5e9), (1, 0, 0.02, 3.41e9)])
    curves = read_curves(path)
    assert curves[0] == ([0, 1023], [3.4, 3.5])
    empty = tmp_path / "empty.csv"
    empty.write_text("band,code,vtune_v,frequency_ghz\n")
    with pytest.raises(ValueError):
        read_curves(empty)


def test_plot_is_small_png(tmp_path):
    table = tmp_path / "tuning.csv"
    write_table(table, synthetic_rows())
    path = plot_tuning(table, "tt", out_dir=tmp_path)
    assert path.name == "vco_tuning_tt.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 150_000
