"""Small PNG plots for the datasheet, from the files the benches leave in their run folders."""

import sys

import numpy as np


def lock_transient(offsets_file, png, title):
    """Divider-to-reference offset each cycle and its 16-cycle mean against time."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(offsets_file, ndmin=2)
    if data.shape[0] < 32 or data.shape[1] not in (2, 3) or not np.all(np.isfinite(data[:, :2])):
        raise ValueError(f"{offsets_file}: expected two or three columns of numbers and 32 rows or more")
    time, offset = data[:, 0] * 1e6, data[:, 1]
    whole = offset.size // 16 * 16
    means = offset[offset.size - whole:].reshape(-1, 16).mean(axis=1)
    centres = time[offset.size - whole:].reshape(-1, 16).mean(axis=1)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time, offset, ".", markersize=1.5, color="0.6", label="each cycle")
    axes.plot(centres, means, "-", color="C0", label="16-cycle mean")
    if data.shape[1] == 3:
        axes.plot(time, data[:, 2], "-", color="C1", linewidth=0.8, label="linear loop")
    axes.axhline(20, color="C3", linewidth=0.8, linestyle="--")
    axes.axhline(-20, color="C3", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("divider - reference (ps)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py OFFSETS PNG TITLE")
    lock_transient(sys.argv[1], sys.argv[2], sys.argv[3])
