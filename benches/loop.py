"""Closed-loop bench: the whole IP with its logic in d_cosim, locked at N = 29.6 from its own preset."""

import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.phase import correction_sign, cycle_counts, edge_offsets, paired_offsets, phase_error  # noqa: E402
from benches.waves import crossings, read_table  # noqa: E402

N_TARGET = 29.6
F_REF = 125e6
T_REF = 1 / F_REF
K_NOMINAL = 100e3          # oscillator gain the loop gains were designed for, Hz per tuning LSB
N_NOMINAL = 29.4
STEP_PS = 200.0
SETTLE_BEFORE_STEP = 0.2e-6
SETTLE_AFTER_STEP = 4.0e-6
TRANSISTOR_CYCLES = 14
TRANSISTOR_STEP_CYCLES = 3.5
TRANSISTOR_STEP_PS = 1000.0
WHOLE_RUN_LIMIT_MINUTES = 30.0
SLICE = 50e-9
# The settling run's largest time step. d_cosim cuts the analog step and discards its queued inputs
# when an output lands more than its delay before the step's end. With a 100 ps delay the tt settling
# run lost a behavioural divider edge; with the delay at this step it lost none, so it is kept there.
SETTLING_STEP = 200e-12

# register map (doc/logic.md)
CONTROL, N_WORD, FRAC_LOW, BAND, TUNE_FORCE, PRESET, GAIN, BANDWIDTH = range(8)
LOOP_ENABLE, POLARITY, FAST_START_SKIP, APPLY = 1 << 0, 1 << 1, 1 << 3, 1 << 8


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


RUNNING = set()  # ngspice processes to stop when the bench fails
NODESETS = ".include nodeset.spice\n"
OPERATING_POINT_FAILED = "operating point could not be simulated"


def run_ngspice(folder, name, text):
    """Run one deck in folder; returns its log and the CPU seconds it took.

    The whole IP's operating point converges from the nodesets at most corners and settings, and
    from nothing at others, so a deck whose operating point fails with the nodesets is run once more
    without them. Any other failure stops the bench.
    """
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    spent = 0.0
    while True:
        deck.write_text(text)
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
            RUNNING.add(process)
            _, status, usage = os.wait4(process.pid, 0)
            RUNNING.discard(process)
        spent += usage.ru_utime + usage.ru_stime
        output = log.read_text(errors="replace")
        if OPERATING_POINT_FAILED in output and NODESETS in text:
            print(f"{name}: the operating point failed from the nodesets, so the deck runs again without them")
            log.rename(folder / f"{name}_nodesets.log")
            text = text.replace(NODESETS, "")
            continue
        break
    if os.waitstatus_to_exitcode(status) != 0 or "simulation(s) aborted" in output:
        raise BenchError(f"ngspice failed on {deck}; see {log}")
    for line in output.splitlines():
        if line.startswith("Error") or "Timestep too small" in line:
            raise BenchError(f"ngspice: {line.strip()} ({log})")
    return output, spent


def head(title, setting):
    levels = "\n".join(f'.include "{ROOT}/circuits/{level}.spice"' for level in ("vco", "divider", "tdc", "scarlo"))
    return f"""{title}
.include "{setting['header']}"
.include "{setting['netlist']}"
{levels}
.option method=trap
"""


SUPPLIES = """
* supplies through their source impedance
vsupply18 vdd18_source 0 {vdd18}
rsupply18 vdd18_source vdd18 0.5
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0
"""


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def fixed_levels(names, values):
    """CMOS levels from the logic, each through 1 kohm."""
    lines = []
    for name, level in zip(names, values):
        lines.append(f"v{name}_level {name}_drive 0 {'{vdd}' if level else 0}")
        lines.append(f"r{name}_drive {name}_drive {name} 1k")
    return "\n".join(lines)


BAND_PINS = [f"band{bit}" for bit in range(4, -1, -1)]
TUNE_PINS = [f"tune{bit}" for bit in range(9, -1, -1)]
P_PINS = [f"p{bit}" for bit in range(3, -1, -1)]
CODE_PINS = [f"code{bit}" for bit in range(6, -1, -1)]
TOP = ("xtop vdd18 vdd vss ref_in out_p out_n " + " ".join(BAND_PINS + TUNE_PINS + P_PINS) +
       " div_hold pfd_rst bias_rst ref_clk div_clk " + " ".join(CODE_PINS) + " vreg_ok scarlo")
