import numpy as np
import pytest
from scipy import signal

from benches import model as bench
from model import loop_response, noise_budget


# linear loop

def test_closed_loop_matches_time_domain_step():
    # the divider's step response differenced is A's impulse response
    for delay in (1, 2, 3):
        offsets = loop_response.step_response(step=1.0, delay=delay, cycles=6000)
        impulse = np.diff(np.concatenate([[0.0], 1.0 - offsets]))
        frequency = np.array([1e5, 1e6, 4e6, 2e7])
        z = np.exp(2j * np.pi * frequency * loop_response.T_REF)
        from_time = np.array([np.sum(impulse * point ** -np.arange(impulse.size)) for point in z])
        assert np.allclose(from_time, loop_response.closed_loop(frequency, delay=delay), atol=1e-9)


def test_designed_loop_figures():
    # the plan's gains (6.95 LSB a unit, zero at 0.15 MHz) with three cycles of delay reproduce its design
    # table: 0.99 MHz and 1.6 dB, 0.83 and 1.17 MHz at x0.85 and x1.15
    plan = {"delay": 3, "kp_unit": 6.95, "ki_unit": 6.95 * 2 * np.pi * 0.15e6 * 8e-9}
    corner, peak = loop_response.bandwidth_and_peaking(**plan)
    assert corner == pytest.approx(0.99e6, rel=0.01)
    assert peak == pytest.approx(1.56, abs=0.05)
    assert loop_response.bandwidth_and_peaking(gain=0.85, **plan)[0] == pytest.approx(0.83e6, rel=0.01)
    assert loop_response.bandwidth_and_peaking(gain=1.15, **plan)[0] == pytest.approx(1.17e6, rel=0.01)


def test_bandwidth_follows_gain_and_tdc_unit():
    nominal = loop_response.bandwidth_and_peaking()[0]
    assert loop_response.bandwidth_and_peaking(gain=2.0)[0] > 1.5 * nominal
    # a TDC twice as coarse halves the loop gain
    assert loop_response.bandwidth_and_peaking(unit_ps=100.0)[0] == pytest.approx(
        loop_response.bandwidth_and_peaking(gain=0.5)[0], rel=1e-6)


# oscillator

def test_isf_series_known_wave():
    phases = np.linspace(0, 1.5, 24, endpoint=False)
    mean, amplitudes = noise_budget.isf_series(phases, 0.3 + np.cos(2 * np.pi * phases) - 0.2 * np.sin(4 * np.pi * phases))
    assert mean == pytest.approx(0.3)
    assert amplitudes[:2] == pytest.approx([1.0, 0.2])
    with pytest.raises(ValueError):
        noise_budget.isf_series(phases[:5], phases[:5])


def test_oscillator_phase_noise_known_answer():
    phases = np.linspace(0, 1, 24, endpoint=False)
    frequency = np.array([1e3, 1e10])
    density = np.array([4e-22, 4e-22])
    noise = noise_budget.oscillator_phase_noise(phases, 2e12 * np.cos(2 * np.pi * phases), frequency, density, 3.7e9)
    # S_phi = (h1^2 / 2) S_i / (2 pi f)^2, L = S_phi / 2
    expected = (2e12) ** 2 / 2 * 4e-22 / (2 * np.pi * 1e6) ** 2
    assert noise["phase_psd"](1e6) == pytest.approx(expected, rel=1e-6)
    assert noise["at_1mhz_dbc"] == pytest.approx(10 * np.log10(expected / 2), abs=1e-6)


