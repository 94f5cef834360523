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
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop_response  # noqa: E402

F_REF = loop_response.F_REF
BAND_LOW, BAND_HIGH = 10e3, 40e6
TDC_BAND_HIGH = 1e6
MASH_CYCLES = 1 << 17
ISF_HARMONICS = 4
TRIM_RESIDUAL = 0.02
OTHER_SPREAD = 0.01
SPUR_LOW = 10e3
OUTPUTS = ((3.60e9, 28.8), (3.74e9, 29.92))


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
    """Integral of a density over [low, high] on a log grid, trapezoidal in log frequency."""
    grid = np.logspace(np.log10(low), np.log10(high), 2000)
    floor = np.maximum(np.asarray(density, float), 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))
    return float(np.trapezoid(values * grid, np.log(grid)))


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


def channel_place(codes, tables, target):
    """Band that the search would pick for a frequency (nearest at mid code) and the code there."""
    best = min(tables, key=lambda band: abs(np.interp(512, codes, tables[band]) - target))
    frequencies = np.asarray(tables[best], float)
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside band {best}")
    return best, float(np.interp(target, frequencies, codes))


def loop_spread(tables, channels, reference_hz=F_REF):
    """Least and greatest loop-gain factor after trim, over the channels and a 400-code chirp window.

    tables maps band to (codes, frequencies). The varactor's slope about the trim point comes from the
    fitted curve; the trim residual and the other terms are taken from the budget.
    """
    codes = np.asarray(next(iter(tables.values()))[0], float)
    curves = {band: np.asarray(values[1], float) for band, values in tables.items()}
    low, high, places = np.inf, -np.inf, {}
    for channel in channels:
        band, code = channel_place(codes, curves, channel * reference_hz)
        least, most = loop_response.gain_window(codes, curves[band], code)
        places[channel] = (band, code, least, most)
        low = min(low, least * (1 - TRIM_RESIDUAL - OTHER_SPREAD))
        high = max(high, most * (1 + TRIM_RESIDUAL + OTHER_SPREAD))
    return {"low": low, "high": high, "places": places}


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
    if moduli.ndim != 1 or moduli.size < 1024:
        raise ValueError("a MASH sequence needs 1024 or more moduli")
    error = np.cumsum(moduli - (moduli.mean() if ratio is None else ratio)) / carrier_hz
    return error - error.mean()


def mash_psd(moduli, carrier_hz, ratio=None):
    error = divider_error(moduli, carrier_hz, ratio)
    frequency, density = signal.welch(error, fs=F_REF, window="hann", nperseg=1 << 14, detrend="linear")
    return frequency[1:], np.maximum(density[1:], 1e-60)


def spur_dbc(moduli, carrier_hz, closed, low=SPUR_LOW, ratio=None):
    """Largest discrete line of the output phase from the divider's MASH error, in dBc.

    A line of phase amplitude beta carries beta^2/2 of the periodogram's power and stands at
    20 log10(beta / 2) dBc, so a line's power P gives 10 log10(P / 2). The window spreads a line
    over its neighbouring bins, so five bins are summed and divided by the window's noise bandwidth.
    """
    error = divider_error(moduli, carrier_hz, ratio)
    window = signal.windows.hann(error.size)
    spectrum = np.fft.rfft((error - error.mean()) * window)
    power = 2 * np.abs(spectrum) ** 2 / np.sum(window) ** 2
    frequency = np.fft.rfftfreq(error.size, 1 / F_REF)
    phase_power = (2 * np.pi * carrier_hz) ** 2 * power * np.abs(closed(np.maximum(frequency, 1.0))) ** 2
    bandwidth = error.size * np.sum(window ** 2) / np.sum(window) ** 2
    lines = np.convolve(phase_power, np.ones(5), mode="same") / bandwidth
    keep = frequency >= low
    worst = int(np.argmax(np.where(keep, lines, 0.0)))
    return 10 * np.log10(max(lines[worst], 1e-30) / 2), float(frequency[worst])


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


