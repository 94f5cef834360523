#!/usr/bin/env python3
"""Run one scenario of the real-number model closed around the logic, in Icarus, and print its figures.

    python3 model/run_model.py --params tests/cases/model_typical.params --case step
"""

import argparse
import math
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ("lock", "chirp", "failed_search", "step", "spur")
KNOT_CODES = (0, 128, 256, 384, 512, 640, 768, 896, 1023)
SINGLE_KEYS = ("ref_hz", "dac_pole_hz", "divider_latency_s", "tdc_unit_ps", "tdc_offset_ps", "tdc_full_scale_ps",
               "tdc_overload_recovery_cycles", "tdc_gain", "vreg_start_s", "osc_start_s")

# logic states (SCARLO logic, state codes); the loop is closed in acquisition, gain trim and tracking
BAND_SEARCH, TRACK = 2, 5
CLOSED_LOOP_STATES = (3, 4, 5)

# the loop gains were designed for this oscillator gain and channel
K_NOMINAL = 100e3
N_NOMINAL = 29.4

OUTPUT_RANGE_HZ = (3.60e9, 3.74e9)
CHIRP_SPAN_HZ = 40e6
CHIRP_RAMP_S = 50e-6
CHIRP_PERIODS = 2
CHIRP_PIPELINE_CYCLES = 4
CHIRP_WINDOW_S = 100e-9
CHIRP_SETTLE_S = 2e-6
# A channel the bank cannot reach: every band is moved this far below it.
UNREACHABLE_MARGIN_HZ = 50e6
# cycles of one band-search count window, and the cycles a lock run goes on after lock
COUNT_CYCLES = 256
LOCK_HOLD_CYCLES = 256
# The spur case lets the loop settle after lock, then takes the output phase over 2^15 cycles (3.8 kHz
# bins). A line needs its lobe and shoulders inside the record, so lines are found from about 27 kHz.
SPUR_SETTLE_CYCLES = 1024
SPUR_CYCLES = 1 << 15
SPUR_LOW_HZ = 10e3
# A guard against a hung simulator only; every run ends by its own count of cycles long before.
SIMULATION_TIMEOUT_S = 900

FAILURE = re.compile(r"%Error|\bERROR\b|\bFATAL\b|\$error|assert|VVP ERROR|\berror:", re.IGNORECASE)


class ModelError(RuntimeError):
    pass


# parameter file