def test_impulse_sensitivity_recovers_sign_and_size():
    period = 1 / 3.7e9
    times = [40 * period + (k * 12 + 1.5 * k / 24) * period for k in range(24)]
    jumps = [0.02 * np.cos(2 * np.pi * (at / period % 1.0)) for at in times]
    time = np.arange(0, times[-1] + 14 * period, period / 100)
    phase = sum(jump * (time > at) for jump, at in zip(jumps, times))
    # a slow drift common to both runs must drop out
    drift = 0.3 * np.sin(2 * np.pi * time / 60e-9)
    table = np.column_stack([time, np.sin(2 * np.pi * time / period + phase + drift)])
    clean = np.column_stack([time, np.sin(2 * np.pi * time / period + drift)])
    phases, sensitivity, cycle = bench.impulse_sensitivity(table, clean, times, period)
    assert cycle == pytest.approx(period, rel=1e-3)
    assert sensitivity * bench.KICK_CHARGE == pytest.approx(jumps, abs=2e-4)
    # each kick lands later in the cycle by the phase that the kicks before it added
    expected = [(at / period + (sum(jumps[:k]) + 0.3 * np.sin(2 * np.pi * at / 60e-9)) / (2 * np.pi)) % 1.0
                for k, at in enumerate(times)]
    assert np.abs((phases - expected + 0.5) % 1.0 - 0.5) == pytest.approx(np.zeros(24), abs=1e-3)


def test_fit_tank_recovers_a_tank():
    fit = {"fixed": 7.0e-20, "step": -1.2e-22, "varactor": {0: 0.0, 512: -1.8e-21, 1023: -3.3e-21}}
    measured = {(band, code): bench.tank_frequency(fit, band, code) for band in (0, 16, 31) for code in (0, 512, 1023)}
    found, worst = bench.fit_tank(measured)
    assert worst < 1.0
    assert bench.tank_frequency(found, 7, 512) == pytest.approx(bench.tank_frequency(fit, 7, 512), rel=1e-9)
    del measured[0, 0], measured[16, 0], measured[31, 0]
    with pytest.raises(bench.BenchError):
        bench.fit_tank(measured)


# TDC, DAC, divider

def clock(time, delay, vdd):
    """A 125 MHz clock with 50 ps ramps, rising from delay on."""
    phase = (time - delay) % 8e-9
    rising = np.clip(phase / 50e-12, 0, 1)
    falling = np.clip(1 - (phase - 4e-9) / 50e-12, 0, 1)
    return vdd * np.where(phase < 4e-9, rising, falling)


def synthetic_tdc(input_units, cycles=30, vdd=1.2, start=0.3):
    """A first-order modulator sampled as the bench's table holds it: ref_clk, integrator, seven code bits."""
    step = 10e-12
    time = np.arange(0, cycles * 8e-9, step)
    reference = clock(time, 0.0, vdd)
    state, level = start, 1
    integrator = np.zeros_like(time)
    bits = np.zeros((time.size, 7))
    for n in range(cycles):
        strobe = n * 8e-9 + 4e-9
        before = (time >= n * 8e-9) & (time < strobe)
        after = (time >= strobe) & (time < (n + 1) * 8e-9)
        integrator[before] = state * bench.TDC_UNIT_VOLTS
        count = int(np.clip(np.round((state + 7) / 2), 0, 7))
        level = 2 * count - 7
        bits[after, :count] = vdd
        bits[before, :] = bits[np.nonzero(time < n * 8e-9)[0][-1], :] if n else 0.0
        integrator[after] = state * bench.TDC_UNIT_VOLTS
        state = state + input_units - level
    columns = [time, reference, time, integrator]
    for k in range(7):
        columns += [time, bits[:, k]]
    divider = clock(time, 37e-12, vdd)
    return np.column_stack(columns + [time, divider])


def test_tdc_mean_corrects_the_window():
    for value in (-2.3, 0.37, 1.9):
        offset, units = bench.tdc_mean_units(synthetic_tdc(value), 1.2)
        assert units == pytest.approx(value, abs=0.02)
        assert offset == pytest.approx(37e-12, abs=1e-12)


def test_pole_frequency():
    frequency = np.logspace(5, 9, 200)
    table = np.column_stack([frequency, 1 / np.sqrt(1 + (frequency / 17e6) ** 2)])
    assert bench.pole_frequency(table) == pytest.approx(17e6, rel=0.01)
    with pytest.raises(bench.BenchError):
        bench.pole_frequency(table[:20])