def terms(frequency, sources, moduli, carrier_hz, gain, ratio=None):
    """Output phase noise of each source at one carrier and loop-gain factor.

    The factor holds the TDC's gain with the rest of the spread, so the loop takes the nominal code
    unit; the TDC's own noise is referred to time through its measured unit.
    """
    options = {"gain": gain, "dac_pole_hz": sources.dac_pole_hz}
    closed = loop_response.closed_loop(frequency, **options)
    high_pass = np.abs(1 - closed) ** 2
    low_pass = np.abs(closed) ** 2
    to_phase = (2 * np.pi * carrier_hz) ** 2
    free = 1 / frequency ** 2                # frequency noise in Hz^2/Hz to phase in rad^2/Hz

    mash_frequency, mash_density = mash_psd(moduli, carrier_hz, ratio)
    mean_offset = float(np.mean(np.abs(divider_error(moduli, carrier_hz, ratio))))
    thermal, quantisation = tdc_time_psd(frequency, sources, mean_offset)
    vbias = sum(np.sqrt(log_interp(frequency, *part)) for part in sources.vbias_noise) / len(sources.vbias_noise)
    hold = np.abs(np.sinc(frequency / F_REF)) ** 2 / (1 + (frequency / sources.dac_pole_hz) ** 2)
    oscillator = sources.oscillator["phase_psd"](frequency) * (carrier_hz / sources.oscillator["carrier_hz"]) ** 2
    return {
        "oscillator": oscillator * high_pass,
        "MASH through the divider": to_phase * log_interp(frequency, mash_frequency, mash_density) * low_pass,
        "TDC thermal": to_phase * thermal * low_pass,
        "TDC quantisation": to_phase * quantisation * low_pass,
        "tuning DAC quantisation": sources.kvco_hz_lsb ** 2 / 12 * 2 / F_REF * hold * free * high_pass,
        "tuning DAC thermal": sources.kvco_hz_v ** 2 * log_interp(frequency, *sources.dac_noise) * free * high_pass,
        "varactor bias": sources.kvco_hz_v ** 2 * vbias ** 2 * free * high_pass,
        "regulator": sources.pushing_hz_v ** 2 * log_interp(frequency, *sources.vreg_noise) * free * high_pass,
    }


def jitter_ps(frequency, density, carrier_hz, low=BAND_LOW, high=BAND_HIGH):
    return np.sqrt(integrate(frequency, density, low, high)) / (2 * np.pi * carrier_hz) * 1e12


def budget(sources, sequences, gains):
    """Jitter at each carrier and loop-gain factor, the worst total, the TDC's in-band noise and the worst spur.

    sequences maps (N, N before it was entered) to the MASH's moduli; the carriers' own channels must be in it.
    """
    frequency = np.logspace(np.log10(BAND_LOW) - 0.5, np.log10(BAND_HIGH) + 0.2, 800)
    worst = None
    for carrier_hz, channel in OUTPUTS:
        key = next((key for key in sequences if abs(key[0] - channel) < 1e-9), None)
        if key is None:
            raise ValueError(f"no MASH sequence at N = {channel}")
        for gain in gains:
            parts = terms(frequency, sources, sequences[key], carrier_hz, gain, programmed_ratio(channel))
            by_source = {name: jitter_ps(frequency, density, carrier_hz) for name, density in parts.items()}
            total = float(np.sqrt(sum(value ** 2 for value in by_source.values())))
            if worst is None or total > worst[0]:
                worst = (total, carrier_hz, gain, by_source, parts)
    total, carrier_hz, gain, by_source, parts = worst
    by_source["total"] = total

    # TDC in-band noise, referred to its input, over 10 kHz to 1 MHz
    tdc = []
    for _, channel in OUTPUTS:
        key = next(key for key in sequences if abs(key[0] - channel) < 1e-9)
        error = divider_error(sequences[key], channel * F_REF, programmed_ratio(channel))
        thermal, quantisation = tdc_time_psd(frequency, sources, np.mean(np.abs(error)))
        tdc.append(np.sqrt(integrate(frequency, thermal + quantisation, BAND_LOW, TDC_BAND_HIGH)) * 1e12)

    spurs = []
    for (channel, start), moduli in sequences.items():
        carrier = channel * F_REF
        for factor in gains:
            def closed(at, factor=factor):
                return loop_response.closed_loop(at, gain=factor, dac_pole_hz=sources.dac_pole_hz)
            level, where = spur_dbc(moduli, carrier, closed, ratio=programmed_ratio(channel))
            spurs.append((level, channel, start, where))
    spur = max(spurs)
    curves = {"frequency_hz": frequency, **parts}
    curves["total"] = sum(parts.values())
    return {"jitter_ps": total, "worst": (carrier_hz, gain), "by_source": by_source, "curves": curves,
            "tdc_noise_ps": max(tdc), "frac_spur_dbc": spur[0], "spur_at": spur[1:]}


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
