"""Linear model of the locked loop, cycle by cycle in z, with the logic's pipeline and the DAC pole.

The reference-to-divider transfer A(f) gives the bandwidth and peaking rows, and both A and 1 - A
feed the noise budget. A phase step run through the same recursion in the time domain is the check
that the z-domain form is right (tests/test_model_bench.py).
"""

import numpy as np

F_REF = 125e6
T_REF = 1 / F_REF
K_NOMINAL = 100e3                   # Hz per tuning LSB that the gains were designed for
N_NOMINAL = 29.4
UNIT_PS = 50.0                      # ps of divider offset per signed code unit, nominal
KP_UNIT = 115507 / 2 ** 14          # LSB per code unit (rtl/scarlo_loop_filter.sv, bandwidth 0)
KI_UNIT = 871 / 2 ** 14             # LSB per code unit per cycle
LAMBDA = 3 / 16
DAC_POLE_HZ = 30e6
# A PFD event at rising edge n moves tune at edge n + 2, and that code then drives the oscillator
# for the whole cycle up to edge n + 3 (doc/logic.md, loop filter).
TUNE_DELAY_CYCLES = 2


def loop_gain(frequency, gain=1.0, unit_ps=UNIT_PS, dac_pole_hz=DAC_POLE_HZ, delay=TUNE_DELAY_CYCLES,
              kp_unit=KP_UNIT, ki_unit=KI_UNIT):
    """Open-loop gain L(f) from the divider's time offset around to itself.

    gain is the loop-gain factor left after the normalisation g: the trimmed g x K_measured over
    K_nominal, which is 1 for a perfect trim.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency, float) * T_REF)
    inverse = 1 / z
    kp = kp_unit / (unit_ps * 1e-12)
    ki = ki_unit / (unit_ps * 1e-12)

    # filter: integrator, IIR and the registered tune
    integral = ki / (1 - inverse)
    iir = LAMBDA * inverse / (1 - (1 - LAMBDA) * inverse)
    tune = iir * (kp + integral) * inverse ** (delay - 1)

    # DAC pole, averaged over each cycle of a held code
    settle = np.exp(-2 * np.pi * dac_pole_hz * T_REF)
    share = (1 - settle) / (2 * np.pi * dac_pole_hz * T_REF)
    held = (1 - share) + share * (1 - settle) * inverse / (1 - settle * inverse)

    # oscillator: frequency to divider time, one cycle per step
    oscillator = T_REF * gain * K_NOMINAL / (N_NOMINAL * F_REF) * inverse / (1 - inverse)
    return tune * held * oscillator


def closed_loop(frequency, **options):
    """A(f): reference time offset to divider time offset (so to output phase, times 2 pi f_out)."""
    loop = loop_gain(frequency, **options)
    return loop / (1 + loop)


def step_response(step=200e-12, cycles=500, gain=1.0, unit_ps=UNIT_PS, dac_pole_hz=DAC_POLE_HZ,
                  delay=TUNE_DELAY_CYCLES):
    """Divider-to-reference offset at each edge after the reference is advanced by step, in the time domain."""
    kp = KP_UNIT / (unit_ps * 1e-12)
    ki = KI_UNIT / (unit_ps * 1e-12)
    per_lsb = T_REF * gain * K_NOMINAL / (N_NOMINAL * F_REF)
    settle = np.exp(-2 * np.pi * dac_pole_hz * T_REF)
    share = (1 - settle) / (2 * np.pi * dac_pole_hz * T_REF)
    offset, integrator, iir, vtune = step, 0.0, 0.0, 0.0
    tunes = [0.0] * delay
    offsets = []
    for _ in range(cycles):
        offsets.append(offset)
        tune = tunes[0]
        average = tune + (vtune - tune) * share
        vtune = tune + (vtune - tune) * settle
        offset -= per_lsb * average
        integrator += ki * offsets[-1]
        iir += LAMBDA * (integrator + kp * offsets[-1] - iir)
        tunes = tunes[1:] + [iir]
    return np.array(offsets)


def bandwidth_and_peaking(frequency=None, **options):
    """-3 dB frequency of A above its peak, and the peak of |A| in dB."""
    if frequency is None:
        frequency = np.logspace(3, np.log10(F_REF / 2), 4000)
    magnitude = 20 * np.log10(np.abs(closed_loop(frequency, **options)))
    top = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[top:] < -3.0)[0]
    if below.size == 0:
        raise ValueError("the closed loop never falls 3 dB below its low-frequency gain")
    k = top + below[0]
    # interpolate in log frequency between the two grid points around -3 dB
    share = (magnitude[k - 1] + 3.0) / (magnitude[k - 1] - magnitude[k])
    corner = 10 ** (np.log10(frequency[k - 1]) + share * (np.log10(frequency[k]) - np.log10(frequency[k - 1])))
    return float(corner), float(max(magnitude.max(), 0.0))


def offset_response(advance, gain=1.0, unit_ps=UNIT_PS, dac_pole_hz=DAC_POLE_HZ, delay=TUNE_DELAY_CYCLES,
                    zero_offset=0.0):
    """Divider-to-reference offset at each edge when edge k is advanced by advance[k] from a settled start.

    zero_offset is the divider offset at which the TDC reads zero, so the loop settles there and not at
    zero. With advance held at one value and zero_offset at 0 this is step_response.
    """
    advance = np.asarray(advance, float)
    if advance.ndim != 1 or advance.size == 0 or not np.all(np.isfinite(advance)):
        raise ValueError("advance must be a 1-D array of numbers")
    kp = KP_UNIT / (unit_ps * 1e-12)
    ki = KI_UNIT / (unit_ps * 1e-12)
    per_lsb = T_REF * gain * K_NOMINAL / (N_NOMINAL * F_REF)
    settle = np.exp(-2 * np.pi * dac_pole_hz * T_REF)
    share = (1 - settle) / (2 * np.pi * dac_pole_hz * T_REF)
    divider, integrator, iir, vtune = 0.0, 0.0, 0.0, 0.0
    tunes = [0.0] * delay
    offsets = []
    for shift in advance:
        offsets.append(divider + shift)
        seen = offsets[-1] - zero_offset
        tune = tunes[0]
        average = tune + (vtune - tune) * share
        vtune = tune + (vtune - tune) * settle
        divider -= per_lsb * average
        integrator += ki * seen
        iir += LAMBDA * (integrator + kp * seen - iir)
        tunes = tunes[1:] + [iir]
    return np.array(offsets)


def settled_loop_gain(gain_word, oscillator_hz_lsb, n, tdc_gain=1.0):
    """Loop-gain factor of a run at a fixed normalisation word (1024 = 1) and a measured oscillator gain.

    The logic scales its filter output by the word, the oscillator turns codes into frequency, and the
    divider ratio n stands where the gains assume N_NOMINAL.
    """
    if gain_word <= 0 or n <= 0 or tdc_gain <= 0:
        raise ValueError("gain word, channel and TDC gain must be positive")
    return gain_word / 1024 * abs(oscillator_hz_lsb) / K_NOMINAL * N_NOMINAL / n * tdc_gain


if __name__ == "__main__":
    for factor in (0.85, 1.0, 1.15):
        corner, peak = bandwidth_and_peaking(gain=factor)
        print(f"loop gain x{factor:.2f}: bandwidth {corner / 1e6:.3f} MHz, peaking {peak:.2f} dB")
