"""Plot a whole-circuit record written by ngspice's wrdata: bitstream, v1, v2 and the input."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_record(path):
    """Columns time, dout, v1, v2 and C1 - C2 from wrdata's time/value pairs."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 8:
        raise ValueError(f"{path}: expected four time/value pairs a row, got {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def main(source, target):
    time, dout, v1, v2, dcap = read_record(source)
    micro = time * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(6, 4.5), sharex=True, dpi=90)
    axes[0].plot(micro, dout, color="black", linewidth=0.8)
    axes[0].set_ylabel("DOUT (V)")
    axes[1].plot(micro, v1, linewidth=0.8, label="v1")
    axes[1].plot(micro, v2, linewidth=0.8, label="v2")
    axes[1].set_ylabel("V (diff.)")
    axes[1].legend(loc="upper right", fontsize=7)
    axes[2].plot(micro, dcap, color="tab:green", linewidth=0.8)
    axes[2].set_ylabel("C1 - C2 (pF)")
    axes[2].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
