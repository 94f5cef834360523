import pytest

import numpy as np

from benches.loop import (F_REF, KNOT_CODES, N_TARGET, T_REF, TRANSISTOR_CYCLES, TRANSISTOR_STEP_CYCLES, BenchError,
                          check_log, code_step_slopes, counted_failures, table_step_slope, tilted_parameters,
                          whole_slope_ratio, logic_failures, model_error, moduli_failures,
                          predicted_change, reset_parameters, shifted_parameters, start_check, step_response, tdc_latency,
                          whole_first_shift)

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
    assert parameters["N_INT_RESET"] == 28 and parameters["N_FRAC_RESET"] == 0xE00000
    # g = 1024 x (100 / 98) x (28.875 / 29.4)
    assert parameters["GAIN_RESET"] == 1026
    # loop enable, fast-start skip and calibration bypass; polarity stays at reset
    assert parameters["CONTROL_RESET"] == 0b11001


def test_reset_parameters_refuse_a_gain_out_of_range_or_inverted():
    with pytest.raises(BenchError):
        reset_parameters({"band": 17, "code": 482, "gain_hz_lsb": 1.0})
    with pytest.raises(BenchError):
        reset_parameters({"band": 17, "code": 482, "gain_hz_lsb": -98e3})


PARAMETERS = "\n".join(["# fitted", "ref_hz 125e6", "dac_pole_hz 16.8e6  # with the bank"] +
                       [f"osc_band_hz {band} " + " ".join(f"{3.4e9 + 20e6 * band + 1e5 * code:.6e}" for code in KNOT_CODES)
                        for band in range(32)] + ["tdc_gain 0.97"]) + "\n"


def test_shifted_parameters_move_every_band_and_set_the_pole():
    text = shifted_parameters(PARAMETERS, 14.4e6, -0.25e6)
    lines = text.splitlines()
    assert "dac_pole_hz 1.440000e+07" in lines
    assert "tdc_gain 0.97" in lines and "# fitted" in lines
    band = next(line for line in lines if line.startswith("osc_band_hz 7 ")).split()
    assert float(band[2]) == pytest.approx(3.4e9 + 140e6 - 0.25e6)
    assert float(band[-1]) == pytest.approx(3.4e9 + 140e6 + 1e5 * 1023 - 0.25e6)


def test_shifted_parameters_refuse_a_garbled_file():
    with pytest.raises(BenchError):
        shifted_parameters(PARAMETERS.replace("dac_pole_hz 16.8e6", ""), 14.4e6, 0.0)
    with pytest.raises(BenchError):
        shifted_parameters(PARAMETERS.replace("osc_band_hz 31 ", "osc_band_hz 30 "), 14.4e6, 0.0)
    with pytest.raises(BenchError):
        shifted_parameters(PARAMETERS.replace("osc_band_hz 5 3.", "osc_band_hz 5 x."), 14.4e6, 0.0)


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


# The RTL MASH at 28 + 7/8 after its restart: the first period after the first divider edge runs at the
# held integer part, then the 16-cycle pattern.
RUN_MODULI = [28, 28, 29, 30, 28, 29, 29, 28, 30, 29, 28, 29, 29, 29, 29, 29, 29, 28, 29]
RELEASED = 9.1e-9
VREG = 1.524