def test_divider_latency():
    period = 1 / 3.7e9
    time = np.arange(0, 40e-9, 1e-12)
    oscillator = np.sin(2 * np.pi * time / period)
    hold = np.where(time < 3.0e-9, 1.2, 0.0)
    # the first rising edge after the release at 3 ns is edge 12 (at 3.0541 ns); edge n x 29 ends count n
    first = np.ceil(3.0e-9 / period) * period
    ends = [first + (29 * n - 1) * period for n in range(1, 5)]
    output = np.where(np.any([(time >= end + 150e-12) & (time < end + 150e-12 + 2e-9) for end in ends], axis=0), 1.2, 0.0)
    table = np.column_stack([time, oscillator, time, hold, time, output])
    latency, early = bench.divider_latency(table, 1.2)
    assert latency == pytest.approx(150e-12, abs=2e-12) and early == 0
    # a chain whose counts end one edge sooner gives the same latency from that edge
    shifted = np.where(np.any([(time >= end - period + 150e-12) & (time < end - period + 150e-12 + 2e-9) for end in ends],
                              axis=0), 1.2, 0.0)
    latency, early = bench.divider_latency(np.column_stack([time, oscillator, time, hold, time, shifted]), 1.2)
    assert latency == pytest.approx(150e-12, abs=2e-12) and early == 1
    # an output one oscillator cycle early in one period is not a latency
    ends[2] -= period
    output = np.where(np.any([(time >= end + 150e-12) & (time < end + 150e-12 + 2e-9) for end in ends], axis=0), 1.2, 0.0)
    with pytest.raises(bench.BenchError):
        bench.divider_latency(np.column_stack([time, oscillator, time, hold, time, output]), 1.2)


# noise budget

def test_integrate_known_answer():
    frequency = np.logspace(3, 8, 2000)
    assert noise_budget.integrate(frequency, 1 / frequency ** 2, 1e4, 1e6) == pytest.approx(1e-4 - 1e-6, rel=1e-3)
    # a flat density on a coarse grid, ends inside the grid
    assert noise_budget.integrate([1e3, 1e8], [2e-20, 2e-20], 1e4, 4e7) == pytest.approx(2e-20 * (4e7 - 1e4))


def test_integrate_counts_narrow_lines_in_full():
    # lines one bin wide on a 7.6 kHz grid: the integral is their direct sum
    spacing = 125e6 / 2 ** 14
    frequency = np.arange(1, 2 ** 13 + 1) * spacing
    density = np.full(frequency.size, 1e-30)
    density[[100, 1000, 3000, 5000]] = [1e-12, 4e-12, 2e-12, 3e-12]
    direct = np.sum(density[(frequency >= 10e3) & (frequency <= 40e6)]) * spacing
    assert noise_budget.integrate(frequency, density) == pytest.approx(direct, rel=0.02)


def test_integrate_fails_on_a_spectrum_short_of_the_band():
    with pytest.raises(ValueError):
        noise_budget.integrate([2e4, 1e8], [1e-20, 1e-20], 1e4, 4e7)
    with pytest.raises(ValueError):
        noise_budget.integrate([1e3, 1e3], [1e-20, 1e-20], 1e4, 4e7)


def test_mash_integral_on_the_budget_grid_matches_a_direct_sum():
    # N = 29.4 is a pattern of five moduli: its MASH spectrum is a few lines one bin wide, which the
    # old 800-point log grid read 16% low
    carrier = 29.4 * 125e6
    moduli = mash(0.4, 1 << 17, 0.0) + 1
    bins, density = noise_budget.mash_psd(moduli, carrier, 29.4)
    closed = np.abs(loop_response.closed_loop(bins)) ** 2
    band = (bins >= 10e3) & (bins <= 40e6)
    direct = np.sum((density * closed)[band]) * (bins[1] - bins[0])
    grid = noise_budget.budget_grid()
    on_grid = noise_budget.log_interp(grid, bins, density) * np.abs(loop_response.closed_loop(grid)) ** 2
    assert noise_budget.integrate(grid, on_grid) == pytest.approx(direct, rel=0.02)
    old = np.logspace(3.5, 7.8, 800)
    old_values = noise_budget.log_interp(old, bins, density) * np.abs(loop_response.closed_loop(old)) ** 2
    assert noise_budget.integrate(old, old_values) < 0.95 * direct


