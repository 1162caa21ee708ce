"""Plots for the documents, from the tables that the benches write.

    python3 -m rtwo.plots startup TABLE OUT.png
"""

import sys

from .wave import load


def startup(table, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = load(table)
    time = waves.time * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(8, 5.5), sharex=True)
    axes[0].plot(time, waves["en"], label="en")
    axes[0].plot(time, waves["ready"], label="ready")
    axes[1].plot(time, waves["a0p"], lw=0.4, label="segment 0, P")
    axes[1].plot(time, waves["a0n"], lw=0.4, label="segment 0, N")
    axes[2].plot(time, waves["tap0"], lw=0.4, label="tap0")
    axes[2].plot(time, waves["tap2"], lw=0.4, label="tap2")
    for axis, unit in zip(axes, ("V", "V", "V")):
        axis.set_ylabel(unit)
        axis.legend(loc="upper left", fontsize=8)
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=60)


def main(argv):
    if len(argv) != 4 or argv[1] != "startup":
        print("usage: python3 -m rtwo.plots startup TABLE OUT.png", file=sys.stderr)
        return 2
    startup(argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