def transistor_run(path, mean_offset=0.0, frequency_error=0.0, vreg=VREG, miscount=None, cycles=TRANSISTOR_CYCLES):
    """A wrdata table like a transistor run's: clocks, oscillator, p3 to p0, supply currents and vreg.

    The oscillator runs frequency_error off the channel, the divider edges follow its cycles by the
    moduli, and the reference is placed so that the mean offset over the first 16 edges is mean_offset.
    miscount moves one divider edge by an oscillator cycle.
    """
    vdd, step = 1.2, 5e-12
    stop = RELEASED + cycles * T_REF
    time = np.arange(0, stop, step)
    hertz = N_TARGET * F_REF + frequency_error
    oscillator = np.sin(2 * np.pi * hertz * (time - 1e-12))
    first_cycle = int(np.ceil(RELEASED * hertz)) + 28
    cycles = first_cycle + np.concatenate([[0], np.cumsum(RUN_MODULI)])
    divider = cycles / hertz + 1e-12 + 150e-12
    if miscount is not None:
        divider[miscount] += 1 / hertz
    pattern = divider[:16] - divider[0] - np.arange(16) * T_REF
    base = divider[0] + np.mean(pattern) - mean_offset
    reference = base + np.arange(-3, 20) * T_REF

    def clock(edges, high):
        points = sorted([edge, edge + 20e-12, edge + high, edge + high + 20e-12] for edge in edges)
        times = np.concatenate([[0.0], np.ravel(points)])
        levels = np.concatenate([[0.0], np.tile([0.0, vdd, vdd, 0.0], len(points))])
        return np.interp(time, times, levels)

    bits = np.zeros((time.size, 4))
    for k in range(len(RUN_MODULI) - 1):
        inside = (time >= divider[k] + 0.2e-9) & (time < divider[k + 1])
        for bit in range(4):
            bits[inside, bit] = vdd * ((RUN_MODULI[k + 1] - 16) >> (3 - bit) & 1)
    columns = [clock(reference, T_REF / 2), clock(divider, 1e-9), oscillator, *bits.T,
               np.full(time.size, -10e-3), np.full(time.size, -15e-3), np.full(time.size, vreg)]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, table)
    return path


def start_of(path):
    return step_response(path, 1.2, RELEASED, RELEASED + TRANSISTOR_STEP_CYCLES * T_REF,
                         RELEASED + TRANSISTOR_CYCLES * T_REF)


def test_run_started_in_lock_counts_its_moduli_and_passes(tmp_path):
    response = start_of(transistor_run(tmp_path / "run.txt"))
    assert response["errors"] == 0
    assert response["counted"] == {28, 29, 30}
    assert response["frequencies"].size == 6 and response["offsets"].size == 6
    assert response["start_frequency"] == pytest.approx(N_TARGET * F_REF, abs=20e3)
    assert response["start_vreg"] == pytest.approx(VREG)
    assert start_check(response, "run", RUN_MODULI, VREG) == []


@pytest.mark.parametrize("offset", [+70e-12, -70e-12])
def test_start_offset_beyond_50_ps_fails_either_way(tmp_path, offset):
    response = start_of(transistor_run(tmp_path / "run.txt", mean_offset=offset))
    failures = start_check(response, "run", RUN_MODULI, VREG)
    assert len(failures) == 1 and "offset" in failures[0]
    # 30 ps passes, on either side
    quiet = start_of(transistor_run(tmp_path / "quiet.txt", mean_offset=offset * 3 / 7))
    assert start_check(quiet, "run", RUN_MODULI, VREG) == []


@pytest.mark.parametrize("error", [+0.8e6, -0.8e6])
def test_start_frequency_beyond_half_a_megahertz_fails_either_way(tmp_path, error):
    response = start_of(transistor_run(tmp_path / "run.txt", frequency_error=error))
    assert response["start_frequency"] - N_TARGET * F_REF == pytest.approx(error, abs=20e3)
    assert any("MHz" in failure for failure in start_check(response, "run", RUN_MODULI, VREG))


@pytest.mark.parametrize("vreg", [VREG + 8e-3, VREG - 8e-3])
def test_start_vreg_away_from_the_regulator_fails_either_way(tmp_path, vreg):
    response = start_of(transistor_run(tmp_path / "run.txt", vreg=vreg))
    failures = start_check(response, "run", RUN_MODULI, VREG)
    assert len(failures) == 1 and "vreg" in failures[0]
    assert start_check(response, "run", RUN_MODULI, vreg + 3e-3) == []


