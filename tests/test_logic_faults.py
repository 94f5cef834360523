"""The deliberate logic bugs of tests/faults/logic-*.patch must each make the Icarus tests of tb/ or the
logic bench fail."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("logic-*.patch"))

# Quick tests first, so that a caught bug ends the run early. The logic bench's cases follow.
TESTS = ["lock_detect_test", "ramp_test", "reset_test", "loop_filter_test", "mash_test"]
PARAMS = ROOT / "tests" / "cases" / "model_typical.params"

# Bugs that the tests are known to miss, with the reason; they stay listed, never removed.
KNOWN_MISSES = {}


def copy_logic(folder):
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, folder / part)


def make_list(text, name):
    """Words of a make variable set with :=, continuation lines joined."""
    found = re.search(rf"^{name}\s*:=(.*?)(?<!\\)$", text, re.MULTILINE | re.DOTALL)
    return found.group(1).replace("\\\n", " ").split() if found else []


def bench_cases():
    """The logic bench's cases and seeds, as make logic-bench runs them."""
    text = (ROOT / "Makefile").read_text()
    cases = make_list(text, "LOGIC_CASES")
    seeds = dict(pair.split("=") for pair in make_list(text, "LOGIC_SEEDS"))
    assert cases, "no LOGIC_CASES in the Makefile"
    return [(name, seeds.get(name, "1")) for name in sorted(cases)]


def bench_passed(name, ran):
    """The Makefile's rule: vvp ends normally, the case says pass and nothing printed an error."""
    return (ran.returncode == 0 and re.search(rf"^case {name} pass", ran.stdout, re.MULTILINE) is not None
            and re.search(r"^(error|fatal|%error|warning)|: error", ran.stdout + ran.stderr,
                          re.MULTILINE | re.IGNORECASE) is None)


def run_tests(folder):
    """Runs every test in the copy, then the logic bench; returns the name of the first that fails, or None."""
    sources = sorted(str(path) for path in (folder / "rtl").glob("*.sv"))
    for test in TESTS:
        binary = folder / f"{test}.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", test, *sources,
                                   str(folder / "tb" / f"{test}.sv")], capture_output=True, text=True)
        if compiled.returncode != 0:
            return f"{test} (does not compile: {compiled.stderr.strip()[:200]})"
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder, timeout=600)
        if ran.returncode != 0:
            return test

    binary = folder / "logic_bench.vvp"
    model = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "logic_bench", *sources, *model,
                               str(folder / "tb" / "logic_bench.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        return f"logic_bench (does not compile: {compiled.stderr.strip()[:200]})"
    for name, seed in bench_cases():
        ran = subprocess.run(["vvp", "-n", str(binary), f"+params={PARAMS}", f"+case={name}", f"+seed={seed}"],
                             capture_output=True, text=True, cwd=folder, timeout=900)
        if not bench_passed(name, ran):
            return f"logic_bench {name}"
    return None


def test_clean_copy_passes(tmp_path):
    copy_logic(tmp_path)
    assert run_tests(tmp_path) is None


def test_bench_cases_are_read():
    names = [name for name, _ in bench_cases()]
    assert "lock_28_8" in names and "failed_search_hole" in names
    assert dict(bench_cases())["search_phase_b"] == "3"


def test_bench_verdict():
    passed = subprocess.CompletedProcess([], 0, "case lock_28_8 pass\n", "")
    assert bench_passed("lock_28_8", passed)
    assert not bench_passed("lock_28_8", subprocess.CompletedProcess([], 0, "case lock_28_8 fail\n", ""))
    assert not bench_passed("lock_28_8", subprocess.CompletedProcess([], 1, "case lock_28_8 pass\n", ""))
    assert not bench_passed("lock_28_8", subprocess.CompletedProcess([], 0, "", ""))
    assert not bench_passed("lock_28_8", subprocess.CompletedProcess(
        [], 0, "ERROR: oscillator outside band\ncase lock_28_8 pass\n", ""))


def test_patches_are_marked():
    assert len(PATCHES) >= 5
    for path in PATCHES:
        assert path.read_text().startswith("Deliberate test bug"), path.name


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_is_caught(patch, tmp_path):
    if patch.stem in KNOWN_MISSES:
        pytest.xfail(KNOWN_MISSES[patch.stem])
    copy_logic(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert run_tests(tmp_path) is not None, f"{patch.name} passed every test"