def test_log_interp_rejects_garbled_spectra():
    with pytest.raises(ValueError):
        noise_budget.log_interp(1e6, [1e3, 1e7], [1e-20, -1e-20])
    with pytest.raises(ValueError):
        noise_budget.log_interp(1e6, [1e7, 1e3], [1e-20, 1e-20])


def phase_with_lines(lines, cycles=1 << 15, noise=1e-4, seed=1):
    """Phase in rad at 125 MHz: white noise plus lines of (amplitude, bin) at fractional bins."""
    index = np.arange(cycles)
    phase = np.random.default_rng(seed).normal(0, noise, cycles)
    for amplitude, place in lines:
        phase += amplitude * np.cos(2 * np.pi * place * index / cycles + 0.3)
    return phase


def test_worst_line_known_level_and_offset():
    # on a bin and half-way between two, above a floor of white noise
    for place in (1000, 1000.5):
        line = noise_budget.worst_line(phase_with_lines([(0.02, place)]), 125e6)
        assert line["detected"]
        assert line["level_dbc"] == pytest.approx(20 * np.log10(0.01), abs=0.3)
        assert line["offset_hz"] == pytest.approx(place * 125e6 / 2 ** 15, abs=125e6 / 2 ** 15)


def test_worst_line_picks_the_larger_in_either_order():
    for first, second in ((0.02, 0.005), (0.005, 0.02)):
        line = noise_budget.worst_line(phase_with_lines([(first, 700), (second, 2100)]), 125e6)
        assert line["level_dbc"] == pytest.approx(20 * np.log10(0.01), abs=0.3)
        assert line["offset_hz"] == pytest.approx((700 if first > second else 2100) * 125e6 / 2 ** 15, rel=1e-3)


def test_worst_line_ignores_the_floor_and_low_offsets():
    # no line: the figure is the level a line could hide at, about 10 dB over the floor in seven bins
    quiet = noise_budget.worst_line(phase_with_lines([]), 125e6)
    assert not quiet["detected"]
    floor = (1e-4) ** 2 * 2 / 2 ** 15 * 7
    assert quiet["level_dbc"] == pytest.approx(10 * np.log10(floor * 9 / 2), abs=2.0)
    # a line below 10 kHz does not count
    low = noise_budget.worst_line(phase_with_lines([(0.02, 2)]), 125e6)
    assert not low["detected"]


def test_worst_line_passes_over_a_broad_hump():
    # noise filtered to about 40 kHz around 740 kHz, as the loop's peaking shapes it, stands well above
    # the floor but is no line; a weaker true line elsewhere is the one found
    cycles = 1 << 15
    noise = np.random.default_rng(2).normal(0, 1, cycles)
    b, a = signal.butter(2, [720e3, 760e3], btype="bandpass", fs=125e6)
    hump = signal.lfilter(b, a, noise)
    hump *= 0.02 / hump.std()
    quiet_line = noise_budget.worst_line(phase_with_lines([]) + hump, 125e6)
    assert not quiet_line["detected"]
    line = noise_budget.worst_line(phase_with_lines([(0.005, 3000)]) + hump, 125e6)
    assert line["detected"] and line["offset_hz"] == pytest.approx(3000 * 125e6 / cycles, rel=1e-3)
    assert line["level_dbc"] == pytest.approx(20 * np.log10(0.0025), abs=0.5)


def test_worst_line_fails_on_a_garbled_record():
    with pytest.raises(ValueError):
        noise_budget.worst_line(np.zeros(100), 125e6)
    broken = phase_with_lines([])
    broken[10] = np.nan
    with pytest.raises(ValueError):
        noise_budget.worst_line(broken, 125e6)


def test_divider_error_of_alternating_moduli():
    error = noise_budget.divider_error(np.tile([29, 30], 1024), 3.7e9)
    assert np.ptp(error) == pytest.approx(0.5 / 3.7e9)
    with pytest.raises(ValueError):
        noise_budget.divider_error([29, 30], 3.7e9)


