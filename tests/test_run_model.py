import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import run_model as rm

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "model_typical.params"


def synthetic_parameters(path, bands=None, extra=""):
    """A parameter file with straight bands 10 MHz apart and 100 kHz a code, unless bands is given."""
    lines = ["ref_hz 125e6", "dac_pole_hz 30e6", "divider_latency_s 300e-12", "tdc_unit_ps 50", "tdc_offset_ps 0",
             "tdc_full_scale_ps 350", "tdc_overload_recovery_cycles 1", "tdc_gain 1", "vreg_start_s 1e-6",
             "osc_start_s 0.3e-6"]
    for band in range(32):
        knots = bands[band] if bands and band in bands else [3.5e9 + band * 10e6 + code * 100e3 for code in rm.KNOT_CODES]
        lines.append(f"osc_band_hz {band} " + " ".join(f"{value:.6e}" for value in knots))
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# parameter file

def test_typical_file_reads():
    parameters = rm.read_parameters(TYPICAL)
    assert len(parameters["bands"]) == 32
    assert parameters["ref_hz"] == 125e6
    assert parameters["bands"][0][0] == pytest.approx(3.399e9)
    assert parameters["bands"][31][-1] == pytest.approx(3.961e9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rm.ModelError):
        rm.read_parameters(tmp_path / "none.params")


@pytest.mark.parametrize("extra", ["tdc_gain 1.0x\n", "mystery_key 3\n", "tdc_gain\n", "ref_hz 125e6\n",
                                   "osc_band_hz 3 1 2 3\n", "dac_error_lsb 2000 1\n"])
def test_garbled_file_fails(tmp_path, extra):
    path = synthetic_parameters(tmp_path / "p.params")
    text = path.read_text().replace("tdc_gain 1\n", "") if extra.startswith("tdc_gain") else path.read_text()
    path.write_text(text + extra)
    with pytest.raises(rm.ModelError):
        rm.read_parameters(path)


def test_missing_band_fails(tmp_path):
    path = synthetic_parameters(tmp_path / "p.params")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("osc_band_hz 7 ")))
    with pytest.raises(rm.ModelError, match="osc_band_hz 7"):
        rm.read_parameters(path)


# presets and placement

def test_band_frequency_interpolates(tmp_path):
    parameters = rm.read_parameters(synthetic_parameters(tmp_path / "p.params"))
    assert rm.band_frequency(parameters, 3, 0) == pytest.approx(3.53e9)
    assert rm.band_frequency(parameters, 3, 300.5) == pytest.approx(3.53e9 + 300.5 * 100e3)
    assert rm.band_frequency(parameters, 3, 1023) == pytest.approx(3.53e9 + 102.3e6)


def test_preset_lands_on_target(tmp_path):
    parameters = rm.read_parameters(synthetic_parameters(tmp_path / "p.params"))
    band, code, gain = rm.preset_for(parameters, 3.70e9)
    assert rm.band_frequency(parameters, band, code) == pytest.approx(3.70e9, abs=1.0)
    assert abs(code - 511.5) <= 50
    assert gain == pytest.approx(100e3)
    assert rm.preset_for(parameters, 3.70e9, band=15)[1] == pytest.approx(500.0, abs=1e-6)
    with pytest.raises(rm.ModelError):
        rm.preset_for(parameters, 3.0e9)


def test_dac_error_interpolates(tmp_path):
    path = synthetic_parameters(tmp_path / "p.params", extra="dac_error_lsb 500 1.0\ndac_error_lsb 520 -3.0\n")
    parameters = rm.read_parameters(path)
    assert rm.dac_error_at(parameters, 500) == 1.0
    assert rm.dac_error_at(parameters, 505) == pytest.approx(0.0)
    assert rm.dac_error_at(parameters, 520) == -3.0
    assert rm.dac_error_at(parameters, 499) == 0.0
    assert rm.dac_error_at(parameters, 521) == 0.0
    path.write_text(path.read_text() + "dac_error_lsb 510 0.5\n")
    with pytest.raises(rm.ModelError, match="rise"):
        rm.read_parameters(path)


