"""Operating-point guesses for a bench deck at one corner, and the check that every guess names a node of the deck."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "benches/nodesets.py"

# Shunts to ground on every node for the first solves, strongest first, each solve started from the
# one before. The divider deck at fast converged from nothing with 1 Mohm but not with 10 Mohm or more,
# and in these steps it converged all the way. 100 Mohm still moves the bias core's vref by about 10 mV,
# so the deck's own operating point is solved last.
SHUNT_STEPS_OHMS = (1e6, 1.5e6, 2e6, 3e6, 5e6, 7e6, 1e7, 1.5e7, 2e7, 3e7, 5e7, 7e7, 1e8)

GUESS = re.compile(r"v\(\s*([^()\s]+)\s*\)\s*=\s*(\S+)", re.IGNORECASE)
UNKNOWN_NODE = re.compile(r"Nodeset on non-existent node - (\S+?),? ignored")
ANALYSIS = re.compile(r"\.(op|tran|ac|dc|noise|pz|sens|disto|tf|four)\b", re.IGNORECASE)
OWN_GUESSES = re.compile(r"\.inc\w*\s+\S*benches/\w+\.nodeset\s*$", re.IGNORECASE)


class NodesetError(RuntimeError):
    pass


def guess_path(bench, corner):
    return ROOT / "benches" / f"{bench}_{corner}.nodeset"


def title(bench, corner):
    return f"* Written by {SCRIPT} from benches/{bench}.sp at the {corner} corner; do not edit"


# guess files

def read_guesses(path, written_here=True):
    """{node: volts} of a guess file. Anything but a comment or a well-formed .nodeset line is refused."""
    if not path.is_file():
        raise NodesetError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if written_here and not (lines and lines[0].startswith(f"* Written by {SCRIPT} ")):
        raise NodesetError(f"{path}: the first line does not name {SCRIPT}, so the file was not written by it")
    guesses = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        words = text.split(None, 1)
        if words[0].lower() != ".nodeset" or len(words) < 2:
            raise NodesetError(f"{path}:{number}: not a .nodeset line: {line!r}")
        rest = words[1]
        pairs = GUESS.findall(rest)
        if not pairs or GUESS.sub("", rest).strip():
            raise NodesetError(f"{path}:{number}: unreadable guess: {line!r}")
        for node, value in pairs:
            try:
                volts = float(value)
            except ValueError:
                raise NodesetError(f"{path}:{number}: {value!r} is not a number") from None
            if node.lower() in guesses:
                raise NodesetError(f"{path}:{number}: a second guess for {node}")
            guesses[node.lower()] = volts
    if not guesses:
        raise NodesetError(f"{path} holds no guesses")
    return guesses


def write_guesses(path, heading, guesses):
    lines = [heading] + [f".nodeset v({node})={volts:.6g}" for node, volts in sorted(guesses.items())]
    path.write_text("\n".join(lines) + "\n")


# decks

def expanded(path, parents=()):
    """The deck's lines with the project's own includes read in; the kit's are kept as they are."""
    text = path.read_text().replace("$ROOT", str(ROOT)).replace("${ROOT}", str(ROOT))
    lines = text.splitlines()
    if not parents:
        lines = lines[1:]
    for line in lines:
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        if match and not OWN_GUESSES.match(line.strip()):
            other = Path(os.path.expandvars(match[1]))
            other = other if other.is_absolute() else path.parent / other
            if other.resolve().is_relative_to(ROOT):
                if other.resolve() not in parents:
                    yield from expanded(other, (*parents, path.resolve()))
                continue
        yield line