OUTPUT_LOAD = "cload_p out_p 0 150f\ncload_n out_n 0 150f\n"
# A charge of 0.8 pC across the tank starts the oscillator, as noise would, without upsetting the
# operating point.
KICK = "ikick xtop.xvco.tank_p xtop.xvco.tank_n pulse(0 16m 0 5p 5p 50p 1)"


# oscillator runs for the preset

def oscillator_deck(setting, band, code):
    levels = fixed_levels(BAND_PINS + TUNE_PINS + P_PINS + ["div_hold", "pfd_rst", "bias_rst"],
                          bits(band, 5) + bits(code, 10) + bits(13, 4) + [1, 1, 0])
    return head(f"SCARLO oscillator at band {band}, code {code}", setting) + SUPPLIES + f"""
{levels}
vref_source ref_in 0 0
{TOP}
{OUTPUT_LOAD}
{KICK}
.include nodeset.spice
.tran 5p 9n
.control
run
wrdata oscillator.txt v(xtop.oscillator_p)-v(xtop.oscillator_n) v(xtop.vtune)
.endc
.end
"""


def operating_point(setting, folder):
    """Node voltages of the whole IP, solved with vreg briefly held by a helper source.

    The operating point of every block together does not always converge from nothing, so each
    deck starts from these values as nodesets (guesses only: the helper is not in those decks).
    """
    deck = oscillator_deck(setting, 16, 512).replace(KICK, "vhelp help_source 0 1.5\nrhelp help_source xtop.vreg 1")
    deck = deck.replace(".include nodeset.spice\n", "")
    deck = deck.replace(".tran 5p 9n", "").replace("run\nwrdata oscillator.txt v(xtop.oscillator_p)-v(xtop.oscillator_n) v(xtop.vtune)",
                                                      "op\nprint all > operating_point.txt")
    run_ngspice(folder, "operating_point", deck)
    lines = []
    for line in (folder / "operating_point.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        name, value = name.strip(), value.strip()
        if not value or "#" in name or name.startswith(("help", "@")):
            continue
        try:
            lines.append(f".nodeset v({name})={float(value):.6g}")
        except ValueError:
            raise BenchError(f"operating point: cannot read {line!r}") from None
    if len(lines) < 100:
        raise BenchError(f"operating point gave only {len(lines)} node voltages")
    (folder / "nodeset.spice").write_text("\n".join(lines) + "\n")


def oscillator_frequency(setting, folder, band, code):
    run_ngspice(folder, "oscillator", oscillator_deck(setting, band, code))
    table = read_table(folder / "oscillator.txt", columns=2)
    time, swing, vtune = table[:, 0], table[:, 1], table[:, 3]
    edges = crossings(time, swing, 0.0, +1)
    edges = edges[edges > 4e-9]
    if edges.size < 15:
        raise BenchError(f"the oscillator gave {edges.size} cycles after 4 ns at band {band}, code {code}")
    # vtune carries ripple from the varactors, so it is averaged over whole oscillator cycles
    window = (time >= edges[0]) & (time <= edges[-1])
    return (edges.size - 1) / (edges[-1] - edges[0]), float(np.average(vtune[window], weights=np.gradient(time[window])))


def choose_preset(measure, target):
    """Band nearest the target at mid code, then two tuning points for the gain and the code.

    measure(band, code) returns (frequency, vtune); each point is measured once.
    """
    measured = {}

    def at(band, code):
        if (band, code) not in measured:
            measured[band, code] = measure(band, code)
        return measured[band, code][0]

    rising = at(31, 512) > at(0, 512)  # whether a higher band code raises the frequency
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if (at(middle, 512) < target) == rising:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda one: abs(at(one, 512) - target))
    below, above = 384, 640
    gain = (at(band, above) - at(band, below)) / (above - below)
    if gain == 0:
        raise BenchError(f"tuning does not move band {band}")
    code = int(round(512 + (target - at(band, 512)) / gain))
    if not 64 <= code <= 960:
        raise BenchError(f"band {band} reaches {target / 1e9:.4f} GHz only at code {code}")
    table = sorted((measured[key][1], measured[key][0]) for key in measured if key[0] == band)
    return {"band": band, "code": code, "gain_hz_lsb": gain, "table": table}


