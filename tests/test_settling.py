import numpy as np
import pytest

from benches.loop import (F_REF, N_TARGET, T_REF, BenchError, cycle_series, decline, divider_stage, judged_means,
                          lost_cycles, mash_offsets, nearest_edges, oscillator_cycles, preset_slope, printed_series,
                          program_moduli, step_figures, tail_check, worst_part)
from model import loop_response


# linear loop

def test_offset_response_matches_the_step_response():
    held = loop_response.offset_response(np.full(400, 100e-12), dac_pole_hz=17e6)
    assert held == pytest.approx(loop_response.step_response(100e-12, 400, dac_pole_hz=17e6), abs=1e-18)


def test_offset_response_settles_where_the_tdc_reads_zero():
    offsets = loop_response.offset_response(np.zeros(3000), zero_offset=8e-12)
    assert offsets[0] == 0.0
    assert offsets[-1] == pytest.approx(8e-12, abs=0.05e-12)
    # the opposite offset settles on the other side
    assert loop_response.offset_response(np.zeros(3000), zero_offset=-8e-12)[-1] == pytest.approx(-8e-12, abs=0.05e-12)


def test_offset_response_takes_the_step_on_its_edge():
    advance = np.where(np.arange(50) >= 3, 100e-12, 0.0)
    offsets = loop_response.offset_response(advance)
    assert np.all(offsets[:3] == 0.0)
    assert offsets[3] == pytest.approx(100e-12)
    # the loop pulls the step in: less than the step a few cycles on, and never past it
    assert 0 < offsets[20] < 100e-12 and np.max(offsets) == pytest.approx(100e-12)


def test_offset_response_refuses_garbled_input():
    with pytest.raises(ValueError):
        loop_response.offset_response([])
    with pytest.raises(ValueError):
        loop_response.offset_response([0.0, float("nan")])


def test_settled_loop_gain_is_one_for_a_matched_word():
    word = 1024 * loop_response.K_NOMINAL / 98e3 * N_TARGET / loop_response.N_NOMINAL
    assert loop_response.settled_loop_gain(word, 98e3, N_TARGET) == pytest.approx(1.0)
    assert loop_response.settled_loop_gain(word, 2 * 98e3, N_TARGET) == pytest.approx(2.0)
    assert loop_response.settled_loop_gain(word, 98e3, N_TARGET, tdc_gain=0.97) == pytest.approx(0.97)
    with pytest.raises(ValueError):
        loop_response.settled_loop_gain(0, 98e3, N_TARGET)


# window means and the tail check

def test_cycle_series_places_values_on_the_reference_grid():
    first = 1e-6
    reference = first + np.array([0, 1, 3]) * T_REF + np.array([5e-12, -120e-12, 30e-12])
    series = cycle_series(reference, [1.0, 2.0, 4.0], first, 5)
    assert series[:2] == pytest.approx([1.0, 2.0])
    assert np.isnan(series[2]) and np.isnan(series[4])
    assert series[3] == 4.0
    with pytest.raises(BenchError):
        cycle_series(reference + T_REF / 2, [1.0, 2.0, 4.0], first, 5)
    with pytest.raises(BenchError):
        cycle_series(reference, [1.0, 2.0], first, 5)


def test_judged_means_take_the_last_four_windows():
    series = np.repeat([9.0, 1.0, 2.0, 3.0, 4.0], 16)
    assert judged_means(series) == pytest.approx([1.0, 2.0, 3.0, 4.0])
    with pytest.raises(BenchError):
        judged_means(np.ones(63))
    hole = series.copy()
    hole[-16:] = np.nan
    with pytest.raises(BenchError):
        judged_means(hole)


def test_decline_is_measured_toward_the_settled_offset():
    rising = np.array([-9.0, -7.0, -5.0, -3.0])
    assert decline(rising, 0.0) == pytest.approx(6.0)
    assert decline(rising, -20.0) == pytest.approx(-6.0)
    assert decline(-rising, 0.0) == pytest.approx(6.0)
    with pytest.raises(BenchError):
        decline([1.0], 0.0)