def read_parameters(path):
    """The parameter file as a dict; bands maps band to its nine knot frequencies, dac_error code to LSB."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    values = {"bands": {}, "dac_error": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        key, rest = fields[0], fields[1:]
        try:
            numbers = [float(field) for field in rest]
        except ValueError:
            raise ModelError(f"{path} line {number}: unparsed value in '{line.strip()}'") from None
        if key in SINGLE_KEYS:
            if len(numbers) != 1 or key in values:
                raise ModelError(f"{path} line {number}: {key} takes one value, once")
            values[key] = numbers[0]
        elif key == "osc_band_hz":
            if len(numbers) != len(KNOT_CODES) + 1 or numbers[0] not in range(32) or int(numbers[0]) in values["bands"]:
                raise ModelError(f"{path} line {number}: osc_band_hz takes a new band 0 to 31 and nine frequencies")
            values["bands"][int(numbers[0])] = numbers[1:]
        elif key == "dac_error_lsb":
            if len(numbers) != 2 or numbers[0] not in range(1024):
                raise ModelError(f"{path} line {number}: dac_error_lsb takes a code 0 to 1023 and a value")
            if values["dac_error"] and numbers[0] <= max(values["dac_error"]):
                raise ModelError(f"{path} line {number}: dac_error_lsb codes must rise")
            values["dac_error"][int(numbers[0])] = numbers[1]
        else:
            raise ModelError(f"{path} line {number}: unknown key {key}")
    missing = [key for key in SINGLE_KEYS if key not in values] + \
              [f"osc_band_hz {band}" for band in range(32) if band not in values["bands"]]
    if missing:
        raise ModelError(f"{path}: missing " + ", ".join(missing))
    return values


def band_frequency(parameters, band, code):
    """Frequency of one band at a (real) tuning code, as the oscillator model interpolates it."""
    knots = parameters["bands"][band]
    segment = min(max(int(code // 128), 0), len(KNOT_CODES) - 2)
    low, high = KNOT_CODES[segment], KNOT_CODES[segment + 1]
    return knots[segment] + (knots[segment + 1] - knots[segment]) * (code - low) / (high - low)


def dac_error_at(parameters, code):
    """Transfer error of the tuning DAC at an integer code: linear between listed codes, 0 outside them."""
    listed = sorted(parameters["dac_error"].items())
    for (low, low_error), (high, high_error) in zip(listed, listed[1:]):
        if low <= code <= high:
            return low_error + (high_error - low_error) * (code - low) / (high - low)
    return parameters["dac_error"].get(code, 0.0)


def preset_for(parameters, target_hz, band=None):
    """Band, real tuning code and gain (Hz per LSB) that put the oscillator on target_hz.

    Without a band given, the band whose code for target_hz lies nearest mid-scale is taken.
    """
    choices = []
    for candidate in ([band] if band is not None else range(32)):
        knots = parameters["bands"][candidate]
        if not min(knots[0], knots[-1]) <= target_hz <= max(knots[0], knots[-1]):
            continue
        low, high = 0.0, 1023.0
        rising = knots[-1] > knots[0]
        for _ in range(60):
            middle = (low + high) / 2
            if (band_frequency(parameters, candidate, middle) < target_hz) == rising:
                low = middle
            else:
                high = middle
        choices.append((abs(low - 511.5), candidate, low))
    if not choices:
        raise ModelError(f"no band reaches {target_hz / 1e9:.4f} GHz" + (f" (band {band})" if band is not None else ""))
    _, chosen, code = min(choices)
    gain = band_frequency(parameters, chosen, code + 0.5) - band_frequency(parameters, chosen, code - 0.5)
    return chosen, code, gain


def code_through_dac(parameters, band, code, target_hz, search=64):
    """Real tuning code near code whose DAC output, error included, puts the band on target_hz.

    The integer code is searched because the error table may step; the fraction (within half an LSB)
    comes from the local slope.
    """
    def reached(whole):
        return band_frequency(parameters, band, whole + dac_error_at(parameters, whole))

    nearest = int(math.floor(code + 0.5))
    candidates = range(max(nearest - search, 0), min(nearest + search, 1023) + 1)
    best = min(candidates, key=lambda whole: abs(reached(whole) - target_hz))
    slope = band_frequency(parameters, band, best + 0.5) - band_frequency(parameters, band, best - 0.5)
    return best + min(max((target_hz - reached(best)) / slope, -0.5), 0.5)


def preset_word(code):
    """PRESET register: [15:6] code, [5:0] signed fraction in 1/64 LSB."""
    whole = int(math.floor(code + 0.5))
    fraction = int(round((code - whole) * 64))
    fraction = min(max(fraction, -32), 31)
    return (whole << 6) | (fraction & 0x3F)


def gain_word(gain_hz_lsb, n):
    """GAIN register for an oscillator gain, scaled as the loop bench does (1.0 = 1024)."""
    return min(int(round(1024 * K_NOMINAL / abs(gain_hz_lsb) * n / N_NOMINAL)), 0xFFFF)


def unreachable_offset(parameters, target_hz):
    """frequency_offset_hz that leaves every band at least UNREACHABLE_MARGIN_HZ below target_hz."""
    highest = max(max(knots) for knots in parameters["bands"].values())
    return target_hz - UNREACHABLE_MARGIN_HZ - highest


def count_phase_offset(parameters, n, fraction):
    """frequency_offset_hz that moves every band by this fraction of one band-search count at channel n.

    The search counts div_clk at the integer part over COUNT_CYCLES reference cycles, so one count is
    N_int x ref_hz / COUNT_CYCLES (about 14.2 MHz). The divider is released on a reference edge, so the
    oscillator's start phase moves the count's phase by a few percent only; an offset reaches the rest.
    """
    if not 0 <= fraction < 1:
        raise ModelError(f"a count phase is a fraction of a count, 0 to 1, not {fraction}")
    whole = 28 if n < 29 else 29
    return fraction * whole * parameters["ref_hz"] / COUNT_CYCLES


def closed_loop_place(states, bands, tunes, cycles=LOCK_HOLD_CYCLES):
    """Band and mean tuning code over the last cycles records with the loop closed; None if it never closed.

    The band must not change in that stretch.
    """
    states, bands, tunes = (np.asarray(values, float) for values in (states, bands, tunes))
    if not states.size == bands.size == tunes.size:
        raise ModelError("the records' columns differ in length")
    closed = np.flatnonzero(np.isin(states, CLOSED_LOOP_STATES))[-cycles:]
    if closed.size == 0:
        return None
    if np.ptp(bands[closed]) != 0:
        raise ModelError(f"the band changed while the loop was closed ({int(bands[closed].min())} to "
                         f"{int(bands[closed].max())})")
    return int(bands[closed[0]]), float(tunes[closed].mean())


def output_phase_error(phases, n):
    """Oscillator phase at each reference edge less n cycles an edge, in rad, with its mean and slope removed.

    The slope is the mean frequency error, which is no spur.
    """
    phases = np.asarray(phases, float)
    if phases.ndim != 1 or phases.size < 1024:
        raise ModelError("the output phase needs 1024 or more reference edges")
    index = np.arange(phases.size)
    error = (phases - phases[0]) - n * index
    error = error - np.polyval(np.polyfit(index, error, 1), index)
    return 2 * np.pi * error


def search_band(parameters, target_hz):
    """The band that a search at mid-code lands on for target_hz: the one whose code-512 frequency is nearest.

    The logic centres a programmed ramp in its band, so the target for a chirp is the ramp's middle.
    """
    return min(range(32), key=lambda band: abs(band_frequency(parameters, band, 512) - target_hz))


def worst_chirp_placement(parameters, span_hz=CHIRP_SPAN_HZ, output_range=OUTPUT_RANGE_HZ, step_hz=1e6):
    """Start frequency of the rising ramp inside the output range where the gain of its band varies most.

    The band is the one the search picks for the ramp's middle, and the ramp must stay inside that band's
    tuning range. Returns the band, the start frequency and the ratio of the largest to the smallest
    slope that the ramp crosses.
    """
    worst = None
    start = output_range[0]
    while start + span_hz <= output_range[1] + 1.0:
        band = search_band(parameters, start + span_hz / 2)
        try:
            _, low, _ = preset_for(parameters, start, band)
            _, high, _ = preset_for(parameters, start + span_hz, band)
        except ModelError:
            start += step_hz
            continue
        codes = np.linspace(min(low, high), max(low, high), 64)
        slopes = np.abs(np.diff([band_frequency(parameters, band, code) for code in codes]) / np.diff(codes))
        ratio = slopes.max() / slopes.min()
        if worst is None or ratio > worst[0] + 1e-9:
            worst = (ratio, band, start)
        start += step_hz
    if worst is None:
        raise ModelError("no band holds the whole ramp inside the output range")
    return worst[1], worst[2], worst[0]


# records of a run

def read_records(path):
    """Reference-edge rows and divider-edge rows from the bench's records file.

    Each reference row is time, oscillator phase in cycles, TDC count c, tune, band, state, lock, cal_fail
    and div_hold; each divider row is time and the chirp ramp's offset in fraction LSB.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no records file {path}")
    references, dividers = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if fields and fields[0] == "ref" and len(fields) == 10:
                references.append([float(field) for field in fields[1:]])
                continue
            if fields and fields[0] == "div" and len(fields) == 3:
                dividers.append([float(field) for field in fields[1:]])
                continue
        except ValueError:
            pass
        raise ModelError(f"{path} line {number}: unparsed record '{line.strip()}'")
    if not references:
        raise ModelError(f"{path}: no reference edges recorded")
    return np.array(references), np.array(dividers).reshape(-1, 2)


