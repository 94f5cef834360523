import shutil

import pytest

from benches import nodesets

DECK = """* divider of two halves
v1 top 0 1
r1 top mid 1k
x1 mid 0 halves
.subckt halves a b
r1 a inner 1k
r2 inner b 1k
.ends halves
.if (1 > 0)
.include $ROOT/benches/tiny_fast.nodeset
.endif
.control
op
print all
.endc
.end
"""

TITLE = nodesets.title("tiny", "fast")


@pytest.fixture
def circuit(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the node check"
    deck = tmp_path / "tiny.sp"
    deck.write_text(DECK)
    lines, includes_guesses = nodesets.circuit_lines(deck)
    assert includes_guesses
    return lines


def guesses(tmp_path, *lines):
    path = tmp_path / "tiny_fast.nodeset"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_circuit_keeps_no_control_or_own_guesses(circuit):
    text = "\n".join(circuit).lower()
    assert ".control" not in text and "print all" not in text and "nodeset" not in text
    assert "x1 mid 0 halves" in text


def test_guesses_for_every_node_pass(tmp_path, circuit):
    path = guesses(tmp_path, TITLE, ".nodeset v(top)=1 v(mid)=0.667", ".nodeset v(x1.inner)=0.333")
    nodesets.check(tmp_path, "", None, circuit, path)
    assert nodesets.read_guesses(path) == {"top": 1.0, "mid": 0.667, "x1.inner": 0.333}


def test_guess_for_a_missing_node_fails(tmp_path, circuit):
    path = guesses(tmp_path, TITLE, ".nodeset v(mid)=0.667", ".nodeset v(x1.gone)=0.3")
    with pytest.raises(nodesets.NodesetError, match=r"x1\.gone"):
        nodesets.check(tmp_path, "", None, circuit, path)


@pytest.mark.parametrize("line", [
    ".nodeset v(mid)=abc",
    ".nodeset mid=0.5",
    ".nodeset v(mid)=0.5 extra",
    ".nodeset",
    ".ic v(mid)=0.5",
    "v(mid)=0.5",
    ".nodeset v(mid)=0.5 v(mid)=0.6",
])
def test_garbled_guess_fails(tmp_path, circuit, line):
    path = guesses(tmp_path, TITLE, ".nodeset v(top)=1", line)
    with pytest.raises(nodesets.NodesetError):
        nodesets.check(tmp_path, "", None, circuit, path)


def test_file_from_elsewhere_fails(tmp_path, circuit):
    path = guesses(tmp_path, "* guesses", ".nodeset v(mid)=0.667")
    with pytest.raises(nodesets.NodesetError, match="first line"):
        nodesets.check(tmp_path, "", None, circuit, path)


def test_written_file_reads_back(tmp_path):
    path = tmp_path / "written.nodeset"
    nodesets.write_guesses(path, TITLE, {"x1.inner": 0.3333333, "mid": 0.6666667})
    assert path.read_text().splitlines()[0] == TITLE
    assert nodesets.read_guesses(path) == {"mid": 0.666667, "x1.inner": 0.333333}
