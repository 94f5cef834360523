import pytest

import numpy as np

from benches.loop import (KNOT_CODES, BenchError, band_table, check_log, logic_failures, model_error, predicted_change,
                          reset_parameters)

CLEAN = """Circuit: SCARLO closed loop on transistors
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Reference value :  1.20000e-07
No. of Data Rows : 24001
"""


def test_clean_log_passes():
    assert logic_failures(CLEAN) == []
    check_log(CLEAN, "clean.log")


@pytest.mark.parametrize("line", [
    "%Error: scarlo_mash.sv:120: modulus 32 outside 27 to 31",
    "[1234] %Error: rtl/scarlo_core.sv:88: Assertion failed in TOP.scarlo_cosim.core",
    "%Fatal: logic stopped",
    "ERROR: $error called",
])
def test_logic_error_lines_fail_the_run(line):
    assert logic_failures(CLEAN + line + "\n") == [line.strip()]
    with pytest.raises(BenchError):
        check_log(CLEAN + line + "\n", "bad.log")


def test_ngspice_errors_fail_the_run():
    with pytest.raises(BenchError):
        check_log(CLEAN + "Error: no such vector v(div_clk)\n", "bad.log")
    with pytest.raises(BenchError):
        check_log(CLEAN + "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n", "bad.log")


def test_reset_parameters_hold_the_preset():
    parameters = reset_parameters({"band": 17, "code": 482, "gain_hz_lsb": 98e3})
    assert parameters["BAND_RESET"] == 17
    assert parameters["PRESET_RESET"] == 482 << 6
    assert parameters["N_INT_RESET"] == 29 and parameters["N_FRAC_RESET"] == 0xA00000
    # g = 1024 x (100 / 98) x (29.625 / 29.4)
    assert parameters["GAIN_RESET"] == 1053
    # polarity follows the sign of the measured gain
    assert parameters["CONTROL_RESET"] & 0b10 == 0
    assert reset_parameters({"band": 17, "code": 482, "gain_hz_lsb": -98e3})["CONTROL_RESET"] & 0b10 == 0b10


def test_reset_parameters_refuse_a_gain_out_of_range():
    with pytest.raises(BenchError):
        reset_parameters({"band": 17, "code": 482, "gain_hz_lsb": 1.0})


def tank(band, code):
    # 1 nH with 2.0 pF, less 20 fF a band code and 0.02 fF a tuning code: 1/f^2 linear in both
    capacitance = 2.0e-12 - 20e-15 * band - 0.02e-15 * (code - 512)
    return 1 / (2 * np.pi * (1e-9 * capacitance) ** 0.5)


def test_band_table_rebuilds_a_linear_tank_from_five_points():
    points = {(0, 512): tank(0, 512), (31, 512): tank(31, 512)}
    points.update({(13, code): tank(13, code) for code in (384, 512, 640)})
    table = band_table({"band": 13, "points": points})
    assert sorted(table) == list(range(32))
    for band in (0, 13, 20, 31):
        assert table[band] == pytest.approx([tank(band, code) for code in KNOT_CODES], rel=1e-9)


def test_band_table_needs_the_end_bands():
    with pytest.raises(BenchError):
        band_table({"band": 13, "points": {(13, 384): 3.6e9, (13, 640): 3.62e9, (0, 512): 3.4e9}})


def test_model_error_is_relative_to_the_transistors_in_either_order():
    assert model_error(1.2e6, 1.0e6) == pytest.approx(20.0)
    assert model_error(1.0e6, 1.2e6) == pytest.approx(100 / 6)
    assert model_error(-0.5e6, 1.0e6) == pytest.approx(150.0)
    with pytest.raises(BenchError):
        model_error(1.0e6, 0.0)


def test_predicted_change_is_linear_in_the_step_and_follows_its_sign():
    one = predicted_change(100e-12, 17e6)
    assert 0.2e6 < one < 0.6e6
    assert predicted_change(200e-12, 17e6) == pytest.approx(2 * one)
    assert predicted_change(-100e-12, 17e6) == pytest.approx(-one)


def test_aligned_advance_centres_the_divider_offsets():
    from benches.loop import F_REF, N_TARGET, T_REF, aligned_advance
    moduli = np.array([29, 30, 29, 30, 30, 29, 30, 29, 30, 30, 29, 30, 29, 30, 30, 29])
    first = -150e-12
    advance = aligned_advance(first, moduli)
    ends = np.concatenate([[0.0], np.cumsum(moduli[:-1])]) / (N_TARGET * F_REF)
    offsets = first + advance + ends - np.arange(moduli.size) * T_REF
    assert np.mean(offsets) == pytest.approx(0.0, abs=1e-15)
    # a later first edge needs a smaller advance by the same amount
    assert aligned_advance(first + 50e-12, moduli) == pytest.approx(advance - 50e-12)