def cycle_frequencies(times, phases):
    """Mean oscillator frequency over each reference cycle, from its phase at the reference edges."""
    times, phases = np.asarray(times, float), np.asarray(phases, float)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ModelError("need two or more reference edges in rising order")
    return np.diff(phases) / np.diff(times)


def edge_offsets(references, dividers, period):
    """Divider edge less reference edge for every reference edge, NaN where no divider edge is within half a period."""
    references, dividers = np.asarray(references, float), np.asarray(dividers, float)
    pairs = paired_indices(references, dividers, period)
    offsets = np.full(references.size, np.nan)
    kept = pairs >= 0
    offsets[kept] = dividers[pairs[kept]] - references[kept]
    return offsets


def divider_moduli(references, dividers, release):
    """Oscillator cycles in each divider period after the first edge that follows the release.

    The phase is recorded at the reference edges only, and taken as linear between them, which is off
    by well under a hundredth of a cycle for the frequency changes of a locked loop.
    """
    references, dividers = np.asarray(references, float), np.asarray(dividers, float)
    edges = dividers[(dividers > release) & (dividers <= references[-1, 0])]
    if edges.size < 2:
        raise ModelError(f"{edges.size} divider edges after the release within the recorded reference edges")
    cycles = np.diff(np.interp(edges, references[:, 0], references[:, 1]))
    moduli = np.round(cycles).astype(int)
    if np.any(np.abs(cycles - moduli) > 0.1):
        raise ModelError("a divider period holds no whole number of oscillator cycles: " +
                         " ".join(f"{value:.3f}" for value in cycles))
    return moduli


