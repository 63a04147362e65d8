# ==============================================================================
# plot_regulation.py : vpgm, ready and code of one regulation run
# ==============================================================================

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# ------------------------------------------------------------------------------
# Waveform table
# ------------------------------------------------------------------------------
# wrdata writes a time column ahead of every vector, so the columns come in
# pairs (time, value) in the order that the deck lists them.

COLUMNS = ["vpgm", "ready", "code0", "code1", "code2", "code3", "vlogic"]


def read_waves(path):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(COLUMNS):
        sys.exit(f"{path}: expected {2 * len(COLUMNS)} columns, found {table.shape}")
    waves = {"time": table[:, 0]}
    for index, name in enumerate(COLUMNS):
        waves[name] = table[:, 2 * index + 1]
    return waves


def code_of(waves):
    threshold = 0.5 * np.median(waves["vlogic"])
    code = np.zeros_like(waves["time"])
    for bit in range(4):
        code += (waves[f"code{bit}"] > threshold) * (1 << bit)
    return code

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waves")
    parser.add_argument("png")
    parser.add_argument("--title", default="Regulation at tt, extracted pump core")
    args = parser.parse_args()

    waves = read_waves(args.waves)
    time_us = waves["time"] * 1e6
    code = code_of(waves)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6),
                                gridspec_kw={"height_ratios": [3, 1, 1.5]})
    axes[0].plot(time_us, waves["vpgm"], linewidth=0.8)
    axes[0].axhspan(6.8, 7.2, color="0.9", zorder=0)
    axes[0].set_ylabel("vpgm (V)")
    axes[0].set_title(args.title)

    axes[1].plot(time_us, waves["ready"], linewidth=0.8, color="tab:green")
    axes[1].set_ylabel("ready (V)")

    axes[2].step(time_us, code, where="post", linewidth=0.8, color="tab:red")
    axes[2].set_ylabel("code")
    axes[2].set_yticks([0, 3, 7, 11, 15])
    axes[2].set_xlabel("time (us)")

    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
