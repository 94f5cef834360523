"""Closed-loop bench: the model bench's block runs, then the whole IP with its logic in d_cosim, started in lock."""

import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model as model_bench  # noqa: E402
from benches.model import OSCILLATOR_STEP, measure_corner  # noqa: E402
from benches.phase import (cycle_counts, differential_correction, edge_offsets, paired_offsets, pattern_offset,  # noqa: E402
                           phase_error)
from benches.waves import crossings, read_table  # noqa: E402
from model.loop_response import offset_response, settled_loop_gain  # noqa: E402
from model.run_model import ModelError, read_parameters  # noqa: E402

# At 28 + 7/8 the MASH 1-1 repeats every 16 cycles from its restart, dither included, so every 16-cycle
# window of the lock figure holds one whole period of its phase pattern. From the restart's accumulator
# of one half it programs 28, 29 and 30 only, never 27, so p2 stays high. Every channel at N_int = 28
# that gives 27 from that start lies below 28.5, out of the oscillator's reach at fast (3.559 GHz at
# band 0, code 0), and the bench fails on the missing modulus until the start state can be chosen.
N_TARGET = 28.875
COUNTED_MODULI = (27, 28, 29, 30)
F_REF = 125e6
T_REF = 1 / F_REF
K_NOMINAL = 100e3          # oscillator gain the loop gains were designed for, Hz per tuning LSB
N_NOMINAL = 29.4
# The MASH's own phase swings by up to about 210 ps at this channel, so a larger step would take the TDC
# past its 350 ps full scale, where the loop is no longer the linear one it is held against.
STEP_PS = 100.0
# The logic's reset synchroniser takes a rising and then a falling reference edge after rst_n, and the
# divider is released on the rise after them. With rst_n at 0.5 ns and the first rise at 1 ns that is
# the rise at 9 ns, where rst_n at 2 ns and a first rise at 4 ns gave 12 ns.
REFERENCE_START = 1e-9
RESET_END = 0.5e-9
MASH_PERIOD = 16           # cycles over which the divider's offsets are averaged for the alignment
SETTLE_AFTER_STEP = 2.0e-6
TRANSISTOR_CYCLES = 10.5   # after the divider's release
TRANSISTOR_STEP_CYCLES = 3.5
# limits on the start, checked over the periods before the step
# The MASH's first accumulator restarts here instead of at one half. At 28.875 the ten counted periods
# after the release then hold 28, 28, 29, 29, 30, 27, 30, 29, 29, 28, so every program word of moduli
# 27 to 30 is applied; from one half no 27 comes within the runs.
MASH_START = 0x700000
START_VREG_LIMIT = 5e-3
START_OFFSET_LIMIT = 50e-12
START_FREQUENCY_LIMIT = 0.5e6
TRANSISTOR_STEP_PS = 100.0
WHOLE_RUN_LIMIT_MINUTES = 30.0
# The settling and transistor runs go side by side; a shared machine can ask for fewer at a time.
PARALLEL_RUNS = int(os.environ.get("SCARLO_LOOP_RUNS", "3"))
# The settling run's largest time step. d_cosim cuts the analog step and discards its queued inputs
# when an output lands more than its delay before the step's end. With a 100 ps delay the tt settling
# run lost a behavioural divider edge; with the delay at this step it lost none, so it is kept there.
SETTLING_STEP = 200e-12
# The model's settling case must end this close to the channel, as a locked loop does.
MODEL_FREQUENCY_LIMIT = 0.5e6
# edge of the oscillator probe in the settling deck's short first run; slower edges cost fewer time points
PROBE_EDGE = 20e-12
# The release run goes on past the step with the tuning pins moved by SLOPE_CODES, so the whole IP's
# oscillator gives its frequency step cycle by cycle. 32 codes is about 3 MHz, well above the drift of
# vreg and the varactor biases over those periods. Each cycle costs about 1.5 CPU minutes, and cycles
# 2 and 3 already hold the step within 13% and 5% of its settled size (DAC pole of 14 to 20 MHz).
SLOPE_CODES = 32
SLOPE_CYCLES = 4
# the logic's tune bits change this long after a rising reference edge (d_cosim delay and bridge edge)
TUNE_LATENCY = 125e-12
# The transistor pair's correction against the linear loop with the whole IP's oscillator: the two
# differ by the frequency read over a few divider periods and the code step's own timing.
CORRECTION_TOLERANCE = 0.10
# The divider's first period after a release is -0.1 to +0.9 oscillator cycles longer than its modulus
# with the oscillator's phase at the release (divider bench), so the first edge must fall within these
# cycles of the model's, whose divider counts from the first oscillator edge after the release.
FIRST_EDGE_CYCLES = (-0.5, 1.5)

# CONTROL bits (doc/logic.md)
LOOP_ENABLE, POLARITY, FAST_START_SKIP, CALIBRATION_BYPASS = 1 << 0, 1 << 1, 1 << 3, 1 << 4

# logic input and clock-tree capacitance with a route estimate, as cap_cmim sides in um (1.5 fF/um2)
LOGIC_LOADS = {"ref_clk": 6.3, "div_clk": 5.2, "code": 3.2}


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
OPERATING_POINT_FAILED = "operating point could not be simulated"
LOGIC_FAILURE = re.compile(r"%Error|%Fatal|Assertion failed|\$error|\$fatal", re.IGNORECASE)


def logic_failures(text):
    """Lines of a log in which the co-simulated logic reports an error or a failed assertion."""
    return [line.strip() for line in text.splitlines() if LOGIC_FAILURE.search(line)]


def check_log(output, where):
    """Raises on an ngspice error, a time step that collapsed, or any error line from the logic."""
    for line in output.splitlines():
        if line.startswith("Error") or "Timestep too small" in line:
            raise BenchError(f"ngspice: {line.strip()} ({where})")
    failures = logic_failures(output)
    if failures:
        raise BenchError(f"the logic reported {len(failures)} error lines, first: {failures[0]} ({where})")


def run_ngspice(folder, name, text, nodesets=None):
    """Run one deck in folder; returns its log and the CPU seconds it took.

    The whole IP's operating point converges from the nodesets (or initial conditions) at most corners
    and settings, and from nothing at others, so a deck whose operating point fails with them is run
    once more without them. Any other failure stops the bench.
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
        if nodesets and OPERATING_POINT_FAILED in output and nodesets in text:
            print(f"{name}: the operating point failed from the nodesets, so the deck runs again without them")
            log.rename(folder / f"{name}_nodesets.log")
            text = text.replace(nodesets, "")
            continue
        break
    if os.waitstatus_to_exitcode(status) != 0 or "simulation(s) aborted" in output:
        raise BenchError(f"ngspice failed on {deck}; see {log}")
    check_log(output, log)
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


def stepped_levels(names, before, after, at):
    """CMOS levels from the logic that change at one time, with the logic's 50 ps edges, each through 1 kohm."""
    lines = []
    for name, low, high in zip(names, before, after):
        start, end = ('{vdd}' if low else 0), ('{vdd}' if high else 0)
        lines.append(f"v{name}_level {name}_drive 0 pwl(0 {start} {at:.6e} {start} {at + 50e-12:.6e} {end})")
        lines.append(f"r{name}_drive {name}_drive {name} 1k")
    return "\n".join(lines)


def logic_loads(prefix=""):
    """The logic's input and clock-tree capacitance with route estimates on ref_clk, div_clk and code."""
    side = LOGIC_LOADS
    lines = [f"xload_ref {prefix}ref_clk vss cap_cmim w={side['ref_clk']}u l={side['ref_clk']}u",
             f"xload_div {prefix}div_clk vss cap_cmim w={side['div_clk']}u l={side['div_clk']}u"]
    lines += [f"xload_{pin} {prefix}{pin} vss cap_cmim w={side['code']}u l={side['code']}u" for pin in CODE_PINS]
    return "\n".join(lines) + "\n"


BAND_PINS = [f"band{bit}" for bit in range(4, -1, -1)]
TUNE_PINS = [f"tune{bit}" for bit in range(9, -1, -1)]
P_PINS = [f"p{bit}" for bit in range(3, -1, -1)]
CODE_PINS = [f"code{bit}" for bit in range(6, -1, -1)]
TOP = ("xtop vdd18 vdd vss ref_in out_p out_n " + " ".join(BAND_PINS + TUNE_PINS + P_PINS) +
       " div_hold pfd_rst bias_rst ref_clk div_clk " + " ".join(CODE_PINS) + " vreg_ok scarlo")
OUTPUT_LOAD = "cload_p out_p 0 150f\ncload_n out_n 0 150f\n"
# A charge of 0.8 pC across the tank starts the oscillator, as noise would, without upsetting the
# operating point.
KICK = "ikick {tank}_p {tank}_n pulse(0 16m 0 5p 5p 50p 1)"
HELPER = "vhelp help_source 0 {volts}\nrhelp help_source {vreg} 1"


# At the fast corner this deck's operating point failed at band 8, code 384, with and without nodesets,
# and a shunt on every node converges it. At 100 Mohm the shunt loaded the bandgap's filter and lifted
# vref by 9 mV and vreg by 24 mV at tt; at 10 Gohm vreg is within 0.3 mV of the unshunted whole IP.
SHUNT = ".option rshunt=1e10"
# The fast corner's reduced deck did not converge with the weaker shunt alone, even with a helper on
# vreg, so its guesses come from an operating point with the stronger one.
GUESS_SHUNT = ".option rshunt=1e8"

# reduced deck for the preset: regulator, bias, oscillator with bank and tuning DAC, and the
# oscillator's loads (held divider and output buffer)
REDUCED = f"""xregulator vdd18 vreg vref vreg_ok ibias_reg vss regulator
xbias vdd vss bias_rst vref ibias_reg ibias_vco ibias_cml1 ibias_cml2 ibias_buf ibias_int ibias_dac
+ vbias3 vbias2 vbias1 vbias0 bias
rload_int ibias_int vss 10k
rload_dac ibias_dac vss 10k
xvco {' '.join(TUNE_PINS)} {' '.join(BAND_PINS)} vbias3 vbias2 vbias1 vbias0 oscillator_p oscillator_n vtune ibias_vco vreg vdd vss vco
xdivider oscillator_p oscillator_n {' '.join(P_PINS)} div_hold div_clk ibias_cml1 ibias_cml2 vreg vdd vss divider
"""

def oscillator_deck(setting, band, code):
    """The reduced deck at fixed levels, the divider held; its operating point starts the release run."""
    levels = fixed_levels(BAND_PINS + TUNE_PINS + P_PINS + ["div_hold", "bias_rst"],
                          bits(band, 5) + bits(code, 10) + bits(13, 4) + [1, 0])
    return head(f"SCARLO oscillator at band {band}, code {code}", setting) + SUPPLIES + f"""
{levels}
{SHUNT}
{REDUCED}xload_div div_clk vss cap_cmim w={LOGIC_LOADS['div_clk']}u l={LOGIC_LOADS['div_clk']}u
xbuffer oscillator_p oscillator_n out_p out_n ibias_buf vreg vss output_buffer
{OUTPUT_LOAD}
{KICK.format(tank='xvco.tank')}
.tran 5p 9n 0 {OSCILLATOR_STEP * 1e12:.2f}p
.control
run
wrdata oscillator.txt v(oscillator_p)-v(oscillator_n) v(vtune)
.endc
.end
"""