def correction(offsets, frequencies, early=2, late=4):
    """Sign and size of the loop's correction, as the loop bench defines them.

    The error is the mean offset over the first early cycles; the change is the mean frequency over the
    last late cycles less that over the first early ones. The sign is +1 when the oscillator speeds up
    after a late divider (positive offset) or slows down after an early one.
    """
    offsets, frequencies = np.asarray(offsets, float), np.asarray(frequencies, float)
    if offsets.size < early or frequencies.size < early + late or np.any(np.isnan(offsets[:early])):
        raise ModelError(f"need {early + late} cycles with divider edges, have {frequencies.size}")
    error = offsets[:early].mean()
    change = frequencies[-late:].mean() - frequencies[:early].mean()
    if error == 0 or change == 0:
        raise ModelError("no phase error or no frequency change, so the correction has no sign")
    return (1 if error * change > 0 else -1), float(change)


def longest_run(flags):
    """Length of the longest run of true values."""
    longest = current = 0
    for flag in flags:
        current = current + 1 if flag else 0
        longest = max(longest, current)
    return longest


def first_time(times, flags):
    """Time of the first true flag, or None."""
    hits = np.flatnonzero(np.asarray(flags, bool))
    return float(np.asarray(times)[hits[0]]) if hits.size else None


def chirp_error(ref_times, ref_phases, div_times, div_offsets, n0, period, step, ramps,
                pipeline=CHIRP_PIPELINE_CYCLES, settle=CHIRP_SETTLE_S):
    """rms window error over the first ramps whole ramps after their first settle seconds.

    Returns the rms, the pipeline delay in cycles that gave it, and the ramps' spans. The ramp reaches
    the oscillator through the MASH and the divider a few cycles late, so the delay from 0 to pipeline
    cycles that fits best is taken. On a linear chirp that delay is the same as a constant frequency
    error of up to pipeline x the ramp's step a cycle (25.6 kHz at 40 MHz in 50 us), which the fit
    therefore also absorbs.
    """
    results = []
    for shift in range(pipeline + 1):
        offsets = commanded_offsets(ref_times, div_times, div_offsets, period, shift)
        spans = ramp_spans(ref_times, offsets, step, settle)[:ramps]
        if len(spans) < ramps:
            raise ModelError(f"{len(spans)} whole ramps recorded, {ramps} needed")
        error = chirp_error_cycles(ref_times, ref_phases, offsets, n0)
        errors = np.concatenate([window_errors(ref_times, error, low, high) for low, high in spans])
        results.append((float(np.sqrt(np.mean(errors ** 2))), shift, spans))
    return min(results, key=lambda result: result[0])


def window_errors(times, error_cycles, start, stop, window=CHIRP_WINDOW_S):
    """Mean frequency error of each whole window in [start, stop).

    error_cycles is the oscillator's phase less the intended phase at each reference edge, interpolated
    linearly between edges.
    """
    times, error_cycles = np.asarray(times, float), np.asarray(error_cycles, float)
    if times.size < 2 or start < times[0] or stop > times[-1] or stop - start < window:
        raise ModelError(f"the record from {times[0]:.3e} to {times[-1]:.3e} s does not cover {start:.3e} to {stop:.3e} s")
    if np.any(np.isnan(error_cycles[(times >= start - window) & (times <= stop + window)])):
        raise ModelError("the intended phase is unknown inside the measured span")
    edges = start + window * np.arange(int((stop - start) / window + 1e-9) + 1)
    return np.diff(np.interp(edges, times, error_cycles)) / window