def flat_sources():
    frequency = np.array([1e2, 1e10])
    flat = (frequency, np.array([1e-30, 1e-30]))
    phases = np.linspace(0, 1, 24, endpoint=False)
    oscillator = noise_budget.oscillator_phase_noise(phases, 1e12 * np.cos(2 * np.pi * phases), frequency,
                                                     np.array([1e-24, 1e-24]), 3.7e9)
    return noise_budget.Sources(oscillator=oscillator, kvco_hz_v=2e8, kvco_hz_lsb=1e5, pushing_hz_v=1e7,
                                dac_noise=flat, vbias_noise=[flat] * 4, vreg_noise=flat, tdc_static=flat,
                                tdc_pulsed=flat, tdc_seconds_per_amp=2.5e-5, pfd_reset_s=150e-12, unit_ps=50.0,
                                dac_pole_hz=30e6)


def mash(fraction, cycles, dither):
    random = np.random.default_rng(1)
    accumulator1 = accumulator2 = 0.5
    carry_before, moduli = 0, []
    for _ in range(cycles):
        accumulator1 += fraction + dither * random.random()
        carry1, accumulator1 = divmod(accumulator1, 1.0)
        accumulator2 += accumulator1
        carry2, accumulator2 = divmod(accumulator2, 1.0)
        moduli.append(28 + carry1 + carry2 - carry_before)
        carry_before = carry2
    return np.array(moduli)


def test_budget_worst_follows_the_noisier_channel():
    sources = flat_sources()
    quiet = np.full(1 << 14, 29)
    noisy = mash(0.8, 1 << 14, 1e-3) + 1
    for low, high, worst in ((noisy - 1, quiet, 28.8), (quiet - 1, noisy, 29.92)):
        sequences = {(28.8, 28.8): low, (29.92, 29.92): high}
        result = noise_budget.budget(sources, sequences, {28.8: [0.9, 1.1], 29.92: [1.0]}, 1 << 14, 1)
        assert result["worst"][0] == worst
        assert result["by_source"]["MASH through the divider"] > 0.1


def test_budget_takes_the_worse_loop_gain_in_either_order():
    sources = flat_sources()
    sequences = {(29.4, 29.4): mash(0.4, 1 << 14, 1e-3) + 1}
    for gains in ((0.85, 1.3), (1.3, 0.85)):
        result = noise_budget.budget(sources, sequences, {29.4: list(gains)}, 1 << 14, 1)
        # a wider loop passes more of the MASH, which dominates here
        assert result["worst"] == (29.4, 1.3)


def test_budget_needs_every_sequence_and_gain():
    with pytest.raises(ValueError):
        noise_budget.budget(flat_sources(), {(29.4, 29.4): np.full(4096, 29)}, {29.5: [1.0]})
    with pytest.raises(ValueError):
        noise_budget.budget(flat_sources(), {(29.4, 29.4): np.full(4096, 29)}, {29.4: []})


# parameter file and runner

def test_parameter_file_lines():
    fit = {"fixed": 7.0e-20, "step": -1.2e-22, "varactor": {code: -3e-24 * code for code in bench.TABLE_CODES}}
    text = bench.parameter_text("tt", bench.band_table(fit), 17e6, {code: 0.1 for code in bench.CARRY_CODES},
                                400e-12, 0.97, -7.9, ["# note"])
    keys = [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]
    assert keys.count("osc_band_hz") == 32
    assert {"ref_hz", "dac_pole_hz", "divider_latency_s", "tdc_unit_ps", "tdc_gain", "tdc_offset_ps",
            "tdc_full_scale_ps", "tdc_overload_recovery_cycles", "vreg_start_s", "osc_start_s"} <= set(keys)
    band = next(line for line in text.splitlines() if line.startswith("osc_band_hz  5"))
    values = [float(value) for value in band.split()[2:]]
    assert len(values) == 9 and np.all(np.diff(values) > 0)


def test_missing_runner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    results = bench.model_cases(tmp_path, tmp_path / "model.params")
    assert results["failures"] and not results["figures"] and not results["locks"]


LOCK_NAMES = [f"lock_{seed}_{channel}" for channel in bench.GRID for seed in bench.LOCK_SEEDS]