def test_a_period_counted_wrong_is_an_error(tmp_path):
    assert start_of(transistor_run(tmp_path / "run.txt", miscount=5))["errors"] == 2


def test_a_run_without_the_vreg_column_fails(tmp_path):
    path = transistor_run(tmp_path / "run.txt")
    np.savetxt(path, np.loadtxt(path)[:, :18])
    with pytest.raises(BenchError):
        start_of(path)


def test_the_correction_keeps_six_periods_in_a_longer_run(tmp_path):
    response = start_of(transistor_run(tmp_path / "run.txt", cycles=TRANSISTOR_CYCLES + 2.75))
    assert response["errors"] == 0
    assert response["frequencies"].size == 6


def test_a_missing_modulus_fails_in_either_order():
    assert counted_failures([27, 28, 29, 30]) == []
    assert counted_failures([30, 29, 28, 27, 26]) == []
    assert "27" in counted_failures([28, 29, 30])[0]
    assert "27, 30" in counted_failures([29, 28])[0]
    assert counted_failures([]) != []


def square_table(path, reference_rises, divider_rises, stop=30e-9, step=5e-12):
    """An ngspice wrdata table of two 1.2 V square waves with 20 ps edges rising at the given times."""
    time = np.arange(0.0, stop, step)

    def wave(rises):
        level = np.zeros_like(time)
        for rise in rises:
            level = np.maximum(level, np.clip((time - rise) / 20e-12, 0, 1) * (time < rise + 4e-9))
        return 1.2 * level
    np.savetxt(path, np.column_stack([time, wave(reference_rises), time, wave(divider_rises)]))


def test_whole_first_shift_reads_the_first_edge_after_the_release(tmp_path):
    path = tmp_path / "transistor_first.txt"
    # reference at 1, 9, 17 and 25 ns; a divider edge before the release is not the first
    square_table(path, [1e-9, 9e-9, 17e-9, 25e-9], [3e-9, 17.3e-9])
    assert whole_first_shift(path, 1.2, 10e-9, 0.0) == pytest.approx(300e-12, abs=2e-12)
    # one oscillator cycle later than the reduced deck's edge
    assert whole_first_shift(path, 1.2, 10e-9, 19e-12) == pytest.approx(281e-12, abs=2e-12)


def test_whole_first_shift_needs_a_divider_edge(tmp_path):
    path = tmp_path / "transistor_first.txt"
    square_table(path, [1e-9, 9e-9, 17e-9], [3e-9])
    with pytest.raises(BenchError):
        whole_first_shift(path, 1.2, 10e-9, 0.0)


def test_predicted_change_follows_the_loop_gain():
    # a lower loop gain corrects less over the six periods
    assert predicted_change(100e-12, 17e6, gain=0.8) < predicted_change(100e-12, 17e6, gain=1.0)
    assert predicted_change(100e-12, 17e6, gain=0.8) > 0


def test_code_step_slopes_per_cycle():
    # 3.6 GHz, then 3.6032 GHz from a 32-code step at 100 ns, then 3.6064 GHz a period later
    code_at = 100e-9
    edges, time = [], 60e-9
    while time < code_at + 3 * T_REF:
        edges.append(time)
        frequency = 3.6e9 if time < code_at else (3.6032e9 if time < code_at + T_REF else 3.6064e9)
        time += 1 / frequency
    slopes = code_step_slopes(np.array(edges), code_at, codes=32, cycles=3)
    assert slopes == pytest.approx([100e3, 200e3, 200e3], rel=0.02)
    with pytest.raises(BenchError):
        code_step_slopes(np.array(edges), code_at, codes=32, cycles=5)