def test_code_through_dac(tmp_path):
    # codes 500 to 520 come out 10 LSB high, so 3.70 GHz (code 500 in band 15) needs code 490 there
    path = synthetic_parameters(tmp_path / "p.params", extra="dac_error_lsb 480 0\ndac_error_lsb 481 10\n"
                                "dac_error_lsb 520 10\n")
    parameters = rm.read_parameters(path)
    assert rm.code_through_dac(parameters, 15, 500.0, 3.70e9) == pytest.approx(490.0)
    assert rm.code_through_dac(parameters, 15, 500.0, 3.70e9 + 30e3) == pytest.approx(490.3)
    clean = rm.read_parameters(synthetic_parameters(tmp_path / "q.params"))
    assert rm.code_through_dac(clean, 15, 500.0, 3.70e9 - 20e3) == pytest.approx(499.8)


def test_preset_word():
    assert rm.preset_word(300.0) == 0x4B00
    assert rm.preset_word(300.25) == (300 << 6) | 16
    assert rm.preset_word(299.75) == (300 << 6) | (-16 & 0x3F)


def test_gain_word():
    assert rm.gain_word(100e3, rm.N_NOMINAL) == 1024
    assert rm.gain_word(50e3, rm.N_NOMINAL) == 2048
    assert rm.gain_word(-100e3, rm.N_NOMINAL * 2) == 2048


def test_unreachable_offset(tmp_path):
    parameters = rm.read_parameters(synthetic_parameters(tmp_path / "p.params"))
    highest = 3.5e9 + 31 * 10e6 + 102.3e6
    offset = rm.unreachable_offset(parameters, 3.7e9)
    assert highest + offset == pytest.approx(3.7e9 - rm.UNREACHABLE_MARGIN_HZ)


def test_count_phase_offset(tmp_path):
    parameters = rm.read_parameters(synthetic_parameters(tmp_path / "p.params"))
    # one count is N_int x 125 MHz / 256: 14.16 MHz at N_int = 29, 13.67 MHz at 28
    assert rm.count_phase_offset(parameters, 29.4, 0.5) == pytest.approx(29 * 125e6 / 512)
    assert rm.count_phase_offset(parameters, 28.8, 1 / 3) == pytest.approx(28 * 125e6 / 768)
    assert rm.count_phase_offset(parameters, 29.92, 0.0) == 0.0
    for fraction in (1.0, -0.1):
        with pytest.raises(rm.ModelError):
            rm.count_phase_offset(parameters, 29.4, fraction)


def test_closed_loop_place():
    states = [2, 2, 3, 3, 4, 5, 5, 6]
    bands = [20, 19, 18, 18, 18, 18, 18, 18]
    tunes = [512, 512, 500, 502, 501, 505, 506, 506]
    # the last three closed-loop records: states 4, 5 and 5
    assert rm.closed_loop_place(states, bands, tunes, cycles=3) == (18, pytest.approx(504.0))
    assert rm.closed_loop_place([0, 1, 2], [16, 16, 16], [512, 512, 512]) is None
    with pytest.raises(rm.ModelError, match="band changed"):
        rm.closed_loop_place([3, 5], [16, 17], [500, 500])
    with pytest.raises(rm.ModelError):
        rm.closed_loop_place([3, 5], [16], [500, 500])


def test_output_phase_error():
    edges = np.arange(4096)
    wobble = 0.01 * np.sin(2 * np.pi * edges / 64)
    # a channel of 29.4 with a small frequency error and a wobble of 0.01 cycles
    phases = 1234.5 + (29.4 + 1e-6) * edges + wobble
    error = rm.output_phase_error(phases, 29.4)
    assert np.ptp(error) == pytest.approx(2 * np.pi * 0.02, rel=0.03)
    assert np.corrcoef(error, wobble)[0, 1] > 0.999
    with pytest.raises(rm.ModelError):
        rm.output_phase_error(phases[:100], 29.4)


def kinked_band(band, below_hz, above_hz):
    """Knots of a band at its straight code-512 frequency, with one slope below code 512 and another above."""
    middle = 3.5e9 + band * 10e6 + 512 * 100e3
    return [middle + (code - 512) * (below_hz if code < 512 else above_hz) for code in rm.KNOT_CODES]


