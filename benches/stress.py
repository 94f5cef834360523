"""Voltage stress on thin-oxide MOS and on HBTs, from a flattened SPICE deck."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# SCARLO keeps every sg13_lv device within this across its gate oxide and from drain to source
LV_LIMIT_V = 1.32

# npn13G2, SG13G2 Process Specification: BVCEO (open base) and BVCBO
BVCEO_MIN_V = 1.4
BVCEO_TYPICAL_V = 1.6
BVCBO_MIN_V = 3.8

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HBT_MODELS = ("npn13g2", "npn13g2l", "npn13g2v")
GROUNDS = {"0", "gnd"}


class StressError(ValueError):
    pass


def logical_lines(text):
    """Lines of a deck with '+' continuations joined, comments and inline comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;](?:\s|$)", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_deck(path, root=ROOT):
    """The deck and every file it includes, as (top-level lines, subcircuits)."""
    top, subckts = [], {}

    def load(file, into_top):
        file = Path(file)
        if not file.exists():
            raise StressError(f"{file} does not exist")
        current = None
        for line in logical_lines(file.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                name = words[1].strip("'\"").replace("$ROOT", str(root))
                load(file.parent / name if not Path(name).is_absolute() else name, into_top and current is None)
            elif keyword == ".subckt":
                current = words[1].lower()
                subckts[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                subckts[current][1].append(line)
            elif into_top and keyword == ".control":
                into_top = False
            elif into_top:
                top.append(line)
            elif keyword == ".endc":
                into_top = True

    load(path, True)
    return top, subckts


def flatten(lines, subckts, prefix="", nodes=None):
    """Every sg13_lv MOS as (name, drain, gate, source) and every HBT as (name, collector, base, emitter)."""
    nodes = nodes or {}
    mos, hbts = [], []

    def node(name):
        name = name.lower()
        if name in GROUNDS:
            return "0"
        return nodes.get(name, prefix + name)

    for line in lines:
        words = [w for w in line.split() if "=" not in w]
        if not words or words[0][0].lower() != "x":
            continue
        name, pins, model = prefix + words[0].lower(), words[1:-1], words[-1].lower()
        if model in LV_MODELS:
            if len(pins) != 4:
                raise StressError(f"{name}: {model} needs four pins")
            mos.append((name, node(pins[0]), node(pins[1]), node(pins[2])))
        elif model in HBT_MODELS:
            if len(pins) < 3:
                raise StressError(f"{name}: {model} needs three pins or more")
            hbts.append((name, node(pins[0]), node(pins[1]), node(pins[2])))
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(pins):
                raise StressError(f"{name}: {model} has {len(ports)} ports, {len(pins)} given")
            inner = {port: node(pin) for port, pin in zip(ports, pins)}
            more_mos, more_hbts = flatten(body, subckts, name + ".", inner)
            mos += more_mos
            hbts += more_hbts
    return mos, hbts


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def difference(a, b):
    if a == "0" and b == "0":
        return "0*time"
    if b == "0":
        return f"abs({voltage(a)})"
    if a == "0":
        return f"abs({voltage(b)})"
    return f"abs({voltage(a)}-{voltage(b)})"


def control_block(mos, chunk=25):
    """An ngspice control section that prints the largest stress on any device in mos and names it."""
    if not mos:
        raise StressError("no sg13_lv device in the deck")
    count = len(mos)
    lines = [
        "* sg13_lv stress: largest gate-to-source, gate-to-drain and drain-to-source voltage of every",
        "* thin-oxide device over the whole run. Written by benches/stress.py from the deck and its circuits.",
        ".control",
        "* every entry starts at 99 V, so one that is never measured fails the rule",
        f"let lv_gs = vector({count})*0 + 99",
        f"let lv_gd = vector({count})*0 + 99",
        f"let lv_ds = vector({count})*0 + 99",
    ]
    for k, (_, drain, gate, source) in enumerate(mos):
        lines += [
            f"let lv_gs[{k}] = vecmax({difference(gate, source)})",
            f"let lv_gd[{k}] = vecmax({difference(gate, drain)})",
            f"let lv_ds[{k}] = vecmax({difference(drain, source)})",
        ]
    lines += [
        "",
        "* worst device",
        "let lv_gate = (lv_gs + lv_gd + abs(lv_gs - lv_gd))/2",
        "let lv_worst = (lv_gate + lv_ds + abs(lv_gate - lv_ds))/2",
        "let lv_stress_max_v = vecmax(lv_worst)",
        "let lv_gate_max_v = vecmax(lv_gate)",
        "let lv_drain_source_max_v = vecmax(lv_ds)",
        f"let lv_devices = {count}",
        "print lv_stress_max_v lv_gate_max_v lv_drain_source_max_v lv_devices",
        "let k = 0",
    ]
    for start in range(0, count, chunk):
        names = " ".join(name for name, *_ in mos[start:start + chunk])
        lines += [
            f"foreach device {names}",
            "  if lv_worst[k] eq lv_stress_max_v",
            "    echo \"worst sg13_lv device: $device\"",
            "  end",
            "  let k = k + 1",
            "end",
        ]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def signed(a, b):
    if a == b:
        return "0*time"
    if b == "0":
        return voltage(a)
    if a == "0":
        return f"(0-{voltage(b)})"
    return f"({voltage(a)}-{voltage(b)})"


def hbt_block(hbts, chunk=25):
    """An ngspice control section that prints the HBTs' largest Vce and Vcb beside BVCEO and BVCBO."""
    if not hbts:
        raise StressError("no HBT in the deck")
    count = len(hbts)
    lines = [
        "* HBT stress: largest collector-to-emitter and collector-to-base voltage of every npn13G2 over",
        "* the whole run, beside the process specification's minimum BVCEO and BVCBO.",
        ".control",
        f"let hbt_vce = vector({count})*0 + 99",
        f"let hbt_vcb = vector({count})*0 + 99",
    ]
    for k, (_, collector, base, emitter) in enumerate(hbts):
        lines += [
            f"let hbt_vce[{k}] = vecmax({signed(collector, emitter)})",
            f"let hbt_vcb[{k}] = vecmax({signed(collector, base)})",
        ]
    lines += [
        "",
        "* worst devices and margins",
        "let hbt_vce_max_v = vecmax(hbt_vce)",
        "let hbt_vcb_max_v = vecmax(hbt_vcb)",
        f"let bvceo_min_v = {BVCEO_MIN_V}",
        f"let bvcbo_min_v = {BVCBO_MIN_V}",
        "let bvceo_margin_v = bvceo_min_v - hbt_vce_max_v",
        "let bvcbo_margin_v = bvcbo_min_v - hbt_vcb_max_v",
        f"let hbt_devices = {count}",
        "print hbt_vce_max_v bvceo_min_v bvceo_margin_v hbt_vcb_max_v bvcbo_min_v bvcbo_margin_v hbt_devices",
        "let k = 0",
    ]
    for start in range(0, count, chunk):
        names = " ".join(name for name, *_ in hbts[start:start + chunk])
        lines += [
            f"foreach device {names}",
            "  if hbt_vce[k] eq hbt_vce_max_v",
            "    echo \"worst HBT Vce: $device\"",
            "  end",
            "  if hbt_vcb[k] eq hbt_vcb_max_v",
            "    echo \"worst HBT Vcb: $device\"",
            "  end",
            "  let k = k + 1",
            "end",
        ]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def include_for(deck):
    """The stress include file's path for deck, and the text its circuits call for."""
    deck = Path(deck)
    mos, hbts = flatten(*read_deck(deck))
    text = control_block(mos) + (hbt_block(hbts) if hbts else "")
    return deck.with_name(deck.stem + "_stress.inc"), text


def worst(stresses):
    """(name, volts) of the largest value in a {name: volts} mapping."""
    if not stresses:
        raise StressError("no stress to compare")
    for name, volts in stresses.items():
        if not np.isfinite(volts):
            raise StressError(f"{name}: stress is {volts}")
    name = max(stresses, key=stresses.get)
    return name, stresses[name]


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 benches/stress.py DECK...  (writes each deck's stress include)")
    for deck in sys.argv[1:]:
        path, text = include_for(deck)
        path.write_text(text)
        print(path)