def release_deck(setting, stop, vdd, band, code, code_at):
    """The reduced deck with the reference buffer and the logic, from reset to the transistor runs' step.

    Up to the divider's first edge the transistor runs and this deck share the oscillator's start, the
    logic's release and the divider's count (the loop acts only after the first detector event, and
    the detector's supply is not the oscillator's), so the edge's offset carries over to them. The
    logic drives the divider's program, hold and resets; the tuning and band pins are held at the
    preset, so that the oscillator runs at the preset code up to the step as the loop would leave it
    over the two periods before the step, where it has not yet answered a detector event. At code_at
    the tuning pins move up by SLOPE_CODES, and the deck runs on to stop.
    """
    return head("SCARLO release of the divider at the preset", setting) + SUPPLIES + \
        reference_source(stop, stop + T_REF, vdd, 0.0) + f"""
{SHUNT}
{fixed_levels(BAND_PINS, bits(band, 5))}
{stepped_levels(TUNE_PINS, bits(code, 10), bits(code + SLOPE_CODES, 10), code_at)}
{REDUCED}xbuffer oscillator_p oscillator_n out_p out_n ibias_buf vreg vss output_buffer
{OUTPUT_LOAD}
xreference ref_in ref_clk vdd vss ref_buffer
{logic_loads()}
* no detector here: the logic reads a fixed code, which moves only its own tuning word, not the pins
{chr(10).join(f"rcode{k} code{k} {'vdd' if k < 3 else 'vss'} 1k" for k in range(7))}
rpfd_rst pfd_rst vss 100k
{logic(vdd, RELEASE_DRIVEN)}
{KICK.format(tank='xvco.tank')}
.include release_initial.spice
.tran 5p {stop:.6e} 0 {OSCILLATOR_STEP * 1e12:.2f}p
.control
run
wrdata release_run.txt v(ref_clk) v(div_clk) v(oscillator_p)-v(oscillator_n) v(vtune) v(vreg)
.endc
.end
"""


def first_edge(setting, folder, preset, released, step_at, vdd):
    """The reduced deck from reset to the step: the divider's first edge after the release, with its
    offset from the nearest reference edge at the detector's inputs; the oscillator's frequency before
    the release (divider held) and over the divider periods before the step (divider running); vtune
    while held; and vreg in the deck's own operating point and its mean from the release to the step.

    The running frequency and vreg are taken over the same window as the transistor runs' start check.
    Over the first 20 to 30 ns after the oscillator starts, vreg and the varactor biases settle by a few
    mV and the frequency falls by about 0.5 MHz (doc/failures/loop-start-bounds.md), so a window that
    ended at the first divider edge set the preset about that far above the channel.

    As in the transistor runs, the deck starts from its operating point at the preset levels, given as
    initial conditions: the logic drives its reset values only from its first event, and from the
    operating point with its outputs low the oscillator was still 113 MHz below the channel at the
    release (fast corner).
    """
    levels = oscillator_deck(setting, preset["band"], preset["code"])
    initial, values = own_operating_point(folder, "release_operating_point", levels, "vreg")
    (folder / "release_initial.spice").write_text(initial.replace(".nodeset ", ".ic "))
    if not 0 <= preset["code"] + SLOPE_CODES <= 1023:
        raise BenchError(f"the slope's second code {preset['code'] + SLOPE_CODES} is out of the DAC's range")
    code_at = REFERENCE_START + np.ceil((step_at - REFERENCE_START) / T_REF) * T_REF + TUNE_LATENCY
    stop = code_at + SLOPE_CYCLES * T_REF + T_REF / 8
    run_ngspice(folder, "release_run", release_deck(setting, stop, vdd, preset["band"], preset["code"], code_at),
                ".include release_initial.spice\n")
    table = read_table(folder / "release_run.txt", columns=5)
    time = table[:, 0]
    reference = crossings(time, table[:, 1], vdd / 2, +1)
    divider = crossings(time, table[:, 3], vdd / 2, +1)
    oscillator = crossings(time, table[:, 5], 0.0, +1)
    divider = divider[divider > released]
    before_step = divider[divider < step_at - T_REF / 4]
    if before_step.size < 3:
        raise BenchError(f"the reduced deck's divider gave {before_step.size} edges between the release and the step")
    nearest = reference[np.argmin(np.abs(reference - divider[0]))]
    before = oscillator[(oscillator > 4e-9) & (oscillator < released)]
    after = oscillator[(oscillator >= before_step[0]) & (oscillator <= before_step[-1])]
    if before.size < 15 or after.size < 30:
        raise BenchError(f"the oscillator gave {before.size} cycles between 4 ns and the release and "
                         f"{after.size} over the divider periods before the step")
    held = (before.size - 1) / (before[-1] - before[0])
    running = (after.size - 1) / (after[-1] - after[0])
    window = (time >= before[0]) & (time <= before[-1])
    vtune = float(np.average(table[window, 7], weights=np.gradient(time[window])))
    window = (time >= released) & (time <= step_at)
    vreg = float(np.average(table[window, 9], weights=np.gradient(time[window])))
    slopes = code_step_slopes(oscillator, code_at)
    return float(divider[0] - nearest), float(held), float(running), vtune, values["vreg"], vreg, slopes


def window_frequency(oscillator, start, end):
    """Mean frequency from the oscillator's edges inside one window."""
    inside = oscillator[(oscillator >= start) & (oscillator < end)]
    if inside.size < 10:
        raise BenchError(f"the oscillator gave {inside.size} edges between {start:.4g} and {end:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def code_step_slopes(oscillator, code_at, codes=SLOPE_CODES, cycles=SLOPE_CYCLES):
    """Frequency step over each reference period after the tuning code moved by codes, in Hz per LSB,
    against the period just before it."""
    before = window_frequency(oscillator, code_at - T_REF, code_at)
    return np.array([(window_frequency(oscillator, code_at + k * T_REF, code_at + (k + 1) * T_REF) - before) / codes
                     for k in range(cycles)])


def whole_first_shift(path, vdd, released, expected):
    """How much later than expected the whole IP's first divider edge after the release lands, from its
    offset to the nearest reference edge at the detector's inputs."""
    reference, divider = clock_edges(path, vdd, columns=2)
    divider = divider[divider > released]
    if divider.size == 0 or reference.size == 0:
        raise BenchError("the whole IP gave no divider edge within 1.25 reference periods of its release")
    return float(divider[0] - reference[np.argmin(np.abs(reference - divider[0]))] - expected)


def whole_deck(setting, band, code):
    """The whole IP with the logic's reset levels held on its inputs, for the operating point only."""
    levels = fixed_levels(BAND_PINS + TUNE_PINS + P_PINS + ["div_hold", "pfd_rst", "bias_rst"],
                          bits(band, 5) + bits(code, 10) + bits(13, 4) + [1, 1, 0])
    return head(f"SCARLO whole IP at band {band}, code {code}", setting) + SUPPLIES + f"""
{levels}
vref_source ref_in 0 0
{TOP}
{OUTPUT_LOAD}
{logic_loads()}
{KICK.format(tank='xtop.xvco.tank')}
.tran 5p 1n
.control
run
wrdata unused.txt v(xtop.vtune)
.endc
.end
"""


def operating_values(folder, name):
    """Node voltages from the print of an operating point, node names as ngspice prints them."""
    values = {}
    for line in (folder / "operating_point.txt").read_text().splitlines():
        node, _, value = line.partition("=")
        node, value = node.strip(), value.strip()
        if not value or "#" in node or node.startswith(("help", "@")):
            continue
        try:
            values[node] = float(value)
        except ValueError:
            raise BenchError(f"{name}: cannot read {line!r} in its operating point") from None
    if len(values) < 50:
        raise BenchError(f"{name}: the operating point gave only {len(values)} node voltages")
    return values


def nodesets_from(folder, name, deck, nodesets=None, helper=None, retry=True):
    """A deck's operating point: its node voltages as nodeset lines, and as a dict.

    nodesets names a file of guesses to start from; if the operating point fails from them it is
    solved again from nothing, unless retry is off. helper, a (node, volts) pair, holds that node through 1 ohm and is only
    used to get guesses: a helper away from the regulator's own output saturates the regulator's
    amplifier, and from such values the oscillator at tt ran 21 MHz low for tens of nanoseconds.
    """
    plain = re.sub(r"^\.tran .*$", "", deck, flags=re.MULTILINE)
    plain = re.sub(r"^run\nwrdata .*$", "op\nprint all > operating_point.txt", plain, flags=re.MULTILINE)
    if "op\nprint all" not in plain:
        raise BenchError(f"{name}: the deck has no run line to turn into an operating point")
    if helper:
        plain = re.sub(r"^ikick .*$", HELPER.format(vreg=helper[0], volts=f"{helper[1]:.5f}"), plain, flags=re.MULTILINE)
    include = f".include {nodesets}\n" if nodesets else None
    if include:
        plain = plain.replace("\n.end\n", f"\n{include}.end\n")
    run_ngspice(folder, name, plain, include if retry else None)
    values = operating_values(folder, name)
    if helper:
        for line in (folder / "operating_point.txt").read_text().splitlines():
            if line.strip().startswith("vhelp#branch"):
                print(f"{name}: the helper at {helper[1]:.4f} V carries {-float(line.split('=')[1]) * 1e3:.2f} mA")
    lines = "".join(f".nodeset v({node})={value:.6g}\n" for node, value in values.items())
    return lines, values


def own_operating_point(folder, name, deck, vreg_node, nodesets=None):
    """The operating point with nothing holding vreg, so the regulator sits at its own output.

    Given guesses are tried first, without falling back on nothing. Otherwise the deck starts from its
    operating point with the stronger shunt, or failing that with a helper holding vreg at 1.5 V as
    well. From nothing the reduced deck failed at tt after 7 minutes and at fast even with the helper,
    and the whole IP failed at fast from the reduced deck's values.
    """
    if nodesets:
        try:
            return nodesets_from(folder, name, deck, nodesets, retry=False)
        except BenchError as failure:
            print(f"{name}: {failure}; solved again from its operating point with the stronger shunt")
    rough = deck.replace(SHUNT, GUESS_SHUNT) if SHUNT in deck else deck.replace("\n.end\n", f"\n{GUESS_SHUNT}\n.end\n")
    try:
        guesses, _ = nodesets_from(folder, f"{name}_rough", rough, nodesets)
    except BenchError as failure:
        print(f"{name}_rough: {failure}; solved again with a helper on vreg")
        guesses, _ = nodesets_from(folder, f"{name}_helped", rough, nodesets, helper=(vreg_node, 1.5))
    guessed = f"{name}_guesses.spice"
    (folder / guessed).write_text(guesses)
    return nodesets_from(folder, name, deck, guessed)


TOP_PORTS = set("vdd18 vdd vss ref_in out_p out_n div_hold pfd_rst bias_rst ref_clk div_clk vreg_ok".split() +
                BAND_PINS + TUNE_PINS + P_PINS + CODE_PINS)


def top_level_nodesets(path, levels=None):
    """The reduced deck's initial conditions as nodesets for the whole IP, inside xtop where not a port.

    The logic's drive nodes keep their names, and the reduced deck's own load on div_clk is left out.
    Nodesets are guesses only, so a node that the whole IP does not have is ignored. levels gives pins
    whose level has changed since (the code moved after the release run); a pin and its drive node take
    it, so that no guess sits 1.2 V off on a DAC switch. They were not the cause of the failure at tt
    (doc/failures/loop-operating-point-guesses.md), which came back with them in place.
    """
    levels = levels or {}
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"\.ic v\((\S+)\)=(\S+)$", line)
        if not found:
            continue
        node, value = found.groups()
        pin = node[:-len("_drive")] if node.endswith("_drive") else node
        if pin in levels:
            value = f"{levels[pin]:.6g}"
        if node.startswith("xload") or node in CODE_PINS or node == "pfd_rst":
            continue
        name = node if node in TOP_PORTS or node.endswith("_drive") else f"xtop.{node}"
        lines.append(f".nodeset v({name})={value}")
    if len(lines) < 50:
        raise BenchError(f"{path.name} gave only {len(lines)} nodesets for the whole IP")
    return "\n".join(lines) + "\n"


