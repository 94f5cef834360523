import numpy as np
import pytest

from model import noise_budget
from tests.test_model_bench import flat_sources

CYCLES = 1 << 17
GOLDEN = (np.sqrt(5) - 1) / 2


def mash_1_1(fraction, cycles=CYCLES, start=0.5, bits=40, dither=False, whole=29):
    """Moduli of an ideal MASH 1-1 in exact integer arithmetic, and the ratio that its word programs."""
    modulus = 1 << bits
    word = int(round(fraction * modulus))
    added = np.random.default_rng(7).integers(0, 2, cycles) if dither else np.zeros(cycles, np.int64)
    total1 = int(start * modulus) + np.arange(cycles + 1, dtype=np.int64) * word + np.concatenate([[0], np.cumsum(added)])
    carry1 = np.diff(total1 // modulus)
    total2 = np.concatenate([[0], np.cumsum(total1[1:] % modulus)])
    carry2 = np.diff(total2 // modulus)
    return whole + carry1 + np.diff(carry2, prepend=0), whole + word / modulus


def textbook(frequency, carrier_hz):
    """Time error of a MASH 1-1 with a white second-stage error of one step: |1 - z^-1|^2 / (6 F_REF)."""
    return 4 * np.sin(np.pi * frequency / noise_budget.F_REF) ** 2 / (6 * noise_budget.F_REF) / carrier_hz ** 2


def band_db(frequency, density, carrier_hz, low, high):
    inside = (frequency >= low) & (frequency < high)
    return 10 * np.log10(np.mean(density[inside]) / np.mean(textbook(frequency[inside], carrier_hz)))


@pytest.mark.parametrize("dither", [False, True])
def test_mash_psd_follows_the_textbook_shaping(dither):
    # a busy fraction makes the second-stage error white; one LSB of dither adds a ramp, as in the logic
    moduli, ratio = mash_1_1(GOLDEN, dither=dither, bits=24)
    carrier = ratio * noise_budget.F_REF
    frequency, density = noise_budget.mash_psd(moduli, carrier, ratio)

    edges = [100e3, 300e3, 1e6, 3e6, 10e6, 40e6]
    levels = [band_db(frequency, density, carrier, low, high) for low, high in zip(edges[:-1], edges[1:])]
    assert max(abs(level) for level in levels) < 0.6, levels

    # the band's low end, which Welch on the time error itself read 17 to 22 dB high
    low_end = noise_budget.log_interp(noise_budget.BAND_LOW, frequency, density)
    assert abs(10 * np.log10(low_end / textbook(noise_budget.BAND_LOW, carrier))) < 3.0

    # smooth across 1 MHz
    below = band_db(frequency, density, carrier, 0.5e6, 1e6)
    above = band_db(frequency, density, carrier, 1e6, 2e6)
    assert abs(above - below) < 0.5

    # all the power: two steps' variance over 12
    total = noise_budget.integrate(frequency, density, frequency[0], frequency[-1])
    assert total * carrier ** 2 == pytest.approx(1 / 6, rel=0.03)


def test_mash_psd_places_the_band_edge_of_a_near_simple_fraction():
    # 23/25 with a creep that moves s from 0.50 to 0.65 over the record: no band below
    # 5 MHz x (1 - 0.65) = 1.75 MHz and a band from there to 2.5 MHz
    fraction = 23 / 25 + 0.15 / (25 * CYCLES)
    moduli, ratio = mash_1_1(fraction)
    carrier = ratio * noise_budget.F_REF
    frequency, density = noise_budget.mash_psd(moduli, carrier, ratio)
    quiet = band_db(frequency, density, carrier, 0.3e6, 1.6e6)
    loud = band_db(frequency, density, carrier, 1.9e6, 2.4e6)
    assert quiet < -2.5
    assert loud > 2.5

    # the edge itself, from a running mean of the level against the textbook over nine bins
    level = np.convolve(10 * np.log10(density / textbook(frequency, carrier)), np.ones(9) / 9, mode="same")
    rise = frequency[(frequency > 0.3e6) & (level > 0)][0]
    assert rise == pytest.approx(1.75e6, abs=0.1e6)


def test_mash_psd_fails_on_a_garbled_sequence():
    moduli, ratio = mash_1_1(GOLDEN, cycles=4096)
    broken = moduli.astype(float)
    broken[100] = np.nan
    with pytest.raises(ValueError):
        noise_budget.mash_psd(broken, 3.7e9, ratio)
    with pytest.raises(ValueError):
        noise_budget.mash_psd(moduli[:512], 3.7e9, ratio)
    with pytest.raises(ValueError):
        noise_budget.mash_psd(moduli.reshape(64, 64), 3.7e9, ratio)


def test_divider_error_runs_late_on_long_moduli():
    # modulus 30 against a ratio of 29.5: every edge half an oscillator period later than the last
    error = noise_budget.divider_error(np.full(2048, 30), 3.7e9, 29.5)
    assert np.diff(error) == pytest.approx(np.full(2047, 0.5 / 3.7e9))


def direct_mash_ps(moduli, channel, gain):
    carrier = channel * noise_budget.F_REF
    grid = noise_budget.budget_grid()
    frequency, density = noise_budget.mash_psd(moduli, carrier, noise_budget.programmed_ratio(channel))
    low_pass = np.abs(noise_budget.loop_response.closed_loop(grid, gain=gain, dac_pole_hz=30e6)) ** 2
    return noise_budget.jitter_ps(grid, (2 * np.pi * carrier) ** 2 * noise_budget.log_interp(grid, frequency, density)
                                  * low_pass, carrier)


def test_budget_takes_the_worst_mash_record_in_either_order():
    # the same MASH 1-1 record with and without a divider edge one oscillator period late every 1024
    # cycles, whose error is spread evenly and adds in the loop band too
    cycles = noise_budget.MASH_SEGMENT
    plain, _ = mash_1_1(noise_budget.mash_word(29.4)[1] / (1 << 24), cycles=cycles, bits=24)
    late = plain.copy()
    late[::1024] += 1
    late[1::1024] -= 1
    quiet, loud = direct_mash_ps(plain, 29.4, 1.0), direct_mash_ps(late, 29.4, 1.0)
    assert loud > 1.5 * quiet

    sources = flat_sources()
    for run, index in ((np.concatenate([plain, late]), 1), (np.concatenate([late, plain]), 0)):
        result = noise_budget.budget(sources, {(29.4, 29.4): run}, {29.4: [1.0]}, cycles, 2)
        assert result["worst_record"] == index
        assert result["mash_ps"] == pytest.approx(loud, rel=1e-9)
        assert sorted(result["records"][29.4, 1.0]) == pytest.approx([quiet, loud], rel=1e-9)
        others = sum(value ** 2 for name, value in result["by_source"].items()
                     if name not in ("MASH through the divider", "total"))
        assert result["jitter_ps"] == pytest.approx(np.sqrt(others + loud ** 2), rel=1e-9)


def test_budget_fails_on_a_missing_or_short_record():
    cycles = noise_budget.MASH_SEGMENT
    moduli, _ = mash_1_1(GOLDEN, cycles=3 * cycles)
    sources = flat_sources()
    for run in (moduli[:cycles], moduli[:2 * cycles - 1], moduli[:2 * cycles + 100]):
        with pytest.raises(ValueError):
            noise_budget.budget(sources, {(29.618, 29.618): run}, {29.618: [1.0]}, cycles, 2)
    with pytest.raises(ValueError):
        noise_budget.mash_records(moduli, cycles // 2, 2)
    assert noise_budget.mash_records(moduli, cycles, 2).shape == (3, cycles)
    assert noise_budget.MASH_CYCLES >= 16 * noise_budget.MASH_RECORD_CYCLES
