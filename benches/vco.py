"""Oscillator bench: tuning curves of every band on transistors, at the corner signoff gives."""

import csv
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

from benches.tuning import (band_overlap, central, code_grid, frequency, gain_at, local_slopes,  # noqa: E402
                            slope_ratio)
from benches.waves import read_table  # noqa: E402
from benches import stress  # noqa: E402

BANDS = 32
MID_BAND = 16
MID_CODE = 512
CODE_POINTS = 33
CYCLES = 20
START_CYCLES = 3
STEPS_PER_CYCLE = 50
WORKERS = 2
VREG = 1.5
KICK_CHARGE = 0.8e-12

# vbias0 to vbias3 as fractions of vdd, made by an rppd ladder
VBIAS_FRACTIONS = (0.325, 0.445, 0.685, 0.845)
LADDER_KOHM = 60.0

# The full 33-code grid runs on these bands, and the others run at their end codes and mid code.
# Each band's curve is monotonic, so its ends fix the range and the overlap exactly; the whole grid on
# every band would take about 30 minutes a corner, because every rfmode MOS carries its NQS model.
FULL_BANDS = (0, 8, 12, 16, 20, 24, 31)
SHORT_CODES = (0, 512, 1023)
OUTPUT_RANGE_GHZ = (3.60, 3.74)

# Stress runs start from the operating point, so the start-up's first swings count too. The top band
# has the largest swing and every bank switch open, the bottom band every switch closed, and code 0
# puts vtune lowest under the varactor gates. The last run repeats the top band on vreg at 1.70 V,
# above the 1.66 V that vreg reaches during a fast-corner supply ramp, and is printed on its own.
STRESS_RUNS = ((31, 0, VREG), (31, 1023, VREG), (16, 0, VREG), (16, 1023, VREG), (0, 0, VREG), (0, 1023, VREG),
               (31, 1023, 1.70))
STRESS_CYCLES = 30
CORE_HBTS = ("xcore.xq_p", "xcore.xq_n")


class BenchError(RuntimeError):
    pass


def environment():
    try:
        env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    env["vdd"] = float(env["vdd"])
    return env


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def rppd(name, a, b, kohm, width=1.0):
    # about 260 ohm/sq, heads ignored
    return f"x{name} {a} {b} 0 rppd w={width}u l={kohm * 1000 / 260 * width:.2f}u"


def surroundings(env):
    """Supplies, bias, band inputs and output loads shared by both decks."""
    lines = [
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        "* supplies",
        "vdd_src vdd 0 {vdd}",
        f"vreg_src vreg_in 0 {VREG}",
        "rreg vreg_in vreg 0.2",
        "",
        "* bias current, mirror output resistance and pin capacitance",
        "ibias_src vdd ibias 50u",
        "rbias_out vdd ibias 500k",
        "cbias_pin ibias 0 20f",
        "",
        "* varactor biases from an rppd ladder",
    ]
    taps = ["0", "vbias0", "vbias1", "vbias2", "vbias3", "vdd"]
    shares = np.diff([0.0, *VBIAS_FRACTIONS, 1.0])
    for k, share in enumerate(shares):
        lines.append(rppd(f"rladder{k}", taps[k], taps[k + 1], share * LADDER_KOHM))
    for k in range(4):
        lines.append(f"xcladder{k} vbias{k} 0 cap_cmim w=25u l=25u")
    lines += ["", "* band bits through the logic's source resistance"]
    for k in range(5):
        lines += [f"vband{k} band{k}_src 0 0", f"rband{k} band{k}_src band{k} 1k"]
    lines += [
        "",
        "* loads: wiring, the first CML clock pair and the output buffer input, on their own supply",
        "xcwire_p out_p 0 cap_cmim w=5.2u l=5.2u",
        "xcwire_n out_n 0 cap_cmim w=5.2u l=5.2u",
        "xclock_p clock_dp out_p clock_tail 0 sg13_lv_nmos w=8u l=0.13u ng=4",
        "xclock_n clock_dn out_n clock_tail 0 sg13_lv_nmos w=8u l=0.13u ng=4",
        rppd("rclock_tail", "clock_tail", "0", 0.15, width=2.0),
        f"vload_src vload 0 {VREG}",
        rppd("rclock_p", "vload", "clock_dp", 0.3, width=2.0),
        rppd("rclock_n", "vload", "clock_dn", 0.3, width=2.0),
        "xcbuffer_p out_p 0 cap_cmim w=4.5u l=4.5u",
        "xcbuffer_n out_n 0 cap_cmim w=4.5u l=4.5u",
    ]
    return lines