def choose_preset(table, voltages, target):
    """Band, tuning code and oscillator gain for the target, from the model bench's fitted tank.

    table holds each band's frequencies at the codes of voltages, a list of (code, vtune). The band
    whose mid-code frequency lies nearest the target is taken, and the code is found from 1/f^2, which
    the fit makes linear between its codes. The gain is taken over 128 codes either side of the code.
    """
    codes = np.array([code for code, _ in voltages], float)
    if codes.size < 3 or np.any(np.diff(codes) <= 0) or sorted(table) != list(range(32)):
        raise BenchError("the fitted tank needs all 32 bands at three or more rising codes")

    def inverse(band):
        values = np.asarray(table[band], float)
        if values.shape != codes.shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise BenchError(f"band {band} of the fitted tank is not a curve of {codes.size} frequencies")
        return values ** -2

    def frequency(band, code):
        return float(np.interp(code, codes, inverse(band))) ** -0.5

    band = min(range(32), key=lambda one: abs(frequency(one, 512) - target))
    curve = inverse(band)
    if not (np.all(np.diff(curve) > 0) or np.all(np.diff(curve) < 0)):
        raise BenchError(f"band {band} of the fitted tank is not monotonic in the code")
    order = np.argsort(curve)
    code = int(round(float(np.interp(target ** -2, curve[order], codes[order]))))
    if not 64 <= code <= 960:
        raise BenchError(f"band {band} reaches {target / 1e9:.4f} GHz only at code {code}")
    low, high = max(code - 128, 0), min(code + 128, 1023)
    gain = (frequency(band, high) - frequency(band, low)) / (high - low)
    # POLARITY stays at its reset value, so a tuning path that runs the other way is a design fault
    if gain <= 0:
        raise BenchError(f"the oscillator's gain at band {band}, code {code} is {gain / 1e3:.1f} kHz/LSB, "
                         "against the positive gain that the logic's reset polarity expects")
    points = {(one, int(knot)): float(frequency(one, knot)) for one in range(32) for knot in codes}
    rows = sorted((volts, points[band, int(knot)]) for knot, (_, volts) in zip(codes, voltages))
    return {"band": band, "code": code, "gain_hz_lsb": gain, "table": rows, "points": points,
            "fitted_hz": frequency(band, code)}


# the logic, built with the preset as its reset state

def reset_parameters(preset):
    """Verilog parameters that make the logic come out of reset in lock at the preset, with no writes."""
    whole = int(N_TARGET)
    fraction = int(round((N_TARGET - whole) * (1 << 24)))
    if preset["gain_hz_lsb"] <= 0:
        raise BenchError("the oscillator's gain is not positive, and POLARITY stays at its reset value")
    gain = int(round(1024 * K_NOMINAL / preset["gain_hz_lsb"] * N_TARGET / N_NOMINAL))
    if not 0 < gain <= 0xFFFF:
        raise BenchError(f"gain normalisation {gain} is out of the register's range")
    control = LOOP_ENABLE | FAST_START_SKIP | CALIBRATION_BYPASS
    return {"N_INT_RESET": whole, "N_FRAC_RESET": fraction, "BAND_RESET": preset["band"],
            "PRESET_RESET": preset["code"] << 6, "GAIN_RESET": gain, "CONTROL_RESET": control,
            "MASH_START_RESET": MASH_START}


def build_logic(folder, top, sources, parameters):
    """Compiles the co-simulation library for one top with the given parameters, in its own folder."""
    build = folder / f"build_{top}"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir()
    overrides = [f"-G{name}={value}" for name, value in parameters.items()]
    command = ["ngspice", "vlnggen", "--", "--x-initial-edge", *overrides, *[str(path) for path in sources]]
    with open(build / "vlnggen.log", "w") as stream:
        process = subprocess.Popen(command, cwd=build, stdout=stream, stderr=subprocess.STDOUT)
        RUNNING.add(process)
        _, status, _ = os.wait4(process.pid, 0)
        RUNNING.discard(process)
    library = build / f"{top}.so"
    # vlnggen returns 0 even when Verilator fails, so the library itself is the test
    if os.waitstatus_to_exitcode(status) != 0 or not library.is_file():
        raise BenchError(f"the logic library {top} did not build; see {build / 'vlnggen.log'}")
    shutil.copy(library, folder / library.name)


def build_libraries(folder, parameters):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(build_logic, folder, "scarlo_cosim", [ROOT / "rtl" / "scarlo_cosim.v", *rtl], parameters),
                pool.submit(build_logic, folder, "settling_cosim",
                            [ROOT / "model" / "settling_cosim.v", ROOT / "model" / "divider_model.v", *rtl], parameters)]
        for job in jobs:
            job.result()


def stimulus(folder):
    """d_source file for rst_n and the register port, which stays idle: the presets are reset values.

    The library is built with --x-initial-edge, so a reset held low from time zero reaches every
    asynchronous-reset flop.
    """
    rows = [(0.0, 0), (RESET_END, 1)]
    lines = ["* time rst_n reg_addr[3:0] reg_wdata[15:0] reg_we"]
    for when, reset in rows:
        lines.append(f"{when:.6e} {reset}s " + " ".join(["0s"] * 21))
    (folder / "registers.txt").write_text("\n".join(lines) + "\n")


def release_time(folder, vdd):
    """Release time and moduli, from the logic alone on an ideal reference of the same timing.

    A stand-in div_clk rises midway between rising reference edges. The MASH
    steps on div_clk only, so the program bits just before each of its edges after the release give
    the moduli of the divider's periods in the same order as in the transistor run: the bits read
    before the k-th edge after the release set the period that follows the k-th divider edge.
    """
    cycles = MASH_PERIOD + 6
    deck = f"""SCARLO logic release timing
vref ref_a 0 pulse(0 {vdd} {REFERENCE_START:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})
vdiv div_a 0 pulse(0 {vdd} {REFERENCE_START + T_REF / 2:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})
vlow low 0 0
asense [ref_a div_a low low low low low low low low] [ref_clk_d div_clk_d vreg_ok_n {' '.join(pin + '_d' for pin in CODE_PINS)}] probe_input
.model probe_input adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
ainvert vreg_ok_n vreg_ok_d high_level
.model high_level d_inverter(rise_delay=1p fall_delay=1p)
{logic(vdd, [], library="scarlo_cosim.so", analog=False)}
adrive [div_hold_d {' '.join(pin + '_d' for pin in P_PINS)}] [div_hold_level {' '.join(pin + '_level' for pin in P_PINS)}] probe_output
.model probe_output dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.tran 100p {(cycles + 4) * T_REF:.6e}
.control
run
meas tran released when v(div_hold_level)=0.5 fall=last
print released
wrdata release.txt {' '.join(f'v({pin}_level)' for pin in P_PINS)}
.endc
.end
"""
    output, _ = run_ngspice(folder, "release", deck)
    found = [line.split("=")[-1] for line in output.splitlines() if line.strip().startswith("released =")]
    try:
        released = float(found[-1])
    except (IndexError, ValueError):
        raise BenchError("the logic never released the divider in its timing run") from None
    table = read_table(folder / "release.txt", columns=4)
    stand_in = REFERENCE_START + T_REF / 2
    edges = stand_in + (np.floor((released - stand_in) / T_REF) + 1 + np.arange(MASH_PERIOD)) * T_REF
    if edges[-1] > table[-1, 0]:
        raise BenchError("the logic's timing run ended before its stand-in divider edges")
    rows = np.searchsorted(table[:, 0], edges - T_REF / 8)
    moduli = 16 + sum((table[rows, 1 + 2 * bit] > 0.5).astype(int) << (3 - bit) for bit in range(4))
    return released, moduli


def aligned_advance(first_offset, moduli, n=N_TARGET):
    """Reference advance that puts the divider's mean offset over the moduli's periods at zero.

    With the oscillator on the channel, the divider edge after the k-th period lands
    sum(moduli[:k]) / (n f_ref) after the first, while the reference edges stay T_REF apart.
    """
    ends = np.concatenate([[0.0], np.cumsum(moduli[:-1])]) / (n * F_REF)
    offsets = first_offset + ends - np.arange(len(moduli)) * T_REF
    return -float(np.mean(offsets))


def reference_source(stop, step_at, high, step_ps, align_at=0.0, align_ps=0.0):
    """A 125 MHz square wave with 200 ps edges, advanced by align_ps from align_at on and by step_ps more
    from step_at on."""
    points, time = ["0 0"], REFERENCE_START
    edge = 200e-12
    while time < stop + T_REF:
        shift = -(align_ps * 1e-12 if align_at and time >= align_at else 0.0)
        shift -= step_ps * 1e-12 if time >= step_at else 0.0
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
RELEASE_DRIVEN = P_PINS + ["div_hold", "pfd_rst", "bias_rst"]


SETTLING_INPUTS = ["ref_clk_d", "vco_clock"] + LOGIC_INPUTS[2:]
SETTLING_OUTPUTS = [f"{pin}_d" for pin in TUNE_PINS + BAND_PINS + P_PINS] + ["div_hold_d", "pfd_rst_d", "bias_rst_d", "lock", "cal_fail", "div_clock"]