def test_moduli_failures():
    moduli = np.array([28, 28, 29, 29, 30, 27, 30, 29, 29, 28, 29, 29, 28, 30, 28, 29])
    same = {"moduli_after_release": "28 28 29 29 30 27 30 29 29 28 29 29"}
    assert moduli_failures(same, moduli, "model") == []
    other = {"moduli_after_release": "28 28 29 30 28 29 29 28 30 29 28 29"}
    assert len(moduli_failures(other, moduli, "model")) == 1
    assert len(moduli_failures({}, moduli, "model")) == 1
    assert len(moduli_failures({"moduli_after_release": "28 28 x"}, moduli, "model")) == 1
    # too few to compare
    assert len(moduli_failures({"moduli_after_release": "28 28 29"}, moduli, "model")) == 1


def latency_run(path, delay):
    """Strobe and code columns of a transistor run: the strobe falls mid-period and a code bit follows it by delay."""
    vdd, time = 1.2, np.arange(0, 80e-9, 10e-12)
    phase = (time - 1e-9) % T_REF
    reference = np.where((phase > 0) & (phase < T_REF / 2), vdd, 0.0)
    strobe = reference.copy()
    toggles = (np.floor((time - 1e-9 - T_REF / 2 - delay) / T_REF) % 2) * vdd
    columns = [reference] + [np.zeros(time.size)] * 9 + [strobe, toggles] + [np.zeros(time.size)] * 6
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))
    return path


@pytest.mark.parametrize("delay", [300e-12, 4.5e-9])
def test_tdc_latency_and_margin(tmp_path, delay):
    latency, margin, decisions = tdc_latency(latency_run(tmp_path / "run.txt", delay), 1.2, 10e-9, 80e-9)
    assert latency == pytest.approx(delay, abs=20e-12)
    assert margin == pytest.approx(T_REF / 2 - delay, abs=20e-12)
    assert decisions >= 5


def test_tdc_latency_needs_its_columns(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, np.zeros((10, 20)))
    with pytest.raises(BenchError):
        tdc_latency(path, 1.2, 0.0, 1e-6)


def test_whole_slope_ratio_takes_the_dac_pole_out():
    pole = 17e6
    settle = np.exp(-2 * np.pi * pole * T_REF)
    share = (1 - settle) / (2 * np.pi * pole * T_REF)
    steps = 90e3 * 0.88 * (1 - share * settle ** np.arange(6))
    assert whole_slope_ratio(steps, 90e3, pole) == pytest.approx(0.88)
    # against a slower pole the same steps read as more gain
    assert whole_slope_ratio(steps, 90e3, 10e6) > 0.88
    with pytest.raises(BenchError):
        whole_slope_ratio(steps[:2], 90e3, pole)
    with pytest.raises(BenchError):
        whole_slope_ratio(steps, 0.0, pole)


def test_table_step_slope_interpolates_the_measured_points():
    points = {(5, 448): 3.60e9, (5, 480): 3.603e9, (5, 512): 3.607e9, (6, 480): 3.7e9}
    assert table_step_slope(points, 5, 464, codes=32) == pytest.approx((3.605e9 - 3.6015e9) / 32)
    with pytest.raises(BenchError):
        table_step_slope(points, 5, 500, codes=32)
    with pytest.raises(BenchError):
        table_step_slope(points, 6, 480, codes=32)


def test_tilted_parameters_scale_one_band_about_the_code():
    text = tilted_parameters(PARAMETERS, 3, 256, 0.5)
    rows = {int(line.split()[1]): [float(value) for value in line.split()[2:]]
            for line in text.splitlines() if line.startswith("osc_band_hz")}
    original = [3.4e9 + 20e6 * 3 + 1e5 * code for code in KNOT_CODES]
    centre = 3.4e9 + 20e6 * 3 + 1e5 * 256
    assert rows[3] == pytest.approx([centre + 0.5 * (value - centre) for value in original])
    assert rows[4] == pytest.approx([3.4e9 + 20e6 * 4 + 1e5 * code for code in KNOT_CODES])
    with pytest.raises(BenchError):
        tilted_parameters(PARAMETERS, 40, 256, 0.5)
