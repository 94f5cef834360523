"""Phase-step response of the designed loop, cycle by cycle.

Its loop moves tune one cycle after the PFD event, one cycle ahead of the logic and of the model bench's
linear loop (model/loop_response.py), so it serves only for the MASH's share of the lock figure.

Run it to see how long the loop bench must run after its reference step, and how much of its
figure the MASH alone makes:
    python3 model/loop_step.py
"""

import numpy as np

T_REF = 8e-9
F_OUT = 3.7e9
K_OSCILLATOR = 100e3                       # Hz per tuning LSB, the nominal gain
KP = 7.05 / 50e-12                         # LSB per second of phase error (rtl/scarlo_loop_filter.sv, bandwidth 0)
KI = KP * 2 * np.pi * 0.15e6 * T_REF       # LSB per second of phase error, per cycle
LAMBDA = 3 / 16
DAC_POLE = 30e6


def step_response(step=200e-12, cycles=500, gain=1.0, hz_per_lsb=K_OSCILLATOR, f_out=F_OUT):
    """Offsets at each reference edge after the reference is advanced by step, and the oscillator's
    frequency deviation over each cycle."""
    offset = step
    integrator = iir = 0.0
    sampled = tune = vtune = 0.0
    settle = np.exp(-2 * np.pi * DAC_POLE * T_REF)
    offsets, deviations = [], []
    for _ in range(cycles):
        offsets.append(offset)

        # oscillator runs this cycle on the filtered tuning code
        previous = vtune
        vtune = tune + (vtune - tune) * settle
        average = tune + (previous - tune) * (1 - settle) / (2 * np.pi * DAC_POLE * T_REF)
        deviations.append(gain * hz_per_lsb * average)
        offset -= T_REF * deviations[-1] / f_out

        # logic: tune registered from the code sampled one edge earlier
        integrator += KI * sampled
        iir += LAMBDA * (integrator + KP * sampled - iir)
        tune = iir
        sampled = offset
    return np.array(offsets), np.array(deviations)


def mash_window_means(fraction=0.6, cycles=100_000, seed=1, t_vco=1 / 3.7e9):
    """16-cycle means of the divider's own phase deviation from an ideal MASH 1-1 with one LSB of dither.

    This is the part of the loop bench's window means that no loop removes: the MASH's phase error lies
    far above the loop bandwidth.
    """
    modulus = 1 << 24
    word = int(round(fraction * modulus))
    random = np.random.default_rng(seed)
    first, second, carry_before, steps = modulus // 2, 0, 0, []
    for dither in random.integers(0, 2, cycles):
        first += word + int(dither)
        carry1, first = divmod(first, modulus)
        second += first
        carry2, second = divmod(second, modulus)
        steps.append(carry1 + carry2 - carry_before)
        carry_before = carry2
    phase = np.cumsum(np.array(steps) - fraction) * t_vco
    phase -= phase.mean()
    return phase[:cycles // 16 * 16].reshape(-1, 16).mean(axis=1)


if __name__ == "__main__":
    offsets, _ = step_response()
    for microseconds in (0.32, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0):
        print(f"{microseconds:4.2f} us after the step: {offsets[int(microseconds * 1e-6 / T_REF)] * 1e12:6.1f} ps")
    for end in (2.0e-6, 3.0e-6, 4.0e-6):
        last = int(end / T_REF)
        windows = offsets[last - 64:last].reshape(4, 16).mean(axis=1) * 1e12
        print(f"windows ending {end * 1e6:.1f} us after the step: " + " ".join(f"{value:.1f}" for value in windows) + " ps")

    means = np.abs(mash_window_means()) * 1e12
    worst = means[:means.size // 4 * 4].reshape(-1, 4).max(axis=1)
    print(f"MASH alone, largest of four 16-cycle window means at N = 29.6: median {np.median(worst):.1f} ps, "
          f"90% {np.percentile(worst, 90):.1f} ps, largest {worst.max():.1f} ps")
