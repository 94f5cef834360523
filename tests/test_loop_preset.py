import pytest

from benches.loop import BenchError, choose_preset


def band_plan(rising, gain=100e3):
    """Bands 14 MHz apart from 3.45 GHz; gain in Hz per code, vtune a fixed share of the code."""
    def measure(band, code):
        order = band if rising else 31 - band
        return 3.45e9 + 14e6 * order + gain * (code - 512), code / 1024 * 1.2
    return measure


@pytest.mark.parametrize("rising", [True, False])
def test_band_and_code_in_either_band_order(rising):
    preset = choose_preset(band_plan(rising), 3.7e9)
    # 3.45 GHz + 14 MHz x 18 = 3.702 GHz is nearest at mid code
    assert preset["band"] == (18 if rising else 13)
    assert preset["code"] == 492
    assert preset["gain_hz_lsb"] == pytest.approx(100e3)
    assert [volts for volts, _ in preset["table"]] == sorted(volts for volts, _ in preset["table"])


def test_negative_gain_gives_code_on_the_other_side():
    preset = choose_preset(band_plan(True, gain=-100e3), 3.7e9)
    assert preset["gain_hz_lsb"] == pytest.approx(-100e3)
    assert preset["code"] == 532


def test_out_of_reach_raises():
    with pytest.raises(BenchError):
        choose_preset(band_plan(True, gain=1e3), 3.7e9)


def test_preset_takes_at_most_six_oscillator_runs():
    calls = []

    def counted(band, code):
        calls.append((band, code))
        return band_plan(True)(band, code)

    preset = choose_preset(counted, 3.7e9)
    assert len(calls) == len(set(calls)) == preset["runs"] <= 6


def test_guess_on_a_capacitive_bank_needs_no_neighbour():
    # 1 nH with 2.0 pF plus 20 fF a band code: 1/f^2 exactly linear in the band code
    def measure(band, code):
        capacitance = 2.0e-12 - 20e-15 * band - 0.02e-15 * (code - 512)
        return 1 / (2 * 3.141592653589793 * (1e-9 * capacitance) ** 0.5), code / 1024
    target = measure(13, 512)[0]
    preset = choose_preset(measure, target)
    assert preset["band"] == 13 and preset["code"] == 512
    assert preset["runs"] == 4
