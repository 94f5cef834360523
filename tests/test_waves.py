import numpy as np
import pytest

from benches.waves import crossings, read_table


def test_sine_crossings_at_known_times():
    time = np.linspace(0, 1e-9, 2001)
    value = np.cos(2 * np.pi * 3.7e9 * time)
    rising = crossings(time, value, 0.0, +1)
    falling = crossings(time, value, 0.0, -1)
    period = 1 / 3.7e9
    assert np.allclose(np.diff(rising), period, rtol=1e-4)
    # a cosine falls through zero a quarter period in and rises half a period later
    assert falling[0] == pytest.approx(period / 4, rel=1e-3)
    assert rising[0] == pytest.approx(3 * period / 4, rel=1e-3)


def test_level_and_interpolation():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert crossings(time, value, 0.25, +1) == pytest.approx([0.25])
    assert crossings(time, value, 0.25, -1) == pytest.approx([1.75])


@pytest.mark.parametrize("time, value", [([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([1.0, 0.0], [0.0, 1.0])])
def test_garbled_input_raises(time, value):
    with pytest.raises(ValueError):
        crossings(time, value, 0.5)


def test_bad_direction_raises():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, 0)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1 3 1 4\n")
    assert read_table(good, columns=2)[:, 3].tolist() == [2, 4]
    odd = tmp_path / "odd.txt"
    odd.write_text("0 1 2\n")
    with pytest.raises(ValueError):
        read_table(odd)
    with pytest.raises(ValueError):
        read_table(good, columns=3)
    with pytest.raises(ValueError):
        read_table(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\nx y\n")
    with pytest.raises(ValueError):
        read_table(garbled)