def fake_runner(locks, failing=(), spur=-60.0):
    def runner(folder, params, case, extra, name):
        if name in failing:
            return 1, {}
        if case == "lock":
            return 0, {"lock_us": str(locks[name]), "lock_held": "1", "cal_fail": "0", "trimmed_gain": "1050",
                       "closed_loop_gain": "1050", "closed_loop_band": "16", "closed_loop_code": "500.5"}
        if case == "spur":
            return 0, {"spur_dbc": f"{spur}", "spur_khz": "125.0", "spur_detected": "1"}
        return 0, {"chirp_khz": "52.0"} if case == "chirp" else {"search_failure_flagged": "1"}
    return runner


def test_model_cases_run_the_grid_with_seeds_and_count_phases(tmp_path, monkeypatch):
    seen = []

    def runner(folder, params, case, extra, name):
        seen.append((case, extra))
        return 1, {}
    monkeypatch.setattr(bench, "runner", runner)
    bench.model_cases(tmp_path, tmp_path / "model.params")
    locks = [extra for case, extra in seen if case == "lock"]
    assert {float(extra[3]) for extra in locks} == set(bench.GRID) and len(locks) == 21
    assert {(extra[1], extra[5]) for extra in locks} == {("1", "0.000000"), ("2", "0.333333"), ("3", "0.666667")}
    assert len([case for case, _ in seen if case == "spur"]) == len(bench.SPUR_CHANNELS)


def test_model_cases_take_the_slowest_lock(tmp_path, monkeypatch):
    for order in (1, -1):
        locks = {name: 20.0 + order * k for k, name in enumerate(LOCK_NAMES)}
        monkeypatch.setattr(bench, "runner", fake_runner(locks))
        results = bench.model_cases(tmp_path, tmp_path / "model.params")
        assert not results["failures"] and not results["unlocked"]
        slowest = bench.slowest_lock(results["locks"])
        assert slowest["lock_us"] == max(locks.values())
        assert slowest["channel"] == (bench.GRID[-1] if order == 1 else bench.GRID[0])
        assert results["locks"][0]["gain_word"] == 1050 and results["locks"][0]["code"] == 500.5
        assert results["figures"] == {"chirp_khz": 52.0, "search_failure_flagged": 1.0}
        assert bench.worst_spur(results["spurs"])["level_dbc"] == -60.0


def test_model_cases_report_a_failed_lock(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "runner", fake_runner({name: 20.0 for name in LOCK_NAMES}, failing=(LOCK_NAMES[-1],)))
    results = bench.model_cases(tmp_path, tmp_path / "model.params")
    assert len(results["failures"]) == 1 and bench.slowest_lock(results["locks"]) is None


def test_a_lock_case_that_never_locks_counts_its_whole_run(tmp_path, monkeypatch):
    (tmp_path / f"{LOCK_NAMES[0]}.log").write_text("final_state = 6\nlock: no lock within 60.0 us\n")
    (tmp_path / "chirp.log").write_text("chirp: no lock in tracking within 60.0 us, so the ramp never started\n")
    monkeypatch.setattr(bench, "runner", fake_runner({name: 20.0 for name in LOCK_NAMES},
                                                     failing=(LOCK_NAMES[0], "chirp")))
    results = bench.model_cases(tmp_path, tmp_path / "model.params")
    assert not results["failures"]
    assert bench.slowest_lock(results["locks"])["lock_us"] == 60.0 and "chirp_khz" not in results["figures"]
    assert results["unlocked"] == [LOCK_NAMES[0], "chirp"]
    assert "gain_word" not in results["locks"][0] and not results["locks"][0]["locked"]


def test_a_run_that_never_locked_keeps_the_gain_its_loop_ran_with(tmp_path, monkeypatch):
    # the TDC fault: acquisition never settles, the loop ran closed at the untrimmed gain and then failed
    (tmp_path / f"{LOCK_NAMES[0]}.log").write_text("lock: no lock within 60.0 us\n")
    spur = f"spur_{bench.SPUR_CHANNELS[0]:.6f}"
    (tmp_path / f"{spur}.log").write_text("lock: no lock within 400.0 us\n")
    plain = fake_runner({name: 20.0 for name in LOCK_NAMES})

    def runner(folder, params, case, extra, name):
        if name == LOCK_NAMES[0]:
            return 1, {"cal_fail": "1", "trimmed_gain": "1024", "closed_loop_gain": "1024", "closed_loop_band": "12",
                       "closed_loop_code": "413.0"}
        if name == spur:
            return 1, {}
        return plain(folder, params, case, extra, name)
    monkeypatch.setattr(bench, "runner", runner)
    results = bench.model_cases(tmp_path, tmp_path / "model.params")
    assert not results["failures"] and results["unlocked"] == [LOCK_NAMES[0], spur]
    first = results["locks"][0]
    assert first["gain_word"] == 1024 and first["band"] == 12 and first["lock_us"] == 60.0
    assert bench.worst_spur(results["spurs"]) is None