def logic(vdd, driven, behavioural=False, delay=100e-12, library=None, analog=True):
    """The logic in d_cosim, its bridges, and the reset stimulus.

    ngspice runs one d_cosim instance a deck safely, so the settling run's behavioural divider is
    compiled into the same library as the logic (model/settling_cosim.v).
    """
    sensed = ["ref_clk", "vreg_ok"] + CODE_PINS if behavioural else ["ref_clk", "div_clk", "vreg_ok"] + CODE_PINS
    inputs, outputs = (SETTLING_INPUTS, SETTLING_OUTPUTS) if behavioural else (LOGIC_INPUTS, LOGIC_OUTPUTS)
    library = library or ("settling_cosim.so" if behavioural else "scarlo_cosim.so")
    lines = [
        f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic_model",
        f'.model logic_model d_cosim(simulation="./{library}" delay={delay * 1e12:.0f}p)',
        f"astimulus [{' '.join(STIMULUS_PINS)}] register_source",
        '.model register_source d_source(input_file="registers.txt")',
    ]
    if analog:
        lines += [
            f"asense [{' '.join(sensed)}] [{' '.join(name + '_d' for name in sensed)}] logic_input",
            f".model logic_input adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} rise_delay=1p fall_delay=1p)",
            f"adrive [{' '.join(name + '_d' for name in driven)}] [{' '.join(name + '_drive' for name in driven)}] logic_output",
            f".model logic_output dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        ]
        lines += [f"r{name}_drive {name}_drive {name} 1k" for name in driven]
    return "\n".join(lines) + "\n"


def transistor_deck(setting, stop, step_at, saves, vdd, output, step_ps, align_at, align_ps):
    return head("SCARLO closed loop on transistors", setting) + SUPPLIES + \
        reference_source(stop, step_at, vdd, step_ps, align_at, align_ps) + f"""
{TOP}
{OUTPUT_LOAD}
{logic_loads()}
{logic(vdd, DRIVEN)}
{KICK.format(tank='xtop.xvco.tank')}
.include initial.spice
.tran 5p {stop:.6e} 0 {OSCILLATOR_STEP * 1e12:.2f}p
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


# The settling deck's operating point fails gmin and source stepping, and the fallback leaves the
# XSPICE sources unset, so rst_n stayed unknown and the logic never started. A 100 Mohm shunt on every
# node converges it, but it lifted the bias cell's vref by 15 mV at tt and so moved the TDC's zero by
# 4.5 ps at slow (doc/failures/tdc-fit-bias-and-shunt.md). So the guesses come from the operating point
# with that shunt, and the runs keep a 10 Gohm one.
SETTLING_SHUNT = ".option rshunt=1e10"
SETTLING_GUESS_SHUNT = ".option rshunt=1e8"
SETTLING_GUESSES = ".include settling_guesses.spice"


def settling_guesses(folder, deck, whole):
    """Node voltages of the settling deck's operating point with the stronger shunt, as its nodesets.

    From nothing that operating point failed at slow once the bias cell's core ran on 40 uA (a NaN in
    an HBT's self-heating), so it is solved again from the whole IP's operating point, whose blocks
    the settling deck shares, with the names taken out of xtop.
    """
    rough = deck.replace(SETTLING_GUESSES, "").replace(SETTLING_SHUNT, SETTLING_GUESS_SHUNT)
    try:
        lines, _ = nodesets_from(folder, "settling_guesses", rough, retry=False)
    except BenchError as failure:
        print(f"settling_guesses: {failure}; solved again from the whole IP's operating point")
        mapped = "".join(f".nodeset v({node[len('xtop.'):] if node.startswith('xtop.') else node})={value:.6g}\n"
                         for node, value in whole.items())
        (folder / "settling_whole.spice").write_text(mapped)
        lines, _ = nodesets_from(folder, "settling_guesses", rough, "settling_whole.spice", retry=False)
    (folder / "settling_guesses.spice").write_text(lines)


def stepped_operating_point(output, name):
    """A settling run whose operating point needed stepping from its guesses has no trustworthy logic."""
    if re.search(r"stepping failed", output, re.IGNORECASE):
        raise BenchError(f"{name}: the operating point did not converge from the guesses, so the XSPICE sources may be unset")


def oscillator_table(preset):
    """The behavioural oscillator's control voltages and frequencies, as the settling deck gives them."""
    return [(float(f"{volts:.5f}"), float(f"{hertz + preset['running_shift_hz']:.6e}")) for volts, hertz in preset["table"]]


def settling_deck(setting, stop, step_at, preset, vdd, align_at=0.0, align_ps=0.0, output="settling.txt",
                  divider_delay=1e-12, probe=False):
    """Transistor reference path, TDC, bias and tuning DAC; the oscillator and divider are behavioural.

    The behavioural oscillator stands for coil, core and bank, so the bank is a capacitor on vtune here
    and the regulator, which feeds only the oscillator and the CML cells, is left out. With probe the
    oscillator's edges are also brought out (vco_probe), which only a short run can afford.
    """
    table = oscillator_table(preset)
    control = " ".join(f"{volts:.5f}" for volts, _ in table)
    frequency = " ".join(f"{hertz:.6e}" for _, hertz in table)
    driven = BAND_PINS + TUNE_PINS + P_PINS + ["pfd_rst", "bias_rst"]
    probe_lines = ("aprobe_vco [vco_clock] [vco_probe] oscillator_probe\n"
                   f".model oscillator_probe dac_bridge(out_low=0 out_high=1 t_rise={PROBE_EDGE * 1e12:.0f}p "
                   f"t_fall={PROBE_EDGE * 1e12:.0f}p)\n") if probe else ""
    saves = "v(ref_clk) v(div_clk) v(vtune) " + (" ".join(f"v({pin})" for pin in P_PINS) if not probe else "v(vco_probe)")
    return head("SCARLO closed loop, behavioural oscillator and divider", setting) + SUPPLIES + \
        reference_source(stop, step_at, vdd, STEP_PS, align_at, align_ps) + f"""
{SETTLING_SHUNT}
{SETTLING_GUESSES}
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
{logic_loads()}
* oscillator and divider fitted at this corner
aoscillator vtune vco_clock oscillator_model
.model oscillator_model d_osc(cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
* div_clk from cml_to_cmos fed by a copy of cell 2's output, as in the decks that fit the TDC
{probe_lines}adelay_divider div_clock div_clock_late divider_delay
.model divider_delay d_buffer(rise_delay={divider_delay * 1e12:.1f}p fall_delay={divider_delay * 1e12:.1f}p)
adivider_out [div_clock_late] [div_source] divider_output
.model divider_output dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
{chr(10).join(model_bench.divider_driver("div_source", "div_clk"))}

{logic(vdd, driven, behavioural=True, delay=SETTLING_STEP)}
.tran 10p {stop:.6e} 0 {SETTLING_STEP * 1e12:.0f}p
.control
run
wrdata {output} {saves}
.endc
.end
"""


def predicted_change(step, pole, gain=1.0, early=2, late=4):
    """Frequency change that the linear loop gives for a reference step, in the bench's windows.

    The linear loop of the model bench runs with the logic's pipeline at the given loop gain, and each
    cycle's frequency deviation follows from how far the divider's offset moves in it.
    """
    offsets = offset_response(np.full(early + late + 1, step), gain=gain, dac_pole_hz=pole)
    deviations = (offsets[:-1] - offsets[1:]) / T_REF * N_TARGET * F_REF
    return float(deviations[early:].mean() - deviations[:early].mean())


# the model at the same preset

KNOT_CODES = [0, 128, 256, 384, 512, 640, 768, 896, 1023]


def dac_pole(setting, folder, load):
    """The tuning DAC's output pole with the bank's load, at mid code, from an AC run."""
    levels = fixed_levels(TUNE_PINS, bits(512, 10))
    deck = head("SCARLO tuning DAC pole with the bank load", setting) + f"""
vsupply vdd_source 0 {{vdd}} ac 1
rsupply vdd_source vdd 0.5
{levels}
xdac {' '.join(TUNE_PINS)} vtune vdd 0 tune_dac
cbank vtune 0 {load:.4g}
.control
ac dec 40 1meg 1g
let gain = vdb(vtune) - vdb(vtune)[0]
meas ac pole when gain=-3 fall=1
print pole
.endc
.end
"""
    output, _ = run_ngspice(folder, "dac_pole", deck)
    found = [line.split("=")[-1] for line in output.splitlines() if line.strip().startswith("pole =")]
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise BenchError("the tuning DAC's pole was not printed") from None


def shifted_parameters(text, pole, shift_hz):
    """A parameter file's text with the tuning DAC's pole replaced and every band moved by shift_hz."""
    lines, poles, bands = [], 0, set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if fields[:1] == ["dac_pole_hz"]:
            poles += 1
            line = f"dac_pole_hz {pole:.6e}"
        elif fields[:1] == ["osc_band_hz"]:
            try:
                band, hertz = int(fields[1]), [float(field) for field in fields[2:]]
            except (IndexError, ValueError):
                raise BenchError(f"parameter file line {number}: cannot read {line.strip()!r}") from None
            if len(hertz) != len(KNOT_CODES) or band in bands:
                raise BenchError(f"parameter file line {number}: band {band} needs {len(KNOT_CODES)} frequencies, once")
            bands.add(band)
            line = f"osc_band_hz {band} " + " ".join(f"{value + shift_hz:.6e}" for value in hertz)
        lines.append(line)
    if poles != 1 or bands != set(range(32)):
        raise BenchError(f"the parameter file has {poles} DAC poles and {len(bands)} of the 32 bands")
    return "\n".join(lines) + "\n"


# The TDC's gain and offset are the corner's own fit at three fixed divider offsets, as the model bench
# takes them. A second fit with the divider edges on the MASH pattern was tried and removed: its mean
# offsets of -150 and +150 ps drove the pattern past the TDC's full scale and its centring held the first
# period's transient. Recomputed from the saved offsets of the local CI run of 29e9072, the linear loop
# with the fixed-offset fit came within 1.38 / 0.88 / 0.49 ps (tt / slow / fast) of the settling runs'
# judged means, with the pattern fit 2.79 / 3.08 / 9.61 ps (doc/failures/loop-settling-slower-than-fit.md).
def model_parameters(folder, preset, pole):
    """The model's parameter file: the corner's own fit, with the DAC pole at the preset band's load.

    The bands are moved by the shift that the release run saw, as the settling run's oscillator is.
    """
    base = Path(preset["params"])
    if not base.is_file():
        raise BenchError(f"no parameter file from the block runs at {base}")
    path = folder / "model.params"
    path.write_text("# loop bench: the block runs' fit at this corner, the tuning DAC's pole with the preset band's "
                    "load and the bands moved by the release run's shift\n" +
                    shifted_parameters(base.read_text(), pole, preset["running_shift_hz"]))
    return path


def whole_slope_ratio(steps, table_slope, pole, first=2):
    """The whole IP's oscillator gain as a share of the fitted table's, from its frequency step in each cycle
    after a code step, against the DAC pole's own share of the step in the same cycles.

    The first cycles are left out: there the step's timing within the cycle weighs more than its size.
    """
    steps = np.asarray(steps, float)
    if steps.size <= first or table_slope <= 0 or not np.all(np.isfinite(steps)):
        raise BenchError("the code step gave too few cycles or no oscillator gain to compare with")
    settle = np.exp(-2 * np.pi * pole * T_REF)
    share = (1 - settle) / (2 * np.pi * pole * T_REF)
    expected = table_slope * (1 - share * settle ** np.arange(steps.size))[first:]
    return float(np.dot(steps[first:], expected) / np.dot(expected, expected))


def table_step_slope(points, band, code, codes=SLOPE_CODES):
    """The fitted table's mean gain over a code step, from the measured points of its band."""
    codes_measured = sorted(key[1] for key in points if key[0] == band)
    if len(codes_measured) < 2 or not codes_measured[0] <= code <= code + codes <= codes_measured[-1]:
        raise BenchError(f"band {band} has no measured points around codes {code} to {code + codes}")
    hertz = [points[band, value] for value in codes_measured]
    return float((np.interp(code + codes, codes_measured, hertz) - np.interp(code, codes_measured, hertz)) / codes)


def tilted_parameters(text, band, code, ratio):
    """A parameter file's text with one band's tuning slope scaled by ratio about a code."""
    lines, found = [], 0
    for line in text.splitlines():
        fields = line.split("#", 1)[0].split()
        if fields[:2] == ["osc_band_hz", str(band)]:
            found += 1
            hertz = np.array([float(field) for field in fields[2:]])
            centre = float(np.interp(code, KNOT_CODES, hertz))
            line = f"osc_band_hz {band} " + " ".join(f"{centre + ratio * (value - centre):.6e}" for value in hertz)
        lines.append(line)
    if found != 1:
        raise BenchError(f"the parameter file has band {band} {found} times")
    return "\n".join(lines) + "\n"


def run_step_case(folder, params, preset, name, step_ps, cycles, align, moduli, failures):
    """The model's step case at the preset with the transistor runs' MASH start; returns its printed values.

    Its moduli after the release are held against moduli, and a difference is added to failures.
    """
    out = folder / name
    command = [sys.executable, str(ROOT / "model" / "run_model.py"), "--params", str(params), "--case", "step",
               "--n", f"{N_TARGET}", "--band", str(preset["band"]), "--code", str(preset["code"]),
               "--step-ps", f"{step_ps}", "--align-ps", f"{align * 1e12:.3f}", "--cycles", str(cycles),
               "--mash-start", f"{MASH_START:#x}", "--gain-hz-lsb", f"{preset['gain_hz_lsb']:.6e}", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model's step case failed; see {folder / (name + '.log')}")
    values = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    failures += moduli_failures(values, moduli, name)
    return values


def moduli_failures(values, moduli, name):
    """What the model's moduli after the release, as it printed them, differ in from the transistor runs'."""
    try:
        own = [int(field) for field in values["moduli_after_release"].split()]
    except (KeyError, ValueError):
        return [f"{name}: the model printed no moduli after the release"]
    print(f"{name}_moduli_after_release = {' '.join(map(str, own))}")
    common = min(len(own), len(moduli))
    if common < MASH_PERIOD // 2 or list(own[:common]) != [int(value) for value in moduli[:common]]:
        return [f"{name}: the model's moduli after the release ({' '.join(map(str, own[:common]))}) are not the "
                f"transistor runs' ({' '.join(str(int(value)) for value in moduli[:common])})"]
    return []


def model_first_offset(folder, params, preset, moduli, failures):
    """Offset of the model's first divider edge after the release, from a run with no step."""
    values = run_step_case(folder, params, preset, "model_release", 0.0, int(TRANSISTOR_CYCLES), 0.0, moduli, failures)
    try:
        return float(values["offset_ps_0"]) * 1e-12
    except (KeyError, ValueError):
        raise BenchError("the model's run with no step printed no offset for its first divider edge") from None


def model_change(folder, params, preset, step_ps, cycles, align, moduli, failures):
    """The model's frequency change after a reference step, from the step case of its runner."""
    name = f"model_step_{'advanced' if step_ps > 0 else 'retarded'}"
    values = run_step_case(folder, params, preset, name, step_ps, cycles, align, moduli, failures)
    try:
        return float(values["correction_mhz"]) * 1e6
    except (KeyError, ValueError):
        raise BenchError("the model's step case printed no correction_mhz") from None


def model_error(model, transistor):
    """The model's response against the transistors', in percent of the transistors'."""
    if transistor == 0:
        raise BenchError("the transistor runs show no correction to compare the model with")
    return abs(model - transistor) / abs(transistor) * 100


def worst_part(parts):
    """Name and value of the largest of several percentages."""
    if not parts:
        raise BenchError("nothing to compare the model with")
    for name, value in parts.items():
        if not np.isfinite(value):
            raise BenchError(f"the model's {name} error is not a number")
    name = max(parts, key=parts.get)
    return name, parts[name]


# settling run against the linear loop and the model

def cycle_series(reference, values, first, cycles):
    """Values on a grid of reference cycles counted from the edge at first, NaN where an edge is missing."""
    reference, values = np.asarray(reference, float), np.asarray(values, float)
    if reference.shape != values.shape or reference.ndim != 1:
        raise BenchError("reference edges and their values differ in shape")
    index = np.round((reference - first) / T_REF).astype(int)
    if np.any(np.abs(reference - first - index * T_REF) > T_REF / 4):
        raise BenchError("a reference edge lies off the 8 ns grid")
    series = np.full(cycles, np.nan)
    inside = (index >= 0) & (index < cycles)
    series[index[inside]] = values[inside]
    return series


def judged_means(series, window=MASH_PERIOD, count=4):
    """Means of the last count whole windows of a per-cycle series."""
    series = np.asarray(series, float)
    if series.ndim != 1 or series.size < window * count:
        raise BenchError(f"need {window * count} cycles for the judged windows, have {series.size}")
    tail = series[-window * count:].reshape(count, window)
    if np.any(np.all(np.isnan(tail), axis=1)):
        raise BenchError("a judged window has no divider edge")
    return np.nanmean(tail, axis=1)


def decline(means, settled):
    """How far a straight line through the window means moves toward the settled offset, first to last."""
    means = np.asarray(means, float)
    if means.size < 2 or not np.all(np.isfinite(means)):
        raise BenchError("need two or more window means to fit a decay")
    slope = np.polyfit(np.arange(means.size), means, 1)[0]
    toward = np.sign(settled - np.mean(means)) or 1.0
    return float(slope * (means.size - 1) * toward)


def tail_check(run, loop, settled, spread, allowance=2.0):
    """Judged means of the run against the linear loop's over the same windows, in ps.

    Each mean may differ from the loop's by the allowance plus the MASH pattern's own spread over those
    windows, and the run's fitted decay toward the settled offset may fall short of the loop's by no
    more than that. Returns the tolerance, the largest difference, both declines and the failures.
    """
    run, loop = np.asarray(run, float), np.asarray(loop, float)
    if run.shape != loop.shape or run.ndim != 1 or not np.all(np.isfinite(run)) or not np.all(np.isfinite(loop)):
        raise BenchError("the run's and the loop's window means differ in number or are not numbers")
    if not np.isfinite(spread) or spread < 0:
        raise BenchError(f"the MASH spread {spread} is not a size")
    tolerance = allowance + spread
    difference = float(np.max(np.abs(run - loop)))
    declines = decline(run, settled), decline(loop, settled)
    failures = []
    if difference > tolerance:
        failures.append(f"the settling run's window means differ from the linear loop's by {difference:.2f} ps, "
                        f"beyond {tolerance:.2f} ps")
    if declines[0] < declines[1] - tolerance:
        failures.append(f"the settling run's means decay by {declines[0]:.2f} ps over the judged windows against "
                        f"the linear loop's {declines[1]:.2f} ps")
    return tolerance, difference, declines, failures


def program_moduli(time, programs, divider, vdd):
    """Modulus of every divider period after the first, from the program bits in the period before it.

    programs holds the p[3:0] traces, most significant first. The chain takes the bits set in one
    period for the period after it, so entry k belongs to the period from edge k + 1 to edge k + 2.
    """
    time, divider = np.asarray(time, float), np.asarray(divider, float)
    if divider.size < 3:
        raise BenchError("need three divider edges or more to read the moduli")
    middles = np.searchsorted(time, (divider[:-2] + divider[1:-1]) / 2)
    if middles[-1] >= time.size:
        raise BenchError("the program bits end before the divider edges")
    word = sum((np.asarray(bit)[middles] > vdd / 2).astype(int) << (len(programs) - 1 - k)
               for k, bit in enumerate(programs))
    return 16 + word


def oscillator_cycles(time, control, table):
    """Oscillator cycles run since the first time point, as XSPICE's d_osc counts them.

    The frequency is the table's piecewise-linear value at each accepted time point (straight on past
    both ends), held back over the step before it.
    """
    time, control = np.asarray(time, float), np.asarray(control, float)
    volts, hertz = (np.asarray(column, float) for column in zip(*table))
    if volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise BenchError("the oscillator table needs two or more points at rising control voltages")
    if time.size < 2 or time.shape != control.shape or np.any(np.diff(time) < 0):
        raise BenchError("the control trace needs two or more points in time order")
    frequency = np.interp(control, volts, hertz)
    low, high = control < volts[0], control > volts[-1]
    frequency[low] = hertz[0] + (control[low] - volts[0]) * (hertz[1] - hertz[0]) / (volts[1] - volts[0])
    frequency[high] = hertz[-1] + (control[high] - volts[-1]) * (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2])
    return np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])