def find_preset(setting, folder):
    def measure(band, code):
        frequency, vtune = oscillator_frequency(setting, folder, band, code)
        print(f"oscillator at band {band}, code {code}: {frequency / 1e9:.5f} GHz, vtune {vtune:.4f} V")
        return frequency, vtune

    return choose_preset(measure, N_TARGET * F_REF)


# closed loop

def register_writes(preset):
    whole = int(N_TARGET)
    fraction = int(round((N_TARGET - whole) * (1 << 24)))
    gain = int(round(1024 * K_NOMINAL / abs(preset["gain_hz_lsb"]) * N_TARGET / N_NOMINAL))
    polarity = POLARITY if preset["gain_hz_lsb"] < 0 else 0
    return [(N_WORD, (fraction >> 16) << 8 | whole), (FRAC_LOW, fraction & 0xFFFF), (BAND, preset["band"]),
            (PRESET, preset["code"] << 6), (GAIN, min(gain, 0xFFFF)), (CONTROL, APPLY | FAST_START_SKIP | polarity),
            (CONTROL, LOOP_ENABLE | FAST_START_SKIP | polarity)]


def stimulus(folder, writes):
    """d_source file for rst_n and the register port: one write a reference cycle, set mid-cycle."""
    # Verilator starts every register at 0, so the reset synchronisers must first clock in a 1:
    # reset falls only after two cycles of both clocks, and the flops then see a real edge.
    # The reference rises at 4 ns and every 8 ns after, so changes at whole multiples of 8 ns sit
    # midway between its edges.
    # The logic's reset synchroniser holds the registers for two reference edges after rst_n rises,
    # so the first write waits three cycles.
    rows = [(0.0, 1, 0, 0, 0), (2 * T_REF, 0, 0, 0, 0), (3 * T_REF, 1, 0, 0, 0)]
    time = 5 * T_REF
    for address, data in writes:
        rows.append((time, 1, address, data, 1))
        time += T_REF
    rows.append((time, 1, 0, 0, 0))
    closed = time + 0.5 * T_REF
    lines = ["* time rst_n reg_addr[3:0] reg_wdata[15:0] reg_we"]
    for when, reset, address, data, enable in rows:
        states = [reset] + bits(address, 4) + bits(data, 16) + [enable]
        lines.append(f"{when:.6e} " + " ".join(f"{state}s" for state in states))
    (folder / "registers.txt").write_text("\n".join(lines) + "\n")
    return closed


def reference_source(stop, step_at, high, step_ps=STEP_PS):
    """A 125 MHz square wave with 200 ps edges, advanced by step_ps from step_at on."""
    points, time = ["0 0"], T_REF / 2
    edge = 200e-12
    while time < stop + T_REF:
        shift = -step_ps * 1e-12 if time >= step_at else 0.0
        rise = time + shift
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {high}", f"{rise + T_REF / 2:.6e} {high}", f"{rise + T_REF / 2 + edge:.6e} 0"]
        time += T_REF
    rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "vref_source ref_source 0 pwl(\n+ " + "\n+ ".join(rows) + ")\nrref_source ref_source ref_in 50\n"


# co-simulated logic: vector bits as listed in doc/logic.md, most significant first
LOGIC_INPUTS = ["ref_clk_d", "div_clk_d", "rst_n", "vreg_ok_d"] + [f"{pin}_d" for pin in CODE_PINS] + ["reg_we"] + \
    [f"reg_addr{bit}" for bit in range(3, -1, -1)] + [f"reg_wdata{bit}" for bit in range(15, -1, -1)]
LOGIC_OUTPUTS = [f"{pin}_d" for pin in TUNE_PINS + BAND_PINS + P_PINS] + ["div_hold_d", "pfd_rst_d", "bias_rst_d", "lock", "cal_fail"]
STIMULUS_PINS = ["rst_n"] + [f"reg_addr{bit}" for bit in range(3, -1, -1)] + [f"reg_wdata{bit}" for bit in range(15, -1, -1)] + ["reg_we"]
DRIVEN = BAND_PINS + TUNE_PINS + P_PINS + ["div_hold", "pfd_rst", "bias_rst"]