def test_tail_check_passes_a_run_on_the_loop():
    loop = np.array([-9.45, -8.2, -7.0, -5.79])
    tolerance, difference, declines, failures = tail_check(loop + 1.5, loop, 0.0, 0.0)
    assert tolerance == 2.0 and difference == pytest.approx(1.5)
    assert declines[0] == pytest.approx(declines[1])
    assert failures == []


def test_tail_check_fails_an_offset_tail_unless_the_mash_explains_it():
    loop = np.array([-9.45, -8.2, -7.0, -5.79])
    assert len(tail_check(loop + 3.0, loop, 0.0, 0.0)[3]) == 1
    assert tail_check(loop + 3.0, loop, 0.0, 1.5)[3] == []
    assert len(tail_check(loop - 3.0, loop, 0.0, 0.0)[3]) == 1


def test_tail_check_fails_a_tail_that_does_not_decay():
    loop = np.array([-12.0, -9.0, -6.0, -3.0])
    stuck = np.full(4, -7.5)
    _, difference, declines, failures = tail_check(stuck, loop, 0.0, 4.5)
    assert difference <= 6.5
    assert declines == pytest.approx((0.0, 9.0))
    assert len(failures) == 1 and "decay" in failures[0]
    # a run that decays faster than the loop passes
    assert tail_check(np.array([-13.0, -9.0, -5.0, -1.0]), loop, 0.0, 0.5)[3] == []


def test_tail_check_refuses_garbled_input():
    with pytest.raises(BenchError):
        tail_check([1.0, 2.0], [1.0, 2.0, 3.0], 0.0, 0.0)
    with pytest.raises(BenchError):
        tail_check([1.0, float("nan")], [1.0, 2.0], 0.0, 0.0)
    with pytest.raises(BenchError):
        tail_check([1.0, 2.0], [1.0, 2.0], 0.0, -1.0)


# the MASH's own phase and the divider's count

def test_mash_offsets_follow_the_moduli():
    offsets = mash_offsets([29, 28, 29], n=28.5)
    period = 1e12 / (28.5 * F_REF)
    assert offsets == pytest.approx([0.0, 0.5 * period, 0.0, 0.5 * period])
    with pytest.raises(BenchError):
        mash_offsets([29, 40])


def test_program_moduli_take_the_bits_of_the_period_before():
    vdd = 1.2
    time = np.linspace(0, 40e-9, 4001)
    divider = np.array([1e-9, 9e-9, 17e-9, 25e-9, 33e-9])
    words = np.select([time < 9e-9, time < 17e-9, time < 25e-9], [13, 12, 14], 11)
    bits = [np.where((words >> (3 - k)) & 1, vdd, 0.0) for k in range(4)]
    assert list(program_moduli(time, bits, divider, vdd)) == [29, 28, 30]
    with pytest.raises(BenchError):
        program_moduli(time, bits, divider[:2], vdd)


def test_oscillator_cycles_integrate_the_table_like_d_osc():
    table = [(0.2, 3.6e9), (0.6, 3.7e9)]
    time = np.linspace(0, 10e-9, 1001)
    middle = oscillator_cycles(time, np.full(time.size, 0.4), table)
    assert middle[-1] == pytest.approx(36.5, rel=1e-9)
    # straight on past the ends, as d_osc extrapolates
    assert oscillator_cycles(time, np.full(time.size, 0.8), table)[-1] == pytest.approx(37.5, rel=1e-9)
    assert oscillator_cycles(time, np.full(time.size, 0.0), table)[-1] == pytest.approx(35.5, rel=1e-9)
    # a step in the control takes effect from the step after it
    control = np.where(time < 5e-9, 0.2, 0.6)
    assert oscillator_cycles(time, control, table)[-1] == pytest.approx(3.6e9 * 4.99e-9 + 3.7e9 * 5.01e-9, rel=1e-9)
    with pytest.raises(BenchError):
        oscillator_cycles(time, control, [(0.6, 3.7e9), (0.2, 3.6e9)])
    with pytest.raises(BenchError):
        oscillator_cycles(time[:1], control[:1], table)