def test_a_lock_run_that_drops_lock_withholds_lock_us(tmp_path, monkeypatch):
    plain = fake_runner({name: 20.0 for name in LOCK_NAMES})
    for held in ("0", None, "1"):
        def runner(folder, params, case, extra, name):
            status, values = plain(folder, params, case, extra, name)
            if name == LOCK_NAMES[4]:
                values.pop("lock_held")
                if held is not None:
                    values["lock_held"] = held
            return status, values
        monkeypatch.setattr(bench, "runner", runner)
        results = bench.model_cases(tmp_path, tmp_path / "model.params")
        assert not results["failures"] and len(results["locks"]) == len(LOCK_NAMES)
        dropped = [lock_run["name"] for lock_run in results["locks"] if "withheld" in lock_run]
        if held == "1":
            assert not dropped and bench.slowest_lock(results["locks"])["lock_us"] == 20.0
        else:
            assert dropped == [LOCK_NAMES[4]] and bench.slowest_lock(results["locks"]) is None
            # its loop still closed, so its gain still counts for the loop rows
            assert results["locks"][4]["gain_word"] == 1050


def test_a_crashed_lock_case_is_a_failure_not_a_figure(tmp_path, monkeypatch):
    (tmp_path / f"{LOCK_NAMES[0]}.log").write_text("%Error: model_bench.sv:88: modulus 32\n")
    monkeypatch.setattr(bench, "runner", fake_runner({name: 20.0 for name in LOCK_NAMES}, failing=(LOCK_NAMES[0],)))
    results = bench.model_cases(tmp_path, tmp_path / "model.params")
    assert len(results["failures"]) == 1 and not results["unlocked"]
    assert bench.slowest_lock(results["locks"]) is None


def test_a_failed_spur_run_leaves_no_spur_figure(tmp_path, monkeypatch):
    spur = f"spur_{bench.SPUR_CHANNELS[0]:.6f}"
    monkeypatch.setattr(bench, "runner", fake_runner({name: 20.0 for name in LOCK_NAMES}, failing=(spur,)))
    results = bench.model_cases(tmp_path, tmp_path / "model.params")
    assert len(results["failures"]) == 1 and bench.worst_spur(results["spurs"]) is None


def test_worst_spur_in_either_order():
    spurs = [{"channel": channel, "level_dbc": -70.0, "offset_hz": 1e5, "detected": True}
             for channel in bench.SPUR_CHANNELS]
    for index in (0, len(spurs) - 1):
        changed = [dict(spur) for spur in spurs]
        changed[index]["level_dbc"] = -45.0
        assert bench.worst_spur(changed)["channel"] == bench.SPUR_CHANNELS[index]


# loop gain after trim

def test_loop_gain_factor_known_answers():
    assert bench.loop_gain_factor(1024, 100e3, 29.4, 1.0) == pytest.approx(1.0)
    assert bench.loop_gain_factor(2048, 100e3, 29.4, 1.0) == pytest.approx(2.0)
    assert bench.loop_gain_factor(1024, 100e3, 29.4, 2.0) == pytest.approx(2.0)
    # a perfect trim (g = K_nominal / K x N / 29.4) leaves the TDC gain alone
    assert bench.loop_gain_factor(1024 * 100 / 80 * 28.8 / 29.4, 80e3, 28.8, 0.97) == pytest.approx(0.97)
    with pytest.raises(bench.BenchError):
        bench.loop_gain_factor(1024, -100e3, 29.4, 1.0)


