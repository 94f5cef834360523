"""Model bench: block runs at the corner, the fitted parameter file, the real-number model, loop and noise."""

import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import vco  # noqa: E402
from benches.tuning import frequency  # noqa: E402
from benches.waves import crossings, read_table  # noqa: E402
from model import loop_response, noise_budget  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF
BANDS = 32
TABLE_CODES = (0, 128, 256, 384, 512, 640, 768, 896, 1023)
MID_BAND = 16
END_BANDS = (0, 31)
END_CODES = (0, 512, 1023)
CARRY_CODES = (510, 511, 512, 513)
# Endpoint INL (LSB) of the tuning DAC's worst transfer of 30 fixed-seed mismatch samples at tt, at knot
# codes, from make tune_dac_mismatch (sample 21: 1.01 LSB of INL, a 1.51 LSB step at 511 to 512).
WORST_DAC_CURVE = ((0, 0.0), (63, -0.16), (64, -0.17), (127, -0.33), (128, -0.30), (191, -0.46), (192, -0.36),
                   (255, -0.52), (256, -0.37), (319, -0.52), (320, -0.50), (383, -0.66), (384, -0.66),
                   (447, -0.81), (448, -0.85), (511, -1.00), (512, -0.49), (575, -0.65), (576, -0.22),
                   (639, -0.37), (640, -0.23), (703, -0.38), (704, -0.24), (767, -0.39), (768, -0.25),
                   (831, -0.40), (832, -0.16), (895, -0.31), (896, -0.10), (959, -0.25), (960, 0.15),
                   (1023, 0.0))
WORKERS = 2
VREG_STEP = 0.05
# Largest time step of the loop bench's transistor runs. Trap's frequency error goes as the square of
# the step, so every oscillator run whose frequency sets the loop's preset uses this step too.
OSCILLATOR_STEP = 5.35e-12

# impulse sensitivity: kicks of this charge across the tank, each a few cycles after the last has settled
KICKS = 20
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
KICK_SPACING_CYCLES = 7
KICK_SETTLE_CYCLES = 3
KICK_START_CYCLES = 20
KICK_STEPS_PER_CYCLE = 60
# The kicks walk through one and a half cycles, so the cycle is covered even when the period used
# here is 0.3% off the one at this time step.
KICK_SWEEP_CYCLES = 1.5

# TDC runs: divider offsets, run length and the averaging window
TDC_OFFSETS_PS = (-150.0, 0.0, 150.0)
TDC_STOP = 96e-9
TDC_WINDOW_START = 24e-9
TDC_UNIT_VOLTS = 0.025       # integrator differential per signed code unit, nominal
TDC_UNIT_CHARGE = 16e-15     # DAC charge per signed code unit and cycle (2 uA units over 8 ns)
PFD_RESET_PS = 150.0
# cell 2's mod_out, which drives div_clk through cml_to_cmos: 0.4 V below vreg, 50 ps edges
MOD_OUT_HIGH = 1.5
MOD_OUT_SWING = 0.4


def divider_driver(source, node):
    """div_clk's driver as in the divider: cml_to_cmos fed by a copy of cell 2's mod_out.

    A plain source through a resistor gives the PFD a slower or faster edge than the loop does, and the
    offset that the TDC reads moves with that edge.
    """
    return [f"bmod_p mod_p 0 v={MOD_OUT_HIGH - MOD_OUT_SWING}+{MOD_OUT_SWING}*v({source})/{{vdd}}",
            f"bmod_n mod_n 0 v={MOD_OUT_HIGH}-{MOD_OUT_SWING}*v({source})/{{vdd}}",
            f"xdriver mod_n mod_p {node} vdd 0 cml_to_cmos"]

# divider chain: oscillator drive and the program word for N = 29
DIVIDER_HZ = 3.7e9
DIVIDER_PROGRAM = 13

# Channels for every loop row. Each lock run has its own seed (the oscillator's start phase) and
# count phase (every band moved by that fraction of one band-search count).
GRID = (28.8, 29.023, 29.24, 29.4, 29.5, 29.84, 29.92)
LOCK_SEEDS = (1, 2, 3)
COUNT_PHASES = {1: 0.0, 2: 1 / 3, 3: 2 / 3}
# fractional spur: near-integer channels, small fractions and the ends of the range
SPUR_CHANNELS = (28.8, 28.8 + 1 / 1024, 28.999, 29.0, 29.001, 29 + 1 / 256, 29.4, 29.5, 29.92)
# the oscillator's local slope about each operating code, from runs this many codes either side
SLOPE_HALF_CODES = 20
TABLE_SLOPE_TOLERANCE = 0.02
DESIGN_WINDOW = (0.85, 1.15)


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def run(folder, name, text):
    try:
        return vco.ngspice(folder, f"{name}.sp", text)
    except vco.BenchError as failure:
        raise BenchError(str(failure)) from None


def cap(name, a, b, farads):
    """A kit MIM capacitor of about this value (1.5 fF/um2, square)."""
    side = (farads / 1.5e-15) ** 0.5
    return f"x{name} {a} {b} cap_cmim w={side:.2f}u l={side:.2f}u"


def deck_head(env, title):
    return [title, f".include {env['header']}", f".include {env['netlist']}"]


WARNED = set()


def level(env, name):
    """Include lines for a level of instances, with any leaf it uses that signoff did not netlist.

    A leaf added to a level before it is listed among the bench's cells would otherwise stop every
    deck of that level; its schematic is included instead and the bench says so.
    """
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(env["netlist"]).read_text(), re.M | re.I))
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    used = {line.split()[-1] for line in text.splitlines() if line.lower().startswith("x")}
    lines = []
    for cell in sorted(used - defined):
        source = ROOT / "circuits" / f"{cell}.spice"
        if not source.is_file():
            raise BenchError(f"{name} uses {cell}, which is neither netlisted nor in circuits/")
        if cell not in WARNED:
            print(f"note: {cell} is not among the bench's cells, so its schematic is included from circuits/")
            WARNED.add(cell)
        lines.append(f".include {source}")
    return lines + [f".include {ROOT / 'circuits' / f'{name}.spice'}"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


# oscillator

def oscillator_runs(env, folder, voltages):
    """Frequency at each (band, code): band 16 on the table's codes, the end bands at three codes,
    and band 16 at mid code with vreg stepped for the pushing."""
    by_code = dict(voltages)
    jobs = [(MID_BAND, TABLE_CODES, 1.5), (END_BANDS[0], END_CODES, 1.5), (END_BANDS[1], END_CODES, 1.5),
            (MID_BAND, (512,), 1.5 + VREG_STEP)]

    def one(job):
        band, codes, vreg = job
        prefix = f"band{band:02d}" if vreg == 1.5 else "pushing"
        text = vco.band_deck(env, band, [(code, by_code[code]) for code in codes], 3.40e9 + 17.5e6 * band, prefix)
        sized = f"let step = 1/({vco.STEPS_PER_CYCLE}*fast)"
        if sized not in text:
            raise BenchError("the oscillator deck's time step line was not found")
        text = text.replace(sized, f"let step = {OSCILLATOR_STEP:.4e}")
        if vreg != 1.5:
            supply = f"vreg_src vreg_in 0 {vco.VREG}"
            if supply not in text:
                raise BenchError("the oscillator deck's vreg source was not found for the pushing run")
            text = text.replace(supply, f"vreg_src vreg_in 0 {vreg}")
        run(folder, prefix, text)
        found = {}
        for code in codes:
            table = read_table(folder / f"{prefix}_{code:04d}.txt")
            found[code] = frequency(table[:, 0], table[:, 1], vco.CYCLES)
        return job, found

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, jobs))
    measured, pushed = {}, None
    for (band, _, vreg), found in results:
        if vreg == 1.5:
            for code, hertz in found.items():
                measured[band, code] = hertz
        else:
            pushed = found[512]
    return measured, (pushed - measured[MID_BAND, 512]) / VREG_STEP


