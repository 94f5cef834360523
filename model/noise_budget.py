"""Phase-noise budget of the locked loop, source by source, from simulated sensitivities and .noise.

Each source reaches the output through its own transfer (Tsang and Ng, Straightforward Transient and
Noise Analysis for Sigma-Delta PLL-based Synthesizers, Table I): time noise at the PFD and the
divider's MASH error through A(f) = L/(1 + L), noise at the oscillator and its tuning input through
1 - A(f). Spectra are one-sided, phase in rad^2/Hz at the output.

To redraw the committed plot from a bench run:
    python3 model/noise_budget.py plot build/signoff/scarlo.sim.model/spec/model/tt/phase_noise_by_source.csv doc/plots/phase_noise_by_source.png
"""

import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop_response  # noqa: E402

F_REF = loop_response.F_REF
BAND_LOW, BAND_HIGH = 10e3, 40e6
TDC_BAND_HIGH = 1e6
MASH_SEGMENT = 1 << 14
# The MASH term is the worst of consecutive records of the bench's run, because near a simple fraction
# its error bands sweep over many records (see mash_psd).
MASH_RECORD_CYCLES = 1 << 15
MASH_RECORDS = 16
MASH_CYCLES = MASH_RECORDS * MASH_RECORD_CYCLES
ISF_HARMONICS = 4
SPUR_LOW = 10e3
LINE_LOBE_BINS = 3
FLOOR_SPAN_BINS = 64
LINE_MARGIN_DB = 10.0


def log_interp(at, frequency, density):
    """Log-log interpolation of a spectrum, held flat beyond its ends."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("a spectrum needs two or more points of frequency and density")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0) or np.any(density <= 0) or \
            not np.all(np.isfinite(density)):
        raise ValueError("a spectrum needs rising positive frequencies and positive finite densities")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def integrate(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a density over [low, high], trapezoidal on its own points.

    The spectrum's own points are kept, so narrow lines on a fine grid count in full; the two ends are
    interpolated log-log.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("a spectrum needs two or more points at rising frequencies")
    if low < frequency[0] or high > frequency[-1] or not low < high:
        raise ValueError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    ends = log_interp(np.array([low, high]), frequency, np.maximum(density, 1e-300))
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[ends[0]], density[inside], [ends[1]]])
    return float(np.trapezoid(values, points))


def budget_grid(segment=MASH_SEGMENT):
    """Offsets for the budget: every bin of the MASH spectrum from its second one, and a log grid below.

    The MASH's spectrum has lines one bin wide. A log grid steps over them (800 points read 16% low at
    N = 29.4), and log points between two bins cut a line's share, so above the second bin the grid is
    the bins alone.
    """
    spacing = F_REF / segment
    below = np.logspace(np.log10(BAND_LOW) - 0.5, np.log10(2 * spacing), 40, endpoint=False)
    return np.concatenate([below, np.arange(2, segment // 2 + 1) * spacing])


def isf_series(phases, sensitivity, harmonics=ISF_HARMONICS):
    """Least-squares Fourier series of the impulse sensitivity; returns the mean and each harmonic's amplitude."""
    phases, sensitivity = np.asarray(phases, float), np.asarray(sensitivity, float)
    if phases.shape != sensitivity.shape or phases.size < 2 * harmonics + 2:
        raise ValueError(f"the impulse sensitivity needs {2 * harmonics + 2} or more samples")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, sensitivity, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the kicks do not cover the cycle")
    amplitudes = np.hypot(solution[1::2], solution[2::2])
    return float(solution[0]), amplitudes