SETTLING_INPUTS = ["ref_clk_d", "vco_clock"] + LOGIC_INPUTS[2:]
SETTLING_OUTPUTS = [f"{pin}_d" for pin in TUNE_PINS + BAND_PINS + P_PINS] + ["div_hold_d", "pfd_rst_d", "bias_rst_d", "lock", "cal_fail", "div_clock"]


def logic(vdd, driven, behavioural=False, delay=100e-12):
    """The logic in d_cosim, its bridges, and the register stimulus.

    ngspice runs one d_cosim instance a deck safely, so the settling run's behavioural divider is
    compiled into the same library as the logic (model/settling_cosim.v).
    """
    sensed = ["ref_clk", "vreg_ok"] + CODE_PINS if behavioural else ["ref_clk", "div_clk", "vreg_ok"] + CODE_PINS
    inputs, outputs = (SETTLING_INPUTS, SETTLING_OUTPUTS) if behavioural else (LOGIC_INPUTS, LOGIC_OUTPUTS)
    library = "settling_cosim.so" if behavioural else "scarlo_cosim.so"
    lines = [
        f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic_model",
        f'.model logic_model d_cosim(simulation="./{library}" delay={delay * 1e12:.0f}p)',
        f"astimulus [{' '.join(STIMULUS_PINS)}] register_source",
        '.model register_source d_source(input_file="registers.txt")',
        f"asense [{' '.join(sensed)}] [{' '.join(name + '_d' for name in sensed)}] logic_input",
        f".model logic_input adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} rise_delay=1p fall_delay=1p)",
        f"adrive [{' '.join(name + '_d' for name in driven)}] [{' '.join(name + '_drive' for name in driven)}] logic_output",
        f".model logic_output dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
    ]
    lines += [f"r{name}_drive {name}_drive {name} 1k" for name in driven]
    return "\n".join(lines) + "\n"


def transistor_deck(setting, stop, step_at, saves, vdd, output, step_ps=STEP_PS):
    return head("SCARLO closed loop on transistors", setting) + SUPPLIES + reference_source(stop, step_at, vdd, step_ps) + f"""
{TOP}
{OUTPUT_LOAD}
{logic(vdd, DRIVEN)}
{KICK}
.include nodeset.spice
.tran 5p {stop:.6e} 0 5.35p
.control
run
wrdata {output} {' '.join(saves)}
.endc
.end
"""


def bank_load(setting, folder, band):
    """Capacitance that the bank puts on vtune at a band, from an AC run of the bank alone."""
    levels = fixed_levels(BAND_PINS, bits(band, 5))
    deck = head(f"SCARLO bank load on vtune at band {band}", setting) + f"""
vsupply vdd 0 {{vdd}}
vtank vreg 0 1.5
rtank_p tank_p vreg 100
rtank_n tank_n vreg 100
{levels}
xbias vdd 0 0 vref ibias_reg ibias_vco ibias_cml1 ibias_cml2 ibias_buf ibias_int ibias_dac vbias3 vbias2 vbias1 vbias0 bias
rload_reg ibias_reg 0 10k
rload_vco ibias_vco 0 10k
rload_cml1 ibias_cml1 0 10k
rload_cml2 ibias_cml2 0 10k
rload_buffer ibias_buf 0 10k
rload_int ibias_int 0 10k
rload_dac ibias_dac 0 10k
vtune vtune 0 dc {0.2 * float(setting['vdd'])} ac 1
xbank tank_p tank_n {' '.join(BAND_PINS)} vtune vbias3 vbias2 vbias1 vbias0 vdd 0 vco_bank
.control
ac lin 1 10meg 10meg
let load = -imag(i(vtune)) / (2 * 3.14159265 * 1e7)
print load
.endc
.end
"""
    output, _ = run_ngspice(folder, "bank_load", deck)
    found = [line.split("=")[-1] for line in output.splitlines() if line.strip().startswith("load =")]
    try:
        load = float(found[-1])
    except (IndexError, ValueError):
        raise BenchError("the bank's load on vtune was not printed") from None
    if not 0.05e-12 < load < 10e-12:
        raise BenchError(f"the bank's load on vtune came out at {load:.3g} F")
    return load