def fit_tank(measured):
    """Fit 1/f^2 = fixed + step x band + varactor(code) and return the fit and its worst error in Hz.

    A tank of fixed inductance sees the bank and the varactor as capacitances in parallel, so 1/f^2
    is linear in each; the varactor term is free at each code and zero at code 0.
    """
    codes = sorted({code for _, code in measured})
    if 0 not in codes:
        raise BenchError("the tank fit needs code 0")
    keys = sorted(measured)
    rows, values = [], []
    for band, code in keys:
        row = [1.0, float(band)] + [1.0 if code == other else 0.0 for other in codes if other != 0]
        rows.append(row)
        values.append(1 / measured[band, code] ** 2)
    solution, _, rank, _ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    if rank < len(rows[0]):
        raise BenchError("the oscillator points do not fix the tank fit")
    varactor = dict(zip([code for code in codes if code != 0], solution[2:]))
    varactor[0] = 0.0
    fit = {"fixed": solution[0], "step": solution[1], "varactor": varactor}
    worst = max(abs(tank_frequency(fit, band, code) - measured[band, code]) for band, code in keys)
    return fit, worst


def tank_frequency(fit, band, code):
    return (fit["fixed"] + fit["step"] * band + fit["varactor"][code]) ** -0.5


def band_table(fit):
    return {band: [tank_frequency(fit, band, code) for code in TABLE_CODES] for band in range(BANDS)}


def kick_deck(env, volts, hertz, prefix, kicked=True):
    """Band 16 at mid code, with KICKS charge kicks walking through the cycle (or none, for reference)."""
    lines = ["* oscillator impulse sensitivity, band 16, mid code"] + vco.surroundings(env)
    period = 1 / hertz
    start = KICK_START_CYCLES * period
    points = ["0 0"]
    times = []
    for k in range(KICKS):
        at = start + (k * KICK_SPACING_CYCLES + KICK_SWEEP_CYCLES * k / KICKS) * period
        times.append(at)
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        points += [f"{at:.6e} 0", f"{at + KICK_WIDTH / 2:.6e} {peak:.6g}", f"{at + KICK_WIDTH:.6e} 0"]
    stop = start + (KICKS * KICK_SPACING_CYCLES + 2) * period
    rows = [" ".join(points[first:first + 6]) for first in range(0, len(points), 6)]
    lines += [
        "xcoil tank_p tank_n vreg 0 coil",
        "xcore tank_p tank_n out_p out_n ibias vreg 0 vco_core",
        "xbank tank_p tank_n band4 band3 band2 band1 band0 vtune vbias3 vbias2 vbias1 vbias0 vdd 0 vco_bank",
        f"vdac dac_src 0 {volts:.9g}",
        vco.rppd("rdac", "dac_src", "vtune", 3.9),
        "xcdac vtune 0 cap_cmim w=30u l=30u",
        f"ikick tank_p tank_n pulse(0 {vco.KICK_CHARGE / 50e-12:.4g} 0 5p 5p 50p 1)",
        "ismall tank_p tank_n pwl(\n+ " + "\n+ ".join(rows) + ")" if kicked else "",
        ".option method=trap",
        ".control",
    ]
    lines += [f"alter vband{k} dc = {env['vdd'] * bit}" for k, bit in enumerate(bits(MID_BAND, 5))]
    step = period / KICK_STEPS_PER_CYCLE
    lines += [f"tran {step:.4e} {stop:.6e} {start - 10 * period:.6e} {step:.4e}",
              f"wrdata {prefix}.txt v(tank_p)-v(tank_n)", ".endc", ".end"]
    return "\n".join(lines) + "\n", times, period


def impulse_sensitivity(table, clean, times, period):
    """Phase step in rad per coulomb of each kick, its place in the cycle, and the mean period.

    The kicked run's crossings are taken against those of the same run without kicks, so the
    oscillator's own slow settling drops out. Each stretch between kicks then gets a straight line of
    that difference against cycle number, and the lines either side of a kick are read at the kick,
    so the slow frequency change that a kick leaves through the amplitude is not taken for a step.
    """
    edges = crossings(table[:, 0], table[:, 1], 0.0, +1)
    reference = crossings(clean[:, 0], clean[:, 1], 0.0, +1)
    count = min(edges.size, reference.size)
    if count < 10 or abs(edges[0] - reference[0]) > period / 4:
        raise BenchError("the kicked and clean oscillator runs do not line up")
    edges, reference = edges[:count], reference[:count]
    number = np.arange(count)
    shift = edges - reference
    cycle = float(np.polyfit(number, reference, 1)[0])
    lines = []
    for k in range(len(times) + 1):
        low = times[k - 1] + KICK_SETTLE_CYCLES * period if k else times[0] - 9 * period
        high = times[k] - period / 2 if k < len(times) else reference[-1] + period / 2
        inside = (reference > low) & (reference < high)
        if np.count_nonzero(inside) < 3:
            raise BenchError(f"too few oscillator cycles between kicks {k - 1} and {k}")
        lines.append(np.polyfit(number[inside], shift[inside], 1))
    at = np.interp(times, reference, number)
    before = np.array([np.polyval(line, value) for line, value in zip(lines[:-1], at)])
    after = np.array([np.polyval(line, value) for line, value in zip(lines[1:], at)])
    phases = (at - before / cycle) % 1.0
    return phases, -2 * np.pi * (after - before) / cycle / KICK_CHARGE, cycle