def bit(value, k):
    return (value >> k) & 1


def voltage_deck(env, codes):
    """The whole vco level at its operating point for each code: the settled tuning voltage."""
    lines = ["* vco level at the operating point, one op per tuning code"]
    lines += surroundings(env)
    lines += [f".include {ROOT / 'circuits' / 'vco.spice'}", "", "* tuning code through the logic's source resistance"]
    for k in range(10):
        lines += [f"vtune{k} tune{k}_src 0 0", f"rtune{k} tune{k}_src tune{k} 1k"]
    ports = " ".join(f"tune{k}" for k in range(9, -1, -1))
    lines += [
        "",
        f"xvco {ports} band4 band3 band2 band1 band0 vbias3 vbias2 vbias1 vbias0 out_p out_n vtune ibias vreg vdd 0 vco",
        "",
        ".control",
    ]
    for code in codes:
        lines += [f"alter vtune{k} dc = {env['vdd'] * bit(code, k)}" for k in range(10)]
        lines += ["op", f"echo \"VTUNE {code} $&v(vtune)\""]
    lines += ["op", "echo \"VBIAS $&v(vbias0) $&v(vbias1) $&v(vbias2) $&v(vbias3)\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def band_deck(env, band, voltages, guess_hz, prefix):
    """One band, one transient per code from its operating point; the DAC is held at its settled voltage.

    A sizing run of the first code, stepped at 50 a cycle of an upper guess and long enough for a
    lower one, gives the frequency that every later run takes its step from. Every measured run must
    have nearly the same steps a cycle, because trapezoidal integration at 50 steps a cycle pulls the
    frequency down by about 0.13% and that error moves with the step.
    """
    lines = [f"* band {band}, tuning codes from the operating point"]
    lines += surroundings(env)
    lines += [
        "",
        "* oscillator",
        "xcoil tank_p tank_n vreg 0 coil",
        "xcore tank_p tank_n out_p out_n ibias vreg 0 vco_core",
        "xbank tank_p tank_n band4 band3 band2 band1 band0 vtune vbias3 vbias2 vbias1 vbias0 vdd 0 vco_bank",
        "",
        "* tuning voltage through the DAC's output resistance and pole capacitor",
        "vdac dac_src 0 0",
        rppd("rdac", "dac_src", "vtune", 3.9),
        "xcdac vtune 0 cap_cmim w=30u l=30u",
        "",
        "* start-up kick",
        f"ikick tank_p tank_n pulse(0 {KICK_CHARGE / 50e-12:.4g} 0 5p 5p 50p 1)",
        "",
        ".option method=trap",
        ".control",
    ]
    lines += [f"alter vband{k} dc = {env['vdd'] * bit(band, k)}" for k in range(5)]
    lines += [f"let fast = {guess_hz * 1.08:.6g}", f"let slow = {guess_hz * 0.90:.6g}"]
    runs = [(None, voltages[0][1])] + list(voltages)
    for code, volts in runs:
        extra = " v(out_p)-v(out_n) v(tank_p) v(out_p) i(vreg_src)" if code == MID_CODE else ""
        cycles = CYCLES + 3 if code is not None else 13
        lines += [
            f"alter vdac dc = {volts:.9g}",
            f"let step = 1/({STEPS_PER_CYCLE}*fast)",
            f"let start = {START_CYCLES}/slow",
            f"let stop = {START_CYCLES + cycles}/slow",
            "tran $&step $&stop $&start $&step",
        ]
        if code is not None:
            lines.append(f"wrdata {prefix}_{code:04d}.txt v(tank_p)-v(tank_n){extra}")
        lines += [
            "meas tran first when v(tank_p)=v(tank_n) rise=2",
            "meas tran last when v(tank_p)=v(tank_n) rise=12",
            "let fast = 1.01*10/(last-first)",
            "let slow = 0.99*10/(last-first)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_stress(env, folder, voltages):
    """Largest voltage on any sg13_lv device and the core HBTs' peak Vce and Vcb over the stress runs."""
    _, subckts = stress.read_deck(env["netlist"])
    lines = ["* oscillator stress: thin-oxide devices and core HBTs from the operating point"]
    lines += surroundings(env)
    oscillator = [
        "xcoil tank_p tank_n vreg 0 coil",
        "xcore tank_p tank_n out_p out_n ibias vreg 0 vco_core",
        "xbank tank_p tank_n band4 band3 band2 band1 band0 vtune vbias3 vbias2 vbias1 vbias0 vdd 0 vco_bank",
        "vdac dac_src 0 0",
        rppd("rdac", "dac_src", "vtune", 3.9),
        "xcdac vtune 0 cap_cmim w=30u l=30u",
    ]
    mos, hbts = stress.flatten(stress.logical_lines("\n".join(lines[1:] + oscillator)), subckts)

    # The bench's stand-in for the first CML clock pair has its drains on a 1.5 V load, where the real
    # cell's clock switches sit on emitter nodes, so only the oscillator's own devices are judged.
    mos = [device for device in mos if device[0].split(".")[0] in ("xcoil", "xcore", "xbank")]
    if not mos or not all(any(name == hbt[0] for hbt in hbts) for name in CORE_HBTS):
        raise BenchError("the stress deck has no sg13_lv device or lacks a core HBT")
    lines += ["", "* oscillator", *oscillator, "",
              f"ikick tank_p tank_n pulse(0 {KICK_CHARGE / 50e-12:.4g} 0 5p 5p 50p 1)",
              "", ".option method=trap", ".control"]
    by_code = dict(voltages)
    for band, code, vreg in STRESS_RUNS:
        guess = 3.40e9 + 17.5e6 * band
        lines += [f"alter vband{k} dc = {env['vdd'] * bit(band, k)}" for k in range(5)]
        lines += [f"alter vreg_src dc = {vreg}", f"alter vdac dc = {by_code[code]:.9g}",
                  f"tran {1 / (STEPS_PER_CYCLE * guess * 1.15):.4g} {STRESS_CYCLES / guess:.4g}"]
        for name, drain, gate, source in mos:
            terms = [stress.difference(gate, source), stress.difference(gate, drain), stress.difference(drain, source)]
            lines += [f"let s{k} = vecmax({term})" for k, term in enumerate(terms)]
            lines.append(f"echo \"LV {band} {code} {vreg} {name} $&s0 $&s1 $&s2\"")
        for name, collector, base, emitter in hbts:
            lines += [f"let vce = vecmax({stress.voltage(collector)}-{stress.voltage(emitter)})",
                      f"let vcb = vecmax({stress.voltage(collector)}-{stress.voltage(base)})",
                      f"echo \"HBT {band} {code} {vreg} {name} $&vce $&vcb\""]
    lines += [".endc", ".end"]
    log = ngspice(folder, "stress.sp", "\n".join(lines) + "\n")
    return stress_figures(log, len(mos), len(hbts))


def stress_figures(log, mos_count, hbt_count):
    """Figures from the stress runs' log: worst sg13_lv device, core Vce and Vcb against BVCEO and BVCBO."""
    number = r"([-+\d.eE]+)"
    lv = re.findall(rf"^LV (\d+) (\d+) {number} (\S+) {number} {number} {number}$", log, re.M)
    hbt = re.findall(rf"^HBT (\d+) (\d+) {number} (\S+) {number} {number}$", log, re.M)
    if len(lv) != mos_count * len(STRESS_RUNS) or len(hbt) != hbt_count * len(STRESS_RUNS):
        raise BenchError("the stress run did not report every device in every run")
    results = {}
    device = None
    for label, at_nominal in (("", True), ("_vreg_1p7", False)):
        lv_stress = {f"{name} (band {band}, code {code}, vreg {vreg} V)": max(map(float, volts))
                     for band, code, vreg, name, *volts in lv if (float(vreg) == VREG) == at_nominal}
        core = [(float(vce), float(vcb)) for _, _, vreg, name, vce, vcb in hbt
                if name in CORE_HBTS and (float(vreg) == VREG) == at_nominal]
        name, worst = stress.worst(lv_stress)
        device = device or name
        vce = max(pair[0] for pair in core)
        vcb = max(pair[1] for pair in core)
        results[f"lv_stress_max{label}_v"] = worst
        results[f"lv_stress_margin{label}_v"] = stress.LV_LIMIT_V - worst
        results[f"core_vce_peak{label}_v"] = vce
        results[f"core_vcb_peak{label}_v"] = vcb
        results[f"bvceo_margin{label}_v"] = stress.BVCEO_MIN_V - vce
        results[f"bvceo_typical_margin{label}_v"] = stress.BVCEO_TYPICAL_V - vce
        results[f"bvcbo_margin{label}_v"] = stress.BVCBO_MIN_V - vcb
    results["bvceo_min_v"] = stress.BVCEO_MIN_V
    results["bvcbo_min_v"] = stress.BVCBO_MIN_V
    return device, results


def ngspice(folder, deck_name, text):
    """Runs a deck and returns what it printed to standard output.

    Standard error goes to its own file: ngspice's notes there were seen to land inside an echoed
    line of standard output when both shared one file, which lost a code of the tuning-voltage run.
    """
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    errors = folder / (Path(deck_name).stem + ".err")
    with open(log, "w") as out, open(errors, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=out, stderr=err)
    content = log.read_text(errors="replace")
    both = content + errors.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", both, re.M):
        raise BenchError(f"{deck_name} failed, see {log} and {errors}")
    return content


def settled_voltages(env, folder, codes):
    log = ngspice(folder, "vtune.sp", voltage_deck(env, codes))
    found = {int(code): float(volts) for code, volts in re.findall(r"^VTUNE (\d+) (\S+)", log, re.M)}
    if sorted(found) != sorted(codes):
        raise BenchError("the tuning-voltage run did not report every code")
    bias = re.search(r"^VBIAS (\S+) (\S+) (\S+) (\S+)", log, re.M)
    if bias is None:
        raise BenchError("the tuning-voltage run did not report the varactor biases")
    return [(code, found[code]) for code in codes], [float(value) for value in bias.groups()]


def measure_band(env, folder, band, voltages):
    prefix = f"band{band:02d}"
    if band not in FULL_BANDS:
        voltages = [(code, volts) for code, volts in voltages if code in SHORT_CODES]
    guess = 3.40e9 + 17.5e6 * band
    ngspice(folder, f"{prefix}.sp", band_deck(env, band, voltages, guess, prefix))
    rows = []
    for code, volts in voltages:
        path = folder / f"{prefix}_{code:04d}.txt"
        if not path.exists():
            raise BenchError(f"{path.name} was not written")
        table = read_table(path)
        freq = frequency(table[:, 0], table[:, 1], CYCLES)
        steps = 1 / (freq * np.max(np.diff(table[:, 0])))
        if not STEPS_PER_CYCLE * 0.98 < steps < STEPS_PER_CYCLE * 1.05:
            raise BenchError(f"{path.name}: {steps:.1f} time steps a cycle")
        rows.append((band, code, volts, freq))
    return rows


def operating_figures(folder):
    """Current from vreg and amplitudes at mid band, mid code."""
    table = read_table(folder / f"band{MID_BAND:02d}_{MID_CODE:04d}.txt", columns=5)
    keep = table[:, 0] >= table[-1, 0] - (table[-1, 0] - table[0, 0]) / 2
    tank, out = table[keep, 1], table[keep, 3]
    return {
        "ivreg_ma": -1e3 * float(np.mean(table[keep, 9])),
        "tank_amplitude_v": float(tank.max() - tank.min()) / 4,
        "out_amplitude_v": float(out.max() - out.min()) / 4,
        "tank_peak_v": float(table[keep, 5].max()),
        "out_low_v": float(table[keep, 7].min()),
    }


def figures(rows):
    curves = {}
    for band, code, _, freq in rows:
        curves.setdefault(band, ([], []))
        curves[band][0].append(code)
        curves[band][1].append(freq)
    if sorted(curves) != list(range(BANDS)):
        raise BenchError("a band is missing from the results")
    freqs = np.array([row[3] for row in rows])
    overlap, _ = band_overlap(curves)
    full = [band for band in FULL_BANDS if band in curves]
    gain = gain_at(*curves[MID_BAND], MID_CODE)
    slopes = {band: local_slopes(*curves[band])[0] for band in full}
    low, high = (limit * 1e9 for limit in OUTPUT_RANGE_GHZ)
    in_range = [band for band in full if max(curves[band][1]) > low and min(curves[band][1]) < high]
    results = {
        "f_low_ghz": freqs.min() / 1e9,
        "f_high_ghz": freqs.max() / 1e9,
        "overlap_mhz": overlap / 1e6,
        "gain_khz_lsb": gain / 1e3,
        "gain_max_khz_lsb": max(slopes[band].max() for band in full) / 1e3,
        "slope_ratio_400": max(slope_ratio(*curves[band], window=400) for band in full),
        "slope_ratio_800": max(slope_ratio(*central(*curves[band]), window=800) for band in full),
    }
    if in_range:
        results["gain_max_in_range_khz_lsb"] = max(slopes[band].max() for band in in_range) / 1e3
        results["slope_ratio_400_in_range"] = max(slope_ratio(*curves[band], window=400) for band in in_range)
    return results



def write_table(path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "code", "vtune_v", "frequency_ghz"])
        for band, code, volts, freq in rows:
            writer.writerow([band, code, f"{volts:.6f}", f"{freq / 1e9:.6f}"])


def read_curves(path):
    curves = {}
    with open(path) as source:
        for row in csv.DictReader(source):
            band = int(row["band"])
            curves.setdefault(band, ([], []))
            curves[band][0].append(int(row["code"]))
            curves[band][1].append(float(row["frequency_ghz"]))
    if not curves:
        raise ValueError(f"{path}: no tuning points")
    return curves


def plot_tuning(table_path, corner, out_dir=ROOT / "doc" / "plots"):
    """Tuning curves of every band from a bench's tuning.csv, as doc/plots/vco_tuning_CORNER.png."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = read_curves(table_path)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    colours = plt.cm.viridis(np.linspace(0, 1, len(curves)))
    for colour, band in zip(colours, sorted(curves)):
        axes.plot(*curves[band], color=colour, linewidth=0.9)
    axes.axhspan(3.60, 3.74, color="0.85", zorder=0)
    axes.set_xlabel("tuning code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator tuning, bands 0 to {max(curves)}, {corner} corner")
    axes.set_xlim(0, 1023)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"vco_tuning_{corner}.png"
    figure.savefig(path)
    plt.close(figure)
    return path


def main():
    began = time.monotonic()
    env = environment()
    folder = Path(env["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    codes = code_grid(CODE_POINTS)

    voltages, biases = settled_voltages(env, folder, codes)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        stress_job = pool.submit(oscillator_stress, env, folder, voltages)
        jobs = [pool.submit(measure_band, env, folder, band, voltages) for band in range(BANDS)]
        rows = [row for job in jobs for row in job.result()]
        stress_device, stress_results = stress_job.result()
    write_table(folder / "tuning.csv", rows)

    results = figures(rows)
    results.update(stress_results)
    results.update(operating_figures(folder))
    results["vtune_span_v"] = voltages[-1][1] - voltages[0][1]
    for k, volts in enumerate(biases):
        results[f"vbias{k}_v"] = volts
    results["wall_minutes"] = (time.monotonic() - began) / 60
    results["cpu_minutes"] = cpu_seconds() / 60
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"worst sg13_lv device: {stress_device}")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "plot":
        print(plot_tuning(sys.argv[2], sys.argv[3]))
        sys.exit(0)
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"vco bench: {failure}", file=sys.stderr)
        sys.exit(1)
