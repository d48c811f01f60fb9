#!/usr/bin/env python3
"""Plot of the address sweep"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    data = np.loadtxt(source)
    time = data[:, 0] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 1])

    # Draw the output over the addressed inputs
    for channel in range(8):
        top.plot(time, data[:, 5 + channel], color="0.8", linewidth=0.8)
    top.plot(time, data[:, 1], color="C0", label="out")
    top.set_ylabel("V")
    top.legend(loc="upper left")

    # Draw the address bits
    for bit in range(3):
        bottom.plot(time, data[:, 2 + bit] + 1.5 * bit, label=f"a{bit}")
    bottom.set_yticks([])
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper left", ncol=3, fontsize="small")

    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
