"""The deliberate logic bugs of tests/faults/logic-*.patch must each make the Icarus tests of tb/ fail."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("logic-*.patch"))

# Quick tests first, so that a caught bug ends the run early.
TESTS = ["lock_detect_test", "ramp_test", "reset_test", "loop_filter_test", "mash_test"]

# Bugs that the tests are known to miss, with the reason; they stay listed, never removed.
KNOWN_MISSES = {}


def copy_logic(folder):
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, folder / part)


def run_tests(folder):
    """Runs every test in the copy; returns the name of the first that fails, or None."""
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
    return None


def test_clean_copy_passes(tmp_path):
    copy_logic(tmp_path)
    assert run_tests(tmp_path) is None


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