def circuit_lines(deck, cells_text=""):
    """The deck as a circuit alone: no title, control blocks, analyses, own guess file or .end, and
    none of the subcircuits that the corner's cell netlist already defines."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", cells_text)}
    kept, depth, skipping, control = [], 0, None, False
    includes_guesses = False
    for line in expanded(deck):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if word == ".subckt":
            depth += 1
            if skipping is None and line.split()[1].lower() in defined:
                skipping = depth
        if skipping is None and word not in (".end", ".endc"):
            if OWN_GUESSES.match(line.strip()):
                includes_guesses = True
            elif not (depth == 0 and ANALYSIS.match(word)):
                kept.append(line)
        if word == ".ends":
            if skipping == depth:
                skipping = None
            depth -= 1
    return kept, includes_guesses


def deck_text(header, netlist, circuit, options="", guesses=None, control=""):
    """A whole deck: corner header, cell netlist, the bench's circuit and a control block of our own.
    The header's parameters are repeated after the circuit because the last .param wins."""
    parameters = [line for line in header.splitlines() if line.lower().startswith(".param")]
    parts = ["* operating point for node guesses", header.rstrip()]
    if netlist:
        parts.append(f".include {netlist}")
    parts += circuit
    if guesses:
        parts.append(f".include {guesses}")
    if options:
        parts.append(f".option {options}")
    parts += parameters
    parts += [".control", control or "echo loaded\nquit", ".endc", ".end"]
    return "\n".join(parts) + "\n"


# ngspice