def lost_cycles(cycles_at_edges, moduli):
    """Oscillator cycles each divider period ran beyond its modulus; one means a lost oscillator event."""
    cycles_at_edges, moduli = np.asarray(cycles_at_edges, float), np.asarray(moduli, float)
    if cycles_at_edges.size != moduli.size + 1 or moduli.size == 0:
        raise BenchError("need one divider edge more than moduli")
    return np.diff(cycles_at_edges) - moduli


def divider_stage(edge, oscillator, cosim_delay):
    """Time from the oscillator edge that ends a divider period to the divider's output edge.

    The co-simulated divider answers cosim_delay after the oscillator edge, so its edge comes from the
    last oscillator edge at least that long before it.
    """
    oscillator = np.asarray(oscillator, float)
    earlier = oscillator[oscillator <= edge - cosim_delay]
    if earlier.size == 0:
        raise BenchError("no oscillator edge precedes the settling deck's first divider edge")
    return float(edge - earlier[-1])


def preset_slope(points, band, code):
    """Oscillator gain in Hz per LSB about a code, from the measured points of its band.

    On a measured code the two neighbouring segments are averaged, because the loop works on both.
    """
    codes = sorted(key[1] for key in points if key[0] == band)
    if len(codes) < 2:
        raise BenchError(f"band {band} has fewer than two measured codes")

    def segment(low, high):
        return (points[band, high] - points[band, low]) / (high - low)

    if code in codes[1:-1]:
        k = codes.index(code)
        return (segment(codes[k - 1], code) + segment(code, codes[k + 1])) / 2
    k = int(np.clip(np.searchsorted(codes, code), 1, len(codes) - 1))
    return segment(codes[k - 1], codes[k])


def nearest_edges(edges, times):
    """Index of the edge nearest each time."""
    edges, times = np.asarray(edges, float), np.asarray(times, float)
    if edges.size < 2:
        raise BenchError("need two edges or more")
    place = np.clip(np.searchsorted(edges, times), 1, edges.size - 1)
    return np.where(np.abs(edges[place - 1] - times) <= np.abs(edges[place] - times), place - 1, place)


def printed_series(values, prefix, cycles):
    """Per-cycle values that the model's step case printed as PREFIX_k, NaN where it printed none."""
    series = np.full(cycles, np.nan)
    for k in range(cycles):
        text = values.get(f"{prefix}_{k}")
        if text is None:
            raise BenchError(f"the model's step case printed no {prefix} for cycle {k}")
        if text.strip() == "none":
            continue
        try:
            series[k] = float(text)
        except ValueError:
            raise BenchError(f"the model's step case printed {text!r} for {prefix} of cycle {k}") from None
    return series


def mash_offsets(moduli, n=N_TARGET):
    """The divider's own phase from its moduli at each edge, in ps, from the first edge of the list."""
    moduli = np.asarray(moduli, float)
    if moduli.ndim != 1 or not np.all((moduli >= 16) & (moduli <= 31)):
        raise BenchError("moduli must be a list of 16 to 31")
    return np.concatenate([[0.0], np.cumsum(moduli - n)]) / (n * F_REF) * 1e12