def oscillator_phase_noise(phases, sensitivity, frequency, current_psd, carrier_hz):
    """Free-running phase noise from the impulse sensitivity h (rad/C) and the tank's noise current.

    The phase moves as d(phi)/dt = h(t) i(t). Its low-frequency part takes the current near DC
    through the mean of h and the current near each harmonic n f0 through the n-th amplitude, so
    S_dphi(f) = h0^2 S_i(f) + sum over n of (h_n^2 / 2) S_i(n f0), and S_phi = S_dphi / (2 pi f)^2.
    """
    mean, amplitudes = isf_series(phases, sensitivity)
    harmonic = sum(amplitude ** 2 / 2 * log_interp(n * carrier_hz, frequency, current_psd)
                   for n, amplitude in enumerate(amplitudes, start=1))

    def phase_psd(offset):
        offset = np.asarray(offset, float)
        return (mean ** 2 * log_interp(offset, frequency, current_psd) + harmonic) / (2 * np.pi * offset) ** 2

    at_1mhz = 10 * np.log10(phase_psd(1e6) / 2)
    return {"phase_psd": phase_psd, "carrier_hz": carrier_hz, "at_1mhz_dbc": float(at_1mhz),
            "isf_mean": mean, "isf_amplitudes": amplitudes}


@dataclass
class Sources:
    oscillator: dict             # from oscillator_phase_noise
    kvco_hz_v: float             # oscillator gain against vtune
    kvco_hz_lsb: float           # oscillator gain per tuning LSB
    pushing_hz_v: float          # oscillator frequency against vreg
    dac_noise: tuple             # (frequency, V^2/Hz) at vtune
    vbias_noise: list            # [(frequency, V^2/Hz)] at vbias0 to vbias3
    vreg_noise: tuple            # (frequency, V^2/Hz) at vreg
    tdc_static: tuple            # (frequency, A^2/Hz) at one virtual ground, PFD off
    tdc_pulsed: tuple            # the same with both PFD sources on
    tdc_seconds_per_amp: float   # divider offset equal to a steady current at the virtual ground
    pfd_reset_s: float
    unit_ps: float               # ps of divider offset per signed code unit, measured
    dac_pole_hz: float


def mash_word(n):
    """Integer part and 24-bit fraction word of a channel, as the registers take it."""
    whole = 28 if n < 29 else 29
    return whole, int(round((n - whole) * (1 << 24)))


def programmed_ratio(n):
    whole, word = mash_word(n)
    return whole + word / (1 << 24)


def divider_error(moduli, carrier_hz, ratio=None):
    """Time error of each divider edge against its ideal place, from a modulus sequence.

    The ideal place is set by the programmed ratio where it is given. A record's own mean differs from
    it by the part of a long pattern that the record cuts off, which would show as a slope.
    """
    moduli = np.asarray(moduli, float)
    if moduli.ndim != 1 or moduli.size < 1024 or not np.all(np.isfinite(moduli)):
        raise ValueError("a MASH sequence needs 1024 or more finite moduli")
    error = np.cumsum(moduli - (moduli.mean() if ratio is None else ratio)) / carrier_hz
    return error - error.mean()


def mash_psd(moduli, carrier_hz, ratio=None):
    """One-sided spectrum of the divider's time error in s^2/Hz, Welch over MASH_SEGMENT cycles.

    Near a simple fraction p/q the MASH 1-1 is no white source, and its spectrum has sharp band edges.
    The second stage integrates the first one's period-q pattern, so the error gathers near
    F_REF/q x (m +- s), with s = frac(q a + (q - 1)/2) for a first accumulator a. The word's rounding
    and the dither make s creep, so the bands sweep, and a record shows only the part of the sweep
    that it covers. At N = 29.92 (q = 25) the first 2^17 cycles move s from 0.50 to 0.65, which puts
    the lowest band edge at 1.74 MHz.
    """
    # The time error falls as f^2 towards zero, and Welch read its first bin 20 to 30 dB high from
    # each segment's end-to-end step. We estimate its running sum instead, which is flat for a MASH
    # 1-1, and shape that back by |1 - z^-1|^2. The dither's mean bends the sum into a parabola, so
    # that comes out over the whole record first.
    accumulated = np.cumsum(divider_error(moduli, carrier_hz, ratio))
    span = np.linspace(-1, 1, accumulated.size)
    accumulated -= polynomial.polyval(span, polynomial.polyfit(span, accumulated, 2))
    frequency, density = signal.welch(accumulated, fs=F_REF, window="hann", nperseg=MASH_SEGMENT, detrend="linear")
    density *= np.abs(1 - np.exp(-2j * np.pi * frequency / F_REF)) ** 2
    return frequency[1:], np.maximum(density[1:], 1e-60)