@pytest.mark.parametrize("steep, gentle", [(10, 15), (15, 10)])
def test_chirp_placement_picks_the_larger_ratio(tmp_path, steep, gentle):
    bands = {steep: kinked_band(steep, 150e3, 100e3), gentle: kinked_band(gentle, 100e3, 80e3)}
    parameters = rm.read_parameters(synthetic_parameters(tmp_path / "p.params", bands=bands))
    band, _, ratio = rm.worst_chirp_placement(parameters)
    assert band == steep
    assert ratio == pytest.approx(1.5, rel=0.02)


def test_search_band(tmp_path):
    parameters = rm.read_parameters(synthetic_parameters(tmp_path / "p.params"))
    # band b sits at 3.5512 GHz + b x 10 MHz at code 512
    assert rm.search_band(parameters, 3.7012e9) == 15
    assert rm.search_band(parameters, 3.7050e9) == 15
    assert rm.search_band(parameters, 3.7070e9) == 16


def test_chirp_placement_finds_the_kinked_band(tmp_path):
    # band 15 tunes 100 kHz a code up to code 512 and 80 kHz above it; the search picks it for ramps
    # centred within 5 MHz of its code-512 frequency (3.7012 GHz), and those cross the kink
    kinked = [3.65e9 + min(code, 512) * 100e3 + max(code - 512, 0) * 80e3 for code in rm.KNOT_CODES]
    parameters = rm.read_parameters(synthetic_parameters(tmp_path / "p.params", bands={15: kinked}))
    band, start, ratio = rm.worst_chirp_placement(parameters)
    assert band == 15
    assert ratio == pytest.approx(1.25, rel=0.02)
    assert abs(start + rm.CHIRP_SPAN_HZ / 2 - 3.7012e9) <= 5e6
    straight = rm.read_parameters(synthetic_parameters(tmp_path / "q.params"))
    assert rm.worst_chirp_placement(straight)[2] == pytest.approx(1.0)


# measurements

def test_cycle_frequencies():
    times = 8e-9 * np.arange(5)
    phases = np.concatenate([[0.0], np.cumsum([29.6, 29.6, 29.7, 29.5])])
    assert rm.cycle_frequencies(times, phases) == pytest.approx([3.70e9, 3.70e9, 3.7125e9, 3.6875e9])
    with pytest.raises(rm.ModelError):
        rm.cycle_frequencies(times[::-1], phases)


def test_edge_offsets_signs_and_gaps():
    references = 8e-9 * np.arange(1, 5)
    dividers = np.array([8e-9 + 100e-12, 16e-9 - 250e-12, 32e-9 + 3.9e-9])
    offsets = rm.edge_offsets(references, dividers, 8e-9)
    assert offsets[0] == pytest.approx(100e-12)
    assert offsets[1] == pytest.approx(-250e-12)
    assert math.isnan(offsets[2])
    assert offsets[3] == pytest.approx(3.9e-9)
    assert np.all(np.isnan(rm.edge_offsets(references, np.array([]), 8e-9)))


def test_correction_sign_and_size():
    late = [500e-12, 500e-12]
    rising = [3.700e9, 3.700e9, 3.701e9, 3.702e9, 3.703e9, 3.703e9, 3.703e9, 3.703e9]
    assert rm.correction(late, rising) == (1, pytest.approx(3e6))
    assert rm.correction([-x for x in late], rising) == (-1, pytest.approx(3e6))
    falling = [2 * 3.7e9 - value for value in rising]
    assert rm.correction([-x for x in late], falling) == (1, pytest.approx(-3e6))
    with pytest.raises(rm.ModelError):
        rm.correction(late, rising[:5])
    with pytest.raises(rm.ModelError):
        rm.correction([np.nan, 1e-12], rising)


def test_longest_run_and_first_time():
    assert rm.longest_run([1, 1, 0, 1, 1, 1, 0]) == 3
    assert rm.longest_run([1, 1, 1, 0, 1, 1, 0]) == 3
    assert rm.longest_run([0, 0]) == 0
    assert rm.first_time([1.0, 2.0, 3.0], [0, 1, 1]) == 2.0
    assert rm.first_time([1.0, 2.0], [0, 0]) is None


