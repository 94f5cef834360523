import numpy as np
import pytest

from benches.loop import BenchError, choose_preset

CODES = (0, 128, 256, 384, 512, 640, 768, 896, 1023)
VOLTAGES = [(code, 0.05 + 0.4 * code / 1023) for code in CODES]


def tank(band, code, direction=1):
    # 1 nH with 2.0 pF, less 20 fF a band code and 0.02 fF a tuning code: 1/f^2 linear in both
    capacitance = 2.0e-12 - 20e-15 * band - direction * 0.02e-15 * (code - 512)
    return 1 / (2 * np.pi * (1e-9 * capacitance) ** 0.5)


def fitted(direction=1):
    return {band: [tank(band, code, direction) for code in CODES] for band in range(32)}


def test_band_code_and_gain_of_a_linear_tank():
    target = tank(13, 437)
    preset = choose_preset(fitted(), VOLTAGES, target)
    assert preset["band"] == 13
    assert preset["code"] == 437
    assert preset["fitted_hz"] == pytest.approx(target, rel=1e-9)
    # df/dcode = f^3 x 2 pi^2 L x 0.02 fF at this point, about 12 kHz a code
    expected = tank(13, 437) ** 3 * 2 * np.pi ** 2 * 1e-9 * 0.02e-15
    assert preset["gain_hz_lsb"] == pytest.approx(expected, rel=0.01)


def test_band_nearest_the_target_at_mid_code():
    # halfway between bands 20 and 21 at mid code, a little towards 21
    target = tank(20.6, 512)
    assert choose_preset(fitted(), VOLTAGES, target)["band"] == 21
    assert choose_preset(fitted(), VOLTAGES, tank(20.4, 512))["band"] == 20


def test_table_rows_follow_vtune_for_the_settling_oscillator():
    preset = choose_preset(fitted(), VOLTAGES, tank(13, 437))
    assert [volts for volts, _ in preset["table"]] == [volts for _, volts in VOLTAGES]
    assert [hertz for _, hertz in preset["table"]] == pytest.approx([tank(13, code) for code in CODES], rel=1e-12)
    assert preset["points"][0, 512] == pytest.approx(tank(0, 512), rel=1e-12)


def test_inverted_tuning_fails_with_polarity_at_reset():
    with pytest.raises(BenchError, match="gain"):
        choose_preset(fitted(direction=-1), VOLTAGES, tank(13, 587, direction=-1))


def test_out_of_reach_raises():
    # above the top band's top code
    with pytest.raises(BenchError):
        choose_preset(fitted(), VOLTAGES, tank(31, 1023) * 1.01)


@pytest.mark.parametrize("garble", ["missing band", "short band", "nan", "falling codes"])
def test_garbled_fit_raises(garble):
    table, voltages = fitted(), list(VOLTAGES)
    if garble == "missing band":
        del table[7]
    elif garble == "short band":
        table[13] = table[13][:5]
    elif garble == "nan":
        table[13][4] = float("nan")
    else:
        voltages = voltages[::-1]
    with pytest.raises(BenchError):
        choose_preset(table, voltages, tank(13, 437))