def step_figures(series, start, step_ps, name="the step response", window=MASH_PERIOD, band=0.2):
    """Peak error and settling time of a step response, from per-cycle offsets in ps.

    The offsets are averaged over sliding windows from the step's edge (start) on, which takes out the
    MASH pattern, and held against the mean of the last four windows. The peak is the largest such
    mean, and the settling time the centre of the first window from which every later one stays
    within band of the step, in ns after the step's edge.
    """
    series = np.asarray(series, float)
    if series.ndim != 1 or series.size < start + 5 * window or step_ps == 0:
        raise BenchError(f"{name}: need {start + 5 * window} cycles and a step")
    after = series[start:]
    if np.count_nonzero(np.isnan(after)) > 2:
        raise BenchError(f"{name}: more than two cycles have no divider edge")
    settled = np.nanmean(after[-4 * window:])
    means = np.array([np.nanmean(after[k:k + window]) for k in range(after.size - window + 1)]) - settled
    outside = np.nonzero(np.abs(means) > band * abs(step_ps))[0]
    if outside.size and outside[-1] >= means.size - window:
        raise BenchError(f"{name}: does not settle within the run")
    first = outside[-1] + 1 if outside.size else 0
    return float(np.max(np.abs(means))), (first + (window - 1) / 2) * T_REF * 1e9


# analysis

def clock_edges(path, vdd, columns=None):
    """Rising edges of the reference and the divider at the detector's inputs, the first two vectors of a run."""
    table = read_table(path, columns=columns)
    return crossings(table[:, 0], table[:, 1], vdd / 2, +1), crossings(table[:, 0], table[:, 3], vdd / 2, +1)


def loop_offsets(path, vdd, after, stop):
    """Divider-to-reference offsets at the PFD's inputs, in ps, for reference edges from after to stop.

    A reference edge with no divider edge within half a period gives no offset and is counted; the
    behavioural divider of the settling run has been seen to drop a single output event.
    """
    reference, divider = clock_edges(path, vdd)
    reference = reference[(reference > after) & (reference < stop - T_REF / 2)]
    if divider.size < 2:
        raise BenchError("the divider gave no edges after the loop closed")
    kept, offsets, missing = paired_offsets(reference, divider, T_REF)
    if missing > 2:
        raise BenchError(f"{missing} reference edges have no divider edge within half a period: the loop slipped")
    return kept, offsets * 1e12, missing


def settling_start(path, vdd, released, step_at, moduli):
    """The settling run's mean divider offset over the MASH pattern, from its edges before the step."""
    reference, divider = clock_edges(path, vdd)
    before = divider[(divider > released) & (divider < step_at - T_REF / 4)]
    if before.size < 2:
        raise BenchError(f"the settling run gave {before.size} divider edges between the release and the step")
    offsets = edge_offsets(reference[(reference > before[0] - T_REF / 2) & (reference < before[-1] + T_REF / 2)],
                           before, T_REF)
    return pattern_offset(offsets, moduli, N_TARGET * F_REF, F_REF)


def step_response(path, vdd, released, step_at, end):
    """One transistor run: counts from the release on, the start before the step, and the response after it.

    Every divider period from the release on is counted against the program bits, and the moduli of
    the compared periods are kept. Offsets and oscillator frequencies are those of the periods that end
    after the step and before end. The start is read from the divider edges before the step: their offsets, the
    oscillator's mean frequency between the first and the last of them, and vreg's mean from the
    release to the step. The offset of the first divider edge after the release checks the alignment.
    """
    table = read_table(path)
    if table.shape[1] < 20:
        raise BenchError(f"{path.name} has {table.shape[1]} columns, not the run's ten saved vectors")
    time = table[:, 0]
    reference = crossings(time, table[:, 1], vdd / 2, +1)
    divider = crossings(time, table[:, 3], vdd / 2, +1)
    oscillator = crossings(time, table[:, 5], 0.0, +1)
    divider = divider[divider > released]
    if divider.size < 8:
        raise BenchError(f"only {divider.size} divider edges after the release")
    counts, frequencies = cycle_counts(oscillator, divider)
    middles = np.searchsorted(time, (divider[:-1] + divider[1:]) / 2)
    programs = sum((table[middles, 7 + 2 * bit] > vdd / 2).astype(int) << (3 - bit) for bit in range(4))
    # the chain takes the bits set in one period for the period after it
    errors = int(np.count_nonzero(counts[1:] != 16 + programs[:-1]))

    # start: edges before the step, all compared with reference edges that the step has not moved
    before = divider[divider < step_at - T_REF / 4]
    if before.size < 3:
        raise BenchError(f"only {before.size} divider edges before the step")
    start_offsets = edge_offsets(reference[(reference > before[0] - T_REF / 2) & (reference < before[-1] + T_REF / 2)],
                                 before, T_REF)
    inside = oscillator[(oscillator >= before[0]) & (oscillator <= before[-1])]
    window = (time >= released) & (time <= step_at)
    if inside.size < 30 or np.count_nonzero(window) < 10:
        raise BenchError("too few oscillator edges or points before the step")
    start_frequency = (inside.size - 1) / (inside[-1] - inside[0])
    vreg = float(np.average(table[window, 19], weights=np.gradient(time[window])))

    # The first period counted after the step starts at the divider edge compared with the first
    # stepped reference edge, as the model's first cycle after the step does; ends beyond
    # step_at + T_REF / 2 picked one period more or less depending on that edge's offset.
    after = (divider[1:] > step_at + T_REF) & (divider[1:] < end)
    ends = divider[1:][after]
    first = divider[0] - reference[np.argmin(np.abs(reference - divider[0]))]
    offsets = edge_offsets(reference[(reference > ends[0] - T_REF / 2) & (reference < ends[-1] + T_REF / 2)], ends, T_REF)
    return {"errors": errors, "counted": set((16 + programs[:-1]).tolist()), "offsets": offsets,
            "frequencies": frequencies[after], "first": float(first), "start_offsets": start_offsets,
            "start_frequency": float(start_frequency), "start_vreg": vreg}


def tdc_latency(path, vdd, released, end):
    """Longest time from the comparators' strobe to the last code bit's change in a transistor run, and
    the shortest time left from there to the rising reference edge on which the logic registers the code.

    The comparators decide on the strobe's falling edge, so a code bit that changed after the next rising
    reference edge would reach the filter a cycle late.
    """
    table = read_table(path)
    if table.shape[1] < 36:
        raise BenchError(f"{path.name} has no strobe and code columns")
    time = table[:, 0]
    reference = crossings(time, table[:, 1], vdd / 2, +1)
    strobes = crossings(time, table[:, 21], vdd / 2, -1)
    strobes = strobes[(strobes > released) & (strobes < end)]
    changes = np.sort(np.concatenate([crossings(time, table[:, 23 + 2 * bit], vdd / 2, sign)
                                      for bit in range(7) for sign in (+1, -1)]))
    latencies, margins = [], []
    for strobe, following in zip(strobes[:-1], strobes[1:]):
        sample = reference[reference > strobe]
        if sample.size == 0:
            break
        inside = changes[(changes > strobe) & (changes < following)]
        if inside.size:
            latencies.append(inside[-1] - strobe)
            margins.append(sample[0] - inside[-1])
    if not latencies:
        raise BenchError("no code bit changed after a strobe in the transistor run")
    return max(latencies), min(margins), len(latencies)


def counted_failures(counted):
    """What the counted periods miss of the moduli that the count must cover."""
    missing = sorted(set(COUNTED_MODULI) - set(counted))
    return ["the counted periods hold no modulus " + ", ".join(map(str, missing))] if missing else []


def start_check(response, name, moduli, vreg_own):
    """Prints a run's start before the step and returns what breaks the limits on it.

    The mean offset is the one over the MASH pattern: the pattern that the moduli put on the first
    edges is taken out, so a few edges give what a settled loop holds on average.
    """
    offset = pattern_offset(response["start_offsets"], moduli, N_TARGET * F_REF, F_REF)
    error = response["start_frequency"] - N_TARGET * F_REF
    vreg = response["start_vreg"]
    print(f"{name}_start_vreg_v = {vreg:.4f}")
    print(f"{name}_start_offset_ps = {offset * 1e12:.1f}")
    print(f"{name}_start_frequency_error_mhz = {error / 1e6:.3f}")
    failures = []
    if abs(vreg - vreg_own) > START_VREG_LIMIT:
        failures.append(f"{name}: vreg {vreg:.4f} V before the step, {(vreg - vreg_own) * 1e3:+.1f} mV from the "
                        "regulator's own output")
    if abs(offset) > START_OFFSET_LIMIT:
        failures.append(f"{name}: mean divider offset {offset * 1e12:.1f} ps before the step")
    if abs(error) > START_FREQUENCY_LIMIT:
        failures.append(f"{name}: oscillator {error / 1e6:+.3f} MHz from the channel before the step")
    return failures


def withhold(names, failures):
    """Says which figures are not printed and why; their rows then fail for want of a value."""
    for failure in failures:
        print(f"check failed: {failure}")
    if failures:
        print(f"withheld: {', '.join(names)}, because the checks above failed")