def test_window_rms_known_answers():
    times = 8e-9 * np.arange(int(10e-6 / 8e-9))
    assert rm.window_rms(times, np.zeros(times.size), 2e-6, 9e-6) == 0
    # 120 kHz high all along, then low
    assert rm.window_rms(times, 120e3 * times, 2e-6, 9e-6) == pytest.approx(120e3, rel=1e-6)
    assert rm.window_rms(times, -120e3 * times, 2e-6, 9e-6) == pytest.approx(120e3, rel=1e-6)
    # a 200 kHz sine error of 200 kHz peak over one whole period: a 100 ns window passes it with
    # 0.07% loss, rms 141 kHz
    wobble = 200e3 / (2 * np.pi * 200e3) * (1 - np.cos(2 * np.pi * 200e3 * times))
    assert rm.window_rms(times, wobble, 2e-6, 7e-6) == pytest.approx(200e3 / math.sqrt(2), rel=0.002)
    with pytest.raises(rm.ModelError):
        rm.window_rms(times, wobble, 2e-6, 20e-6)
    gap = wobble.copy()
    gap[700] = np.nan
    with pytest.raises(rm.ModelError):
        rm.window_rms(times, gap, 2e-6, 9e-6)


def test_paired_indices():
    references = 8e-9 * np.arange(1, 5)
    dividers = np.array([8e-9 - 50e-12, 16e-9 + 20e-12, 32.5e-9])
    assert rm.paired_indices(references, dividers, 8e-9).tolist() == [0, 1, -1, 2]
    assert rm.paired_indices(references, np.array([]), 8e-9).tolist() == [-1] * 4


def test_chirp_error_cycles_follows_the_ramp():
    period = 8e-9
    n0 = 29.3
    cycles = 2000
    times = period * np.arange(cycles)
    offsets = 859.0 * np.clip(np.arange(cycles) - 100, 0, None)
    channel = n0 + offsets / 2 ** 24
    # an oscillator that follows the ramp two cycles late, with its divider edges 30 ps after the reference
    late = np.concatenate([[n0, n0], channel[:-2]])
    phases = 5.0 + np.concatenate([[0.0], np.cumsum(late[:-1])])
    dividers = times + 30e-12
    commanded = rm.commanded_offsets(times, dividers, offsets, period, shift=2)
    assert np.max(np.abs(rm.chirp_error_cycles(times, phases, commanded, n0))) < 1e-9
    early = rm.chirp_error_cycles(times, phases, rm.commanded_offsets(times, dividers, offsets, period, 0), n0)
    # two cycles behind a ramp of 859 LSB a cycle: 2 x 859 / 2^24 x 125 MHz = 12.8 kHz low
    assert rm.window_rms(times, early, 5e-6, 15e-6) == pytest.approx(2 * 859 / 2 ** 24 * 125e6, rel=0.01)
    assert np.all(np.diff(early[500:]) < 0)
    gap = rm.commanded_offsets(times, np.delete(dividers, 900), offsets, period, shift=2)
    broken = rm.chirp_error_cycles(times, phases, gap, n0)
    assert np.all(np.isnan(broken[900:])) and not np.any(np.isnan(broken[:900]))


def test_channel_word():
    assert rm.channel_word(29.6) == 29 + round(0.6 * 2 ** 24) / 2 ** 24
    assert rm.channel_word(28.8) != rm.channel_word(29.6)


def sawtooth(cycles, step, length, return_step, start=100):
    """Ramp offsets: up by step for length cycles, back down by return_step a cycle, again and again."""
    offsets, value, rising = [], 0.0, True
    for cycle in range(cycles):
        offsets.append(value)
        if cycle < start:
            continue
        if rising:
            value += step
            rising = value < step * length
        else:
            value = max(value - return_step, 0.0)
            rising = value == 0.0
    return np.array(offsets)


def test_ramp_spans():
    times = 8e-9 * np.arange(4000)
    offsets = sawtooth(4000, 859.0, 1250, 8 * 859.0)
    spans = rm.ramp_spans(times, offsets, 859.0, settle=2e-6)
    # ramps of 1250 cycles from cycle 100 and 1507, the third still running at the end
    assert spans == [pytest.approx((100 * 8e-9 + 2e-6, 1350 * 8e-9)), pytest.approx((1507 * 8e-9 + 2e-6, 2757 * 8e-9))]
    assert rm.ramp_spans(times, -offsets, 859.0, settle=2e-6) == spans
    assert rm.ramp_spans(times, offsets, 860.0) == []