def phase_spectrum(phase, sample_hz):
    """One-sided spectrum of a phase record (rad), scaled so that the bins of a line sum to its power.

    A line of amplitude beta gives beta^2 / 2 summed over its window lobe, which stands at
    10 log10(P / 2) dBc as a sideband.
    """
    phase = np.asarray(phase, float)
    if phase.ndim != 1 or phase.size < 1024 or not np.all(np.isfinite(phase)):
        raise ValueError("a phase record needs 1024 or more finite samples")
    window = signal.windows.hann(phase.size, sym=False)
    spectrum = np.fft.rfft((phase - phase.mean()) * window)
    power = 2 * np.abs(spectrum) ** 2 / (phase.size * np.sum(window ** 2))
    return np.fft.rfftfreq(phase.size, 1 / sample_hz), power


def worst_line(phase, sample_hz, low=SPUR_LOW, lobe=LINE_LOBE_BINS, span=FLOOR_SPAN_BINS, margin_db=LINE_MARGIN_DB):
    """Largest discrete line of a phase record above low, judged against the local noise floor.

    A line is a bin that tops its neighbours and whose lobe (lobe bins either side) holds margin_db more
    than the floor would in as many bins, and margin_db more than its shoulders (the next lobe + 1 bins
    either side), so that a broad hump of noise under the loop's peaking does not count. The floor is
    the median of the bins from lobe + 1 to span either side, over ln 2 because the median of a noise
    periodogram sits that far below its mean. The line's level is its lobe less that floor. With no
    line found, the figure is the largest level that a line could have hidden under the margin, and
    detected is False.
    """
    frequency, power = phase_spectrum(phase, sample_hz)
    width = 2 * lobe + 1
    margin = 10 ** (margin_db / 10)
    first = max(2 * lobe + 1, int(np.ceil(low / frequency[1])))
    last = frequency.size - 2 * lobe - 1
    if last <= first:
        raise ValueError(f"the phase record has no bins above {low:g} Hz")

    # floor, lobe and shoulders of every candidate bin; the spectrum is mirrored at its ends, so that
    # bins near them get a floor from the side they have
    padded = np.pad(power, span, mode="reflect")
    windows = np.lib.stride_tricks.sliding_window_view(padded, 2 * span + 1)[first:last]
    outside = np.concatenate([windows[:, :span - lobe], windows[:, span + lobe + 1:]], axis=1)
    floor = np.median(outside, axis=1) / np.log(2) * width
    total = windows[:, span - lobe:span + lobe + 1].sum(axis=1)
    shoulders = np.concatenate([windows[:, span - 2 * lobe - 1:span - lobe],
                                windows[:, span + lobe + 1:span + 2 * lobe + 2]], axis=1).mean(axis=1) * width
    centre = windows[:, span]
    peak = (centre >= windows[:, span - 1]) & (centre >= windows[:, span + 1])
    lines = peak & (total >= floor * margin) & (total >= shoulders * margin)
    where = frequency[first:last]

    if np.any(lines):
        excess = np.where(lines, total - floor, -np.inf)
        k = int(np.argmax(excess))
        level, detected = excess[k], True
    else:
        k = int(np.argmax(floor))
        level, detected = floor[k] * (margin - 1), False
    return {"level_dbc": 10 * np.log10(max(level, 1e-30) / 2), "offset_hz": float(where[k]), "detected": detected}


def tdc_time_psd(frequency, sources, mean_offset_s):
    """TDC noise referred to divider time: thermal current noise and first-order shaped quantisation."""
    static = log_interp(frequency, *sources.tdc_static)
    pulsed = log_interp(frequency, *sources.tdc_pulsed)
    # The PFD sources add their noise only while they conduct: both for the reset delay and one of
    # them for the offset itself.
    duty = (sources.pfd_reset_s + mean_offset_s / 2) * F_REF
    thermal = (static + np.maximum(pulsed - static, 0.0) * duty) * sources.tdc_seconds_per_amp ** 2
    step = 2 * sources.unit_ps * 1e-12
    shaping = np.abs(1 - np.exp(-2j * np.pi * frequency / F_REF)) ** 2
    quantisation = step ** 2 / 12 * 2 / F_REF * shaping
    return thermal, quantisation