def tank_noise_deck(env, volts, prefix):
    """Noise current of coil, core and bank into a short across the tank, at the operating point."""
    lines = ["* oscillator noise into the shorted tank"] + vco.surroundings(env)
    lines += [
        "xcoil tank_p tank_n vreg 0 coil",
        "xcore tank_p tank_n out_p out_n ibias vreg 0 vco_core",
        "xbank tank_p tank_n band4 band3 band2 band1 band0 vtune vbias3 vbias2 vbias1 vbias0 vdd 0 vco_bank",
        f"vdac vtune 0 {volts:.9g} ac 1",
        "vshort tank_p tank_n 0",
        "hsense sense 0 vshort 1",
        ".control",
    ]
    lines += [f"alter vband{k} dc = {env['vdd'] * bit}" for k, bit in enumerate(bits(MID_BAND, 5))]
    lines += ["noise v(sense) vdac dec 10 1e3 1e10", "setplot noise1", f"wrdata {prefix}.txt onoise_spectrum",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# tuning DAC

def dac_decks(env, code):
    """vco level at one code: the DAC's output pole (AC) and its output noise, bank attached."""
    lines = ["* tuning DAC pole and noise with the bank on vtune"] + vco.surroundings(env)
    lines += level(env, "vco")
    for k, high in enumerate(bits(code, 10)):
        lines += [f"vtune{k} tune{k}_src 0 {env['vdd'] * high}", f"rtune{k} tune{k}_src tune{k} 1k"]
    ports = " ".join(f"tune{k}" for k in range(9, -1, -1))
    lines += [
        f"xvco {ports} band4 band3 band2 band1 band0 vbias3 vbias2 vbias1 vbias0 out_p out_n vtune ibias vreg vdd 0 vco",
        "iprobe 0 vtune dc 0 ac 1",
        ".control",
        "ac dec 40 1e5 1e9",
        "let magnitude = abs(v(vtune))",
        "wrdata dac_ac.txt magnitude",
        "noise v(vtune) iprobe dec 10 1e3 1e9",
        "setplot noise1",
        "wrdata dac_noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pole_frequency(table):
    frequencies, magnitude = table[:, 0], table[:, 1]
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError("the tuning DAC's response did not fall 3 dB in the swept range")
    k = below[0]
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(np.exp(np.log(frequencies[k - 1]) + share * np.log(frequencies[k] / frequencies[k - 1])))


def carry_errors(env, folder, voltages):
    """Transfer error in LSB at the major carry against the straight line through codes 384 and 640."""
    codes = (384, 640) + CARRY_CODES
    found, _ = vco.settled_voltages(env, folder, list(codes))
    volts = dict(found)
    lsb = (voltages[-1][1] - voltages[0][1]) / 1023
    slope = (volts[640] - volts[384]) / 256
    return {code: (volts[code] - volts[384] - slope * (code - 384)) / lsb for code in CARRY_CODES}, lsb


# bias and regulator

BIAS_LOADS = """xbias vdd 0 0 vref ibias_reg ibias_vco ibias_cml1 ibias_cml2 ibias_buf ibias_int ibias_dac vbias3 vbias2 vbias1 vbias0 bias
vload_vco ibias_vco_sink 0 0.45
rload_vco ibias_vco ibias_vco_sink 1k
vload_cml1 ibias_cml1_sink 0 0.45
rload_cml1 ibias_cml1 ibias_cml1_sink 1k
vload_cml2 ibias_cml2_sink 0 0.45
rload_cml2 ibias_cml2 ibias_cml2_sink 1k
vload_buf ibias_buf_sink 0 0.45
rload_buf ibias_buf ibias_buf_sink 1k
vload_int ibias_int_sink 0 0.45
rload_int ibias_int ibias_int_sink 1k
vload_dac ibias_dac_sink 0 0.45
rload_dac ibias_dac ibias_dac_sink 1k
"""


def supply_noise_deck(env, vdd18):
    """Noise of the varactor biases and of vreg, bias cell and regulator at their operating points."""
    lines = deck_head(env, "* bias and regulator noise") + [
        "vdd vdd 0 {vdd} ac 1",
        f"vsupply18 vdd18 0 {vdd18}",
        BIAS_LOADS,
        "xregulator vdd18 vreg vref vreg_ok ibias_reg 0 regulator",
        "* oscillator, CML cells and buffer draw about 14 mA",
        "iload vreg 0 14m",
        cap("cload_vreg", "vreg", "0", 2e-12),
        ".control",
    ]
    # every noise run adds a spectrum plot and an integrated plot, so the spectra are noise1, noise3, ...
    for k, node in enumerate(("vbias0", "vbias1", "vbias2", "vbias3", "vreg")):
        lines += [f"noise v({node}) vdd dec 10 1e3 1e9", f"setplot noise{2 * k + 1}",
                  f"wrdata noise_{node}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# TDC

# The integrator's and the DAC's currents come from the bias cell, as in the loop. With ideal 50 uA
# sources the TDC read zero 6 ps later at slow than on the bias cell's currents, which with the settling
# deck's former shunt put the settling run 10 ps from the fitted loop (doc/failures/tdc-fit-bias-and-shunt.md).
TDC_BIAS = """xbias vdd 0 0 vref ibias_reg ibias_vco ibias_cml1 ibias_cml2 ibias_buf ibias_int ibias_dac vbias3 vbias2 vbias1 vbias0 bias
rload_reg ibias_reg 0 10k
rload_vco ibias_vco 0 10k
rload_cml1 ibias_cml1 0 10k
rload_cml2 ibias_cml2 0 10k
rload_buffer ibias_buf 0 10k"""


def tdc_deck(env, offset_ps, delay, prefix):
    vdd = env["vdd"]
    launch = 1.075e-9 + delay + offset_ps * 1e-12
    lines = deck_head(env, f"* TDC at a divider offset of {offset_ps:g} ps") + [
        *level(env, "tdc"),
        "vdd vdd 0 {vdd}",
        TDC_BIAS,
        "vref ref_src 0 pulse(0 {vdd} 1n 200p 200p 3.8n 8n)",
        "rref ref_src ref_in 50",
        "xbuf ref_in ref_clk vdd 0 ref_buffer",
        f"vdiv div_src 0 pulse(0 {vdd} {launch:.6e} 50p 50p 3.95n 8n)",
        *divider_driver("div_src", "div"),
        "vrst rst_src 0 pwl(0 {vdd} 5.1n {vdd} 5.15n 0)",
        "rrst rst_src rst 1k",
        "xtdc ref_clk div rst code6 code5 code4 code3 code2 code1 code0 ibias_int ibias_dac vdd 0 tdc",
        "* logic and route loads",
        cap("cref_clk", "ref_clk", "0", 60e-15),
        cap("cdiv", "div", "0", 40e-15),
    ]
    lines += [cap(f"ccode{k}", f"code{k}", "0", 15e-15) for k in range(7)]
    lines += [
        ".option method=trap noinit",
        ".control",
        f"tran 2p {TDC_STOP:.4e} 0 20p",
        f"wrdata {prefix}.txt v(ref_clk) v(xtdc.out_p)-v(xtdc.out_n) " + " ".join(f"v(code{k})" for k in range(7)) + " v(div)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tdc_mean_units(table, vdd):
    """Mean divider offset at the PFD's pins and mean signed code, over whole cycles of the window.

    A first-order modulator's outputs sum to the input less the change of its state, so the
    integrator at the first and last strobe removes most of the window's quantisation error.
    """
    time = table[:, 0]
    strobes = crossings(time, table[:, 1], vdd / 2, -1)
    strobes = strobes[strobes > TDC_WINDOW_START]
    if strobes.size < 6:
        raise BenchError("the TDC run gave too few strobes")
    before = np.interp(strobes - 20e-12, time, table[:, 3])
    after = [np.searchsorted(time, edge + 2e-9) for edge in strobes[:-1]]
    count = sum((table[after, 5 + 2 * k] > vdd / 2).astype(int) for k in range(7))
    signed = 2 * count - 7
    change = (before[-1] - before[0]) / TDC_UNIT_VOLTS
    reference = crossings(time, table[:, 1], vdd / 2, +1)
    divider = crossings(time, table[:, 19], vdd / 2, +1)
    reference = reference[(reference > strobes[0] - T_REF) & (reference < strobes[-1])]
    offsets = [divider[np.argmin(np.abs(divider - edge))] - edge for edge in reference]
    return float(np.mean(offsets)), (signed.sum() + change) / signed.size


def buffer_delay(env, folder):
    """Delay of the reference buffer less that of the divider's output stage, each from its own source."""
    lines = deck_head(env, "* reference buffer and divider output stage delays") + [
        "vdd vdd 0 {vdd}",
        "vref ref_src 0 pulse(0 {vdd} 1n 200p 200p 3.8n 8n)",
        "rref ref_src ref_in 50",
        "xbuf ref_in ref_clk vdd 0 ref_buffer",
        cap("cref_clk", "ref_clk", "0", 60e-15),
        "vdiv div_src 0 pulse(0 {vdd} 1.075n 50p 50p 3.95n 8n)",
        *divider_driver("div_src", "div"),
        cap("cdiv", "div", "0", 40e-15),
        ".control",
        "tran 2p 20n 0 20p",
        "meas tran edge when v(ref_clk)={vdd/2} rise=2",
        "meas tran div_edge when v(div)={vdd/2} rise=2",
        "* both sources cross half way at 9.1 ns",
        "let delay = edge - div_edge",
        "echo \"BUFFER $&delay\"",
        ".endc",
        ".end",
    ]
    log = run(folder, "buffer", "\n".join(lines) + "\n")
    found = re.search(r"^BUFFER (\S+)", log, re.M)
    if found is None:
        raise BenchError("the reference buffer delay was not printed")
    return float(found.group(1))


def tdc_noise_deck(env, pulses_on):
    """Integrator and DAC with the loop opened at DC by 10 Mohm; current noise referred to one virtual ground.

    With both PFD sources on (pulses_on), each virtual ground is fed their current back, so the
    operating point stays balanced and the sources' noise is added.
    """
    vdd = env["vdd"]
    lines = deck_head(env, "* TDC integrator and DAC noise") + [
        "vdd vdd 0 {vdd}",
        "vdd_bias vdd_bias 0 {vdd}",
        "iint vdd_bias ibias_int 50u",
        "idac vdd_bias ibias_dac 50u",
        f"vup up 0 {vdd if pulses_on else 0}",
        f"vdn dn 0 {vdd if pulses_on else 0}",
        "vrst rst 0 0",
        "xint up dn rst vg_p vg_n out_p out_n ibias_int vdd 0 tdc_integrator",
        "xdac q6 q5 q4 q3 q2 q1 q0 vg_p vg_n ibias_dac vdd 0 tdc_dac",
    ]
    for k in range(7):
        lines.append(f"vq{k} q{k} 0 {vdd if k % 2 else 0}")
    lines += [
        "rfeed_p out_p vg_p 10meg",
        "rfeed_n out_n vg_n 10meg",
        "itest 0 vg_p dc 0 ac 1",
    ]
    if pulses_on:
        lines += ["icomp_p vdd vg_p 320u", "icomp_n vdd vg_n 320u"]
    lines += [".control", "noise v(out_p, out_n) itest dec 10 1e3 1e8", "setplot noise1",
              f"wrdata tdc_noise_{int(pulses_on)}.txt inoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# divider

def divider_deck(env):
    vdd = env["vdd"]
    stop = 3e-9 + 4.3 * 29 / DIVIDER_HZ
    lines = deck_head(env, "* divider latency at N = 29") + [
        *level(env, "divider"),
        "vreg vreg_source 0 1.5",
        "rreg vreg_source vreg 1",
        "vdd vdd_source 0 {vdd}",
        "rdd vdd_source vdd 1",
        "vbias bias_supply 0 {vdd}",
        "ib1 bias_supply ibias1 50u",
        "ib2 bias_supply ibias2 50u",
        "vload load_supply 0 {vdd}",
        f"bosc_p osc_p 0 v=0.6 + 0.3*sin(2*pi*{DIVIDER_HZ:.6g}*time)",
        f"bosc_n osc_n 0 v=0.6 - 0.3*sin(2*pi*{DIVIDER_HZ:.6g}*time)",
        "rosc_p osc_p clk_p 100",
        "rosc_n osc_n clk_n 100",
    ]
    for name, high in zip(("p3", "p2", "p1", "p0"), bits(DIVIDER_PROGRAM, 4)[::-1]):
        lines += [f"v{name} {name}_source 0 {vdd * high}", f"r{name} {name}_source {name} 1k"]
    lines += [
        "vhold hold_source 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)",
        "rhold hold_source hold 1k",
        "xdivider clk_p clk_n p3 p2 p1 p0 hold div_clk ibias1 ibias2 vreg vdd 0 divider",
        cap("cdiv_clk", "div_clk", "0", 40e-15),
        ".option method=trap",
        ".control",
        f"tran 5p {stop:.4e} 0 5p",
        "wrdata divider.txt v(clk_p)-v(clk_n) v(hold) v(div_clk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def divider_latency(table, vdd, modulus=16 + DIVIDER_PROGRAM):
    """div_clk edge less the oscillator edge that ends its count, and how many cycles early the count ends.

    The model ends the first count at the modulus-th oscillator rising edge after the hold's release
    and every later one a modulus further on. Where the chain's edges come before that edge, its
    counts end that many whole cycles earlier, and the latency is taken from there.
    """
    time = table[:, 0]
    oscillator = crossings(time, table[:, 1], 0.0, +1)
    release = crossings(time, table[:, 3], vdd / 2, -1)
    outputs = crossings(time, table[:, 5], vdd / 2, +1)
    if release.size != 1:
        raise BenchError(f"the divider run shows {release.size} hold releases")
    oscillator = oscillator[oscillator > release[0]]
    outputs = outputs[outputs > release[0]]
    latencies = np.array([edge - oscillator[n * modulus - 1] for n, edge in enumerate(outputs, start=1)
                          if n * modulus <= oscillator.size])
    if latencies.size < 3:
        raise BenchError("the divider run gave too few output edges")
    period = float(np.median(np.diff(oscillator)))
    if np.ptp(latencies) > period / 4:
        raise BenchError("the divider's output edges do not follow the programmed modulus: latencies "
                         + ", ".join(f"{value * 1e12:.0f}" for value in latencies) + " ps")
    # the first edge after the release still carries the chain's settling, so the later ones set the latency
    steady = float(latencies[1:].mean())
    early = int(np.ceil(-steady / period)) if steady <= 0 else 0
    latency = steady + early * period
    if not 0 < latency < 2e-9:
        raise BenchError(f"the divider's latency came out at {latency * 1e12:.0f} ps")
    return latency, early


# MASH sequences from the RTL

MASH_BENCH = """`timescale 1ps / 1ps
module mash_sequence;
  logic div_clk = 1'b0, rst_n = 1'b0, apply_toggle = 1'b0;
  logic [28:0] word_hold;
  logic [3:0] p;
  integer cycles, word, start_word, start_int, n_int, out, k;
  scarlo_mash mash (.div_clk(div_clk), .rst_n(rst_n), .hold(1'b0), .word_hold(word_hold),
                    .apply_toggle(apply_toggle), .offset(32'sd0), .reload(), .p(p));
  always #3600 div_clk = !div_clk;
  initial begin
    if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("n_int=%d", n_int) ||
        !$value$plusargs("word=%d", word) || !$value$plusargs("start_int=%d", start_int) ||
        !$value$plusargs("start_word=%d", start_word))
      $fatal(1, "missing plusarg");
    out = $fopen("mash_moduli.txt", "w");
    word_hold = {5'(start_int), 24'(start_word)};
    repeat (3) @(negedge div_clk);
    rst_n = 1'b1;
    repeat (64) @(negedge div_clk);
    word_hold = {5'(n_int), 24'(word)};
    apply_toggle = 1'b1;
    repeat (16) @(negedge div_clk);
    for (k = 0; k < cycles; k++) begin
      @(posedge div_clk);
      #100;
      $fdisplay(out, "%0d", p + 16);
    end
    $fclose(out);
    $finish;
  end
endmodule
"""


def mash_sequences(folder, channels, cycles):
    """Modulus sequence of the RTL MASH at each channel, from Icarus; (N, start N) pairs."""
    source = folder / "mash_sequence.sv"
    source.write_text(MASH_BENCH)
    binary = folder / "mash_sequence.vvp"
    sources = [str(ROOT / "rtl" / "scarlo_mash.sv"), str(ROOT / "rtl" / "scarlo_sync.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "mash_sequence", *sources, str(source)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on the MASH sequence bench: {built.stderr.strip()}")
    sequences = {}
    for channel, start in channels:
        whole, word = noise_budget.mash_word(channel)
        start_whole, start_word = noise_budget.mash_word(start)
        result = subprocess.run(["vvp", "-n", str(binary), f"+cycles={cycles}", f"+n_int={whole}", f"+word={word}",
                                 f"+start_int={start_whole}", f"+start_word={start_word}"],
                                cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or re.search(r"error|fatal", result.stdout + result.stderr, re.I):
            raise BenchError(f"the MASH sequence run at N = {channel} failed: {(result.stdout + result.stderr).strip()}")
        moduli = np.loadtxt(folder / "mash_moduli.txt", dtype=int)
        if moduli.size != cycles or moduli.min() < 27 or moduli.max() > 31:
            raise BenchError(f"the MASH sequence at N = {channel} has {moduli.size} moduli from {moduli.min()} to {moduli.max()}")
        sequences[channel, start] = moduli
    return sequences


# parameter file and runner

def parameter_text(corner, table, dac_pole, carry, latency, tdc_gain, tdc_offset, notes):
    lines = [f"# Fitted at the {corner} corner by the model bench from its own transistor runs (schematic).", ""]
    lines += notes
    lines += ["", f"ref_hz {F_REF:.6g}", "", "# band B: frequency at tuning codes " + ", ".join(map(str, TABLE_CODES))]
    for band in range(BANDS):
        lines.append(f"osc_band_hz {band:2d} " + " ".join(f"{hertz:.6e}" for hertz in table[band]))
    lines += ["", f"dac_pole_hz {dac_pole:.4g}",
              "# the worst of 30 mismatch samples at tt (make tune_dac_mismatch, sample 21), typed in, plus this",
              "# corner's own transfer error at the major carry"]
    worst = dict(WORST_DAC_CURVE)
    for code in CARRY_CODES:
        worst[code] = float(np.interp(code, *zip(*WORST_DAC_CURVE))) + carry[code]
    lines += [f"dac_error_lsb {code} {error:.4f}" for code, error in sorted(worst.items())]
    lines += ["", f"divider_latency_s {latency:.4e}", "", "tdc_unit_ps 50", f"tdc_gain {tdc_gain:.4f}",
              f"tdc_offset_ps {tdc_offset:.2f}", "tdc_full_scale_ps 350", "tdc_overload_recovery_cycles 1", "",
              "# not simulated by this bench: vreg_start_s from the start-up bench at tt, osc_start_s from the plan",
              "vreg_start_s 1.30e-6", "osc_start_s 0.3e-6"]
    return "\n".join(lines) + "\n"


def runner(folder, params, case, extra, name):
    command = [sys.executable, str(ROOT / "model" / "run_model.py"), "--params", str(params), "--case", case,
               "--out", str(folder / name), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, values


def model_cases(folder, params):
    """Lock over the grid and seeds, spur runs, chirp and the failed search, through the runner.

    Returns failures, figures, the runs that never locked, each lock run's figures and each spur run's
    line; failures are listed, not hidden.
    """
    results = {"failures": [], "figures": {}, "unlocked": [], "locks": [], "spurs": []}
    if not (ROOT / "model" / "run_model.py").is_file():
        results["failures"].append("model/run_model.py is missing, so lock, spur, chirp and failed_search are not run")
        return results
    jobs = [("lock", ["--seed", str(seed), "--n", f"{channel}", "--count-phase", f"{COUNT_PHASES[seed]:.6f}"],
             f"lock_{seed}_{channel}") for channel in GRID for seed in LOCK_SEEDS]
    jobs += [("spur", ["--seed", "1", "--n", f"{channel:.9f}", "--run-us", "400"], f"spur_{channel:.6f}")
             for channel in SPUR_CHANNELS]
    jobs += [("chirp", ["--seed", "1"], "chirp"), ("failed_search", ["--seed", "1"], "failed_search")]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(lambda job: runner(folder, params, *job), jobs))

    failures = results["failures"]
    for (case, extra, name), (status, values) in zip(jobs, outcomes):
        wanted = {"lock": "lock_us", "spur": "spur_dbc", "chirp": "chirp_khz",
                  "failed_search": "search_failure_flagged"}[case]
        path = folder / f"{name}.log"
        log = path.read_text() if path.is_file() else ""
        never = re.search(r"^(lock|chirp): no lock (?:in tracking )?within (\S+) us", log, re.M)
        if case == "lock":
            lock_run = {"name": name, "channel": float(extra[3]), "seed": int(extra[1]), "locked": status == 0}
            if status != 0 and never:
                # a whole run that never locked: the design failed, the simulation did not
                lock_run["lock_us"] = float(never.group(2))
                results["unlocked"].append(name)
            elif status != 0 or wanted not in values:
                failures.append(f"{name}: the runner exited {status} without {wanted} ({name}.log)")
                continue
            else:
                lock_run["lock_us"] = float(values["lock_us"])
                held = values.get("lock_held")
                if held != "1":
                    reason = "it lost lock again" if held == "0" else "its runner did not report that lock held"
                    lock_run["withheld"] = f"{reason} (lock_held = {held or 'missing'})"
            if values.get("closed_loop_gain", "-1") != "-1" and "closed_loop_band" in values:
                lock_run.update(gain_word=int(values["closed_loop_gain"]), band=int(values["closed_loop_band"]),
                                code=float(values["closed_loop_code"]))
            results["locks"].append(lock_run)
        elif case == "spur":
            if status != 0 and never:
                results["unlocked"].append(name)
            elif status != 0 or wanted not in values:
                failures.append(f"{name}: the runner exited {status} without {wanted} ({name}.log)")
            else:
                results["spurs"].append({"channel": float(extra[3]), "level_dbc": float(values["spur_dbc"]),
                                         "offset_hz": float(values["spur_khz"]) * 1e3,
                                         "detected": values.get("spur_detected") == "1"})
        elif status != 0 and never and case == "chirp":
            results["unlocked"].append(name)
        elif status != 0 or wanted not in values:
            failures.append(f"{name}: the runner exited {status} without {wanted} ({name}.log)")
        else:
            results["figures"][wanted] = float(values[wanted])
    return results


def slowest_lock(locks):
    """The run with the longest lock time; None unless every grid channel has all its seeds and none is withheld."""
    if len(locks) != len(GRID) * len(LOCK_SEEDS) or any("withheld" in lock_run for lock_run in locks):
        return None
    return max(locks, key=lambda lock_run: lock_run["lock_us"])


def local_slopes(env, folder, places):
    """Measured oscillator slope (Hz per LSB) about each (band, code), from runs SLOPE_HALF_CODES either side."""
    codes = {band: sorted({min(max(round(code) + side * SLOPE_HALF_CODES, 0), 1023) for side in (-1, 1)
                           for place_band, code in places if place_band == band})
             for band in {band for band, _ in places}}
    wanted = sorted({code for values in codes.values() for code in values})
    settled, _ = vco.settled_voltages(env, folder, wanted)
    volts = dict(settled)

    def one(band):
        prefix = f"slope{band:02d}"
        text = vco.band_deck(env, band, [(code, volts[code]) for code in codes[band]], 3.40e9 + 17.5e6 * band, prefix)
        sized = f"let step = 1/({vco.STEPS_PER_CYCLE}*fast)"
        if sized not in text:
            raise BenchError("the oscillator deck's time step line was not found")
        run(folder, prefix, text.replace(sized, f"let step = {OSCILLATOR_STEP:.4e}"))
        found = {}
        for code in codes[band]:
            table = read_table(folder / f"{prefix}_{code:04d}.txt")
            found[code] = frequency(table[:, 0], table[:, 1], vco.CYCLES)
        return band, found

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        measured = dict(pool.map(one, sorted(codes)))
    slopes = {}
    for band, code in places:
        low = min(max(round(code) - SLOPE_HALF_CODES, 0), 1023)
        high = min(max(round(code) + SLOPE_HALF_CODES, 0), 1023)
        slopes[band, code] = (measured[band][high] - measured[band][low]) / (high - low)
    return slopes


def table_slope(table, band, code, half=SLOPE_HALF_CODES):
    """Slope of a band of the fitted table about code (Hz per LSB), over the same codes as the runs."""
    low, high = max(round(code) - half, 0), min(round(code) + half, 1023)
    knots = np.array(TABLE_CODES, float)
    return float((np.interp(high, knots, table[band]) - np.interp(low, knots, table[band])) / (high - low))


def loop_gain_factor(gain_word, slope_hz_lsb, channel, tdc_gain):
    """Loop-gain factor of a filter gain word (1.0 = 1024) against the design's 100 kHz/LSB at N = 29.4 and
    unit TDC gain."""
    if slope_hz_lsb <= 0 or gain_word <= 0 or tdc_gain <= 0:
        raise BenchError(f"no loop gain at N = {channel}: filter gain {gain_word}, slope {slope_hz_lsb:.4g} Hz/LSB, "
                         f"TDC gain {tdc_gain:.4g}")
    return loop_response.settled_loop_gain(gain_word, slope_hz_lsb, channel, tdc_gain)


def loop_rows(runs, dac_pole_hz):
    """Bandwidth and peaking of each run's loop gain, and the run that sets each row."""
    if not runs:
        raise BenchError("no lock run closed its loop, so the loop has no bandwidth")
    for lock_run in runs:
        lock_run["bandwidth_hz"], lock_run["peaking_db"] = loop_response.bandwidth_and_peaking(
            gain=lock_run["loop_gain"], dac_pole_hz=dac_pole_hz)
    return {"bandwidth_min": min(runs, key=lambda lock_run: lock_run["bandwidth_hz"]),
            "bandwidth_max": max(runs, key=lambda lock_run: lock_run["bandwidth_hz"]),
            "peaking": max(runs, key=lambda lock_run: lock_run["peaking_db"])}


def worst_spur(spurs):
    """The highest line over the spur runs; None unless every spur channel gave one."""
    if len(spurs) != len(SPUR_CHANNELS):
        return None
    return max(spurs, key=lambda spur: spur["level_dbc"])


# the bench

def environment():
    try:
        env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    env["vdd"] = float(env["vdd"])
    env["vdd18"] = float(os.environ.get("SIGNOFF_VDD18", "1.8"))
    return env


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def timed(spent, label, function, *arguments):
    before = cpu_seconds()
    result = function(*arguments)
    spent[label] = spent.get(label, 0.0) + cpu_seconds() - before
    return result


def measure_corner(env, folder, spent, noise=True):
    """Block runs at the corner and the parameter file fitted from them; CPU seconds go into spent.

    With noise off, the runs that only the noise budget reads (kicks, tank, supplies and TDC noise) are
    left out, and so are their keys in the result.
    """
    vdd = env["vdd"]
    found = {}

    # oscillator
    voltages, _ = timed(spent, "oscillator", vco.settled_voltages, env, folder, list(TABLE_CODES))
    measured, pushing = timed(spent, "oscillator", oscillator_runs, env, folder, voltages)
    fit, worst = fit_tank(measured)
    table = band_table(fit)
    span = voltages[-1][1] - voltages[0][1]
    curve = [tank_frequency(fit, MID_BAND, code) for code in TABLE_CODES]
    kvco_lsb = (curve[5] - curve[3]) / 256
    kvco_volt = kvco_lsb * 1023 / span
    say("osc_band0_low_ghz", table[0][0] / 1e9, 5)
    say("osc_band31_high_ghz", table[31][-1] / 1e9, 5)
    say("osc_band_step_mhz", (tank_frequency(fit, 17, 512) - tank_frequency(fit, 16, 512)) / 1e6)
    say("osc_fit_error_mhz", worst / 1e6)
    say("kvco_khz_lsb", kvco_lsb / 1e3)
    say("pushing_mhz_v", pushing / 1e6)
    if noise:
        found["oscillator"] = oscillator_noise(env, folder, spent, dict(voltages)[512], measured[MID_BAND, 512])

    # tuning DAC
    timed(spent, "tune_dac", run, folder, "dac", dac_decks(env, 512))
    dac_pole = pole_frequency(read_table(folder / "dac_ac.txt"))
    dac_noise = read_table(folder / "dac_noise.txt")
    carry, lsb = timed(spent, "tune_dac", carry_errors, env, folder, voltages)
    say("dac_pole_mhz", dac_pole / 1e6)
    say("dac_lsb_mv", lsb * 1e3)
    say("dac_mid_step_lsb", 1 + carry[512] - carry[511])

    # bias and regulator
    if noise:
        timed(spent, "supplies", run, folder, "supplies", supply_noise_deck(env, env["vdd18"]))
        found["vbias_noise"] = [read_table(folder / f"noise_vbias{k}.txt") for k in range(4)]
        found["vreg_noise"] = read_table(folder / "noise_vreg.txt")

    # TDC
    delay = timed(spent, "tdc", buffer_delay, env, folder)
    decks = [(offset, tdc_deck(env, offset, delay, f"tdc_{k}")) for k, offset in enumerate(TDC_OFFSETS_PS)]
    if noise:
        decks.append(("noise0", tdc_noise_deck(env, False)))
        decks.append(("noise1", tdc_noise_deck(env, True)))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run, folder, f"tdc_{k}", text) for k, (_, text) in enumerate(decks)]
        before = cpu_seconds()
        for job in jobs:
            job.result()
        spent["tdc"] = spent.get("tdc", 0.0) + cpu_seconds() - before
    points = [tdc_mean_units(read_table(folder / f"tdc_{k}.txt"), vdd) for k in range(len(TDC_OFFSETS_PS))]
    tdc_gain, tdc_offset = np.polyfit([offset * 1e12 for offset, _ in points], [units * 50.0 for _, units in points], 1)
    say("tdc_gain", tdc_gain)
    say("tdc_offset_ps", tdc_offset)
    if noise:
        found["tdc_static"] = read_table(folder / "tdc_noise_0.txt")
        found["tdc_pulsed"] = read_table(folder / "tdc_noise_1.txt")

    # divider
    timed(spent, "divider", run, folder, "divider", divider_deck(env))
    latency, early = divider_latency(read_table(folder / "divider.txt"), vdd)
    say("divider_latency_ps", latency * 1e12)
    say("divider_first_count_early_cycles", early)

    # parameter file
    notes = [f"# tank fit through {len(measured)} oscillator runs, worst error {worst / 1e6:.2f} MHz",
             f"# TDC: three runs at {', '.join(f'{value:g}' for value in TDC_OFFSETS_PS)} ps of divider offset",
             f"# divider: chain driven at {DIVIDER_HZ / 1e9:.2f} GHz, N = 29"]
    print("skipped: the start-up chain is not simulated here; the parameter file takes vreg_start_s 1.30e-6 from the "
          "start-up bench at tt and osc_start_s 0.3e-6 from the plan, at every corner")
    params = folder / "model.params"
    params.write_text(parameter_text(env["corner"], table, dac_pole, carry, latency, tdc_gain, tdc_offset, notes))

    found.update({"voltages": voltages, "measured": measured, "fit": fit, "worst": worst, "table": table,
                  "kvco_lsb": kvco_lsb, "kvco_volt": kvco_volt, "pushing": pushing, "dac_pole": dac_pole,
                  "dac_noise": dac_noise, "carry": carry, "lsb": lsb, "tdc_gain": tdc_gain,
                  "tdc_offset": tdc_offset, "tdc_delay": delay, "latency": latency, "early": early,
                  "params": params})
    return found


def oscillator_noise(env, folder, spent, volts, hertz):
    """Phase noise of band 16 at mid code from the kicks' impulse sensitivity and the tank's device noise."""
    kicked, times, period = kick_deck(env, volts, hertz, "kicks")
    clean, _, _ = kick_deck(env, volts, hertz, "clean", kicked=False)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        before = cpu_seconds()
        list(pool.map(lambda job: run(folder, *job), [("kicks", kicked), ("clean", clean)]))
        spent["oscillator"] = spent.get("oscillator", 0.0) + cpu_seconds() - before
    phases, sensitivity, cycle = impulse_sensitivity(read_table(folder / "kicks.txt"), read_table(folder / "clean.txt"),
                                                     times, period)
    timed(spent, "oscillator", run, folder, "tank_noise", tank_noise_deck(env, volts, "tank_noise"))
    tank = read_table(folder / "tank_noise.txt")
    oscillator = noise_budget.oscillator_phase_noise(phases, sensitivity, tank[:, 0], tank[:, 1] ** 2, 1 / cycle)
    say("isf_rms_rad_pc", np.sqrt(np.mean(sensitivity ** 2)) * 1e-12)
    say("osc_pn_1mhz_dbc", oscillator["at_1mhz_dbc"])
    print(f"oscillator noise: impulse sensitivity from {KICKS} kicks against a run without them, device noise "
          "from .noise at the operating point, taken as stationary over the cycle")
    return oscillator


def main():
    began = time.monotonic()
    env = environment()
    folder = Path(env["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    spent = {}

    print("Every noise and jitter figure below is an estimate from simulated sensitivities and .noise of the "
          "schematic at this corner, not a measurement of random jitter.")
    blocks = measure_corner(env, folder, spent)
    table, dac_pole, tdc_gain, params = blocks["table"], blocks["dac_pole"], blocks["tdc_gain"], blocks["params"]

    # real-number model
    before = cpu_seconds()
    cases = model_cases(folder, params)
    spent["model"] = cpu_seconds() - before
    failures = cases["failures"]
    for name in cases["unlocked"]:
        print(f"model case {name} never locked in its run: a lock case then counts its whole run as lock_us and "
              "its loop gain is the filter's gain while the loop last ran closed, a spur case gives no line, and "
              "the chirp case gives no chirp_khz")

    # lock time
    print(f"{'lock run':<18} {'lock us':>8} {'band':>5} {'code':>8} {'filter g':>9}")
    for lock_run in cases["locks"]:
        print(f"{lock_run['name']:<18} {lock_run['lock_us']:8.2f} {lock_run.get('band', '-'):>5} "
              f"{lock_run.get('code', float('nan')):8.1f} {lock_run.get('gain_word', '-'):>9}")
    for lock_run in cases["locks"]:
        if "withheld" in lock_run:
            print(f"{lock_run['name']}: locked at {lock_run['lock_us']:.2f} us, but {lock_run['withheld']}, "
                  "so lock_us is not given")
    slowest = slowest_lock(cases["locks"])
    if slowest is not None:
        say("lock_us", slowest["lock_us"])
        print(f"  at N = {slowest['channel']:g}, seed {slowest['seed']}")

    # loop gain after trim
    looped = [lock_run for lock_run in cases["locks"] if "gain_word" in lock_run]
    for lock_run in cases["locks"]:
        if lock_run not in looped:
            print(f"{lock_run['name']}: the loop never closed, so this run gives no loop gain")
    places = sorted({(lock_run["band"], lock_run["code"]) for lock_run in looped})
    slopes = timed(spent, "slopes", local_slopes, env, folder, places) if places else {}
    print(f"{'lock run':<18} {'band':>5} {'code':>7} {'slope kHz':>10} {'table':>7} {'loop gain':>10}")
    table_ok = True
    for lock_run in looped:
        slope = slopes[lock_run["band"], lock_run["code"]]
        ratio = table_slope(table, lock_run["band"], lock_run["code"]) / slope
        table_ok = table_ok and abs(ratio - 1) <= TABLE_SLOPE_TOLERANCE
        lock_run["loop_gain"] = loop_gain_factor(lock_run["gain_word"], slope, lock_run["channel"], tdc_gain)
        print(f"{lock_run['name']:<18} {lock_run['band']:5d} {lock_run['code']:7.1f} {slope / 1e3:10.2f} x{ratio:6.3f} "
              f"x{lock_run['loop_gain']:9.3f}" + ("" if lock_run["locked"] else "  (never locked)"))
    print(f"loop gain = filter g / 1024 x measured slope about the operating code / 100 kHz x 29.4 / N x TDC gain "
          f"{tdc_gain:.4f}; slopes from oscillator runs {SLOPE_HALF_CODES} codes either side. The fitted table's "
          f"slope is {'within' if table_ok else 'not within'} {TABLE_SLOPE_TOLERANCE:.0%} of every measured one "
          "(column table), and the measured slopes are used.")
    if looped:
        rows = loop_rows(looped, dac_pole)
        for row, key, scale, digits in (("bandwidth_min_mhz", "bandwidth_min", 1e-6, 4),
                                        ("bandwidth_max_mhz", "bandwidth_max", 1e-6, 4), ("peaking_db", "peaking", 1, 3)):
            lock_run = rows[key]
            value = lock_run["peaking_db"] if key == "peaking" else lock_run["bandwidth_hz"] * scale
            say(row, value, digits)
            print(f"  at N = {lock_run['channel']:g}, seed {lock_run['seed']}, loop gain x{lock_run['loop_gain']:.3f}")
        gains = [lock_run["loop_gain"] for lock_run in looped]
        window = [loop_response.bandwidth_and_peaking(gain=factor, dac_pole_hz=dac_pole) for factor in DESIGN_WINDOW]
        outside = [lock_run["name"] for lock_run in looped
                   if not DESIGN_WINDOW[0] <= lock_run["loop_gain"] <= DESIGN_WINDOW[1]]
        print(f"check only: loop gains x{min(gains):.3f} to x{max(gains):.3f} against the design window "
              f"x{DESIGN_WINDOW[0]} to x{DESIGN_WINDOW[1]} ({'all inside' if not outside else 'outside: ' + ', '.join(outside)}); "
              f"the window's ends give {window[0][0] / 1e6:.3f} and {window[1][0] / 1e6:.3f} MHz, "
              f"{max(window[0][1], window[1][1]):.2f} dB at most")
    else:
        print("no lock run closed its loop, so bandwidth_min_mhz, bandwidth_max_mhz and peaking_db are not given")

    # noise budget
    unit_ps = 50.0 / tdc_gain
    channel_gains = {channel: [lock_run["loop_gain"] for lock_run in looped if lock_run["channel"] == channel]
                     for channel in GRID}
    missing = [channel for channel, gains in channel_gains.items() if not gains]
    if missing:
        print("no loop gain at N = " + ", ".join(f"{channel:g}" for channel in missing) +
              ", so jitter_ps and tdc_noise_ps are not given")
    else:
        before = cpu_seconds()
        sequences = mash_sequences(folder, [(channel, channel) for channel in GRID], noise_budget.MASH_CYCLES)
        spent["mash"] = cpu_seconds() - before
        sources = noise_budget.Sources(
            oscillator=blocks["oscillator"], kvco_hz_v=blocks["kvco_volt"], kvco_hz_lsb=blocks["kvco_lsb"],
            pushing_hz_v=blocks["pushing"],
            dac_noise=(blocks["dac_noise"][:, 0], blocks["dac_noise"][:, 1] ** 2),
            vbias_noise=[(part[:, 0], part[:, 1] ** 2) for part in blocks["vbias_noise"]],
            vreg_noise=(blocks["vreg_noise"][:, 0], blocks["vreg_noise"][:, 1] ** 2),
            tdc_static=(blocks["tdc_static"][:, 0], blocks["tdc_static"][:, 1] ** 2),
            tdc_pulsed=(blocks["tdc_pulsed"][:, 0], blocks["tdc_pulsed"][:, 1] ** 2),
            tdc_seconds_per_amp=T_REF * unit_ps * 1e-12 / TDC_UNIT_CHARGE, pfd_reset_s=PFD_RESET_PS * 1e-12,
            unit_ps=unit_ps, dac_pole_hz=dac_pole)
        budget = timed(spent, "budget", noise_budget.budget, sources, sequences, channel_gains)
        worst_channel, worst_gain = budget["worst"]
        record = noise_budget.MASH_RECORD_CYCLES
        print(f"MASH term of each record ({noise_budget.MASH_CYCLES // record} records of {record} cycles, counted "
              "from 16 cycles after the word is applied), at the loop gain that gives each channel its largest")
        print(f"{'N':>7} {'loop gain':>10} {'least ps':>9} {'largest ps':>11} {'record':>7}")
        for channel in GRID:
            gain = max(channel_gains[channel], key=lambda factor: budget["records"][channel, factor].max())
            by_record = budget["records"][channel, gain]
            print(f"{channel:7g} {'x' + format(gain, '.3f'):>10} {by_record.min():9.3f} {by_record.max():11.3f} "
                  f"{int(by_record.argmax()):7d}")
        say("jitter_ps", budget["jitter_ps"])
        print(f"  at N = {worst_channel:g} ({worst_channel * F_REF / 1e9:.4f} GHz), loop gain x{worst_gain:.3f}, "
              "each channel at its own lock runs' loop gains")
        print(f"  worst MASH record {budget['worst_record']} at N = {worst_channel:g} (cycles "
              f"{budget['worst_record'] * record} to {(budget['worst_record'] + 1) * record - 1}), "
              f"MASH term {budget['mash_ps']:.3f} ps; the other terms are taken over the whole run")
        say("tdc_noise_ps", budget["tdc_noise_ps"])
        print(f"  at N = {budget['tdc_worst']:g}, integrated from 10 kHz to 1 MHz")
        print("not in the budget: jitter of the divider chain and the reference buffer (no device-noise run of them "
              "here), and the bias cell's noise on the TDC's currents (its benches use ideal 50 uA bias)")
        print(f"{'source':<28} {'ps rms':>8}")
        for name, value in budget["by_source"].items():
            print(f"{name:<28} {value:8.3f}")
        title = (f"{env['corner']} corner, N = {worst_channel:g}, loop gain x{worst_gain:.2f}, MASH record "
                 f"{budget['worst_record']}; model bench estimate from schematic runs")
        noise_budget.write_curves(folder / "phase_noise_by_source.csv", budget["curves"], title)
        noise_budget.plot(folder / "phase_noise_by_source.csv", folder / "phase_noise_by_source.png")

    # fractional spur
    for spur in cases["spurs"]:
        print(f"spur run at N = {spur['channel']:.6f}: {spur['level_dbc']:.1f} dBc at {spur['offset_hz'] / 1e3:.1f} kHz"
              + ("" if spur["detected"] else " (no line above the floor; the figure is the level a line could hide at)"))
    spur = worst_spur(cases["spurs"])
    if spur is not None:
        say("frac_spur_dbc", spur["level_dbc"])
        print(f"  at N = {spur['channel']:.6f}, {spur['offset_hz'] / 1e3:.1f} kHz offset, from the real-number "
              "model's output phase at the reference edges after lock")
    else:
        print(f"{len(cases['spurs'])} of {len(SPUR_CHANNELS)} spur runs gave a line, so frac_spur_dbc is not given")

    for name, value in cases["figures"].items():
        say(name, value)
    for failure in failures:
        print(f"model case failed: {failure}")

    print(f"{'part':<12} {'cpu minutes':>12}")
    for label, seconds in spent.items():
        print(f"{label:<12} {seconds / 60:12.2f}")
    say("wall_minutes", (time.monotonic() - began) / 60)
    say("cpu_minutes", cpu_seconds() / 60)
    if failures:
        raise BenchError(f"{len(failures)} model check(s) failed")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)