@pytest.mark.parametrize("delay", [1, 3])
def test_chirp_error_finds_the_pipeline(delay):
    # a sawtooth followed delay cycles late with a 50 kHz peak error at 1 MHz, whole periods of which
    # lie in each measured span; 100 ns windows keep 98.4% of it
    period, n0, cycles = 8e-9, 29.3, 3000
    times = period * np.arange(cycles)
    offsets = sawtooth(cycles, 859.0, 1250, 8 * 859.0)
    channel = n0 + offsets / 2 ** 24
    followed = np.concatenate([[n0] * delay, channel[:-delay]])
    phases = np.concatenate([[0.0], np.cumsum(followed[:-1])])
    phases = phases + 50e3 / (2 * np.pi * 1e6) * (1 - np.cos(2 * np.pi * 1e6 * times))
    rms, shift, spans = rm.chirp_error(times, phases, times + 10e-12, offsets, n0, period, 859.0, 2)
    assert shift == delay
    assert len(spans) == 2
    assert rms == pytest.approx(50e3 / math.sqrt(2) * 0.9836, rel=0.01)
    with pytest.raises(rm.ModelError, match="whole ramps"):
        rm.chirp_error(times, phases, times + 10e-12, offsets, n0, period, 859.0, 3)


# logs and records

def test_log_failures():
    log = "\n".join(["release_s = 1e-6", "%Error: scarlo_mash: modulus 32", "ERROR: model/x.sv:3: TDC at full scale",
                     "FATAL: missing", "VVP ERROR: width", "assertion failed", "model/x.sv:1: error: syntax",
                     "bench_done = 1"])
    assert len(rm.log_failures(log)) == 6
    assert rm.log_failures("release_s = 1\ncal_fail_seen = 0\nbench_done = 1") == []


def test_records(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text("ref 1e-8 12.5 3 512 16 5 0 0 0\ndiv 1.01e-8 859\nref 1.8e-8 42.1 4 513 16 5 0 0 0\n")
    references, dividers = rm.read_records(path)
    assert references.shape == (2, 9)
    assert dividers.tolist() == [[1.01e-8, 859]]
    path.write_text("ref 1e-8 12.5 3 512 16 5 0 0 0\nref 1.8e-8 oops 4 513 16 5 0 0 0\n")
    with pytest.raises(rm.ModelError):
        rm.read_records(path)
    with pytest.raises(rm.ModelError):
        rm.read_records(tmp_path / "none.txt")
    path.write_text("ref 1e-8 12.5 3 512 16 5 0 0 0\ndiv 1e-8\n")
    with pytest.raises(rm.ModelError):
        rm.read_records(path)
    path.write_text("div 1e-8 0\n")
    with pytest.raises(rm.ModelError):
        rm.read_records(path)


# whole runs

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog not installed")


def run(arguments):
    return subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py")] + arguments, capture_output=True,
                          text=True)


@needs_icarus
def test_step_case_corrects_the_right_way(tmp_path):
    result = run(["--params", str(TYPICAL), "--case", "step", "--out", str(tmp_path)])
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert values["correction_sign"] == "1"
    assert 1.0 < float(values["correction_mhz"]) < 6.0
    assert float(values["step_offset_ps"]) > 500


@needs_icarus
def test_step_case_negative_step(tmp_path):
    result = run(["--params", str(TYPICAL), "--case", "step", "--step-ps", "-1000", "--out", str(tmp_path)])
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert values["correction_sign"] == "1"
    assert -6.0 < float(values["correction_mhz"]) < -1.0


def test_runner_fails_on_missing_parameters(tmp_path):
    result = run(["--params", str(tmp_path / "none.params"), "--case", "lock", "--out", str(tmp_path / "run")])
    assert result.returncode != 0
    assert "no parameter file" in result.stderr


def test_runner_fails_on_garbled_parameters(tmp_path):
    path = synthetic_parameters(tmp_path / "p.params", extra="tdc_unit_ps fifty\n")
    result = run(["--params", str(path), "--case", "step", "--out", str(tmp_path / "run")])
    assert result.returncode != 0
    assert "unparsed" in result.stderr


@pytest.fixture(scope="module")
def compiled_bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("bench")
    return out, rm.compile_bench(out, ROOT / "rtl")