def test_lost_cycles_show_a_missing_oscillator_edge():
    moduli = np.array([29, 28, 29, 30])
    edges = np.concatenate([[0.0], np.cumsum(moduli)]) + 0.02
    assert lost_cycles(edges, moduli) == pytest.approx(np.zeros(4), abs=1e-12)
    edges[3:] += 1
    assert lost_cycles(edges, moduli) == pytest.approx([0, 0, 1, 0])
    with pytest.raises(BenchError):
        lost_cycles(edges[:-1], moduli)


def test_divider_stage_starts_from_the_edge_before_the_cosim_delay():
    oscillator = np.arange(20) * 270e-12
    edge = oscillator[10] + 200e-12 + 55e-12
    assert divider_stage(edge, oscillator, 200e-12) == pytest.approx(255e-12)
    with pytest.raises(BenchError):
        divider_stage(100e-12, oscillator, 200e-12)


def test_preset_slope_uses_the_segment_of_the_code():
    points = {(5, 384): 3.680e9, (5, 500): 3.692e9, (5, 640): 3.7088e9, (0, 512): 3.4e9}
    assert preset_slope(points, 5, 450) == pytest.approx(12e6 / 116)
    assert preset_slope(points, 5, 520) == pytest.approx(16.8e6 / 140)
    assert preset_slope(points, 5, 500) == pytest.approx((12e6 / 116 + 16.8e6 / 140) / 2)
    with pytest.raises(BenchError):
        preset_slope(points, 0, 512)


def test_nearest_edges():
    edges = np.array([0.0, 8.0, 16.0, 24.0])
    assert list(nearest_edges(edges, [-1.0, 3.9, 4.1, 30.0])) == [0, 0, 1, 3]


# step response figures and the model's printed offsets

def test_step_figures_of_the_designed_loop():
    offsets = loop_response.step_response(100e-12, 400) * 1e12
    lead = np.zeros(3)
    peak, settling = step_figures(np.concatenate([lead, offsets]), 3, 100.0)
    # a 16-cycle mean from the step's edge holds most of the step
    assert 80 < peak < 100
    # the plan's loop is inside 20% of the step within about 0.32 us
    assert 150 < settling < 450
    # twice the step gives twice the peak and the same time
    double = step_figures(np.concatenate([lead, 2 * offsets]), 3, 200.0)
    assert double == pytest.approx((2 * peak, settling))
    # a slower loop settles later
    slower = loop_response.step_response(100e-12, 400, gain=0.5) * 1e12
    assert step_figures(slower, 0, 100.0)[1] > settling


def test_step_figures_refuse_a_run_that_has_not_settled():
    with pytest.raises(BenchError):
        step_figures(100 * np.cos(2 * np.pi * np.arange(300) / 60), 0, 100.0)
    with pytest.raises(BenchError):
        step_figures(np.ones(40), 0, 100.0)
    holes = loop_response.step_response(100e-12, 200) * 1e12
    holes[[10, 20, 30]] = np.nan
    with pytest.raises(BenchError):
        step_figures(holes, 0, 100.0)


def test_printed_series():
    values = {"offset_ps_0": "12.5", "offset_ps_1": "none", "offset_ps_2": "-3.0", "frequency_mhz_0": "3703.1"}
    series = printed_series(values, "offset_ps", 3)
    assert series[0] == 12.5 and np.isnan(series[1]) and series[2] == -3.0
    assert printed_series(values, "frequency_mhz", 1)[0] == 3703.1
    with pytest.raises(BenchError):
        printed_series(values, "offset_ps", 4)
    with pytest.raises(BenchError):
        printed_series({**values, "offset_ps_2": "1.0e"}, "offset_ps", 3)


def test_worst_part_in_either_order():
    assert worst_part({"correction": 4.0, "peak": 12.0, "settling time": 7.0}) == ("peak", 12.0)
    assert worst_part({"settling time": 7.0, "peak": 12.0, "correction": 4.0}) == ("peak", 12.0)
    assert worst_part({"correction": 15.0, "peak": 2.0}) == ("correction", 15.0)
    with pytest.raises(BenchError):
        worst_part({})
    with pytest.raises(BenchError):
        worst_part({"peak": float("nan")})
