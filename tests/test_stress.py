import shutil
import subprocess

import pytest

from benches import stress
from benches.vco import STRESS_RUNS, VREG, BenchError, stress_figures

ROOT = stress.ROOT

CELLS = """
.subckt pair a b bias vss
XM1 a bias mid vss sg13_lv_nmos w=1u l=0.13u $ first
XM2 mid b 0 vss sg13_lv_pmos w=1u l=0.13u ; second
XQ1 a b
+ mid vss npn13G2 Nx=1
.ends pair
.subckt top in out vdd vss
x1 in out vdd vss pair
XH out in vss vss sg13_hv_nmos w=1u l=0.45u
.ends top
"""


def test_flatten_maps_ports_and_ground(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include cells.spice\nxdut n1 n2 vdd 0 top\n.control\nrun\n.endc\n.end\n")
    mos, hbts = stress.flatten(*stress.read_deck(deck))
    assert mos == [("xdut.x1.xm1", "n1", "vdd", "xdut.x1.mid"), ("xdut.x1.xm2", "xdut.x1.mid", "n2", "0")]
    assert hbts == [("xdut.x1.xq1", "n1", "n2", "xdut.x1.mid")]


def test_missing_include_and_wrong_pins_fail(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include nowhere.spice\n.end\n")
    with pytest.raises(stress.StressError):
        stress.read_deck(deck)
    with pytest.raises(stress.StressError):
        stress.flatten(["x1 a b c sg13_lv_nmos w=1u"], {})
    with pytest.raises(stress.StressError):
        stress.control_block([])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_control_block_finds_known_worst(tmp_path):
    # g swings 0.1 to 1.1 V against d at 1.5 V and s at 0.2 V: gate to drain is worst, 1.4 V.
    # The second device sees 0.5 V at most, so a swapped order or a halved value shows.
    mos = [("xa", "d", "g", "s"), ("xb", "s", "g", "s")]
    deck = tmp_path / "deck.sp"
    deck.write_text("* known stress\nvg g 0 sin(0.6 0.5 1meg)\nvd d 0 1.5\nvs s 0 0.2\nrg g 0 1k\n"
                    ".control\ntran 1n 2u\n.endc\n" + stress.control_block(list(reversed(mos))) + ".end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    values = dict(line.split(" = ") for line in out.splitlines() if line.startswith("lv_"))
    assert float(values["lv_stress_max_v"]) == pytest.approx(1.4, abs=2e-3)
    assert float(values["lv_gate_max_v"]) == pytest.approx(1.4, abs=2e-3)
    assert float(values["lv_drain_source_max_v"]) == pytest.approx(1.3, abs=1e-6)
    assert "worst sg13_lv device: xa" in out


def stress_log(lv_values, hbt_values, raised=0.1):
    lines = []
    for band, code, vreg in STRESS_RUNS:
        extra = raised if vreg > VREG else 0.0
        lines += [f"LV {band} {code} {vreg} {name} {a} {b + extra} {c}" for name, (a, b, c) in lv_values.items()]
        lines += [f"HBT {band} {code} {vreg} {name} {vce + extra} {vcb}" for name, (vce, vcb) in hbt_values.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [1, -1])
def test_stress_figures_pick_worst_both_orders(order):
    lv = dict(list({"xbank.xswitch3": (1.1, 1.25, 0.2), "xcore.xmtail": (0.5, 0.6, 0.9)}.items())[::order])
    hbt = dict(list({"xcore.xq_p": (1.21, 0.94), "xcore.xq_n": (1.30, 0.80), "xcore.xqf_p": (1.9, 2.5)}.items())[::order])
    device, figures = stress_figures(stress_log(lv, hbt), len(lv), len(hbt))
    assert device.startswith("xbank.xswitch3 ")
    assert figures["lv_stress_max_v"] == pytest.approx(1.25)
    assert figures["core_vce_peak_v"] == pytest.approx(1.30)
    assert figures["core_vcb_peak_v"] == pytest.approx(0.94)
    assert figures["bvceo_margin_v"] == pytest.approx(0.10)
    assert figures["bvcbo_margin_v"] == pytest.approx(2.86)
    assert figures["lv_stress_max_vreg_1p7_v"] == pytest.approx(1.35)
    assert figures["core_vce_peak_vreg_1p7_v"] == pytest.approx(1.40)


def test_stress_figures_fail_on_missing_or_garbled_lines():
    lv = {"xbank.xswitch3": (1.1, 1.25, 0.2)}
    hbt = {"xcore.xq_p": (1.21, 0.94), "xcore.xq_n": (1.30, 0.80)}
    log = stress_log(lv, hbt)
    with pytest.raises(BenchError):
        stress_figures("\n".join(log.splitlines()[1:]), len(lv), len(hbt))
    with pytest.raises(BenchError):
        stress_figures(log.replace("1.25", "nan?"), len(lv), len(hbt))
    with pytest.raises(stress.StressError):
        stress.worst({"xa": float("nan")})


@pytest.mark.parametrize("deck", ["benches/divider.sp", "benches/startup.sp"])
def test_stress_includes_are_current(deck):
    path, text = stress.include_for(ROOT / deck)
    assert path.read_text() == text, f"rerun python3 benches/stress.py {deck}"


def test_hbt_block_needs_devices():
    with pytest.raises(stress.StressError):
        stress.hbt_block([])


def run_hbt_deck(tmp_path, hbts):
    # c swings 0.4 to 1.6 V over a base at 0.9 V and an emitter at 0.1 V, so xa peaks at 1.5 V Vce and
    # 0.7 V Vcb. xb sees 0.9 and 0.8 V, and xc has the largest Vcb (1.0 V) with no Vce at all.
    deck = tmp_path / "deck.sp"
    deck.write_text("* known HBT stress\nvc c 0 sin(1.0 0.6 1meg)\nvb b 0 0.9\nve e 0 0.1\nvx x 0 1.9\nrc c 0 1k\n"
                    ".control\ntran 1n 2u\n.endc\n" + stress.hbt_block(hbts) + ".end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    return out, dict(line.split(" = ") for line in out.splitlines() if line.startswith(("hbt_", "bv")))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_hbt_block_finds_known_worst(tmp_path):
    out, values = run_hbt_deck(tmp_path, [("xb", "b", "e", "0"), ("xa", "c", "b", "e"), ("xc", "x", "b", "x")])
    assert float(values["hbt_vce_max_v"]) == pytest.approx(1.5, abs=2e-3)
    assert float(values["hbt_vcb_max_v"]) == pytest.approx(1.0, abs=1e-6)
    assert float(values["bvceo_min_v"]) == stress.BVCEO_MIN_V
    assert float(values["bvcbo_min_v"]) == stress.BVCBO_MIN_V
    assert float(values["bvceo_margin_v"]) == pytest.approx(stress.BVCEO_MIN_V - 1.5, abs=2e-3)
    assert float(values["bvcbo_margin_v"]) == pytest.approx(stress.BVCBO_MIN_V - 1.0, abs=1e-6)
    assert int(float(values["hbt_devices"])) == 3
    assert "worst HBT Vce: xa" in out
    assert "worst HBT Vcb: xc" in out


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_hbt_block_missing_node_fails(tmp_path):
    # a node that the run never saved keeps its entry at 99 V, far past both ratings
    _, values = run_hbt_deck(tmp_path, [("xa", "c", "b", "e"), ("xb", "nowhere", "b", "e")])
    assert float(values["hbt_vce_max_v"]) >= 99
    assert float(values["bvceo_margin_v"]) < 0


def test_divider_include_prints_hbts():
    text = (ROOT / "benches/divider_stress.inc").read_text()
    mos, hbts = stress.flatten(*stress.read_deck(ROOT / "benches/divider.sp"))
    assert "print hbt_vce_max_v" in text
    assert any(name.startswith("xdivider.xcell1.") for name, *_ in hbts)
    assert f"let hbt_devices = {len(hbts)}" in text