@needs_icarus
@pytest.mark.parametrize("edit, message", [(lambda text: text + "tdc_mystery 3\n", "unknown key"),
                                           (lambda text: text.replace("tdc_gain 1\n", "tdc_gain 1q\n"), "not a number"),
                                           (lambda text: text.replace("osc_band_hz 7 ", "# "), "band 7")])
def test_model_rejects_a_bad_file(tmp_path, compiled_bench, edit, message):
    # the runner's own reader would stop first, so the model's reader is run directly
    out, program = compiled_bench
    path = synthetic_parameters(tmp_path / "p.params")
    path.write_text(edit(path.read_text()))
    with pytest.raises(rm.ModelError, match=message):
        rm.simulate(out, program, {"params": path, "case": "step"})


@needs_icarus
def test_lock_case_ends_after_lock_with_its_place(tmp_path):
    result = run(["--params", str(TYPICAL), "--case", "lock", "--n", "29.24", "--seed", "2", "--count-phase", "0.5",
                  "--out", str(tmp_path)])
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["lock_us"]) < 40 and values["lock_held"] == "1"
    assert float(values["frequency_offset_mhz"]) == pytest.approx(29 * 125 / 512, abs=1e-3)
    assert 900 < int(values["trimmed_gain"]) < 1200
    assert 0 <= int(values["closed_loop_band"]) <= 31 and 100 < float(values["closed_loop_code"]) < 924
    assert values["closed_loop_gain"] == values["trimmed_gain"]
    # the run stops LOCK_HOLD_CYCLES after lock, not at --run-us
    references, _ = rm.read_records(tmp_path / "records.txt")
    assert references[-1, 0] < (float(values["lock_us"]) + 3.0) * 1e-6


@needs_icarus
def test_spur_case_gives_a_line(tmp_path):
    result = run(["--params", str(TYPICAL), "--case", "spur", "--n", "29.001", "--run-us", "400", "--out", str(tmp_path)])
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert -120 < float(values["spur_dbc"]) < -30
    assert float(values["spur_khz"]) >= rm.SPUR_LOW_HZ / 1e3
    assert values["spur_detected"] in ("0", "1")


def test_divider_moduli_from_the_phase_at_reference_edges():
    # 3.6 GHz for 8 ns a reference period; divider periods of 28, 29, 30 cycles after the release
    frequency = 3.6e9
    references = np.column_stack([np.arange(12) * 8e-9, np.arange(12) * 8e-9 * frequency])
    ends = np.cumsum([5, 28, 29, 30]) / frequency
    assert rm.divider_moduli(references, ends, release=0.5e-9).tolist() == [28, 29, 30]
    # edges before the release are left out
    assert rm.divider_moduli(references, ends, release=ends[1] - 1e-12).tolist() == [29, 30]


def test_divider_moduli_refuse_too_few_edges_or_a_broken_count():
    references = np.column_stack([np.arange(12) * 8e-9, np.arange(12) * 8e-9 * 3.6e9])
    with pytest.raises(rm.ModelError):
        rm.divider_moduli(references, np.array([10e-9]), release=0.0)
    with pytest.raises(rm.ModelError):
        rm.divider_moduli(references, np.array([10e-9, 10e-9 + 28.5 / 3.6e9]), release=0.0)


@needs_icarus
def test_step_case_takes_the_mash_start(tmp_path):
    moduli = {}
    for start in ("0x700000", None):
        options = ["--mash-start", start] if start else []
        result = run(["--params", str(TYPICAL), "--case", "step", "--n", "28.875", "--step-ps", "0", "--cycles", "10",
                      "--out", str(tmp_path / str(start))] + options)
        assert result.returncode == 0, result.stdout + result.stderr
        values = dict(line.split(" = ") for line in result.stdout.splitlines())
        moduli[start] = values["moduli_after_release"].split()[:10]
    # the loop bench's start of 7/16 against the logic's own one half, at 28 + 7/8
    assert moduli["0x700000"] == "28 28 29 29 30 27 30 29 29 28".split()
    assert moduli[None] == "28 28 29 30 28 29 29 28 30 29".split()


def test_mash_start_out_of_range_fails(tmp_path):
    with pytest.raises(rm.ModelError):
        rm.compile_bench(tmp_path, ROOT / "rtl", 1 << 24)