def run(folder, name, text):
    """Runs a deck in batch mode; returns the log, ngspice's exit status and the CPU seconds it took."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise NodesetError("ngspice is not on the path") from None
        _, status, usage = os.wait4(process.pid, 0)
    return log.read_text(errors="replace"), os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def unknown_nodes(log):
    return sorted({name.lower() for name in UNKNOWN_NODE.findall(log)})


def read_solution(raw):
    """Node voltages of an ASCII raw file holding one operating point."""
    if not raw.is_file():
        raise NodesetError(f"the operating point wrote no {raw.name}")
    text = raw.read_text(errors="replace")
    if not re.search(r"(?m)^Plotname: Operating Point", text):
        raise NodesetError(f"{raw} holds no operating point")
    names = re.search(r"(?ms)^Variables:\n(.*?)^Values:\n(.*)", text)
    if not names:
        raise NodesetError(f"{raw} cannot be read")
    variables = [line.split() for line in names[1].strip().splitlines()]
    values = names[2].split()
    if len(values) != len(variables) + 1:
        raise NodesetError(f"{raw}: {len(variables)} variables but {len(values) - 1} values")
    solution = {}
    for (_, name, kind), value in zip(variables, values[1:]):
        node = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and node and "#" not in node[1]:
            solution[node[1].lower()] = float(value)
    if not solution:
        raise NodesetError(f"{raw} holds no node voltage")
    return solution


def solve(folder, name, common, **deck):
    """Operating point of a deck; raises unless ngspice solved it."""
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    control = f"set filetype=ascii\nop\nwrite {raw.name}"
    log, status, seconds = run(folder, name, deck_text(*common, control=control, **deck))
    if status != 0 or "simulation(s) aborted" in log or "Timestep too small" in log or not raw.is_file():
        raise NodesetError(f"the {name} operating point failed; see {folder / name}.log")
    if unknown := unknown_nodes(log):
        raise NodesetError(f"{name}: guesses for nodes that the deck does not have: {' '.join(unknown)}")
    return read_solution(raw), seconds, log


def check(folder, header, netlist, circuit, guesses):
    """Loads the deck with a guess file and refuses any guess for a node that the deck does not have."""
    read_guesses(guesses)
    log, status, seconds = run(folder, "check", deck_text(header, netlist, circuit, guesses=guesses))
    if status != 0 or "loaded" not in log:
        raise NodesetError(f"ngspice did not load the deck with {guesses}; see {folder / 'check.log'}")
    if unknown := unknown_nodes(log):
        raise NodesetError(f"{guesses} holds guesses for {len(unknown)} nodes that the deck does not have: {' '.join(unknown)}")
    return seconds


# the bench under signoff

def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner")}
    except KeyError as missing:
        raise NodesetError(f"{missing} is not set: run this through signoff (make nodesets)") from None


def bench_circuit(bench, netlist):
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise NodesetError(f"there is no bench deck {deck}")
    circuit, includes_guesses = circuit_lines(deck, Path(netlist).read_text())
    return circuit, includes_guesses


def check_bench(bench):
    env = environment()
    folder, target = Path(env["dir"]), guess_path(bench, env["corner"])
    circuit, includes_guesses = bench_circuit(bench, env["netlist"])
    if not includes_guesses:
        raise NodesetError(f"benches/{bench}.sp includes no guess file, so {target.name} is not used")
    seconds = check(folder, Path(env["header"]).read_text(), env["netlist"], circuit, target)
    print(f"guesses = {len(read_guesses(target))}")
    print("unknown_nodes = 0")
    print(f"check_cpu_s = {seconds:.1f}")


def write_bench(bench):
    env = environment()
    folder, corner = Path(env["dir"]), env["corner"]
    target = guess_path(bench, corner)
    header = Path(env["header"]).read_text()
    circuit, includes_guesses = bench_circuit(bench, env["netlist"])
    if not includes_guesses:
        raise NodesetError(f"benches/{bench}.sp includes no guess file, so there is nothing to write")
    common = (header, env["netlist"], circuit)

    # old file, for the record, and its guesses for the nodes that the deck still has
    kept = None
    if target.is_file():
        try:
            old = read_guesses(target, written_here=False)
            log, _, _ = run(folder, "old", deck_text(*common, guesses=target))
            stale = unknown_nodes(log)
            print(f"stale_guesses = {len(stale)}")
            kept = folder / "kept.nodeset"
            write_guesses(kept, f"{title(bench, corner)} (the old file's guesses for nodes the deck has)",
                          {node: volts for node, volts in old.items() if node not in stale})
        except NodesetError as error:
            print(f"the old {target.name} is unreadable: {error}", file=sys.stderr)

    # Shunted solves, then the deck's own from every node of the last. On the divider deck at fast the
    # first shunted solve failed after cell 2's clock clamps grew, with and without the old guesses,
    # while the deck's own solved from the old guesses; so that is where a failed stepping goes.
    previous, shunted_seconds = None, 0.0
    try:
        for step, shunt in enumerate(SHUNT_STEPS_OHMS):
            shunted, seconds, _ = solve(folder, f"shunted{step}", common, guesses=previous, options=f"rshunt={shunt:g}")
            shunted_seconds += seconds
            previous = folder / f"shunted{step}.nodeset"
            write_guesses(previous, f"{title(bench, corner)} ({shunt:g} ohm on every node)", shunted)
    except NodesetError as error:
        if kept is None:
            raise
        print(f"{error}; the deck's own operating point starts from the old file's guesses instead")
        previous = kept
    solution, own_seconds, _ = solve(folder, "own", common, guesses=previous)

    # the file, checked and solved from before it replaces the committed one
    candidate = folder / target.name
    write_guesses(candidate, title(bench, corner), solution)
    check_seconds = check(folder, *common, candidate)
    final, final_seconds, log = solve(folder, "final", common, guesses=candidate)
    if set(final) != set(solution):
        raise NodesetError("the deck solved from its own guesses has other nodes than the guesses")
    shutil.copyfile(candidate, target)

    print(f"guesses = {len(solution)}")
    print(f"shunted_cpu_s = {shunted_seconds:.1f}")
    print(f"own_cpu_s = {own_seconds:.1f}")
    print(f"check_cpu_s = {check_seconds:.1f}")
    print(f"final_cpu_s = {final_seconds:.1f}")
    print(f"gmin_stepping_from_guesses = {int('gmin stepping' in log)}")
    for node in ("vref", "vreg"):
        if node in final:
            print(f"{node}_v = {final[node]:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("write", "check"))
    parser.add_argument("bench", help="bench deck under benches/, without .sp")
    arguments = parser.parse_args()
    try:
        if arguments.mode == "write":
            write_bench(arguments.bench)
        else:
            check_bench(arguments.bench)
    except NodesetError as error:
        print(f"nodesets: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