def mash_records(moduli, cycles=MASH_RECORD_CYCLES, count=MASH_RECORDS):
    """A MASH run cut into its consecutive records of cycles moduli; it must hold count or more whole records."""
    moduli = np.asarray(moduli)
    if cycles < MASH_SEGMENT:
        raise ValueError(f"a MASH record of {cycles} cycles is shorter than one segment of {MASH_SEGMENT}")
    if moduli.ndim != 1 or moduli.size < count * cycles or moduli.size % cycles:
        raise ValueError(f"the MASH run has {moduli.size} moduli, not {count} or more whole records of {cycles}")
    return moduli.reshape(-1, cycles)


def mash_record_psd(frequency, moduli, carrier_hz, ratio, cycles=MASH_RECORD_CYCLES, count=MASH_RECORDS):
    """The divider's time-error spectrum (s^2/Hz) of each record of a MASH run, on the given offsets."""
    return np.array([log_interp(frequency, *mash_psd(record, carrier_hz, ratio))
                     for record in mash_records(moduli, cycles, count)])


def terms(frequency, sources, mash_density, carrier_hz, gain, mean_offset_s):
    """Output phase noise of each source at one carrier and loop-gain factor.

    mash_density is the divider's time-error spectrum on frequency, and mean_offset_s the mean divider
    offset that sets the PFD's duty. The factor holds the TDC's gain with the rest of the spread, so the
    loop takes the nominal code unit; the TDC's own noise is referred to time through its measured unit.
    """
    options = {"gain": gain, "dac_pole_hz": sources.dac_pole_hz}
    closed = loop_response.closed_loop(frequency, **options)
    high_pass = np.abs(1 - closed) ** 2
    low_pass = np.abs(closed) ** 2
    to_phase = (2 * np.pi * carrier_hz) ** 2
    free = 1 / frequency ** 2                # frequency noise in Hz^2/Hz to phase in rad^2/Hz

    thermal, quantisation = tdc_time_psd(frequency, sources, mean_offset_s)
    vbias = sum(np.sqrt(log_interp(frequency, *part)) for part in sources.vbias_noise) / len(sources.vbias_noise)
    hold = np.abs(np.sinc(frequency / F_REF)) ** 2 / (1 + (frequency / sources.dac_pole_hz) ** 2)
    oscillator = sources.oscillator["phase_psd"](frequency) * (carrier_hz / sources.oscillator["carrier_hz"]) ** 2
    return {
        "oscillator": oscillator * high_pass,
        "MASH through the divider": to_phase * mash_density * low_pass,
        "TDC thermal": to_phase * thermal * low_pass,
        "TDC quantisation": to_phase * quantisation * low_pass,
        "tuning DAC quantisation": sources.kvco_hz_lsb ** 2 / 12 * 2 / F_REF * hold * free * high_pass,
        "tuning DAC thermal": sources.kvco_hz_v ** 2 * log_interp(frequency, *sources.dac_noise) * free * high_pass,
        "varactor bias": sources.kvco_hz_v ** 2 * vbias ** 2 * free * high_pass,
        "regulator": sources.pushing_hz_v ** 2 * log_interp(frequency, *sources.vreg_noise) * free * high_pass,
    }


def jitter_ps(frequency, density, carrier_hz, low=BAND_LOW, high=BAND_HIGH):
    return np.sqrt(integrate(frequency, density, low, high)) / (2 * np.pi * carrier_hz) * 1e12