def settling_deck(setting, stop, step_at, preset, vdd):
    """Transistor reference path, TDC, bias and tuning DAC; the oscillator and divider are behavioural.

    The behavioural oscillator stands for coil, core and bank, so the bank is a capacitor on vtune here
    and the regulator, which feeds only the oscillator and the CML cells, is left out.
    """
    control = " ".join(f"{volts:.5f}" for volts, _ in preset["table"])
    frequency = " ".join(f"{hertz:.6e}" for _, hertz in preset["table"])
    driven = BAND_PINS + TUNE_PINS + ["pfd_rst", "bias_rst"]
    return head("SCARLO closed loop, behavioural oscillator and divider", setting) + SUPPLIES + reference_source(stop, step_at, vdd) + f"""
xreference ref_in ref_clk vdd vss ref_buffer
xbias vdd vss bias_rst vref ibias_reg ibias_vco ibias_cml1 ibias_cml2 ibias_buf ibias_int ibias_dac vbias3 vbias2 vbias1 vbias0 bias
rload_reg ibias_reg vss 10k
rload_vco ibias_vco vss 10k
rload_cml1 ibias_cml1 vss 10k
rload_cml2 ibias_cml2 vss 10k
rload_buffer ibias_buf vss 10k
rvreg_ok vreg_ok vdd 1k
xdac {' '.join(TUNE_PINS)} vtune vdd vss tune_dac
cbank vtune vss {preset['bank_load']:.4g}
xtdc ref_clk div_clk pfd_rst {' '.join(CODE_PINS)} ibias_int ibias_dac vdd vss tdc

* oscillator and divider fitted at this corner
aoscillator vtune vco_clock oscillator_model
.model oscillator_model d_osc(cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adivider_out [div_clock] [div_drive] divider_output
.model divider_output dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
rdivider_out div_drive div_clk 200

{logic(vdd, driven, behavioural=True, delay=SETTLING_STEP)}
.tran 10p {stop:.6e} 0 {SETTLING_STEP * 1e12:.0f}p
.control
run
wrdata settling.txt v(ref_clk) v(div_clk) v(vtune)
.endc
.end
"""


# analysis

def loop_offsets(path, vdd, after, stop):
    """Divider-to-reference offsets at the PFD's inputs, in ps, for reference edges from after to stop.

    A reference edge with no divider edge within half a period gives no offset and is counted; the
    behavioural divider of the settling run has been seen to drop a single output event.
    """
    table = read_table(path)
    time = table[:, 0]
    reference = crossings(time, table[:, 1], vdd / 2, +1)
    divider = crossings(time, table[:, 3], vdd / 2, +1)
    reference = reference[(reference > after) & (reference < stop - T_REF / 2)]
    if divider.size < 2:
        raise BenchError("the divider gave no edges after the loop closed")
    kept, offsets, missing = paired_offsets(reference, divider, T_REF)
    if missing > 2:
        raise BenchError(f"{missing} reference edges have no divider edge within half a period: the loop slipped")
    return kept, offsets * 1e12, missing


def correction(path, vdd, after):
    """Cycle counts against the program bits, and the sign and size of the proportional correction."""
    table = read_table(path)
    time = table[:, 0]
    reference = crossings(time, table[:, 1], vdd / 2, +1)
    divider = crossings(time, table[:, 3], vdd / 2, +1)
    oscillator = crossings(time, table[:, 5], 0.0, +1)
    divider = divider[divider > after]
    if divider.size < 8:
        raise BenchError(f"only {divider.size} divider edges after the loop closed")
    counts, frequencies = cycle_counts(oscillator, divider)
    middles = np.searchsorted(time, (divider[:-1] + divider[1:]) / 2)
    programs = sum((table[middles, 7 + 2 * bit] > vdd / 2).astype(int) << (3 - bit) for bit in range(4))
    # the chain takes the bits set in one period for the period after it
    errors = int(np.count_nonzero(counts[1:] != 16 + programs[:-1]))
    reference = reference[(reference > divider[0] - T_REF / 2) & (reference < divider[-1] - T_REF / 2)]
    offsets = edge_offsets(reference, divider, T_REF)
    return errors, correction_sign(offsets, frequencies), offsets


