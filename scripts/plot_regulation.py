# ==============================================================================
# plot_regulation.py : timing diagram of one regulation run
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

COLUMNS = ["vpgm", "ready", "code0", "code1", "code2", "code3", "vlogic", "enable", "zap",
           "verify", "fire", "level0", "level1", "trial"]
LOGIC = ["enable", "ready", "zap", "fire", "verify", "trial"]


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
    parser.add_argument("--title", required=True, help="names the run that made the waves")
    args = parser.parse_args()

    waves = read_waves(args.waves)
    time_us = waves["time"] * 1e6
    code = code_of(waves)
    threshold = 0.5 * np.median(waves["vlogic"])
    level = (waves["level0"] > threshold) * 1 + (waves["level1"] > threshold) * 2

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 7),
                                gridspec_kw={"height_ratios": [3, 2, 1.3]})
    axes[0].plot(time_us, waves["vpgm"], linewidth=0.7)
    axes[0].axhspan(6.8, 7.2, color="0.9", zorder=0)
    axes[0].set_ylabel("vpgm (V)")
    axes[0].set_title(args.title, fontsize=9)

    # logic lines stacked, one a row
    for row, name in enumerate(LOGIC):
        offset = len(LOGIC) - 1 - row
        axes[1].plot(time_us, offset + 0.8 * (waves[name] > threshold), linewidth=0.8)
    axes[1].set_yticks([len(LOGIC) - 1 - row + 0.4 for row in range(len(LOGIC))])
    axes[1].set_yticklabels(LOGIC)

    axes[2].step(time_us, code, where="post", linewidth=0.8, color="tab:red", label="code")
    axes[2].step(time_us, 4 * level, where="post", linewidth=0.8, color="tab:purple",
                 label="level x 4")
    axes[2].set_ylabel("code, level")
    axes[2].set_yticks([0, 4, 8, 12, 15])
    axes[2].legend(loc="upper right", fontsize=7)
    axes[2].set_xlabel("time (us)")

    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