def budget(sources, sequences, channel_gains, cycles=MASH_RECORD_CYCLES, count=MASH_RECORDS):
    """Jitter at each channel and loop-gain factor, the worst total and the TDC's in-band noise.

    channel_gains maps N to the loop-gain factors found there; sequences maps (N, N before it was
    entered) to the MASH's moduli and must hold every N of channel_gains. Each channel's run is cut into
    records of cycles moduli, count or more of them, and its MASH term is that of its worst record.
    """
    if not channel_gains or not all(channel_gains.values()):
        raise ValueError("the budget needs a loop-gain factor at every channel")
    frequency = budget_grid()
    worst, tdc, records = None, [], {}
    for channel, gains in channel_gains.items():
        key = next((key for key in sequences if abs(key[0] - channel) < 1e-9), None)
        if key is None:
            raise ValueError(f"no MASH sequence at N = {channel}")
        carrier_hz = channel * F_REF
        ratio = programmed_ratio(channel)
        spectra = mash_record_psd(frequency, sequences[key], carrier_hz, ratio, cycles, count)

        # Every source but the MASH is taken once for the whole run; the PFD's duty hardly moves
        # from one record to the next.
        mean_offset = float(np.mean(np.abs(divider_error(sequences[key], carrier_hz, ratio))))
        for gain in gains:
            closed = loop_response.closed_loop(frequency, gain=gain, dac_pole_hz=sources.dac_pole_hz)
            through = (2 * np.pi * carrier_hz) ** 2 * np.abs(closed) ** 2 * spectra
            by_record = np.array([jitter_ps(frequency, density, carrier_hz) for density in through])
            index = int(np.argmax(by_record))
            parts = terms(frequency, sources, spectra[index], carrier_hz, gain, mean_offset)
            by_source = {name: jitter_ps(frequency, density, carrier_hz) for name, density in parts.items()}
            total = float(np.sqrt(sum(value ** 2 for value in by_source.values())))
            records[channel, gain] = by_record
            if worst is None or total > worst[0]:
                worst = (total, channel, gain, index, by_source, parts)

        # TDC in-band noise, referred to its input
        thermal, quantisation = tdc_time_psd(frequency, sources, mean_offset)
        tdc.append((np.sqrt(integrate(frequency, thermal + quantisation, BAND_LOW, TDC_BAND_HIGH)) * 1e12, channel))

    total, channel, gain, index, by_source, parts = worst
    by_source["total"] = total
    curves = {"frequency_hz": frequency, **parts}
    curves["total"] = sum(parts.values())
    return {"jitter_ps": total, "worst": (channel, gain), "worst_record": index,
            "mash_ps": by_source["MASH through the divider"], "records": records, "by_source": by_source,
            "curves": curves, "tdc_noise_ps": max(tdc)[0], "tdc_worst": max(tdc)[1]}


def write_curves(path, curves, title):
    names = list(curves)
    with open(path, "w", newline="") as out:
        out.write(f"# {title}\n")
        writer = csv.writer(out)
        writer.writerow(names)
        for row in zip(*(curves[name] for name in names)):
            writer.writerow([f"{value:.6e}" for value in row])


def read_curves(path):
    with open(path) as source:
        title = source.readline()
        rows = list(csv.reader(source))
    if not title.startswith("# ") or len(rows) < 3 or rows[0][0] != "frequency_hz":
        raise ValueError(f"{path}: not a phase-noise table")
    values = np.array(rows[1:], float)
    return title[2:].strip(), {name: values[:, k] for k, name in enumerate(rows[0])}


def plot(table_path, out_path):
    """Single-sideband phase noise of each source and the total, from a bench's table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    subtitle, curves = read_curves(table_path)
    frequency = curves.pop("frequency_hz")
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for name, density in curves.items():
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 0.9}
        axes.semilogx(frequency, 10 * np.log10(np.maximum(density, 1e-30) / 2), label=name, **style)
    axes.axvspan(BAND_LOW, BAND_HIGH, color="0.93", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise by source\n{subtitle}", fontsize=9)
    axes.set_ylim(-170, -70)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out_path)
    plt.close(figure)
    return out_path


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "plot":
        print(plot(sys.argv[2], sys.argv[3]))
    else:
        print(__doc__)
        sys.exit(2)