def supply_power(path, vdd, vdd18, after):
    """Mean power drawn from both supplies after a time, from the transistor run's source currents."""
    table = read_table(path)
    time = table[:, 0]
    keep = time >= after
    if np.count_nonzero(keep) < 10:
        raise BenchError("too few points to average the supply current")
    weights = np.gradient(time[keep])
    current = -np.average(table[keep, 15], weights=weights), -np.average(table[keep, 17], weights=weights)
    return (vdd * current[0] + vdd18 * current[1]) * 1e3


def main():
    setting = environment()
    folder, vdd = Path(setting["dir"]), float(setting["vdd"])
    for library in ("scarlo_cosim.so", "settling_cosim.so"):
        built = ROOT / "build" / "cosim" / library
        if not built.is_file():
            raise BenchError(f"{built} is missing: run make cosim")
        shutil.copy(built, folder / library)

    operating_point(setting, folder)
    preset = find_preset(setting, folder)
    print(f"preset_band = {preset['band']}")
    print(f"preset_code = {preset['code']}")
    print(f"kvco_khz_lsb = {preset['gain_hz_lsb'] / 1e3:.2f}")
    preset["bank_load"] = bank_load(setting, folder, preset["band"])
    print(f"bank_load_pf = {preset['bank_load'] * 1e12:.3f}")

    closed = stimulus(folder, register_writes(preset))
    step_at = closed + SETTLE_BEFORE_STEP
    stop = step_at + SETTLE_AFTER_STEP

    # The settling run starts at once beside the transistor run, which also times the whole run.
    background = ThreadPoolExecutor(1)
    settling = background.submit(run_ngspice, folder, "settling", settling_deck(setting, stop, step_at, preset, vdd))

    short = closed + TRANSISTOR_CYCLES * T_REF
    saves = ["v(ref_clk)", "v(div_clk)", "v(xtop.oscillator_p)-v(xtop.oscillator_n)"] + [f"v({pin})" for pin in P_PINS] + \
        ["i(vsupply)", "i(vsupply18)"]
    # The divider is released on the reference edge at closed, and the reference is advanced by 1 ns
    # midway between edges three cycles later, once the divider runs and the TDC is out of reset.
    jump = closed + TRANSISTOR_STEP_CYCLES * T_REF
    _, spent = run_ngspice(folder, "transistor", transistor_deck(setting, short, jump, saves, vdd, "transistor.txt",
                                                                 TRANSISTOR_STEP_PS))
    estimate = spent / short * stop / 60
    print(f"transistor_cpu_minutes = {spent / 60:.2f}")
    print(f"slice_cpu_s = {spent / short * SLICE:.2f}")
    print(f"whole_run_minutes = {estimate:.1f}")
    errors, (sign, change), offsets = correction(folder / "transistor.txt", vdd, jump)
    vdd18 = float(os.environ.get("SIGNOFF_VDD18", 1.8))
    print(f"analog_power_mw = {supply_power(folder / 'transistor.txt', vdd, vdd18, short - 8 * T_REF):.2f}")
    print(f"count_errors = {errors}")
    print(f"correction_sign = {sign}")
    print(f"correction_mhz = {change / 1e6:.3f}")
    print(f"step_offset_ps = {offsets[:2].mean() * 1e12:.1f}")

    if estimate <= WHOLE_RUN_LIMIT_MINUTES:
        run_ngspice(folder, "whole", transistor_deck(setting, stop, step_at, ["v(ref_clk)", "v(div_clk)", "v(xtop.vtune)"], vdd,
                                                      "whole.txt"))
        result = folder / "whole.txt"
        print("phase_error_ps comes from the whole transistor run")
    else:
        settling.result()
        result = folder / "settling.txt"
        print("phase_error_ps comes from the settling run (behavioural oscillator and divider, fitted at this corner)")
    background.shutdown(wait=True)
    reference, offsets, missing = loop_offsets(result, vdd, closed + T_REF, stop)
    print(f"missing_divider_edges = {missing}")
    print(f"phase_error_ps = {abs(phase_error(offsets)):.2f}")
    print(f"step_peak_ps = {np.max(np.abs(offsets[reference > step_at])):.1f}")
    np.savetxt(folder / "offsets.txt", np.column_stack([reference, offsets]), header="reference edge (s), offset (ps)")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        for process in list(RUNNING):
            process.kill()
        sys.exit(1)
    except BaseException:
        for process in list(RUNNING):
            process.kill()
        raise