def save_offsets(folder, reference, offsets, stepped, after, linear):
    np.savetxt(folder / "offsets.txt", np.column_stack([reference, offsets, np.interp(
        np.round((reference - stepped) / T_REF), np.arange(after), linear, left=np.nan)]),
        header="reference edge (s), offset (ps), linear loop (ps)")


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
    setting = model_bench.environment()
    folder, vdd = Path(setting["dir"]), float(setting["vdd"])
    vdd18 = setting["vdd18"]
    folder.mkdir(parents=True, exist_ok=True)

    # the model bench's block runs at this corner, without its noise runs
    block_seconds = {}
    (folder / "blocks").mkdir(exist_ok=True)
    blocks = measure_corner(setting, folder / "blocks", block_seconds, noise=False)
    for label, seconds in block_seconds.items():
        print(f"blocks_{label}_cpu_minutes = {seconds / 60:.2f}")
    before = cpu_seconds()

    # preset from the fitted tank
    preset = choose_preset(blocks["table"], blocks["voltages"], N_TARGET * F_REF)
    preset["params"] = blocks["params"]
    print(f"preset_band = {preset['band']}")
    print(f"preset_code = {preset['code']}")
    print(f"kvco_khz_lsb = {preset['gain_hz_lsb'] / 1e3:.2f}")
    preset["bank_load"] = bank_load(setting, folder, preset["band"])
    print(f"bank_load_pf = {preset['bank_load'] * 1e12:.3f}")

    parameters = reset_parameters(preset)
    build_libraries(folder, parameters)
    stimulus(folder)
    released, moduli = release_time(folder, vdd)
    print(f"divider_release_ns = {released * 1e9:.3f}")
    print("moduli_after_release = " + " ".join(str(value) for value in moduli))
    print(f"logic_cpu_minutes = {(cpu_seconds() - before) / 60:.2f}")

    # Started in lock means the divider's mean offset over the MASH pattern is near zero, as a settled
    # loop holds it. The divider's first edge comes from the oscillator's phase at the release, so it
    # is taken from the reduced deck run to that edge, and the reference is advanced from the first
    # edge after the release by the amount that centres the pattern. Without it the runs started with
    # a mean offset of about -200 ps at tt, and the retarded run left the detector's full scale.
    before = cpu_seconds()
    jump = released + TRANSISTOR_STEP_CYCLES * T_REF
    step_code = preset["code"]
    first, held_frequency, running_frequency, held_vtune, vreg_point, vreg_own, code_slopes = first_edge(
        setting, folder, preset, released, jump, vdd)
    print(f"release_cpu_minutes = {(cpu_seconds() - before) / 60:.2f}")
    advance = aligned_advance(first, moduli)
    align_at = released + T_REF / 2
    print(f"vreg_operating_point_v = {vreg_point:.4f}")
    print(f"vreg_own_v = {vreg_own:.4f} (the reduced deck's mean from the release to the step)")
    print(f"first_offset_ps = {first * 1e12:.1f}")
    print(f"fitted_frequency_error_mhz = {(preset['fitted_hz'] - N_TARGET * F_REF) / 1e6:.3f}")
    print(f"preset_frequency_error_mhz = {(held_frequency - N_TARGET * F_REF) / 1e6:.3f}")
    print(f"released_frequency_error_mhz = {(running_frequency - N_TARGET * F_REF) / 1e6:.3f}")
    print(f"reference_advance_ps = {advance * 1e12:.1f}")
    print("oscillator_code_step_khz_lsb = " + " ".join(f"{value / 1e3:.1f}" for value in code_slopes) +
          f" (cycles after a {SLOPE_CODES}-code step at the preset, whole IP's oscillator in the reduced deck)")

    # The model bench's oscillator has stand-in loads and an ideal vreg, the running divider loads the
    # tank unlike the held one, and a deck with XSPICE devices runs at ngspice's trtol of 1 where the
    # block runs keep 7, which alone put the tank 2.2 MHz higher at tt (doc/failures/loop-start-bounds.md).
    # So the code is moved by what the divider periods before the step show and the logic built again
    # with it. The fitted table is shifted by the same difference. The first edge moves by under 0.05
    # oscillator cycles for a few MHz over its period.
    preset["running_shift_hz"] = running_frequency - preset["fitted_hz"]
    correction = int(round((N_TARGET * F_REF - running_frequency) / preset["gain_hz_lsb"]))
    if correction:
        preset["code"] += correction
        if not 64 <= preset["code"] <= 960:
            raise BenchError(f"the preset code moved to {preset['code']} after the release")
        parameters = reset_parameters(preset)
        build_libraries(folder, parameters)
    print(f"preset_code_running = {preset['code']}")

    # The transistor runs start from the whole IP's operating point at the preset, taken with the
    # logic's reset levels as fixed inputs and given as initial conditions. The logic's outputs are low
    # in the runs' own operating point, and from there the bank and the tuning DAC took about 80 ns to
    # reach the preset, which put the divider 600 ps late before the first step.
    # Nothing holds vreg in it. It starts from the release run's operating point with the node names
    # mapped into the top level; from nothing it failed in three of four runs at fast, each after 10 to
    # 13 minutes (doc/failures/loop-fast-whole-operating-point.md).
    before = cpu_seconds()
    whole = whole_deck(setting, preset["band"], preset["code"])
    pins = dict(zip(BAND_PINS + TUNE_PINS, [vdd * level for level in bits(preset["band"], 5) + bits(preset["code"], 10)]))
    (folder / "operating_point_mapped.spice").write_text(top_level_nodesets(folder / "release_initial.spice", pins))
    initial, values = own_operating_point(folder, "operating_point", whole, "xtop.vreg", "operating_point_mapped.spice")
    (folder / "initial.spice").write_text(initial.replace(".nodeset ", ".ic "))
    print(f"operating_point_vreg_v = {values['xtop.vreg']:.4f}")
    # A check that fails withholds the figures it bears on, so their rows fail with the reason printed,
    # while the rows that other runs give are still judged.
    proof_failures = []
    if abs(values["xtop.vreg"] - vreg_point) > START_VREG_LIMIT:
        proof_failures.append(f"the whole IP's operating point has vreg at {values['xtop.vreg']:.4f} V, against "
                              f"{vreg_point:.4f} V in the reduced deck's operating point")
    print(f"operating_point_cpu_minutes = {(cpu_seconds() - before) / 60:.2f}")

    # The settling decks, the linear loop and the model all take the corner's parameter file.
    pole = dac_pole(setting, folder, preset["bank_load"])
    params = model_parameters(folder, preset, pole)
    try:
        fitted = read_parameters(params)
    except ModelError as error:
        raise BenchError(str(error)) from None

    # The whole IP's oscillator answers a code step with less than the fitted table's gain (0.91 of it at
    # tt on 24f5384, within 0.92 to 0.91 over cycles 3 to 5 of a six-cycle run), so it is gain and not
    # delay. The gain trim measures the oscillator itself, so a calibrated loop trims it out; the
    # transistor runs start from the table's gain word and keep it (doc/failures/loop-correction-gain.md).
    # The model's runs
    # against the transistor runs take that gain at the preset band; its runs against the settling run
    # keep the table, as the settling run's behavioural oscillator does. The logic's gain word stays the
    # table's in both, as in the transistor runs.
    table_slope = table_step_slope(preset["points"], preset["band"], step_code)
    whole_ratio = whole_slope_ratio(code_slopes, table_slope, fitted["dac_pole_hz"])
    print(f"whole_oscillator_gain_ratio = {whole_ratio:.3f} (code step from {step_code} against the fitted table's "
          f"{table_slope / 1e3:.1f} kHz/LSB over the step and the DAC pole, cycles 2 to {SLOPE_CYCLES - 1})")
    params_whole = folder / "model_whole.params"
    params_whole.write_text("# loop bench: model.params with the preset band's slope scaled to the whole IP's "
                            "oscillator\n" + tilted_parameters(params.read_text(), preset["band"], preset["code"],
                                                               whole_ratio))

    # The model runs with the transistor runs' MASH start, so its moduli after the release must be theirs;
    # where they differ its comparison is withheld.
    model_failures = []
    model_first = model_first_offset(folder, params, preset, moduli, model_failures)
    print(f"model_first_offset_ps = {model_first * 1e12:.1f}")

    # The settling run is aligned in the same way from its own behavioural divider's first edge.
    # Unaligned, it started with the divider's natural mean offset (about -300 ps at fast) and its
    # lock figure at fast was 17.0 ps with the tail still falling. This short run also brings out the
    # oscillator's edges, so the divider's output stage is timed and its latency set to the fitted one.
    # The whole IP's own first divider edge after the release sets the transistor runs' alignment. The
    # divider's first period depends on the oscillator's phase at the release (cell 2's clamps sit at the
    # running clock's levels), and at slow the reduced deck and the whole IP released on either side of
    # the boundary, so the runs started one oscillator cycle (281 ps) late
    # (doc/failures/loop-slow-first-period-phase.md). This run is the transistor runs' own deck, aligned
    # by the reduced deck's edge and stopped after the first divider edge; up to there it is theirs.
    early = released + 1.25 * T_REF
    before = cpu_seconds()
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        whole_first = pool.submit(run_ngspice, folder, "transistor_first",
                                  transistor_deck(setting, early, jump, ["v(ref_clk)", "v(div_clk)"], vdd,
                                                  "transistor_first.txt", 0.0, align_at, advance * 1e12),
                                  ".include initial.spice\n")
        first_deck = settling_deck(setting, early, early + T_REF, preset, vdd, output="settling_first.txt", probe=True)
        settling_guesses(folder, first_deck, values)
        output, _ = run_ngspice(folder, "settling_first", first_deck)
        stepped_operating_point(output, "settling_first")
        whole_first.result()
    shift = whole_first_shift(folder / "transistor_first.txt", vdd, released, first + advance)
    print(f"whole_first_offset_ps = {(first + shift) * 1e12:.1f} (before the alignment)")
    excess = (first + shift - model_first) * N_TARGET * F_REF
    print(f"whole_first_edge_against_model_cycles = {excess:+.2f} (allowed {FIRST_EDGE_CYCLES[0]:+.1f} to "
          f"{FIRST_EDGE_CYCLES[1]:+.1f})")
    if not FIRST_EDGE_CYCLES[0] <= excess <= FIRST_EDGE_CYCLES[1]:
        proof_failures.append(f"the whole IP's first divider edge after the release comes {excess:+.2f} oscillator "
                              "cycles from the model's, so its first period is not the modulus it was given")
    advance = aligned_advance(first + shift, moduli)
    print(f"transistor_reference_advance_ps = {advance * 1e12:.1f}")
    print(f"first_edges_cpu_minutes = {(cpu_seconds() - before) / 60:.2f}")
    table = read_table(folder / "settling_first.txt", columns=4)
    reference = crossings(table[:, 0], table[:, 1], vdd / 2, +1)
    divider = crossings(table[:, 0], table[:, 3], vdd / 2, +1)
    oscillator = crossings(table[:, 0], table[:, 7], 0.5, +1) - PROBE_EDGE / 2
    divider = divider[divider > released]
    if divider.size == 0:
        raise BenchError("the settling deck's divider gave no edge within 1.25 reference periods of its release")
    stage = divider_stage(divider[0], oscillator, SETTLING_STEP)
    latency = fitted["divider_latency_s"]
    divider_delay = 1e-12 + max(0.0, latency - stage)
    print(f"divider_latency_fitted_ps = {latency * 1e12:.1f}")
    print(f"settling_divider_stage_ps = {stage * 1e12:.1f}")
    print(f"settling_divider_latency_ps = {(stage + divider_delay - 1e-12) * 1e12:.1f}")
    if latency < stage:
        print("the behavioural divider's latency is not fitted: d_cosim's output delay and the output stage alone "
              "take longer than the corner's divider, and the alignment takes out the difference")
    else:
        print("the behavioural divider's latency is fitted to the corner's divider measurement")
    print("the behavioural divider's read point is not fitted: it takes p on oscillator cycle 12 of each period")
    settling_first = divider[0] - reference[np.argmin(np.abs(reference - divider[0]))] + divider_delay - 1e-12
    settling_advance = aligned_advance(settling_first, moduli)
    print(f"settling_first_offset_ps = {settling_first * 1e12:.1f}")
    print(f"settling_reference_advance_ps = {settling_advance * 1e12:.1f}")

    # the settling run and the transistor runs, side by side, stepped on the same edge
    stop = released + SETTLE_AFTER_STEP
    short = released + TRANSISTOR_CYCLES * T_REF
    saves = ["v(ref_clk)", "v(div_clk)", "v(xtop.oscillator_p)-v(xtop.oscillator_n)"] + [f"v({pin})" for pin in P_PINS] + \
        ["i(vsupply)", "i(vsupply18)", "v(xtop.vreg)", "v(xtop.xtdc.strobe)"] + [f"v({pin})" for pin in CODE_PINS]
    print(f"parallel_runs = {PARALLEL_RUNS}")
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        settling = pool.submit(run_ngspice, folder, "settling",
                               settling_deck(setting, stop, jump, preset, vdd, align_at, settling_advance * 1e12,
                                             divider_delay=divider_delay))
        runs = {sign: pool.submit(run_ngspice, folder, f"transistor_{name}",
                                  transistor_deck(setting, length, jump, saves, vdd, f"transistor_{name}.txt",
                                                  sign * TRANSISTOR_STEP_PS, align_at, advance * 1e12),
                                  ".include initial.spice\n")
                for sign, name, length in ((+1, "advanced", short), (-1, "retarded", short))}
        spent = {sign: job.result()[1] for sign, job in runs.items()}
        output, settling_spent = settling.result()
        stepped_operating_point(output, "settling")

    for sign, name in ((+1, "advanced"), (-1, "retarded")):
        print(f"transistor_{name}_cpu_minutes = {spent[sign] / 60:.2f}")
    print(f"settling_cpu_minutes = {settling_spent / 60:.2f}")
    estimate = max(spent.values()) / short * stop / 60
    print(f"whole_run_minutes = {estimate:.1f}")

    # transistor runs: the start, the counts, and the correction from the difference of the two responses
    responses = {sign: step_response(folder / f"transistor_{name}.txt", vdd, released, jump, short)
                 for sign, name in ((+1, "advanced"), (-1, "retarded"))}
    for sign, name in ((+1, "advanced"), (-1, "retarded")):
        proof_failures += start_check(responses[sign], name, moduli, vreg_own)
    errors = sum(response["errors"] for response in responses.values())
    counted = sorted(set().union(*(response["counted"] for response in responses.values())))
    start = responses[+1]["first"]
    print(f"transistor_first_offset_ps = {start * 1e12:.1f}")
    print(f"alignment_error_ps = {(start - first - shift - advance) * 1e12:.1f}")
    sign, change, error = differential_correction(responses[+1]["offsets"], responses[+1]["frequencies"],
                                                  responses[-1]["offsets"], responses[-1]["frequencies"])
    latency, margin, decisions = tdc_latency(folder / "transistor_advanced.txt", vdd, released, short)
    print(f"tdc_strobe_to_code_ps = {latency * 1e12:.0f} (longest over {decisions} decisions of the advanced run)")
    print(f"tdc_code_margin_ps = {margin * 1e12:.0f} (to the rising reference edge that registers the code)")
    if margin <= 0:
        model_failures.append("a TDC code came after the edge that registers it, a cycle of delay that neither the "
                              "linear loop nor the model has")
    print(f"analog_power_mw = {supply_power(folder / 'transistor_advanced.txt', vdd, vdd18, short - 6 * T_REF):.2f}")
    print("counted_moduli = " + " ".join(str(value) for value in counted))
    proof_failures += counted_failures(counted)
    withhold(["count_errors", "correction_sign"], proof_failures)
    if not proof_failures:
        print(f"count_errors = {errors}")
        print(f"correction_sign = {sign}")
    print(f"correction_mhz = {change / 2e6:.3f}")
    print(f"step_offset_difference_ps = {error * 1e12:.1f}")

    # The linear loop at the corner's fitted loop gain, with the fitted oscillator table and then with the
    # whole IP's oscillator gain from the code step.
    slope = preset_slope(preset["points"], preset["band"], preset["code"])
    factor = settled_loop_gain(parameters["GAIN_RESET"], slope, N_TARGET, fitted["tdc_gain"])
    step = TRANSISTOR_STEP_PS * 1e-12
    linear_fitted = predicted_change(step, fitted["dac_pole_hz"], gain=factor)
    linear_measured = predicted_change(step, fitted["dac_pole_hz"], gain=factor * whole_ratio)
    print(f"oscillator_table_khz_lsb = {slope / 1e3:.1f} (fitted table at the preset)")
    print(f"linear_correction_mhz = {linear_fitted / 1e6:.3f} (loop gain x{factor:.3f}, DAC pole "
          f"{fitted['dac_pole_hz'] / 1e6:.1f} MHz, fitted oscillator table)")
    print(f"correction_ratio = {change / 2 / linear_fitted:.3f}")
    print(f"linear_correction_oscillator_mhz = {linear_measured / 1e6:.3f} (loop gain x{factor * whole_ratio:.3f} with "
          "the whole IP's oscillator gain)")
    ratio = change / 2 / linear_measured
    print(f"correction_ratio_oscillator = {ratio:.3f}")
    print(f"check only: the correction is {'' if abs(ratio - 1) <= CORRECTION_TOLERANCE else 'not '}explained by the "
          f"whole IP's oscillator and the fitted loop within {CORRECTION_TOLERANCE:.0%}")

    # the model at the same preset, the same steps and the same windows
    cycles = int(TRANSISTOR_CYCLES)
    model_advance = aligned_advance(model_first, moduli)
    print(f"model_reference_advance_ps = {model_advance * 1e12:.1f}")
    model = (model_change(folder, params_whole, preset, +TRANSISTOR_STEP_PS, cycles, model_advance, moduli, model_failures) -
             model_change(folder, params_whole, preset, -TRANSISTOR_STEP_PS, cycles, model_advance, moduli,
                          model_failures)) / 2
    print(f"model_correction_mhz = {model / 1e6:.3f}")

    # lock figure from the settling run
    if estimate <= WHOLE_RUN_LIMIT_MINUTES:
        raise BenchError("the whole transistor run would fit the time limit, so it, not the settling run, must give the lock figure")
    print("phase_error_ps comes from the settling run (behavioural oscillator and divider, fitted at this corner)")
    reference, offsets, missing = loop_offsets(folder / "settling.txt", vdd, released + T_REF, stop)
    print(f"missing_divider_edges = {missing}")
    lock = abs(phase_error(offsets))
    print(f"step_peak_ps = {np.max(np.abs(offsets[reference > jump])):.1f}")

    # Every divider period must hold as many oscillator cycles as the fitted table gives over v(vtune),
    # because d_cosim can drop an oscillator event without a word.
    table = read_table(folder / "settling.txt", columns=7)
    time = table[:, 0]
    divider = crossings(time, table[:, 3], vdd / 2, +1)
    divider = divider[divider > released]
    run_moduli = program_moduli(time, [table[:, 7 + 2 * bit] for bit in range(4)], divider, vdd)
    counted = oscillator_cycles(time, table[:, 5], oscillator_table(preset))
    extra = lost_cycles(np.interp(divider[1:], time, counted), run_moduli)
    lost = int(np.count_nonzero(np.abs(extra) > 0.5))
    print(f"divider_periods_checked = {extra.size}")
    print(f"divider_period_cycle_error = {np.max(np.abs(extra)):.3f}")
    print(f"lost_oscillator_events = {lost}")
    lock_failures = []
    if lost:
        lock_failures.append(f"{lost} divider periods of the settling run differ from their modulus by more than half an "
                        "oscillator cycle: an oscillator event was lost")

    # the linear loop with the corner's TDC, DAC pole and oscillator, and the logic's gains and gain word
    edges = crossings(time, table[:, 1], vdd / 2, +1)
    stepped = edges[edges > jump][0]
    after = int(round((reference[-1] - stepped) / T_REF)) + 1
    run_series = cycle_series(reference, offsets, stepped, after)
    settled = -fitted["tdc_offset_ps"] / fitted["tdc_gain"]
    lead = int(TRANSISTOR_STEP_CYCLES - 0.5)
    # The alignment leaves the settling run's start a few ps from zero (17.0 ps at slow), and that
    # start's own decay was most of the 3 ps between the run's tail and the loop's. So the linear loop
    # and the model start where the run does.
    settling_offset = settling_start(folder / "settling.txt", vdd, released, jump, moduli)
    print(f"settling_start_offset_ps = {settling_offset * 1e12:.1f}")
    advance_steps = np.where(np.arange(lead + after) >= lead, STEP_PS * 1e-12, 0.0) + settling_offset
    linear = offset_response(advance_steps, gain=factor, dac_pole_hz=fitted["dac_pole_hz"],
                             zero_offset=settled * 1e-12)[lead:] * 1e12
    print(f"linear_loop_gain = {factor:.3f} (oscillator {slope / 1e3:.1f} kHz/LSB at the preset, gain word "
          f"{parameters['GAIN_RESET']}, TDC gain {fitted['tdc_gain']:.3f}, DAC pole {fitted['dac_pole_hz'] / 1e6:.1f} MHz)")
    print(f"linear_loop_settled_ps = {settled:.1f}")
    run_means, loop_means = judged_means(run_series), judged_means(linear)
    print("settling_window_means_ps = " + " ".join(f"{value:.2f}" for value in run_means))
    print("linear_loop_window_means_ps = " + " ".join(f"{value:.2f}" for value in loop_means))

    # the MASH's own phase over the same windows, from the moduli the run programmed
    own = mash_offsets(run_moduli)
    paired = nearest_edges(divider[1:], reference)
    mash_series = cycle_series(reference, own[paired], stepped, after)
    spread = float(np.ptp(judged_means(mash_series)))
    tolerance, difference, declines, missed = tail_check(run_means, loop_means, settled, spread)
    span = (run_means.size - 1) * MASH_PERIOD * T_REF * 1e6
    print(f"mash_window_spread_ps = {spread:.2f}")
    print(f"tail_difference_ps = {difference:.2f} (allowed {tolerance:.2f})")
    print(f"settling_decay_ps_per_us = {declines[0] / span:.2f}")
    print(f"linear_loop_decay_ps_per_us = {declines[1] / span:.2f}")
    lock_failures += missed
    withhold(["phase_error_ps"], lock_failures)
    if not lock_failures:
        print(f"phase_error_ps = {lock:.2f}")

    # the model on the settling run's step, windows and alignment
    model_cycles = lead + after
    values = run_step_case(folder, params, preset, "model_settling", STEP_PS, model_cycles, model_advance + settling_offset,
                           moduli, model_failures)
    model_series = printed_series(values, "offset_ps", model_cycles)
    # The register block drops a channel outside its range, and the model then runs at its reset channel.
    model_frequency = np.nanmean(printed_series(values, "frequency_mhz", model_cycles)[-4 * MASH_PERIOD:]) * 1e6
    print(f"model_frequency_error_mhz = {(model_frequency - N_TARGET * F_REF) / 1e6:.3f}")
    if not abs(model_frequency - N_TARGET * F_REF) <= MODEL_FREQUENCY_LIMIT:
        withhold(["model_error_pct"], [f"the model's settling case ends {(model_frequency - N_TARGET * F_REF) / 1e6:+.3f} "
                                       "MHz from the channel, so it did not run at the bench's channel"])
        save_offsets(folder, reference, offsets, stepped, after, linear)
        print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
        return
    model_peak, model_settle = step_figures(model_series, lead, STEP_PS, "the model's step response")
    run_peak, run_settle = step_figures(run_series, 0, STEP_PS, "the settling run's step response")
    print(f"settling_peak_ps = {run_peak:.1f}")
    print(f"model_peak_ps = {model_peak:.1f}")
    print(f"settling_time_ns = {run_settle:.0f}")
    print(f"model_settling_time_ns = {model_settle:.0f}")
    parts = {"correction": model_error(model, change / 2), "peak": model_error(model_peak, run_peak),
             "settling time": model_error(model_settle, run_settle)}
    for name, value in parts.items():
        print(f"model_error_{name.replace(' ', '_')}_pct = {value:.1f}")
    worst, value = worst_part(parts)
    print("model_error_pct is the worst of three comparisons of the real-number model: its frequency change after "
          "the +-step against the transistor runs' (half the difference of the advanced and retarded runs), and "
          "its peak error and 20% settling time after the settling run's step against the settling run's "
          f"(16-cycle means); here the {worst}")
    # the transistor runs' start bounds hold for the model's comparison as for their count and sign
    withhold(["model_error_pct"], model_failures + proof_failures)
    if not model_failures + proof_failures:
        print(f"model_error_pct = {value:.1f}")

    save_offsets(folder, reference, offsets, stepped, after, linear)
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")

if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_bench.BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        for process in list(RUNNING):
            process.kill()
        sys.exit(1)
    except BaseException:
        for process in list(RUNNING):
            process.kill()
        raise