def window_rms(times, error_cycles, start, stop, window=CHIRP_WINDOW_S):
    """rms of the window errors in [start, stop)."""
    return float(np.sqrt(np.mean(window_errors(times, error_cycles, start, stop, window) ** 2)))


def ramp_spans(times, offsets, step, settle=0.0):
    """(start + settle, end) of every whole run of cycles whose commanded offset moves by exactly +-step.

    A run still going at the end of the record is not whole and is left out, as is a run shorter than
    settle.
    """
    times, offsets = np.asarray(times, float), np.asarray(offsets, float)
    moving = np.abs(np.abs(np.diff(offsets)) - abs(step)) < 0.5
    spans = []
    index = 0
    while index < moving.size:
        if not moving[index]:
            index += 1
            continue
        first = index
        while index < moving.size and moving[index]:
            index += 1
        if index < moving.size and times[index] - times[first] > settle:
            spans.append((float(times[first] + settle), float(times[index])))
    return spans


def commanded_offsets(ref_times, div_times, div_offsets, period, shift):
    """The ramp offset commanded for the reference cycle that starts at each edge.

    It is the offset the ramp gave the MASH shift divider edges before the one paired with the edge
    (the first divider edge's offset stands in before it); NaN where the edge has no divider edge.
    """
    pairs = paired_indices(ref_times, div_times, period)
    offsets = np.asarray(div_offsets, float)[np.clip(pairs - shift, 0, None)]
    return np.where(pairs >= 0, offsets, np.nan)


def paired_indices(references, dividers, period):
    """Index of the divider edge nearest each reference edge, -1 where none is within half a period."""
    references, dividers = np.asarray(references, float), np.asarray(dividers, float)
    if dividers.size == 0:
        return np.full(references.size, -1)
    place = np.clip(np.searchsorted(dividers, references), 1, max(dividers.size - 1, 1))
    earlier = np.minimum(place - 1, dividers.size - 1)
    later = np.minimum(place, dividers.size - 1)
    nearest = np.where(np.abs(dividers[earlier] - references) <= np.abs(dividers[later] - references), earlier, later)
    return np.where(np.abs(dividers[nearest] - references) <= period / 2, nearest, -1)


def chirp_error_cycles(ref_times, ref_phases, offsets, n0):
    """Oscillator phase less the commanded chirp's phase at each reference edge, in cycles.

    The chirp commands n0 + offset / 2^24 for the reference cycle that starts at each edge. The first
    edge is the origin; NaN marks every edge from the first one without a commanded offset.
    """
    ref_phases, offsets = np.asarray(ref_phases, float), np.asarray(offsets, float)
    known = ~np.isnan(offsets)
    channel = n0 + np.where(known, offsets, 0.0) / 2 ** 24
    intended = ref_phases[0] + np.concatenate([[0.0], np.cumsum(channel[:-1])])
    error = ref_phases - intended
    if not known.all():
        error[np.argmin(known):] = np.nan
    return error


# running

def log_failures(text):
    """Lines of a compile or simulation log that report an error or an assertion."""
    return [line for line in text.splitlines() if FAILURE.search(line)]