def test_table_slope():
    fit = {"fixed": 7.0e-20, "step": -1.2e-22, "varactor": {code: -3e-24 * code for code in bench.TABLE_CODES}}
    table = bench.band_table(fit)
    expected = (table[5][4] - table[5][3]) / 128
    assert bench.table_slope(table, 5, 448) == pytest.approx(expected)
    # clipped at the end of the range
    assert bench.table_slope(table, 5, 1020) == pytest.approx((table[5][8] - np.interp(1000, bench.TABLE_CODES, table[5])) / 23)


def test_loop_rows_pick_each_end_in_either_order():
    for gains in ((0.8, 1.0, 1.3), (1.3, 1.0, 0.8)):
        runs = [{"channel": 29.0 + k / 10, "seed": 1, "loop_gain": gain} for k, gain in enumerate(gains)]
        rows = bench.loop_rows(runs, 17e6)
        assert rows["bandwidth_min"]["loop_gain"] == 0.8 and rows["bandwidth_max"]["loop_gain"] == 1.3
        assert rows["bandwidth_max"]["bandwidth_hz"] > 1.4 * rows["bandwidth_min"]["bandwidth_hz"]
    with pytest.raises(bench.BenchError):
        bench.loop_rows([], 17e6)


def test_level_includes_an_unlisted_leaf_and_fails_on_an_unknown_one(tmp_path, monkeypatch):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    (circuits / "block.spice").write_text(".subckt block a b\nxone a b one\nxtwo a b two\n.ends block\n")
    (circuits / "two.spice").write_text(".subckt two a b\n.ends two\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt one a b\n.ends one\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    lines = bench.level({"netlist": str(netlist)}, "block")
    assert lines == [f".include {circuits / 'two.spice'}", f".include {circuits / 'block.spice'}"]
    (circuits / "two.spice").unlink()
    with pytest.raises(bench.BenchError):
        bench.level({"netlist": str(netlist)}, "block")


def test_divider_error_against_the_programmed_ratio():
    moduli = np.concatenate([np.tile([29, 30], 1024), [30, 30, 30]])
    assert np.ptp(noise_budget.divider_error(moduli, 3.7e9, 29.5)) == pytest.approx(2.0 / 3.7e9)
    assert noise_budget.programmed_ratio(29.001) == pytest.approx(29 + 16777 / 2 ** 24)
    assert noise_budget.mash_word(28.999) == (28, 16760439)


def test_curves_round_trip_and_garbled_table(tmp_path):
    curves = {"frequency_hz": np.array([1e4, 1e5, 1e6]), "total": np.array([1e-10, 1e-11, 1e-12])}
    noise_budget.write_curves(tmp_path / "noise.csv", curves, "tt corner")
    title, read = noise_budget.read_curves(tmp_path / "noise.csv")
    assert title == "tt corner" and read["total"] == pytest.approx(curves["total"])
    (tmp_path / "bad.csv").write_text("frequency_hz,total\n1e4,1e-10\n")
    with pytest.raises(ValueError):
        noise_budget.read_curves(tmp_path / "bad.csv")


def test_tdc_quantisation_in_band_known_answer():
    # first-order shaped 100 ps steps over 1 MHz: sqrt(2 (100 ps)^2 / 12 / fref (2 pi / fref)^2 f^3 / 3)
    frequency = np.logspace(3, 7, 400)
    _, quantisation = noise_budget.tdc_time_psd(frequency, flat_sources(), 0.0)
    found = np.sqrt(noise_budget.integrate(frequency, quantisation, 1e3, 1e6)) * 1e12
    expected = np.sqrt(2 * 100.0 ** 2 / 12 / 125e6 * (2 * np.pi / 125e6) ** 2 * (1e6 ** 3 - 1e3 ** 3) / 3)
    assert found == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(0.106, abs=0.002)


def test_tuning_noise_is_free_running_above_the_loop():
    sources = flat_sources()
    frequency = np.array([30e6])
    parts = noise_budget.terms(frequency, sources, np.array([1e-30]), 3.7e9, 1.0, 0.0)
    expected = sources.kvco_hz_v ** 2 * 1e-30 / frequency ** 2
    assert parts["tuning DAC thermal"] == pytest.approx(expected, rel=0.1)