def bench_values(text):
    """`name = value` lines the bench printed."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    return values


def has_ramp(rtl):
    """Whether scarlo_core holds the chirp ramp as instance ramp, which the bench then records."""
    core = Path(rtl) / "scarlo_core.sv"
    return core.is_file() and re.search(r"\bscarlo_ramp\s+ramp\s*\(", core.read_text()) is not None


def compile_bench(out, rtl, mash_start=None):
    sources = sorted((ROOT / "model").glob("*.sv")) + sorted(Path(rtl).glob("*.sv"))
    if not any(source.name == "model_bench.sv" for source in sources):
        raise ModelError("model/model_bench.sv is missing")
    if not any(source.parent == Path(rtl) for source in sources):
        raise ModelError(f"no logic sources in {rtl}")
    program = out / "model_bench.vvp"
    options = ["-DSCARLO_RAMP"] if has_ramp(rtl) else []
    if mash_start is not None:
        if not 0 <= mash_start < 1 << 24:
            raise ModelError(f"MASH start {mash_start} is not a 24-bit fraction")
        options.append(f"-Pmodel_bench.MASH_START={mash_start}")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "model_bench"] + options +
                            [str(source) for source in sources], capture_output=True, text=True)
    (out / "compile.log").write_text(result.stdout + result.stderr)
    failures = log_failures(result.stdout + result.stderr)
    if result.returncode != 0 or failures or not program.is_file():
        raise ModelError("Icarus could not compile the bench:\n" + "\n".join(failures or [result.stderr.strip()]))
    return program


def simulate(out, program, plusargs):
    records = out / "records.txt"
    command = ["vvp", "-n", str(program)] + [f"+{name}={value}" for name, value in plusargs.items()] + \
              [f"+records={records}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=out, timeout=SIMULATION_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the simulation did not finish in {SIMULATION_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (out / "simulation.log").write_text(log)
    failures = log_failures(log)
    if failures:
        raise ModelError("the simulation reported errors:\n" + "\n".join(failures[:20]))
    values = bench_values(log)
    if result.returncode != 0 or values.get("bench_done") != "1":
        raise ModelError(f"the simulation stopped early (exit {result.returncode}):\n" + log[-2000:])
    return values, read_records(records)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(name, value):
    print(f"{name} = {value}")


def run_step(arguments, parameters, out, program):
    target = arguments.n * parameters["ref_hz"]
    band, code, gain = preset_for(parameters, target, arguments.band)
    if arguments.code is not None:
        code = arguments.code
        gain = band_frequency(parameters, band, code + 0.5) - band_frequency(parameters, band, code - 0.5)
    else:
        code = code_through_dac(parameters, band, code, target)
    if arguments.gain_hz_lsb is not None:
        gain = arguments.gain_hz_lsb
    polarity = 1 if gain < 0 else 0
    values, (references, dividers) = simulate(out, program, {
        "params": arguments.params, "seed": arguments.seed, "case": "step", "n": arguments.n, "band": band,
        "preset": preset_word(code), "gain": gain_word(gain, arguments.n), "polarity": polarity,
        "step_ps": arguments.step_ps, "align_ps": arguments.align_ps, "cycles": arguments.cycles})
    report("preset_band", band)
    report("preset_code", f"{code:.2f}")
    report("kvco_khz_lsb", f"{gain / 1e3:.2f}")

    period = 1 / parameters["ref_hz"]
    try:
        release = float(values["release_s"])
    except (KeyError, ValueError):
        raise ModelError("the bench gave no release time") from None
    start = np.searchsorted(references[:, 0], release - period / 4)
    times, phases = references[start:, 0], references[start:, 1]
    if times.size < arguments.cycles + 1:
        raise ModelError(f"only {times.size - 1} reference cycles after the release")
    times, phases = times[:arguments.cycles + 1], phases[:arguments.cycles + 1]
    frequencies = cycle_frequencies(times, phases)
    offsets = edge_offsets(times, dividers[:, 0], period)
    report("moduli_after_release", " ".join(str(value) for value in divider_moduli(references, dividers[:, 0], release)))
    for index, (frequency, offset) in enumerate(zip(frequencies, offsets[1:])):
        report(f"frequency_mhz_{index}", f"{frequency / 1e6:.4f}")
        report(f"offset_ps_{index}", "none" if np.isnan(offset) else f"{offset * 1e12:.1f}")

    # Edge 0 is the release and cycle k runs from edge k to k + 1, so the first advanced edge is edge 4
    # and cycle 4 the first cycle after the step.
    after = int(math.ceil(arguments.step_cycles))
    sign, change = correction(offsets[after:], frequencies[after:])
    report("step_offset_ps", f"{np.mean(offsets[after:after + 2]) * 1e12:.1f}")
    report("correction_sign", sign)
    report("correction_mhz", f"{change / 1e6:.3f}")
    return 0


def run_cold_start(arguments, parameters, out, program, unreachable):
    target = arguments.n * parameters["ref_hz"]
    if unreachable:
        offset = unreachable_offset(parameters, target)
    else:
        offset = count_phase_offset(parameters, arguments.n, arguments.count_phase)
    hold = {"lock": LOCK_HOLD_CYCLES, "spur": SPUR_SETTLE_CYCLES + SPUR_CYCLES}.get(arguments.case, 0)
    values, (references, _) = simulate(out, program, {
        "params": arguments.params, "seed": arguments.seed, "case": "lock" if arguments.case == "spur" else arguments.case,
        "n": f"{channel_word(arguments.n):.10f}", "run_us": arguments.run_us, "offset_hz": offset,
        "hold_cycles": hold})
    times, states, locks, cal_fails = references[:, 0], references[:, 5], references[:, 6], references[:, 7]
    counts = references[:, 2]
    reset_end = times[0]
    report("states_visited", values.get("states_visited", "none"))
    report("final_state", int(states[-1]))
    report("final_band", int(references[-1, 4]))
    report("cal_fail", int(cal_fails[-1]))
    report("lock", int(locks[-1]))
    report("frequency_offset_mhz", f"{offset / 1e6:.3f}")
    if not np.any(states == BAND_SEARCH):
        print(f"{arguments.case}: the logic never entered band search (state {BAND_SEARCH}) in {arguments.run_us} us, "
              "so this case has no figure: the logic has no calibration yet", file=sys.stderr)
        return 1

    if unreachable:
        flagged = bool(np.any(cal_fails == 1)) and not np.any(locks == 1)
        report("search_failure_flagged", int(flagged))
        return 0

    closed = np.isin(states, CLOSED_LOOP_STATES)
    report("longest_saturated_cycles", longest_run(closed & ((counts == 0) | (counts == 7))))
    report("trimmed_gain", values.get("trimmed_gain", "none"))

    # where and with which filter gain the loop last ran closed, locked or not
    place = closed_loop_place(states, references[:, 4], references[:, 3])
    if place is not None:
        report("closed_loop_gain", values.get("closed_loop_gain", "none"))
        report("closed_loop_band", place[0])
        report("closed_loop_code", f"{place[1]:.2f}")
    locked_at = first_time(times, locks == 1)
    if locked_at is None:
        print(f"lock: no lock within {arguments.run_us} us", file=sys.stderr)
        return 1
    report("lock_us", f"{(locked_at - reset_end) * 1e6:.2f}")
    report("lock_held", int(np.all(locks[times >= locked_at] == 1)))
    after = times >= locked_at
    if arguments.case != "spur":
        return 0

    # output phase after the loop has settled from lock; scipy is loaded for this case only
    sys.path.insert(0, str(ROOT))
    from model import noise_budget
    phases = references[after, 1][SPUR_SETTLE_CYCLES:]
    if phases.size < SPUR_CYCLES:
        raise ModelError(f"{phases.size} reference edges after lock and settling, {SPUR_CYCLES} needed")
    line = noise_budget.worst_line(output_phase_error(phases[:SPUR_CYCLES], channel_word(arguments.n)),
                                   parameters["ref_hz"], SPUR_LOW_HZ)
    report("spur_dbc", f"{line['level_dbc']:.2f}")
    report("spur_khz", f"{line['offset_hz'] / 1e3:.2f}")
    report("spur_detected", int(line["detected"]))
    return 0


def channel_word(n):
    """N as the bench writes it: integer part and a 24-bit fraction."""
    whole = int(n)
    return whole + int(round((n - whole) * 2 ** 24)) / 2 ** 24


def run_chirp(arguments, parameters, out, program):
    band, start_hz, ratio = worst_chirp_placement(parameters)
    n0 = channel_word(start_hz / parameters["ref_hz"])
    period = 1 / parameters["ref_hz"]
    length = int(round(CHIRP_RAMP_S * parameters["ref_hz"]))
    step = int(round(CHIRP_SPAN_HZ / parameters["ref_hz"] / length * 2 ** 24))
    report("chirp_band_expected", band)
    report("chirp_start_mhz", f"{n0 * parameters['ref_hz'] / 1e6:.3f}")
    report("chirp_slope_ratio", f"{ratio:.3f}")
    report("chirp_span_mhz", f"{step * length / 2 ** 24 * parameters['ref_hz'] / 1e6:.3f}")
    values, (references, dividers) = simulate(out, program, {
        "params": arguments.params, "seed": arguments.seed, "case": "chirp", "n": f"{n0:.10f}",
        "run_us": arguments.run_us, "chirp_step": step, "chirp_length": length, "chirp_periods": CHIRP_PERIODS})
    if values.get("chirp_registers") != "1":
        print("chirp: the chirp registers read back 0, so the logic has no chirp ramp yet and this case has no "
              "figure", file=sys.stderr)
        return 1
    if values.get("chirp_locked") != "1":
        print(f"chirp: no lock in tracking within {arguments.run_us} us, so the ramp never started",
              file=sys.stderr)
        return 1
    try:
        chirp_start = float(values["chirp_start_s"])
    except (KeyError, ValueError):
        raise ModelError("the bench gave no chirp start time") from None
    chirp_stop = chirp_start + float(values.get("chirp_run_s", "nan"))
    if not chirp_stop > chirp_start:
        raise ModelError("the bench gave no chirp run time")

    # measured from 1 us before the ramp, where the loop is locked and every edge has its divider edge
    references = references[references[:, 0] >= chirp_start - 1e-6]
    times = references[:, 0]
    during = (times >= chirp_start) & (times <= chirp_stop)
    bands = np.unique(references[during, 4]).astype(int)
    report("chirp_band", " ".join(str(value) for value in bands))
    report("band_held", int(bands.size == 1))
    report("lock_held", int(np.all(references[during, 6] == 1)))
    report("longest_saturated_cycles", longest_run((references[during, 2] == 0) | (references[during, 2] == 7)))

    rms, shift, spans = chirp_error(times, references[:, 1], dividers[:, 0], dividers[:, 1], n0, period, step,
                                    CHIRP_PERIODS)
    report("chirp_ramps", len(spans))
    report("chirp_pipeline_cycles", shift)
    report("chirp_khz", f"{rms / 1e3:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True)
    parser.add_argument("--case", required=True, choices=CASES)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", help="build and run folder (a temporary one if not given)")
    parser.add_argument("--n", type=float, default=29.6, help="channel, 28.8 to 29.92")
    parser.add_argument("--step-ps", type=float, default=1000.0, help="step: reference advance")
    parser.add_argument("--align-ps", type=float, default=0.0,
                        help="step: reference advance from the first edge after the release, before the step")
    parser.add_argument("--step-cycles", type=float, default=3.5, help=argparse.SUPPRESS)
    parser.add_argument("--cycles", type=int, default=14, help="step: reference cycles after the release")
    parser.add_argument("--band", type=int, help="step: preset band (default: the band nearest mid-code)")
    parser.add_argument("--code", type=float, help="step: preset tuning code (default: on the channel)")
    parser.add_argument("--run-us", type=float, default=60.0,
                        help="lock, spur, failed_search and chirp: run length (lock and spur end earlier once locked)")
    parser.add_argument("--count-phase", type=float, default=0.0,
                        help="lock and spur: every band moved by this fraction of one band-search count")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="logic sources (default rtl/)")
    parser.add_argument("--gain-hz-lsb", type=float,
                        help="step: oscillator gain the logic's gain word is set from (default: the table's at the preset)")
    parser.add_argument("--mash-start", type=lambda text: int(text, 0),
                        help="the MASH's first accumulator after a restart, in 2^-24 (default: the logic's one half)")
    arguments = parser.parse_args(argv)
    arguments.params = str(Path(arguments.params).resolve())

    temporary = None
    try:
        parameters = read_parameters(arguments.params)
        if arguments.out:
            out = Path(arguments.out).resolve()
            out.mkdir(parents=True, exist_ok=True)
        else:
            temporary = tempfile.mkdtemp(prefix="scarlo_model_")
            out = Path(temporary)
        program = compile_bench(out, arguments.rtl, arguments.mash_start)
        if arguments.case == "step":
            status = run_step(arguments, parameters, out, program)
        elif arguments.case == "chirp":
            status = run_chirp(arguments, parameters, out, program)
        else:
            status = run_cold_start(arguments, parameters, out, program, arguments.case == "failed_search")
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        status = 1
    finally:
        if temporary:
            shutil.rmtree(temporary, ignore_errors=True)
    report("cpu_seconds", f"{cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
